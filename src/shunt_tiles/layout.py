"""Writes the GDS of the driver and of the tile examples."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from shunt_tiles import examples, params, sizes, tech
from shunt_tiles.chargepump import layout as chargepump
from shunt_tiles.driver import layout as driver
from shunt_tiles.tiles import guard, inverter, mirror, mos, pair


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


def draw_example(layout, example):
    """The example's tile, its top cell named after the example."""
    values = example.parameters
    if example.tile == "mos":
        cell = mos.build(layout, values["device"], values["w"], values["l"], values["nf"], rails=True)
    elif example.tile == "mirror":
        cell = mirror.build(layout, values["device"], values["w"], values["l"], values["m_ref"], values["ratio"])
    elif example.tile == "pair":
        cell = pair.build(layout, values["device"], values["w"], values["l"], values["nf"])
    elif example.tile == "guarded_mos":
        cell = guard.build_with_mos(layout, values["device"], values["w"], values["l"], values["nf"])
    else:
        cell = inverter.build(layout, values["nf_n"], values["wn"], values["nf_p"], values["wp"], values["l"])
    cell.name = example.name
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sizing", help="sizes file of the driver, such as build/driver/sizing.json")
    parser.add_argument("--examples", action="store_true", help="the tile examples of shunt_tiles.examples")
    parser.add_argument("--chargepump", action="store_true", help="the charge pump of shunt_tiles.chargepump.schematic")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    if not (args.sizing or args.examples or args.chargepump):
        parser.error("give --sizing, --examples, --chargepump or more than one")
    out = Path(args.out)

    # everything is drawn before anything is written, so a bad input leaves no file behind
    drawn = []
    try:
        if args.sizing:
            layout = new_layout()
            drawn.append((layout, driver.build(layout, sizes.load(args.sizing)), "driver"))
        if args.examples:
            for example in examples.examples():
                layout = new_layout()
                try:
                    drawn.append((layout, draw_example(layout, example), example.name))
                except params.ParameterError as error:
                    raise examples.ExampleError(f"example {example.name}: {error}") from None
        if args.chargepump:
            layout = new_layout()
            drawn.append((layout, chargepump.build(layout), chargepump.CELL))
    except (sizes.SizingError, examples.ExampleError, params.ParameterError, chargepump.LayoutError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1

    for layout, cell, name in drawn:
        write(layout, cell, out / f"{name}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
