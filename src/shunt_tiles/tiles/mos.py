"""One thick-oxide transistor of nf vertical fingers, each poly stripe contacted at both ends."""

from dataclasses import dataclass

from shunt_tiles import params, tech
from shunt_tiles.tiles import via

# extent of the gate contact row beyond the diffusion, and where its li bus lies
GATE_LICON_FROM_DIFF = tech.LI_WIDTH + tech.LI_END + 0.02
GATE_BUS_FROM_DIFF = GATE_LICON_FROM_DIFF
GATE_REACH = GATE_LICON_FROM_DIFF + tech.LICON + tech.POLY_LICON_END
SPINE_SPACE = tech.LI_SPACE - (tech.END_STRIP - tech.LICON_GATE_SPACE - tech.LICON)
SPINE_WIDTH = tech.LI_WIDTH
FINGER_WIDTH = tech.VIA + 2 * tech.VIA_SIDE


@dataclass
class Mos:
    device: str
    w: float
    l: float
    nf: int
    width: float
    strips: list
    gates: list

    @property
    def sources(self):
        return [x for index, x in enumerate(self.strips) if index % 2 == 0]

    @property
    def drains(self):
        return [x for index, x in enumerate(self.strips) if index % 2 == 1]


def geometry(device, w, l, nf, finger_max=params.FINGER_MAX_UM):
    params.check_mos(device, w, l, nf, finger_max)
    for name, value in (("w", w), ("l", l)):
        if abs(value - tech.snap(value)) > 1e-9:
            raise params.ParameterError(f"{name} = {value} um is off the {tech.GRID} um grid")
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


def contact_column(w):
    """y range of the licon and mcon column along a finger of width w."""
    return tech.LICON_DIFF_END, w - tech.LICON_DIFF_END


def draw(cell, device, w, l, nf, x0=0.0, y0=0.0, finger_max=params.FINGER_MAX_UM, implants=True):
    """Draw the device with its diffusion corner at (x0, y0); return its geometry in cell coordinates."""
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
        via.array(cell, "mcon", column.moved(x0, y0))
        put("met1", tech.box(centre - FINGER_WIDTH / 2, 0, centre + FINGER_WIDTH / 2, w))

    # gate stripes with a contact row at each end
    left = -SPINE_SPACE - SPINE_WIDTH
    right = mos.width + SPINE_SPACE + SPINE_WIDTH
    for sign, edge in ((1, w), (-1, 0.0)):
        near = edge + sign * GATE_LICON_FROM_DIFF
        far = near + sign * tech.LICON
        for gate in mos.gates:
            centre = gate + l / 2
            put("licon", tech.box(centre - tech.LICON / 2, near, centre + tech.LICON / 2, far))
        first = mos.gates[0] + l / 2 - tech.LICON / 2 - tech.NPC_ENCLOSURE
        last = mos.gates[-1] + l / 2 + tech.LICON / 2 + tech.NPC_ENCLOSURE
        put("npc", tech.box(first, near - sign * tech.NPC_ENCLOSURE, last, far + sign * tech.NPC_ENCLOSURE))
        put("li", tech.box(left, near, right, far))
    for gate in mos.gates:
        put("poly", tech.box(gate, -GATE_REACH, gate + l, w + GATE_REACH))

    # li spines close the two gate buses at either side
    for x in (left, mos.width + SPINE_SPACE):
        put("li", tech.box(x, -GATE_LICON_FROM_DIFF - tech.LICON, x + SPINE_WIDTH, w + GATE_LICON_FROM_DIFF + tech.LICON))

    mos.strips = [round(x + x0, 4) for x in mos.strips]
    mos.gates = [round(x + x0, 4) for x in mos.gates]
    return mos


def cell_name(device, w, l, nf):
    return f"{device}_w{w:.3f}_l{l:.3f}_nf{nf}".replace(".", "p")


def build(layout, device, w, l=params.L_MIN_UM, nf=1, finger_max=params.FINGER_MAX_UM):
    """A stand-alone cell of one device, checked before anything is drawn."""
    geometry(device, w, l, nf, finger_max)
    name = cell_name(device, w, l, nf)
    existing = layout.cell(name)
    if existing is not None:
        return existing
    cell = layout.create_cell(name)
    draw(cell, device, w, l, nf, finger_max=finger_max)
    return cell
