"""Tests of the logical-effort optimum, the slew-limited bit rate, the analytic energy and the sizing report."""

import json
import math

import pytest

from shunt_tiles.driver.sizing import effort, parasitics, report
from shunt_tiles.driver.sizing.chain import Stage

WIRING = parasitics.Wiring(
    gate_n_ff=1.0, gate_p_ff=0.5, output_n_ff=0.5, output_p_ff=0.25, link_ff=2.0,
    coupling_n_ff=0.4, coupling_p_ff=0.2, coupling_link_ff=0.2,
    source_n_ohm=3.0, source_p_ohm=4.0, drain_n_ohm=1.0, drain_p_ohm=2.0, gate_finger_ohm=100.0, gate_ohm=10.0,
)


# optimum stage effort

@pytest.mark.parametrize("p, rho", [(1.0, 3.59), (0.5, 3.18), (2.0, 4.32)])
def test_optimum_effort_against_hand_calculation(p, rho):
    # p = 1: 3.59 (1 - ln 3.59) = -1.00; p = 0.5: 3.18 (1 - 1.157) = -0.50; p = 2: 4.32 (1 - 1.463) = -2.00
    found = effort.optimum_effort(p)
    assert found == pytest.approx(rho, abs=0.005)
    assert p + found * (1 - math.log(found)) == pytest.approx(0, abs=1e-9)


def test_no_parasitic_delay_gives_e():
    assert effort.optimum_effort(0) == pytest.approx(math.e)


@pytest.mark.parametrize("p", [-0.01, float("nan"), float("inf"), None, True, "1"])
def test_bad_parasitic_delay_fails(p):
    with pytest.raises(ValueError, match="parasitic delay"):
        effort.optimum_effort(p)


# stage count

@pytest.mark.parametrize("path_effort, ideal, count", [
    (100.0, 3.603, 4),    # ln 100 / ln 3.59 = 4.605 / 1.278
    (20.0, 2.344, 2),     # 2.996 / 1.278
    (1000.0, 5.405, 6),   # 6.908 / 1.278
    (1.5, 0.317, 2),      # never fewer than two
])
def test_stage_count_against_hand_calculation(path_effort, ideal, count):
    found_ideal, found_count = effort.stage_count(path_effort, 3.59)
    assert found_ideal == pytest.approx(ideal, abs=0.002)
    assert found_count == count


def test_stage_count_halfway_takes_the_larger():
    assert effort.stage_count(3.0 ** 5, 3.0) == (pytest.approx(5.0), 6)
    assert effort.stage_count(3.0 ** 4.99, 3.0)[1] == 4
    assert effort.stage_count(3.0 ** 5.01, 3.0)[1] == 6


@pytest.mark.parametrize("path_effort, rho", [(1.0, 3.59), (0.5, 3.59), (100.0, 1.0), (float("nan"), 3.59)])
def test_stage_count_refuses_bad_efforts(path_effort, rho):
    with pytest.raises(ValueError):
        effort.stage_count(path_effort, rho)


def test_optimum_chain_against_hand_calculation():
    # F = 640 / 10 = 64, ln 64 / ln 3.591 = 3.25, so 4 stages of 64^(1/4) = 2.828
    # gates 10, 28.28, 80, 226.3 fF; Wn = C / (1.5 fF/um * (1 + 2)); delay 4 (2.828 + 1) 20 ps
    calibration = {"tau_ps": 20.0, "p": 1.0, "gamma": 2.0, "cin_ff_um": 1.5}
    chain = effort.optimum(calibration, 10.0, load_ff=640.0)
    assert chain["path_effort"] == 64.0
    assert chain["stages_ideal"] == pytest.approx(3.25, abs=0.01)
    assert chain["stage_count"] == 4
    assert chain["effort"] == pytest.approx(2.828, abs=0.001)
    assert chain["c_in_ff"] == pytest.approx([10.0, 28.28, 80.0, 226.27], abs=0.01)
    assert chain["wn_um"] == pytest.approx([2.222, 6.285, 17.778, 50.282], abs=0.002)
    assert chain["delay_ps"] == pytest.approx(306.3, abs=0.1)
    shape = chain["shape"]
    assert (shape.stage_count, shape.gammas) == (4, (2.0,) * 4)
    assert shape.wn_last_um == pytest.approx(50.28, abs=0.01)
    assert shape.efforts == pytest.approx((2.828,) * 3, abs=0.001)


# slew-limited bit rate

