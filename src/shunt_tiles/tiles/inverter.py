"""Inverter stage: an NMOS and a PMOS, each with its own finger count and poly, between U-rails."""

from dataclasses import dataclass

import klayout.db as db

from shunt_tiles import params, tech
from shunt_tiles.tiles import mos, urail, via

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"

# the NMOS drain edge is at y = 0 and the PMOS one at y = GAP; the near npc rows keep their space
GAP = tech.snap(2 * (mos.GATE_LICON_FROM_DIFF + tech.LICON + tech.NPC_ENCLOSURE) + tech.NPC_SPACE)
NWELL_BOTTOM = GAP / 2

# met1 straps over the gate rows and the landing of a via1 on them
STRAP_MARGIN = tech.MET1_MCON_SIDE
STRAP_END = tech.MET1_MCON_END
LANDING = tech.VIA + 2 * tech.VIA_END

# one drain via at the inner end of each drain, under a met2 stub that joins the bus
DRAIN_VIA = (tech.VIA_END, tech.VIA_END + tech.VIA)
STUB = DRAIN_VIA[1] + tech.VIA_END

# Sources reach past the diffusion towards the far strap, and their met2 stays a space short of
# the bus, so that even a 0.42 um finger holds one via under its bridge.
SOURCE_REACH = mos.GATE_LICON_FROM_DIFF - STRAP_MARGIN - tech.MET1_SPACE
SOURCE_STOP = tech.MET2_SPACE
BRIDGE_WIDTH = mos.FINGER_WIDTH

# left of each stage: one U-rail arm, then the input spine, clear of the first source
FIRST_SOURCE_EDGE = tech.END_STRIP - tech.LICON_GATE_SPACE - tech.LICON / 2 - mos.FINGER_WIDTH / 2
SPINE_WIDTH = tech.VIA + 2 * tech.VIA_SIDE
SPACE = tech.MET1_SPACE + 0.02
SPINE = (tech.snap(FIRST_SOURCE_EDGE - SPACE - SPINE_WIDTH), tech.snap(FIRST_SOURCE_EDGE - SPACE))
ARM_X = tech.snap(SPINE[0] - SPACE - urail.ARM_WIDTH)
PITCH_GAP = tech.snap(-ARM_X - FIRST_SOURCE_EDGE + SPACE)

# diffusion edge to the far edge of its rail: the far strap or its landing, a met1 space and the rail
FAR_REACH = mos.GATE_LICON_FROM_DIFF + tech.LICON / 2 + max(tech.LICON / 2 + STRAP_MARGIN, LANDING / 2)
RAIL_CLEARANCE = max(
    FAR_REACH + tech.MET1_SPACE + urail.HEIGHT,
    urail.HEIGHT / 2 + urail.TAP_HEIGHT / 2 + tech.LI_SPACE + mos.GATE_REACH,
)


@dataclass
class Stage:
    nf_n: int
    wn: float
    nf_p: int
    wp: float
    l: float
    width: float
    nmos: mos.Mos
    pmos: mos.Mos


def rails_for(wn, wp):
    """Bottom edge of the vss rail and of the vdd rail for devices this wide."""
    vss = tech.snap(-wn - RAIL_CLEARANCE)
    vdd = tech.snap(GAP + wp + RAIL_CLEARANCE - urail.HEIGHT)
    return vss, vdd


def check(nf_n, wn, nf_p, wp, l, finger_max=params.FINGER_MAX_UM):
    for device, nf, w, side in ((NFET, nf_n, wn, "NMOS"), (PFET, nf_p, wp, "PMOS")):
        try:
            mos.geometry(device, w, l, nf, finger_max)
        except params.ParameterError as error:
            raise params.ParameterError(f"{side}: {error}") from None


def width(nf_n, wn, nf_p, wp, l, finger_max=params.FINGER_MAX_UM):
    """Width of the wider of the two devices, which both start at the stage's left edge."""
    return max(mos.geometry(NFET, wn, l, nf_n, finger_max).width, mos.geometry(PFET, wp, l, nf_p, finger_max).width)


