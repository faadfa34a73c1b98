"""A common-centroid differential pair in two rows, each device's fingers in the places the other holds in the other row."""

import math
from dataclasses import dataclass

from shunt_tiles import params, tech
from shunt_tiles.tiles import guard, mirror, mos, via

FIRST, SECOND = "d1", "d2"
GATES = {FIRST: "g1", SECOND: "g2"}
SOURCE = mirror.SOURCE
HALF = mirror.HALF
OTHER = {FIRST: SECOND, SECOND: FIRST}

BUS_WIDTH = 0.4
SOURCE_BUS_WIDTH = 0.5
SPINE_WIDTH = 0.3
LANDING = tech.VIA + 2 * tech.VIA_END

# from a diffusion edge to the far side of its second gate contact row: strap, li, poly and npc
DEEP_STRAP = mos.GATE_LICON_FROM_DIFF + mirror.LEVEL_PITCH + tech.LICON + mos.STRAP_MARGIN
DEEP_LI = mos.GATE_LICON_FROM_DIFF + mirror.LEVEL_PITCH + tech.LICON
DEEP_POLY = DEEP_LI + tech.POLY_LICON_END
DEEP_NPC = DEEP_LI + tech.NPC_ENCLOSURE
POLY_SPACE = 0.21  # poly.2


def up(value):
    return round(math.ceil(value / tech.GRID - 1e-6) * tech.GRID, 3)


# the rows face each other across the source bus, their inner edges at y = +-ROW_GAP
ROW_GAP = up(max(DEEP_NPC + tech.NPC_SPACE / 2, DEEP_STRAP + tech.MET1_SPACE / 2, DEEP_LI + tech.LI_SPACE / 2,
                 DEEP_POLY + POLY_SPACE / 2, SOURCE_BUS_WIDTH / 2 + tech.MET2_SPACE))

# drain buses beyond the outer gate straps: the nearer one, then the farther one
NEAR_BUS = up(DEEP_STRAP + tech.MET1_SPACE)
FAR_BUS = up(NEAR_BUS + BUS_WIDTH + tech.MET1_SPACE)


@dataclass
class Pair:
    device: str
    w: float
    l: float
    nf: int
    rows: list
    centre: tuple
    ring: guard.Guard

    def gates_of(self, drain):
        """Left edges and bottom edges of each finger of the device whose drain is named."""
        return [(x, row.y0) for row in self.rows for x in row.gates_of(drain)]


def patterns(nf):
    """Drain-sharing pairs of the upper row and of the lower row: ABBA repeated in one, BAAB in the other."""
    count = nf // 2
    upper = [(FIRST, SECOND, SECOND, FIRST)[index % 4] for index in range(count)]
    return upper, [OTHER[label] for label in upper]


def check(device, w, l, nf, finger_max=params.FINGER_MAX_UM):
    params.check_pair(device, w, l, nf, finger_max)
    mos.geometry(device, w, l, nf + 2, finger_max)


