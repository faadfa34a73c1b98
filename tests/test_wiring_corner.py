"""Tests of the wiring corner scaler."""

import pytest

from shunt_tiles import wiring_corner

NETLIST = """* extracted
.subckt driver in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1932 pd=1.66 as=0.1932 ps=1.66 w=1.38 l=0.5
Cw0 in out 2.0e-16
Cw1 in vss 3e-16
Rw0 out out__1 100
.ends
"""


def test_capacitors_and_resistors_scale_and_devices_stay():
    text, counts = wiring_corner.scale(NETLIST, 2.0, 1.5)
    lines = text.splitlines()
    assert "Cw0 in out 4e-16" in lines and "Cw1 in vss 6e-16" in lines and "Rw0 out out__1 150" in lines
    assert NETLIST.splitlines()[2] in lines
    assert counts == {"C": 2, "R": 1}


def test_factors_of_one_change_no_value():
    text, _ = wiring_corner.scale(NETLIST, 1.0, 1.0)
    assert [float(line.split()[3]) for line in text.splitlines() if line[:1] in "CR"] == [2e-16, 3e-16, 100.0]


@pytest.mark.parametrize("cap, res", [(0, 1.0), (1.0, -1.0), (float("nan"), 1.0), (True, 1.0)])
def test_bad_factor_fails(cap, res):
    with pytest.raises(wiring_corner.CornerError, match="factor"):
        wiring_corner.scale(NETLIST, cap, res)


@pytest.mark.parametrize("line", ["Cw2 in vss 3e-16 $ note", "Cw2 in vss 3p", "Rw2 in vss"])
def test_garbled_element_fails(line):
    with pytest.raises(wiring_corner.CornerError, match="expected NAME NODE NODE VALUE"):
        wiring_corner.scale(NETLIST + line + "\n", 2.0, 1.5)


def test_netlist_without_capacitors_fails():
    with pytest.raises(wiring_corner.CornerError, match="no extracted capacitor"):
        wiring_corner.scale(".subckt driver in out\n.ends\n", 2.0, 1.5)


def test_command_copies_the_run(tmp_path, capsys):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.sp").write_text("* run\n.include cells.spice\n.end\n")
    (run / "cells.spice").write_text(NETLIST)
    assert wiring_corner.main([str(run), str(tmp_path / "copy"), "--cap", "2", "--res", "1"]) == 0
    assert "an upper bound of the wiring corner" in capsys.readouterr().out
    assert "Cw1 in vss 6e-16" in (tmp_path / "copy" / "cells.spice").read_text()
    assert (tmp_path / "copy" / "run.sp").read_text() == "* run\n.include cells.spice\n.end\n"
    assert wiring_corner.main([str(tmp_path / "none"), str(tmp_path / "other")]) == 1
    assert "does not exist" in capsys.readouterr().err