def _strap_right(device):
    return device.gate_centres[-1] + tech.LICON / 2 + STRAP_END


def _source(cell, x, finger, vias, bridge, rail):
    """One source finger on met1, vias along it and on its rail, and the met2 bridge between them; spans in y."""
    layout = cell.layout()
    half = mos.FINGER_WIDTH / 2
    cell.shapes(tech.layer(layout, "met1")).insert(tech.box(x - half, finger[0], x + half, finger[1]))
    along = tech.box(x - half, vias[0], x + half, vias[1])
    via.array(cell, "via", along.enlarged(-tech.VIA_SIDE, -tech.VIA_END))
    on_rail = tech.box(x - half, rail, x + half, rail + urail.HEIGHT)
    via.array(cell, "via", on_rail.enlarged(-tech.VIA_SIDE, -tech.VIA_END))
    cell.shapes(tech.layer(layout, "met2")).insert(tech.box(x - BRIDGE_WIDTH / 2, bridge[0], x + BRIDGE_WIDTH / 2, bridge[1]))


def draw_core(cell, nf_n, wn, nf_p, wp, l, x0, vss_rail, vdd_rail, bus_right, finger_max=params.FINGER_MAX_UM):
    """Devices, sources to the rails, gate straps and spine, and the output bus, with the NMOS drain edge at (x0, 0)."""
    layout = cell.layout()
    nmos = mos.draw(cell, NFET, wn, l, nf_n, x0, -wn, finger_max, gate_mcons=True)
    pmos = mos.draw(cell, PFET, wp, l, nf_p, x0, GAP, finger_max, gate_mcons=True)
    met1 = tech.layer(layout, "met1")
    met2 = tech.layer(layout, "met2")
    half = mos.FINGER_WIDTH / 2
    spine_left, spine_right = x0 + SPINE[0], x0 + SPINE[1]

    # gate straps: the far row of each device, and one over both near rows
    far_n, near_n = nmos.rows
    near_p, far_p = pmos.rows
    straps = [
        tech.box(spine_left, far_n[0] - STRAP_MARGIN, _strap_right(nmos), far_n[1] + STRAP_MARGIN),
        tech.box(spine_left, near_n[0] - STRAP_MARGIN, max(_strap_right(nmos), _strap_right(pmos)), near_p[1] + STRAP_MARGIN),
        tech.box(spine_left, far_p[0] - STRAP_MARGIN, _strap_right(pmos), far_p[1] + STRAP_MARGIN),
    ]
    for strap in straps:
        cell.shapes(met1).insert(strap)
        middle = strap.center().y
        landing = tech.box(spine_left, min(strap.bottom, middle - LANDING / 2), spine_right, max(strap.top, middle + LANDING / 2))
        cell.shapes(met1).insert(landing)
        via.array(cell, "via", landing.enlarged(-tech.VIA_SIDE, -tech.VIA_END))

    # input spine from the far NMOS strap to the far PMOS strap
    bottom = (far_n[0] + far_n[1]) / 2 - LANDING / 2
    top = (far_p[0] + far_p[1]) / 2 + LANDING / 2
    cell.shapes(met2).insert(tech.box(spine_left, bottom, spine_right, top))

    # sources bridge the far strap on met2, down to vss and up to vdd
    for x in nmos.sources:
        _source(cell, x, (-wn - SOURCE_REACH, 0.0), (-wn - SOURCE_REACH, -SOURCE_STOP), (vss_rail, -SOURCE_STOP), vss_rail)
    for x in pmos.sources:
        _source(cell, x, (GAP, GAP + wp + SOURCE_REACH), (GAP + SOURCE_STOP, GAP + wp + SOURCE_REACH),
                (GAP + SOURCE_STOP, vdd_rail + urail.HEIGHT), vdd_rail)

    # drains up to the output bus over the middle band
    for x in nmos.drains:
        via.array(cell, "via", tech.box(x - tech.VIA / 2, -DRAIN_VIA[1], x + tech.VIA / 2, -DRAIN_VIA[0]))
        cell.shapes(met2).insert(tech.box(x - half, -STUB, x + half, 0.0))
    for x in pmos.drains:
        via.array(cell, "via", tech.box(x - tech.VIA / 2, GAP + DRAIN_VIA[0], x + tech.VIA / 2, GAP + DRAIN_VIA[1]))
        cell.shapes(met2).insert(tech.box(x - half, GAP, x + half, GAP + STUB))
    bus_left = min(nmos.drains[0], pmos.drains[0]) - half
    cell.shapes(met2).insert(tech.box(bus_left, 0.0, bus_right, GAP))

    return Stage(nf_n, wn, nf_p, wp, l, max(nmos.width, pmos.width), nmos, pmos)


