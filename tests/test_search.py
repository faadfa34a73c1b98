"""Tests of the sizing search: its limits, its pick, its logic on a made-up model, and the sizes file that make wrote."""

import dataclasses
import json
import math
from pathlib import Path

import pytest

from shunt_tiles.params import check_mos
from shunt_tiles.driver.sizing import parasitics, search
from shunt_tiles.driver.sizing.chain import Shape, inner_ff, stages

SIZES = Path(__file__).resolve().parents[1] / "build" / "driver" / "sizing.json"

HOLDING = {
    "label": "n4_r2",
    "round": 2,
    "shape": {"stage_count": 4, "wn_last_um": 36.0, "efforts": [2.8, 2.6, 2.1], "gammas": [2.7, 2.0, 1.8, 2.4]},
    "t_rise_ps": 191.0,
    "t_fall_ps": 190.0,
    "t_inner_ps": 420.0,
    "pulse_high_peak_pct": 101.0,
    "pulse_low_trough_pct": -1.0,
    "pulse_high_width_ps": 470.0,
    "pulse_low_width_ps": 480.0,
    "energy_pj_bit": 3.2,
    "energy_ff_lrlc_pj_bit": 3.2,
    "energy_ss_hrhc_pj_bit": 3.1,
    "c_in_ff": 17.0,
    "eye_pct": 98.0,
}


# limits

@pytest.mark.parametrize("key, value, limit", [
    ("t_rise_ps", search.T_OUT_MAX_PS + 1, "t_rise"),
    ("t_fall_ps", search.T_OUT_MAX_PS + 1, "t_fall"),
    ("t_rise_ps", search.T_OUT_MAX_PS + 0.01, "t_rise"),
    ("c_in_ff", search.C_IN_MAX_FF + 0.01, "c_in"),
    ("eye_pct", search.EYE_MIN_PCT - 0.01, "eye"),
    ("pulse_high_peak_pct", 94.99, "pulse_swing"),
    ("pulse_low_trough_pct", 5.01, "pulse_swing"),
    ("pulse_high_width_ps", 399.9, "pulse_width"),
    ("pulse_low_width_ps", 600.1, "pulse_width"),
    ("t_fall_ps", math.nan, "t_fall_ps not finite"),
    ("energy_pj_bit", None, "prbs not run"),
    ("energy_ss_hrhc_pj_bit", None, "prbs not run"),
    ("eye_pct", math.inf, "prbs not finite"),
    ("energy_ff_lrlc_pj_bit", math.nan, "prbs not finite"),
])
def test_just_past_each_limit(key, value, limit):
    assert search.violations(HOLDING) == []
    assert search.violations(dict(HOLDING, **{key: value})) == [limit]


def test_on_the_limits_holds():
    edge = dict(HOLDING, t_rise_ps=search.T_OUT_MAX_PS, t_fall_ps=search.T_OUT_MAX_PS, c_in_ff=search.C_IN_MAX_FF,
                eye_pct=search.EYE_MIN_PCT, pulse_high_width_ps=400.0, pulse_low_width_ps=600.0)
    assert search.violations(edge) == []


def test_limits_as_specified():
    assert (search.T_OUT_MAX_PS, search.C_IN_MAX_FF, search.EYE_MIN_PCT) == (194.0, 18.0, 95.0)
    assert (search.INNER_MARGIN, search.WELL_MAX_SHARE) == (0.05, 0.01)
    assert search.CORNERS == {"edges": ("ss", 100, 2.97, "hrhc"), "eye": ("ss", 100, 2.97, "hrhc"),
                              "energy_ff": ("ff", -40, 3.63, "lrlc"), "energy_ss": ("ss", 100, 3.63, "hrhc")}
    assert search.WELL_WIRING == "nominal" and search.WIRING["nominal"] is parasitics.LAYOUT
    assert set(search.WIRING) == {"nominal", "hrhc", "lrlc"}
    assert all(isinstance(wiring, parasitics.Wiring) for wiring in search.WIRING.values())
    assert search.TARGET_PS < search.T_OUT_MAX_PS


