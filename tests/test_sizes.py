"""The sizes reader's polarity."""

import json
from pathlib import Path

import pytest

from shunt_tiles import sizes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
COMMITTED = ROOT / "src" / "shunt_tiles" / "driver" / "sizing.json"
FIVE_STAGES = CASES / "driver_five_stages.json"
SIX_STAGES = CASES / "driver_six_stages.json"


@pytest.mark.parametrize("count, inverting", [(1, True), (2, False), (3, True), (4, False), (5, True), (6, False)])
def test_odd_counts_invert(count, inverting):
    assert sizes.inverting(count) is inverting


def test_committed_sizes_follow_the_input():
    sizing = sizes.load(COMMITTED)
    assert (len(sizing.stages), sizing.inverting) == (6, False)


def test_five_stages_invert():
    sizing = sizes.load(FIVE_STAGES)
    assert (len(sizing.stages), sizing.inverting) == (5, True)


def changed(tmp_path, source, change):
    content = json.loads(source.read_text())
    change(content)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(content))
    return path


@pytest.mark.parametrize("source, change, message", [
    (FIVE_STAGES, lambda s: s.update(inverting=False), "inverting is false, but 5 stages invert the signal"),
    (SIX_STAGES, lambda s: s.update(inverting=True), "inverting is true, but 6 stages do not invert the signal"),
    (FIVE_STAGES, lambda s: s["stages"].pop(), "inverting is true, but 4 stages do not invert the signal"),
    (SIX_STAGES, lambda s: s["stages"].pop(), "inverting is false, but 5 stages invert the signal"),
    (SIX_STAGES, lambda s: s.pop("inverting"), "has no inverting"),
    (FIVE_STAGES, lambda s: s.pop("inverting"), "has no inverting"),
    (SIX_STAGES, lambda s: s.update(inverting=0), "inverting must be true or false, not 0"),
    (FIVE_STAGES, lambda s: s.update(inverting="true"), "inverting must be true or false, not 'true'"),
    (FIVE_STAGES, lambda s: s.update(inverting=None), "inverting must be true or false, not None"),
])
def test_missing_or_disagreeing_polarity_fails(tmp_path, source, change, message):
    path = changed(tmp_path, source, change)
    with pytest.raises(sizes.SizingError, match=message) as raised:
        sizes.load(path)
    assert str(path) in str(raised.value)
