"""Tests of the stand-in check on a run folder of our own, with signoff sim replaced."""

import pytest

from shunt_tiles import crossings, stand_in

DECK = """* edges, with its figures written in
.include cells.spice
vdd vdd 0 3
vin in 0 pulse(0 3 1n 50p 50p 1n 2n)
xdut in out vdd 0 driver
.tran 10p 3n
.meas tran out_max max v(out)
{measures}
.end
"""

NETLIST = """* driver, extracted by Magic
.subckt driver in out vdd vss
Rw0 in out 1k
Cw0 out vss 10f
.ends driver
"""

LIMITS = ["--max", "t_rise_ps=200", "--max", "t_fall_ps=200"]


def measures(rise, fall):
    return f".meas tran t_rise_ps param='{rise}'\n.meas tran t_fall_ps param='{fall}'\n.meas tran c_in_ff param='12.5'"


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A fake signoff sim whose run folder holds the deck with the given measures, and the netlist to place."""
    netlist = tmp_path / "driver.hrhc.spice"
    netlist.write_text(NETLIST)

    def make(lines):
        folder = tmp_path / "sim"
        folder.mkdir(exist_ok=True)
        (folder / "run.sp").write_text(DECK.format(measures=lines))
        (folder / "cells.spice").write_text("* the nominal extraction, which must be replaced\n")
        monkeypatch.setattr(crossings, "signoff_sim", lambda *args, **options: (folder, ""))
        return netlist

    return make


def check(tmp_path, netlist, *extra):
    return stand_in.main(["edges", str(netlist), "--corner", "ss_hot", "--vdd", "2.97", *LIMITS, "--show", "c_in_ff",
                          "--record", str(tmp_path / "record.txt"), "--work", str(tmp_path / "work"), *extra])


def test_figures_just_under_the_limits_pass(tmp_path, bench, capsys):
    netlist = bench(measures(199.99, 199.99))
    assert check(tmp_path, netlist) == 0
    printed = capsys.readouterr().out
    assert "t_rise_ps = 199.99 (limit 200, under by 0.01)" in printed and "c_in_ff = 12.50" in printed
    assert (tmp_path / "record.txt").read_text() == printed
    assert "Rw0 in out 1k" in (tmp_path / "work" / "edges_driver_hrhc" / "cells.spice").read_text()


@pytest.mark.parametrize("rise, fall, over", [(200.01, 199.99, "t_rise_ps"), (199.99, 200.01, "t_fall_ps")])
def test_either_edge_just_over_fails(tmp_path, bench, capsys, rise, fall, over):
    netlist = bench(measures(rise, fall))
    assert check(tmp_path, netlist) == 1
    printed = capsys.readouterr().out
    assert f"{over} = 200.01 (limit 200, over by 0.01)" in printed and "stand_in: past a limit" in printed


def test_missing_netlist_can_not_run(tmp_path, bench, capsys):
    bench(measures(150, 150))
    assert check(tmp_path, tmp_path / "none.spice") == 2
    assert "does not exist" in capsys.readouterr().err
    assert "could not run, so it fails" in (tmp_path / "record.txt").read_text()


def test_deck_without_the_measures_can_not_run(tmp_path, bench, capsys):
    netlist = bench(".meas tran c_in_ff param='12.5'")
    assert check(tmp_path, netlist) == 2
    assert "measure t_rise_ps printed nothing" in capsys.readouterr().err


def test_netlist_with_other_ports_can_not_run(tmp_path, bench, capsys):
    netlist = bench(measures(150, 150))
    netlist.write_text(NETLIST.replace(".subckt driver in out vdd vss", ".subckt driver in out vss vdd"))
    assert check(tmp_path, netlist) == 2
    assert "the ports of driver are in out vss vdd, not in out vdd vss" in capsys.readouterr().err


@pytest.mark.parametrize("figures", [{"t_rise_ps": 150.0}, {"t_rise_ps": 150.0, "t_fall_ps": float("nan")}])
def test_missing_or_unfinished_figure_is_not_judged(figures):
    with pytest.raises(stand_in.StandInError, match="no finite t_fall_ps"):
        stand_in.judge(figures, [("t_rise_ps", 200.0), ("t_fall_ps", 200.0)])


@pytest.mark.parametrize("text", ["t_rise_ps", "t_rise_ps=", "=200", "t_rise_ps=x", "t_rise_ps=nan"])
def test_garbled_limit_is_refused(text):
    with pytest.raises(SystemExit):
        stand_in.main(["edges", "x.spice", "--corner", "ss_hot", "--vdd", "2.97", "--max", text])


@pytest.mark.parametrize("eye, past", [(89.99, True), (90.01, False)])
def test_figure_either_side_of_a_lower_limit(eye, past):
    lines, found = stand_in.judge({"eye_height_pct": eye}, [], [("eye_height_pct", 90.0)])
    assert found is past
    assert lines == [f"eye_height_pct = {eye:.2f} (least 90, {'under' if past else 'over'} by 0.01)"]


@pytest.mark.parametrize("rise, eye", [(200.01, 95.0), (150.0, 89.99)])
def test_either_kind_of_limit_alone_fails_the_run(rise, eye):
    lines, found = stand_in.judge({"t_rise_ps": rise, "eye_height_pct": eye}, [("t_rise_ps", 200.0)],
                                  [("eye_height_pct", 90.0)])
    assert found and len(lines) == 2


def test_run_without_any_limit_is_refused():
    with pytest.raises(SystemExit):
        stand_in.main(["edges", "x.spice", "--corner", "ss_hot", "--vdd", "2.97", "--show", "c_in_ff"])
