"""n-well current of one PMOS finger at L = 0.5 um, by width bin, in the kit's pfet_g5v0d10v5 model."""

import pytest

from shunt_tiles import spice
from shunt_tiles.driver.sizing.chain import device_line

VDD = 3.63
NMOS_UM = 1.5
LOAD_FF = 5.0
# 1010 at 2 Gb/s with 50 ps edges, integrated over four whole periods after the first
STIMULUS = f"pulse(0 {VDD} 250p 50p 50p 450p 1000p)"
WINDOW = "from=1n to=5n"
WELL_SHARE_MAX = 0.01


def well_share(folder, wp_um, corner, temp):
    """The n-well's share of the charge that the supply gives the PMOS, its source and its well together."""
    body = "\n".join([
        f"vdd vdd 0 {VDD}",
        f"vin in 0 {STIMULUS}",
        "vsource vdd source 0",
        "vwell vdd well 0",
        device_line("n", "out", "in", "0", "0", "nfet_g5v0d10v5", NMOS_UM, 1),
        device_line("p", "out", "in", "source", "well", "pfet_g5v0d10v5", wp_um, 1),
        f"cload out 0 {LOAD_FF}f",
        ".tran 1p 5n",
        f".meas tran q_source integ i(vsource) {WINDOW}",
        f".meas tran q_well integ i(vwell) {WINDOW}",
    ])
    deck = spice.compose(f"n-well of a {wp_um} um PMOS finger, {corner} {temp} C {VDD} V", corner, body, temp=temp)
    measured = spice.run(deck, folder, ("q_source", "q_well"))
    return measured["q_well"] / (measured["q_source"] + measured["q_well"])


# Shares seen with ngspice-45: 38.6 % at 3.245 um and 0.23 % at 4.5 um at ff, and 2.7 % at
# 2.885 um at tt. The 2.885 um finger draws almost none at ff, so the bins do not follow the corner.
@pytest.mark.parametrize("wp_um, corner, temp, over", [
    (3.245, "ff", -40, True),
    (4.5, "ff", -40, False),
    (2.885, "tt", 27, True),
])
def test_well_share_of_one_finger(tmp_path, wp_um, corner, temp, over):
    share = well_share(tmp_path, wp_um, corner, temp)
    if over:
        assert share > WELL_SHARE_MAX
    else:
        assert 0 <= share < WELL_SHARE_MAX
