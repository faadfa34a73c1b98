"""Inverter stage: an NMOS and a PMOS of the same finger count on shared poly stripes, between U-rails.

The NMOS lies below the PMOS with the drain side of both facing a middle band. In that band
one row of poly contacts serves as the top end of every NMOS stripe and the bottom end of every
PMOS stripe, a met1 strap over it carries the input, and a met2 bus over it collects the drains.
The rails are U-shaped and open towards that band, so the supplies never ring the stage.
"""

from dataclasses import dataclass

import klayout.db as db

from shunt_tiles import params, tech
from shunt_tiles.tiles import mos, urail, via

# the NMOS drain edge is at y = 0 and the PMOS one at y = GAP
GAP = 2 * mos.GATE_LICON_FROM_DIFF + tech.LICON
STRAP = (tech.MET1_SPACE, GAP - tech.MET1_SPACE)
NWELL_BOTTOM = GAP / 2
VIA_FROM_EDGE = tech.VIA_END
BUS = (-(VIA_FROM_EDGE + tech.VIA + tech.VIA_SIDE), GAP + VIA_FROM_EDGE + tech.VIA + tech.VIA_SIDE)

# left of each stage: one U-rail arm, the input landing and the gate spine
PITCH_GAP = 1.2
ARM_X = -PITCH_GAP + 0.25
LANDING = (-0.75, -0.43)
RAIL_CLEARANCE = max(urail.HEIGHT / 2 + urail.TAP_HEIGHT / 2 + tech.LI_SPACE + mos.GATE_REACH,
                     urail.HEIGHT + tech.MET1_SPACE)


@dataclass
class Stage:
    nf: int
    wn: float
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


def check(nf, wn, wp, l, finger_max=params.FINGER_MAX_UM):
    mos.geometry("nfet_g5v0d10v5", wn, l, nf, finger_max)
    mos.geometry("pfet_g5v0d10v5", wp, l, nf, finger_max)


def draw_core(cell, nf, wn, wp, l, x0, vss_rail, vdd_rail, bus_right, finger_max=params.FINGER_MAX_UM):
    """Devices, fingers to the rails, the input strap and the output bus, with the NMOS drain edge at (x0, 0)."""
    layout = cell.layout()
    nmos = mos.draw(cell, "nfet_g5v0d10v5", wn, l, nf, x0, -wn, finger_max)
    pmos = mos.draw(cell, "pfet_g5v0d10v5", wp, l, nf, x0, GAP, finger_max)
    met1 = tech.layer(layout, "met1")
    half = mos.FINGER_WIDTH / 2

    # sources down to vss and up to vdd
    vss_top = vss_rail + urail.HEIGHT
    for x in nmos.sources:
        cell.shapes(met1).insert(tech.box(x - half, vss_top, x + half, -wn))
    for x in pmos.sources:
        cell.shapes(met1).insert(tech.box(x - half, GAP + wp, x + half, vdd_rail))

    # drains up to the output bus
    for x in nmos.drains:
        via.array(cell, "via", tech.box(x - tech.VIA / 2, -VIA_FROM_EDGE - tech.VIA, x + tech.VIA / 2, -VIA_FROM_EDGE))
    for x in pmos.drains:
        via.array(cell, "via", tech.box(x - tech.VIA / 2, GAP + VIA_FROM_EDGE, x + tech.VIA / 2, GAP + VIA_FROM_EDGE + tech.VIA))
    bus_left = nmos.drains[0] - tech.VIA / 2 - tech.VIA_END
    cell.shapes(tech.layer(layout, "met2")).insert(tech.box(bus_left, BUS[0], bus_right, BUS[1]))

    # input strap over the shared gate contact row
    cell.shapes(met1).insert(tech.box(x0 + LANDING[0], STRAP[0], x0 + nmos.width, STRAP[1]))
    row = (mos.GATE_LICON_FROM_DIFF, mos.GATE_LICON_FROM_DIFF + tech.LICON)
    for gate in nmos.gates:
        centre = gate + l / 2
        via.array(cell, "mcon", tech.box(centre - tech.MCON / 2, row[0], centre + tech.MCON / 2, row[1]))
    landing = tech.box(x0 + LANDING[0], STRAP[0], x0 + LANDING[1], STRAP[1])
    via.array(cell, "via", landing.enlarged(-tech.VIA_END, -tech.VIA_SIDE))
    cell.shapes(tech.layer(layout, "li")).insert(
        tech.box(x0 - mos.SPINE_SPACE - mos.SPINE_WIDTH, mos.GATE_BUS_FROM_DIFF,
                 x0 + nmos.width + mos.SPINE_SPACE + mos.SPINE_WIDTH, GAP - mos.GATE_BUS_FROM_DIFF))
    return Stage(nf, wn, wp, l, nmos.width, nmos, pmos)


