"""The bias cell's start-up fault, applied to a copy of src/ and run through bias_start on the schematic."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from test_bias import figure, run_bench

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "remove_bias_start_up.patch"


def run_module(root, *arguments):
    done = subprocess.run([sys.executable, "-m", *arguments], cwd=root, env=dict(os.environ, PYTHONPATH=str(root / "src")),
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr


@pytest.fixture(scope="module")
def patched(tmp_path_factory):
    """A patched copy of src/ with the bias cell's netlist and layout written from it."""
    root = tmp_path_factory.mktemp("patched")
    shutil.copytree(ROOT / "src", root / "src", ignore=shutil.ignore_patterns("__pycache__"))
    assert PATCH.read_text().startswith("Deliberate test bug: ")

    # Stop git from finding a repository above the tmp folder, because git apply would then take
    # the patch's paths from that repository's root.
    environment = dict(os.environ, GIT_CEILING_DIRECTORIES=str(root.parent))
    applied = subprocess.run(["git", "apply", str(PATCH)], cwd=root, env=environment, capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stderr

    run_module(root, "shunt_tiles.pll.bias", str(root / "bias.spice"))
    run_module(root, "shunt_tiles.pll.layout_bias", "--out", str(root / "gds"))
    return root


def test_patch_removes_only_the_start_up_branch(patched):
    netlist = (patched / "bias.spice").read_text()
    assert "Xstart" not in netlist
    for name in ("diode", "load", "out_cp", "out_vco", "unit", "wide", "reference"):
        assert f"X{name} " in netlist


def test_patched_layout_is_smaller(patched):
    layout = db.Layout()
    layout.read(str(patched / "gds" / "bias.gds"))
    assert layout.top_cell().name == "bias"
    layout_whole = db.Layout()
    run_module(ROOT, "shunt_tiles.pll.layout_bias", "--out", str(patched / "whole"))
    layout_whole.read(str(patched / "whole" / "bias.gds"))
    assert layout.top_cell().dbbox().area() < layout_whole.top_cell().dbbox().area()


def test_bias_start_fails_without_start_up(tmp_path, patched):
    output = run_bench(tmp_path, (patched / "bias.spice").read_text(), "no_start_up", corner="ss_hot", vdd="2.97")
    # the specification's 5 us, and a reference that never starts reads the end of the 10 us run
    assert figure(output, "start_us") == pytest.approx(10.0, abs=0.01), output
    assert figure(output, "iref_ua") < 1.0, output
