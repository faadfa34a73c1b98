"""A 1:N current mirror in one row of interdigitated fingers with a dummy at each end, in an open tap ring."""

from dataclasses import dataclass, field

from shunt_tiles import params, tech
from shunt_tiles.tiles import guard, mos, via

DUMMY = "dummy"
SOURCE = "s"
ENDS = ("bottom", "top")

# Gate contacts sit in rows beyond the diffusion. A second row lies one pitch further out, for
# the poly of a second gate net that has to pass the first net's strap.
LEVEL_PITCH = tech.snap(max(tech.LICON + tech.LI_SPACE, tech.LICON + 2 * mos.STRAP_MARGIN + tech.MET1_SPACE))
HALF = mos.FINGER_WIDTH / 2


@dataclass
class Row:
    device: str
    w: float
    l: float
    x0: float
    y0: float
    width: float
    fingers: list
    gates: list
    strips: list
    straps: dict = field(default_factory=dict)

    def strips_of(self, net):
        return [x for x, strip_net in self.strips if strip_net == net]

    def gates_of(self, label):
        return [x for x, finger in zip(self.gates, self.fingers) if finger == label]


def fingers_of(pairs):
    """Finger labels left to right: a dummy, each label twice about its shared drain, and a dummy."""
    return [DUMMY] + [label for label in pairs for _ in range(2)] + [DUMMY]


def strip_nets(pairs):
    """Net of each strip left to right: each dummy sits between two sources, and each drain between its two fingers."""
    nets = [SOURCE, SOURCE]
    for label in pairs:
        nets += [label, SOURCE]
    return nets + [SOURCE]


def contact_span(end, level, y0, w):
    """y range of a gate contact row at end ('bottom' or 'top') and level 1 or 2."""
    offset = mos.GATE_LICON_FROM_DIFF + (level - 1) * LEVEL_PITCH
    if end == "bottom":
        return round(y0 - offset - tech.LICON, 4), round(y0 - offset, 4)
    return round(y0 + w + offset, 4), round(y0 + w + offset + tech.LICON, 4)


def draw_row(cell, device, w, l, pairs, x0, y0, gate_nets, levels, tops):
    """One row of fingers with its diffusion corner at (x0, y0).

    pairs names the drain net of each drain-sharing pair of fingers, gate_nets maps that name to
    its gate net, levels maps each end to the contact level of each gate net there, and tops maps
    each strip net to the metal its strips rise to. Each dummy's gate is tied on li to the source
    at the row's end. Returns the Row, with the met1 strap of each gate net at each end.
    """
    labels = fingers_of(pairs)
    shape = mos.geometry(device, w, l, len(labels))
    layout = cell.layout()

    def put(name, box):
        cell.shapes(tech.layer(layout, name)).insert(box)

    # diffusion and implant
    diff = tech.box(x0, y0, x0 + shape.width, y0 + w)
    put("diff", diff)
    put("nsdm" if device.startswith("nfet") else "psdm", diff.enlarged(tech.IMPLANT_ENCLOSURE, tech.IMPLANT_ENCLOSURE))
    if device.startswith("pfet"):
        put("nwell", diff.enlarged(guard.NWELL_MARGIN, guard.NWELL_MARGIN))

    # source and drain strips, each up to its metal
    strips = [(round(x0 + x, 4), net) for x, net in zip(shape.strips, strip_nets(pairs))]
    bottom, top = mos.contact_column(w)
    for x, net in strips:
        column = tech.box(x - tech.LICON / 2, y0 + bottom, x + tech.LICON / 2, y0 + top)
        via.array(cell, "licon", column)
        put("li", column.enlarged(0, tech.LI_END))
        via.stack(cell, "li", tops[net], tech.box(x - HALF, y0, x + HALF, y0 + w))

    # gate stripes, contacted at each end at their net's level
    gates = [round(x0 + x, 4) for x in shape.gates]
    centres_of = {x: round(x + mos.contact_offset(l), 4) for x in gates}
    row = Row(device, w, l, x0, y0, shape.width, labels, gates, strips)
    nets = [DUMMY if label == DUMMY else gate_nets[label] for label in labels]
    reach = {}
    for end in ENDS:
        deepest = 1
        for net in sorted(set(nets) - {DUMMY}):
            level = levels[end][net]
            deepest = max(deepest, level)
            near, far = contact_span(end, level, y0, w)
            centres = [centres_of[x] for x, gate_net in zip(gates, nets) if gate_net == net]
            for centre in centres:
                contact = tech.box(centre - tech.LICON / 2, near, centre + tech.LICON / 2, far)
                put("licon", contact)
                put("mcon", contact)
                reach[(end, centre)] = far if end == "top" else near
            left = centres[0] - tech.LICON / 2
            right = centres[-1] + tech.LICON / 2
            put("li", tech.box(left - tech.LI_END, near, right + tech.LI_END, far))
            strap = tech.box(left - mos.STRAP_END, near - mos.STRAP_MARGIN, right + mos.STRAP_END, far + mos.STRAP_MARGIN)
            put("met1", strap)
            row.straps[(end, net)] = strap

        # each dummy's contact at the first level, tied on li to the source strip beside it
        near, far = contact_span(end, 1, y0, w)
        for index in (0, len(labels) - 1):
            centre = centres_of[gates[index]]
            put("licon", tech.box(centre - tech.LICON / 2, near, centre + tech.LICON / 2, far))
            reach[(end, centre)] = far if end == "top" else near
            outer = strips[0][0] if index == 0 else strips[-1][0]
            edge = y0 + w if end == "top" else y0
            put("li", tech.box(outer - tech.LICON / 2, edge, outer + tech.LICON / 2, far if end == "top" else near))
            put("li", tech.box(min(outer, centre) - tech.LICON / 2 - tech.LI_END, near,
                               max(outer, centre) + tech.LICON / 2 + tech.LI_END, far))

        # one npc over every contact row at this end
        inner, outer = contact_span(end, 1, y0, w), contact_span(end, deepest, y0, w)
        low, high = (outer[0], inner[1]) if end == "bottom" else (inner[0], outer[1])
        put("npc", tech.box(centres_of[gates[0]] - tech.LICON / 2 - tech.NPC_ENCLOSURE, low - tech.NPC_ENCLOSURE,
                            centres_of[gates[-1]] + tech.LICON / 2 + tech.NPC_ENCLOSURE, high + tech.NPC_ENCLOSURE))

    for x in gates:
        bottom_end = reach[("bottom", centres_of[x])] - tech.POLY_LICON_END
        top_end = reach[("top", centres_of[x])] + tech.POLY_LICON_END
        put("poly", tech.box(x, bottom_end, x + l, top_end))
    return row


