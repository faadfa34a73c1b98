"""The driver layout's parasitics, as the pre-layout chain model takes them.

Contact resistance follows the cut counts that the tiles draw and Magic's per-cut values. The
wiring constants are fitted to a sign-off extraction (Magic, parasitics "rc") of the laid-out
driver, kept as tests/cases/sizing_extracted_driver.spice. When the layout changes, fit them again
with `python -m shunt_tiles.sizing.extraction` on a new extraction, and replace that file and the
signoff figures beside it in sizing_extracted_edges.json.
"""

from dataclasses import asdict, dataclass

from shunt_tiles import tech
from shunt_tiles.sizing import geometry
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
    """Wiring of the layout: capacitance in fF per finger or per net, resistance in ohm per stage.

    The gate resistance has a part per finger too, in ohm times fingers.
    """

    gate_ff: float
    output_ff: float
    link_ff: float
    coupling_ff: float
    coupling_link_ff: float
    source_n_ohm: float
    source_p_ohm: float
    drain_n_ohm: float
    drain_p_ohm: float
    gate_finger_ohm: float
    gate_ohm: float

    def as_dict(self):
        return asdict(self)


# Fitted by `python -m shunt_tiles.sizing.extraction` to the extraction of the stages nf 2/4/12/24.
LAYOUT = Wiring(
    # least squares of each signal net's capacitance to the rails over the fingers of the
    # stage it feeds, the fingers of the stage that drives it, and one link per net
    gate_ff=0.738,
    output_ff=0.523,
    link_ff=2.299,
    # least squares of each stage's input-output capacitance over its fingers and one link
    coupling_ff=0.356,
    coupling_link_ff=0.256,
    # Each stage's source and drain resistance in the extraction less its contacts, by least
    # squares of the error times nf, as a stage's drive goes with nf. Magic joins each device
    # to one point of its strip, so current also runs along the diffusion, and the rails and
    # the output bus add a few ohm that do not shrink with more fingers.
    source_n_ohm=3.5,
    source_p_ohm=3.6,
    drain_n_ohm=1.4,
    drain_p_ohm=1.1,
    # each stage's gate resistance times nf, as a straight line over nf
    gate_finger_ohm=142.5,
    gate_ohm=10.5,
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


def net_ff(driver_nf, load_nf, wiring=LAYOUT):
    """Wiring to the rails of one signal net; driver_nf is 0 at the input and load_nf 0 at the output."""
    return wiring.link_ff + wiring.output_ff * driver_nf + wiring.gate_ff * load_nf


def coupling_ff(nf, wiring=LAYOUT):
    return wiring.coupling_link_ff + wiring.coupling_ff * nf
