"""Tests of the prbs bench's post script on synthetic runs."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shunt_tiles.driver import eye
from shunt_tiles.driver.prbs import prbs7

VDD = 3.3
BIT = 500.0
RAMP = 50.0
LOAD = 300e-15
PATTERN = prbs7()
BITS = PATTERN[-4:] + PATTERN + [1, 0] * 6
END = len(BITS) * BIT
WINDOWS = {
    "bit_ps": 500,
    "prbs_from_ps": 2000,
    "prbs_to_ps": 65500,
    "periodic_from_ps": 67500,
    "periodic_to_ps": 71500,
    "max_latency_bits": 4,
}
PRBS_FROM = WINDOWS["prbs_from_ps"]
ISOLATED_ONES = [index for index in range(1, 126) if PATTERN[index - 1 : index + 2] == [0, 1, 0]]
ISOLATED_ZEROS = [index for index in range(1, 126) if PATTERN[index - 1 : index + 2] == [1, 0, 1]]
LINE = re.compile(r"^(\w+) = (\S+)$")
STAGE = {"nf_n": 1, "wn_um": 1.0, "nf_p": 1, "wp_um": 2.0}


# synthetic waves

def grid(*delays):
    """A non-uniform time grid in ps holding every ramp corner and every bit boundary, delayed or not."""
    boundaries = np.arange(len(BITS) + 1) * BIT
    corners = [boundaries + delay + offset for delay in (0.0, *delays) for offset in (0.0, RAMP / 2, RAMP)]
    time = np.unique(np.concatenate([np.arange(0.0, END, 7.0), *corners, [END]]))
    return time[time <= END]


def steps(time, levels, delay=0.0):
    """Levels per bit joined by smooth ramps whose slope is a triangle, so the trapezoid is exact on the grid."""
    levels = np.asarray(levels, dtype=float)
    fraction = np.clip((time[:, None] - np.arange(1, len(levels)) * BIT - delay) / RAMP, 0, 1)
    shape = np.where(fraction < 0.5, 2 * fraction**2, 1 - 2 * (1 - fraction) ** 2)
    slope = np.where(fraction < 0.5, 4 * fraction, 4 * (1 - fraction)) / RAMP
    jumps = np.diff(levels)
    return levels[0] + shape @ jumps, slope * jumps


def rc(time, levels, tau, delay=0.0):
    """A first-order RC driven by ideal steps, exact at every point."""
    levels = np.asarray(levels, dtype=float)
    decay = math.exp(-BIT / tau)
    starts = [levels[0]]
    for level in levels[:-1]:
        starts.append(level + (starts[-1] - level) * decay)
    shifted = np.maximum(time - delay, 0.0)
    index = np.minimum((shifted // BIT).astype(int), len(levels) - 1)
    return levels[index] + (np.array(starts)[index] - levels[index]) * np.exp(-(shifted - index * BIT) / tau)


def switch_run(delay=300.0, input_ff=0.0, inverting=False):
    """An ideal switch into 300 fF, drawing C dV/dt from the supply on rising edges only, and a cap on the input."""
    time = grid(delay)
    src, src_slopes = steps(time, np.array(BITS) * VDD)
    out, out_slopes = steps(time, (np.array(BITS) != inverting) * VDD, delay)
    supply = -LOAD * 1e12 * np.clip(out_slopes, 0, None).sum(axis=1)
    drawn = input_ff * 1e-15 * 1e12 * src_slopes.sum(axis=1)
    return {"time": time, "v(src)": src, "v(out)": out, "i(vdd)": supply, "i(vcin)": drawn}


def write_wave(folder, columns, order=("time", "v(src)", "v(out)", "i(vdd)", "i(vcin)")):
    table = np.column_stack([columns[name] * (1e-12 if name == "time" else 1) for name in order])
    lines = [" " + " ".join(order)] + [" ".join(f"{value:.8e}" for value in row) for row in table]
    path = Path(folder) / eye.WAVE
    path.write_text("\n".join(lines) + "\n")
    return path


def write_windows(folder, **changes):
    path = Path(folder) / eye.WINDOWS
    path.write_text("".join(f"{name} {value}\n" for name, value in {**WINDOWS, **changes}.items()))
    return path


def sizes_content(inverting=False, stage_count=None, **parts):
    analytic = {"load_ff": 300.0, "wire_ff": 0.0, "drain_ff": 0.0, "gate_ff": 0.0, **parts}
    count = stage_count or (5 if inverting else 6)
    return {"l_um": 0.5, "finger_max_um": 5.0, "inverting": inverting, "stages": [STAGE] * count,
            "search": {"analytic": analytic}}


def write_sizes(folder, inverting=False, **parts):
    path = Path(folder) / "sizing.json"
    path.write_text(json.dumps(sizes_content(inverting, **parts)))
    return path


def run_figures(folder, columns, vdd=VDD, windows=None, inverting=False, **parts):
    write_wave(folder, columns)
    write_windows(folder, **(windows or {}))
    wave = eye.read_wave(Path(folder) / eye.WAVE)
    sizes = write_sizes(folder, inverting, **parts)
    return eye.figures(wave, eye.read_windows(Path(folder) / eye.WINDOWS), vdd, sizes)


# energy

def test_prbs7_has_32_rising_edges_per_period():
    assert sum(PATTERN) == 64
    assert sum(1 for index in range(len(PATTERN)) if PATTERN[index] and not PATTERN[index - 1]) == 32


def test_ideal_switch_energy(tmp_path):
    results = run_figures(tmp_path, switch_run())
    assert 32 * LOAD * VDD**2 / 127 * 1e12 == pytest.approx(0.8232, abs=1e-4)
    assert results["supply_energy_pj_bit"] == pytest.approx(32 * LOAD * VDD**2 / 127 * 1e12, rel=1e-6)
    assert results["input_energy_pj_bit"] == pytest.approx(0, abs=1e-12)
    assert results["energy_pj_bit"] == pytest.approx(0.82318, rel=1e-4)
    assert results["periodic_energy_pj_bit"] == pytest.approx(LOAD * VDD**2 / 2 * 1e12, rel=1e-6)
    assert results["periodic_energy_pj_bit"] == pytest.approx(1.6335, rel=1e-4)
    assert results["energy_ratio"] == pytest.approx(64 / 127, rel=1e-6)


def test_capacitor_on_the_input(tmp_path):
    results = run_figures(tmp_path, switch_run(input_ff=20.0))
    assert results["input_energy_pj_bit"] == pytest.approx(32 * 20e-15 * VDD**2 / 127 * 1e12, rel=1e-6)
    assert results["periodic_input_energy_pj_bit"] == pytest.approx(20e-15 * VDD**2 / 2 * 1e12, rel=1e-6)
    assert results["energy_pj_bit"] == pytest.approx(32 * 320e-15 * VDD**2 / 127 * 1e12, rel=1e-6)


def test_input_charge_follows_the_high_runs_cut_at_the_window():
    time = np.array([0.0, 10000.0])
    current = np.full(2, 1e-3)
    assert eye.input_charge(time, current, [1, 0, 1, 1], 1000.0, BIT) == pytest.approx(3 * BIT * 1e-3)
    assert eye.input_charge(time, current, [0, 1, 1, 0], 1000.0, BIT) == pytest.approx(2 * BIT * 1e-3)


def test_supply_charge_interpolates_the_window_ends():
    time = np.array([0.0, 100.0, 400.0])
    supply = -np.array([0.0, 1e-3, 4e-3])
    assert eye.supply_charge(time, supply, 50.0, 250.0) == pytest.approx(1e-5 * (250**2 - 50**2) / 2)


def test_reversed_supply_fails(tmp_path):
    columns = switch_run()
    columns["i(vdd)"] = -columns["i(vdd)"]
    with pytest.raises(eye.EyeError, match="not positive"):
        run_figures(tmp_path, columns)


# analytic model

@pytest.mark.parametrize("gate_ff, sign", [(0.0, -1), (10.0, 1)])
def test_analytic_error_either_side(tmp_path, gate_ff, sign):
    results = run_figures(tmp_path, switch_run(), gate_ff=gate_ff)
    analytic = (300 + gate_ff) * 1e-15 * VDD**2 / 4 * 1e12
    simulated = 32 * LOAD * VDD**2 / 127 * 1e12
    assert results["analytic_energy_pj_bit"] == pytest.approx(analytic, rel=1e-9)
    assert results["analytic_signed_pct"] == pytest.approx((analytic - simulated) / simulated * 100, rel=1e-5)
    assert math.copysign(1, results["analytic_signed_pct"]) == sign
    assert results["analytic_error_pct"] == pytest.approx(abs(results["analytic_signed_pct"]))


@pytest.mark.parametrize("content", [
    {"search": {}},
    {"search": [1]},
    {"search": {"analytic": {"load_ff": 300, "wire_ff": 0, "drain_ff": 0}}},
    {"search": {"analytic": {"load_ff": 300, "wire_ff": "0", "drain_ff": 0, "gate_ff": 0}}},
    [1, 2],
])
def test_sizes_without_analytic_fails(tmp_path, content):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(content))
    with pytest.raises(eye.EyeError, match="sizing.json"):
        eye.analytic_energy(VDD, path)


def test_missing_sizes_fails(tmp_path):
    with pytest.raises(eye.EyeError, match="does not exist"):
        eye.analytic_energy(VDD, tmp_path / "sizing.json")


# eye

def test_rc_eye_against_hand_value():
    tau = BIT / 4
    time = grid()
    out = rc(time, np.array(BITS) * VDD, tau)
    bits = np.array(PATTERN, dtype=bool)
    height, latency, phase = eye.eye(time, out, bits, VDD, PRBS_FROM, BIT, 4)

    # the lone one after six zeros ends its bit at 1 - a and the lone zero at a; the runs
    # before them add terms of a^7, far below the tolerance
    decay = math.exp(-BIT / tau)
    assert height == pytest.approx(100 * (1 - 2 * decay), abs=1e-4)
    assert (latency, phase) == (1, 0.0)


def test_delayed_eyes_match_and_latency_moves():
    tau = BIT / 4
    time = grid(0.6 * BIT, 1.3 * BIT)
    bits = np.array(PATTERN, dtype=bool)
    found = {}
    for delay in (0.0, 0.6 * BIT, 1.3 * BIT):
        out = rc(time, np.array(BITS) * VDD, tau, delay)
        found[delay] = eye.eye(time, out, bits, VDD, PRBS_FROM, BIT, 4)
    heights = [height for height, _, _ in found.values()]
    assert max(heights) - min(heights) < 1e-6
    assert found[0.6 * BIT][1:] == (1, 300.0)
    assert found[1.3 * BIT][1:] == (2, 150.0)


def dipped(changes, delay=200.0):
    """Ideal output with isolated bits moved to a level; their ramps only make them worse, so the plateau is the eye."""
    levels = np.array(BITS, dtype=float)
    for index, level in changes:
        levels[4 + index] = level
    time = grid(delay)
    out, _ = steps(time, levels * VDD, delay)
    return eye.eye(time, out, np.array(PATTERN, dtype=bool), VDD, PRBS_FROM, BIT, 4)[0]


@pytest.mark.parametrize("level", [0.8999, 0.9001])
def test_eye_either_side_of_90_pct(level):
    height = dipped([(ISOLATED_ONES[10], level)])
    assert height == pytest.approx(level * 100, abs=1e-6)
    assert (height < 90) == (level < 0.9)


@pytest.mark.parametrize("changes, expected", [
    ([(ISOLATED_ONES[3], 0.93), (ISOLATED_ZEROS[-3], 0.05)], 88.0),
    ([(ISOLATED_ZEROS[3], 0.05), (ISOLATED_ONES[-3], 0.93)], 88.0),
    ([(ISOLATED_ONES[3], 0.95), (ISOLATED_ONES[-3], 0.92)], 92.0),
    ([(ISOLATED_ONES[3], 0.92), (ISOLATED_ONES[-3], 0.95)], 92.0),
    ([(ISOLATED_ZEROS[3], 0.03), (ISOLATED_ZEROS[-3], 0.07)], 93.0),
    ([(ISOLATED_ZEROS[3], 0.07), (ISOLATED_ZEROS[-3], 0.03)], 93.0),
])
def test_worst_one_and_zero_in_either_order(changes, expected):
    assert dipped(changes) == pytest.approx(expected, abs=1e-6)


def test_input_bits_split_at_half_the_supply():
    time = np.arange(4) * BIT + BIT / 2
    src = np.array([0.49, 0.51, 0.51, 0.49]) * VDD
    assert eye.input_bits(time, src, VDD, 0.0, BIT, 4).tolist() == [False, True, True, False]


def test_eye_needs_ones_and_zeros():
    time = np.array([0.0, 100000.0])
    with pytest.raises(eye.EyeError, match="ones and zeros"):
        eye.eye(time, np.zeros(2), np.ones(127, dtype=bool), VDD, PRBS_FROM, BIT, 4)


# polarity

def rc_run(tau, inverting=False):
    """An RC output of a known eye, following the input or turned round, with the supply charging its rises."""
    time = grid()
    src, _ = steps(time, np.array(BITS) * VDD)
    out = rc(time, (np.array(BITS) != inverting) * VDD, tau)
    supply = -LOAD * 1e12 * np.clip(np.gradient(out, time), 0, None)
    return {"time": time, "v(src)": src, "v(out)": out, "i(vdd)": supply, "i(vcin)": np.zeros_like(time)}


def test_inverted_rc_eye_matches_the_plain_one(tmp_path):
    tau = BIT / 4
    plain = run_figures(tmp_path, rc_run(tau))
    inverted = run_figures(tmp_path, rc_run(tau, inverting=True), inverting=True)
    hand = 100 * (1 - 2 * math.exp(-BIT / tau))
    assert plain["eye_height_pct"] == pytest.approx(hand, abs=1e-4)
    assert inverted["eye_height_pct"] == pytest.approx(plain["eye_height_pct"], abs=1e-6)
    assert (inverted["eye_latency_bits"], inverted["eye_phase_ps"]) == (plain["eye_latency_bits"], plain["eye_phase_ps"])


def test_inverted_switch_reads_as_the_plain_one(tmp_path):
    plain = run_figures(tmp_path, switch_run())
    inverted = run_figures(tmp_path, switch_run(inverting=True), inverting=True)
    assert inverted["eye_height_pct"] == pytest.approx(100, abs=1e-3)
    assert inverted["chain_delay_bits"] == pytest.approx(plain["chain_delay_bits"], abs=1e-6)
    assert inverted["chain_delay_bits"] == pytest.approx(300 / BIT, abs=1e-6)


@pytest.mark.parametrize("wave_inverts, message", [
    (True, "v\\(out\\) is the inverse of v\\(src\\), but .*sizing.json says the chain does not invert"),
    (False, "v\\(out\\) follows v\\(src\\), but .*sizing.json says the chain inverts"),
])
def test_polarity_that_disagrees_with_the_sizes_fails(tmp_path, wave_inverts, message):
    with pytest.raises(eye.EyeError, match=message):
        run_figures(tmp_path, switch_run(inverting=wave_inverts), inverting=not wave_inverts)


@pytest.mark.parametrize("change, message", [
    (lambda content: content.pop("inverting"), "has no inverting"),
    (lambda content: content.update(inverting="yes"), "inverting must be true or false"),
    (lambda content: content.update(inverting=True), "inverting is true, but 6 stages do not invert"),
    (lambda content: content["stages"].pop(), "inverting is false, but 5 stages invert"),
])
def test_sizes_without_a_sound_polarity_fail(tmp_path, change, message):
    write_wave(tmp_path, switch_run())
    write_windows(tmp_path)
    content = sizes_content()
    change(content)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(content))
    with pytest.raises(eye.EyeError, match=message):
        eye.figures(eye.read_wave(tmp_path / eye.WAVE), eye.read_windows(tmp_path / eye.WINDOWS), VDD, path)


def test_expected_data_follow_the_polarity():
    bits = np.array([True, False, False, True])
    assert eye.expected(bits, False).tolist() == bits.tolist()
    assert eye.expected(bits, True).tolist() == (~bits).tolist()


# latency

def skewed_run(rise_delay, fall_delay):
    """An ideal switch whose output rises rise_delay and falls fall_delay after the input."""
    time = grid(rise_delay, fall_delay)
    src, _ = steps(time, np.array(BITS) * VDD)
    levels = np.array(BITS, dtype=float) * VDD
    jumps = np.diff(levels)
    rises = np.concatenate(([levels[0]], levels[0] + np.cumsum(np.clip(jumps, 0, None))))
    falls = np.concatenate(([0.0], np.cumsum(np.clip(jumps, None, 0))))
    out = steps(time, rises, rise_delay)[0] + steps(time, falls, fall_delay)[0]
    supply = -LOAD * 1e12 * np.clip(np.gradient(out, time), 0, None)
    return {"time": time, "v(src)": src, "v(out)": out, "i(vdd)": supply, "i(vcin)": np.zeros_like(time)}


@pytest.mark.parametrize("bits, flagged", [(3.5, True), (2.4, False)])
def test_delay_near_the_end_of_the_window_is_flagged(tmp_path, bits, flagged):
    results = run_figures(tmp_path, switch_run(delay=bits * BIT))
    assert results["chain_delay_bits"] == pytest.approx(bits, abs=1e-6)
    assert results["eye_height_pct"] == pytest.approx(100, abs=1e-3)
    note = eye.latency_note(results["chain_delay_bits"], WINDOWS["max_latency_bits"])
    assert (note is not None) == flagged
    if flagged:
        assert "3.50 bits" in note and "4-bit" in note


@pytest.mark.parametrize("bits, flagged", [(3.0, False), (3.001, True)])
def test_flag_either_side_of_one_bit_from_the_end(bits, flagged):
    assert (eye.latency_note(bits, 4) is not None) == flagged


@pytest.mark.parametrize("rise_bits, fall_bits", [(3.2, 2.8), (2.8, 3.2)])
def test_slower_edge_sets_the_delay_in_either_order(tmp_path, rise_bits, fall_bits):
    results = run_figures(tmp_path, skewed_run(rise_bits * BIT, fall_bits * BIT))
    assert results["chain_delay_bits"] == pytest.approx(3.2, abs=1e-6)
    assert eye.latency_note(results["chain_delay_bits"], 4) is not None


def test_chain_that_drops_a_single_bit_still_gives_its_delay(tmp_path):
    # the first lone one of the period never reaches the output, as at a slow corner past the eye's cliff
    delay = 2.0 * BIT
    columns = switch_run(delay=delay)
    start = (4 + ISOLATED_ONES[0]) * BIT + delay
    gone = (columns["time"] > start - 1) & (columns["time"] < start + BIT + RAMP + 1)
    columns["v(out)"] = np.where(gone, 0.0, columns["v(out)"])
    results = run_figures(tmp_path, columns)
    assert results["chain_delay_bits"] == pytest.approx(2.0, abs=1e-6)
    assert results["eye_height_pct"] < 0


def test_output_that_never_switches_fails(tmp_path):
    columns = switch_run()
    columns["v(out)"] = np.full_like(columns["time"], VDD)
    with pytest.raises(eye.EyeError, match="can not be paired edge for edge"):
        run_figures(tmp_path, columns)


@pytest.mark.parametrize("bits, notes", [(3.5, 1), (2.4, 0)])
def test_main_prints_the_flag_as_no_figure(tmp_path, monkeypatch, capsys, bits, notes):
    write_wave(tmp_path, switch_run(delay=bits * BIT))
    write_windows(tmp_path)
    sizes = write_sizes(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert eye.main(sizes) == 0
    lines = capsys.readouterr().out.splitlines()
    others = [line for line in lines if not LINE.match(line)]
    assert len(others) == notes
    assert all(line.startswith("latency: ") and "=" not in line for line in others)
    printed = dict(LINE.match(line).groups() for line in lines if LINE.match(line))
    assert float(printed["chain_delay_bits"]) == pytest.approx(bits, abs=1e-5)
    assert "eye_latency_bits" in printed


# windows

@pytest.mark.parametrize("changes", [
    {"prbs_to_ps": 65000},
    {"prbs_to_ps": 66000},
    {"periodic_to_ps": 71000},
    {"periodic_to_ps": 72000},
])
def test_wrong_window_lengths_fail(tmp_path, changes):
    write_windows(tmp_path, **changes)
    with pytest.raises(eye.EyeError, match="bit times"):
        eye.read_windows(tmp_path / eye.WINDOWS)


def test_windows_read(tmp_path):
    windows = eye.read_windows(write_windows(tmp_path))
    assert (windows.bit, windows.prbs_from, windows.periodic_to, windows.max_latency) == (500, 2000, 71500, 4)


@pytest.mark.parametrize("text, message", [
    ("bit_ps 500\n", "has no prbs_from_ps"),
    ("bit_ps 500\nbit_ps 500\n", "twice"),
    ("bit_ps five\n", "not a number"),
    ("bit_ps 500 ps\n", "a name and a value"),
])
def test_garbled_windows_fail(tmp_path, text, message):
    path = tmp_path / eye.WINDOWS
    path.write_text(text)
    with pytest.raises(eye.EyeError, match=message):
        eye.read_windows(path)


@pytest.mark.parametrize("latency", [-1, 1.5])
def test_bad_latency_fails(tmp_path, latency):
    with pytest.raises(eye.EyeError, match="max_latency_bits"):
        eye.read_windows(write_windows(tmp_path, max_latency_bits=latency))


# wave

def test_columns_are_read_by_name(tmp_path):
    columns = switch_run(input_ff=20.0)
    write_wave(tmp_path, columns, order=("time", "i(vcin)", "v(out)", "i(vdd)", "v(src)"))
    wave = eye.read_wave(tmp_path / eye.WAVE)
    assert wave.src.max() == pytest.approx(VDD)
    assert wave.supply.min() < 0 < wave.input.max()
    assert wave.time[-1] == pytest.approx(END)


def garble(path, number, change):
    lines = path.read_text().splitlines()
    lines[number] = change(lines[number])
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("number, change, message", [
    (0, lambda line: line.replace("i(vcin)", "i(vsrc)"), "no column i\\(vcin\\)"),
    (0, lambda line: line.replace("v(src)", "time"), "names time twice"),
    (0, lambda line: "0 1 2 3 4", "wr_vecnames"),
    (100, lambda line: line.replace("e", "x", 1), "line 101: .* is not a number"),
    (100, lambda line: line.rsplit(" ", 1)[0], "line 101 has 4 values"),
    (100, lambda line: line + " 1.0", "line 101 has 6 values"),
    (100, lambda line: line.replace(line.split()[2], "nan"), "not a finite number"),
    (100, lambda line: "0.0" + line[line.index(" "):], "line 101: time does not rise"),
])
def test_garbled_wave_fails(tmp_path, number, change, message):
    path = write_wave(tmp_path, switch_run())
    garble(path, number, change)
    with pytest.raises(eye.EyeError, match=message):
        eye.read_wave(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(eye.EyeError, match=f"{eye.WAVE} does not exist"):
        eye.read_wave(tmp_path / eye.WAVE)
    with pytest.raises(eye.EyeError, match=f"{eye.WINDOWS} does not exist"):
        eye.read_windows(tmp_path / eye.WINDOWS)


def cut(columns, end):
    keep = columns["time"] <= end
    return {name: values[keep] for name, values in columns.items()}


@pytest.mark.parametrize("end, latency", [(71490, 4), (END, 12)])
def test_truncated_wave_fails(tmp_path, end, latency):
    with pytest.raises(eye.EyeError, match="ends at"):
        run_figures(tmp_path, cut(switch_run(), end), windows={"max_latency_bits": latency})


def test_wave_just_long_enough_passes(tmp_path):
    results = run_figures(tmp_path, cut(switch_run(), END), windows={"max_latency_bits": 11})
    assert results["eye_height_pct"] == pytest.approx(100, abs=1e-3)


@pytest.mark.parametrize("flip", [0, 60, 126])
def test_input_that_is_not_prbs7_fails(tmp_path, flip):
    bits = list(BITS)
    bits[4 + flip] ^= 1
    columns = switch_run()
    columns["v(src)"], _ = steps(columns["time"], np.array(bits) * VDD)
    with pytest.raises(eye.EyeError, match="PRBS7"):
        run_figures(tmp_path, columns)


def test_input_short_of_a_period_fails(tmp_path):
    bits = PATTERN[-4:] + PATTERN[:-2] + [1, 0] * 7
    columns = switch_run()
    columns["v(src)"], _ = steps(columns["time"], np.array(bits) * VDD)
    with pytest.raises(eye.EyeError, match="one 127-bit period"):
        run_figures(tmp_path, columns)


@pytest.mark.parametrize("vdd", [VDD / 1.04, VDD / 0.96])
def test_supply_within_tolerance_passes(tmp_path, vdd):
    assert run_figures(tmp_path, switch_run(), vdd=vdd)["energy_pj_bit"] > 0


@pytest.mark.parametrize("vdd", [VDD / 1.06, VDD / 0.94, 3.63])
def test_supply_that_is_not_the_deck_s_fails(tmp_path, vdd):
    with pytest.raises(eye.EyeError, match="settles at 3.3 V in its high bits, not at SIGNOFF_VDD"):
        run_figures(tmp_path, switch_run(), vdd=vdd)


def test_periodic_input_that_is_not_1010_fails(tmp_path):
    bits = list(BITS)
    bits[-3] = bits[-2]
    columns = switch_run()
    columns["v(src)"], _ = steps(columns["time"], np.array(bits) * VDD)
    with pytest.raises(eye.EyeError, match="not 1010"):
        run_figures(tmp_path, columns)


# main

def run_folder(folder):
    write_wave(folder, switch_run(input_ff=20.0))
    write_windows(folder)
    return write_sizes(folder, wire_ff=100.0)


def test_main_prints_figures(tmp_path, monkeypatch, capsys):
    sizes = run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert eye.main(sizes) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = LINE.match(line).groups()
        printed[name] = float(value)
    assert set(printed) >= {
        "eye_height_pct", "eye_latency_bits", "eye_phase_ps", "energy_pj_bit", "supply_energy_pj_bit",
        "input_energy_pj_bit", "periodic_energy_pj_bit", "energy_ratio", "analytic_energy_pj_bit",
        "analytic_error_pct", "analytic_signed_pct",
    }
    assert printed["energy_pj_bit"] == pytest.approx(32 * 320e-15 * VDD**2 / 127 * 1e12, rel=1e-5)
    assert printed["energy_ratio"] == pytest.approx(64 / 127, rel=1e-5)
    assert printed["eye_height_pct"] == pytest.approx(100, abs=1e-3)


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_VDD": None}, "SIGNOFF_VDD is not set"),
    ({"SIGNOFF_VDD": "3.3V"}, "SIGNOFF_VDD='3.3V' is not a number"),
    ({"SIGNOFF_VDD": "nan"}, "must be a positive supply"),
    ({"SIGNOFF_DIR": None}, "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_DIR": "missing"}, "is not a folder"),
])
def test_main_refuses_its_environment(tmp_path, monkeypatch, capsys, environment, message):
    sizes = run_folder(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    for name, value in environment.items():
        if value is None:
            monkeypatch.delenv(name)
        else:
            monkeypatch.setenv(name, str(tmp_path / value) if name == "SIGNOFF_DIR" else value)
    assert eye.main(sizes) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_post_command_from_the_project_root(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    sizes = run_folder(run)
    (tmp_path / eye.SIZES).parent.mkdir(parents=True)
    sizes.rename(tmp_path / eye.SIZES)
    source = Path(eye.__file__).resolve().parents[2]
    environment = {**os.environ, "PYTHONPATH": str(source), "SIGNOFF_DIR": str(run), "SIGNOFF_VDD": "3.3"}
    command = [sys.executable, "-m", "shunt_tiles.driver.eye"]
    done = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert all(LINE.match(line) for line in done.stdout.splitlines())

    (run / eye.WINDOWS).unlink()
    done = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stdout == ""
    assert f"{eye.WINDOWS} does not exist" in done.stderr
