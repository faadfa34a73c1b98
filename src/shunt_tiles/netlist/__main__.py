"""Command line: write build/spice/<cell>.spice from a sizing file."""

import argparse
import sys
from pathlib import Path

from shunt_tiles.params import ParameterError

from shunt_tiles.sizes import SizingError, load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shunt_tiles.netlist", description="Write the schematic netlists of mos, inverter and driver.")
    parser.add_argument("--sizing", required=True, type=Path, help="sizing file, such as build/driver/sizing.json")
    parser.add_argument("--out", required=True, type=Path, help="folder for <cell>.spice")
    args = parser.parse_args(argv)

    # Read and build everything before writing, so a bad size leaves no file behind
    try:
        sizing = load(args.sizing)

        # Hdl21 takes about two seconds to import, so sizes are checked first
        from .generators import cell_netlists

        texts = cell_netlists(sizing)
    except SizingError as error:
        parser.exit(1, f"netlist: error: {error}\n")
    except ParameterError as error:
        parser.exit(1, f"netlist: error: {args.sizing}: {error}\n")

    args.out.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        (args.out / f"{cell}.spice").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
