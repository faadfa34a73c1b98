"""Tap ring around a box: p+ in the substrate or n+ in an nwell, closed or open on one side as a U."""

import math
from dataclasses import dataclass

import klayout.db as db

from shunt_tiles import params, tech
from shunt_tiles.tiles import mos, urail, via

WIDTH = urail.TAP_HEIGHT
KINDS = params.GUARD_KINDS
SIDES = params.GUARD_SIDES
NWELL_MARGIN = tech.NWELL_PDIFF + 0.02

# A side's contacts stop this far short of the band it meets, so that its cuts keep their
# space from the cuts of that band, which sit a tap enclosure inside it.
CORNER_GAP = tech.snap(max(tech.LICON_SPACE, tech.MCON_SPACE) - tech.TAP_LICON_END)

# A poly contact keeps 0.11 um from psdm (licon.9), which is 0.235 um from a p tap once the
# implant encloses the tap, and 0.19 um from any tap (licon.14).
POLY_CONTACT_PSDM_SPACE = 0.11
POLY_CONTACT_TAP_SPACE = {"p": POLY_CONTACT_PSDM_SPACE + tech.IMPLANT_ENCLOSURE, "n": tech.LICON_POLY_DIFF_SPACE}

# space from the ring's inner edge to what it surrounds, layer by layer
CLEARANCE = {"diff": tech.DIFF_TAP_SPACE, "poly": tech.POLY_TAP_SPACE, "li": tech.LI_SPACE, "met1": tech.MET1_SPACE}

# The other type's implant may come up to the ring's own. A p ring can not surround an nwell,
# and an n ring, whose well covers all it encloses, can not surround an n diffusion.
OTHER_IMPLANT = {"p": "nsdm", "n": "psdm"}
REFUSED = {"p": "nwell", "n": "nsdm"}


@dataclass
class Guard:
    kind: str
    box: db.DBox
    open_side: str
    sides: dict

    @property
    def outer(self):
        outer = db.DBox()
        for band in self.sides.values():
            outer += band
        return outer


def check(kind, box, open_side=None):
    """The box as a DBox once every parameter is within its limit; box is (left, bottom, right, top) in um."""
    if isinstance(box, db.DBox):
        box = (box.left, box.bottom, box.right, box.top)
    params.check_guard(kind, box, open_side)
    return tech.box(*box)


def bands(box, open_side=None):
    """The tap bands by side; the bottom and top bands hold the corners."""
    band_left = box.left if open_side == "left" else box.left - WIDTH
    band_right = box.right if open_side == "right" else box.right + WIDTH
    found = {
        "bottom": tech.box(band_left, box.bottom - WIDTH, band_right, box.bottom),
        "top": tech.box(band_left, box.top, band_right, box.top + WIDTH),
        "left": tech.box(box.left - WIDTH, box.bottom, box.left, box.top),
        "right": tech.box(box.right, box.bottom, box.right + WIDTH, box.top),
    }
    if open_side:
        del found[open_side]
    return found


def contact_area(side, band, present):
    """Where a band's licons and mcons go: a tap enclosure in, and clear of the cuts of the bands it meets."""
    across = tech.TAP_LICON_END
    if side in ("bottom", "top"):
        return band.enlarged(-across, -across)
    low = CORNER_GAP if "bottom" in present else across
    high = CORNER_GAP if "top" in present else across
    return tech.box(band.left + across, band.bottom + low, band.right - across, band.top - high)


def draw(cell, kind, box, open_side=None):
    """The ring with its inner edge on box; returns its Guard."""
    box = check(kind, box, open_side)
    layout = cell.layout()
    sides = bands(box, open_side)
    implant = "psdm" if kind == "p" else "nsdm"
    for side, band in sides.items():
        for name in ("tap", "li", "met1"):
            cell.shapes(tech.layer(layout, name)).insert(band)
        cell.shapes(tech.layer(layout, implant)).insert(band.enlarged(tech.IMPLANT_ENCLOSURE, tech.IMPLANT_ENCLOSURE))
        area = contact_area(side, band, sides)
        via.array(cell, "licon", area)
        via.array(cell, "mcon", area)
    guard = Guard(kind, box, open_side, sides)

    # an nwell ring's well covers all it encloses
    if kind == "n":
        cell.shapes(tech.layer(layout, "nwell")).insert(guard.outer.enlarged(NWELL_MARGIN, NWELL_MARGIN))
    return guard


