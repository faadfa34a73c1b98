"""Netlist generators, run in build/venv-hdl21 because this venv has no Hdl21."""

import json
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

from shunt_tiles.examples import examples

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"
HDL21_PYTHON = ROOT / "build" / "venv-hdl21" / "bin" / "python"
KIT_PREFIX = "sky130_fd_pr__"
CONFIG = ROOT / "signoff" / "driver.toml"
EXAMPLE_NAMES = [example.name for example in examples()]
CELLS = ("driver", *EXAMPLE_NAMES)


def _environment(**extra):
    environment = dict(os.environ)
    environment["PYTHONPATH"] = str(ROOT / "src")
    environment.update(extra)
    return environment


@pytest.fixture(scope="session")
def hdl21_python():
    if not HDL21_PYTHON.is_file():
        pytest.fail(
            f"{HDL21_PYTHON} is missing; create it with "
            "'python3 -m venv build/venv-hdl21 && build/venv-hdl21/bin/pip install hdl21==7.0.0 sky130-hdl21==7.0.0'"
        )
    return HDL21_PYTHON


def generate(python, sizing, out, *flags, **environment):
    command = [str(python), "-m", "shunt_tiles.netlist", *(["--sizing", str(sizing)] if sizing else []), *flags, "--out", str(out)]
    return subprocess.run(command, cwd=ROOT, env=_environment(**environment), capture_output=True, text=True, timeout=120)


def parse(text):
    """Subcircuits as name: (ports, [(instance, nodes, model, parameters)])."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            assert current not in subcircuits, f"{current} is defined twice"
            subcircuits[current] = (words[2:], [])
        elif head == ".ends":
            current = None
        elif head.startswith("x") and current:
            nodes = [word for word in words[1:] if "=" not in word]
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = value.strip("'")
            subcircuits[current][1].append((words[0], nodes[:-1], nodes[-1], parameters))
        else:
            raise AssertionError(f"unexpected line: {line}")
    return subcircuits


@pytest.fixture(scope="module")
def generated(hdl21_python, tmp_path_factory):
    out = tmp_path_factory.mktemp("spice")
    result = generate(hdl21_python, CASES / "sizing.json", out, "--examples")
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{cell}.spice" for cell in CELLS)
    return {cell: (out / f"{cell}.spice").read_text() for cell in CELLS}


def sizing_case(name="sizing.json"):
    return json.loads((CASES / name).read_text())


def check_device(device, kind, nodes, w, l, nf):
    _, device_nodes, model, parameters = device
    assert model == KIT_PREFIX + kind
    assert device_nodes == nodes
    assert set(parameters) == {"w", "l", "m"}
    assert float(parameters["w"]) == w
    assert float(parameters["l"]) == l
    assert int(parameters["m"]) == nf


# Driver
def test_driver_ports_in_order(generated):
    ports, _ = parse(generated["driver"])["driver"]
    assert ports == ["in", "out", "vdd", "vss"]


def test_stages_follow_sizing(generated):
    sizing = sizing_case()
    stages = sizing["stages"]
    subcircuits = parse(generated["driver"])
    _, instances = subcircuits["driver"]
    assert len(instances) == len(stages)

    nets = ["in", *(f"n{index}" for index in range(1, len(stages))), "out"]
    for index, (instance, stage) in enumerate(zip(instances, stages)):
        _, nodes, model, parameters = instance
        assert nodes == [nets[index], nets[index + 1], "vdd", "vss"]
        assert parameters == {}

        ports, devices = subcircuits[model]
        assert ports == ["in", "out", "vdd", "vss"]
        assert len(devices) == 2
        nmos, pmos = sorted(devices, key=lambda device: device[2])
        check_device(nmos, "nfet_g5v0d10v5", ["out", "in", "vss", "vss"], stage["wn_um"], sizing["l_um"], stage["nf_n"])
        check_device(pmos, "pfet_g5v0d10v5", ["out", "in", "vdd", "vdd"], stage["wp_um"], sizing["l_um"], stage["nf_p"])
        assert f"nfn{stage['nf_n']}_" in model and f"nfp{stage['nf_p']}_" in model


def test_case_has_unequal_counts_both_ways():
    stages = sizing_case()["stages"]
    assert any(stage["nf_n"] > stage["nf_p"] for stage in stages)
    assert any(stage["nf_n"] < stage["nf_p"] for stage in stages)


def test_one_subcircuit_per_size(generated):
    subcircuits = parse(generated["driver"])
    models = [model for _, _, model, _ in subcircuits["driver"][1]]
    assert len(set(models)) == len(models) == 4
    assert set(subcircuits) == {"driver", *models}


def test_driver_is_self_contained(generated):
    text = generated["driver"]
    assert not re.search(r"^\s*\.(include|inc|lib)\b", text, re.IGNORECASE | re.MULTILINE)
    subcircuits = parse(text)
    assert not any(name.startswith(KIT_PREFIX) for name in subcircuits)
    for _, devices in subcircuits.values():
        for _, _, model, _ in devices:
            assert model in subcircuits or model.startswith(KIT_PREFIX)


# Tile examples
@pytest.mark.parametrize("example", examples(), ids=EXAMPLE_NAMES)
def test_example_netlist_follows_the_list(generated, example):
    subcircuits = parse(generated[example.name])
    assert list(subcircuits) == [example.name]
    ports, devices = subcircuits[example.name]
    assert ports == list(example.ports)
    values = example.parameters
    if example.tile == "mos":
        assert len(devices) == 1
        check_device(devices[0], values["device"], ["d", "g", "s", "b"], values["w"], values["l"], values["nf"])
    elif example.tile == "inverter":
        nmos, pmos = sorted(devices, key=lambda device: device[2])
        check_device(nmos, "nfet_g5v0d10v5", ["out", "in", "vss", "vss"], values["wn"], values["l"], values["nf_n"])
        check_device(pmos, "pfet_g5v0d10v5", ["out", "in", "vdd", "vdd"], values["wp"], values["l"], values["nf_p"])


def test_example_netlists_are_the_schematics_in_signoff():
    with CONFIG.open("rb") as stream:
        cells = {cell["name"]: cell for cell in tomllib.load(stream)["cell"]}
    for example in examples():
        assert cells[example.name]["schematic"] == f"build/spice/{example.name}.spice"
        assert cells[example.name]["ports"].split() == list(example.ports)


def test_sizing_alone_writes_the_driver_alone(hdl21_python, tmp_path):
    result = generate(hdl21_python, CASES / "sizing.json", tmp_path)
    assert result.returncode == 0, result.stderr
    assert [path.name for path in tmp_path.iterdir()] == ["driver.spice"]


def test_nothing_asked_is_refused(hdl21_python, tmp_path):
    result = generate(hdl21_python, None, tmp_path / "spice")
    assert result.returncode == 2
    assert "give --sizing, --examples or both" in result.stderr
    assert not (tmp_path / "spice").exists()


GARBLED_EXAMPLES = """
import sys
from shunt_tiles import examples
from shunt_tiles.netlist.__main__ import main

