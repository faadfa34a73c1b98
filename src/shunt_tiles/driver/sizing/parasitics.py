"""The driver layout's parasitics, as the pre-layout chain model takes them.

Contact resistance follows the cut counts that the tiles draw and Magic's per-cut values. The
wiring constants are fitted to sign-off extractions (Magic, parasitics "rc") of laid-out drivers,
kept in tests/cases and listed under "fit" in sizing_extracted_edges.json and, for the kit's wiring
corners, in sizing_wiring_edges.json. When the layout changes, `make wiring-fit` extracts those
chains again in each style and prints each fit; replace the files, the constants and the recorded
figures of both json files.
"""

from dataclasses import asdict, dataclass

from shunt_tiles import tech
from shunt_tiles.driver.sizing import geometry
from shunt_tiles.tiles import via

# per cut, from the extract section of $PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech, in ohm
LICON_N_OHM = 185.0
LICON_P_OHM = 585.0
MCON_OHM = 9.3
VIA_OHM = 4.5

# One licon and one mcon column run along each strip over w - 0.12 um, and each drain strip
# has one via up to the output bus, as mos.py and inverter.py draw them.
COLUMN_MARGIN_UM = 2 * tech.LICON_DIFF_END
LICON_UM, LICON_SPACE_UM = via.CUTS["licon"]
MCON_UM, MCON_SPACE_UM = via.CUTS["mcon"]
VIAS_PER_DRAIN = 1


@dataclass(frozen=True)
class Wiring:
    """Wiring of the layout: capacitance in fF per finger of each device or per net, resistance in ohm.

    Each device has its own gate resistor, with a part per finger in ohm times fingers. The
    contacts' resistance per cut is the extraction style's own.
    """

    gate_n_ff: float
    gate_p_ff: float
    output_n_ff: float
    output_p_ff: float
    link_ff: float
    coupling_n_ff: float
    coupling_p_ff: float
    coupling_link_ff: float
    source_n_ohm: float
    source_p_ohm: float
    drain_n_ohm: float
    drain_p_ohm: float
    gate_finger_ohm: float
    gate_ohm: float
    licon_n_ohm: float = LICON_N_OHM
    licon_p_ohm: float = LICON_P_OHM
    mcon_ohm: float = MCON_OHM
    via_ohm: float = VIA_OHM

    def as_dict(self):
        return asdict(self)


# Fitted to the extractions of three four-stage chains with the widths of the sized chain, nf_n/nf_p
# 1/1 2/3 6/8 10/19 (sizing_extracted_driver.spice), 1/2 3/2 5/10 12/16 and 2/1 2/4 8/6 8/20
# (sizing_extraction_mixed_a and _b). We fit all three together because within the first chain the
# PMOS count follows the NMOS count too closely to split them, and its fit alone goes negative.
LAYOUT = Wiring(
    # each signal net's capacitance to the rails, by least squares of the relative error
    gate_n_ff=0.672,
    gate_p_ff=0.701,
    output_n_ff=0.378,
    output_p_ff=0.393,
    link_ff=4.1,
    # each stage's input-output capacitance, the same way
    coupling_n_ff=0.246,
    coupling_p_ff=0.285,
    coupling_link_ff=0.685,
    # Each device's source and drain resistance less its contacts, by least squares of the error
    # times nf. The one- and two-finger devices of the small stages lie tens of ohm above this.
    source_n_ohm=5.0,
    source_p_ohm=4.1,
    drain_n_ohm=1.8,
    drain_p_ohm=1.2,
    # each device's gate resistance times nf, as a straight line over nf
    gate_finger_ohm=184.8,
    gate_ohm=4.5,
)