def clear_box(cell, kind, centre=None):
    """The smallest box on the grid whose ring keeps its spaces to what the cell holds, symmetric about centre if given."""
    layout = cell.layout()
    refused = cell.dbbox(tech.layer(layout, REFUSED[kind]))
    if not refused.empty():
        raise params.ParameterError(f"kind {kind!r}: a {kind} ring can not surround {REFUSED[kind]}")
    spaces = dict(CLEARANCE, licon=POLY_CONTACT_TAP_SPACE[kind], **{OTHER_IMPLANT[kind]: tech.IMPLANT_ENCLOSURE})
    needed = db.DBox()
    for name, space in spaces.items():
        held = cell.dbbox(tech.layer(layout, name))
        if not held.empty():
            needed += held.enlarged(space, space)
    if needed.empty():
        raise params.ParameterError("box: the cell holds nothing for a ring to surround")

    def down(value):
        return round(math.floor(value / tech.GRID + 1e-6) * tech.GRID, 3)

    def up(value):
        return round(math.ceil(value / tech.GRID - 1e-6) * tech.GRID, 3)

    left, bottom, right, top = down(needed.left), down(needed.bottom), up(needed.right), up(needed.top)
    if centre is not None:
        # twice the centre is on the grid, so the mirrored edge is too
        x, y = centre
        left = min(left, down(2 * x - right))
        bottom = min(bottom, down(2 * y - top))
        right, top = round(2 * x - left, 3), round(2 * y - bottom, 3)
    return (left, bottom, right, top)


def around(cell, kind, open_side=None, centre=None):
    """A ring around everything in the cell."""
    return draw(cell, kind, clear_box(cell, kind, centre), open_side)


def cell_name(kind, box, open_side=None):
    size = f"{box[2] - box[0]:.3f}x{box[3] - box[1]:.3f}".replace(".", "p")
    return f"guard_{kind}_{size}_{open_side or 'closed'}"


def build(layout, kind, box, open_side=None):
    """A stand-alone ring with its inner edge on box, for our own checks; signoff sees it only around a device."""
    checked = check(kind, box, open_side)
    name = cell_name(kind, (checked.left, checked.bottom, checked.right, checked.top), open_side)
    if layout.cell(name) is not None:
        return layout.cell(name)
    cell = layout.create_cell(name)
    draw(cell, kind, box, open_side)
    cell.shapes(tech.layer(layout, "hvi")).insert(cell.dbbox().enlarged(tech.HVI_MARGIN, tech.HVI_MARGIN))
    return cell


# A mos inside a closed ring
BUS_REACH = mos.BUS_REACH


def label(cell, text, metal, where):
    layout = cell.layout()
    cell.shapes(tech.layer(layout, f"{metal}_pin")).insert(where)
    centre = where.center()
    cell.shapes(tech.layer(layout, f"{metal}_label")).insert(db.DText(text, db.DTrans(centre.x, centre.y)))


def mos_cell_name(device, w, l, nf):
    return f"guarded_{mos.cell_name(device, w, l, nf)}"


def build_with_mos(layout, device, w, l=params.L_MIN_UM, nf=1, finger_max=params.FINGER_MAX_UM):
    """A bare mos in a closed ring of its body's type, wired up to its pins d, g, s and b."""
    mos.geometry(device, w, l, nf, finger_max)
    name = mos_cell_name(device, w, l, nf)
    if layout.cell(name) is not None:
        return layout.cell(name)
    cell = layout.create_cell(name)
    device_drawn = mos.draw(cell, device, w, l, nf, finger_max=finger_max, gate_mcons=True, metal=False)
    met1 = tech.layer(layout, "met1")
    met2 = tech.layer(layout, "met2")

    # every strip up to met2, sources down to their bus and drains up to theirs
    half = mos.FINGER_WIDTH / 2
    for x in device_drawn.strips:
        via.stack(cell, "li", "met2", mos.finger(x, w))
    for x in device_drawn.sources:
        cell.shapes(met2).insert(tech.box(x - half, -BUS_REACH, x + half, 0.0))
    for x in device_drawn.drains:
        cell.shapes(met2).insert(tech.box(x - half, w, x + half, w + BUS_REACH))
    sources, drains = device_drawn.sources, device_drawn.drains
    source_bus = tech.box(sources[0] - half, -BUS_REACH, sources[-1] + half, -tech.MET2_SPACE)
    cell.shapes(met2).insert(source_bus)
    drain_bus = tech.box(drains[0] - half, w + tech.MET2_SPACE, drains[-1] + half, w + BUS_REACH)
    cell.shapes(met2).insert(drain_bus)

    # met1 straps over both gate rows, joined by a spine left of the first strip
    spine_right = tech.snap(device_drawn.strips[0] - half - mos.RAIL_SPACE)
    spine_left = tech.snap(spine_right - mos.GATE_SPINE_WIDTH)
    strap_right = device_drawn.gate_centres[-1] + tech.LICON / 2 + mos.STRAP_END
    for near, far in device_drawn.rows:
        cell.shapes(met1).insert(tech.box(spine_left, near - mos.STRAP_MARGIN, strap_right, far + mos.STRAP_MARGIN))
    bottom_row, top_row = device_drawn.rows
    spine = tech.box(spine_left, bottom_row[0] - mos.STRAP_MARGIN, spine_right, top_row[1] + mos.STRAP_MARGIN)
    cell.shapes(met1).insert(spine)

    ring = around(cell, "p" if device.startswith("nfet") else "n")
    cell.shapes(tech.layer(layout, "hvi")).insert(cell.dbbox().enlarged(tech.HVI_MARGIN, tech.HVI_MARGIN))
    for text, metal, where in (("d", "met2", drain_bus), ("g", "met1", spine), ("s", "met2", source_bus),
                               ("b", "met1", ring.sides["bottom"])):
        label(cell, text, metal, where)
    return cell
