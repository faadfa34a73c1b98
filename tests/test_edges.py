"""The edges deck, generated for the polarity of the sizes file."""

import os
import subprocess
from pathlib import Path

import pytest

from shunt_tiles import spice
from shunt_tiles.driver import edges

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
HDL21_PYTHON = ROOT / "build" / "venv-hdl21" / "bin" / "python"
COMMITTED_DECK = ROOT / "benches" / "driver" / "edges.sp"
COMMITTED_SIZES = ROOT / "src" / "shunt_tiles" / "driver" / "sizing.json"
FIVE_STAGES = CASES / "driver_five_stages.json"
MEASURES = ("rise_s", "fall_s", "delay_rise_s", "delay_fall_s", "t_rise_ps", "t_fall_ps", "t_delay_ps", "c_in_ff")


def schematic(sizes, folder):
    """The driver's Hdl21 netlist for a sizes file, as make writes build/spice/driver.spice."""
    if not HDL21_PYTHON.is_file():
        pytest.fail(f"{HDL21_PYTHON} is missing; make build/venv-hdl21/ready creates it")
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    command = [str(HDL21_PYTHON), "-m", "shunt_tiles.netlist", "--sizing", str(sizes), "--out", str(folder)]
    done = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return (Path(folder) / "driver.spice").read_text()


def run_deck(text, netlist, folder, vdd=3.3):
    """A deck's figures at tt, 27 C with the netlist as its driver."""
    lines = [line for line in text.splitlines()[1:] if line.strip().lower() != ".end"]
    body = "\n".join([f".param vdd={vdd:g}", netlist, *lines])
    return spice.run(spice.compose("edges at tt, 27 C", "tt", body, temp=27), folder, MEASURES)


@pytest.fixture(scope="module")
def five_stages(tmp_path_factory):
    return schematic(FIVE_STAGES, tmp_path_factory.mktemp("five_stages"))


# the generated text

def test_committed_deck_is_the_generated_one(tmp_path):
    out = tmp_path / "edges.sp"
    assert edges.main([str(COMMITTED_SIZES), str(out)]) == 0
    assert out.read_bytes() == COMMITTED_DECK.read_bytes()


def test_both_polarities_share_title_and_figures():
    plain, inverted = edges.deck(False).splitlines(), edges.deck(True).splitlines()
    assert plain[0] == inverted[0] == COMMITTED_DECK.read_text().splitlines()[0]
    assert plain[1].startswith("* Generated from the sizes file by `python -m shunt_tiles.driver.edges")

    def measures(lines):
        return [line.split()[2] for line in lines if line.startswith(".meas")]
    assert measures(plain) == measures(inverted)


def test_inverting_deck_times_each_output_edge_from_the_other_input_edge():
    lines = edges.deck(True).splitlines()
    assert ".meas tran delay_rise_s trig v(in) val={0.5*vdd} fall=2 targ v(out) val={0.5*vdd} rise=2" in lines
    assert ".meas tran delay_fall_s trig v(in) val={0.5*vdd} rise=2 targ v(out) val={0.5*vdd} fall=2" in lines
    plain = edges.deck(False).splitlines()
    assert ".meas tran delay_rise_s trig v(in) val={0.5*vdd} rise=2 targ v(out) val={0.5*vdd} rise=2" in plain


@pytest.mark.parametrize("case, message", [
    ("netlist/odd_stages.json", "inverting is false, but 3 stages invert"),
    ("netlist/no_polarity.json", "has no inverting"),
    ("netlist/garbled.json", "is not valid JSON"),
])
def test_sizes_file_without_a_sound_polarity_writes_nothing(tmp_path, capsys, case, message):
    out = tmp_path / "edges.sp"
    with pytest.raises(SystemExit) as stop:
        edges.main([str(CASES / case), str(out)])
    assert stop.value.code == 1
    assert message in capsys.readouterr().err
    assert not out.exists()


# five stages on the schematic

def test_five_stages_give_both_edges_and_a_positive_delay(five_stages, tmp_path):
    found = run_deck(edges.deck(True), five_stages, tmp_path / "inverting")
    print(f"\nfive stages at tt, 27 C, 3.3 V: {found}")
    assert 0 < found["t_rise_ps"] < 200 and 0 < found["t_fall_ps"] < 200
    assert found["delay_rise_s"] > 0 and found["delay_fall_s"] > 0
    assert found["t_delay_ps"] == pytest.approx(max(found["delay_rise_s"], found["delay_fall_s"]) * 1e12)
    assert found["t_delay_ps"] < 1000
    assert 0 < found["c_in_ff"] < 20


def test_five_stages_in_the_deck_for_the_other_polarity_read_a_negative_delay(five_stages, tmp_path):
    found = run_deck(edges.deck(False), five_stages, tmp_path / "following")
    print(f"\nfive stages, edges paired as for an even count: {found}")
    assert found["delay_rise_s"] < 0 < found["delay_fall_s"]