# The same three chains extracted in signoff's flow at the kit's wiring corners, Magic's
# ngspice(hrhc) and ngspice(lrlc) styles (the .hrhc and .lrlc netlists beside them in tests/cases,
# from make wiring-fit), each style fitted alone with its own contact resistance per cut from the
# kit's tech file. On the six-stage driver of commit 06fff28 the model's fall at hrhc comes out
# 2.2 % short of the extraction's and its rise 0.8 %, and a fit that takes that driver in as a
# fourth chain does no better, so refitting the constants does not close it.
LAYOUT_HRHC = Wiring(
    gate_n_ff=0.904,
    gate_p_ff=1.022,
    output_n_ff=0.339,
    output_p_ff=0.414,
    link_ff=5.164,
    coupling_n_ff=0.441,
    coupling_p_ff=0.54,
    coupling_link_ff=0.602,
    source_n_ohm=6.8,
    source_p_ohm=5.4,
    drain_n_ohm=2.1,
    drain_p_ohm=1.4,
    gate_finger_ohm=258.8,
    gate_ohm=8.4,
    licon_n_ohm=280.0,
    licon_p_ohm=840.0,
    mcon_ohm=23.0,
    via_ohm=15.0,
)

LAYOUT_LRLC = Wiring(
    gate_n_ff=0.556,
    gate_p_ff=0.547,
    output_n_ff=0.388,
    output_p_ff=0.366,
    link_ff=3.678,
    coupling_n_ff=0.169,
    coupling_p_ff=0.188,
    coupling_link_ff=0.666,
    source_n_ohm=3.9,
    source_p_ohm=3.2,
    drain_n_ohm=1.5,
    drain_p_ohm=1.0,
    gate_finger_ohm=118.1,
    gate_ohm=3.2,
    licon_n_ohm=95.0,
    licon_p_ohm=345.0,
    mcon_ohm=1.6,
    via_ohm=2.0,
)


def cuts(w, cut, space):
    """Cuts in one column along a finger of width w."""
    count = via.count(w - COLUMN_MARGIN_UM, cut, space)
    if count < 1:
        raise ValueError(f"a finger of {w} um holds no {cut} um cut")
    return count


def strip_ohm(device, w, drain, wiring=LAYOUT):
    """Contact resistance of one strip: its licon and mcon columns, and a drain strip's via."""
    licon = wiring.licon_n_ohm if device.startswith("nfet") else wiring.licon_p_ohm
    ohm = licon / cuts(w, LICON_UM, LICON_SPACE_UM) + wiring.mcon_ohm / cuts(w, MCON_UM, MCON_SPACE_UM)
    if drain:
        ohm += wiring.via_ohm / VIAS_PER_DRAIN
    return ohm


def contact_ohm(device, w, nf, drain, wiring=LAYOUT):
    """Contact resistance of all the drain or source strips of nf fingers, as one resistor.

    Every finger carries the same current, so a strip that two fingers share drops twice the
    voltage of an end strip, and the resistor gives the mean drop over the fingers.
    """
    drains, sources = geometry.strips(nf)
    served = [1 if at_end else 2 for _, at_end in (drains if drain else sources)]
    return strip_ohm(device, w, drain, wiring) * sum(count * count for count in served) / nf ** 2


def source_ohm(device, w, nf, wiring=LAYOUT):
    wire = wiring.source_n_ohm if device.startswith("nfet") else wiring.source_p_ohm
    return contact_ohm(device, w, nf, False, wiring) + wire


def drain_ohm(device, w, nf, wiring=LAYOUT):
    wire = wiring.drain_n_ohm if device.startswith("nfet") else wiring.drain_p_ohm
    return contact_ohm(device, w, nf, True, wiring) + wire


def gate_ohm(nf, wiring=LAYOUT):
    return wiring.gate_finger_ohm / nf + wiring.gate_ohm


def net_ff(driver, load, wiring=LAYOUT):
    """Wiring to the rails of one signal net; driver and load are (nf_n, nf_p), (0, 0) at the ports."""
    return (wiring.link_ff + wiring.output_n_ff * driver[0] + wiring.output_p_ff * driver[1]
            + wiring.gate_n_ff * load[0] + wiring.gate_p_ff * load[1])


def coupling_ff(nf_n, nf_p, wiring=LAYOUT):
    return wiring.coupling_link_ff + wiring.coupling_n_ff * nf_n + wiring.coupling_p_ff * nf_p
