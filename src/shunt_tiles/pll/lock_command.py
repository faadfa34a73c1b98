"""Command bench for the lock runs: merges signoff's netlist, then runs the deck on it."""

import argparse
import os
import re
import sys
from pathlib import Path

from shunt_tiles import merge, spice

TOLD = ("SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_HEADER")


class CommandError(RuntimeError):
    pass


def told():
    values = {}
    for name in TOLD:
        value = os.environ.get(name)
        if not value:
            raise CommandError(f"{name} is not set, so this is not a run that signoff started")
        values[name] = Path(value)
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER"):
        if not values[name].is_file():
            raise CommandError(f"{name}={values[name]} is no file")
    if not values["SIGNOFF_DIR"].is_dir():
        raise CommandError(f"SIGNOFF_DIR={values['SIGNOFF_DIR']} is no folder")
    return values


def compose(bench, header, netlist):
    """The bench with the header and the merged cells after its title, and the settings echo in its control block."""
    lines = bench.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise CommandError("the bench has no title line")
    body = lines[1:]
    echo = spice.settings_echo(spice.expected_settings())
    ends = [index for index, line in enumerate(body) if re.match(r"\s*\.endc\b", line, re.IGNORECASE)]
    if ends:
        body[ends[-1]:ends[-1]] = echo
    else:
        last = [index for index, line in enumerate(body) if re.match(r"\s*\.end\b", line, re.IGNORECASE)]
        at = last[-1] if last else len(body)
        body[at:at] = [".control", *echo, ".endc"]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *body, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shunt_tiles.pll.lock_command")
    parser.add_argument("bench", type=Path, help="a plain ngspice deck without models or cells")
    parser.add_argument("--figure", action="append", required=True, help="a figure that the bench prints")
    args = parser.parse_args(argv)

    try:
        values = told()
        folder = values["SIGNOFF_DIR"]
        text, before, after = merge.merge(values["SIGNOFF_NETLIST"].read_text())
        merged = folder / "merged.spice"
        merged.write_text(text)
        print(f"{before} MOS instances before the merge, {after} after", file=sys.stderr)

        deck = compose(args.bench.read_text(), values["SIGNOFF_HEADER"], merged)
        figures = spice.run(deck, folder / "lock", args.figure, timeout=30 * 60)
    except (OSError, UnicodeDecodeError, merge.MergeError, spice.SpiceError, CommandError) as error:
        print(f"lock_command: {error}", file=sys.stderr)
        return 1

    for name in args.figure:
        print(f"{name} = {figures[name]:.10g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