def draw(cell, device, w, l, nf, finger_max=params.FINGER_MAX_UM):
    """The pair in a closed ring, centred on (width / 2, 0), with its pins g1, g2, d1, d2, s and b."""
    check(device, w, l, nf, finger_max)
    layout = cell.layout()
    met1 = tech.layer(layout, "met1")
    met2 = tech.layer(layout, "met2")

    # The upper row has its drains above, the lower one below. At each end of a row one device's
    # gate contacts take the nearer level and the other's the farther one, and the ends swap,
    # so that every finger has one contact at each level.
    upper, lower = patterns(nf)
    levels = {"top": {"g1": 1, "g2": 2}, "bottom": {"g2": 1, "g1": 2}}
    tops = {SOURCE: "met2", FIRST: "met2", SECOND: "met2"}
    rows = [mirror.draw_row(cell, device, w, l, pairs, 0.0, y0, GATES, levels, tops)
            for pairs, y0 in ((upper, ROW_GAP), (lower, -ROW_GAP - w))]
    width = rows[0].width

    # sources of both rows into one bus between them
    sources = rows[0].strips_of(SOURCE)
    for x in sources:
        cell.shapes(met2).insert(tech.box(x - HALF, -SOURCE_BUS_WIDTH / 2, x + HALF, ROW_GAP))
        cell.shapes(met2).insert(tech.box(x - HALF, -ROW_GAP, x + HALF, SOURCE_BUS_WIDTH / 2))
    source_bus = tech.box(sources[0] - HALF, -SOURCE_BUS_WIDTH / 2, sources[-1] + HALF, SOURCE_BUS_WIDTH / 2)
    cell.shapes(met2).insert(source_bus)

    # two met2 spines each side, the drain's inside the gate's: device 1 on the left, device 2 on the right
    inner_left = tech.snap(sources[0] - HALF - tech.MET2_SPACE)
    inner_right = tech.snap(sources[-1] + HALF + tech.MET2_SPACE)
    outer_left = tech.snap(inner_left - SPINE_WIDTH - tech.MET2_SPACE)
    outer_right = tech.snap(inner_right + SPINE_WIDTH + tech.MET2_SPACE)
    spine_x = {
        FIRST: (inner_left - SPINE_WIDTH, inner_left),
        SECOND: (inner_right, inner_right + SPINE_WIDTH),
        "g1": (outer_left - SPINE_WIDTH, outer_left),
        "g2": (outer_right, outer_right + SPINE_WIDTH),
    }
    reached = {net: [] for net in spine_x}

    def reach_spine(net, box):
        """Stretch a met1 strap or bus sideways onto its spine, with a landing and a via there."""
        left, right = spine_x[net]
        cell.shapes(met1).insert(tech.box(min(box.left, left), box.bottom, max(box.right, right), box.top))
        middle = box.center().y
        landing = tech.box(left, min(box.bottom, middle - LANDING / 2), right, max(box.top, middle + LANDING / 2))
        cell.shapes(met1).insert(landing)
        via.array(cell, "via", landing.enlarged(-tech.VIA_SIDE, -tech.VIA_END))
        reached[net].append(landing)

    # drains out to their buses beyond the outer gate straps, the nearer bus taking turns between rows
    for row, sign, nearer in ((rows[0], 1, FIRST), (rows[1], -1, SECOND)):
        edge = row.y0 + w if sign > 0 else row.y0
        for drain, offset in ((nearer, NEAR_BUS), (OTHER[nearer], FAR_BUS)):
            inner, outer = edge + sign * offset, edge + sign * (offset + BUS_WIDTH)
            strips = row.strips_of(drain)
            for x in strips:
                cell.shapes(met2).insert(tech.box(x - HALF, edge, x + HALF, outer))
                via.array(cell, "via", tech.box(x - HALF, inner, x + HALF, outer).enlarged(-tech.VIA_SIDE, -tech.VIA_END))
            reach_spine(drain, tech.box(strips[0] - HALF, inner, strips[-1] + HALF, outer))

    for row in rows:
        for (_, net), strap in row.straps.items():
            reach_spine(net, strap)

    pins = {}
    for net, (left, right) in spine_x.items():
        spine = tech.box(left, min(box.bottom for box in reached[net]), right, max(box.top for box in reached[net]))
        cell.shapes(met2).insert(spine)
        pins[net] = spine

    ring = guard.around(cell, "p" if device.startswith("nfet") else "n", centre=(width / 2, 0.0))
    cell.shapes(tech.layer(layout, "hvi")).insert(cell.dbbox().enlarged(tech.HVI_MARGIN, tech.HVI_MARGIN))
    for text, metal, where in (("g1", "met2", pins["g1"]), ("g2", "met2", pins["g2"]), ("d1", "met2", pins[FIRST]),
                               ("d2", "met2", pins[SECOND]), (SOURCE, "met2", source_bus),
                               ("b", "met1", ring.sides["bottom"])):
        guard.label(cell, text, metal, where)
    return Pair(device, w, l, nf, rows, (width / 2, 0.0), ring)


def cell_name(device, w, l, nf):
    return f"pair_{device}_w{w:.3f}_l{l:.3f}_nf{nf}".replace(".", "p")


def build(layout, device, w, l=mirror.MATCHED_L_UM, nf=4, finger_max=params.FINGER_MAX_UM):
    """A stand-alone pair, checked before anything is drawn."""
    check(device, w, l, nf, finger_max)
    name = cell_name(device, w, l, nf)
    if layout.cell(name) is not None:
        return layout.cell(name)
    cell = layout.create_cell(name)
    draw(cell, device, w, l, nf, finger_max)
    return cell
