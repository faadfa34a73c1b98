"""The bias cell's start-up fault, applied to a copy of src/ and run through bias_start on the schematic."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from test_bias import run_bench, figure

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "remove_bias_start_up.patch"


@pytest.fixture(scope="module")
def patched_netlist(tmp_path_factory):
    root = tmp_path_factory.mktemp("patched")
    shutil.copytree(ROOT / "src", root / "src", ignore=shutil.ignore_patterns("__pycache__"))
    assert PATCH.read_text().startswith("Deliberate test bug: ")

    # Stop git from finding a repository above the tmp folder, because git apply would then take
    # the patch's paths from that repository's root.
    environment = dict(os.environ, GIT_CEILING_DIRECTORIES=str(root.parent))
    applied = subprocess.run(["git", "apply", str(PATCH)], cwd=root, env=environment, capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stderr

    out = root / "bias.spice"
    written = subprocess.run([sys.executable, "-m", "shunt_tiles.pll.bias", str(out)], cwd=root,
                             env=dict(os.environ, PYTHONPATH=str(root / "src")), capture_output=True, text=True, timeout=60)
    assert written.returncode == 0, written.stderr
    return out.read_text()


def test_patch_removes_only_the_start_up_branch(patched_netlist):
    assert "Xstart" not in patched_netlist
    for name in ("diode", "load", "out_cp", "out_vco", "unit", "wide", "reference"):
        assert f"X{name} " in patched_netlist


def test_bias_start_fails_without_start_up(tmp_path, patched_netlist):
    output = run_bench(tmp_path, patched_netlist, "no_start_up", corner="ss_hot", vdd="2.97")
    assert figure(output, "start_us") is None, output
    assert "never started" in output
