"""Tests of the cp_step bench's post script on synthetic waveforms, and one run of the deck."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shunt_tiles import spice
from shunt_tiles.chargepump import cp_step, schematic as chargepump
from test_chargepump import bench_parts

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "chargepump" / "cp_step.sp"
VDD = 3.3
LINE = re.compile(r"^(\w+) = (\S+)$")
HEADER = ("time", "v(out)", "i(vout)", "v(xdut.idle)")
LOW, MID, HIGH = (run.name for run in cp_step.RUNS)
RUN = {run.name: run for run in cp_step.RUNS}


# synthetic waveforms: trapezoidal current pulses with 1 ns edges, exact under trapezoidal integration

def ratio_for(mismatch_pct):
    """Larger over smaller charge for a given mismatch over the mean."""
    share = mismatch_pct / 100
    return (2 + share) / (2 - share)


def pulse_corners(start, amplitude):
    """Time and current at the corners of one pulse, starting its rising edge at start."""
    times = [start, start + cp_step.EDGE, start + cp_step.WIDTH, start + cp_step.WIDTH + cp_step.EDGE]
    return times, [0.0, amplitude, amplitude, 0.0]


def waveform(periods, up_ua=50.0, down_ua=50.0, leak_ua=0.0, step=10e-9, stop=None):
    """Time and i(vout) for every period: UP into the output, DOWN out of it, a steady leak on top."""
    stop = periods * cp_step.PERIOD if stop is None else stop
    corner_time, corner_current = [0.0], [0.0]
    for period in range(periods):
        for delay, amplitude in ((cp_step.UP_DELAY, up_ua), (cp_step.DOWN_DELAY, -down_ua)):
            times, currents = pulse_corners(period * cp_step.PERIOD + delay, amplitude * 1e-6)
            corner_time += times
            corner_current += currents
    corner_time.append(stop)
    corner_current.append(0.0)
    time = np.unique(np.concatenate((np.arange(0.0, stop, step), corner_time)))
    time = time[time <= stop]
    return time, np.interp(time, corner_time, corner_current) + leak_ua * 1e-6


def write_wave(path, time, current, out, idle=None, header=HEADER):
    out = np.full(time.shape, out)
    idle = out if idle is None else idle
    rows = [" ".join(f"{value:.12e}" for value in row) for row in zip(time, out, current, idle)]
    Path(path).write_text(" " + " ".join(header) + "\n" + "\n".join(rows) + "\n")
    return Path(path)


def held(name, vdd=VDD):
    return RUN[name].level or vdd / 2


def last_window(name, label):
    return cp_step.windows(RUN[name].periods)[label]


def write_run(folder, vdd=VDD, **levels):
    """All three files; levels maps a file name to waveform's keywords for that run."""
    folder = Path(folder)
    for run in cp_step.RUNS:
        time, current = waveform(run.periods, **levels.get(run.name, {}))
        write_wave(folder / run.name, time, current, held(run.name, vdd))
    return folder


def rewrite(folder, name, **keywords):
    """One file again, with waveform's keywords; returns its time and current."""
    time, current = waveform(RUN[name].periods, **keywords)
    write_wave(Path(folder) / name, time, current, held(name))
    return time, current


def figures(folder, vdd=VDD):
    return cp_step.figures(cp_step.read_run(folder), vdd)


def edit_line(path, index, field, text):
    lines = Path(path).read_text().splitlines()
    fields = lines[index].split()
    fields[field] = text
    lines[index] = " ".join(fields)
    Path(path).write_text("\n".join(lines) + "\n")


# charges known by hand

def test_rectangular_pulse_of_50_ua_for_200_ns_is_10_pc(tmp_path):
    results = figures(write_run(tmp_path))
    assert results["q_up_pc"] == pytest.approx(10.0, rel=1e-9)
    assert results["q_dn_pc"] == pytest.approx(10.0, rel=1e-9)
    assert results["charge_mismatch_pct"] == pytest.approx(0.0, abs=1e-7)


def test_leak_between_pulses_is_counted_once_per_window(tmp_path):
    # 0.1 uA for 500 ns is 0.05 pC, into the output, so it adds to UP and takes from DOWN
    results = figures(write_run(tmp_path, **{MID: {"leak_ua": 0.1}}))
    assert results["q_up_pc"] == pytest.approx(10.05, rel=1e-9)
    assert results["q_dn_pc"] == pytest.approx(9.95, rel=1e-9)
    assert results["charge_mismatch_pct"] == pytest.approx(1.0, rel=1e-7)
    assert results["charge_mismatch_at_v"] == pytest.approx(VDD / 2)


