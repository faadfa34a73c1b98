"""Writes views/driver.lef, the driver's LEF abstract, from its GDS; a new sizing gives a new one."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

from shunt_tiles.driver.views import PINS, ViewError, pin

GENERATOR = "python -m shunt_tiles.driver.views.lef"

# sky130 metals by LEF name, bottom up, and the datatypes of their drawing, pin and label layers
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
DRAWING, PIN, LABEL = 20, 16, 5


def read_top(path):
    """The layout and its one top cell."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path} does not exist; make builds it")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ViewError(f"{path} can not be read as a layout: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if not tops:
        raise ViewError(f"{path} has no top cell")
    if len(tops) > 1:
        raise ViewError(f"{path} has {len(tops)} top cells, {' '.join(sorted(cell.name for cell in tops))}; give it one")
    return layout, tops[0]


def _layer(layout, number, datatype):
    index = layout.find_layer(number, datatype)
    return index if index is not None and index >= 0 else None


def _where(layout, point):
    return f"({point.x * layout.dbu:g}, {point.y * layout.dbu:g})"


def _labels(layout, cell, number):
    """(text, point) of each label on a metal's label and pin layers, in the top cell only."""
    found = []
    for datatype in (LABEL, PIN):
        index = _layer(layout, number, datatype)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, db.Point(shape.text.x, shape.text.y)))
    return found


def _pin_region(cell, index):
    """Boxes, polygons and paths of the top cell on a pin layer; its labels are no pin shapes."""
    region = db.Region()
    if index is not None:
        for shape in cell.shapes(index).each():
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                region.insert(shape.polygon)
    return region.merged()


def pin_shapes(layout, cell):
    """{pin name: {metal: Region}} from the pin shapes of the top cell and the labels on them."""
    shapes = {}
    for metal, number in METALS.items():
        pins = _pin_region(cell, _layer(layout, number, PIN))
        labels = _labels(layout, cell, number)
        drawn_index = _layer(layout, number, DRAWING)
        drawn = db.Region(cell.begin_shapes_rec(drawn_index)) if drawn_index is not None else db.Region()

        # every label on a pin shape, and every pin shape named once
        for text, point in labels:
            if not any(piece.inside(point) for piece in pins.each()):
                raise ViewError(f"the label {text} on {metal} at {_where(layout, point)} is on no {metal} pin shape")
        for piece in pins.each():
            names = sorted({text for text, point in labels if piece.inside(point)})
            where = _where(layout, piece.bbox().center())
            if not names:
                raise ViewError(f"the {metal} pin shape at {where} has no label")
            if len(names) > 1:
                raise ViewError(f"the {metal} pin shape at {where} has the labels {' and '.join(names)}")
            if not (db.Region(piece) - drawn).is_empty():
                raise ViewError(f"the {metal} pin {names[0]} at {where} is not all on {metal}")
            pin(names[0])
            shapes.setdefault(names[0], {}).setdefault(metal, db.Region()).insert(piece)

    missing = [entry.name for entry in PINS if entry.name not in shapes]
    if missing:
        raise ViewError(f"{cell.name} has no pin shape labelled {' '.join(missing)}")
    return shapes


def obstructions(layout, cell, shapes):
    """{metal: Region} of all metal of the cell that is not a pin shape."""
    found = {}
    for metal, number in METALS.items():
        index = _layer(layout, number, DRAWING)
        if index is None:
            continue
        metal_region = db.Region(cell.begin_shapes_rec(index)).merged()
        for by_metal in shapes.values():
            metal_region -= by_metal.get(metal, db.Region())
        if not metal_region.is_empty():
            found[metal] = metal_region
    return found


# Text
def _in_um(dbu):
    digits = max(3, math.ceil(-math.log10(dbu) - 1e-9))
    return lambda value: f"{value * dbu:.{digits}f}"


def _figures(region, um, indent):
    """RECT or POLYGON lines of a region, with holes cut into pieces that LEF can hold."""
    lines = []
    for polygon in region.merged().each():
        pieces = [polygon] if polygon.holes() == 0 else [db.Polygon(piece) for piece in polygon.decompose_trapezoids()]
        for piece in pieces:
            if piece.is_box():
                box = piece.bbox()
                lines.append(f"{indent}RECT {um(box.left)} {um(box.bottom)} {um(box.right)} {um(box.top)} ;")
            else:
                points = " ".join(f"{um(point.x)} {um(point.y)}" for point in piece.each_point_hull())
                lines.append(f"{indent}POLYGON {points} ;")
    return lines


def lef_text(layout, cell):
    shapes = pin_shapes(layout, cell)
    blocked = obstructions(layout, cell, shapes)
    box = cell.bbox()
    if box.empty():
        raise ViewError(f"{cell.name} is empty")
    um = _in_um(layout.dbu)

    lines = [
        f"# written from the GDS of {cell.name} by {GENERATOR}",
        "VERSION 5.7 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell.name} ;",
        f"  ORIGIN {um(-box.left)} {um(-box.bottom)} ;",
        f"  SIZE {um(box.width())} BY {um(box.height())} ;",
    ]
    for entry in PINS:
        lines += [
            f"  PIN {entry.name}",
            f"    DIRECTION {entry.direction.upper()} ;",
            f"    USE {entry.use.upper()} ;",
            "    PORT",
        ]
        for metal, region in shapes[entry.name].items():
            lines.append(f"      LAYER {metal} ;")
            lines += _figures(region, um, "        ")
        lines += ["    END", f"  END {entry.name}"]
    lines.append("  OBS")
    for metal, region in blocked.items():
        lines.append(f"    LAYER {metal} ;")
        lines += _figures(region, um, "      ")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the LEF abstract of a GDS's top cell.")
    parser.add_argument("gds", type=Path, help="layout, such as build/gds/driver.gds")
    parser.add_argument("out", type=Path, help="LEF file, such as build/views/driver.lef")
    args = parser.parse_args(argv)
    try:
        text = lef_text(*read_top(args.gds))
    except ViewError as error:
        parser.exit(1, f"lef: {error}\n")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
