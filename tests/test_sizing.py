"""Tests of the sizing: geometry, contacts, the chain model and its netlist, and the formula."""

import klayout.db as db
import pytest

from shunt_tiles import tech
from shunt_tiles.driver.sizing import benches, formula, geometry, parasitics
from shunt_tiles.driver.sizing.chain import (Shape, Stage, chain_lines, device_line, inner_ff, input_capacitance_ff,
                                      pmos_fingers, stages)
from shunt_tiles.tiles import inverter, mos

# round values, so that the netlist tests do not move when the layout is fitted again
WIRING = parasitics.Wiring(
    gate_n_ff=1.0, gate_p_ff=0.5, output_n_ff=0.5, output_p_ff=0.25, link_ff=2.0,
    coupling_n_ff=0.4, coupling_p_ff=0.2, coupling_link_ff=0.2,
    source_n_ohm=3.0, source_p_ohm=4.0, drain_n_ohm=1.0, drain_p_ohm=2.0, gate_finger_ohm=100.0, gate_ohm=10.0,
)

CALIBRATION = {
    "vdd": 2.97,
    "jn_ua_um": 238.0,
    "jp_ua_um": 108.5,
    "cd_n_ff_um": 0.415,
    "cd_p_ff_um": 0.404,
    "cg_n_ff_um": 1.84,
    "cg_p_ff_um": 1.51,
}


# geometry and netlist

def test_junctions_two_fingers():
    # one inner drain strip shared by both fingers, two end source strips
    junction = geometry.junctions(2.0, 2)
    assert junction["ad"] == pytest.approx(0.28 * 2.0 / 2)
    assert junction["pd"] == pytest.approx(2 * 0.28 / 2)
    assert junction["as"] == pytest.approx(2 * 0.29 * 2.0 / 2)
    assert junction["ps"] == pytest.approx(2 * (2 * 0.29 + 2.0) / 2)


def test_junctions_one_finger():
    junction = geometry.junctions(1.0, 1)
    assert junction["ad"] == pytest.approx(0.29)
    assert junction["pd"] == pytest.approx(2 * 0.29 + 1.0)


def test_device_line_adds_gate_edge_for_permod():
    line = device_line("mn", "d", "g", "0", "0", "nfet_g5v0d10v5", 2.0, 2)
    assert line.startswith("Xmn d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.000 l=0.5 m=2 ")
    assert "ad=0.2800" in line and "pd=2.2800" in line


def test_stages_against_hand_calculation():
    # gate widths back from 20 * 3.5 = 70 um: 35, 14, 4.667 um, split by each stage's gamma;
    # NMOS fingers within 5 um made even past one, PMOS fingers of 4.5 to 5 um where they fit,
    # and the first PMOS of 3.11 um in two fingers of 1.555 um
    chain = stages(Shape(20.0, (3.0, 2.5, 2.0), (2.0, 2.0, 2.0, 2.5)), finger_max=5.0)
    assert chain == [
        Stage(1, 1.555, 2, 1.555), Stage(1, 4.665, 2, 4.665), Stage(4, 2.915, 5, 4.665), Stage(4, 5.0, 10, 5.0),
    ]


def test_stages_hold_finger_limits():
    chain = stages(Shape(33.0, (2.0, 2.0, 2.0, 2.0, 1.8), (2.5, 2.5, 2.5, 2.5, 2.5, 2.8)), finger_max=5.0)
    assert len(chain) == 6
    for item in chain:
        for width in (item.wn_um, item.wp_um):
            assert 0.42 <= width <= 5.0
            assert round(width / geometry.GRID_UM) * geometry.GRID_UM == pytest.approx(width, abs=1e-9)
        item.check(5.0)
    assert chain[-1].wn_total == pytest.approx(33.0, rel=0.01)


@pytest.mark.parametrize("total, fingers", [
    (0.3, (1, 0.42)), (1.6, (1, 1.6)), (1.65, (2, 0.825)), (2.9, (2, 1.45)), (3.2, (2, 1.6)),
    (3.25, (3, 1.085)), (4.49, (3, 1.495)), (4.5, (1, 4.5)), (4.7, (1, 4.7)), (5.0, (1, 5.0)),
    # 7.0 lies as far from 2 x 4.5 as from 1 x 5, and 7.2 is nearer 2 x 4.5
    (7.0, (1, 5.0)), (7.2, (2, 4.5)), (9.5, (2, 4.75)), (47.0, (10, 4.7)),
])
def test_pmos_fingers_against_hand_calculation(total, fingers):
    assert pmos_fingers(total, 5.0) == fingers


@pytest.mark.parametrize("count", [0, 1])
def test_fewer_than_two_stages_fail(count):
    with pytest.raises(ValueError, match="at least two"):
        Shape(32.0, (2.0,) * max(count - 1, 0), (2.5,) * count)