def test_window_ends_between_samples_are_interpolated(tmp_path):
    # samples every 7 ns miss the window edges at 1.0, 1.5 and 2.0 us
    time = np.arange(0.0, 2.01e-6, 7e-9)
    assert not np.isin(np.round(time * 1e9), [1000, 1500, 2000]).any()
    folder = write_run(tmp_path)
    write_wave(folder / MID, time, np.full(time.shape, 2e-6), held(MID))
    wave = cp_step.read_wave(folder / MID)
    for label in ("UP", "DOWN"):
        assert cp_step.integral(wave.time, wave.current, *last_window(MID, label)) * 1e12 == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("name", [LOW, MID, HIGH])
def test_only_the_last_period_counts(tmp_path, name):
    folder = write_run(tmp_path)
    time, current = waveform(RUN[name].periods)
    current[time < last_window(name, "UP")[0]] *= 1.5
    write_wave(folder / name, time, current, held(name))
    results = figures(folder)
    assert results["q_up_pc"] == pytest.approx(10.0, rel=1e-9)
    assert results["q_dn_pc"] == pytest.approx(10.0, rel=1e-9)
    assert results["charge_mismatch_pct"] == pytest.approx(0.0, abs=1e-7)


def test_runs_have_their_own_lengths():
    assert [run.periods for run in cp_step.RUNS] == [2, 2, 16]
    assert last_window(MID, "UP") == pytest.approx((1e-6, 1.5e-6), abs=1e-15)
    assert last_window(HIGH, "DOWN") == pytest.approx((15.5e-6, 16e-6), abs=1e-15)


# mismatch at a limit of 2 %

@pytest.mark.parametrize("target", [1.99, 2.01])
@pytest.mark.parametrize("larger", ["up", "down"])
def test_mismatch_either_side_of_two_percent(tmp_path, target, larger):
    strong = 50.0 * ratio_for(target)
    currents = {"up_ua": strong} if larger == "up" else {"down_ua": strong}
    results = figures(write_run(tmp_path, **{HIGH: currents}))
    assert results["charge_mismatch_pct"] == pytest.approx(target, rel=1e-7)
    assert (results["charge_mismatch_pct"] > 2) == (target > 2)
    assert results["charge_mismatch_at_v"] == pytest.approx(2.8)


@pytest.mark.parametrize("first, second", [(LOW, HIGH), (HIGH, LOW), (LOW, MID), (MID, LOW), (MID, HIGH), (HIGH, MID)])
def test_worst_level_is_taken_in_either_order(tmp_path, first, second):
    folder = write_run(
        tmp_path, vdd=2.97,
        **{first: {"up_ua": 50.0 * ratio_for(1.5)}, second: {"down_ua": 50.0 * ratio_for(0.5)}},
    )
    results = figures(folder, vdd=2.97)
    assert results["charge_mismatch_pct"] == pytest.approx(1.5, rel=1e-7)
    assert results["charge_mismatch_at_v"] == pytest.approx(held(first, 2.97))


def test_charges_are_those_of_the_mid_level(tmp_path):
    results = figures(write_run(tmp_path, **{LOW: {"up_ua": 40.0}, MID: {"up_ua": 51.0, "down_ua": 49.0}}))
    assert results["q_up_pc"] == pytest.approx(10.2, rel=1e-9)
    assert results["q_dn_pc"] == pytest.approx(9.8, rel=1e-9)


# the idle node

@pytest.mark.parametrize("name", [LOW, MID, HIGH])
@pytest.mark.parametrize("window", ["UP", "DOWN"])
def test_idle_step_is_the_largest_in_either_window(tmp_path, name, window):
    folder = write_run(tmp_path)
    time, current = waveform(RUN[name].periods)
    idle = np.full(time.shape, held(name))
    start = last_window(name, window)[0]
    idle[np.searchsorted(time, start + 150e-9)] -= 0.080
    idle[np.searchsorted(time, start + 300e-9)] += 0.030
    write_wave(folder / name, time, current, held(name), idle=idle)
    assert figures(folder)["idle_step_mv"] == pytest.approx(80.0, rel=1e-6)


@pytest.mark.parametrize("name", [LOW, HIGH])
def test_idle_step_before_the_last_period_is_left_out(tmp_path, name):
    folder = write_run(tmp_path)
    time, current = waveform(RUN[name].periods)
    idle = np.full(time.shape, held(name))
    idle[np.searchsorted(time, last_window(name, "UP")[0] - 150e-9)] += 0.5
    idle[np.searchsorted(time, last_window(name, "DOWN")[0] + 100e-9)] += 0.02
    write_wave(folder / name, time, current, held(name), idle=idle)
    assert figures(folder)["idle_step_mv"] == pytest.approx(20.0, rel=1e-6)


