"""Tests of the logical-effort calibration."""

import math
import os

import pytest

from shunt_tiles import spice
from shunt_tiles.driver.sizing import fanout
from shunt_tiles.driver.sizing.fanout import CalibrationError

GAMMAS = (1.5, 2.0, 2.5, 3.0, 3.5, 4.0)


def good_result(delays=(60.0, 100.0, 140.0, 180.0, 220.0, 260.0)):
    return {
        "corner": "tt", "temp_c": 27, "vdd": 3.3, "gamma": 3.0, "tau_ps": 40.0, "p": 0.5, "residual_ps": 1.0,
        "cin_ff_um": 1.6, "cd_n_ff_um": 0.42, "cd_p_ff_um": 0.40, "jn_ua_um": 346.0,
        "delays": [{"h": h, "d_ps": d} for h, d in zip(fanout.FANOUTS, delays)],
    }


def measured_fanout():
    """Raw measures of a fanout run, in seconds and coulombs."""
    measured = {}
    for h in fanout.FANOUTS:
        measured[f"t_rise_h{h}"] = 40e-12 * (h + 0.6)
        measured[f"t_fall_h{h}"] = 40e-12 * (h + 0.8)
    measured.update(q_in=16 * 4.0 * 1.6e-15 * 3.3, q_dn=-16 * 0.42e-15 * 3.3, q_dp=16 * 3.0 * 0.40e-15 * 3.3)
    return measured


# fit

def test_fit_on_exact_points():
    fanouts = [1, 2, 3, 4, 5, 6]
    tau, p, worst = fanout.fit_delay(fanouts, [20 * (h + 1.5) for h in fanouts])
    assert tau == pytest.approx(20.0)
    assert p == pytest.approx(1.5)
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_fit_on_two_points():
    tau, p, _ = fanout.fit_delay([2, 5], [70.0, 130.0])
    assert (tau, p) == (pytest.approx(20.0), pytest.approx(1.5))


def test_fit_worst_residual_is_the_largest_in_either_order():
    fanouts = [1, 2, 3, 4]
    for delays in ([50.0, 70.0, 93.0, 110.0], [50.0, 73.0, 90.0, 110.0]):
        tau, p, worst = fanout.fit_delay(fanouts, delays)
        residuals = [abs(tau * (h + p) - d) for h, d in zip(fanouts, delays)]
        assert worst == pytest.approx(max(residuals)) and worst > min(residuals)


def test_fit_refuses_one_point():
    with pytest.raises(CalibrationError, match="at least 2 points"):
        fanout.fit_delay([4], [180.0])


@pytest.mark.parametrize("bad", [math.nan, math.inf])
def test_fit_refuses_a_value_that_is_not_finite(bad):
    with pytest.raises(CalibrationError, match="not a finite number"):
        fanout.fit_delay([1, 2, 3], [60.0, bad, 140.0])


@pytest.mark.parametrize("delays", [[140.0, 100.0, 60.0], [100.0, 100.0, 100.0]])
def test_fit_refuses_a_slope_that_is_not_positive(delays):
    with pytest.raises(CalibrationError, match="does not grow with fanout"):
        fanout.fit_delay([1, 2, 3], delays)


def test_fit_refuses_garbled_points():
    with pytest.raises(CalibrationError, match="3 fanouts against 2 delays"):
        fanout.fit_delay([1, 2, 3], [60.0, 100.0])
    with pytest.raises(CalibrationError, match="every point sits at fanout 4"):
        fanout.fit_delay([4, 4], [180.0, 182.0])
    with pytest.raises(CalibrationError, match="not a finite number"):
        fanout.fit_delay([1, 2], ["60", 100.0])


# gamma crossing

def test_gamma_crossing_with_rise_slower_first():
    assert fanout.gamma_crossing(GAMMAS, [40.0, 25.0, 10.0, -6.0, -15.0, -30.0]) == pytest.approx(2.5 + 0.5 * 10 / 16)


def test_gamma_crossing_with_fall_slower_first():
    assert fanout.gamma_crossing(GAMMAS, [-40.0, -25.0, -10.0, 6.0, 15.0, 30.0]) == pytest.approx(2.5 + 0.5 * 10 / 16)


def test_gamma_crossing_on_a_list_entry():
    assert fanout.gamma_crossing(GAMMAS, [30.0, 20.0, 0.0, -6.0, -15.0, -30.0]) == pytest.approx(2.5)
    assert fanout.gamma_crossing(GAMMAS, [30.0, 20.0, 10.0, 5.0, 2.0, 0.0]) == pytest.approx(4.0)


