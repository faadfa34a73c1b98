"""Tests of the merge of parallel devices, on small cases and on the charge pump's extraction."""

import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from shunt_tiles import merge, spice

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NFET = "sky130_fd_pr__nfet_g5v0d10v5"


def devices(text):
    found = []
    for line, _, joined in merge.logical_lines(text):
        if joined and joined[0].lower() in "mx":
            found.append(merge.parse_device(joined, line))
    return found


def merged(name):
    text, before, after = merge.merge((CASES / name).read_text())
    return text, devices(text), before, after


def numbers(device):
    return {key: spice.number(device.value(key)) for key in ("ad", "as", "pd", "ps", "m") if device.value(key)}


# what merges and what does not

def test_parallel_devices_merge():
    _, found, before, after = merged("merge_parallel.spice")
    assert (before, after) == (2, 1)
    assert numbers(found[0]) == {"ad": 0.7, "as": 0.7, "pd": 5.28, "ps": 5.28, "m": 2}


@pytest.mark.parametrize("field", ["drain", "gate", "source", "bulk", "model", "width", "length"])
def test_devices_that_differ_in_one_field_stay_apart(field):
    case = CASES / f"merge_differ_{field}.spice"
    text, _, before, after = merged(case.name)
    assert (before, after) == (2, 2)
    assert text == case.read_text()


def test_drain_and_source_exchanged_merge_with_their_junctions():
    _, found, before, after = merged("merge_swapped.spice")
    assert (before, after) == (2, 1)
    assert found[0].nodes == ["a", "b", "c", "d"]
    assert numbers(found[0]) == pytest.approx({"ad": 1.1, "pd": 5.5, "as": 0.45, "ps": 3.25, "m": 2})


def test_three_unequal_devices_give_the_averages():
    text, found, before, after = merged("merge_averages.spice")
    assert (before, after) == (3, 1)
    assert numbers(found[0]) == pytest.approx({"ad": 1.0, "pd": 6.0, "as": 10.3, "ps": 232.36 / 3, "m": 3})
    assert found[0].name == "X0"
    assert [line for line in text.splitlines() if not line.startswith("X")] == [
        "* three parallel devices with unequal junctions, between other elements", ".subckt cell a b c d",
        "C0 a d 1.5f", "R0 a b 10", "* a comment between them", "C1 b d 2.5f", ".ends cell"]


def test_the_averages_do_not_depend_on_the_order():
    lines = (CASES / "merge_averages.spice").read_text().splitlines()
    reversed_devices = lines[:2] + [lines[7] + " " + lines[8][1:], lines[5], lines[3]] + lines[9:]
    text, before, after = merge.merge("\n".join(reversed_devices) + "\n")
    assert (before, after) == (3, 1)
    assert devices(text)[0].name == "X2"
    assert numbers(devices(text)[0]) == pytest.approx({"ad": 1.0, "pd": 6.0, "as": 10.3, "ps": 232.36 / 3, "m": 3})


def test_an_instance_of_two_counts_as_two():
    _, found, before, after = merged("merge_counts.spice")
    assert (before, after) == (2, 1)
    assert numbers(found[0])["m"] == 3
    assert numbers(found[0])["ad"] == pytest.approx(0.7)


def test_quoted_values_over_continuation_lines_merge():
    text, found, before, after = merged("merge_quoted.spice")
    assert (before, after) == (2, 1)
    assert numbers(found[0]) == {"m": 3}
    assert "+ in out vdd vss " in text.splitlines()


def test_m_lines_merge_whatever_their_model():
    text = "* m lines\nM1 a b c d nhv w=5 l=1\nM2 c b a d nhv w=5 l=1\nM3 a b c d nhv w=5 l=2\n"
    merged_text, before, after = merge.merge(text)
    assert (before, after) == (3, 2)
    assert merged_text.splitlines()[1] == "M1 a b c d nhv w=5 l=1 m=2"


def test_devices_of_different_subcircuits_stay_apart():
    text = (CASES / "merge_parallel.spice").read_text()
    second = text.replace(".subckt cell", ".subckt other").replace(".ends cell", ".ends other")
    _, before, after = merge.merge(text + second)
    assert (before, after) == (4, 2)


# what can not be read fails

def test_a_garbled_width_fails():
    with pytest.raises(merge.MergeError, match="line 3: w of X0"):
        merge.merge((CASES / "merge_garbled.spice").read_text())