def test_slow_inner_nodes_break_no_limit():
    assert search.violations(dict(HOLDING, t_inner_ps=900.0)) == []


# the objective

@pytest.mark.parametrize("ff, ss", [(3.3, 3.5), (3.5, 3.3)])
def test_objective_takes_the_larger_energy_in_both_orders(ff, ss):
    assert search.objective({"energy_ff_lrlc_pj_bit": ff, "energy_ss_hrhc_pj_bit": ss}) == 3.5


@pytest.mark.parametrize("ff, ss", [(math.nan, 3.3), (3.3, math.nan), (None, 3.3), (3.3, math.inf)])
def test_objective_of_a_missing_or_garbled_energy_is_not_finite(ff, ss):
    figures = {"energy_ff_lrlc_pj_bit": ff, "energy_ss_hrhc_pj_bit": ss}
    assert math.isnan(search.objective(figures))
    assert search.violations(dict(HOLDING, **figures, energy_pj_bit=search.objective(figures))) in (
        ["prbs not run"], ["prbs not finite"])


@pytest.mark.parametrize("order", [0, 1])
def test_search_keeps_the_chain_whose_larger_energy_is_lower(tmp_path, order):
    # one chain is cheap at ff and dear at ss, the other even at both
    energies = [(3.0, 3.6), (3.4, 3.4)]
    if order:
        energies.reverse()

    class Split(ModelRunner):
        def edges(self, chains, folder):
            return [{key: HOLDING[key] for key in search.EDGE_KEYS} for _ in chains]

        def prbs(self, chains, folder):
            return [dict(figures, energy_ff_lrlc_pj_bit=ff, energy_ss_hrhc_pj_bit=ss)
                    for figures, (ff, ss) in zip(super().prbs(chains, folder), energies)]

    shapes = [("one", Shape(40.0, (2.2, 1.8, 1.8, 1.8, 1.9), (1.6,) * 5 + (2.5,))),
              ("two", Shape(40.0, (1.8, 1.8, 1.8, 1.8, 1.6), (2.6,) * 5 + (2.5,)))]
    finder = search.Search({}, tmp_path, runner=Split())
    first, second = finder.evaluate(1, shapes)
    assert [first["energy_pj_bit"], second["energy_pj_bit"]] == [max(pair) for pair in energies]
    assert not first["violations"] and not second["violations"]
    assert search.pick([first, second])["energy_pj_bit"] == 3.4


# pick

@pytest.mark.parametrize("first, second", [(3.1, 3.3), (3.3, 3.1)])
def test_pick_lower_energy_in_both_orders(first, second):
    one = dict(HOLDING, label="one", energy_pj_bit=first)
    other = dict(HOLDING, label="other", energy_pj_bit=second)
    chosen = search.pick([one, other])
    assert chosen["energy_pj_bit"] == 3.1


@pytest.mark.parametrize("order", [0, 1])
def test_pick_refuses_the_cheaper_chain_one_ps_over_the_edge(order):
    over = dict(HOLDING, label="over", energy_pj_bit=2.9, t_fall_ps=search.T_OUT_MAX_PS + 1)
    under = dict(HOLDING, label="under", energy_pj_bit=3.2)
    pair = [over, under] if order == 0 else [under, over]
    assert search.pick(pair)["label"] == "under"


def test_pick_refuses_a_chain_whose_eye_fails_with_the_margin():
    # the eye is taken with every inner net 5 % heavier, so a chain that reads 94.9 there is refused
    cliff = dict(HOLDING, label="cliff", energy_pj_bit=2.9, eye_pct=94.9)
    assert search.pick([cliff, HOLDING])["label"] == HOLDING["label"]


