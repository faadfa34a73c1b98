"""Tests of the bias cell's schematic and of the bias_start post script."""

import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from shunt_tiles.pll import bias, bias_start

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pll" / "bias_start.sp"
LIMITS = ROOT / "signoff" / "pll.limits.toml"
LINE = re.compile(r"^(\w+) = (\S+)$")


def start_limit_us():
    specs = tomllib.loads(LIMITS.read_text())["spec"]
    return next(spec["max"] for spec in specs if spec["name"] == "bias_start")


# schematic
def test_subcircuit_ports_in_order():
    text = bias.netlist()
    assert f".subckt bias {' '.join(bias.PORTS)}" in text
    assert bias.PORTS == ("vdd", "vss", "iref_cp", "iref_vco")


def test_thick_oxide_devices_and_the_kit_resistor_only():
    for line in bias.netlist().splitlines():
        if line.startswith("X"):
            model = line.split()[5] if "fet" in line else line.split()[4]
            assert model in ("sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5", bias.RESISTOR), line


def test_start_up_branch_is_in_the_netlist():
    text = bias.netlist()
    for name in ("start_load", "start_sense", "start"):
        assert f"X{name} " in text


def test_short_resistor_is_refused():
    with pytest.raises(ValueError, match="below"):
        bias.Resistor("short", "a", "vss", "vss", 0.3).check()


def test_main_writes_the_netlist(tmp_path):
    out = tmp_path / "spice" / "bias.spice"
    assert bias.main([str(out)]) == 0
    assert out.read_text() == bias.netlist()


# synthetic start-up waveforms
def ramp(settle_us, final_ua=50.0, end_us=10.0, step_us=0.005):
    """Zero until 0.5 us, then a linear rise that enters the 10 % band at settle_us."""
    time = np.arange(0, end_us + step_us / 2, step_us)
    rise_end = 0.5 + (settle_us - 0.5) / 0.9
    current = np.clip((time - 0.5) / (rise_end - 0.5), 0, 1) * final_ua
    return time * 1e-6, current * 1e-6


def write_waveform(folder, time, cp, vco=None, header=("time", "i(vcp)", "i(vvco)"), garble=None):
    vco = cp if vco is None else vco
    rows = [" ".join(f"{value:.10e}" for value in row) for row in zip(time, cp, vco)]
    if garble is not None:
        rows[garble] = rows[garble].replace(rows[garble].split()[1], "4.9e-5x", 1)
    path = Path(folder) / bias_start.WAVEFORM
    path.write_text(" " + " ".join(header) + "\n" + "\n".join(rows) + "\n")
    return path


def run_post(folder, vdd="3.3"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, PYTHONPATH=str(ROOT / "src"))
    done = subprocess.run([sys.executable, "-m", "shunt_tiles.pll.bias_start"], env=env, capture_output=True, text=True)
    values = {}
    for line in done.stdout.splitlines():
        match = LINE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    return done.returncode, values, done.stderr


@pytest.mark.parametrize("settle_us, meets", [(4.9, True), (5.1, False)])
def test_settling_just_inside_and_just_past_the_limit(tmp_path, settle_us, meets):
    write_waveform(tmp_path, *ramp(settle_us))
    code, values, _ = run_post(tmp_path)
    assert code == 0
    assert values["start_us"] == pytest.approx(settle_us, abs=0.01)
    assert values["iref_ua"] == pytest.approx(50.0, rel=1e-6)
    assert (values["start_us"] <= start_limit_us()) == meets


@pytest.mark.parametrize("order", ["cp_late", "vco_late"])
def test_later_output_sets_the_start(tmp_path, order):
    time, early = ramp(2.0)
    _, late = ramp(4.0, final_ua=40.0)
    cp, vco = (late, early) if order == "cp_late" else (early, late)
    write_waveform(tmp_path, time, cp, vco)
    code, values, _ = run_post(tmp_path)
    assert code == 0
    assert values["start_us"] == pytest.approx(4.0, abs=0.01)
    assert values["iref_ua"] == pytest.approx(1e6 * cp[-1], rel=1e-6)


