"""The search's edge and PRBS benches on an inverting model chain beside the six-stage chain it was made from."""

from pathlib import Path

import pytest

from shunt_tiles import sizes
from shunt_tiles.driver.sizing import benches
from shunt_tiles.driver.sizing.chain import Stage

ROOT = Path(__file__).resolve().parents[1]
# the five-stage case is this chain of attempt 2 with its second and third stages merged
SIX = [Stage(*stage) for stage in sizes.load(ROOT / "tests" / "cases" / "sizing_wiring_driver.json").stages]
FIVE = [Stage(*stage) for stage in sizes.load(ROOT / "tests" / "cases" / "driver_five_stages.json").stages]
BIT_PS = 500.0


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("benches")
    edges = benches.run_edges([SIX, FIVE], folder / "edges")
    energy = benches.run_prbs([SIX, FIVE], folder / "prbs", benches.ENERGY_CORNER, benches.ENERGY_TEMP_C,
                              benches.ENERGY_VDD)
    columns = benches.read_columns(folder / "prbs" / benches.PRBS_WAVE)
    print(f"\nedges, six then five stages: {edges}\nprbs: {energy}")
    return edges, energy, columns


def test_six_stage_case_follows_and_the_five_stage_case_inverts():
    assert (len(SIX), sizes.inverting(len(SIX))) == (6, False)
    assert (len(FIVE), sizes.inverting(len(FIVE))) == (5, True)


def test_five_stage_edges_and_pulses_near_the_six_stage_ones(runs):
    (six, five), _, _ = runs
    for name in ("t_rise_ps", "t_fall_ps", "t_inner_ps", "c_in_ff"):
        assert five[name] > 0
        assert five[name] == pytest.approx(six[name], rel=0.25), name

    # a pulse taken at the wrong input bit reads the output's long run around it, several bits wide
    for figures in (six, five):
        assert figures["pulse_high_peak_pct"] > 90 and figures["pulse_low_trough_pct"] < 10
        for name in ("pulse_high_width_ps", "pulse_low_width_ps"):
            assert 0.5 * BIT_PS < figures[name] < 1.5 * BIT_PS, name


def test_five_stage_eye_and_energy_near_the_six_stage_ones(runs):
    _, (six, five), _ = runs
    assert five["eye_pct"] > 90
    assert five["eye_pct"] == pytest.approx(six["eye_pct"], abs=5)
    assert five["energy_pj_bit"] > 0
    assert five["energy_pj_bit"] == pytest.approx(six["energy_pj_bit"], rel=0.2)
    assert five["c_in_ff"] == pytest.approx(six["c_in_ff"], rel=0.05)


def test_wrong_polarity_reads_a_closed_eye(runs):
    _, found, columns = runs
    swapped = benches.prbs_figures(columns, [len(FIVE), len(SIX)], benches.ENERGY_VDD)
    for right, wrong in zip(found, swapped):
        assert right["eye_pct"] > 90
        assert wrong["eye_pct"] < -90
        assert wrong["energy_pj_bit"] == pytest.approx(right["energy_pj_bit"])


def test_edge_bits_hold_a_lone_high_and_a_lone_low_bit():
    assert benches.EDGE_BITS[benches.HIGH_PULSE_BIT - 1:benches.HIGH_PULSE_BIT + 2] == [0, 1, 0]
    assert benches.EDGE_BITS[benches.LOW_PULSE_BIT - 1:benches.LOW_PULSE_BIT + 2] == [1, 0, 1]


@pytest.mark.parametrize("chain, high_bit, low_bit", [
    (SIX, benches.HIGH_PULSE_BIT, benches.LOW_PULSE_BIT),
    (FIVE, benches.LOW_PULSE_BIT, benches.HIGH_PULSE_BIT),
])
def test_pulse_windows_sit_on_the_output_s_lone_bits(chain, high_bit, low_bit):
    body, _ = benches.edge_body([chain])
    assert f".meas tran peak_c0 max v(out_c0) from={benches.ps(high_bit)} to={benches.ps(high_bit + 5)}" in body
    assert f".meas tran trough_c0 min v(out_c0) from={benches.ps(low_bit)} to={benches.ps(low_bit + 5)}" in body