def test_pick_without_holding_candidate_fails():
    with pytest.raises(search.SizingError, match="none of 1 candidates"):
        search.pick([dict(HOLDING, c_in_ff=30.0)])


@pytest.mark.parametrize("order", [0, 1])
def test_nearest_miss_in_both_orders(order):
    one_miss = dict(HOLDING, label="one", c_in_ff=30.0)
    two_misses = dict(HOLDING, label="two", c_in_ff=30.0, eye_pct=50.0)
    pair = [one_miss, two_misses] if order == 0 else [two_misses, one_miss]
    assert search.nearest(pair)["label"] == "one"


@pytest.mark.parametrize("four, six, winner", [(3.1, 3.3, 4), (3.4, 3.3, 6)])
def test_best_of_each_stage_count(four, six, winner):
    four_stages = dict(HOLDING, label="n4", energy_pj_bit=four, stages=[])
    six_stages = dict(HOLDING, label="n6", energy_pj_bit=six, stages=[],
                      shape=dict(HOLDING["shape"], stage_count=6))
    rows = search.best_by_stage_count([four_stages, six_stages])
    assert [row["stage_count"] for row in rows] == [4, 6]
    assert all(row["holds_limits"] for row in rows)
    assert search.pick([four_stages, six_stages])["shape"]["stage_count"] == winner


# moves of the search

def test_fit_against_hand_calculation():
    # t = 100 + 3000 / W through W = 30 and W = 50
    points = [{"w": 30.0, "t": 200.0}, {"w": 50.0, "t": 160.0}]
    assert search.fit(points, "w", "t") == (pytest.approx(100.0), pytest.approx(3000.0))
    assert search.fit([{"w": 30.0, "t": 200.0}, {"w": 30.0, "t": 160.0}], "w", "t") is None
    assert search.fit([{"w": 30.0, "t": 160.0}, {"w": 50.0, "t": 200.0}], "w", "t") is None


def test_projection_lands_both_edges_on_the_target():
    # fall 100 + 3000 / 30 = 200 ps, so 3000 / (192 - 100) = 32.6 um; rise 90 + 9000 / 80 = 202.5 ps,
    # so 9000 / (192 - 90) = 88.2 um of PMOS and a gamma of 2.705
    candidate = dict(HOLDING, wn_last_total=30.0, wp_last_total=80.0, t_fall_ps=200.0, t_rise_ps=202.5)
    shape = search.project(candidate, (3000.0, 9000.0))
    assert shape.wn_last_um == pytest.approx(32.61, abs=0.01)
    assert shape.gammas[-1] == pytest.approx(88.24 / 32.61, abs=0.01)
    assert shape.efforts == tuple(HOLDING["shape"]["efforts"])
    assert shape.gammas[:-1] == tuple(HOLDING["shape"]["gammas"][:-1])


def test_neighbours_move_one_value_each():
    shape = Shape(36.0, (2.8, 2.6, 2.1), (2.7, 2.0, 1.8, 2.4))
    moved = search.neighbours(shape, 0.1)
    assert len(moved) == 2 * 3 + 2 * 3
    for label, other in moved:
        changed = [a != b for a, b in zip(shape.efforts + shape.gammas, other.efforts + other.gammas)]
        assert sum(changed) == 1, label
        assert other.gammas[-1] == shape.gammas[-1] and other.wn_last_um == shape.wn_last_um


def test_shapes_refuse_bad_lengths_and_values():
    with pytest.raises(ValueError, match="one per interface"):
        Shape(36.0, (2.8, 2.6), (2.7, 2.0, 1.8, 2.4))
    with pytest.raises(ValueError, match="at least two"):
        Shape(36.0, (), (2.7,))
    with pytest.raises(ValueError, match="positive"):
        Shape(36.0, (2.8, -2.6, 2.1), (2.7, 2.0, 1.8, 2.4))


