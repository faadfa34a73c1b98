"""One thick-oxide transistor of nf vertical fingers, each poly stripe contacted at both ends, with optional tap rails."""

import math
from dataclasses import dataclass

import klayout.db as db

from shunt_tiles import params, tech
from shunt_tiles.tiles import urail, via

# extent of the gate contact row beyond the diffusion, and where its li bus lies
GATE_LICON_FROM_DIFF = tech.LI_WIDTH + tech.LI_END + 0.02
GATE_BUS_FROM_DIFF = GATE_LICON_FROM_DIFF
GATE_REACH = GATE_LICON_FROM_DIFF + tech.LICON + tech.POLY_LICON_END
SPINE_SPACE = tech.LI_SPACE - (tech.END_STRIP - tech.LICON_GATE_SPACE - tech.LICON)
SPINE_WIDTH = tech.LI_WIDTH
FINGER_WIDTH = tech.VIA + 2 * tech.VIA_SIDE


def contact_offset(l):
    """From a gate's left edge to the centre of its contacts.

    A length of an odd count of grid steps puts the gate's middle on a half step, so the contacts
    sit half a step left of it to keep every edge on the grid.
    """
    return round(math.floor(l / 2 / tech.GRID + 1e-6) * tech.GRID, 4)


@dataclass
class Mos:
    device: str
    w: float
    l: float
    nf: int
    width: float
    strips: list
    gates: list
    rows: tuple = ()

    @property
    def sources(self):
        return [x for index, x in enumerate(self.strips) if index % 2 == 0]

    @property
    def drains(self):
        return [x for index, x in enumerate(self.strips) if index % 2 == 1]

    @property
    def gate_centres(self):
        return [round(x + contact_offset(self.l), 4) for x in self.gates]


def geometry(device, w, l, nf, finger_max=params.FINGER_MAX_UM):
    params.check_mos(device, w, l, nf, finger_max)
    strips, gates = [], []
    x = 0.0
    for index in range(nf + 1):
        strip = tech.END_STRIP if index in (0, nf) else tech.INNER_STRIP
        if index == 0:
            centre = strip - tech.LICON_GATE_SPACE - tech.LICON / 2
        else:
            centre = x + tech.LICON_GATE_SPACE + tech.LICON / 2
        strips.append(round(centre, 4))
        x += strip
        if index < nf:
            gates.append(round(x, 4))
            x += l
    return Mos(device, w, l, nf, round(x, 4), strips, gates)


def finger(centre, w):
    """The met1 of a source or drain strip, as tall as the diffusion."""
    return tech.box(centre - FINGER_WIDTH / 2, 0, centre + FINGER_WIDTH / 2, w)


def contact_column(w):
    """y range of the licon and mcon column along a finger of width w."""
    return tech.LICON_DIFF_END, w - tech.LICON_DIFF_END


