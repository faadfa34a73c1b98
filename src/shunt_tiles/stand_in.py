"""Runs a signoff bench on an extraction that signoff does not make, and holds its figures to limits."""

import argparse
import math
import sys
from pathlib import Path

from shunt_tiles import crossings, spice

WORK = Path("build/stand_in")


class StandInError(RuntimeError):
    pass


def limit(text):
    name, sign, amount = text.partition("=")
    try:
        value = float(amount)
    except ValueError:
        value = math.nan
    if not sign or not name or not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=LIMIT")
    return name, value


def judge(figures, limits):
    """A line for each limited figure, and whether any lies over its limit; a figure that is missing
    or not finite can not be judged."""
    lines, over = [], False
    for name, most in limits:
        if name not in figures or not math.isfinite(figures[name]):
            raise StandInError(f"the run gave no finite {name}")
        excess = figures[name] - most
        lines.append(f"{name} = {figures[name]:.2f} (limit {most:g}, {'over' if excess > 0 else 'under'} by "
                     f"{abs(excess):.2f})")
        over = over or excess > 0
    return lines, over


def run(bench, netlist, corner, vdd, temp, names, work=WORK):
    if not Path(netlist).is_file():
        raise StandInError(f"{netlist} does not exist")
    point = crossings.Crossing(f"{bench}_{Path(netlist).stem.replace('.', '_')}", "", corner, vdd, temp=temp,
                               netlist=str(netlist))
    return crossings.run(point, bench=bench, names=names, work=work)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shunt_tiles.stand_in")
    parser.add_argument("bench", help="a bench of signoff/driver.toml")
    parser.add_argument("netlist", type=Path, help="the extraction to run in place of the bench's cell")
    parser.add_argument("--corner", required=True, help="a corner of the limits file")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, help="the corner's own unless given")
    parser.add_argument("--max", type=limit, action="append", required=True, metavar="NAME=LIMIT",
                        help="a figure that must not exceed its limit")
    parser.add_argument("--show", action="append", default=[], metavar="NAME", help="a figure to print as well")
    parser.add_argument("--record", type=Path, help="a file for the figures and the verdict")
    parser.add_argument("--work", type=Path, default=WORK)
    args = parser.parse_args(argv)

    where = f"{args.bench} on {args.netlist} at {args.corner}, {args.vdd:g} V" + \
        (f", {args.temp:g} C" if args.temp is not None else "")
    names = list(dict.fromkeys([name for name, _ in args.max] + args.show))
    try:
        figures = run(args.bench, args.netlist, args.corner, args.vdd, args.temp, names, args.work)
        lines, over = judge(figures, args.max)
    except (StandInError, crossings.CrossingError, spice.SpiceError) as error:
        lines, status, verdict = [str(error)], 2, "could not run, so it fails"
    else:
        lines += [f"{name} = {figures[name]:.2f}" for name in args.show]
        status, verdict = (1, "over a limit") if over else (0, "every figure within its limit")
    text = "\n".join([where, *lines, f"stand_in: {verdict}"]) + "\n"
    print(text, end="", file=sys.stderr if status == 2 else sys.stdout)
    if args.record:
        args.record.parent.mkdir(parents=True, exist_ok=True)
        args.record.write_text(text)
    return status


if __name__ == "__main__":
    sys.exit(main())
