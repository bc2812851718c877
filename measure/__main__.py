import argparse
import os
import sys

from measure import figures, noise
from measure.periods import MeasureError, load_record


def arguments():
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=["offset", "cmrr", "system", "wakeup", "supply", "noise", "recovery", "supply_step"])
    parser.add_argument("--record")
    parser.add_argument("--end", type=float)
    parser.add_argument("--ends", type=float, nargs=2)
    parser.add_argument("--level", type=float, nargs=2, action="append", metavar=("VIN", "END"))
    parser.add_argument("--enable", type=float)
    parser.add_argument("--window", nargs=3, action="append", metavar=("NAME", "START", "STOP"))
    parser.add_argument("--peak", nargs=3, action="append", metavar=("NAME", "START", "STOP"))
    parser.add_argument("--event", nargs=3, action="append", metavar=("NAME", "START", "END"))
    parser.add_argument("--loss", type=float, nargs=2, metavar=("START", "END"))
    return parser


def main(argv=None):
    args = arguments().parse_args(argv)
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
        elif args.bench == "supply_step":
            result = figures.supply_step(columns, need(args.ends, "--ends"))
        elif args.bench == "system":
            result = figures.system(columns, [tuple(level) for level in need(args.level, "--level")])
        elif args.bench == "recovery":
            events = {name: (float(start), float(end)) for name, start, end in need(args.event, "--event")}
            result = figures.recovery(columns, events)
        elif args.bench == "wakeup":
            result = figures.wakeup(columns, need(args.enable, "--enable"), need(args.end, "--end"), args.loss)
        else:
            windows = {name: (float(start), float(stop)) for name, start, stop in need(args.window, "--window")}
            peaks = {name: (float(start), float(stop)) for name, start, stop in args.peak or []}
            result = figures.supply(columns, windows, peaks)
    except MeasureError as error:
        # nothing is printed on stdout when a figure cannot be made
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
