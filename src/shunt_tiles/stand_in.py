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


def judge(figures, limits, least=()):
    """A line for each limited figure, and whether any lies past its limit; a figure that is missing
    or not finite can not be judged. limits are upper limits and least lower ones."""
    lines, past = [], False
    for name, bound, upper in [(name, most, True) for name, most in limits] + [(name, low, False) for name, low in least]:
        if name not in figures or not math.isfinite(figures[name]):
            raise StandInError(f"the run gave no finite {name}")
        excess = figures[name] - bound if upper else bound - figures[name]
        words = ("over", "under") if upper else ("under", "over")
        lines.append(f"{name} = {figures[name]:.2f} ({'limit' if upper else 'least'} {bound:g}, "
                     f"{words[0] if excess > 0 else words[1]} by {abs(excess):.2f})")
        past = past or excess > 0
    return lines, past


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
    parser.add_argument("--max", type=limit, action="append", default=[], metavar="NAME=LIMIT",
                        help="a figure that must not exceed its limit")
    parser.add_argument("--min", type=limit, action="append", default=[], metavar="NAME=LIMIT",
                        help="a figure that must not fall under its limit")
    parser.add_argument("--show", action="append", default=[], metavar="NAME", help="a figure to print as well")
    parser.add_argument("--record", type=Path, help="a file for the figures and the verdict")
    parser.add_argument("--work", type=Path, default=WORK)
    args = parser.parse_args(argv)
    if not args.max and not args.min:
        parser.error("give at least one --max or --min; a run with no limit judges nothing")

    where = f"{args.bench} on {args.netlist} at {args.corner}, {args.vdd:g} V" + \
        (f", {args.temp:g} C" if args.temp is not None else "")
    names = list(dict.fromkeys([name for name, _ in args.max + args.min] + args.show))
    try:
        figures = run(args.bench, args.netlist, args.corner, args.vdd, args.temp, names, args.work)
        lines, past = judge(figures, args.max, args.min)
    except (StandInError, crossings.CrossingError, spice.SpiceError) as error:
        lines, status, verdict = [str(error)], 2, "could not run, so it fails"
    else:
        lines += [f"{name} = {figures[name]:.2f}" for name in args.show]
        status, verdict = (1, "past a limit") if past else (0, "every figure within its limit")
    text = "\n".join([where, *lines, f"stand_in: {verdict}"]) + "\n"
    print(text, end="", file=sys.stderr if status == 2 else sys.stdout)
    if args.record:
        args.record.parent.mkdir(parents=True, exist_ok=True)
        args.record.write_text(text)
    return status


if __name__ == "__main__":
    sys.exit(main())