def draw_wells(cell, x0, x1, vss_rail, vdd_rail):
    """One nwell over every PMOS and the vdd tap, and one thick-oxide marker over everything."""
    layout = cell.layout()
    tap_top = vdd_rail + urail.HEIGHT / 2 + urail.TAP_HEIGHT / 2
    nwell = tech.box(x0 + urail.TAP_INSET - tech.NWELL_PDIFF - 0.02, NWELL_BOTTOM,
                     x1 - urail.TAP_INSET + tech.NWELL_PDIFF + 0.02, tap_top + tech.NWELL_PDIFF + 0.02)
    cell.shapes(tech.layer(layout, "nwell")).insert(nwell)
    marker = tech.box(nwell.left, vss_rail, nwell.right, nwell.top).enlarged(tech.HVI_MARGIN, tech.HVI_MARGIN)
    cell.shapes(tech.layer(layout, "hvi")).insert(marker)


def cell_name(nf_n, wn, nf_p, wp, l):
    return f"inverter_nfn{nf_n}_wn{wn:.3f}_nfp{nf_p}_wp{wp:.3f}_l{l:.3f}".replace(".", "p")


def build(layout, nf_n, wn, nf_p, wp, l=params.L_MIN_UM, finger_max=params.FINGER_MAX_UM):
    """A stand-alone inverter with its own U-rails, input on met2 at the left and output on met2 at the right."""
    check(nf_n, wn, nf_p, wp, l, finger_max)
    name = cell_name(nf_n, wn, nf_p, wp, l)
    if layout.cell(name) is not None:
        return layout.cell(name)
    cell = layout.create_cell(name)
    vss, vdd = rails_for(wn, wp)
    span = width(nf_n, wn, nf_p, wp, l, finger_max)
    left, right = -PITCH_GAP, tech.snap(span + PITCH_GAP)
    draw_core(cell, nf_n, wn, nf_p, wp, l, 0.0, vss, vdd, right, finger_max)
    arms = [ARM_X, tech.snap(span + PITCH_GAP + ARM_X)]
    urail.draw(cell, "vss", left, right, vss, arms, 0.0, "p")
    urail.draw(cell, "vdd", left, right, vdd, arms, GAP, "n")
    draw_wells(cell, left, right, vss, vdd)
    draw_ports(cell, left, right, vss, vdd)
    return cell


def draw_ports(cell, left, right, vss, vdd):
    """The input wire from the left edge to the first spine, and the four pins labelled on metal."""
    layout = cell.layout()
    cell.shapes(tech.layer(layout, "met2")).insert(tech.box(left, 0.0, SPINE[1], GAP))
    pins = {
        "in": ("met2", tech.box(left, 0.0, left + 0.4, GAP)),
        "out": ("met2", tech.box(right - 0.4, 0.0, right, GAP)),
        "vss": ("met1", tech.box(left, vss, left + 0.6, vss + urail.HEIGHT)),
        "vdd": ("met1", tech.box(left, vdd, left + 0.6, vdd + urail.HEIGHT)),
    }
    for text, (metal, where) in pins.items():
        cell.shapes(tech.layer(layout, f"{metal}_pin")).insert(where)
        centre = where.center()
        cell.shapes(tech.layer(layout, f"{metal}_label")).insert(db.DText(text, db.DTrans(centre.x, centre.y)))