@pytest.mark.parametrize("differences", [[40.0, 25.0, 10.0, 6.0, 1.0, 0.5], [-40.0, -25.0, -10.0, -6.0, -1.0, -0.5]])
def test_gamma_crossing_without_a_sign_change_fails(differences):
    with pytest.raises(CalibrationError, match="keeps its sign over gamma 1.5 to 4.0"):
        fanout.gamma_crossing(GAMMAS, differences)


def test_gamma_crossing_twice_fails():
    with pytest.raises(CalibrationError, match="more than once"):
        fanout.gamma_crossing(GAMMAS, [40.0, -5.0, 10.0, 6.0, 1.0, 0.5])


def test_gamma_crossing_refuses_garbled_lists():
    with pytest.raises(CalibrationError, match="do not rise strictly"):
        fanout.gamma_crossing([1.5, 2.5, 2.0], [10.0, 0.0, -10.0])
    with pytest.raises(CalibrationError, match="not a finite number"):
        fanout.gamma_crossing([1.5, 2.0, 2.5], [10.0, math.nan, -10.0])
    with pytest.raises(CalibrationError, match="at least 2"):
        fanout.gamma_crossing([1.5], [10.0])
    with pytest.raises(CalibrationError, match="equal over gamma 2.0 to 2.5"):
        fanout.gamma_crossing([1.5, 2.0, 2.5], [10.0, 0.0, 0.0])


def test_gamma_figures_without_a_sign_change_fail():
    measured = {}
    for index in range(len(GAMMAS)):
        measured[f"t_rise_g{index}"] = 190e-12
        measured[f"t_fall_g{index}"] = 150e-12
    with pytest.raises(CalibrationError, match="keeps its sign"):
        fanout.gamma_figures(measured, GAMMAS)


# prediction and sense limits

def test_prediction_of_the_check_chain():
    assert fanout.check_fanouts() == [2, 5, 3]
    assert fanout.predicted_delay(40.0, 0.5, [2, 5, 3]) == pytest.approx(40.0 * (2 + 5 + 3 + 1.5))


@pytest.mark.parametrize("predicted", [90.1, 109.9])
def test_prediction_within_the_limit_passes(predicted):
    assert abs(fanout.check_prediction(100.0, predicted)) < fanout.CHECK_LIMIT


@pytest.mark.parametrize("predicted", [89.9, 110.1])
def test_prediction_past_the_limit_fails(predicted):
    with pytest.raises(CalibrationError, match="where 10 % is allowed"):
        fanout.check_prediction(100.0, predicted)


def test_prediction_of_a_delay_that_is_not_positive_fails():
    with pytest.raises(CalibrationError, match="not a positive number"):
        fanout.check_prediction(math.nan, 100.0)


def test_sensible_result_has_no_problems():
    assert fanout.problems(good_result()) == []


@pytest.mark.parametrize("key, value, words", [
    ("p", 0.29, "p 0.29 is outside"),
    ("p", 5.01, "p 5.01 is outside"),
    ("gamma", 1.49, "gamma 1.49 is outside"),
    ("gamma", 4.01, "gamma 4.01 is outside"),
    ("tau_ps", 0.0, "tau 0.0 ps is not positive"),
    ("cin_ff_um", -0.1, "cin_ff_um -0.1 is not positive"),
    ("jn_ua_um", 0.0, "jn_ua_um 0.0 is not positive"),
])
def test_result_just_past_a_limit_has_one_problem(key, value, words):
    result = good_result()
    result[key] = value
    found = fanout.problems(result)
    assert len(found) == 1 and found[0].startswith(words)


@pytest.mark.parametrize("delays", [(60.0, 100.0, 140.0, 180.0, 220.0, 260.0), (260.0, 220.0, 180.0, 140.0, 100.0, 60.0)])
def test_residual_is_held_to_the_smallest_delay(delays):
    result = good_result(delays)
    result["residual_ps"] = 2.99
    assert fanout.problems(result) == []
    result["residual_ps"] = 3.0
    assert fanout.problems(result) == ["the worst fit residual 3.0 ps is not under 5 % of the smallest delay 60.0 ps"]


# decks and figures

def test_unit_pmos_keeps_out_of_the_kit_band():
    assert fanout.pfet_fingers(3.0, 4) == (3.0, 4)
    assert fanout.pfet_fingers(3.01, 4) == (1.505, 8)
    assert fanout.pfet_fingers(3.33, 16) == (1.665, 32)
    assert fanout.pfet_fingers(3.5, 4) == (3.5, 4)
    assert fanout.unit_widths(2.2137) == (1.0, 2.215)


