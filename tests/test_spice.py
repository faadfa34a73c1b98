"""Tests of the ngspice runner."""

import math
import os
from pathlib import Path

import pytest

from shunt_tiles import spice

CASES = Path(__file__).parent / "cases"


def deck(case):
    """A case deck with the settings echo, without the kit models."""
    echo = spice.settings_echo(spice.expected_settings())
    return "\n".join([(CASES / case).read_text().rstrip(), ".control", *echo, ".endc", ".end", ""])


def test_clean_run_reads_measures(tmp_path):
    measured = spice.run(deck("sizing_rc.cir"), tmp_path / "run", ["t_rc", "q_in"])
    assert measured["t_rc"] == pytest.approx(1e3 * 1e-12 * math.log(9), rel=0.01)
    assert measured["q_in"] == pytest.approx(-1e-12, rel=0.01)
    assert (tmp_path / "run" / "ngspice.log").is_file()


def test_missing_ngspice_fails(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    env = dict(os.environ, PATH=str(empty))
    with pytest.raises(spice.SpiceError, match="ngspice is not on PATH"):
        spice.run(deck("sizing_rc.cir"), tmp_path / "run", ["t_rc"], env=env)


def test_nonzero_exit_fails(tmp_path):
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    fake = bin_dir / "ngspice"
    fake.write_text("#!/bin/sh\necho stand-in that exits at once\nexit 3\n")
    fake.chmod(0o755)
    env = dict(os.environ, PATH=str(bin_dir))
    with pytest.raises(spice.SpiceError, match="exited with code 3"):
        spice.run(deck("sizing_rc.cir"), tmp_path / "run", ["t_rc"], env=env)


def test_error_line_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="error line.*unknown subckt"):
        spice.run(deck("sizing_rc_error.cir"), tmp_path / "run", ["t_rc"])


def test_measure_that_printed_nothing_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="measure t_missing printed nothing"):
        spice.run(deck("sizing_rc.cir"), tmp_path / "run", ["t_rc", "t_missing"])


def test_failed_measure_fails(tmp_path):
    with pytest.raises(spice.SpiceError, match="measure.*failed: t_over"):
        spice.run(deck("sizing_rc_unreached.cir"), tmp_path / "run", ["t_rc"])


def test_run_without_spiceinit_fails(tmp_path):
    # ngspice falls back to HOME for .spiceinit, so HOME is emptied as well
    empty = tmp_path / "empty"
    empty.mkdir()
    env = dict(os.environ, HOME=str(empty))
    with pytest.raises(spice.SpiceError, match="settings were not in force"):
        spice.run(deck("sizing_rc.cir"), tmp_path / "run", ["t_rc"], userinit_dir=empty, env=env)


def test_log_without_settings_is_refused():
    log = (CASES / "sizing_rc_no_settings.out").read_text()
    settings = spice.expected_settings()
    missing = spice.missing_settings(log, settings)
    assert {entry.split()[0] for entry in missing} == set(settings)
    assert spice.parse_measures(log, ["t_rc"])["t_rc"] == pytest.approx(2.197223e-09)


def test_settings_echo_round_trip():
    settings = {"ngbehavior": "hsa", "num_threads": "1", "ng_nomodcheck": None}
    log = "\n".join([
        f"{spice.SETTING_TAG} ngbehavior hsa",
        f"{spice.SETTING_TAG} num_threads 4",
        f"{spice.SETTING_TAG} ng_nomodcheck on",
    ])
    assert [entry.split()[0] for entry in spice.missing_settings(log, settings)] == ["num_threads"]


def test_committed_spiceinit_sets_one_thread():
    settings = spice.expected_settings()
    assert settings["ngbehavior"] == "hsa"
    assert settings["num_threads"] == "1"


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(spice.SpiceError, match="PDK_ROOT is not set"):
        spice.model_lib("ss")


def test_wrong_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(spice.SpiceError, match="does not exist"):
        spice.model_lib("ss")


def test_garbled_measure_line_is_not_read():
    log = "t_rc = 2.2e-09\nq_in = nan-ish\n"
    with pytest.raises(spice.SpiceError, match="q_in printed nothing"):
        spice.parse_measures(log, ["t_rc", "q_in"])


@pytest.mark.parametrize("text, amount", [("4.5f", 4.5e-15), ("1meg", 1e6), ("2.2K", 2.2e3), ("-3e-2u", -3e-8), ("7a", 7e-18)])
def test_spice_numbers_take_their_suffix(text, amount):
    assert spice.number(text) == pytest.approx(amount)


@pytest.mark.parametrize("text", ["", "1x", "f", "1e400", "nan", "1..2"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ValueError):
        spice.number(text)
