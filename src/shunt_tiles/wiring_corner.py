"""Scales the wiring of an extracted netlist, run as python -m shunt_tiles.wiring_corner RUN COPY.

This copies one of signoff's run folders (run.sp and cells.spice) and multiplies every extracted
capacitor and resistor of cells.spice by the given factors. With the kit's OpenRCX ratios it is an
upper bound of the high wiring corner and no corner of the kit, which is the Magic style
ngspice(hrhc) (shunt_tiles.wiring_styles).
"""

import argparse
import math
import re
import shutil
import sys
from pathlib import Path

# The largest max over nom ratios of the kit's OpenRCX rules for Magic, li to met2: coupling
# capacitance 2.03 and resistance 1.33 (li; met1 and met2 1.16). Those rules' nom lies outside the
# span of their own min and max for coupling, and one factor for every capacitor also doubles the
# coupling inside the devices' own wiring, so the result only bounds the corner from above.
HIGH_CAP = 2.03
HIGH_RES = 1.33

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)$")


class CornerError(ValueError):
    pass


def scale(text, cap, res):
    """The netlist text with every C and R element's value scaled; devices and subcircuit lines are kept."""
    for name, factor in (("cap", cap), ("res", res)):
        if isinstance(factor, bool) or not isinstance(factor, (int, float)) or not math.isfinite(factor) or factor <= 0:
            raise CornerError(f"the {name} factor {factor!r} must be a positive number")
    lines = []
    counts = {"C": 0, "R": 0}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        kind = words[0][0].upper() if words else ""
        if kind in counts:
            if len(words) != 4 or not NUMBER.match(words[3]):
                raise CornerError(f"line {number}: expected NAME NODE NODE VALUE, got {line.strip()!r}")
            value = float(words[3]) * (cap if kind == "C" else res)
            line = f"{words[0]} {words[1]} {words[2]} {value:.6g}"
            counts[kind] += 1
        lines.append(line)
    if not counts["C"]:
        raise CornerError("the netlist holds no extracted capacitor, so there is nothing to scale")
    return "\n".join(lines) + "\n", counts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shunt_tiles.wiring_corner")
    parser.add_argument("run", type=Path, help="a signoff run folder holding run.sp and cells.spice")
    parser.add_argument("copy", type=Path, help="the folder to write the scaled copy into")
    parser.add_argument("--cap", type=float, default=HIGH_CAP)
    parser.add_argument("--res", type=float, default=HIGH_RES)
    args = parser.parse_args(argv)
    try:
        for name in ("run.sp", "cells.spice"):
            if not (args.run / name).is_file():
                raise CornerError(f"{args.run / name} does not exist")
        text, counts = scale((args.run / "cells.spice").read_text(), args.cap, args.res)
    except CornerError as error:
        print(f"wiring_corner: {error}", file=sys.stderr)
        return 1
    args.copy.mkdir(parents=True, exist_ok=True)
    shutil.copy(args.run / "run.sp", args.copy / "run.sp")
    (args.copy / "cells.spice").write_text(text)
    print(f"scaled {counts['C']} capacitors by {args.cap} and {counts['R']} resistors by {args.res} into {args.copy}, "
          "an upper bound of the wiring corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