examples.EXAMPLES = examples.EXAMPLES[:1] + (("mos_bad", "mos", {sizes}),)
sys.exit(main(["--examples", "--out", sys.argv[1]]))
"""


@pytest.mark.parametrize("sizes, fragments", [
    ('{"device": "nfet_g5v0d10v5", "l": 0.5, "nf": 2}', ["example mos_bad", "parameter w is missing"]),
    ('{"device": "nfet_g5v0d10v5", "w": "wide", "l": 0.5, "nf": 2}', ["example mos_bad", "w = 'wide'"]),
    ('{"device": "nfet_g5v0d10v5", "w": 1.0, "l": 0.5, "nf": 0}', ["example mos_bad", "nf = 0"]),
], ids=["w_missing", "w_text", "nf_under"])
def test_bad_example_fails_and_writes_nothing(hdl21_python, tmp_path, sizes, fragments):
    out = tmp_path / "spice"
    probe = GARBLED_EXAMPLES.format(sizes=sizes)
    result = subprocess.run([str(hdl21_python), "-c", probe, str(out)], cwd=ROOT, env=_environment(), capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 1
    assert result.stderr.startswith("netlist: error: ")
    for fragment in fragments:
        assert fragment in result.stderr
    assert not out.exists()


def test_sizes_at_the_limits_pass_and_share(hdl21_python, tmp_path):
    result = generate(hdl21_python, CASES / "at_limits.json", tmp_path)
    assert result.returncode == 0, result.stderr

    subcircuits = parse((tmp_path / "driver.spice").read_text())
    models = [model for _, _, model, _ in subcircuits["driver"][1]]
    assert len(models) == 2 and models[0] == models[1]
    nmos, pmos = sorted(subcircuits[models[0]][1], key=lambda device: device[2])
    check_device(nmos, "nfet_g5v0d10v5", ["out", "in", "vss", "vss"], 0.42, 0.5, 1)
    check_device(pmos, "pfet_g5v0d10v5", ["out", "in", "vdd", "vdd"], 5.0, 0.5, 1)


# Repeatability
def test_same_input_same_bytes(hdl21_python, tmp_path):
    first, second = tmp_path / "first", tmp_path / "second" / "deeper"
    for out, seed in ((first, "1"), (second, "2")):
        result = generate(hdl21_python, CASES / "sizing.json", out, "--examples", PYTHONHASHSEED=seed)
        assert result.returncode == 0, result.stderr

    for cell in CELLS:
        text = (first / f"{cell}.spice").read_bytes()
        assert text == (second / f"{cell}.spice").read_bytes()
        assert str(tmp_path).encode() not in text
        assert str(ROOT).encode() not in text


# Bad input
BAD_SIZING = [
    ("w_under.json", ["stage 2", "NMOS", "w = 0.415", "under the minimum"]),
    ("w_over.json", ["stage 2", "PMOS", "w = 5.005", "over the set maximum"]),
    ("w_off_grid.json", ["stage 3", "PMOS", "w = 4.0013", "off the 0.005 um grid"]),
    ("l_under.json", ["l = 0.495", "under the minimum"]),
    ("nf_under.json", ["stage 2", "NMOS", "nf = 0", "under the minimum"]),
    ("nf_p_under.json", ["stage 3", "PMOS", "nf = 0", "under the minimum"]),
    ("nf_fraction.json", ["stage 2", "NMOS", "nf = 2.5", "integer"]),
    ("nf_p_text.json", ["stage 4", "PMOS", "nf = '32'", "integer"]),
    ("nf_n_missing.json", ["stage 2 has no nf_n"]),
    ("nf_p_missing.json", ["stage 3 has no nf_p"]),
    ("one_count.json", ["stage 1 has no nf_n"]),
    ("finger_max_over.json", ["finger_max = 5.005", "over the library maximum"]),
    ("wn_nan.json", ["stage 2", "wn_um", "not a finite number"]),
    ("wn_text.json", ["stage 2", "wn_um", "must be a number"]),
    ("wp_missing.json", ["stage 2", "has no wp_um"]),
    ("no_length.json", ["has no l_um"]),
    ("no_stages.json", ["non-empty list of stages"]),
    ("odd_stages.json", ["inverting is false, but 3 stages invert the signal"]),
    ("even_inverting.json", ["inverting is true, but 4 stages do not invert the signal"]),
    ("no_polarity.json", ["has no inverting"]),
    ("not_object.json", ["must hold a JSON object"]),
    ("garbled.json", ["is not valid JSON"]),
    ("does_not_exist.json", ["does not exist"]),
]


@pytest.mark.parametrize("case, fragments", BAD_SIZING, ids=[case for case, _ in BAD_SIZING])
def test_bad_sizing_fails_and_writes_nothing(hdl21_python, tmp_path, case, fragments):
    out = tmp_path / "spice"
    result = generate(hdl21_python, CASES / case, out)
    assert result.returncode == 1
    assert result.stderr.startswith("netlist: error: ")
    for fragment in fragments:
        assert fragment in result.stderr
    assert not out.exists()


API_PROBE = """
import json
from shunt_tiles.netlist.generators import driver, inverter, mos
from shunt_tiles.params import ParameterError

