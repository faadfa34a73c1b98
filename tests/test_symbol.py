"""The driver's xschem symbol against its Hdl21 netlist."""

import os
import subprocess
from pathlib import Path

import pytest

from shunt_tiles.driver.views import ViewError, symbol

ROOT = Path(__file__).resolve().parents[1]
HDL21_PYTHON = ROOT / "build" / "venv-hdl21" / "bin" / "python"
COMMITTED = ROOT / "views" / "driver.sym"
COMMITTED_SIZES = ROOT / "src" / "shunt_tiles" / "driver" / "sizing.json"
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "spice" / "driver.spice"
PORTS = [("in", "input"), ("out", "output"), ("vdd", "inout"), ("vss", "inout")]


def built_netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing; make all writes it")
    return NETLIST.read_text()


# Symbol through xschem
def test_xschem_netlists_the_ports_in_subckt_order(tmp_path):
    subckt = symbol.subckt_ports(built_netlist())
    instance = symbol.xschem_ports(COMMITTED, tmp_path)
    assert instance == ["in", "out", "vdd", "vss"]
    symbol.compare_ports(instance, subckt)


def test_xschem_shows_a_symbol_with_swapped_pins(tmp_path):
    swapped = tmp_path / "swapped.sym"
    swapped.write_text(symbol.symbol_text([PORTS[1], PORTS[0], *PORTS[2:]], False))
    instance = symbol.xschem_ports(swapped, tmp_path / "run")
    assert instance == ["out", "in", "vdd", "vss"]
    with pytest.raises(ViewError, match="ports out in vdd vss"):
        symbol.compare_ports(instance, symbol.subckt_ports(built_netlist()))


def generate(sizes, out):
    if not HDL21_PYTHON.is_file():
        pytest.fail(f"{HDL21_PYTHON} is missing; make build/venv-hdl21/ready creates it")
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    command = [str(HDL21_PYTHON), "-m", "shunt_tiles.driver.views.symbol", "--sizing", str(sizes), str(out)]
    return subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)


def test_committed_symbol_is_the_generated_one(tmp_path):
    out = tmp_path / "driver.sym"
    run = generate(COMMITTED_SIZES, out)
    assert run.returncode == 0, run.stderr
    assert COMMITTED.read_text() == out.read_text()
    assert "written by python -m shunt_tiles.driver.views.symbol" in out.read_text()


# Polarity
def test_inverting_symbol_has_a_bubble_on_its_output(tmp_path):
    out = tmp_path / "driver.sym"
    run = generate(CASES / "driver_five_stages.json", out)
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    assert text == symbol.symbol_text(PORTS, True)
    assert "A 4 45 0 5 0 360 {}" in text and "L 4 80 0 50 0 {}" in text
    plain = symbol.symbol_text(PORTS, False)
    assert "A 4" not in plain and "L 4 80 0 40 0 {}" in plain


def test_xschem_netlists_the_inverting_symbol_alike(tmp_path):
    inverting = tmp_path / "inverting.sym"
    inverting.write_text(symbol.symbol_text(PORTS, True))
    assert symbol.xschem_ports(inverting, tmp_path / "run") == ["in", "out", "vdd", "vss"]


@pytest.mark.parametrize("case, message", [
    ("netlist/odd_stages.json", "inverting is false, but 3 stages invert"),
    ("netlist/even_inverting.json", "inverting is true, but 4 stages do not invert"),
    ("netlist/no_polarity.json", "has no inverting"),
])
def test_sizes_file_without_a_sound_polarity_writes_no_symbol(tmp_path, case, message):
    out = tmp_path / "driver.sym"
    run = generate(CASES / case, out)
    assert run.returncode == 1
    assert message in run.stderr
    assert not out.exists()


# Port list
def test_port_list_with_a_missing_port_fails():
    with pytest.raises(ViewError, match="lacks vss"):
        symbol.symbol_text(PORTS[:3], False)


def test_port_list_with_a_foreign_or_repeated_port_fails():
    with pytest.raises(ViewError, match="'en' is no port"):
        symbol.symbol_text([*PORTS, ("en", "input")], False)
    with pytest.raises(ViewError, match="names in more than once"):
        symbol.symbol_text([*PORTS, ("in", "input")], False)


def test_port_with_the_wrong_direction_fails():
    with pytest.raises(ViewError, match="out is an input"):
        symbol.symbol_text([PORTS[0], ("out", "input"), *PORTS[2:]], False)


def test_pins_follow_the_port_order():
    text = symbol.symbol_text([PORTS[3], *PORTS[:3]], False)
    assert [name for name, _, _ in symbol.symbol_pins(text)] == ["vss", "in", "out", "vdd"]


# Netlist reading and comparison
def test_comparison_fails_on_a_missing_or_moved_port():
    subckt = ["in", "out", "vdd", "vss"]
    with pytest.raises(ViewError):
        symbol.compare_ports(["in", "out", "vdd"], subckt)
    with pytest.raises(ViewError):
        symbol.compare_ports(subckt, ["in", "out", "vdd"])
    with pytest.raises(ViewError):
        symbol.compare_ports(["in", "out", "vss", "vdd"], subckt)
    symbol.compare_ports(list(subckt), subckt)


def test_subckt_ports_read_continuation_lines():
    text = "* head\n.SUBCKT driver\n+ in out vdd vss \n.ENDS\n"
    assert symbol.subckt_ports(text) == ["in", "out", "vdd", "vss"]


def test_netlist_without_the_subckt_or_the_instance_fails():
    with pytest.raises(ViewError, match="no .subckt driver"):
        symbol.subckt_ports(".subckt inverter in out vdd vss\n.ends\n")
    with pytest.raises(ViewError, match="no instance x1"):
        symbol.instance_ports("x2 in out vdd vss driver\n", "x1")
    with pytest.raises(ViewError, match="not of driver"):
        symbol.instance_ports("x1 in out vdd vss inverter\n", "x1")


def test_garbled_symbol_fails():
    with pytest.raises(ViewError, match="no pin"):
        symbol.symbol_pins("v {xschem version=3.4.7 file_version=1.2}\nL 4 0 0 10 0 {}\n")
    with pytest.raises(ViewError, match="no name"):
        symbol.symbol_pins("B 5 -2.5 -2.5 2.5 2.5 {dir=in}\n")