def test_max_bit_rate_against_the_thesis_table():
    # the thesis's 0.18 um column: 0.38 mA/um, 0.9 fF/um, gamma 2.5 at 1.8 V gives 33 Gb/s
    calibration = {"vdd": 1.8, "jn_ua_um": 380.0, "cd_n_ff_um": 0.9, "cd_p_ff_um": 0.9}
    assert effort.max_bit_rate_gbps(calibration, 2.5) == pytest.approx(33.5, abs=0.1)


def test_max_bit_rate_falls_with_gamma():
    calibration = {"vdd": 3.3, "jn_ua_um": 300.0, "cd_n_ff_um": 0.4, "cd_p_ff_um": 0.5}
    assert effort.max_bit_rate_gbps(calibration, 3.0) < effort.max_bit_rate_gbps(calibration, 2.0)


# analytic energy

def test_analytic_energy_against_hand_calculation():
    # gates 1.5 (3 + 12) = 22.5 fF; drains 0.4 * 1 + 0.5 * 2 + 0.4 * 4 + 0.5 * 8 = 7.0 fF
    # nets: in 2 + 1 + 0.5, middle 2 + 0.5 + 0.25 + 2 + 1, out 2 + 1 + 0.5 = 12.75 fF
    # couplings 2 (0.8 + 1.4) = 4.4 fF; (300 + 17.15 + 7.0 + 22.5) fF * 3.3^2 / 4 = 0.9438 pJ
    chain = [Stage(1, 1.0, 1, 2.0), Stage(2, 2.0, 2, 4.0)]
    calibration = {"cin_ff_um": 1.5, "cd_n_ff_um": 0.4, "cd_p_ff_um": 0.5}
    found = effort.analytic_energy_pj(chain, calibration, 3.3, wiring=WIRING)
    assert found["gate_ff"] == 22.5 and found["drain_ff"] == 7.0 and found["wire_ff"] == 17.15
    assert found["energy_pj_bit"] == pytest.approx(0.9438, abs=1e-4)


# sizing report

def sizes_file():
    stage = {"nf_n": 2, "wn_um": 1.0, "nf_p": 1, "wp_um": 2.5}
    figures = {
        "t_rise_ps": 190.0, "t_fall_ps": 185.0, "t_inner_ps": 250.0, "c_in_ff": 12.0, "energy_pj_bit": 3.2,
        "energy_ff_lrlc_pj_bit": 3.125, "energy_ss_hrhc_pj_bit": 3.2, "eye_pct": 98.7, "pulse_high_peak_pct": 101.0, "pulse_low_trough_pct": -1.0, "pulse_high_width_ps": 470.0,
        "pulse_low_width_ps": 480.0, "analytic": {"energy_pj_bit": 2.9}, "round": 1, "label": "formula",
        "stages": [stage, stage],
    }
    corner = {"corner": "tt", "temp_c": 27, "vdd": 3.3, "gamma": 2.4, "tau_ps": 21.5, "p": 1.6, "residual_ps": 0.4,
              "cin_ff_um": 1.7, "cd_n_ff_um": 0.45, "cd_p_ff_um": 0.41, "jn_ua_um": 320.0}
    wells = {"tt": {"well_share": 0.00123}, "ff": {"well_share": 0.0042}}
    return {
        "stages": [stage, stage],
        "source": "abc1234",
        "calibration": {"fanout": {"tt": corner, "ss": dict(corner, corner="ss", temp_c=100, vdd=2.97)}},
        "optimum": dict(figures, rho=3.9, c_in_first_ff=18.0, path_effort=17.8, stages_ideal=2.1, stage_count=2,
                        effort=4.2, delay_ps=230.0, t_rise_ps=401.5, label="optimum", eye_pct=None),
        "formula": dict(figures, c_load_ff=320.0, t_f_ps=200.0, corner="ss", temp_c=100, vdd=2.97, wn_last_um=21.7,
                        effort=3.1, stages_ideal=3.2, stages_off_optimum=0.8, max_bit_rate_gbps=11.2, t_fall_ps=277.7),
        "search": dict(figures, stage_count=6, candidates=52, runs=7, round=3, t_rise_ps=192.9, label="n6_r3_g2+",
                       energy_tt_pj_bit=3.15,
                       limits={"t_out_max_ps": 194.0, "c_in_max_ff": 18.0, "eye_min_pct": 95.0, "inner_margin": 0.1,
                               "well_max_share": 0.01},
                       benches={"edges": "ss, 100 C, 2.97 V, hrhc wiring", "energy_ff": "ff, -40 C, 3.63 V, lrlc wiring",
                                "energy_ss": "ss, 100 C, 3.63 V, hrhc wiring", "prbs": "PRBS7 at 2 Gb/s",
                                "eye": "ss, 100 C, 2.97 V, hrhc wiring, every inner net 10 % heavier"},
                       wells=[{"label": "n6_r3_g2+", "corners": wells, "holds": True}],
                       best_by_stage_count=[dict(figures, stage_count=4, t_rise_ps=198.7, round=2, label="n4_r2",
                                                 holds_limits=True, violations=[]),
                                            dict(figures, stage_count=6, round=3, label="n6_r3_g2+",
                                                 holds_limits=True, violations=[])]),
    }