calls = {
    "thin-oxide device": lambda: mos("nfet_01v8", 2.0),
    "full model name": lambda: mos("sky130_fd_pr__nfet_g5v0d10v5", 2.0),
    "w under": lambda: mos("nfet_g5v0d10v5", 0.415),
    "w over": lambda: mos("pfet_g5v0d10v5", 5.005),
    "l under": lambda: mos("nfet_g5v0d10v5", 2.0, l=0.495),
    "nf under": lambda: mos("nfet_g5v0d10v5", 2.0, nf=0),
    "inverter PMOS over": lambda: inverter(2, 2.0, 2, 5.005),
    "inverter PMOS count under": lambda: inverter(2, 2.0, 0, 4.0),
    "inverter NMOS count under": lambda: inverter(0, 2.0, 2, 4.0),
    "no stages": lambda: driver([]),
    "stage 2 NMOS under": lambda: driver([(1, 1.5, 2, 4.0), (2, 0.3, 4, 4.0)]),
    "stage 2 PMOS count": lambda: driver([(1, 1.5, 2, 4.0), (2, 2.0, 1.5, 4.0)]),
}
found = {}
for label, call in calls.items():
    try:
        call()
        found[label] = None
    except ParameterError as error:
        found[label] = str(error)
print(json.dumps(found))
"""

API_ERRORS = {
    "thin-oxide device": ["device 'nfet_01v8' is unknown"],
    "full model name": ["device 'sky130_fd_pr__nfet_g5v0d10v5' is unknown"],
    "w under": ["w = 0.415", "under the minimum"],
    "w over": ["w = 5.005", "over the set maximum"],
    "l under": ["l = 0.495", "under the minimum"],
    "nf under": ["nf = 0", "under the minimum"],
    "inverter PMOS over": ["PMOS", "w = 5.005"],
    "inverter PMOS count under": ["PMOS", "nf = 0"],
    "inverter NMOS count under": ["NMOS", "nf = 0"],
    "no stages": ["stages is empty"],
    "stage 2 NMOS under": ["stage 2 NMOS", "w = 0.3"],
    "stage 2 PMOS count": ["stage 2 PMOS", "nf = 1.5", "integer"],
}


def test_generators_refuse_illegal_parameters(hdl21_python):
    result = subprocess.run([str(hdl21_python), "-c", API_PROBE], cwd=ROOT, env=_environment(), capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    found = json.loads(result.stdout)
    assert set(found) == set(API_ERRORS)
    for label, fragments in API_ERRORS.items():
        assert found[label] is not None, f"{label} was accepted"
        for fragment in fragments:
            assert fragment in found[label], label


NON_FINITE_PROBE = """
from shunt_tiles.netlist.generators import mos
from shunt_tiles.params import ParameterError

