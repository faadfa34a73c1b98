"""The driver layout's parasitics, as the pre-layout chain model takes them.

Contact resistance follows the cut counts that the tiles draw and Magic's per-cut values. The
wiring constants are fitted to sign-off extractions (Magic, parasitics "rc") of laid-out drivers,
kept in tests/cases and listed under "fit" in sizing_extracted_edges.json. When the layout changes,
extract those chains again, fit with `python -m shunt_tiles.driver.sizing.extraction` on all of them, and
replace the files and the signoff figures in sizing_extracted_edges.json.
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

    Each device has its own gate resistor, with a part per finger in ohm times fingers.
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


def cuts(w, cut, space):
    """Cuts in one column along a finger of width w."""
    count = via.count(w - COLUMN_MARGIN_UM, cut, space)
    if count < 1:
        raise ValueError(f"a finger of {w} um holds no {cut} um cut")
    return count


def strip_ohm(device, w, drain):
    """Contact resistance of one strip: its licon and mcon columns, and a drain strip's via."""
    licon = LICON_N_OHM if device.startswith("nfet") else LICON_P_OHM
    ohm = licon / cuts(w, LICON_UM, LICON_SPACE_UM) + MCON_OHM / cuts(w, MCON_UM, MCON_SPACE_UM)
    if drain:
        ohm += VIA_OHM / VIAS_PER_DRAIN
    return ohm


def contact_ohm(device, w, nf, drain):
    """Contact resistance of all the drain or source strips of nf fingers, as one resistor.

    Every finger carries the same current, so a strip that two fingers share drops twice the
    voltage of an end strip, and the resistor gives the mean drop over the fingers.
    """
    drains, sources = geometry.strips(nf)
    served = [1 if at_end else 2 for _, at_end in (drains if drain else sources)]
    return strip_ohm(device, w, drain) * sum(count * count for count in served) / nf ** 2


def source_ohm(device, w, nf, wiring=LAYOUT):
    wire = wiring.source_n_ohm if device.startswith("nfet") else wiring.source_p_ohm
    return contact_ohm(device, w, nf, drain=False) + wire


def drain_ohm(device, w, nf, wiring=LAYOUT):
    wire = wiring.drain_n_ohm if device.startswith("nfet") else wiring.drain_p_ohm
    return contact_ohm(device, w, nf, drain=True) + wire


def gate_ohm(nf, wiring=LAYOUT):
    return wiring.gate_finger_ohm / nf + wiring.gate_ohm


def net_ff(driver, load, wiring=LAYOUT):
    """Wiring to the rails of one signal net; driver and load are (nf_n, nf_p), (0, 0) at the ports."""
    return (wiring.link_ff + wiring.output_n_ff * driver[0] + wiring.output_p_ff * driver[1]
            + wiring.gate_n_ff * load[0] + wiring.gate_p_ff * load[1])


def coupling_ff(nf_n, nf_p, wiring=LAYOUT):
    return wiring.coupling_link_ff + wiring.coupling_n_ff * nf_n + wiring.coupling_p_ff * nf_p
