"""One more met1 ring on a pair tile's guard ring, in a copy of the charge pump's GDS.

python rules_pump_ring.py IN.gds OUT.gds LEFT BOTTOM RIGHT TOP outside|inside
"""

import sys

import klayout.db as db

from shunt_tiles import tech
from shunt_tiles.tiles import guard

HOLE = 1.0
BAND = 0.5
STEP = 0.5


def ring_box(guard_box, where, x):
    """The new ring's hole at x: below the guard's bottom band with its top side on that band, or
    inside the guard's hole hanging from its top band."""
    if where == "outside":
        top = guard_box.bottom - guard.WIDTH - BAND / 2
    else:
        top = guard_box.top + guard.WIDTH / 2 - BAND
    return tech.box(x, top - HOLE, x + HOLE, top)


def add(source, path, guard_box, where):
    """Copy source to path with a square met1 ring that shares metal with the guard ring of
    guard_box (left, bottom, right, top in um), at the first place clear of all other met1.

    Returns the new ring's hole in um.
    """
    if where not in ("outside", "inside"):
        raise ValueError(f"where = {where!r}; use outside or inside")
    layout = db.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    met1 = tech.layer(layout, "met1")
    guard_box = db.DBox(*guard_box)
    band = db.Region(guard_box.enlarged(guard.WIDTH, guard.WIDTH).to_itype(layout.dbu)) - db.Region(
        guard_box.to_itype(layout.dbu))
    others = db.Region(top.begin_shapes_rec(met1)).merged() - band

    # the ring keeps its space from every met1 but the guard's own band
    x = guard_box.left + STEP
    while x + HOLE + BAND <= guard_box.right - STEP:
        hole = ring_box(guard_box, where, x)
        outer = hole.enlarged(BAND, BAND)
        ring = db.Region(outer.to_itype(layout.dbu)) - db.Region(hole.to_itype(layout.dbu))
        clear = (ring - band).sized(round(tech.MET1_SPACE / layout.dbu))
        if others.interacting(clear).is_empty():
            top.shapes(met1).insert(ring)
            layout.write(str(path))
            return hole
        x = tech.snap(x + STEP)
    raise ValueError(f"no room for a ring {where} the guard ring around {guard_box}")


if __name__ == "__main__":
    if len(sys.argv) != 8:
        sys.exit(__doc__.strip().splitlines()[-1])
    source, path, *edges, where = sys.argv[1:]
    print(add(source, path, [float(edge) for edge in edges], where))
