"""The eye row where it is set, at ss, 100 C, 2.97 V, on the driver extracted at the kit's high wiring corner."""

from pathlib import Path

import pytest

from shunt_tiles import stand_in

ROOT = Path(__file__).resolve().parents[1]
HRHC = ROOT / "build" / "extracted" / "driver.hrhc.spice"


class CanNotRun(RuntimeError):
    pass


# Listed miss (misses:wiring-corner-eye in signoff/pending). Only an AssertionError counts as the
# miss, so a run that can not be made fails the test.
@pytest.mark.xfail(strict=True, raises=AssertionError, reason="listed miss misses:wiring-corner-eye")
def test_eye_holds_on_the_hrhc_extraction(tmp_path):
    if not HRHC.is_file():
        raise CanNotRun(f"{HRHC} does not exist; make builds it before the tests")
    status = stand_in.main(["prbs", str(HRHC), "--corner", "ss_hot", "--vdd", "2.97", "--min", "eye_height_pct=90",
                            "--show", "chain_delay_bits", "--record", str(tmp_path / "record.txt"),
                            "--work", str(tmp_path / "work")])
    if status == 2:
        raise CanNotRun((tmp_path / "record.txt").read_text())
    print((tmp_path / "record.txt").read_text())
    assert status == 0
