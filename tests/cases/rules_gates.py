"""Poly stripes across diffusion for the finger-width and poly-ends rules: python rules_gates.py CASE OUT.gds"""

import sys

import klayout.db as db

from shunt_tiles import tech

FINGER_MAX = 5.0
L = 0.5
SOURCE = 0.5
ENDCAP = 0.33


def put(cell, name, box):
    cell.shapes(tech.layer(cell.layout(), name)).insert(box)


def label(cell, name, text, x, y):
    cell.shapes(tech.layer(cell.layout(), name)).insert(db.DText(text, db.DTrans(x, y)))


def device(cell, x, w, net, ends=("low", "high"), axis="y", diffusions=((0.0, None),)):
    """A stripe L wide that crosses its diffusions, w um of gate each, with a contact at each end named in ends.

    Lengths are given along the stripe and across it, and axis "x" turns the stripe on its side.
    Each diffusion is (start along the stripe, w or None for the device's w).
    """
    def place(across0, along0, across1, along1):
        if axis == "y":
            return tech.box(x + across0, along0, x + across1, along1)
        return tech.box(along0, x + across0, along1, x + across1)

    starts = [start for start, _ in diffusions]
    stops = [start + (width if width is not None else w) for start, width in diffusions]
    for start, stop in zip(starts, stops):
        put(cell, "diff", place(0, start, 2 * SOURCE + L, stop))
    low, high = min(starts) - ENDCAP - tech.LICON - tech.POLY_LICON_END, max(stops) + ENDCAP + tech.LICON + tech.POLY_LICON_END
    put(cell, "poly", place(SOURCE, low, SOURCE + L, high))

    # gate contacts beyond the diffusion, each under li with the gate's label
    middle = SOURCE + L / 2
    for end in ends:
        near = min(starts) - ENDCAP if end == "low" else max(stops) + ENDCAP
        far = near - tech.LICON if end == "low" else near + tech.LICON
        contact = place(middle - tech.LICON / 2, min(near, far), middle + tech.LICON / 2, max(near, far))
        put(cell, "licon", contact)
        put(cell, "li", contact.enlarged(tech.LI_END, tech.LI_END))
        centre = contact.center()
        label(cell, "li_label", net, centre.x, centre.y)


def supply(cell):
    """An open met1 bar for vss, far below the devices, so that every case names a supply."""
    put(cell, "met1", tech.box(-2.0, -6.0, 20.0, -5.0))
    label(cell, "met1_label", "vss", 0.0, -5.5)


CASES = {
    "finger_at_max": [dict(x=0.0, w=FINGER_MAX, net="g")],
    "finger_over_max": [dict(x=0.0, w=FINGER_MAX + tech.GRID, net="g")],
    "fingers_two_over": [dict(x=0.0, w=FINGER_MAX + tech.GRID, net="g1"), dict(x=3.0, w=6.0, net="g2")],
    "ends_both": [dict(x=0.0, w=2.0, net="g")],
    "ends_low_only": [dict(x=0.0, w=2.0, net="g", ends=("low",))],
    "ends_high_only": [dict(x=0.0, w=2.0, net="g", ends=("high",))],
    "ends_none": [dict(x=0.0, w=2.0, net="g", ends=())],
    "ends_left_only": [dict(x=0.0, w=2.0, net="g", ends=("low",), axis="x")],
    "ends_two_one_end": [dict(x=0.0, w=2.0, net="g1", ends=("low",)), dict(x=3.0, w=2.0, net="g2", ends=("high",))],
    "ends_across_two_diffusions": [dict(x=0.0, w=2.0, net="g", diffusions=((0.0, None), (3.0, None)))],
    "ends_short_stripe_on_its_side": [dict(x=0.0, w=0.42, net="g", axis="x")],
}


def draw(case, path, reverse=False):
    """Write the case's GDS; with reverse, its devices are drawn in the opposite order."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(case)
    devices = CASES[case][::-1] if reverse else CASES[case]
    for arguments in devices:
        device(cell, **arguments)
    supply(cell)
    layout.write(str(path))
    return path


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        sys.exit(f"usage: rules_gates.py CASE OUT.gds, with CASE one of {', '.join(CASES)}")
    draw(sys.argv[1], sys.argv[2])