def test_five_stage_shape_gives_five_stages():
    width, efforts, gammas = search.SEEDS[5][0]
    chain = stages(Shape(width, efforts, gammas))
    assert len(chain) == 5
    assert Shape(width, efforts, gammas).as_dict()["stage_count"] == 5
    assert len(search.neighbours(Shape(width, efforts, gammas), 0.1)) == 2 * 4 + 2 * 4


def test_five_stage_seeds_merge_two_stages_of_the_six_stage_ones():
    for (width, efforts, gammas), (six_width, six_efforts, six_gammas) in zip(search.SEEDS[5], search.SEEDS[6]):
        assert width == six_width and gammas[-1] == six_gammas[-1]
        assert efforts[1] == pytest.approx(six_efforts[1] * six_efforts[2])
        assert math.prod(efforts) == pytest.approx(math.prod(six_efforts))


# the search on a made-up model

class ModelRunner:
    """Smooth made-up figures: edges follow the last stage, the eye the smallest early stage, energy every gate.

    Each bench's wiring style, as search.CORNERS names it, scales its figures. The energy at ss
    carries more fixed charge than the one at ff, so the larger of the two changes with the chain.
    """

    SCALE = {"nominal": 1.0, "hrhc": 1.05, "lrlc": 0.95}

    def __init__(self, well_share=0.001):
        self.well_share = well_share
        self.calls = []

    def scale(self, bench):
        return self.SCALE[search.CORNERS[bench][3]]

    def edges(self, chains, folder):
        self.calls.append(("edges", len(chains)))
        slower = self.scale("edges")
        results = []
        for chain in chains:
            last, before = chain[-1], chain[-2]
            drive = (before.wn_total + before.wp_total) / (last.wn_total + last.wp_total)
            results.append({
                "t_rise_ps": slower * (60 + 9000 / last.wp_total + 40 / drive),
                "t_fall_ps": slower * (60 + 3300 / last.wn_total + 40 / drive),
                "t_inner_ps": 300.0,
                "pulse_high_peak_pct": 101.0, "pulse_low_trough_pct": -1.0,
                "pulse_high_width_ps": 480.0, "pulse_low_width_ps": 480.0,
            })
        return results

    def prbs(self, chains, folder):
        self.calls.append(("prbs", len(chains)))
        results = []
        for chain in chains:
            gates = sum(item.wn_total + item.wp_total for item in chain)
            smallest = min(item.wn_total + item.wp_total for item in chain[:-1])
            results.append({
                "energy_ff_lrlc_pj_bit": 1.0 + 0.012 * self.scale("energy_ff") * gates,
                "energy_ss_hrhc_pj_bit": 3.3 + 0.006 * self.scale("energy_ss") * gates,
                "c_in_ff": 1.7 * (chain[0].wn_total + chain[0].wp_total),
                "eye_pct": min(99.9, 80 + 3 * smallest / self.scale("eye")),
            })
        return results

    def wells(self, chains, folder):
        self.calls.append(("wells", len(chains)))
        return [{corner: {"well_share": self.well_share, "energy_pj_bit": 3.0} for corner, _ in search.WELL_CORNERS}
                for _ in chains]


