import argparse
import glob
import os
import re
import sys


def figures(folder, corner, name):
    """A figure of each sample's run, from the post.log files of a signoff sim folder."""
    found = {}
    for path in glob.glob(os.path.join(folder, "spec", "*", f"{corner}_sample_*", "post.log")):
        sample = int(re.search(r"_sample_(\d+)$", os.path.dirname(path)).group(1))
        match = re.search(rf"^{re.escape(name)} = (\S+)$", open(path).read(), re.M)
        if match:
            found[sample] = float(match.group(1))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.worst")
    parser.add_argument("folder")
    parser.add_argument("corner")
    parser.add_argument("figure")
    parser.add_argument("--lowest", action="store_true")
    args = parser.parse_args(argv)
    found = figures(args.folder, args.corner, args.figure)
    if not found:
        print(f"worst: no {args.figure} in {args.folder} at {args.corner}", file=sys.stderr)
        return 1
    pick = min if args.lowest else max
    print(pick(found, key=found.get))
    return 0


if __name__ == "__main__":
    sys.exit(main())
