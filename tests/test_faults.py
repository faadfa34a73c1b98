"""The driver's planted finger fault, applied to a copy of src/ and drawn from sizes files under the maximum."""

import json
import os
import shlex
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from shunt_tiles import layout as layout_main
from shunt_tiles import params, rules, sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
CONFIG = ROOT / "signoff" / "driver.toml"
FAULT = "driver_fingers_over_the_maximum"

# the widest finger is 4.0 um in one and 0.42 um in the other, with the NMOS the wider in some stages
UNDER_THE_MAXIMUM = ["driver_four_stages.json", "driver_smallest.json"]


def fault_entry():
    with CONFIG.open("rb") as stream:
        entries = tomllib.load(stream).get("fault", [])
    found = [entry for entry in entries if entry.get("name") == FAULT]
    assert len(found) == 1, f"{CONFIG} has {len(found)} faults named {FAULT}"
    return found[0]


def widest(path):
    return max(max(stage.wn, stage.wp) for stage in sizes.load(path).stages)


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """A project root holding a patched copy of src/ and our venv, for the fault's own command."""
    root = tmp_path_factory.mktemp("patched")
    shutil.copytree(ROOT / "src", root / "src", ignore=shutil.ignore_patterns("__pycache__"))
    (root / "build").mkdir()
    (root / "build" / "venv").symlink_to(ROOT / "build" / "venv")

    # Stop git from finding a repository above the tmp folder, because git apply would then take
    # the patch's paths from that repository's root.
    git = shutil.which("git")
    assert git, "git is not on PATH"
    environment = dict(os.environ, GIT_CEILING_DIRECTORIES=str(root.parent))
    patch = ROOT / fault_entry()["patch"]
    assert patch.read_text().startswith("Deliberate test bug: ")
    applied = subprocess.run([git, "apply", str(patch)], cwd=root, env=environment, capture_output=True, text=True,
                             timeout=60)
    assert applied.returncode == 0, applied.stderr
    return root


def draw(root, sizing):
    (root / "build" / "gds" / "driver.gds").unlink(missing_ok=True)
    environment = dict(os.environ, PYTHONPATH=str(root / "src"))
    return subprocess.run([sys.executable, "-m", "shunt_tiles.layout", "--sizing", str(sizing),
                           "--out", str(root / "build" / "gds")],
                          cwd=root, env=environment, capture_output=True, text=True, timeout=120)


@pytest.mark.parametrize("case", UNDER_THE_MAXIMUM)
def test_fault_trips_on_a_driver_under_the_maximum(patched, case):
    assert widest(CASES / case) < params.FINGER_MAX_UM
    drawn = draw(patched, CASES / case)
    assert drawn.returncode == 0, drawn.stderr

    entry = fault_entry()
    judged = subprocess.run(shlex.split(entry["command"]), cwd=patched, capture_output=True, text=True, timeout=120)
    assert judged.returncode == 1, judged.stdout + judged.stderr
    assert entry["says"] in judged.stdout


@pytest.mark.parametrize("case", UNDER_THE_MAXIMUM)
def test_same_driver_unpatched_has_no_wide_finger(tmp_path, case):
    assert layout_main.main(["--sizing", str(CASES / case), "--out", str(tmp_path)]) == 0
    report = rules.check(tmp_path / "driver.gds", params.FINGER_MAX_UM, ["vdd", "vss"])
    assert [violation.line() for violation in report.violations] == []


# the patched copy still refuses bad sizes
def test_patched_copy_refuses_a_finger_just_over_the_maximum(patched, tmp_path):
    record = json.loads((CASES / "driver_smallest.json").read_text())
    record["stages"][1]["wp_um"] = params.FINGER_MAX_UM + 0.005
    path = tmp_path / "over.json"
    path.write_text(json.dumps(record))
    drawn = draw(patched, path)
    assert drawn.returncode == 1
    assert "over the set maximum finger width" in drawn.stderr
    assert not (patched / "build" / "gds" / "driver.gds").exists()


@pytest.mark.parametrize("text, message", [
    (None, "does not exist"),
    ('{"l_um": 0.5, "finger_max_um": 5.0, "stages": [', "is not valid JSON"),
])
def test_patched_copy_refuses_a_missing_or_garbled_sizes_file(patched, tmp_path, text, message):
    path = tmp_path / "sizing.json"
    if text is not None:
        path.write_text(text)
    drawn = draw(patched, path)
    assert drawn.returncode == 1
    assert message in drawn.stderr
    assert not (patched / "build" / "gds" / "driver.gds").exists()
