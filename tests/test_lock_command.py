"""Tests of the lock bench's command on a tiny netlist."""

import os
import subprocess
import sys
from pathlib import Path

import pytest

from shunt_tiles import spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BENCH = CASES / "lock_command_bench.sp"
CELLS = CASES / "lock_command_cells.spice"


@pytest.fixture
def signoff_run(tmp_path):
    """The folder and environment that signoff gives a command, with a header of the same shape."""
    folder = tmp_path / "tt_vdd_3.3"
    folder.mkdir()
    header = folder / "header.spice"
    header.write_text(f"* tt vdd=3.3\n{spice.model_lib('tt')}\n.option seed=1 klu\n.temp 27\n.param vdd=3.3\n")
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(CELLS),
               SIGNOFF_CORNER="tt", SIGNOFF_VDD="3.3")
    return folder, env


def command(env, bench=BENCH, figure="isink_ma"):
    return subprocess.run([sys.executable, "-m", "shunt_tiles.pll.lock_command", str(bench), "--figure", figure],
                          capture_output=True, text=True, cwd=ROOT, env=env)


def test_the_bench_runs_on_the_merged_cells(signoff_run):
    folder, env = signoff_run
    done = command(env)
    assert done.returncode == 0, done.stderr
    assert "3 MOS instances before the merge, 2 after" in done.stderr
    name, equals, value = done.stdout.split()
    assert (name, equals) == ("isink_ma", "=")
    assert 2.5 < float(value) < 3.3
    assert "m=2" in (folder / "merged.spice").read_text()


def test_a_simulation_that_fails_exits_non_zero(signoff_run, tmp_path):
    _, env = signoff_run
    bench = tmp_path / "unknown_cell.sp"
    bench.write_text(BENCH.read_text().replace("vss inv", "vss inv_missing"))
    done = command(env, bench)
    assert done.returncode == 1
    assert "lock_command:" in done.stderr


def test_a_figure_the_bench_does_not_print_exits_non_zero(signoff_run):
    _, env = signoff_run
    done = command(env, figure="lock_time_us")
    assert done.returncode == 1
    assert "lock_time_us printed nothing" in done.stderr
    assert done.stdout == ""


def test_a_garbled_netlist_exits_non_zero(signoff_run, tmp_path):
    _, env = signoff_run
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(CELLS.read_text().replace("w=5 l=0.5", "w=5 l=0.5.5", 1))
    done = command(dict(env, SIGNOFF_NETLIST=str(garbled)))
    assert done.returncode == 1
    assert "l of X0" in done.stderr


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"])
def test_a_run_without_signoff_environment_exits_non_zero(signoff_run, name):
    _, env = signoff_run
    del env[name]
    done = command(env)
    assert done.returncode == 1
    assert f"{name} is not set" in done.stderr
