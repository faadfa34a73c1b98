"""The charge pump's schematic netlist, and one run of its bench."""

import math
from pathlib import Path

import pytest

from shunt_tiles import spice
from shunt_tiles.chargepump import cp_dc, schematic as chargepump

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "chargepump" / "cp_dc.sp"
THICK_OXIDE = {"sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"}


def subcircuit(text):
    """The .subckt line's words and the element lines up to .ends."""
    lines = [line.strip() for line in text.splitlines() if line.strip() and not line.startswith("*")]
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    assert len(starts) == 1, "the netlist must hold exactly one subcircuit"
    start = starts[0]
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return lines[start].split()[1:], lines[start + 1 : end]


# netlist

def test_ports_in_order():
    words, _ = subcircuit(chargepump.netlist())
    assert words == ["chargepump", "vdd", "vss", "iref", "up", "dn", "out"]


def foreign(text):
    """Element lines that are not a four-terminal thick-oxide kit device of l >= 0.5 um."""
    _, elements = subcircuit(text)
    bad = []
    for line in elements:
        words = line.split()
        plain = [word for word in words if "=" not in word]
        sizes = dict(word.split("=", 1) for word in words if "=" in word)
        if words[0][0] not in "Xx" or len(plain) != 6 or plain[-1] not in THICK_OXIDE or float(sizes.get("l", 0)) < 0.5:
            bad.append(line)
    return bad


def test_only_thick_oxide_kit_devices():
    _, elements = subcircuit(chargepump.netlist())
    assert len(elements) == len(chargepump.devices())
    assert foreign(chargepump.netlist()) == []
    for line in elements:
        sizes = dict(word.split("=") for word in line.split()[6:])
        assert 0.42 <= float(sizes["w"]) <= 5.0
        assert sizes["m"] == sizes["mult"]


@pytest.mark.parametrize("element", [
    "R1 out vss 1k",
    "C1 out vss 1p",
    "V1 up vss 1",
    "I1 vdd iref 50u",
    "E1 up vss out vss 1",
    "Xr out vss sky130_fd_pr__res_generic_po w=1 l=1",
    "Xthin out up vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15",
    "Xshort out up vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.45",
])
def test_foreign_elements_are_found(element):
    text = chargepump.netlist().replace(".ends", element + "\n.ends")
    assert foreign(text) == [element]


def test_every_device_in_one_group():
    names = [device.name for group in chargepump.groups() for device in group.devices]
    assert len(names) == len(set(names))
    assert {group.tile for group in chargepump.groups()} <= set(chargepump.TILES)


def test_main_writes_the_netlist(tmp_path):
    out = tmp_path / "spice" / "chargepump.spice"
    assert chargepump.main([str(out)]) == 0
    assert out.read_text() == chargepump.netlist()


# one run of the bench through our own runner

def bench_parts(text):
    """The deck's circuit and its control lines, without title, control block or .end."""
    lines = text.splitlines()[1:]
    start = lines.index(".control")
    stop = lines.index(".endc")
    body = [line for line in lines[:start] + lines[stop + 1 :] if line.strip().lower() != ".end"]
    return "\n".join(body), lines[start + 1 : stop]


def test_bench_at_tt_gives_a_finite_mismatch(tmp_path):
    body, control = bench_parts(DECK.read_text())
    body = "\n".join([".param vdd=3.3", chargepump.netlist(), body])
    deck = spice.compose("cp_dc at tt, 3.3 V", "tt", body, temp=27, control=control)
    folder = tmp_path / "run"
    spice.run(deck, folder)
    results = cp_dc.figures(cp_dc.read_sweep(folder / cp_dc.UP), cp_dc.read_sweep(folder / cp_dc.DOWN), 3.3)
    assert math.isfinite(results["mismatch_pct"])
    assert results["mismatch_pct"] < 2
    assert results["i_up_ua"] == pytest.approx(50, rel=0.05)
    assert results["i_dn_ua"] == pytest.approx(50, rel=0.05)


def test_ramp_agrees_with_operating_points_at_both_ends(tmp_path):
    # The deck sweeps the output with a slow ramp, so its currents must be those of a true DC
    # sweep. At 2.97 V and 2.8 V the amplifier moves the UP gate fastest; a ramp 40 times
    # faster put UP 0.3 % off there in our runs.
    body, control = bench_parts(DECK.read_text())
    ramp_control = control[: control.index("alterparam up_on=0")]
    schematic = "\n".join([".param vdd=2.97", chargepump.netlist(), body])
    ramp = spice.compose("cp_dc ramp at tt, 2.97 V", "tt", schematic, temp=27, control=ramp_control)
    spice.run(ramp, tmp_path / "ramp")
    sweep = cp_dc.read_sweep(tmp_path / "ramp" / cp_dc.UP)

    held = schematic.replace("pwl(0 0.5 460m 2.8)", "2.8")
    assert held != schematic
    points = ["op", "let at_top = i(vout)", "print at_top", "alter vout 0.5", "op", "let at_bottom = i(vout)",
              "print at_bottom"]
    deck = spice.compose("cp_dc points at tt, 2.97 V", "tt", held, temp=27, control=["set numdgt=10", *points])
    found = spice.run(deck, tmp_path / "points", measures=("at_top", "at_bottom"))
    assert sweep.current[-1] == pytest.approx(found["at_top"], rel=2e-4)
    assert sweep.current[0] == pytest.approx(found["at_bottom"], rel=2e-4)
