"""Print a transient bench's figures from the record its deck wrote, as 'name = value' lines.

    python3 -m measure offset --end 250e-6
    python3 -m measure cmrr --ends 250e-6 500e-6
    python3 -m measure system --level 0.01 350e-6 --level 0 600e-6 --level -0.01 850e-6
    python3 -m measure wakeup --enable 5e-6 --end 450e-6
    python3 -m measure supply --window en_low 40e-6 50e-6 --window ...
    python3 -m measure noise

The record is BENCH.dat in $SIGNOFF_DIR (or --record PATH). Exit status 1, with the reason, when a figure
can't be made (missing or garbled record, a window outside it, an unsettled mean): nothing is printed then.
"""

import argparse
import os
import sys

from measure import figures, noise
from measure.periods import MeasureError, load_record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=["offset", "cmrr", "system", "wakeup", "supply", "noise"])
    parser.add_argument("--record")
    parser.add_argument("--end", type=float)
    parser.add_argument("--ends", type=float, nargs=2)
    parser.add_argument("--level", type=float, nargs=2, action="append", metavar=("VIN", "END"))
    parser.add_argument("--enable", type=float)
    parser.add_argument("--window", nargs=3, action="append", metavar=("NAME", "START", "STOP"))
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.record or os.path.join(folder, f"{args.bench}.dat")
    try:
        if args.bench == "noise":
            records = [noise.load_noise(os.path.join(folder, f"noise_{name}.raw")) for name in ("chop", "band", "sweep")]
            result = noise.chopped(*records)
            for name, value in result.items():
                print(f"{name} = {value:.6g}")
            return 0
        _, columns = load_record(path)
        if args.bench == "offset":
            result = figures.offset(columns, need(args.end, "--end"))
        elif args.bench == "cmrr":
            result = figures.cmrr(columns, need(args.ends, "--ends"))
        elif args.bench == "system":
            result = figures.system(columns, [tuple(level) for level in need(args.level, "--level")])
        elif args.bench == "wakeup":
            result = figures.wakeup(columns, need(args.enable, "--enable"), need(args.end, "--end"))
        else:
            windows = {name: (float(start), float(stop)) for name, start, stop in need(args.window, "--window")}
            result = figures.supply(columns, windows)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


def need(value, flag):
    if value is None:
        raise MeasureError(f"{flag} is needed")
    return value


if __name__ == "__main__":
    sys.exit(main())
