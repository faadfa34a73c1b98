"""Tests of the sizing: geometry, parasitics and their fit, formula, limits, pick and the real search."""

import json
from pathlib import Path

import klayout.db as db
import pytest

from shunt_tiles import spice, tech
from shunt_tiles.params import FINGER_MAX_UM, W_MIN_UM, check_mos
from shunt_tiles.sizing import __main__ as cli
from shunt_tiles.sizing import benches, extraction, formula, geometry, parasitics, search
from shunt_tiles.sizing.chain import Shape, Stage, chain_lines, device_line, input_capacitance_ff, stages
from shunt_tiles.tiles import inverter, mos

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "sizing_extraction_two_stages.spice"

# round values, so that the netlist tests do not move when the layout is fitted again
WIRING = parasitics.Wiring(
    gate_ff=1.0, output_ff=0.5, link_ff=2.0, coupling_ff=0.4, coupling_link_ff=0.2,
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

HOLDING = {
    "shape": {"stage_count": 4, "wn_last_um": 32.0, "effort_last": 2.2, "effort_early": 2.6, "gamma": 2.8},
    "t_rise_ps": 178.0,
    "t_fall_ps": 177.0,
    "t_inner_ps": 250.0,
    "c_in_ff": 13.0,
    "pulse_high_peak_pct": 102.0,
    "pulse_low_trough_pct": -2.0,
    "pulse_high_width_ps": 485.0,
    "pulse_low_width_ps": 482.0,
    "energy_pj_bit": 2.78,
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


def test_stages_hold_finger_limits():
    chain = stages(Shape(32.4, 2.2, 2.6, 2.75))
    assert len(chain) == 4
    for item in chain:
        for width in (item.wn_um, item.wp_um):
            assert W_MIN_UM <= width <= FINGER_MAX_UM
            assert round(width / geometry.GRID_UM) * geometry.GRID_UM == pytest.approx(width, abs=1e-9)
        check_mos("nfet_g5v0d10v5", item.wn_um, 0.5, item.nf)
    assert chain[-1].wn_total == pytest.approx(32.4, rel=0.01)
    assert chain[-1].wn_total / chain[-2].wn_total == pytest.approx(2.2, rel=0.03)


def test_six_stages_against_hand_calculation():
    # NMOS 48 / 3 = 16, then halved four times: 8, 4, 2, 1 um; PMOS 2.5 times that.
    # Fingers follow the PMOS within 4 um, made even past one: 120 um takes 30, 20 um takes 6.
    chain = stages(Shape(48.0, 3.0, 2.0, 2.5, stage_count=6))
    assert chain == [
        Stage(1, 1.0, 2.5), Stage(2, 1.0, 2.5), Stage(4, 1.0, 2.5),
        Stage(6, 1.335, 3.335), Stage(10, 1.6, 4.0), Stage(30, 1.6, 4.0),
    ]
    assert Shape(48.0, 3.0, 2.0, 2.5, stage_count=6).as_dict()["stage_count"] == 6


@pytest.mark.parametrize("count", [0, 3, 5])
def test_odd_or_no_stage_count_fails(count):
    with pytest.raises(ValueError, match="even count"):
        Shape(32.0, 2.2, 2.6, 2.75, stage_count=count)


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
    cell = inverter.build(layout, nf, 1.35, w)
    drawn = mos.geometry("pfet_g5v0d10v5", w, 0.5, nf)

    def centres(name):
        region = db.Region(cell.begin_shapes_rec(tech.layer(layout, name)))
        return [polygon.bbox().center() for polygon in region.each()]

    # the PMOS lies above y = GAP, and the drain vias sit in the middle band below it
    for name, cut, space in (("licon", tech.LICON, tech.LICON_SPACE), ("mcon", tech.MCON, tech.MCON_SPACE)):
        column = [c for c in centres(name) if abs(c.x * tech.DBU - drawn.strips[1]) < 1e-3 and c.y * tech.DBU > inverter.GAP]
        assert len(column) == parasitics.cuts(w, cut, space)
    vias = [c for c in centres("via") if abs(c.x * tech.DBU - drawn.strips[1]) < 1e-3 and c.y * tech.DBU > 0]
    assert len(vias) == parasitics.VIAS_PER_DRAIN


def test_chain_lines_carry_the_wiring():
    chain = [Stage(1, 1.0, 2.5), Stage(2, 1.5, 3.5)]
    lines, inner = chain_lines("t", chain, "in", "out", "vdd", wiring=WIRING)
    assert inner == ["t_n1"]
    text = "\n".join(lines)

    # gate resistors: 100 / nf + 10 ohm
    assert "Rt_g1 in t_g1 110\n" in text and "Rt_g2 t_n1 t_g2 60\n" in text
    # the devices sit behind their drain and source resistors
    assert "Xt_mn2 t_mn2_d t_g2 t_mn2_s 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.500 l=0.5 m=2 " in text
    drain = parasitics.contact_ohm("nfet_g5v0d10v5", 1.0, 1, drain=True) + 1.0
    source = parasitics.contact_ohm("pfet_g5v0d10v5", 3.5, 2, drain=False) + 4.0
    assert f"Rt_mn1_d t_n1 t_mn1_d {drain:.4g}\n" in text and f"Rt_mp2_s t_mp2_s vdd {source:.4g}\n" in text
    # couplings 0.2 + 0.4 nf, and nets 2 + 0.5 fF per driving finger + 1 fF per driven finger
    assert "Ct_k1 in t_n1 0.6f" in text and "Ct_k2 t_n1 out 1f" in text
    assert "Ct_w0 in 0 3f" in text and "Ct_w1 t_n1 0 4.5f" in text and "Ct_w2 out 0 3f" in text
    assert lines[-1] == "Ct_load out 0 300f"

    unloaded, _ = chain_lines("t", chain, "in", "out", "vdd", "vss", wiring=WIRING, load_ff=0)
    assert not any(line.startswith("Ct_load") for line in unloaded)
    assert "Ct_w2 out vss 3f" in unloaded


def test_wiring_that_leaves_no_resistance_fails():
    wiring = parasitics.Wiring(**dict(WIRING.as_dict(), gate_finger_ohm=0.0, gate_ohm=0.0))
    with pytest.raises(ValueError, match="no positive resistance"):
        chain_lines("t", [Stage(1, 1.0, 2.5), Stage(2, 1.5, 3.5)], "in", "out", "vdd", wiring=wiring)


def test_input_capacitance_holds_the_wiring():
    # gates 2 * 1.84 + 6 * 1.51 = 12.74 fF, net 2 + 1 * 2, coupling 0.2 + 0.4 * 2 counted twice
    first = Stage(2, 1.0, 3.0)
    assert input_capacitance_ff(first, CALIBRATION, WIRING) == pytest.approx(12.74 + 4.0 + 2.0)


# fit of the wiring to an extraction

def test_trace_of_the_small_extraction():
    traced = extraction.trace(extraction.read(SMALL))
    assert [(stage.gate_net, stage.output_net, stage.nf, stage.wn, stage.wp) for stage in traced] == [
        ("in", "n1", 1, 1.0, 2.5), ("n1", "out", 2, 1.5, 3.5)]
    # X3 lists its source first, and the trace turns it round
    assert traced[1].nodes["n_drain"] == ["out__d2", "out__d3"]
    assert traced[1].nodes["n_source"] == ["vss__s2", "vss__s3"]


def test_capacitance_of_the_small_extraction():
    netlist = extraction.read(SMALL)
    to_rails, couplings = extraction.capacitance(netlist, extraction.trace(netlist))
    # in-out is not one stage's coupling, so it counts on both nets; vdd-vss and n1-n1 count nowhere
    assert to_rails == pytest.approx({"in": 2.1, "n1": 3.5, "out": 3.1})
    assert couplings == pytest.approx([0.5, 0.9])


def test_resistance_of_the_small_extraction():
    netlist = extraction.read(SMALL)
    figures = extraction.resistance(netlist, extraction.trace(netlist))
    expected = {
        "gate": [15.0, 10.0],
        "n_source": [80.0, 30.0], "p_source": [95.0, 35.0],
        "n_drain": [80.0, 61.0], "p_drain": [100.0, 70.0],
    }
    for key, values in expected.items():
        assert [figure[key] for figure in figures] == pytest.approx(values), key


def test_fit_of_the_small_extraction():
    wiring, *_ = extraction.fit(extraction.read(SMALL))

    # in: g + k = 2.1, n1: 2 g + o + k = 3.5, out: 2 o + k = 3.1
    assert (wiring.gate_ff, wiring.output_ff, wiring.link_ff) == pytest.approx((0.6, 0.8, 1.5))
    assert (wiring.coupling_ff, wiring.coupling_link_ff) == pytest.approx((0.4, 0.1))
    # gate resistance times nf: 15 at one finger, 20 at two
    assert (wiring.gate_finger_ohm, wiring.gate_ohm) == pytest.approx((10.0, 5.0))

    # the excess over the contacts, weighted by nf squared
    excess = [80.0 - parasitics.contact_ohm("nfet_g5v0d10v5", 1.0, 1, drain=False),
              30.0 - parasitics.contact_ohm("nfet_g5v0d10v5", 1.5, 2, drain=False)]
    assert wiring.source_n_ohm == pytest.approx((excess[0] + 4 * excess[1]) / 5, abs=0.05)


def test_layout_constants_are_the_fit_of_the_recorded_extraction():
    wiring, stages_traced, *_ = extraction.fit(extraction.read(CASES / "sizing_extracted_driver.spice"))
    assert [stage.nf for stage in stages_traced] == [2, 4, 12, 24]
    assert wiring == parasitics.LAYOUT


def test_fit_prints_the_constants(capsys):
    assert extraction.main([str(SMALL)]) == 0
    printed = capsys.readouterr().out
    assert "LAYOUT = Wiring(" in printed and "    gate_ff=0.6," in printed


def edit(text, old, new):
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("change, message", [
    (lambda text: edit(text, "R13 vss__s0 vss 80", "R13 vss__s0 vss 80x"), "is not a number"),
    (lambda text: edit(text, "R13 vss__s0 vss 80", "R13 vss__s0 vss -80"), "not positive"),
    (lambda text: edit(text, "R13 vss__s0 vss 80", "R13 vss__s0 vss"), "expected NAME NODE NODE VALUE"),
    (lambda text: edit(text, "R13 vss__s0 vss 80", "L13 vss__s0 vss 1n"), "unexpected line"),
    (lambda text: edit(text, "R13 vss__s0 vss 80", "R13 vss__s0 vdd 80"), "different nets"),
    (lambda text: edit(text, "w=1 l=0.5", "l=0.5"), "has no w"),
    (lambda text: edit(text, "sky130_fd_pr__nfet_g5v0d10v5 ad=0.29", "sky130_fd_pr__nfet_01v8 ad=0.29"), "not a thick-oxide"),
    (lambda text: edit(text, ".subckt driver in out vdd vss", ".subckt driver in out vdd"), "the ports are"),
    (lambda text: edit(text, ".subckt driver in out vdd vss\n", ""), "before the .subckt"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("R")), "in no resistor"),
    (lambda text: edit(text, "R10 out__bus out 1\n", ""), "falls apart"),
    (lambda text: edit(text, ".ends", "X6 vss__s9 n9__g9 vss__s8 vss__b9 sky130_fd_pr__nfet_g5v0d10v5 w=1\n.ends"),
     "outside the chain"),
    (lambda text: edit(text, "X2 out__d2 n1__g2", "X2 n2__d2 n1__g2"), "drives 2 nets"),
    (lambda text: edit(text, "X4 out__d4 n1__g4 vdd__s4", "X4 out__d4 n1__g4 vss__s4"), "source or bulk off vdd"),
    (lambda text: edit(text, "X5 out__d5 n1__g5 vdd__s5 vdd__b5 sky130_fd_pr__pfet_g5v0d10v5",
                       "X5 out__d5 n1__g5 vss__s5 vss__b5 sky130_fd_pr__nfet_g5v0d10v5"), "3 NMOS and 1 PMOS"),
])
def test_garbled_extraction_fails(tmp_path, change, message):
    broken = tmp_path / "driver.spice"
    broken.write_text(change(SMALL.read_text()))
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.fit(extraction.read(broken))


def test_missing_extraction_fails(tmp_path, capsys):
    with pytest.raises(extraction.ExtractionError, match="does not exist"):
        extraction.read(tmp_path / "driver.spice")
    assert extraction.main([str(tmp_path / "driver.spice")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_one_stage_is_too_few_to_fit(tmp_path):
    lines = [line for line in SMALL.read_text().splitlines() if not line.startswith(("X2", "X3", "X4", "X5"))]
    one = tmp_path / "driver.spice"
    one.write_text("\n".join(lines).replace("n1__", "out__").replace(" n1 ", " out ") + "\n")
    with pytest.raises(extraction.ExtractionError, match="too few"):
        extraction.fit(extraction.read(one))


# the model against the extraction, in signoff's own deck

def test_signoff_deck_without_the_driver_fails(tmp_path):
    chain = [Stage(1, 1.0, 2.5), Stage(2, 1.5, 3.5)]
    with pytest.raises(spice.SpiceError, match="does not exist"):
        benches.signoff_edges_body(chain, deck=tmp_path / "edges.sp")
    deck = tmp_path / "edges.sp"
    deck.write_text("* edges\nxdut in out vdd driver\ncload out 0 300f\n.end\n")
    with pytest.raises(spice.SpiceError, match="no instance of driver"):
        benches.signoff_edges_body(chain, deck=deck)


def test_signoff_deck_holds_the_model_chain():
    body = benches.signoff_edges_body([Stage(1, 1.0, 2.5), Stage(2, 1.5, 3.5)], vdd=2.97)
    lines = body.splitlines()
    assert lines[0] == ".param vdd=2.97" and lines[1] == ".subckt driver in out vdd vss"
    subckt = lines[1:lines.index(".ends driver")]
    assert not any(line.startswith("Cdut_load") for line in subckt)
    assert "xdut in out vdd vss driver" in lines and ".end" not in lines


def test_model_matches_the_extraction(tmp_path):
    case = json.loads((CASES / "sizing_extracted_edges.json").read_text())
    assert (case["corner"], case["temp_c"], case["vdd"]) == (benches.EDGE_CORNER, benches.EDGE_TEMP_C, benches.EDGE_VDD)
    chain = [Stage(**item) for item in case["stages"]]
    traced = extraction.trace(extraction.read(CASES / case["netlist"]))
    assert [(stage.nf, stage.wn, stage.wp) for stage in traced] == [(item.nf, item.wn_um, item.wp_um) for item in chain]

    model = benches.run_signoff_edges(chain, tmp_path / "edges")
    for key, extracted in case["extracted"].items():
        assert model[key] == pytest.approx(extracted, rel=0.05), key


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


# limits and pick

@pytest.mark.parametrize("key, value, limit", [
    ("t_rise_ps", search.T_OUT_MAX_PS + 0.01, "t_rise"),
    ("t_fall_ps", search.T_OUT_MAX_PS + 0.01, "t_fall"),
    ("t_inner_ps", search.T_INNER_MAX_PS + 0.01, "t_inner"),
    ("c_in_ff", search.C_IN_MAX_FF + 0.01, "c_in"),
    ("pulse_high_peak_pct", 94.99, "pulse_swing"),
    ("pulse_low_trough_pct", 5.01, "pulse_swing"),
    ("pulse_high_width_ps", 399.9, "pulse_width"),
    ("pulse_low_width_ps", 600.1, "pulse_width"),
    ("energy_pj_bit", float("nan"), "energy"),
    ("t_rise_ps", float("nan"), "t_rise"),
])
def test_just_past_each_limit(key, value, limit):
    assert search.violations(HOLDING) == []
    assert search.violations(dict(HOLDING, **{key: value})) == [limit]


def test_on_the_limits_holds():
    edge = dict(HOLDING, t_rise_ps=search.T_OUT_MAX_PS, t_fall_ps=search.T_OUT_MAX_PS, t_inner_ps=search.T_INNER_MAX_PS,
                c_in_ff=search.C_IN_MAX_FF, pulse_high_width_ps=400.0)
    assert search.violations(edge) == []


def test_limits_as_specified():
    assert (search.T_OUT_MAX_PS, search.T_INNER_MAX_PS, search.C_IN_MAX_FF) == (194.0, 300.0, 18.0)
    assert search.TARGET_PS < search.T_OUT_MAX_PS


def test_energy_is_no_limit():
    # energy is what pick lowers; only a garbled figure counts against it
    assert search.violations(dict(HOLDING, energy_pj_bit=3.8)) == []


def test_pick_lower_energy_in_both_orders():
    cheap = dict(HOLDING, energy_pj_bit=2.70)
    dear = dict(HOLDING, energy_pj_bit=2.80, shape=dict(HOLDING["shape"], effort_last=2.6))
    assert search.pick([cheap, dear]) is cheap
    assert search.pick([dear, cheap]) is cheap


def test_pick_skips_cheaper_candidate_that_breaks_a_limit():
    slow = dict(HOLDING, energy_pj_bit=2.50, t_rise_ps=search.T_OUT_MAX_PS + 1)
    assert search.pick([slow, HOLDING]) is HOLDING
    assert search.pick([HOLDING, slow]) is HOLDING


def test_pick_skips_cheaper_candidate_that_breaks_only_the_inner_limit():
    slow_inside = dict(HOLDING, energy_pj_bit=2.50, t_inner_ps=search.T_INNER_MAX_PS + 0.01)
    assert search.violations(slow_inside) == ["t_inner"]
    assert search.pick([slow_inside, HOLDING]) is HOLDING
    assert search.pick([HOLDING, slow_inside]) is HOLDING


def six_stages(**figures):
    shape = dict(HOLDING["shape"], stage_count=6, effort_early=2.0)
    return dict(HOLDING, shape=shape, **figures)


@pytest.mark.parametrize("four_energy, six_energy, winner", [(3.27, 3.72, 4), (3.80, 3.72, 6)])
def test_pick_lower_energy_across_stage_counts_in_both_orders(four_energy, six_energy, winner):
    four = dict(HOLDING, energy_pj_bit=four_energy)
    six = six_stages(energy_pj_bit=six_energy)
    expected = four if winner == 4 else six
    assert search.pick([four, six]) is expected
    assert search.pick([six, four]) is expected


def test_best_of_each_stage_count():
    four_fast = dict(HOLDING, label="n4_fast", round=2, stages=[{"nf": 1}] * 4, t_inner_ps=370.0, energy_pj_bit=3.27)
    four_slow = dict(HOLDING, label="n4_slow", round=2, stages=[{"nf": 1}] * 4, t_inner_ps=370.0, t_rise_ps=199.0,
                     energy_pj_bit=3.20)
    six_dear = six_stages(label="n6_dear", round=3, stages=[{"nf": 1}] * 6, energy_pj_bit=3.79)
    six_cheap = six_stages(label="n6_cheap", round=3, stages=[{"nf": 1}] * 6, energy_pj_bit=3.72)
    six_bracket = six_stages(label="n6_bracket", round=1, stages=[{"nf": 1}] * 6, energy_pj_bit=None)
    for order in ([four_fast, four_slow, six_dear, six_cheap, six_bracket], [six_bracket, six_cheap, six_dear, four_slow, four_fast]):
        four, six = search.best_by_stage_count(order)
        # no four-stage chain holds, so the one that breaks the fewest limits stands in
        assert (four["stage_count"], four["holds_limits"], four["label"], four["violations"]) == (4, False, "n4_fast", ["t_inner"])
        assert (six["stage_count"], six["holds_limits"], six["label"], six["violations"]) == (6, True, "n6_cheap", [])
        assert six["candidates"] == 3 and len(six["stages"]) == 6 and six["energy_pj_bit"] == 3.72


def test_best_of_a_stage_count_without_energy():
    bracket = dict(HOLDING, energy_pj_bit=None, label="n4_bracket", round=1)
    assert search.best_by_stage_count([bracket]) == [{"stage_count": 4, "candidates": 1, "holds_limits": False}]


def test_pick_skips_candidate_without_energy():
    unsimulated = dict(HOLDING, energy_pj_bit=None)
    assert search.violations(unsimulated) == []
    assert search.pick([unsimulated, HOLDING]) is HOLDING
    with pytest.raises(search.SizingError):
        search.pick([unsimulated])


def test_pick_without_holding_candidate_fails():
    with pytest.raises(search.SizingError, match="none of 1 .* t_fall by 1; nearest: .* breaks t_fall"):
        search.pick([dict(HOLDING, t_fall_ps=200.0, label="slow", round=2)])


def test_nearest_miss_in_both_orders():
    one = dict(HOLDING, t_fall_ps=search.T_OUT_MAX_PS + 6, label="one", round=2)
    two = dict(HOLDING, t_fall_ps=search.T_OUT_MAX_PS + 6, t_inner_ps=320.0, energy_pj_bit=2.5, label="two", round=2)
    for order in ([one, two], [two, one]):
        message = search.misses(order)
        assert "t_fall by 2, t_inner by 1" in message and "nearest: one of round 2 breaks t_fall " in message

    # with equal misses the lower energy is nearer
    cheap = dict(one, energy_pj_bit=2.6, label="cheap")
    for order in ([one, cheap], [cheap, one]):
        assert "nearest: cheap of round 2" in search.misses(order)


def test_misses_without_an_energy():
    assert search.misses([dict(HOLDING, energy_pj_bit=None)]).endswith("no candidate has a simulated energy")


def model_runner(chains, folder, with_energy):
    """Edge and energy figures from a made-up smooth model, for the search logic alone.

    The rise also depends on gamma, so the fit misses at first, an early effort of 3.0
    breaks the inner-node limit, and the energy follows the gates of every stage.
    """
    results = []
    for chain, energy_run in zip(chains, with_energy):
        last, before, first = chain[-1], chain[-2], chain[0]
        effort_last = last.wn_total / before.wn_total
        effort_early = before.wn_total / chain[-3].wn_total
        gamma = last.wp_total / last.wn_total
        gate = sum(item.wn_total + item.wp_total for item in chain)
        results.append({
            "t_rise_ps": 40 + 8 * effort_last + 9000 / last.wp_total + 8 * (gamma - 2.2),
            "t_fall_ps": 40 + 8 * effort_last + 3300 / last.wn_total,
            "t_inner_ps": 105 * effort_early,
            "c_in_ff": 1.84 * first.wn_total + 1.51 * first.wp_total,
            "pulse_high_peak_pct": 102.0,
            "pulse_low_trough_pct": -2.0,
            "pulse_high_width_ps": 480.0,
            "pulse_low_width_ps": 480.0,
            "energy_pj_bit": 1.0 + 0.012 * gate if energy_run else None,
        })
    return results


def test_search_logic_on_a_model(tmp_path):
    first = formula.formula(CALIBRATION)
    runs = []
    for _ in range(2):
        finder = search.Search(CALIBRATION, first, tmp_path, runner=model_runner)
        runs.append((finder.run(), len(finder.candidates), finder.runs))
    best, count, ngspice_runs = runs[0]
    assert runs[0] == runs[1]
    assert search.violations(best) == []
    assert count <= search.MAX_CANDIDATES and ngspice_runs <= 2 * search.ROUNDS
    assert max(best["t_rise_ps"], best["t_fall_ps"]) >= search.TARGET_PS - search.CONVERGED_PS
    # four stages at the largest early effort that holds the inner nodes draw the least
    assert (best["shape"]["stage_count"], best["shape"]["effort_early"]) == (4, 2.6)
    assert best["label"].startswith("n4_")
    assert best["shape"]["gamma"] > CALIBRATION["jn_ua_um"] / CALIBRATION["jp_ua_um"]
    finder = search.Search(CALIBRATION, first, tmp_path, runner=model_runner)
    finder.run()
    assert {len(candidate["stages"]) for candidate in finder.candidates if candidate["round"] > 1} == {4, 6}


def test_best_shape_is_followed_until_it_converges(tmp_path):
    # a round-two chain made the cheapest holding one, 5 ps under the target, is tried again
    finder = search.Search(CALIBRATION, formula.formula(CALIBRATION), tmp_path, runner=model_runner)
    finder.evaluate(1, finder.first_round())
    finder.evaluate(2, finder.next_round(2))
    chosen = next(candidate for candidate in finder.candidates if candidate["round"] == 2)
    slow = dict(chosen, **{key: HOLDING[key] for key in search.LIMIT_OF_FIGURE}, violations=[])
    slow.update(t_rise_ps=search.TARGET_PS - 5, t_fall_ps=search.TARGET_PS - 5, energy_pj_bit=0.5)
    finder.candidates[finder.candidates.index(chosen)] = slow
    assert search.pick(finder.candidates) is slow
    assert chosen["label"] in [label for label, _ in finder.next_round(3)]

    converged = dict(slow, t_rise_ps=search.TARGET_PS - 1)
    finder.candidates[finder.candidates.index(slow)] = converged
    assert chosen["label"] not in [label for label, _ in finder.next_round(3)]


def test_optimum_chain_is_run_and_never_followed(tmp_path):
    optimum = Shape(40.0, 3.4, 3.4, 2.4, stage_count=4)
    finder = search.Search(CALIBRATION, formula.formula(CALIBRATION), tmp_path, runner=model_runner, optimum=optimum)
    finder.run()
    runs = [candidate for candidate in finder.candidates if candidate["label"] == "optimum"]
    assert len(runs) == 1 and runs[0]["round"] == 1 and runs[0]["energy_pj_bit"] is not None
    assert len(runs[0]["stages"]) == 4


def test_formula_takes_the_calibrated_gamma():
    # the same hand calculation as above, at gamma 2.5: 1.425 fF/um of drain, 950.4 / 43.367 um
    result = formula.formula(CALIBRATION, gamma=2.5)
    assert result["gamma"] == 2.5
    assert result["wn_last_um"] == pytest.approx(21.915, rel=0.005)
    assert result["wp_last_um"] == pytest.approx(2.5 * result["wn_last_um"], rel=1e-3)


def test_search_takes_six_stages_when_four_can_not_hold_the_input(tmp_path, monkeypatch):
    # four stages then need an early effort of 3.0, which the model's inner nodes refuse
    monkeypatch.setattr(search, "C_IN_MAX_FF", 9.0)
    best = search.Search(CALIBRATION, formula.formula(CALIBRATION), tmp_path, runner=model_runner).run()
    assert best["shape"]["stage_count"] == 6 and len(best["stages"]) == 6
    assert best["label"].startswith("n6_") and search.violations(best) == []


def test_search_keeps_to_its_candidate_budget(tmp_path):
    # round one has 37 chains and round two 18, so 60 cuts round three
    finder = search.Search(CALIBRATION, formula.formula(CALIBRATION), tmp_path, runner=model_runner, max_candidates=60)
    finder.run()
    assert len(finder.candidates) == 60
    assert any(note.startswith("round 3: the candidate budget leaves out") for note in finder.notes)


def test_budget_that_cuts_round_one_fails(tmp_path):
    finder = search.Search(CALIBRATION, formula.formula(CALIBRATION), tmp_path, runner=model_runner, max_candidates=25)
    with pytest.raises(search.SizingError, match="none of 25 candidates"):
        finder.run()
    assert any(note.startswith("round 1: the candidate budget leaves out") for note in finder.notes)


def test_every_round_of_the_grid_fits_the_budget():
    shapes = len(search.grid())
    assert len({label for label, *_ in search.grid()}) == shapes
    assert len(search.STARTS) + 2 * shapes + (search.ROUNDS - 1) * shapes <= search.MAX_CANDIDATES


# the real search, about 45 s on two cores

@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    out = tmp_path_factory.mktemp("driver") / "sizing.json"
    cli.size(out, out.parent / "sizing_runs")
    return json.loads(out.read_text())


def test_formula_width_is_optimistic(sized):
    formula_width = sized["formula"]["wn_last_um"]
    searched = sized["search"]["wn_last_total_um"]
    assert formula_width < searched
    assert 1.2 < searched / formula_width < 1.9
    assert sized["formula"]["t_fall_ps"] > 200.0


def test_sizing_file_schema(sized):
    assert list(sized) == ["generator", "l_um", "finger_max_um", "stages", "source", "calibration", "optimum",
                           "formula", "search"]
    assert sized["generator"] == "shunt_tiles.sizing"
    assert sized["l_um"] == 0.5 and sized["finger_max_um"] == FINGER_MAX_UM
    assert sized["search"]["stage_count"] in search.EFFORTS
    assert len(sized["stages"]) == sized["search"]["stage_count"]
    for item in sized["stages"]:
        assert list(item) == ["nf", "wn_um", "wp_um"]
        check_mos("nfet_g5v0d10v5", item["wn_um"], sized["l_um"], item["nf"])
        check_mos("pfet_g5v0d10v5", item["wp_um"], sized["l_um"], item["nf"])
    for key in ("runs", "t_rise_ps", "t_fall_ps", "energy_pj_bit", "c_in_ff"):
        assert key in sized["search"]
    rows = sized["search"]["best_by_stage_count"]
    counts = [row["stage_count"] for row in rows]
    assert counts == sorted(counts) and set(search.EFFORTS) <= set(counts)
    for row in rows:
        assert len(row["stages"]) == row["stage_count"]
        assert row["holds_limits"] == (row["violations"] == [])


def test_searched_chain_holds_limits(sized):
    found = sized["search"]
    assert found["t_rise_ps"] <= search.T_OUT_MAX_PS and found["t_fall_ps"] <= search.T_OUT_MAX_PS
    assert found["t_inner_ps"] <= search.T_INNER_MAX_PS
    assert found["c_in_ff"] <= search.C_IN_MAX_FF
    assert found["candidates"] <= search.MAX_CANDIDATES
    best = next(row for row in found["best_by_stage_count"] if row["stage_count"] == found["stage_count"])
    assert best["holds_limits"] and best["energy_pj_bit"] == found["energy_pj_bit"]
    holding = [row for row in found["best_by_stage_count"] if row["holds_limits"]]
    assert found["energy_pj_bit"] == min(row["energy_pj_bit"] for row in holding)


# Listed miss (misses:sizing-energy in signoff/pending): no chain that holds the edge,
# inner-node, pulse and input limits draws under 3.0 pJ with the layout's parasitics.
@pytest.mark.xfail(strict=True, reason="listed miss misses:sizing-energy")
def test_searched_energy_within_the_specification(sized):
    # the specification's 3.0 pJ per PRBS bit at 3.63 V
    assert 2.0 < sized["search"]["energy_pj_bit"] < 3.0