@pytest.mark.parametrize("count", [3, 5])
def test_odd_stage_count_gives_its_chain(count):
    chain = stages(Shape(32.0, (2.0,) * (count - 1), (2.5,) * count), finger_max=5.0)
    assert len(chain) == count
    lines, inner = chain_lines("c0", chain, "in", "out", "vdd", wiring=WIRING)
    assert inner == [f"c0_n{index}" for index in range(1, count)]
    assert sum(line.startswith("Xc0_m") for line in lines) == 2 * count


# contacts and the chain's parasitics

def test_contacts_against_hand_calculation():
    # NMOS w = 1.35: 4 licons and 3 mcons, 185 / 4 + 9.3 / 3 = 49.35 ohm a strip;
    # sources: 11 inner strips of two fingers and 2 end strips of one, (11 * 4 + 2) / 24^2
    # drains: 12 strips of two fingers with a 4.5 ohm via each, 12 * 4 / 24^2
    assert parasitics.contact_ohm("nfet_g5v0d10v5", 1.35, 24, drain=False) == pytest.approx(49.35 * 46 / 576)
    assert parasitics.contact_ohm("nfet_g5v0d10v5", 1.35, 24, drain=True) == pytest.approx(53.85 * 48 / 576)

    # PMOS w = 3.72: 11 licons and 10 mcons
    assert parasitics.contact_ohm("pfet_g5v0d10v5", 3.72, 24, drain=False) == pytest.approx((585 / 11 + 0.93) * 46 / 576)

    # one finger: one end strip on each side
    assert parasitics.contact_ohm("nfet_g5v0d10v5", 1.0, 1, drain=False) == pytest.approx(185 / 3 + 9.3 / 2)
    assert parasitics.contact_ohm("nfet_g5v0d10v5", 1.0, 1, drain=True) == pytest.approx(185 / 3 + 9.3 / 2 + 4.5)


@pytest.mark.parametrize("w, cut, space, count", [
    (1.31, parasitics.LICON_UM, parasitics.LICON_SPACE_UM, 4),
    (1.305, parasitics.LICON_UM, parasitics.LICON_SPACE_UM, 3),
    (1.01, parasitics.MCON_UM, parasitics.MCON_SPACE_UM, 3),
    (1.005, parasitics.MCON_UM, parasitics.MCON_SPACE_UM, 2),
])
def test_cuts_just_past_each_step(w, cut, space, count):
    assert parasitics.cuts(w, cut, space) == count


def test_finger_without_room_for_a_cut_fails():
    with pytest.raises(ValueError, match="holds no"):
        parasitics.cuts(0.2, parasitics.LICON_UM, parasitics.LICON_SPACE_UM)


def test_cut_counts_follow_the_tiles():
    assert parasitics.COLUMN_MARGIN_UM == pytest.approx(2 * tech.LICON_DIFF_END)
    assert (parasitics.LICON_UM, parasitics.LICON_SPACE_UM) == (tech.LICON, tech.LICON_SPACE)
    assert (parasitics.MCON_UM, parasitics.MCON_SPACE_UM) == (tech.MCON, tech.MCON_SPACE)

    layout = db.Layout()
    layout.dbu = tech.DBU
    w, nf = 3.72, 4
    cell = inverter.build(layout, nf, 1.35, nf, w)
    drawn = mos.geometry("pfet_g5v0d10v5", w, 0.5, nf)

    def centres(name):
        region = db.Region(cell.begin_shapes_rec(tech.layer(layout, name)))
        return [polygon.bbox().center() for polygon in region.each()]

    # the PMOS lies above y = GAP, and each drain has one via up to the output bus
    for name, cut, space in (("licon", tech.LICON, tech.LICON_SPACE), ("mcon", tech.MCON, tech.MCON_SPACE)):
        column = [c for c in centres(name) if abs(c.x * tech.DBU - drawn.strips[1]) < 1e-3 and c.y * tech.DBU > inverter.GAP]
        assert len(column) == parasitics.cuts(w, cut, space)
    vias = [c for c in centres("via") if abs(c.x * tech.DBU - drawn.strips[1]) < 1e-3 and c.y * tech.DBU > 0]
    assert len(vias) == parasitics.VIAS_PER_DRAIN