def draw_wells(cell, x0, x1, vss_rail, vdd_rail):
    """One nwell over every PMOS and the vdd tap, and one thick-oxide marker over everything."""
    layout = cell.layout()
    tap_top = vdd_rail + urail.HEIGHT / 2 + urail.TAP_HEIGHT / 2
    nwell = tech.box(x0 + urail.TAP_INSET - tech.NWELL_PDIFF - 0.02, NWELL_BOTTOM,
                     x1 - urail.TAP_INSET + tech.NWELL_PDIFF + 0.02, tap_top + tech.NWELL_PDIFF + 0.02)
    cell.shapes(tech.layer(layout, "nwell")).insert(nwell)
    marker = tech.box(nwell.left, vss_rail, nwell.right, nwell.top).enlarged(tech.HVI_MARGIN, tech.HVI_MARGIN)
    cell.shapes(tech.layer(layout, "hvi")).insert(marker)


def cell_name(nf, wn, wp, l):
    return f"inverter_nf{nf}_wn{wn:.3f}_wp{wp:.3f}_l{l:.3f}".replace(".", "p")


def build(layout, nf, wn, wp, l=params.L_MIN_UM, finger_max=params.FINGER_MAX_UM):
    """A stand-alone inverter with its own U-rails, input on met1 at the left and output on met2 at the right."""
    check(nf, wn, wp, l, finger_max)
    name = cell_name(nf, wn, wp, l)
    if layout.cell(name) is not None:
        return layout.cell(name)
    cell = layout.create_cell(name)
    vss, vdd = rails_for(wn, wp)
    width = mos.geometry("nfet_g5v0d10v5", wn, l, nf, finger_max).width
    left, right = -PITCH_GAP, width + PITCH_GAP
    draw_core(cell, nf, wn, wp, l, 0.0, vss, vdd, width + PITCH_GAP, finger_max)
    arms = [ARM_X, width + PITCH_GAP + ARM_X]
    urail.draw(cell, "vss", left, right, vss, arms, 0.0, "p")
    urail.draw(cell, "vdd", left, right, vdd, arms, GAP, "n")
    draw_wells(cell, left, right, vss, vdd)
    draw_ports(cell, left, right, vss, vdd)
    return cell


def draw_ports(cell, left, right, vss, vdd):
    """The input wire from the left edge to the first landing, and the four pins labelled on metal."""
    layout = cell.layout()
    cell.shapes(tech.layer(layout, "met2")).insert(tech.box(left, BUS[0], LANDING[1], BUS[1]))
    pins = {
        "in": ("met2", tech.box(left, BUS[0], left + 0.4, BUS[1])),
        "out": ("met2", tech.box(right - 0.4, BUS[0], right, BUS[1])),
        "vss": ("met1", tech.box(left, vss, left + 0.6, vss + urail.HEIGHT)),
        "vdd": ("met1", tech.box(left, vdd, left + 0.6, vdd + urail.HEIGHT)),
    }
    for text, (metal, where) in pins.items():
        cell.shapes(tech.layer(layout, f"{metal}_pin")).insert(where)
        centre = where.center()
        cell.shapes(tech.layer(layout, f"{metal}_label")).insert(db.DText(text, db.DTrans(centre.x, centre.y)))
