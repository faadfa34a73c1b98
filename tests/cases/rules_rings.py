"""U-rails, guard rings and supply labels for the supply-ring rule: python rules_rings.py CASE OUT.gds"""

import sys

import klayout.db as db

from shunt_tiles import tech
from shunt_tiles.tiles import guard, urail

# the narrowest U that holds two arms, so that one short strap closes it
LENGTH = 2 * urail.ARM_WIDTH + tech.MET1_SPACE
ARM = 3.0
TOP = urail.HEIGHT + ARM
STRAP = 0.3


def rail(cell, net, x, gap=None, metal="met1"):
    """A U-rail at x labelled net on its bar; with gap, a strap across its slot at the top leaves that gap."""
    layout = cell.layout()
    if metal == "met1":
        urail.draw(cell, net, x, x + LENGTH, 0.0, [x, x + LENGTH - urail.ARM_WIDTH], TOP, "p")
    else:
        for box in (tech.box(x, 0.0, x + LENGTH, urail.HEIGHT), tech.box(x, 0.0, x + urail.ARM_WIDTH, TOP),
                    tech.box(x + LENGTH - urail.ARM_WIDTH, 0.0, x + LENGTH, TOP)):
            cell.shapes(tech.layer(layout, metal)).insert(box)
    if gap is not None:
        slot = x + urail.ARM_WIDTH
        strap = tech.box(slot, TOP - STRAP, x + LENGTH - urail.ARM_WIDTH - gap, TOP)
        cell.shapes(tech.layer(layout, metal)).insert(strap)
    if net:
        cell.shapes(tech.layer(layout, f"{metal}_label")).insert(db.DText(net, db.DTrans(x + LENGTH / 2, urail.HEIGHT / 2)))


GUARD_SIDE = 2.0
NOTCH = 0.3


def guard_ring(cell, net, x, strap=False, notch=False, sliver=False, met2=False):
    """A closed p tap ring labelled net on its bottom band, its hole a GUARD_SIDE square at x.

    strap crosses the hole on met1 from side to side, notch stands a met1 square into the hole from
    the left band, sliver lines the left band's inner edge with met1 one grid step wide, and met2
    repeats the ring on met2 with a via in its bottom band.
    """
    layout = cell.layout()
    met1 = tech.layer(layout, "met1")
    drawn = guard.draw(cell, "p", (x, 0.0, x + GUARD_SIDE, GUARD_SIDE))
    if strap:
        cell.shapes(met1).insert(tech.box(x, GUARD_SIDE / 2 - STRAP / 2, x + GUARD_SIDE, GUARD_SIDE / 2 + STRAP / 2))
    if notch:
        cell.shapes(met1).insert(tech.box(x, GUARD_SIDE / 2 - NOTCH / 2, x + NOTCH, GUARD_SIDE / 2 + NOTCH / 2))
    if sliver:
        cell.shapes(met1).insert(tech.box(x, 0.0, x + tech.GRID, GUARD_SIDE))
    if met2:
        for band in drawn.sides.values():
            cell.shapes(tech.layer(layout, "met2")).insert(band)
        middle = drawn.sides["bottom"].center()
        half = tech.VIA / 2
        cell.shapes(tech.layer(layout, "via")).insert(tech.box(middle.x - half, middle.y - half, middle.x + half,
                                                               middle.y + half))
    bottom = drawn.sides["bottom"].center()
    cell.shapes(tech.layer(layout, "met1_label")).insert(db.DText(net, db.DTrans(bottom.x, bottom.y)))


CASES = {
    "rail_open": [dict(net="vss", x=0.0)],
    "rail_strapped": [dict(net="vss", x=0.0, gap=0.0)],
    "body_rail_strapped": [dict(net="b", x=0.0, gap=0.0)],
    "rail_nearly_strapped": [dict(net="vss", x=0.0, gap=tech.GRID)],
    "rails_both_strapped": [dict(net="vss", x=0.0, gap=0.0), dict(net="vdd", x=5.0, gap=0.0)],
    "rail_strapped_on_met2": [dict(net="vss", x=0.0, gap=0.0, metal="met2")],
    "signal_strapped": [dict(net="vss", x=0.0), dict(net="out", x=5.0, gap=0.0)],
    "guard": [dict(kind="guard", net="vss", x=0.0)],
    "body_guard": [dict(kind="guard", net="b", x=0.0)],
    "guard_strapped": [dict(kind="guard", net="vss", x=0.0, strap=True)],
    "guard_notched": [dict(kind="guard", net="vss", x=0.0, notch=True)],
    "guard_sliver": [dict(kind="guard", net="vss", x=0.0, sliver=True)],
    "guard_on_met2_too": [dict(kind="guard", net="vss", x=0.0, met2=True)],
    "guard_and_rail_strapped": [dict(kind="guard", net="vss", x=0.0), dict(net="vss", x=5.0, gap=0.0)],
    "guards_on_both_supplies": [dict(kind="guard", net="vss", x=0.0), dict(kind="guard", net="vdd", x=5.0)],
}

SHAPES = {"rail": rail, "guard": guard_ring}


def draw(case, path, reverse=False):
    """Write the case's GDS; with reverse, its rails and rings are drawn in the opposite order."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(case)
    shapes = CASES[case][::-1] if reverse else CASES[case]
    for arguments in shapes:
        arguments = dict(arguments)
        SHAPES[arguments.pop("kind", "rail")](cell, **arguments)
    layout.write(str(path))
    return path


STACK = ("met1", "via", "met2", "via2", "met3", "via3", "met4")
LANDING = 0.6


def draw_stacked(path, ring_metal, label_metal, closed_rail=False):
    """A vss U-rail on met1 with a via stack on its bar up to met4, a closed square ring on ring_metal
    joined to the stack (none when ring_metal is None) and the only vss label on label_metal."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(f"stacked_{ring_metal}_{label_metal}")
    rail(cell, "", 0.0, gap=0.0 if closed_rail else None)
    x, y = LENGTH / 2, urail.HEIGHT / 2
    for name in STACK:
        size = {"via": tech.VIA, "via2": tech.VIA2, "via3": tech.VIA3}.get(name, LANDING)
        cell.shapes(tech.layer(layout, name)).insert(tech.box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))
    if ring_metal:
        outer = tech.box(x - LANDING / 2, y - LANDING / 2, x + 3.0, y + 3.0)
        ring = db.Region(outer.to_itype(tech.DBU)) - db.Region(outer.enlarged(-0.5, -0.5).to_itype(tech.DBU))
        cell.shapes(tech.layer(layout, ring_metal)).insert(ring)
    cell.shapes(tech.layer(layout, f"{label_metal}_label")).insert(db.DText("vss", db.DTrans(x, y)))
    layout.write(str(path))
    return path


def draw_label_off_metal(path):
    """An open vss rail whose label lies beside it, on no met1."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("label_off_metal")
    rail(cell, "", 0.0)
    cell.shapes(tech.layer(layout, "met1_label")).insert(db.DText("vss", db.DTrans(LENGTH + 2.0, 0.5)))
    layout.write(str(path))
    return path


def draw_top_cells(path, count):
    """A GDS with count unrelated top cells, each holding an open vss rail."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    for index in range(count):
        rail(layout.create_cell(f"top{index}"), "vss", 0.0)
    layout.write(str(path))
    return path


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        sys.exit(f"usage: rules_rings.py CASE OUT.gds, with CASE one of {', '.join(CASES)}")
    draw(sys.argv[1], sys.argv[2])