def test_chain_lines_carry_the_wiring():
    chain = [Stage(1, 1.0, 2, 2.5), Stage(2, 1.5, 3, 3.5)]
    lines, inner = chain_lines("t", chain, "in", "out", "vdd", wiring=WIRING)
    assert inner == ["t_n1"]
    text = "\n".join(lines)

    # a gate resistor for each device, 100 / nf + 10 ohm
    assert "Rt_g1n in t_g1n 110\n" in text and "Rt_g1p in t_g1p 60\n" in text
    assert "Rt_g2n t_n1 t_g2n 60\n" in text and "Rt_g2p t_n1 t_g2p 43.33\n" in text
    # the devices sit behind their drain and source resistors, each with its own count
    assert "Xt_mn2 t_mn2_d t_g2n t_mn2_s 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.500 l=0.5 m=2 " in text
    assert "Xt_mp2 t_mp2_d t_g2p t_mp2_s vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.500 l=0.5 m=3 " in text
    drain = parasitics.contact_ohm("nfet_g5v0d10v5", 1.0, 1, drain=True) + 1.0
    source = parasitics.contact_ohm("pfet_g5v0d10v5", 3.5, 3, drain=False) + 4.0
    assert f"Rt_mn1_d t_n1 t_mn1_d {drain:.4g}\n" in text and f"Rt_mp2_s t_mp2_s vdd {source:.4g}\n" in text
    # couplings 0.2 + 0.4 nf_n + 0.2 nf_p; nets 2 fF, 0.5 and 0.25 fF per driving finger, 1 and 0.5 per driven one
    assert "Ct_k1 in t_n1 1f" in text and "Ct_k2 t_n1 out 1.6f" in text
    assert "Ct_w0 in 0 4f" in text and "Ct_w1 t_n1 0 6.5f" in text and "Ct_w2 out 0 3.75f" in text
    assert lines[-1] == "Ct_load out 0 300f"

    unloaded, _ = chain_lines("t", chain, "in", "out", "vdd", "vss", wiring=WIRING, load_ff=0)
    assert not any(line.startswith("Ct_load") for line in unloaded)
    assert "Ct_w2 out vss 3.75f" in unloaded


def test_chain_lines_with_extra_capacitance_and_probes():
    chain = [Stage(1, 1.0, 2, 2.5), Stage(2, 1.5, 3, 3.5)]
    lines, _ = chain_lines("t", chain, "in", "out", "vdd", wiring=WIRING, extra_ff=[1.5], probes=True)
    text = "\n".join(lines)
    assert "Ct_x1 t_n1 0 1.5f" in text
    assert "vt_s1 vdd t_vs1 0" in text and "vt_b1 vdd t_vb1 0" in text
    assert "Xt_mp1 t_mp1_d t_g1p t_mp1_s t_vb1 sky130_fd_pr__pfet_g5v0d10v5" in text
    assert "Rt_mp1_s t_mp1_s t_vs1 " in text
    assert "Xt_mn1 t_mn1_d t_g1n t_mn1_s 0 " in text


def test_wiring_that_leaves_no_resistance_fails():
    wiring = parasitics.Wiring(**dict(WIRING.as_dict(), gate_finger_ohm=0.0, gate_ohm=0.0))
    with pytest.raises(ValueError, match="no positive resistance"):
        chain_lines("t", [Stage(1, 1.0, 1, 2.5), Stage(2, 1.5, 2, 3.5)], "in", "out", "vdd", wiring=wiring)


def test_input_capacitance_holds_the_wiring():
    # gates 2 * 1.84 + 6 * 1.51 = 12.74 fF, net 2 + 1 * 2 + 0.5 * 3, coupling 0.2 + 0.8 + 0.6 counted twice
    first = Stage(2, 1.0, 3, 2.0)
    assert input_capacitance_ff(first, CALIBRATION, WIRING) == pytest.approx(12.74 + 5.5 + 3.2)


def test_inner_capacitance_against_hand_calculation():
    # wiring 2 + 0.5 + 0.25 + 1 * 2 + 0.5 * 2 = 5.75 fF, drains 0.415 + 2 * 0.404, gates 2 * 1.84 + 4 * 1.51
    chain = [Stage(1, 1.0, 1, 2.0), Stage(2, 1.0, 2, 2.0)]
    assert inner_ff(chain, CALIBRATION, WIRING) == [pytest.approx(5.75 + 1.223 + 9.72)]


def test_prbs7_period():
    bits = benches.prbs7()
    assert len(bits) == 127 and sum(bits) == 64
    assert all(bits != bits[shift:] + bits[:shift] for shift in range(1, 127))


# formula

def test_formula_against_hand_calculation():
    # gamma = 238 / 108.5 = 2.1935, C_par per um = 0.415 + 2.1935 * 0.404 = 1.3012 fF
    # W = 320 fF * 2.97 V / (238 uA/um * 200 ps - 1.3012 fF/um * 2.97 V) = 950.4 / 43.735 um
    width, gamma = formula.last_stage_width(CALIBRATION)
    assert gamma == pytest.approx(2.1935, rel=1e-3)
    assert width == pytest.approx(21.731, rel=0.01)


def test_formula_refuses_impossible_drain():
    calibration = dict(CALIBRATION, cd_n_ff_um=20.0)
    with pytest.raises(ValueError):
        formula.last_stage_width(calibration)




def test_formula_takes_the_calibrated_gamma():
    # the same hand calculation at gamma 2.5: 1.425 fF/um of drain, 950.4 / 43.367 um
    result = formula.formula(CALIBRATION, gamma=2.5)
    assert result["gamma"] == 2.5
    assert result["wn_last_um"] == pytest.approx(21.915, rel=0.005)
    assert result["wp_last_um"] == pytest.approx(2.5 * result["wn_last_um"], rel=1e-3)
