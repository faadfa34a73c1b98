"""Tests of the cp_dc bench's post script on synthetic sweeps."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from shunt_tiles.chargepump import cp_dc

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "chargepump" / "cp_dc.sp"
VDD = 3.3
GRID = cp_dc.sweep_grid()
LINE = re.compile(r"^(\w+) = (\S+)$")


# synthetic sweeps, as the deck's ramp of 5 mV/ms writes them
RAMP_V_PER_S = 5.0
SUFFIX = {"m": 1e-3, "u": 1e-6}


def seconds(text):
    return float(text[:-1]) * SUFFIX[text[-1]]


def ratio_for(mismatch_pct):
    """UP over DOWN for a given mismatch over the mean, UP larger."""
    share = mismatch_pct / 100
    return (2 + share) / (2 - share)


def write_sweep(path, current, idle=None, out=GRID, header=("time", "v(out)", "i(vout)", "v(xdut.idle)")):
    idle = out if idle is None else idle
    time = (np.asarray(out) - cp_dc.SWEEP_FROM) / RAMP_V_PER_S
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(time, out, current, idle)]
    Path(path).write_text(" " + " ".join(header) + "\n" + "\n".join(rows) + "\n")
    return Path(path)


def write_run(folder, up_ua, down_ua, **changes):
    """Both sweep files, with the currents in uA as the pump sees them."""
    up = np.broadcast_to(np.asarray(up_ua, dtype=float), GRID.shape) * 1e-6
    down = np.broadcast_to(np.asarray(down_ua, dtype=float), GRID.shape) * 1e-6
    write_sweep(Path(folder) / cp_dc.UP, up, **changes)
    write_sweep(Path(folder) / cp_dc.DOWN, -down, **changes)
    return folder


def figures(folder, vdd=VDD):
    folder = Path(folder)
    return cp_dc.figures(cp_dc.read_sweep(folder / cp_dc.UP), cp_dc.read_sweep(folder / cp_dc.DOWN), vdd)


# mismatch at the limit

@pytest.mark.parametrize("target", [1.99, 2.01])
@pytest.mark.parametrize("larger", ["up", "down"])
def test_mismatch_either_side_of_two_percent(tmp_path, target, larger):
    high = np.full(GRID.shape, 50.0)
    high[40] = 50.0 * ratio_for(target)
    low = np.full(GRID.shape, 50.0)
    up, down = (high, low) if larger == "up" else (low, high)
    results = figures(write_run(tmp_path, up, down))
    assert results["mismatch_pct"] == pytest.approx(target, rel=1e-6)
    assert (results["mismatch_pct"] > 2) == (target > 2)
    assert results["mismatch_at_v"] == pytest.approx(GRID[40])


@pytest.mark.parametrize("first, second", [(0, -1), (-1, 0)])
def test_worst_point_is_taken_in_either_order(tmp_path, first, second):
    up = np.full(GRID.shape, 50.0)
    up[first] = 50.0 * ratio_for(1.5)
    up[second] = 50.0 * ratio_for(0.5)
    results = figures(write_run(tmp_path, up, 50.0))
    assert results["mismatch_pct"] == pytest.approx(1.5, rel=1e-6)
    assert results["mismatch_at_v"] == pytest.approx(GRID[first])


def test_currents_at_half_supply_interpolate(tmp_path):
    up = 45.0 + 4.0 * GRID
    down = 55.0 - 2.0 * GRID
    results = figures(write_run(tmp_path, up, down), vdd=2.97)
    assert results["i_up_ua"] == pytest.approx(45.0 + 4.0 * 1.485, rel=1e-9)
    assert results["i_dn_ua"] == pytest.approx(55.0 - 2.0 * 1.485, rel=1e-9)


@pytest.mark.parametrize("larger", ["up", "down"])
def test_idle_error_is_the_worst_of_both_sweeps(tmp_path, larger):
    folder = write_run(tmp_path, 50.0, 50.0)
    idle = GRID.copy()
    idle[10] += 0.004
    name = cp_dc.UP if larger == "up" else cp_dc.DOWN
    current = np.full(GRID.shape, 50e-6 if larger == "up" else -50e-6)
    write_sweep(folder / name, current, idle=idle)
    assert figures(folder)["idle_error_mv"] == pytest.approx(4.0, rel=1e-6)


# refused sweeps

def test_missing_point_fails(tmp_path):
    folder = write_run(tmp_path, 50.0, 50.0)
    keep = np.delete(np.arange(GRID.size), 57)
    write_sweep(folder / cp_dc.DOWN, np.full(keep.size, -50e-6), out=GRID[keep])
    with pytest.raises(cp_dc.SweepError, match=r"point 58 of 116 should be 1\.640 V"):
        figures(folder)


def test_last_point_missing_fails(tmp_path):
    folder = write_run(tmp_path, 50.0, 50.0)
    write_sweep(folder / cp_dc.UP, np.full(GRID.size - 1, 50e-6), out=GRID[:-1])
    with pytest.raises(cp_dc.SweepError, match="point 116 of 116 should be 2.800 V, found nothing"):
        figures(folder)


def test_extra_point_fails(tmp_path):
    folder = write_run(tmp_path, 50.0, 50.0)
    out = np.append(GRID, 2.82)
    write_sweep(folder / cp_dc.UP, np.full(out.size, 50e-6), out=out)
    with pytest.raises(cp_dc.SweepError, match="117 sweep points"):
        figures(folder)


@pytest.mark.parametrize("garbled", ["5.0e-0x5", "nan", "inf", "--"])
def test_garbled_number_fails(tmp_path, garbled):
    folder = write_run(tmp_path, 50.0, 50.0)
    path = folder / cp_dc.UP
    lines = path.read_text().splitlines()
    fields = lines[30].split()
    fields[1] = garbled
    lines[30] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(cp_dc.SweepError, match="line 31"):
        figures(folder)


def test_short_row_fails(tmp_path):
    folder = write_run(tmp_path, 50.0, 50.0)
    path = folder / cp_dc.DOWN
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(cp_dc.SweepError, match="line 6 has 2 values"):
        figures(folder)


def test_missing_column_fails(tmp_path):
    folder = write_run(tmp_path, 50.0, 50.0)
    write_sweep(folder / cp_dc.UP, np.full(GRID.size, 50e-6), header=("time", "v(out)", "i(vdd)", "v(xdut.idle)"))
    with pytest.raises(cp_dc.SweepError, match=r"no column i\(vout\)"):
        figures(folder)


def test_missing_file_fails(tmp_path):
    write_run(tmp_path, 50.0, 50.0)
    (tmp_path / cp_dc.DOWN).unlink()
    with pytest.raises(cp_dc.SweepError, match="does not exist"):
        figures(tmp_path)


@pytest.mark.parametrize("reversed_sweep", [cp_dc.UP, cp_dc.DOWN])
def test_current_the_wrong_way_fails(tmp_path, reversed_sweep):
    folder = write_run(tmp_path, 50.0, 50.0)
    sign = -1 if reversed_sweep == cp_dc.UP else 1
    write_sweep(folder / reversed_sweep, np.full(GRID.size, sign * 50e-6))
    with pytest.raises(cp_dc.SweepError, match="not flowing the pump's way"):
        figures(folder)


# the deck and the script agree on the sweep

def test_deck_ramps_over_the_script_grid():
    text = DECK.read_text()
    ramp = re.findall(r"^vout out 0 pwl\(0 (\S+) (\S+) (\S+)\)$", text, re.MULTILINE)
    assert len(ramp) == 1
    start, end, stop = ramp[0]
    assert (float(start), float(stop)) == (cp_dc.SWEEP_FROM, cp_dc.SWEEP_TO)
    assert (float(stop) - float(start)) / seconds(end) == pytest.approx(RAMP_V_PER_S)

    # one sample every sweep step, after linearize
    runs = re.findall(r"^tran (\S+) (\S+)$", text, re.MULTILINE)
    assert len(runs) == 2 and text.count("linearize") == 2
    for step, run_stop in runs:
        assert seconds(run_stop) == pytest.approx(seconds(end))
        assert seconds(step) * RAMP_V_PER_S == pytest.approx(cp_dc.SWEEP_STEP)
    assert cp_dc.POINTS == 116


# command line

def run_main(folder, **environment):
    env = {"PATH": "/usr/bin:/bin", "PYTHONPATH": str(ROOT / "src"), **environment}
    return subprocess.run([sys.executable, "-m", "shunt_tiles.chargepump.cp_dc"], cwd=folder, env=env, capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    write_run(tmp_path, 50.5, 49.5)
    done = run_main(tmp_path, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="3.3")
    assert done.returncode == 0, done.stderr
    printed = dict(LINE.match(line).groups() for line in done.stdout.splitlines())
    assert set(printed) == {"mismatch_pct", "mismatch_at_v", "i_up_ua", "i_dn_ua", "idle_error_mv"}
    assert float(printed["mismatch_pct"]) == pytest.approx(2.0, rel=1e-5)
    assert float(printed["i_up_ua"]) == pytest.approx(50.5, rel=1e-5)


@pytest.mark.parametrize("environment, message", [
    ({"SIGNOFF_VDD": "3.3"}, "SIGNOFF_DIR is not set"),
    ({"SIGNOFF_DIR": "."}, "SIGNOFF_VDD is not set"),
    ({"SIGNOFF_DIR": ".", "SIGNOFF_VDD": "high"}, "is not a number"),
])
def test_main_without_its_environment_fails(tmp_path, environment, message):
    write_run(tmp_path, 50.0, 50.0)
    done = run_main(tmp_path, **environment)
    assert done.returncode == 1
    assert message in done.stderr
    assert done.stdout == ""