try:
    mos("nfet_g5v0d10v5", {w}, l={l})
except ParameterError as error:
    print(error)
else:
    print("accepted")
"""


# NaN fails every limit comparison, so check_mos must refuse it before comparing
@pytest.mark.parametrize("w, l", [("float('nan')", "0.5"), ("2.0", "float('inf')")], ids=["w_nan", "l_inf"])
def test_generators_refuse_non_finite_sizes(hdl21_python, w, l):
    probe = NON_FINITE_PROBE.format(w=w, l=l)
    result = subprocess.run([str(hdl21_python), "-c", probe], cwd=ROOT, env=_environment(), capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() != "accepted"


# Sizes that the layout refuses must be refused by the netlist with the same words
BOTH_VIEWS = {
    "mos w": ("mos", ["nfet_g5v0d10v5", 2.0013, 0.5, 2], ["w = 2.0013 um is off the 0.005 um grid"]),
    "mos l": ("mos", ["pfet_g5v0d10v5", 2.0, 0.5025, 2], ["l = 0.5025 um is off the 0.005 um grid"]),
    "mos w text": ("mos", ["nfet_g5v0d10v5", "2.0", 0.5, 2], ["w = '2.0' is not a finite number"]),
    "inverter wp": ("inverter", [2, 1.0, 3, 1.0013, 0.5], ["PMOS: w = 1.0013 um is off the"]),
    "mirror w": ("mirror", ["nfet_g5v0d10v5", 2.0013, 1.0, 2, 2], ["w = 2.0013 um is off the"]),
    "pair l": ("pair", ["pfet_g5v0d10v5", 2.0, 1.3025, 4], ["l = 1.3025 um is off the"]),
    "guard box": ("guard", ["p", [0.0, 0.0, 4.0013, 3.0]], ["box = (0.0, 0.0, 4.0013, 3.0) is off the 0.005 um grid"]),
    "guard box text": ("guard", ["p", "0 0 4 3"], ["box = '0 0 4 3' is not (left, bottom, right, top)"]),
    "mos just inside": ("mos", ["nfet_g5v0d10v5", 2.005, 0.505, 2], None),
    "guard just inside": ("guard", ["n", [0.0, 0.0, 4.005, 3.0]], None),
}

VIEW_PROBE = """
import json, sys
from shunt_tiles.params import ParameterError
{call}
found = {{}}
for label, (tile, arguments, _) in json.loads(sys.argv[1]).items():
    if tile == "guard" and isinstance(arguments[1], list):
        arguments[1] = tuple(arguments[1])
    try:
        call(tile, arguments)
        found[label] = None
    except ParameterError as error:
        found[label] = str(error)
