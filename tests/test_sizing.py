"""Tests of the first-pass sizing: geometry, formula, limits, pick and the real search."""

import json

import pytest

from shunt_tiles.params import FINGER_MAX_UM, W_MIN_UM, check_mos
from shunt_tiles.sizing import __main__ as cli
from shunt_tiles.sizing import benches, formula, geometry, search
from shunt_tiles.sizing.chain import Shape, device_line, stages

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
    ("c_in_ff", 15.01, "c_in"),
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
    edge = dict(HOLDING, t_rise_ps=180.0, t_fall_ps=180.0, t_inner_ps=300.0, c_in_ff=15.0, pulse_high_width_ps=400.0)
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
    with pytest.raises(search.SizingError, match="none of 1"):
        search.pick([dict(HOLDING, t_fall_ps=200.0)])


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
    finder = search.Search(CALIBRATION, formula.formula(CALIBRATION), tmp_path, runner=model_runner, max_candidates=21)
    finder.run()
    assert len(finder.candidates) == 21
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
