"""Command line: write build/spice/<cell>.spice for the driver from a sizing file, and for the tile examples."""

import argparse
import sys
from pathlib import Path

from shunt_tiles.examples import ExampleError, examples
from shunt_tiles.params import ParameterError
from shunt_tiles.sizes import SizingError, load


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shunt_tiles.netlist", description="Write the schematic netlists of the driver and of the tile examples.")
    parser.add_argument("--sizing", type=Path, help="sizing file, such as build/driver/sizing.json")
    parser.add_argument("--examples", action="store_true", help="the tile examples of shunt_tiles.examples")
    parser.add_argument("--out", required=True, type=Path, help="folder for <cell>.spice")
    args = parser.parse_args(argv)
    if not args.sizing and not args.examples:
        parser.error("give --sizing, --examples or both")

    # Read and build everything before writing, so a bad size leaves no file behind
    texts = {}
    try:
        sizing = load(args.sizing) if args.sizing else None
        listed = examples() if args.examples else []

        # Hdl21 takes about two seconds to import, so sizes are checked first
        from .generators import driver_netlist, example_netlists

        if sizing:
            texts["driver"] = driver_netlist(sizing)
        texts.update(example_netlists(listed))
    except (SizingError, ExampleError) as error:
        parser.exit(1, f"netlist: error: {error}\n")
    except ParameterError as error:
        parser.exit(1, f"netlist: error: {args.sizing}: {error}\n")

    args.out.mkdir(parents=True, exist_ok=True)
    for cell, text in texts.items():
        (args.out / f"{cell}.spice").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
