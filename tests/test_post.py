"""Tests of the reader of signoff's environment for post commands."""

import pytest

from shunt_tiles.post import run_folder_and_vdd


class Refused(ValueError):
    pass


def test_folder_and_supply_are_read(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "2.97")
    assert run_folder_and_vdd(Refused) == (tmp_path, 2.97)


@pytest.mark.parametrize("folder, vdd, message", [
    (None, "3.3", "SIGNOFF_DIR is not set"),
    ("here", None, "SIGNOFF_VDD is not set"),
    ("missing", "3.3", "is not a folder"),
    ("here", "3.3 V", "is not a number"),
    ("here", "0", "must be a positive supply"),
    ("here", "nan", "must be a positive supply"),
])
def test_missing_or_garbled_environment_fails(tmp_path, monkeypatch, folder, vdd, message):
    values = {"here": str(tmp_path), "missing": str(tmp_path / "none"), None: None}
    for name, value in (("SIGNOFF_DIR", values[folder]), ("SIGNOFF_VDD", vdd)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    with pytest.raises(Refused, match=message):
        run_folder_and_vdd(Refused)
