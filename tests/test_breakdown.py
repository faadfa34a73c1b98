"""Tests of the energy breakdown of a model chain."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from shunt_tiles import spice
from shunt_tiles.driver.sizing import benches, breakdown, parasitics
from shunt_tiles.driver.sizing.chain import Stage, chain_lines

CHAIN = [Stage(1, 1.0, 1, 2.5), Stage(1, 3.0, 2, 3.5), Stage(2, 4.0, 4, 4.5), Stage(6, 4.0, 10, 4.8)]
CORNER, TEMP, VDD = "ff", -40, 3.63

WIRING = parasitics.Wiring(
    gate_n_ff=1.0, gate_p_ff=0.5, output_n_ff=0.5, output_p_ff=0.25, link_ff=2.0,
    coupling_n_ff=0.4, coupling_p_ff=0.2, coupling_link_ff=0.2,
    source_n_ohm=3.0, source_p_ohm=4.0, drain_n_ohm=1.0, drain_p_ohm=2.0, gate_finger_ohm=100.0, gate_ohm=10.0,
)
CALIBRATION = {"cg_n_ff_um": 2.0, "cg_p_ff_um": 1.5, "cd_n_ff_um": 0.4, "cd_p_ff_um": 0.5}


# the chain's ammeters

def test_ammeters_sit_at_the_net_end_of_each_element():
    lines, _ = chain_lines("t", CHAIN[:2], "in", "out", "vdd", wiring=WIRING, ammeters=True)
    text = "\n".join(lines)
    assert "vt_s1 vdd t_vs1 0" in text and "vt_b2 vdd t_vb2 0" in text
    assert "vt_g2p_a t_n1 t_g2p_a 0\nRt_g2p t_g2p_a t_g2p " in text
    assert "vt_mn1_d_a t_n1 t_mn1_d_a 0\nRt_mn1_d t_mn1_d_a t_mn1_d " in text
    assert "vt_k2_a t_n1 t_k2_a 0\nCt_k2 t_k2_a out " in text
    assert "vt_w1_a t_n1 t_w1_a 0\nCt_w1 t_w1_a 0 " in text
    assert lines[-2:] == ["vt_load_a out t_load_a 0", "Ct_load t_load_a 0 300f"]


def test_no_ammeters_unless_asked():
    lines, _ = chain_lines("t", CHAIN[:2], "in", "out", "vdd", wiring=WIRING)
    assert not any(line.startswith("v") for line in lines)


# one real run, and the plain prbs bench on the same chain, about 10 s

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("breakdown")
    with ThreadPoolExecutor(max_workers=2) as pool:
        split = pool.submit(breakdown.run, CHAIN, folder / "split", CORNER, TEMP, VDD)
        plain = pool.submit(benches.run_prbs, [CHAIN], folder / "plain", CORNER, TEMP, VDD)
        return split.result(), plain.result()[0], folder / "split" / breakdown.WAVE


def test_parts_add_up_to_the_simulated_energy(simulated):
    parts, plain, _ = simulated
    counted = sum(parts[name] for name in breakdown.PARTS)
    assert counted == pytest.approx(parts["supply"], rel=1e-3)
    assert counted + parts["input"] == pytest.approx(plain["energy_pj_bit"], rel=0.02)
    assert parts["total"] == pytest.approx(plain["energy_pj_bit"], rel=0.02)


def test_each_part_has_its_sign(simulated):
    parts, _, _ = simulated
    for name in breakdown.PARTS:
        if name == "miller":
            assert parts[name] < 0
        else:
            assert parts[name] > 0, name
    assert parts["input"] > 0
    assert 0 < parts["well"] < parts["supply"]


def test_load_part_against_hand_calculation(simulated):
    # 300 fF * 3.63^2 V^2 * 32 / 127 = 0.996 pJ
    parts, _, _ = simulated
    assert parts["load"] == pytest.approx(300e-3 * VDD ** 2 * 32 / 127, rel=0.01)


# missing, garbled and short waves

def columns_of(simulated):
    return {name: values.copy() for name, values in benches.read_columns(simulated[2]).items()}


def test_missing_wave_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="does not exist"):
        breakdown.from_wave(tmp_path / breakdown.WAVE, len(CHAIN), VDD)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1] + [lines[1].replace(lines[1].split()[3], "nan(", 1)] + lines[2:], "does not parse"),
    (lambda lines: lines[:2] + [" ".join(lines[2].split()[:-1])] + lines[3:], "does not parse"),
    (lambda lines: lines[:1], "too few"),
    (lambda lines: [lines[0].replace("i(vc0_w2_a)", "i(vc0_w9_a)")] + lines[1:], "no column i\\(vc0_w2_a\\)"),
    (lambda lines: lines[:1000], "short of the window"),
], ids=["text_value", "short_row", "header_only", "renamed_column", "cut_short"])
def test_garbled_wave_fails(simulated, tmp_path, change, message):
    lines = simulated[2].read_text().splitlines()
    path = tmp_path / breakdown.WAVE
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(spice.SpiceError, match=message):
        breakdown.from_wave(path, len(CHAIN), VDD)


def test_time_that_does_not_rise_fails(simulated):
    columns = columns_of(simulated)
    columns["time"][500] = columns["time"][499]
    with pytest.raises(breakdown.BreakdownError, match="time does not rise"):
        breakdown.parts(columns, len(CHAIN), VDD)


def test_input_without_the_prbs7_period_fails(simulated):
    columns = columns_of(simulated)
    columns["v(src_c0)"] = VDD - columns["v(src_c0)"]
    with pytest.raises(breakdown.BreakdownError, match="PRBS7"):
        breakdown.parts(columns, len(CHAIN), VDD)


@pytest.mark.parametrize("error, holds", [(0.8e-3, True), (1.2e-3, False)])
def test_supply_just_inside_and_past_the_closure(simulated, error, holds):
    columns = columns_of(simulated)
    columns["i(vdd_c0)"] *= 1 + error
    if holds:
        breakdown.parts(columns, len(CHAIN), VDD)
    else:
        with pytest.raises(breakdown.BreakdownError, match="ammeters carry"):
            breakdown.parts(columns, len(CHAIN), VDD)


def test_element_that_no_part_counts_fails(simulated):
    columns = columns_of(simulated)
    columns["i(vc0_w2_a)"][:] = 0.0
    with pytest.raises(breakdown.BreakdownError, match="the parts hold"):
        breakdown.parts(columns, len(CHAIN), VDD)


# rise state and integration

def test_rise_holds_between_its_thresholds():
    # thresholds 2.97 V and 0.33 V at 3.3 V
    voltage = np.array([3.3, 3.0, 2.9, 1.0, 0.2, 0.32, 0.34, 2.0, 3.2, 2.96, 3.0])
    expected = [0, 0, 1, 1, 1, 1, 0, 0, 0, 1, 1]
    assert breakdown.rising(voltage, 3.3).astype(int).tolist() == expected


@pytest.mark.parametrize("first, state", [(0.1, 1), (3.2, 0)])
def test_rise_starts_from_the_first_level(first, state):
    assert breakdown.rising(np.array([first, first]), 3.3).astype(int).tolist() == [state, state]


def test_window_integral_with_interpolated_ends():
    time = np.array([0.0, 10.0, 20.0, 30.0])
    window = breakdown.Window(time, 5.0, 25.0)
    assert window.integral(window.values(np.ones(4))) == pytest.approx(20.0)
    assert window.integral(window.values(time)) == pytest.approx((25.0 ** 2 - 5.0 ** 2) / 2)
    assert window.state(np.array([True, False, True, False])).tolist() == [True, False, True, True]


# the sum of C VDD^2 over the nets

def test_net_capacitances_against_hand_calculation():
    # input: wiring 2 + 1 + 0.5, stage 1 gates 2 * 1 + 1.5 * 2.5, coupling 2 * (0.2 + 0.4 + 0.2)
    # inner: wiring 2 + 0.5 + 0.25 + 1 + 1, drains 0.4 + 0.5 * 2.5, gates 2 * 3 + 1.5 * 7, couplings 2 * (0.8 + 1.0)
    # output: wiring 2 + 0.5 + 0.5, drains 0.4 * 3 + 0.5 * 7, load 300, coupling 2 * 1.0
    chain = [Stage(1, 1.0, 1, 2.5), Stage(1, 3.0, 2, 3.5)]
    nets = breakdown.net_capacitances_ff(chain, CALIBRATION, WIRING)
    assert nets == pytest.approx([3.5 + 5.75 + 1.6, 4.75 + 1.65 + 16.5 + 3.6, 3.0 + 4.7 + 300 + 2.0])
    energy = breakdown.capacitance_energy(chain, CALIBRATION, 3.3, WIRING)
    assert energy == pytest.approx(sum(nets) * 1e-3 * 3.3 ** 2 * 32 / 127)


@pytest.mark.parametrize("key, value", [("cg_p_ff_um", None), ("cd_n_ff_um", 0.0), ("cg_n_ff_um", "1.8"),
                                        ("cd_p_ff_um", float("nan")), ("cg_n_ff_um", float("inf"))])
def test_calibration_without_a_figure_fails(key, value):
    calibration = dict(CALIBRATION, **{key: value})
    with pytest.raises(breakdown.BreakdownError, match=key):
        breakdown.capacitance_energy(CHAIN, calibration, VDD, WIRING)


# the command line's stages

def test_stages_from_the_command_line():
    chain = breakdown.chain_from([["1", "1.15", "1", "3.245"], ["24", "1.38", "24", "3.895"]])
    assert chain == [Stage(1, 1.15, 1, 3.245), Stage(24, 1.38, 24, 3.895)]


@pytest.mark.parametrize("stages, message", [
    ([["1", "1.0", "1", "2.5"]], "two or more"),
    ([["1", "1.0", "1", "2.5"], ["2", "wide", "2", "3.0"]], "stage 2"),
    ([["1", "1.0", "1", "2.5"], ["2", "1.0", "2", "5.005"]], "stage 2"),
    ([["1", "1.0", "1", "2.5"], ["0", "1.0", "2", "3.0"]], "stage 2"),
])
def test_bad_stages_fail(stages, message):
    with pytest.raises(breakdown.BreakdownError, match=message):
        breakdown.chain_from(stages)


def test_finger_at_the_set_maximum_holds():
    breakdown.chain_from([["1", "1.0", "1", "2.5"], ["2", "1.0", "2", "5.0"]])


def test_command_with_a_bad_stage_fails(tmp_path, capsys):
    code = breakdown.main(["--corner", "tt", "--temp", "27", "--vdd", "3.63", "--folder", str(tmp_path),
                           "--stage", "1", "1.0", "1", "2.5"])
    assert code == 1 and "two or more" in capsys.readouterr().err


def test_command_refuses_a_wiring_style_the_model_has_no_constants_for(tmp_path):
    with pytest.raises(SystemExit):
        breakdown.main(["--corner", "tt", "--temp", "27", "--vdd", "3.63", "--folder", str(tmp_path),
                        "--stage", "1", "1.0", "1", "2.5", "--stage", "2", "1.0", "2", "5.0", "--wiring", "nokit"])


def test_wiring_style_reaches_the_model(monkeypatch, tmp_path):
    taken = {}

    def fake_run(chain, folder, corner, temp, vdd, wiring):
        taken["run"] = wiring
        return {"total": 1.0}

    def fake_energy(chain, calibration, vdd, wiring):
        taken["capacitance"] = wiring
        return 1.0

    monkeypatch.setattr(breakdown, "run", fake_run)
    monkeypatch.setattr(breakdown, "capacitance_energy", fake_energy)
    monkeypatch.setattr(breakdown.calibrate, "calibrate", lambda *args: {})
    assert breakdown.main(["--corner", "ss", "--temp", "100", "--vdd", "3.63", "--folder", str(tmp_path),
                           "--stage", "1", "1.0", "1", "2.5", "--stage", "2", "1.0", "2", "5.0",
                           "--wiring", "hrhc"]) == 0
    assert taken == {"run": breakdown.search.WIRING["hrhc"], "capacitance": breakdown.search.WIRING["hrhc"]}