print(json.dumps(found))
"""

LAYOUT_CALL = """
from shunt_tiles import layout
from shunt_tiles.tiles import guard, inverter, mirror, mos, pair

def call(tile, arguments):
    if tile == "guard":
        return guard.build(layout.new_layout(), *arguments)
    tiles = {"mos": mos, "inverter": inverter, "mirror": mirror, "pair": pair}
    return tiles[tile].build(layout.new_layout(), *arguments)
"""

NETLIST_CALL = """
from shunt_tiles.netlist import generators

def call(tile, arguments):
    return getattr(generators, tile)(*arguments)
"""


def refusals(python, call):
    probe = VIEW_PROBE.format(call=call)
    result = subprocess.run([str(python), "-c", probe, json.dumps(BOTH_VIEWS)], cwd=ROOT, env=_environment(),
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    return json.loads(result.stdout)


def test_both_views_refuse_alike(hdl21_python):
    drawn = refusals(ROOT / "build" / "venv" / "bin" / "python", LAYOUT_CALL)
    netlisted = refusals(hdl21_python, NETLIST_CALL)
    assert netlisted == drawn
    for label, (_, _, fragments) in BOTH_VIEWS.items():
        if fragments is None:
            assert netlisted[label] is None, label
        else:
            assert netlisted[label] is not None, f"{label} was accepted"
            for fragment in fragments:
                assert fragment in netlisted[label], label


# Simulation
SANITY_DECK = """* netlist sanity at tt
.lib {kit} tt
{includes}
vdd vdd 0 3.3
vn dn 0 3.3
xn dn vdd 0 0 mos_nfet_w5_nf1
vn16 dn16 0 3.3
xn16 dn16 vdd 0 0 mos_nfet_w5_nf16
vp dp 0 0
xp dp 0 vdd vdd mos_pfet_w5_nf1
vp16 dp16 0 0
xp16 dp16 0 vdd vdd mos_pfet_w5_nf16
vo wide 0 3.3
xwide vdd wide vdd 0 inverter_nfn16_wn2_nfp32_wp4_l0p5
vq widep 0 0
xwidep 0 widep vdd 0 inverter_nfn16_wn2_nfp32_wp4_l0p5
vlow low 0 0
xlow low out_low vdd 0 driver
xhigh vdd out_high vdd 0 driver
.control
op
print -i(vn)/5
print -i(vn16)/80
print i(vp)/5
print i(vp16)/80
print -i(vo)/32
print i(vq)/128
print v(out_low)
print v(out_high)
print v(xlow.n3)
.endc
.end
"""


def test_devices_conduct_in_ngspice(generated, tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    kit = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert kit.is_file(), f"{kit} does not exist"

    for cell in CELLS:
        (tmp_path / f"{cell}.spice").write_text(generated[cell])
    deck = tmp_path / "sanity.sp"
    includes = "\n".join(f".include {tmp_path}/{cell}.spice" for cell in CELLS)
    deck.write_text(SANITY_DECK.format(kit=kit, includes=includes))
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, env=_environment(SPICE_USERINIT_DIR=str(ROOT)),
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"^\s*error\b", log, re.IGNORECASE | re.MULTILINE), log

    values = dict(re.findall(r"^(\S+) = ([-+0-9.e]+)\s*$", log, re.MULTILINE))
    assert len(values) == 9, log
    nmos_per_um = float(values["-i(vn)/5"])
    pmos_per_um = float(values["i(vp)/5"])
    wide_per_um = float(values["-i(vo)/32"])
    wide_p_per_um = float(values["i(vq)/128"])

    # thick-oxide saturation current at 3.3 V, in A per um of gate, for 5 um fingers and the driver's 2 and 4 um ones
    for nmos in (nmos_per_um, wide_per_um):
        assert 250e-6 < nmos < 450e-6
    for pmos in (pmos_per_um, wide_p_per_um):
        assert 100e-6 < pmos < 250e-6

    # sixteen fingers carry sixteen times one, which only m gives
    assert float(values["-i(vn16)/80"]) == pytest.approx(nmos_per_um, rel=1e-3)
    assert float(values["i(vp16)/80"]) == pytest.approx(pmos_per_um, rel=1e-3)

    assert float(values["v(out_low)"]) < 0.01
    assert float(values["v(out_high)"]) > 3.29
    assert float(values["v(xlow.n3)"]) > 3.29