def test_search_logic_on_a_model(tmp_path):
    runs = []
    for _ in range(2):
        finder = search.Search({}, tmp_path, runner=ModelRunner())
        best, wells = finder.run()
        runs.append((best, len(finder.candidates), finder.runs))
    assert runs[0] == runs[1]
    best, count, _ = runs[0]
    assert search.violations(best) == [] and wells["holds"]
    assert count <= search.MAX_CANDIDATES
    # every later round follows every stage count, the odd one too
    later = [candidate for candidate in finder.candidates if candidate["round"] > 1]
    assert {candidate["shape"]["stage_count"] for candidate in later} == {4, 5, 6}
    assert all(len(candidate["stages"]) == candidate["shape"]["stage_count"] for candidate in finder.candidates)
    assert all(candidate["round"] == 1 or candidate["label"].startswith(f"n{candidate['shape']['stage_count']}_r")
               for candidate in finder.candidates)
    # the search lowers the energy below that of every seed that holds
    seeds = [candidate for candidate in finder.candidates if candidate["round"] == 1 and not candidate["violations"]]
    assert all(best["energy_pj_bit"] < seed["energy_pj_bit"] for seed in seeds)
    # the objective is the larger energy, and either energy is the larger for some chain
    run = [candidate for candidate in finder.candidates if candidate["energy_pj_bit"] is not None]
    assert all(candidate["energy_pj_bit"] == max(candidate["energy_ff_lrlc_pj_bit"], candidate["energy_ss_hrhc_pj_bit"])
               for candidate in run)
    assert any(candidate["energy_ff_lrlc_pj_bit"] > candidate["energy_ss_hrhc_pj_bit"] for candidate in run)
    assert any(candidate["energy_ff_lrlc_pj_bit"] < candidate["energy_ss_hrhc_pj_bit"] for candidate in run)


def test_prbs_runs_only_for_chains_whose_edges_hold(tmp_path):
    runner = ModelRunner()
    finder = search.Search({}, tmp_path, runner=runner, starts=[("formula", Shape(5.0, (3.0,) * 3, (2.0,) * 4))])
    finder.evaluate(1, finder.first_round())
    formula = next(candidate for candidate in finder.candidates if candidate["label"] == "formula")
    assert "t_fall" in formula["violations"] and formula["energy_pj_bit"] is not None
    slow = [candidate for candidate in finder.candidates
            if candidate["label"] != "formula" and search.edge_violations(candidate)]
    assert slow and all(candidate["energy_pj_bit"] is None for candidate in slow)


def test_well_current_over_the_bound_refuses_every_chain(tmp_path):
    finder = search.Search({}, tmp_path, runner=ModelRunner(well_share=0.0101))
    with pytest.raises(search.SizingError, match="into the n-well"):
        finder.run()
    assert len(finder.wells) == search.WELL_TRIES


def test_budget_that_cuts_round_one_fails(tmp_path):
    finder = search.Search({}, tmp_path, runner=ModelRunner(), max_candidates=3)
    with pytest.raises(search.SizingError):
        finder.run()
    assert any(note.startswith("round 1: the candidate budget leaves out") for note in finder.notes)


def test_every_round_fits_the_budget():
    seeds = sum(2 * len(items) for items in search.SEEDS.values())
    rounds = sum(1 + 2 * (count - 1) + 2 * (count - 1) for count in search.SEEDS)
    assert len(search.STARTS) + seeds + len(search.STEPS) * rounds <= search.MAX_CANDIDATES


# the sizes file that make wrote

@pytest.fixture(scope="module")
def sized():
    if not SIZES.is_file():
        pytest.fail(f"{SIZES} does not exist; make writes it before the tests")
    return json.loads(SIZES.read_text())


def test_formula_width_is_optimistic(sized):
    formula_width = sized["formula"]["wn_last_um"]
    searched = sized["search"]["stages"][-1]
    assert formula_width < searched["nf_n"] * searched["wn_um"]
    assert sized["formula"]["t_fall_ps"] > 200.0


def test_sizing_file_schema(sized):
    assert list(sized) == ["generator", "l_um", "finger_max_um", "stages", "inverting", "source", "calibration",
                           "optimum", "formula", "search", "confirmed"]
    assert sized["stages"] == sized["search"]["stages"]
    assert sized["inverting"] is (len(sized["stages"]) % 2 == 1)
    assert len(sized["stages"]) == sized["search"]["stage_count"] in search.SEEDS
    for item in sized["stages"]:
        assert list(item) == ["nf_n", "wn_um", "nf_p", "wp_um"]
        check_mos("nfet_g5v0d10v5", item["wn_um"], sized["l_um"], item["nf_n"], sized["finger_max_um"])
        check_mos("pfet_g5v0d10v5", item["wp_um"], sized["l_um"], item["nf_p"], sized["finger_max_um"])


