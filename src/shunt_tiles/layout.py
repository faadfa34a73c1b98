"""Writes the GDS of the driver and of one example of each tile."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from shunt_tiles import sizes, tech
from shunt_tiles.blocks import driver
from shunt_tiles.tiles import inverter, mos, urail

# the tile examples take the input stage's sizes, as the netlist generator's examples do
EXAMPLES = {
    "mos_nfet": lambda layout, s: mos.build(layout, "nfet_g5v0d10v5", s.stages[0].wn, s.l, s.stages[0].nf, s.finger_max),
    "mos_pfet": lambda layout, s: mos.build(layout, "pfet_g5v0d10v5", s.stages[0].wp, s.l, s.stages[0].nf, s.finger_max),
    "inverter": lambda layout, s: inverter.build(layout, s.stages[0].nf, s.stages[0].wn, s.stages[0].wp, s.l, s.finger_max),
    "urail": lambda layout, s: urail.build(layout, 10.0, 3.0),
}


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def write(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    options.select_cell(cell.cell_index())
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path), options)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        sizing = sizes.load(args.sizing)
    except sizes.SizingError as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1

    layout = new_layout()
    write(layout, driver.build(layout, sizing), out / "driver.gds")
    for name, make in EXAMPLES.items():
        layout = new_layout()
        write(layout, make(layout, sizing), out / f"{name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
