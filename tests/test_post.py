"""Tests of the reader of signoff's environment for post commands, and of the wrdata reader."""

import pytest

from shunt_tiles.post import read_columns, run_folder_and_vdd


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


# wrdata files

def write(path, text):
    path.write_text(text)
    return path


def test_columns_are_read_by_name(tmp_path):
    path = write(tmp_path / "w.txt", " time v(out) i(vout)\n 0 0.5 1e-6\n 1e-9 0.6 2e-6\n")
    found, lines = read_columns(path, Refused, ["i(vout)", "time"], "test", least=2)
    assert list(found["i(vout)"]) == [1e-6, 2e-6]
    assert list(found["time"]) == [0, 1e-9]
    assert list(lines) == [2, 3]


@pytest.mark.parametrize("text, message", [
    (" time v(out)\n 0 0.5\n", r"has no column i\(vout\)"),
    (" time i(vout) i(vout)\n 0 1 1\n 1 1 1\n", r"names i\(vout\) twice"),
    (" time i(vout)\n 0 1\n 1\n", "line 3 has 1 values, the header names 2"),
    (" time i(vout)\n 0 1\n 1 1e-6x\n", "line 3: '1e-6x' is not a number"),
    (" time i(vout)\n 0 1\n 1 inf\n", "line 3: inf is not a finite number"),
    (" time i(vout)\n 0 1\n", "holds 1 rows, too few to test"),
    ("\n\n", "is empty"),
])
def test_garbled_wrdata_fails(tmp_path, text, message):
    path = write(tmp_path / "w.txt", text)
    with pytest.raises(Refused, match=message):
        read_columns(path, Refused, ["time", "i(vout)"], "test", least=2, purpose="to test")


def test_missing_wrdata_names_its_deck(tmp_path):
    with pytest.raises(Refused, match="does not exist; the cp_dc deck writes it"):
        read_columns(tmp_path / "none.txt", Refused, ["time"], "cp_dc")