@pytest.mark.parametrize("line, says", [
    (f"X0 a b c {NFET} w=5 l=1", "has 3 nodes"),
    ("X0 a b c d w=5 l=1", "no MOS model"),
    (f"X0 a b c d {NFET} w=5", "no l"),
    (f"X0 a b c d {NFET} w=5 l=1 m=1.5", "not a whole count"),
    (f"X0 a b c d {NFET} w=5 l=1 ad", "no parameter"),
    (f"X0 a b c d {NFET} w=5 l=1 w=6", "twice"),
    ("+ w=5 l=1", "continuation"),
    ("5 a b c", "no element"),
])
def test_garbled_lines_fail(line, says):
    with pytest.raises(merge.MergeError, match=says):
        merge.merge(f"* garbled\n.subckt cell a b c d\n{line}\n.ends cell\n".replace("\n+", "\n\n+"))


def test_the_command_line_counts_and_refuses(tmp_path):
    command = [sys.executable, "-m", "shunt_tiles.merge"]
    done = subprocess.run(command + [str(CASES / "merge_averages.spice"), str(tmp_path / "out.spice")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "3 MOS instances before the merge, 1 after"

    for bad in (CASES / "merge_garbled.spice", tmp_path / "missing.spice"):
        done = subprocess.run(command + [str(bad), str(tmp_path / "bad.spice")], capture_output=True, text=True,
                              cwd=ROOT)
        assert done.returncode == 1
        assert not (tmp_path / "bad.spice").exists()


# the charge pump's capacitance-only extraction, merged and not

CONFIG = """include = "signoff/pll.limits.toml"

[[cell]]
name = "chargepump"
layout = "{root}/build/gds/chargepump.gds"
schematic = "{root}/build/spice/chargepump.spice"
ports = "vdd vss iref up dn out"
parasitics = "c"
"""
PUMP = """vdd vdd 0 3.3
vss vss 0 0
iref vdd iref 50u
xdut vdd vss iref up dn out chargepump
.include {netlist}
"""
# UP alone with the output held at VDD/2
HELD = """vup up 0 3.3
vdn dn 0 0
vout out 0 1.65
.options reltol=1e-6
"""
# five 10 ns UP pulses into 2 pF that a 1 Mohm resistor holds at VDD/2 before them
PULSED = """vup up 0 pulse(0 3.3 5n 0.2n 0.2n 9.8n 20n)
vdn dn 0 0
vset set 0 1.65
rset set out 1meg
cout out 0 2p
.options klu
"""


@pytest.fixture(scope="module")
def pump_netlists(tmp_path_factory):
    work = tmp_path_factory.mktemp("pump")
    (work / "config.toml").write_text(CONFIG.format(root=ROOT))
    done = subprocess.run(["signoff", "extract", "-j", "1", str(work / "config.toml"), "chargepump",
                           "--out", str(work / "logs"), "--to", str(work / "net")],
                          capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stdout + done.stderr
    unmerged = work / "net" / "chargepump.spice"
    text, before, after = merge.merge(unmerged.read_text())
    assert after < before / 3
    (work / "merged.spice").write_text(text)
    return work, unmerged, work / "merged.spice"


def run_pump(netlist, stimulus, control, names, folder):
    body = PUMP.format(netlist=netlist) + stimulus
    return spice.run(spice.compose("charge pump, merge check", "tt", body, temp=27, control=control), folder, names)


def both(pump_netlists, stimulus, control, names):
    work, unmerged, merged_netlist = pump_netlists
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(run_pump, netlist, stimulus, control, names, work / f"{netlist.stem}_{names[0]}")
                for netlist in (unmerged, merged_netlist)]
        return [run.result()[names[0]] for run in runs]


def test_merged_pump_keeps_its_output_current(pump_netlists):
    unmerged, merged_current = both(pump_netlists, HELD, ["op", "let iout = i(vout)", "print iout"], ["iout"])
    assert abs(unmerged) == pytest.approx(50e-6, rel=0.05)
    assert merged_current == pytest.approx(unmerged, rel=1e-3)


def test_merged_pump_keeps_its_output_voltage_over_pulses(pump_netlists):
    unmerged, merged_voltage = both(pump_netlists, PULSED, ["tran 0.1n 50n", "meas tran vend find v(out) at=50n"],
                                    ["vend"])
    assert unmerged > 1.65 + 0.2
    assert merged_voltage == pytest.approx(unmerged, rel=5e-3)
