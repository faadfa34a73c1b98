"""Tests of the vco bench's post script on synthetic clk waveforms."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shunt_tiles.pll import vco_post

ROOT = Path(__file__).resolve().parents[1]
VDD = 3.3
STEP = 5e-12
START = 15e-9
STOP = 30e-9
EDGE = 40e-12
LINE = re.compile(r"^(\w+) = (\S+)$")


def clock(period, duty=0.5, start_high=False, stop=STOP, hold_after=None):
    """Trapezoid clk from START to stop with linear edges, starting mid-way through a high or a low phase."""
    time = np.arange(START, stop + STEP / 2, STEP)
    high = duty * period
    offset = high / 2 if start_high else (high + EDGE + period) / 2
    phase = ((time - START + offset) / period) % 1.0 * period

    # rise over [0, EDGE], high until high, fall over [high, high + EDGE]
    clk = np.where(phase < EDGE, phase / EDGE,
                   np.where(phase < high, 1.0, np.where(phase < high + EDGE, 1 - (phase - high) / EDGE, 0.0)))
    clk = clk * VDD
    if hold_after is not None:
        clk[time > hold_after] = clk[np.searchsorted(time, hold_after)]
    return time, clk


def write_wave(path, time, clk, vctrl, header=("time", "v(clk)", "v(vctrl)")):
    rows = [f" {t:.10e} {v:.10e} {vctrl:.10e}" for t, v in zip(time, clk)]
    Path(path).write_text(" " + " ".join(header) + "\n" + "\n".join(rows) + "\n")
    return Path(path)


def write_run(folder, centre=1.4, ghz=None):
    """Five runs as the deck writes them, with frequencies in GHz for each."""
    ghz = ghz or {"low": 0.6, "high": 1.8, "below": 0.98, "centre": 1.005, "above": 1.03}
    vctrl = {"low": 0.6, "high": 2.7, "below": centre - 0.05, "centre": centre, "above": centre + 0.05}
    for name, file in vco_post.FILES.items():
        write_wave(Path(folder) / file, *clock(1e-9 / ghz[name]), vctrl[name])
    return Path(folder)


def wave(tmp_path, *args, vctrl=1.4, **kwargs):
    return vco_post.read_wave(write_wave(tmp_path / "clk.txt", *clock(*args, **kwargs), vctrl))


# frequency and duty cycle

@pytest.mark.parametrize("period", [0.8137e-9, 1.2345e-9])
def test_frequency_of_a_known_period(tmp_path, period):
    ghz, _ = vco_post.measure(wave(tmp_path, period), VDD)
    assert ghz == pytest.approx(1e-9 / period, rel=1e-3)


@pytest.mark.parametrize("duty", [0.4, 0.6])
@pytest.mark.parametrize("start_high", [False, True])
def test_duty_cycle_either_way_round(tmp_path, duty, start_high):
    found = wave(tmp_path, 1e-9, duty, start_high=start_high)
    assert (found.clk[0] > VDD / 2) == start_high
    _, duty_pct = vco_post.measure(found, VDD)
    assert duty_pct == pytest.approx(duty * 100, abs=0.2)


def test_duty_cycles_are_told_apart(tmp_path):
    lower = vco_post.measure(wave(tmp_path, 1e-9, 0.4), VDD)[1]
    higher = vco_post.measure(wave(tmp_path, 1e-9, 0.6), VDD)[1]
    assert lower < 45 < 55 < higher


# runs that do not oscillate

def test_a_ring_that_stops_fails(tmp_path):
    with pytest.raises(vco_post.VcoError, match="has not switched"):
        vco_post.measure(wave(tmp_path, 1e-9, hold_after=24e-9), VDD)


def test_a_flat_clk_fails(tmp_path):
    time = np.arange(START, STOP, STEP)
    flat = vco_post.read_wave(write_wave(tmp_path / "clk.txt", time, np.full(time.size, VDD), 0.6))
    with pytest.raises(vco_post.VcoError, match="does not oscillate"):
        vco_post.measure(flat, VDD)


def test_a_small_swing_fails(tmp_path):
    time, clk = clock(1e-9)
    small = vco_post.read_wave(write_wave(tmp_path / "clk.txt", time, 0.25 * VDD + clk / 2, 1.4))
    with pytest.raises(vco_post.VcoError, match="not rail to rail"):
        vco_post.measure(small, VDD)


# unreadable files

def test_a_missing_column_fails(tmp_path):
    path = write_wave(tmp_path / "clk.txt", *clock(1e-9), 1.4, header=("time", "v(clk)", "v(ctrl)"))
    with pytest.raises(vco_post.VcoError, match="no column v\\(vctrl\\)"):
        vco_post.read_wave(path)


def test_a_garbled_number_fails(tmp_path):
    path = write_wave(tmp_path / "clk.txt", *clock(1e-9), 1.4)
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(vco_post.VcoError, match="is not a number"):
        vco_post.read_wave(path)


def test_a_missing_file_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / vco_post.FILES["above"]).unlink()
    with pytest.raises(vco_post.VcoError, match="does not exist"):
        vco_post.figures_of(tmp_path, VDD)


# figures of a whole run

def test_figures_of_a_run(tmp_path):
    figures = vco_post.figures_of(write_run(tmp_path), VDD)
    assert figures["f_low_ghz"] == pytest.approx(0.6, rel=1e-3)
    assert figures["f_high_ghz"] == pytest.approx(1.8, rel=1e-3)
    assert figures["kvco_ghz_v"] == pytest.approx(0.5, rel=1e-2)
    assert figures["vctrl_1ghz_v"] == pytest.approx(1.39, abs=2e-3)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.2)


def test_falling_gain_fails(tmp_path):
    write_run(tmp_path, ghz={"low": 0.6, "high": 1.8, "below": 1.03, "centre": 1.005, "above": 0.98})
    with pytest.raises(vco_post.VcoError, match="no gain"):
        vco_post.figures_of(tmp_path, VDD)


def test_a_missed_bracket_fails(tmp_path):
    write_run(tmp_path, ghz={"low": 0.6, "high": 0.95, "below": 0.93, "centre": 0.94, "above": 0.95})
    with pytest.raises(vco_post.VcoError, match="bisection missed"):
        vco_post.figures_of(tmp_path, VDD)


@pytest.mark.parametrize("shift, passes", [(0.9e-4, True), (1.1e-4, False)])
def test_rounded_search_voltages(tmp_path, shift, passes):
    write_run(tmp_path)
    write_wave(tmp_path / vco_post.FILES["above"], *clock(1e-9 / 1.03), 1.45 + shift)
    if passes:
        assert vco_post.figures_of(tmp_path, VDD)["kvco_ghz_v"] == pytest.approx(0.05 / (0.1 + shift))
    else:
        with pytest.raises(vco_post.VcoError, match="the deck sets 1.45 V"):
            vco_post.figures_of(tmp_path, VDD)


def test_a_wrong_control_voltage_fails(tmp_path):
    write_run(tmp_path)
    write_wave(tmp_path / vco_post.FILES["low"], *clock(1e-9 / 0.6), 0.7)
    with pytest.raises(vco_post.VcoError, match="the deck sets 0.6 V"):
        vco_post.figures_of(tmp_path, VDD)


def run_main(folder, vdd="3.3"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, PYTHONPATH=str(ROOT / "src"))
    return subprocess.run([sys.executable, "-m", "shunt_tiles.pll.vco_post"], env=env, capture_output=True, text=True)


def test_main_prints_every_figure(tmp_path):
    done = run_main(write_run(tmp_path))
    assert done.returncode == 0, done.stderr
    names = [LINE.match(line).group(1) for line in done.stdout.splitlines()]
    assert names == ["f_low_ghz", "f_high_ghz", "vctrl_1ghz_v", "kvco_ghz_v", "duty_pct"]


def test_main_fails_on_an_empty_folder(tmp_path):
    done = run_main(tmp_path)
    assert done.returncode == 1
    assert done.stdout == ""
    assert "does not exist" in done.stderr