def draw(cell, device, w, l, nf, x0=0.0, y0=0.0, finger_max=params.FINGER_MAX_UM, implants=True, gate_mcons=False,
         metal=True):
    """Draw the device with its diffusion corner at (x0, y0); return its geometry in cell coordinates.

    With gate_mcons, every gate licon also gets an mcon above it, for met1 straps that the caller draws.
    Without metal, the source and drain strips stop at li, for via stacks that the caller draws.
    """
    mos = geometry(device, w, l, nf, finger_max)
    layout = cell.layout()

    def put(name, shape):
        cell.shapes(tech.layer(layout, name)).insert(shape.moved(x0, y0))

    # diffusion and implant
    diff = tech.box(0, 0, mos.width, w)
    put("diff", diff)
    if implants:
        implant = "nsdm" if device.startswith("nfet") else "psdm"
        put(implant, diff.enlarged(tech.IMPLANT_ENCLOSURE, tech.IMPLANT_ENCLOSURE))
        if device.startswith("pfet"):
            put("nwell", diff.enlarged(tech.NWELL_PDIFF + 0.02, tech.NWELL_PDIFF + 0.02))
        put("hvi", diff.enlarged(tech.HVI_MARGIN, tech.HVI_MARGIN))

    # source and drain contacts along each finger
    bottom, top = contact_column(w)
    for centre in mos.strips:
        column = tech.box(centre - tech.LICON / 2, bottom, centre + tech.LICON / 2, top)
        via.array(cell, "licon", column.moved(x0, y0))
        put("li", column.enlarged(0, tech.LI_END))
        if metal:
            via.array(cell, "mcon", column.moved(x0, y0))
            put("met1", finger(centre, w))

    # gate stripes with a contact row at each end
    left = -SPINE_SPACE - SPINE_WIDTH
    right = mos.width + SPINE_SPACE + SPINE_WIDTH
    rows = []
    centres = mos.gate_centres
    for sign, edge in ((-1, 0.0), (1, w)):
        near = edge + sign * GATE_LICON_FROM_DIFF
        far = near + sign * tech.LICON
        rows.append((round(min(near, far) + y0, 4), round(max(near, far) + y0, 4)))
        for centre in centres:
            contact = tech.box(centre - tech.LICON / 2, near, centre + tech.LICON / 2, far)
            put("licon", contact)
            if gate_mcons:
                put("mcon", contact)
        first = centres[0] - tech.LICON / 2 - tech.NPC_ENCLOSURE
        last = centres[-1] + tech.LICON / 2 + tech.NPC_ENCLOSURE
        put("npc", tech.box(first, near - sign * tech.NPC_ENCLOSURE, last, far + sign * tech.NPC_ENCLOSURE))
        put("li", tech.box(left, near, right, far))
    for gate in mos.gates:
        put("poly", tech.box(gate, -GATE_REACH, gate + l, w + GATE_REACH))

    # li spines close the two gate buses at either side
    for x in (left, mos.width + SPINE_SPACE):
        put("li", tech.box(x, -GATE_LICON_FROM_DIFF - tech.LICON, x + SPINE_WIDTH, w + GATE_LICON_FROM_DIFF + tech.LICON))

    mos.strips = [round(x + x0, 4) for x in mos.strips]
    mos.gates = [round(x + x0, 4) for x in mos.gates]
    mos.rows = tuple(rows)
    return mos


def cell_name(device, w, l, nf, rails=False):
    name = f"{device}_w{w:.3f}_l{l:.3f}_nf{nf}".replace(".", "p")
    return f"{name}_rails" if rails else name


def build(layout, device, w, l=params.L_MIN_UM, nf=1, finger_max=params.FINGER_MAX_UM, rails=False):
    """A stand-alone cell of one device, checked before anything is drawn; with rails, also its taps and pins."""
    geometry(device, w, l, nf, finger_max)
    name = cell_name(device, w, l, nf, rails)
    existing = layout.cell(name)
    if existing is not None:
        return existing
    cell = layout.create_cell(name)
    if rails:
        draw_with_rails(cell, device, w, l, nf, finger_max)
    else:
        draw(cell, device, w, l, nf, finger_max=finger_max)
    return cell


# Tap rails and pins
STRAP_MARGIN = tech.MET1_MCON_SIDE
STRAP_END = tech.MET1_MCON_END
STRAP_REACH = GATE_LICON_FROM_DIFF + tech.LICON + STRAP_MARGIN
GATE_SPINE_WIDTH = 0.3
BUS_WIDTH = 0.5
BUS_REACH = tech.MET2_SPACE + BUS_WIDTH
RAIL_SPACE = tech.MET1_SPACE + 0.02

# diffusion edge to the far edge of the rail: clear of the gate strap on met1, and the tap strip
# clear of the gate row's li, of the poly ends and of the diffusion
TAP_FROM_BAR = (urail.HEIGHT - urail.TAP_HEIGHT) / 2
RAIL_CLEARANCE = tech.snap(urail.HEIGHT + max(
    STRAP_REACH + RAIL_SPACE,
    GATE_LICON_FROM_DIFF + tech.LICON + tech.LI_SPACE - TAP_FROM_BAR,
    GATE_REACH + tech.POLY_TAP_SPACE - TAP_FROM_BAR,
    tech.DIFF_TAP_SPACE - TAP_FROM_BAR,
))
NWELL_MARGIN = tech.NWELL_PDIFF + 0.02