def test_searched_chain_holds_limits(sized):
    found = sized["search"]
    assert search.violations(found) == []
    assert found["candidates"] <= search.MAX_CANDIDATES
    chosen = next(record for record in found["wells"] if record["label"] == found["label"])
    assert chosen["holds"] and chosen["well_share_worst"] <= search.WELL_MAX_SHARE


# Listed miss (misses:sizing-energy in signoff/pending): no chain that holds the edges, the eye,
# the pulse, the input and the n-well bound draws under 3.0 pJ at 3.63 V in the model, at ff, -40 C
# with lrlc wiring and at ss, 100 C with hrhc wiring.
@pytest.mark.xfail(strict=True, reason="listed miss misses:sizing-energy")
def test_searched_energy_within_the_specification(sized):
    # the specification's 3.0 pJ per PRBS bit at 3.63 V
    assert 2.0 < sized["search"]["energy_pj_bit"] < 3.0


# wiring of each bench, with corner constants that differ from the nominal ones so that a swap shows
CORNER_WIRING = {
    "nominal": parasitics.LAYOUT,
    "hrhc": dataclasses.replace(parasitics.LAYOUT, link_ff=2 * parasitics.LAYOUT.link_ff, gate_n_ff=1.0),
    "lrlc": dataclasses.replace(parasitics.LAYOUT, link_ff=0.5 * parasitics.LAYOUT.link_ff),
}


def test_each_bench_runs_with_its_own_wiring(tmp_path, monkeypatch):
    calibration = {"cd_n_ff_um": 0.4, "cd_p_ff_um": 0.4, "cg_n_ff_um": 1.8, "cg_p_ff_um": 1.5}
    chain = stages(Shape(30.0, (3.0, 2.5, 2.0), (2.0, 2.0, 2.0, 2.5)), finger_max=5.0)
    calls = {}

    def fake_prbs(chains, folder, corner, temp, vdd, extra=None, probes=False, wiring=None):
        calls[Path(folder).name] = (corner, temp, vdd, extra, wiring)
        energy = {"energy_ff": 3.0, "energy_ss": 3.4}.get(Path(folder).name, 9.9)
        return [{"energy_pj_bit": energy, "c_in_ff": 15.0, "eye_pct": 97.0, "well_share": [0.001]} for _ in chains]

    def fake_edges(chains, folder, wiring=None):
        calls["edges"] = wiring
        return []

    monkeypatch.setattr(search, "WIRING", CORNER_WIRING)
    monkeypatch.setattr(search.benches, "run_prbs", fake_prbs)
    monkeypatch.setattr(search.benches, "run_edges", fake_edges)
    runner = search.Runner(calibration)
    figures = runner.prbs([chain], tmp_path)
    runner.edges([chain], tmp_path / "edges")
    runner.wells([chain], tmp_path)

    assert figures == [{"energy_ff_lrlc_pj_bit": 3.0, "energy_ss_hrhc_pj_bit": 3.4, "c_in_ff": 15.0, "eye_pct": 97.0}]
    assert calls["edges"] is CORNER_WIRING["hrhc"]
    assert calls["energy_ff"] == ("ff", -40, 3.63, None, CORNER_WIRING["lrlc"])
    assert calls["energy_ss"] == ("ss", 100, 3.63, None, CORNER_WIRING["hrhc"])
    assert all(calls[f"well_{corner}"][4] is CORNER_WIRING["nominal"] for corner, _ in search.WELL_CORNERS)

    # the eye's inner nets are 5 % heavier than with the hrhc wiring, not the nominal
    corner, temp, vdd, extra, wiring = calls["eye"]
    assert (corner, temp, vdd, wiring) == ("ss", 100, 2.97, CORNER_WIRING["hrhc"])
    heavier = inner_ff(chain, calibration, CORNER_WIRING["hrhc"])
    assert extra == [pytest.approx([0.05 * value for value in heavier])]
    assert len(extra[0]) == 3
    assert all(value > 0.05 * nominal * 1.001
               for value, nominal in zip(extra[0], inner_ff(chain, calibration, CORNER_WIRING["nominal"])))


