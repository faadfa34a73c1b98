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
    "shape": {"wn_last_um": 32.0, "effort_last": 2.2, "effort_early": 2.6, "gamma": 2.8},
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
    ("t_rise_ps", 180.01, "t_rise"),
    ("t_fall_ps", 180.01, "t_fall"),
    ("t_inner_ps", 300.01, "t_inner"),
    ("c_in_ff", 18.01, "c_in"),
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
    edge = dict(HOLDING, t_rise_ps=180.0, t_fall_ps=180.0, t_inner_ps=300.0, c_in_ff=18.0, pulse_high_width_ps=400.0)
    assert search.violations(edge) == []


def test_pick_lower_energy_in_both_orders():
    cheap = dict(HOLDING, energy_pj_bit=2.70)
    dear = dict(HOLDING, energy_pj_bit=2.80, shape=dict(HOLDING["shape"], effort_last=2.6))
    assert search.pick([cheap, dear]) is cheap
    assert search.pick([dear, cheap]) is cheap


def test_pick_skips_cheaper_candidate_that_breaks_a_limit():
    slow = dict(HOLDING, energy_pj_bit=2.50, t_rise_ps=181.0)
    assert search.pick([slow, HOLDING]) is HOLDING
    assert search.pick([HOLDING, slow]) is HOLDING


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
    one = dict(HOLDING, t_fall_ps=190.0, label="one", round=2)
    two = dict(HOLDING, t_fall_ps=190.0, t_inner_ps=320.0, energy_pj_bit=2.5, label="two", round=2)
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

    The rise also depends on gamma, so the fit misses at first, and an early effort of
    3.0 breaks the inner-node limit.
    """
    results = []
    for chain, energy_run in zip(chains, with_energy):
        last, before, first = chain[-1], chain[-2], chain[0]
        effort_last = last.wn_total / before.wn_total
        effort_early = before.wn_total / chain[1].wn_total
        gamma = last.wp_total / last.wn_total
        gate = last.wn_total + last.wp_total
        results.append({
            "t_rise_ps": 40 + 8 * effort_last + 9000 / last.wp_total + 8 * (gamma - 2.2),
            "t_fall_ps": 40 + 8 * effort_last + 3300 / last.wn_total,
            "t_inner_ps": 105 * effort_early,
            "c_in_ff": 1.84 * first.wn_total + 1.51 * first.wp_total,
            "pulse_high_peak_pct": 102.0,
            "pulse_low_trough_pct": -2.0,
            "pulse_high_width_ps": 480.0,
            "pulse_low_width_ps": 480.0,
            "energy_pj_bit": 1.0 + 0.012 * gate * (1 + 1.4 / effort_last) if energy_run else None,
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
    assert best["shape"]["effort_early"] == 2.6
    assert best["shape"]["gamma"] > CALIBRATION["jn_ua_um"] / CALIBRATION["jp_ua_um"]


def test_search_keeps_to_its_candidate_budget(tmp_path):
    finder = search.Search(CALIBRATION, formula.formula(CALIBRATION), tmp_path, runner=model_runner, max_candidates=25)
    finder.run()
    assert len(finder.candidates) == 25
    assert any("budget leaves out" in note for note in finder.notes)


# the real search, about 50 s on two cores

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
    assert list(sized) == ["generator", "l_um", "finger_max_um", "stages", "formula", "search"]
    assert sized["generator"] == "shunt_tiles.sizing"
    assert sized["l_um"] == 0.5 and sized["finger_max_um"] == FINGER_MAX_UM
    assert len(sized["stages"]) == 4
    for item in sized["stages"]:
        assert list(item) == ["nf", "wn_um", "wp_um"]
        check_mos("nfet_g5v0d10v5", item["wn_um"], sized["l_um"], item["nf"])
        check_mos("pfet_g5v0d10v5", item["wp_um"], sized["l_um"], item["nf"])
    for key in ("runs", "t_rise_ps", "t_fall_ps", "energy_pj_bit", "c_in_ff"):
        assert key in sized["search"]


def test_searched_chain_holds_limits(sized):
    found = sized["search"]
    assert found["t_rise_ps"] <= 180.0 and found["t_fall_ps"] <= 180.0
    assert found["t_inner_ps"] <= 300.0
    assert found["c_in_ff"] <= 15.0
    assert found["candidates"] <= search.MAX_CANDIDATES
    assert 2.0 < found["energy_pj_bit"] < 3.0