# The mirror
REF = "ref"
OUT = "out"
BUS_REACH = mos.BUS_REACH

# the default length, twice the minimum, for matching
MATCHED_L_UM = 1.0


@dataclass
class Mirror:
    device: str
    w: float
    l: float
    m_ref: int
    ratio: int
    pairs: list
    row: Row
    ring: guard.Guard


def order(m_ref, ratio):
    """Drain-sharing pairs left to right, the reference's spread evenly through the output's and mirror-symmetric where the counts allow."""
    references = m_ref // 2
    total = references * (ratio + 1)
    slots = []
    for index in range(references // 2):
        slot = (2 * index + 1) * total // (2 * references)
        slots += [slot, total - 1 - slot]
    if references % 2:
        slots.append(total // 2)
    return [REF if slot in slots else OUT for slot in range(total)]


def check(device, w, l, m_ref, ratio, finger_max=params.FINGER_MAX_UM):
    params.check_mirror(device, w, l, m_ref, ratio, finger_max)
    mos.geometry(device, w, l, m_ref * (ratio + 1) + 2, finger_max)


def draw(cell, device, w, l, m_ref, ratio, finger_max=params.FINGER_MAX_UM):
    """The mirror with its diffusion corner at (0, 0), its ring open above the drains, and its pins ref, out, s and b."""
    check(device, w, l, m_ref, ratio, finger_max)
    layout = cell.layout()
    met1 = tech.layer(layout, "met1")
    met2 = tech.layer(layout, "met2")
    pairs = order(m_ref, ratio)
    levels = {end: {REF: 1} for end in ENDS}
    tops = {SOURCE: "met2", OUT: "met2", REF: "met1"}
    row = draw_row(cell, device, w, l, pairs, 0.0, 0.0, {REF: REF, OUT: REF}, levels, tops)

    # sources down to their bus, output drains up to theirs, over the gate straps on met2
    sources, outputs = row.strips_of(SOURCE), row.strips_of(OUT)
    for x in sources:
        cell.shapes(met2).insert(tech.box(x - HALF, -BUS_REACH, x + HALF, 0.0))
    for x in outputs:
        cell.shapes(met2).insert(tech.box(x - HALF, w, x + HALF, w + BUS_REACH))
    source_bus = tech.box(sources[0] - HALF, -BUS_REACH, sources[-1] + HALF, -tech.MET2_SPACE)
    output_bus = tech.box(outputs[0] - HALF, w + tech.MET2_SPACE, outputs[-1] + HALF, w + BUS_REACH)
    cell.shapes(met2).insert(source_bus)
    cell.shapes(met2).insert(output_bus)

    # the diode: each reference drain rises on met1 into the strap above, and a spine joins both straps
    bottom_strap, top_strap = row.straps[("bottom", REF)], row.straps[("top", REF)]
    for x in row.strips_of(REF):
        cell.shapes(met1).insert(tech.box(x - HALF, 0.0, x + HALF, top_strap.top))
    spine_right = tech.snap(sources[0] - HALF - mos.RAIL_SPACE)
    spine_left = tech.snap(spine_right - mos.GATE_SPINE_WIDTH)
    for strap in (bottom_strap, top_strap):
        cell.shapes(met1).insert(tech.box(spine_left, strap.bottom, strap.left, strap.top))
    spine = tech.box(spine_left, bottom_strap.bottom, spine_right, top_strap.top)
    cell.shapes(met1).insert(spine)

    ring = guard.around(cell, "p" if device.startswith("nfet") else "n", open_side="top")
    cell.shapes(tech.layer(layout, "hvi")).insert(cell.dbbox().enlarged(tech.HVI_MARGIN, tech.HVI_MARGIN))
    for text, metal, where in ((REF, "met1", spine), (OUT, "met2", output_bus), (SOURCE, "met2", source_bus),
                               ("b", "met1", ring.sides["bottom"])):
        guard.label(cell, text, metal, where)
    return Mirror(device, w, l, m_ref, ratio, pairs, row, ring)


def cell_name(device, w, l, m_ref, ratio):
    return f"mirror_{device}_w{w:.3f}_l{l:.3f}_mref{m_ref}_1to{ratio}".replace(".", "p")


def build(layout, device, w, l=MATCHED_L_UM, m_ref=2, ratio=1, finger_max=params.FINGER_MAX_UM):
    """A stand-alone mirror, checked before anything is drawn."""
    check(device, w, l, m_ref, ratio, finger_max)
    name = cell_name(device, w, l, m_ref, ratio)
    if layout.cell(name) is not None:
        return layout.cell(name)
    cell = layout.create_cell(name)
    draw(cell, device, w, l, m_ref, ratio, finger_max)
    return cell