# the parent of the next round

def parent_record(label, **figures):
    """A chain of four stages as the search keeps it, with figures over HOLDING's."""
    shape = Shape(36.0, (2.8, 2.6, 2.1), (2.7, 2.0, 1.8, 2.4))
    chain = stages(shape)
    return dict(HOLDING, label=label, shape=shape.as_dict(), stages=[item.as_dict() for item in chain],
                wn_last_total=chain[-1].wn_total, wp_last_total=chain[-1].wp_total, **figures)


OVER_WITHOUT_PRBS = dict(t_fall_ps=search.T_OUT_MAX_PS + 0.5, energy_pj_bit=None, energy_ff_lrlc_pj_bit=None,
                         energy_ss_hrhc_pj_bit=None, c_in_ff=None, eye_pct=None)


def test_shortfall_counts_missing_prbs_figures_as_whole_limits():
    assert search.shortfall(dict(HOLDING, **OVER_WITHOUT_PRBS)) == pytest.approx(0.5 / 194 + 2 * search.PRBS_MISS)
    assert search.shortfall(dict(HOLDING, eye_pct=93.0)) == pytest.approx(0.02)
    assert search.shortfall(dict(HOLDING, eye_pct=math.nan)) == pytest.approx(2 * search.PRBS_MISS)
    assert search.shortfall(dict(HOLDING, energy_ss_hrhc_pj_bit=math.inf)) == pytest.approx(2 * search.PRBS_MISS)
    assert search.shortfall(dict(HOLDING, t_rise_ps=math.nan)) == math.inf


@pytest.mark.parametrize("order", [0, 1])
def test_parent_is_the_chain_that_ran_prbs_over_one_just_past_an_edge(tmp_path, order):
    over = parent_record("over", **OVER_WITHOUT_PRBS)
    short = parent_record("short", eye_pct=search.EYE_MIN_PCT - 2)
    pair = [over, short] if order == 0 else [short, over]
    assert search.nearest(pair)["label"] == "short"

    finder = search.Search({}, tmp_path, runner=ModelRunner())
    finder.candidates = pair
    finder.slopes = {4: (3000.0, 9000.0)}
    label, shape = finder.next_round(2)[0]
    assert label == "n4_r2" and shape == search.project(short, finder.slopes[4])
    assert shape != search.project(over, finder.slopes[4])


@pytest.mark.parametrize("order", [0, 1])
def test_parent_of_two_that_ran_prbs_is_the_smaller_relative_miss(order):
    # C_in 5 % over its limit against an eye 3 points under its own
    heavy = dict(HOLDING, label="heavy", c_in_ff=search.C_IN_MAX_FF * 1.05)
    narrow = dict(HOLDING, label="narrow", eye_pct=search.EYE_MIN_PCT - 3)
    pair = [heavy, narrow] if order == 0 else [narrow, heavy]
    assert search.nearest(pair)["label"] == "narrow"
    assert search.shortfall(heavy) == pytest.approx(0.05) and search.shortfall(narrow) == pytest.approx(0.03)


@pytest.mark.parametrize("order", [0, 1])
def test_nearest_takes_the_smaller_miss_in_both_orders(order):
    # both break the pulse width, one by 10 ps and one by 50 ps
    small = dict(HOLDING, label="small", pulse_low_width_ps=390.0)
    large = dict(HOLDING, label="large", pulse_low_width_ps=350.0)
    pair = [small, large] if order == 0 else [large, small]
    assert search.nearest(pair)["label"] == "small"
    assert search.shortfall(small) == pytest.approx(10 / 400)
    assert search.shortfall(HOLDING) == 0