def test_overshoot_counts_until_it_returns_into_the_band(tmp_path):
    time, current = ramp(1.5)
    bump = (time > 2e-6) & (time < 3e-6)
    current = np.where(bump, 60e-6, current)
    write_waveform(tmp_path, time, current)
    code, values, _ = run_post(tmp_path)
    assert code == 0
    assert values["start_us"] == pytest.approx(3.0, abs=0.01)


def test_current_that_keeps_rising_fails(tmp_path):
    time = np.arange(0, 10.0025, 0.005) * 1e-6
    write_waveform(tmp_path, time, 50e-6 * time / time[-1])
    code, values, message = run_post(tmp_path)
    assert code == 1 and not values
    assert "not settled" in message


def test_reference_that_never_starts_reads_the_end_of_the_run(tmp_path):
    time = np.arange(0, 10.0025, 0.005) * 1e-6
    write_waveform(tmp_path, time, np.full(time.size, 1e-10))
    code, values, message = run_post(tmp_path)
    assert code == 0
    assert float(values["start_us"]) == pytest.approx(10.0, abs=1e-3) and float(values["start_us"]) > 5.0
    assert float(values["iref_ua"]) < 1e-3


def test_missing_column_fails(tmp_path):
    write_waveform(tmp_path, *ramp(2.0), header=("time", "i(vcp)", "i(vdd)"))
    code, values, message = run_post(tmp_path)
    assert code == 1 and not values
    assert "i(vvco)" in message


def test_garbled_number_fails(tmp_path):
    write_waveform(tmp_path, *ramp(2.0), garble=300)
    code, values, message = run_post(tmp_path)
    assert code == 1 and not values
    assert "not a number" in message


def test_short_run_fails(tmp_path):
    time, current = ramp(2.0, end_us=6.0)
    write_waveform(tmp_path, time, current)
    code, values, message = run_post(tmp_path)
    assert code == 1 and not values
    assert "covers" in message


def test_missing_file_fails(tmp_path):
    code, values, message = run_post(tmp_path)
    assert code == 1 and not values
    assert "does not exist" in message


# one run of the deck on the schematic
def run_bench(tmp_path, netlist, tag, corner="tt", vdd="3.3"):
    (tmp_path / "bias.spice").write_text(netlist)
    # signoff keeps each configuration's runs under build/signoff/<name>.sim..., so parallel cases need their own names
    config = tmp_path / f"bias_{tag}.toml"
    config.write_text(
        f'include = "{LIMITS}"\n\n'
        "[[cell]]\n"
        'name = "bias"\n'
        f'layout = "{tmp_path / "bias.gds"}"\n'
        f'schematic = "{tmp_path / "bias.spice"}"\n'
        'ports = "vdd vss iref_cp iref_vco"\n\n'
        "[[bench]]\n"
        'name = "bias_start"\n'
        f'deck = "{DECK}"\n'
        'cell = "bias"\n'
        f'post = "env PYTHONPATH={ROOT / "src"} {sys.executable} -m shunt_tiles.pll.bias_start"\n'
    )
    done = subprocess.run(
        ["signoff", "sim", str(config), "bias_start", "--corner", corner, "--at", f"vdd={vdd}", "--schematic", "--samples", "0"],
        cwd=ROOT, capture_output=True, text=True, timeout=300,
    )
    return done.stdout + done.stderr


def figure(output, name):
    match = re.search(rf"\b{name}=([-+0-9.eE]+)", output)
    return float(match.group(1)) if match else None


def test_bench_on_the_schematic_at_tt(tmp_path):
    output = run_bench(tmp_path, bias.netlist(), "schematic_tt")
    start, current = figure(output, "start_us"), figure(output, "iref_ua")
    assert start is not None and current is not None, output
    assert 0.5 < start < 2.0
    assert current == pytest.approx(50.0, rel=0.05)
