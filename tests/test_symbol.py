"""The driver's xschem symbol against its Hdl21 netlist."""

import os
import subprocess
from pathlib import Path

import pytest

from shunt_tiles.driver.views import ViewError, symbol

ROOT = Path(__file__).resolve().parents[1]
HDL21_PYTHON = ROOT / "build" / "venv-hdl21" / "bin" / "python"
COMMITTED = ROOT / "views" / "driver.sym"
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
    swapped.write_text(symbol.symbol_text([PORTS[1], PORTS[0], *PORTS[2:]]))
    instance = symbol.xschem_ports(swapped, tmp_path / "run")
    assert instance == ["out", "in", "vdd", "vss"]
    with pytest.raises(ViewError, match="ports out in vdd vss"):
        symbol.compare_ports(instance, symbol.subckt_ports(built_netlist()))


def test_committed_symbol_is_the_generated_one(tmp_path):
    if not HDL21_PYTHON.is_file():
        pytest.fail(f"{HDL21_PYTHON} is missing; make build/venv-hdl21/ready creates it")
    out = tmp_path / "driver.sym"
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    run = subprocess.run([str(HDL21_PYTHON), "-m", "shunt_tiles.driver.views.symbol", str(out)], cwd=ROOT, env=environment,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stderr
    assert COMMITTED.read_text() == out.read_text()
    assert "written by python -m shunt_tiles.driver.views.symbol" in out.read_text()


# Port list
def test_port_list_with_a_missing_port_fails():
    with pytest.raises(ViewError, match="lacks vss"):
        symbol.symbol_text(PORTS[:3])


def test_port_list_with_a_foreign_or_repeated_port_fails():
    with pytest.raises(ViewError, match="'en' is no port"):
        symbol.symbol_text([*PORTS, ("en", "input")])
    with pytest.raises(ViewError, match="names in more than once"):
        symbol.symbol_text([*PORTS, ("in", "input")])


def test_port_with_the_wrong_direction_fails():
    with pytest.raises(ViewError, match="out is an input"):
        symbol.symbol_text([PORTS[0], ("out", "input"), *PORTS[2:]])


def test_pins_follow_the_port_order():
    text = symbol.symbol_text([PORTS[3], *PORTS[:3]])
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
