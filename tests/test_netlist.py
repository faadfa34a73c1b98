"""Netlist generators, run in build/venv-hdl21 because this venv has no Hdl21."""

import json
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"
HDL21_PYTHON = ROOT / "build" / "venv-hdl21" / "bin" / "python"
KIT_PREFIX = "sky130_fd_pr__"
CELLS = ("mos", "inverter", "driver")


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


def generate(python, sizing, out, **environment):
    command = [str(python), "-m", "shunt_tiles.netlist", "--sizing", str(sizing), "--out", str(out)]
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
    result = generate(hdl21_python, CASES / "sizing.json", out)
    assert result.returncode == 0, result.stderr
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
        check_device(nmos, "nfet_g5v0d10v5", ["out", "in", "vss", "vss"], stage["wn_um"], sizing["l_um"], stage["nf"])
        check_device(pmos, "pfet_g5v0d10v5", ["out", "in", "vdd", "vdd"], stage["wp_um"], sizing["l_um"], stage["nf"])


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


def test_inverter_cell_matches_driver(generated):
    inverters = parse(generated["inverter"])
    in_driver = parse(generated["driver"])
    del in_driver["driver"]
    assert inverters == in_driver


def test_mos_cell_has_each_device(generated):
    sizing = sizing_case()
    first = sizing["stages"][0]
    subcircuits = parse(generated["mos"])
    assert len(subcircuits) == 2
    found = {}
    for ports, devices in subcircuits.values():
        assert ports == ["d", "g", "s", "b"]
        assert len(devices) == 1
        found[devices[0][2]] = devices[0]
    check_device(found[KIT_PREFIX + "nfet_g5v0d10v5"], "nfet_g5v0d10v5", ["d", "g", "s", "b"], first["wn_um"], sizing["l_um"], first["nf"])
    check_device(found[KIT_PREFIX + "pfet_g5v0d10v5"], "pfet_g5v0d10v5", ["d", "g", "s", "b"], first["wp_um"], sizing["l_um"], first["nf"])


def test_sizes_at_the_limits_pass_and_share(hdl21_python, tmp_path):
    result = generate(hdl21_python, CASES / "at_limits.json", tmp_path)
    assert result.returncode == 0, result.stderr

    subcircuits = parse((tmp_path / "driver.spice").read_text())
    models = [model for _, _, model, _ in subcircuits["driver"][1]]
    assert len(models) == 2 and models[0] == models[1]
    nmos, pmos = sorted(subcircuits[models[0]][1], key=lambda device: device[2])
    check_device(nmos, "nfet_g5v0d10v5", ["out", "in", "vss", "vss"], 0.42, 0.5, 1)
    check_device(pmos, "pfet_g5v0d10v5", ["out", "in", "vdd", "vdd"], 4.0, 0.5, 1)


# Repeatability
def test_same_input_same_bytes(hdl21_python, tmp_path):
    first, second = tmp_path / "first", tmp_path / "second" / "deeper"
    for out, seed in ((first, "1"), (second, "2")):
        result = generate(hdl21_python, CASES / "sizing.json", out, PYTHONHASHSEED=seed)
        assert result.returncode == 0, result.stderr

    for cell in CELLS:
        text = (first / f"{cell}.spice").read_bytes()
        assert text == (second / f"{cell}.spice").read_bytes()
        assert str(tmp_path).encode() not in text
        assert str(ROOT).encode() not in text


# Bad input
BAD_SIZING = [
    ("w_under.json", ["stage 2", "NMOS", "w = 0.415", "under the minimum"]),
    ("w_over.json", ["stage 2", "PMOS", "w = 4.005", "over the set maximum"]),
    ("l_under.json", ["l = 0.495", "under the minimum"]),
    ("nf_under.json", ["stage 2", "nf = 0", "under the minimum"]),
    ("nf_fraction.json", ["stage 2", "nf = 2.5", "integer"]),
    ("finger_max_over.json", ["finger_max = 4.5", "over the library maximum"]),
    ("wn_nan.json", ["stage 2", "wn_um", "not a finite number"]),
    ("wn_text.json", ["stage 2", "wn_um", "must be a number"]),
    ("wp_missing.json", ["stage 2", "has no wp_um"]),
    ("no_length.json", ["has no l_um"]),
    ("no_stages.json", ["non-empty list of stages"]),
    ("odd_stages.json", ["3 stages invert the signal"]),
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
    "w over": lambda: mos("pfet_g5v0d10v5", 4.005),
    "l under": lambda: mos("nfet_g5v0d10v5", 2.0, l=0.495),
    "nf under": lambda: mos("nfet_g5v0d10v5", 2.0, nf=0),
    "inverter PMOS over": lambda: inverter(2, 2.0, 4.005),
    "no stages": lambda: driver([]),
    "stage 2 NMOS under": lambda: driver([(1, 1.5, 4.0), (2, 0.3, 4.0)]),
    "odd stage count": lambda: driver([(1, 1.5, 4.0), (2, 2.0, 4.0), (6, 2.0, 4.0)]),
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
    "w over": ["w = 4.005", "over the set maximum"],
    "l under": ["l = 0.495", "under the minimum"],
    "nf under": ["nf = 0", "under the minimum"],
    "inverter PMOS over": ["PMOS", "w = 4.005"],
    "no stages": ["stages is empty"],
    "stage 2 NMOS under": ["stage 2 NMOS", "w = 0.3"],
    "odd stage count": ["3 stages invert the signal"],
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


# Simulation
SANITY_DECK = """* netlist sanity at tt
.lib {kit} tt
.include {out}/mos.spice
.include {out}/driver.spice
vdd vdd 0 3.3
vn dn 0 3.3
xn dn vdd 0 0 mos_nfet_g5v0d10v5_nf1_w1p5_l0p5
vp dp 0 0
xp dp 0 vdd vdd mos_pfet_g5v0d10v5_nf1_w4_l0p5
vo wide 0 3.3
xwide vdd wide vdd 0 inverter_nf16_wn2_wp4_l0p5
vlow low 0 0
xlow low out_low vdd 0 driver
xhigh vdd out_high vdd 0 driver
.control
op
print -i(vn)/1.5
print i(vp)/4
print -i(vo)/32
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
    deck.write_text(SANITY_DECK.format(kit=kit, out=tmp_path))
    result = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, env=_environment(SPICE_USERINIT_DIR=str(ROOT)),
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    assert not re.search(r"^\s*error\b", log, re.IGNORECASE | re.MULTILINE), log

    values = dict(re.findall(r"^(\S+) = ([-+0-9.e]+)\s*$", log, re.MULTILINE))
    assert len(values) == 6, log
    nmos_per_um = float(values["-i(vn)/1.5"])
    pmos_per_um = float(values["i(vp)/4"])
    wide_per_um = float(values["-i(vo)/32"])

    # thick-oxide saturation current at 3.3 V, in A per um of gate
    assert 250e-6 < nmos_per_um < 450e-6
    assert 100e-6 < pmos_per_um < 250e-6

    # sixteen 2 um fingers carry 32 um worth, which only m gives
    assert wide_per_um == pytest.approx(nmos_per_um, rel=0.05)

    assert float(values["v(out_low)"]) < 0.01
    assert float(values["v(out_high)"]) > 3.29
    assert float(values["v(xlow.n3)"]) > 3.29