def draw_with_rails(cell, device, w, l, nf, finger_max=params.FINGER_MAX_UM):
    """The device with its diffusion corner at (0, 0), its U-shaped tap rail and its pins d, g, s and b."""
    layout = cell.layout()
    mos = draw(cell, device, w, l, nf, finger_max=finger_max, gate_mcons=True, metal=False)
    pmos = device.startswith("pfet")

    # Everything below is placed for an NMOS, rail below. A PMOS mirrors it about the diffusion's
    # middle, which leaves the device itself as drawn, so its rail lies above.
    def flip(shape):
        return tech.box(shape.left, w - shape.bottom, shape.right, w - shape.top) if pmos else shape

    def put(name, shape):
        cell.shapes(tech.layer(layout, name)).insert(flip(shape))
        return flip(shape)

    # every strip up to met2, sources down to their bus and drains up to theirs
    half = FINGER_WIDTH / 2
    for x in mos.strips:
        via.stack(cell, "li", "met2", flip(finger(x, w)))
    for x in mos.sources:
        put("met2", tech.box(x - half, -BUS_REACH, x + half, 0.0))
    for x in mos.drains:
        put("met2", tech.box(x - half, w, x + half, w + BUS_REACH))
    source_bus = put("met2", tech.box(mos.sources[0] - half, -BUS_REACH, mos.sources[-1] + half, -tech.MET2_SPACE))
    drain_bus = put("met2", tech.box(mos.drains[0] - half, w + tech.MET2_SPACE, mos.drains[-1] + half, w + BUS_REACH))

    # gate straps over both contact rows, joined by a spine left of the first strip
    spine_right = tech.snap(mos.strips[0] - half - RAIL_SPACE)
    spine_left = tech.snap(spine_right - GATE_SPINE_WIDTH)
    strap_right = mos.gate_centres[-1] + tech.LICON / 2 + STRAP_END
    put("met1", tech.box(spine_left, -STRAP_REACH, strap_right, -GATE_LICON_FROM_DIFF + STRAP_MARGIN))
    put("met1", tech.box(spine_left, w + GATE_LICON_FROM_DIFF - STRAP_MARGIN, strap_right, w + STRAP_REACH))
    spine = put("met1", tech.box(spine_left, -STRAP_REACH, spine_right, w + STRAP_REACH))

    # the U: its bar over the tap strip, its arms beside the spine and the last strip, open past the drains
    left = tech.snap(spine_left - RAIL_SPACE - urail.ARM_WIDTH)
    right = tech.snap(max(mos.strips[-1] + half, strap_right) + RAIL_SPACE + urail.ARM_WIDTH)
    bar = flip(tech.box(left, -RAIL_CLEARANCE, right, -RAIL_CLEARANCE + urail.HEIGHT))
    arm_end = flip(tech.box(left, w + BUS_REACH, right, w + BUS_REACH)).top
    urail.draw(cell, "b", left, right, bar.bottom, [left, right - urail.ARM_WIDTH], arm_end, "n" if pmos else "p")

    # one nwell over a PMOS and its tap, and the thick-oxide marker over everything
    if pmos:
        tap_edge = -RAIL_CLEARANCE + TAP_FROM_BAR
        put("nwell", tech.box(left + urail.TAP_INSET - NWELL_MARGIN, tap_edge - NWELL_MARGIN,
                              right - urail.TAP_INSET + NWELL_MARGIN, w + NWELL_MARGIN))
    cell.shapes(tech.layer(layout, "hvi")).insert(cell.dbbox().enlarged(tech.HVI_MARGIN, tech.HVI_MARGIN))

    pins = {"d": ("met2", drain_bus), "g": ("met1", spine), "s": ("met2", source_bus), "b": ("met1", bar)}
    for text, (metal, where) in pins.items():
        cell.shapes(tech.layer(layout, f"{metal}_pin")).insert(where)
        centre = where.center()
        cell.shapes(tech.layer(layout, f"{metal}_label")).insert(db.DText(text, db.DTrans(centre.x, centre.y)))
    return mos