# refused inputs

@pytest.mark.parametrize("name", [LOW, MID, HIGH])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(cp_step.StepError, match=f"{name} does not exist"):
        figures(tmp_path)


@pytest.mark.parametrize("column", HEADER)
def test_missing_column_fails(tmp_path, column):
    folder = write_run(tmp_path)
    time, current = waveform(RUN[MID].periods)
    header = tuple("v(other)" if name == column else name for name in HEADER)
    write_wave(folder / MID, time, current, held(MID), header=header)
    with pytest.raises(cp_step.StepError, match=rf"{MID} line 1 has no column {re.escape(column)}"):
        figures(folder)


@pytest.mark.parametrize("garbled", ["5.0e-0x5", "nan", "inf", "-inf", "--"])
@pytest.mark.parametrize("field", [0, 2])
def test_garbled_number_fails(tmp_path, garbled, field):
    folder = write_run(tmp_path)
    edit_line(folder / HIGH, 30, field, garbled)
    with pytest.raises(cp_step.StepError, match=rf"{HIGH} line 31: .*(not a number|not a finite number)"):
        figures(folder)


def test_short_row_fails(tmp_path):
    folder = write_run(tmp_path)
    path = folder / LOW
    lines = path.read_text().splitlines()
    lines[7] = " ".join(lines[7].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(cp_step.StepError, match=f"{LOW} line 8 has 3 values"):
        figures(folder)


def test_time_running_backwards_fails(tmp_path):
    folder = write_run(tmp_path)
    edit_line(folder / LOW, 41, 0, "1.0e-9")
    with pytest.raises(cp_step.StepError, match=f"{LOW} line 42: time 1e-09 s runs backwards"):
        figures(folder)


@pytest.mark.parametrize("name, stop, label, window", [
    (MID, 1.999e-6, "DOWN", "1.5 to 2"),
    (MID, 1.49e-6, "UP", "1 to 1.5"),
    (HIGH, 15.999e-6, "DOWN", "15.5 to 16"),
    # a high run cut to the length of the others
    (HIGH, 2e-6, "UP", "15 to 15.5"),
])
def test_run_that_ends_early_fails(tmp_path, name, stop, label, window):
    folder = write_run(tmp_path)
    time, _ = rewrite(folder, name, stop=stop)
    last = len(time) + 1
    with pytest.raises(cp_step.StepError, match=rf"{name} lines 2 to {last}: the {label} window of {window} us lies outside"):
        figures(folder)


def test_run_that_starts_late_fails(tmp_path):
    folder = write_run(tmp_path)
    time, current = waveform(RUN[LOW].periods)
    keep = time >= 1.01e-6
    write_wave(folder / LOW, time[keep], current[keep], held(LOW))
    with pytest.raises(cp_step.StepError, match=f"{LOW} lines 2 to .*: the UP window of 1 to 1.5 us lies outside"):
        figures(folder)


@pytest.mark.parametrize("pulse, label", [({"up_ua": -50.0}, "UP"), ({"down_ua": -50.0}, "DOWN"), ({"up_ua": 0.0}, "UP")])
def test_charge_the_wrong_way_fails(tmp_path, pulse, label):
    folder = write_run(tmp_path, **{LOW: pulse})
    with pytest.raises(cp_step.StepError, match=rf"{LOW} lines \d+ to \d+: the last {label} pulse moves .* not the pump's way"):
        figures(folder)


def test_output_at_the_wrong_level_fails(tmp_path):
    # the mid run must sit at VDD/2 of the supply signoff gives
    folder = write_run(tmp_path, vdd=3.3)
    with pytest.raises(cp_step.StepError, match=f"{MID} line 2: the output is at 1.65 V, where this run holds it at 1.485 V"):
        figures(folder, vdd=2.97)


def test_window_without_a_time_point_fails(tmp_path):
    folder = write_run(tmp_path)
    time = np.array([0.0, 0.9e-6, 1.6e-6, 2.0e-6])
    write_wave(folder / MID, time, np.full(time.shape, 1e-6), held(MID))
    with pytest.raises(cp_step.StepError, match=f"{MID} lines 2 to 5: no time point lies in the UP window of 1 to 1.5 us"):
        figures(folder)


def test_empty_file_fails(tmp_path):
    folder = write_run(tmp_path)
    (folder / HIGH).write_text(" " + " ".join(HEADER) + "\n")
    with pytest.raises(cp_step.StepError, match="too few to integrate"):
        figures(folder)


# the deck and the script agree

def test_deck_pulses_and_runs_match_the_script():
    text = DECK.read_text()
    assert text.startswith("* ")
    pulses = dict(re.findall(r"^(vup|vdn) \S+ 0 pulse\(0 \{vdd\} (\S+ \S+ \S+ \S+ \S+)\)$", text, re.MULTILINE))
    assert set(pulses) == {"vup", "vdn"}
    for source, delay in (("vup", cp_step.UP_DELAY), ("vdn", cp_step.DOWN_DELAY)):
        values = [spice_number(word) for word in pulses[source].split()]
        assert values[0] == pytest.approx(delay)
        assert values[1] == pytest.approx(cp_step.EDGE) and values[2] == pytest.approx(cp_step.EDGE)
        # the width at half swing is the flat top and half of each edge
        assert values[3] + values[1] / 2 + values[2] / 2 == pytest.approx(cp_step.WIDTH)
        assert values[4] == pytest.approx(cp_step.PERIOD)

    runs = re.findall(r"^tran (\S+) (\S+)\nwrdata (\S+) v\(out\) i\(vout\) v\(xdut\.idle\)$", text, re.MULTILINE)
    assert [name for _, _, name in runs] == [run.name for run in cp_step.RUNS]
    for (_, stop, _), run in zip(runs, cp_step.RUNS):
        assert spice_number(stop) == pytest.approx(run.periods * cp_step.PERIOD)
    levels = re.findall(r"^alterparam held=(\d)$", text, re.MULTILINE)
    assert levels == ["1", "2"]
    assert "\nvout out 0 {held==1 ? vdd/2 : held==2 ? 2.8 : 0.5}\n" in text
    assert [run.level for run in cp_step.RUNS] == [0.5, None, 2.8]
    assert re.search(r"^\.options reltol=1e-4$", text, re.MULTILINE)


def spice_number(word):
    scale = {"n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)


# one run of the deck on the schematic through our own runner

def test_bench_at_tt_moves_50_ua_for_200_ns(tmp_path):
    body, control = bench_parts(DECK.read_text())
    body = "\n".join([f".param vdd={VDD}", chargepump.netlist(), body])
    deck = spice.compose("cp_step at tt, 3.3 V", "tt", body, temp=27, control=control)
    folder = tmp_path / "run"
    spice.run(deck, folder)
    results = figures(folder)

    # hand figure: 50 uA for 200 ns
    assert results["q_up_pc"] == pytest.approx(10.0, rel=0.03)
    assert results["q_dn_pc"] == pytest.approx(10.0, rel=0.03)
    assert 0 <= results["charge_mismatch_pct"] < 2
    assert any(results["charge_mismatch_at_v"] == pytest.approx(level) for level in (0.5, VDD / 2, 2.8))
    assert 0 < results["idle_step_mv"] < 500


# command line

def run_main(folder, **environment):
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT / "src"), **environment}
    return subprocess.run([sys.executable, "-m", "shunt_tiles.chargepump.cp_step"], cwd=folder, env=env, capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    write_run(tmp_path, **{MID: {"up_ua": 50.5, "down_ua": 49.5}})
    done = run_main(tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3")
    assert done.returncode == 0, done.stderr
    printed = dict(LINE.match(line).groups() for line in done.stdout.splitlines())
    assert set(printed) == {"q_up_pc", "q_dn_pc", "charge_mismatch_pct", "charge_mismatch_at_v", "idle_step_mv"}
    assert float(printed["q_up_pc"]) == pytest.approx(10.1, rel=1e-5)
    assert float(printed["q_dn_pc"]) == pytest.approx(9.9, rel=1e-5)
    assert float(printed["charge_mismatch_pct"]) == pytest.approx(2.0, rel=1e-5)
    assert float(printed["charge_mismatch_at_v"]) == pytest.approx(1.65)


def test_main_names_the_file_and_line_of_a_garbled_number(tmp_path):
    write_run(tmp_path)
    edit_line(tmp_path / MID, 12, 2, "nan")
    done = run_main(tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3")
    assert done.returncode == 1
    assert f"{tmp_path / MID} line 13: nan is not a finite number" in done.stderr
    assert done.stdout == ""


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_VDD": "3.3"}, "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_DIR": "."}, "SIGNOFF_VDD is not set"),
    ({"SIGNOFF_DIR": ".", "SIGNOFF_VDD": "high"}, "is not a number"),
])
def test_main_without_its_environment_fails(tmp_path, environment, message):
    write_run(tmp_path)
    done = run_main(tmp_path, **environment)
    assert done.returncode == 1
    assert message in done.stderr
    assert done.stdout == ""
