"""The VCO's schematic, and its bench against separate runs of the ring."""

import os
import re
import subprocess
from pathlib import Path

import pytest

from shunt_tiles import spice
from shunt_tiles.params import check_mos
from shunt_tiles.pll import vco, vco_post

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "pll" / "vco.sp"
VDD = 3.3
MEASURE = re.compile(r"^(\w+)\s*=\s*(\S+)", re.MULTILINE)


# schematic

def test_ports_and_devices():
    text = vco.netlist()
    assert f".subckt vco {' '.join(vco.PORTS)}" in text
    for device in vco.devices():
        if hasattr(device, "device"):
            assert device.device in (vco.NFET, vco.PFET)
            check_mos(device.device, device.w, device.l, device.nf)


def test_every_net_has_two_ends():
    nets = {}
    for device in vco.devices():
        pins = (device.drain, device.gate, device.source) if hasattr(device, "gate") else (device.top, device.bottom)
        for net in pins:
            nets[net] = nets.get(net, 0) + 1
    lonely = [net for net, count in nets.items() if count < 2 and net not in vco.PORTS]
    assert not lonely


# simulations at tt, 3.3 V

def ngspice(folder, body):
    folder.mkdir(parents=True, exist_ok=True)
    deck = "\n".join(["* vco test", spice.model_lib("tt"), f".param vdd={VDD}", ".temp 27", vco.netlist(), body, ""])
    (folder / "deck.sp").write_text(deck)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:]
    assert not spice.error_lines(done.stdout), spice.error_lines(done.stdout)
    return done.stdout


def ring_ghz(folder, vctrl):
    """Frequency over 20 periods of the ring, where r1 rises past r2, from ngspice's own measures."""
    log = ngspice(folder, "\n".join([
        "vdd vdd 0 {vdd}", "vss vss 0 0", "iref vdd iref 50u", f"vctrl vctrl 0 {vctrl}",
        "xdut vdd vss vctrl iref clk vco", "cload clk 0 50f",
        ".tran 5p 45n 15n",
        ".meas tran first when v(xdut.r1)=v(xdut.r2) rise=5",
        ".meas tran last when v(xdut.r1)=v(xdut.r2) rise=25",
        ".end",
    ]))
    found = dict(MEASURE.findall(log))
    return 20 / (float(found["last"]) - float(found["first"])) * 1e-9


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("vco_bench")
    ngspice(folder, DECK.read_text().split("\n", 1)[1])
    return vco_post.figures_of(folder, VDD)


def test_bench_frequency_against_the_ring_alone(bench, tmp_path):
    assert ring_ghz(tmp_path, vco_post.VCTRL_HIGH) == pytest.approx(bench["f_high_ghz"], rel=0.02)


def test_gain_against_a_chord_of_two_runs(bench, tmp_path):
    centre = bench["vctrl_1ghz_v"]
    below = ring_ghz(tmp_path / "below", centre - 0.05)
    above = ring_ghz(tmp_path / "above", centre + 0.05)
    assert (above - below) / 0.1 == pytest.approx(bench["kvco_ghz_v"], rel=0.1)