def test_report_holds_every_step():
    text = report.render(sizes_file())
    assert text.startswith("..\n   Generated by `python -m shunt_tiles.driver.sizing.report")
    for label in ("2. optimum", "3. bit-rate first", "4. searched, best of 4 stages", "4. searched, chosen (6 stages)"):
        assert label in text
    for figure in ("401.5 / 185.0", "190.0 / 277.7", "198.7 / 185.0", "192.9 / 185.0", "3.200", "2.900",
                   "21.50", "1.600", "11.2 Gb/s", "abc1234", "round 3, ``n6_r3_g2+``", "2 x 1.000 / 2 x 1.000",
                   "1 x 2.500", "98.7", "3.150 pJ", "0.123", "0.420"):
        assert figure in text, figure


def test_report_columns_in_order():
    text = report.render(sizes_file())
    places = [text.index(label) for label in ("2. optimum", "3. bit-rate first", "best of 4 stages", "chosen (6")]
    assert places == sorted(places)


@pytest.mark.parametrize("path", [("source",), ("optimum",), ("calibration", "fanout"), ("formula", "max_bit_rate_gbps")])
def test_report_without_a_figure_fails(path):
    sizes = sizes_file()
    record = sizes
    for key in path[:-1]:
        record = record[key]
    del record[path[-1]]
    with pytest.raises((report.ReportError, KeyError)):
        report.render(sizes)


def test_report_with_a_garbled_figure_fails():
    sizes = sizes_file()
    sizes["search"]["energy_pj_bit"] = "3.2 pJ"
    with pytest.raises(report.ReportError, match="not a number"):
        report.render(sizes)


def test_report_command_fails_on_missing_or_garbled_file(tmp_path, capsys):
    assert report.main([str(tmp_path / "none.json"), str(tmp_path / "out.rst")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"stages\": [")
    assert report.main([str(garbled), str(tmp_path / "out.rst")]) == 1
    assert not (tmp_path / "out.rst").exists()
    assert "report failed" in capsys.readouterr().err


def test_report_command_writes_the_page(tmp_path):
    sizes = tmp_path / "sizing.json"
    sizes.write_text(json.dumps(sizes_file()))
    assert report.main([str(sizes), str(tmp_path / "sizing.rst")]) == 0
    assert "Driver sizing" in (tmp_path / "sizing.rst").read_text()


def test_report_marks_a_figure_that_was_not_run():
    text = report.render(sizes_file())
    row = text.split("   * - PRBS7 eye, inner nets 10 % heavier (%)\n", 1)[1].splitlines()
    assert [line.strip() for line in row[:2]] == ["- -", "- 98.7"]


def test_report_names_a_stage_count_without_a_holding_chain():
    sizes = sizes_file()
    assert "No chain of" not in report.render(sizes)
    sizes["search"]["best_by_stage_count"][0].update(holds_limits=False, violations=["t_fall", "eye"])
    text = report.render(sizes)
    assert "4. searched, nearest miss of 4 stages" in text
    assert "No chain of 4 stages held every limit. Its nearest miss breaks t_fall, eye." in text


def test_report_prints_both_energies_and_a_five_stage_column():
    sizes = sizes_file()
    sizes["search"]["best_by_stage_count"].insert(1, dict(sizes["search"]["best_by_stage_count"][0], stage_count=5,
                                                          label="n5_r4", energy_ss_hrhc_pj_bit=3.875))
    text = report.render(sizes)
    assert "4. searched, best of 5 stages" in text
    for label, cells in (("simulated PRBS7 energy at ff, lrlc wiring (pJ per bit)", ["3.125"] * 5),
                         ("simulated PRBS7 energy at ss, hrhc wiring (pJ per bit)", ["3.200", "3.200", "3.200", "3.875",
                                                                                     "3.200"])):
        row = text.split(f"   * - {label}\n", 1)[1].splitlines()[:5]
        assert [line.strip() for line in row] == [f"- {cell}" for cell in cells], label
    assert "ss, 100 C, 3.63 V, hrhc wiring" in text and "ff, -40 C, 3.63 V, lrlc wiring" in text