def test_chain_lines_use_the_multiplier_and_the_sense_source():
    lines, nets = fanout.chain_lines("f4", [1, 4, 16, 64, 256], 2.5, sense_stage=2)
    assert nets == ["in", "f4_n1", "f4_n2", "f4_n3", "f4_n4", "f4_n5"]
    assert "vf4_sense f4_n2 f4_g2 0" in lines
    assert lines[lines.index("vf4_sense f4_n2 f4_g2 0") + 1].startswith(
        "Xf4_s2n f4_n3 f4_g2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1.000 l=0.5 m=16 ")
    assert any(line.startswith("Xf4_s4p f4_n5 f4_n4 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2.500 l=0.5 m=256 ")
               for line in lines)
    with pytest.raises(CalibrationError, match="has 0 unit inverters"):
        fanout.chain_lines("f1", [1, 0], 2.5)


def test_decks_give_the_transient_a_maximum_step():
    for body in (fanout.gamma_body(3.3), fanout.fanout_body(3.3, 3.33), fanout.check_body(3.3, 3.33), fanout.current_body(3.3)):
        transients = [line.split() for line in body.splitlines() if line.startswith(".tran")]
        assert len(transients) == 1 and len(transients[0]) == 5 and transients[0][3] == "0"
    check = fanout.check_body(3.3, 2.5)
    assert ".meas tran t_rise_check trig v(c_n1) val=1.65 fall=1 targ v(c_n4) val=1.65 rise=1" in check
    assert "m=360" in check


def test_fanout_figures_from_measures():
    figures, delays = fanout.fanout_figures(measured_fanout(), 3.3, 3.0)
    assert figures["tau_ps"] == pytest.approx(40.0)
    assert figures["p"] == pytest.approx(0.7)
    assert figures["cin_ff_um"] == pytest.approx(1.6)
    assert figures["cd_n_ff_um"] == pytest.approx(0.42)
    assert figures["cd_p_ff_um"] == pytest.approx(0.40)
    assert [row["h"] for row in delays] == list(fanout.FANOUTS)


def test_figure_the_log_does_not_hold_fails():
    measured = measured_fanout()
    del measured["t_fall_h6"]
    with pytest.raises(spice.SpiceError, match="measure t_fall_h6 printed nothing"):
        fanout.fanout_figures(measured, 3.3, 3.0)
    measured = measured_fanout()
    measured["q_in"] = math.nan
    with pytest.raises(spice.SpiceError, match="measure q_in is nan"):
        fanout.fanout_figures(measured, 3.3, 3.0)


def test_calibration_without_ngspice_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    env = dict(os.environ, PATH=str(empty))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        fanout.calibrate(tmp_path / "run", "tt", 27, 3.3, env=env)


# the real calibration, about 30 s on two cores

@pytest.fixture(scope="module")
def calibrated(tmp_path_factory):
    return fanout.calibrate_corners(tmp_path_factory.mktemp("fanout"))


def test_calibration_figures_make_sense(calibrated):
    assert list(calibrated) == ["tt", "ss"]
    for corner, temp, vdd in fanout.CORNERS:
        result = calibrated[corner]
        assert (result["corner"], result["temp_c"], result["vdd"]) == (corner, temp, vdd)
        assert result["tau_ps"] > 0 and result["p"] > 0
        assert 0.3 < result["p"] < 5
        assert 1.5 <= result["gamma"] <= 4
        assert result["residual_ps"] < 0.05 * min(row["d_ps"] for row in result["delays"])
        assert [row["h"] for row in result["delays"]] == [1, 2, 3, 4, 5, 6]
        assert fanout.problems(result) == []


def test_slow_corner_is_slower(calibrated):
    assert calibrated["ss"]["tau_ps"] > calibrated["tt"]["tau_ps"]
    assert calibrated["ss"]["jn_ua_um"] < calibrated["tt"]["jn_ua_um"]


def test_three_stage_chain_follows_the_fit(calibrated, tmp_path):
    typical = calibrated["tt"]
    check = fanout.run_check(tmp_path / "check", typical)
    predicted = typical["tau_ps"] * (2 + 5 + 3 + 3 * typical["p"])
    assert check["predicted_ps"] == pytest.approx(predicted, abs=0.01)
    assert check["delay_ps"] == pytest.approx(predicted, rel=0.10)
