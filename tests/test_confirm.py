"""The confirming round that CI runs on the committed sizes file, on the made-up model of the search tests."""

import json
from pathlib import Path

import pytest

from shunt_tiles.driver.sizing import calibrate, fanout, search
from shunt_tiles.driver.sizing.__main__ import CONFIRM_TOLERANCE, confirm, main, size, summary
from test_search import ModelRunner

COMMITTED = Path(__file__).resolve().parents[1] / "src" / "shunt_tiles" / "driver" / "sizing.json"


@pytest.fixture(scope="module")
def searched(tmp_path_factory):
    folder = tmp_path_factory.mktemp("search")
    best, _ = search.Search({}, folder, runner=ModelRunner()).run()
    return {"generator": "test", "stages": best["stages"], "inverting": len(best["stages"]) % 2 == 1,
            "calibration": {"devices": {}}, "search": best}


def write(folder, report):
    path = folder / "committed.json"
    path.write_text(json.dumps(report))
    return path


def test_committed_chain_is_confirmed(tmp_path, searched):
    out = tmp_path / "sizing.json"
    report = confirm(write(tmp_path, searched), out, tmp_path / "work", runner=ModelRunner())
    written = json.loads(out.read_text())
    assert written == report
    assert written["stages"] == searched["stages"]
    assert written["confirmed"]["t_rise_ps"] == pytest.approx(searched["search"]["t_rise_ps"])
    # one edge run, the three PRBS runs and the n-well corners
    assert written["confirmed"]["runs"] == 4 + len(search.WELL_CORNERS)


@pytest.mark.parametrize("key", ["t_rise_ps", "t_fall_ps", "energy_pj_bit", "energy_ff_lrlc_pj_bit",
                                 "energy_ss_hrhc_pj_bit", "eye_pct", "c_in_ff"])
@pytest.mark.parametrize("sign", [1, -1])
def test_figure_just_past_the_tolerance_fails(tmp_path, searched, key, sign):
    value = searched["search"][key]
    inside = json.loads(json.dumps(searched))
    inside["search"][key] = value * (1 + sign * 0.9 * CONFIRM_TOLERANCE)
    confirm(write(tmp_path, inside), tmp_path / "inside.json", tmp_path / "work", runner=ModelRunner())
    outside = json.loads(json.dumps(searched))
    outside["search"][key] = value * (1 + sign * 1.1 * CONFIRM_TOLERANCE)
    with pytest.raises(search.SizingError, match=f"{key} is .* apart"):
        confirm(write(tmp_path, outside), tmp_path / "outside.json", tmp_path / "work", runner=ModelRunner())
    assert not (tmp_path / "outside.json").exists()


@pytest.mark.parametrize("inverting", [True, False, None, "yes"])
def test_polarity_that_disagrees_with_the_stages_fails(tmp_path, searched, inverting):
    if inverting == searched["inverting"]:
        inverting = not inverting
    wrong = dict(searched, inverting=inverting)
    with pytest.raises(search.SizingError, match="inverting is"):
        confirm(write(tmp_path, wrong), tmp_path / "sizing.json", tmp_path / "work", runner=ModelRunner())


def test_sizes_file_without_a_polarity_fails(tmp_path, searched):
    bare = {key: value for key, value in searched.items() if key != "inverting"}
    with pytest.raises(search.SizingError, match="'inverting'.* is missing or garbled"):
        confirm(write(tmp_path, bare), tmp_path / "sizing.json", tmp_path / "work", runner=ModelRunner())


def test_other_stages_than_listed_fail(tmp_path, searched):
    moved = json.loads(json.dumps(searched))
    moved["stages"][0]["nf_p"] += 1
    with pytest.raises(search.SizingError, match="other stages than it lists"):
        confirm(write(tmp_path, moved), tmp_path / "sizing.json", tmp_path / "work", runner=ModelRunner())


def test_chain_that_breaks_a_limit_fails(tmp_path, searched):
    class Narrow(ModelRunner):
        def prbs(self, chains, folder):
            return [dict(figures, eye_pct=search.EYE_MIN_PCT - 1) for figures in super().prbs(chains, folder)]

    narrow = json.loads(json.dumps(searched))
    narrow["search"]["eye_pct"] = search.EYE_MIN_PCT - 1
    with pytest.raises(search.SizingError, match="breaks eye"):
        confirm(write(tmp_path, narrow), tmp_path / "sizing.json", tmp_path / "work", runner=Narrow())


def test_chain_whose_edges_break_runs_no_prbs_and_fails(tmp_path, searched):
    class Slow(ModelRunner):
        def edges(self, chains, folder):
            return [dict(figures, t_fall_ps=search.T_OUT_MAX_PS + 1) for figures in super().edges(chains, folder)]

    slow = json.loads(json.dumps(searched))
    slow["search"]["t_fall_ps"] = search.T_OUT_MAX_PS + 1
    with pytest.raises(search.SizingError, match="energy_pj_bit is None"):
        confirm(write(tmp_path, slow), tmp_path / "sizing.json", tmp_path / "work", runner=Slow())


def test_well_current_over_the_bound_fails(tmp_path, searched):
    with pytest.raises(search.SizingError, match="into the n-well"):
        confirm(write(tmp_path, searched), tmp_path / "sizing.json", tmp_path / "work",
                runner=ModelRunner(well_share=0.0101))


@pytest.mark.parametrize("text, message", [
    ("{", "is not JSON"),
    ("{}", "is no sizes file"),
    ('{"stages": [], "calibration": {"devices": {}}, "search": {"shape": {}}}', "is no sizes file"),
])
def test_garbled_sizes_file_fails(tmp_path, text, message):
    path = tmp_path / "committed.json"
    path.write_text(text)
    with pytest.raises(search.SizingError, match=message):
        confirm(path, tmp_path / "sizing.json", tmp_path / "work", runner=ModelRunner())


def test_missing_sizes_file_fails_on_the_command_line(tmp_path, capsys):
    assert main(["--confirm", str(tmp_path / "none.json"), "--out", str(tmp_path / "sizing.json")]) == 1
    assert "can not be read" in capsys.readouterr().err


def test_command_line_needs_one_mode(tmp_path):
    with pytest.raises(SystemExit):
        main(["--out", str(tmp_path / "sizing.json")])
    with pytest.raises(SystemExit):
        main(["--search", "--confirm", "x.json", "--out", str(tmp_path / "sizing.json")])


# the whole sizing on the made-up model, with the calibration of the committed sizes file

@pytest.mark.parametrize("count, inverting", [(5, True), (6, False)])
def test_search_report_carries_both_energies_and_the_polarity(tmp_path, monkeypatch, count, inverting):
    committed = json.loads(COMMITTED.read_text())["calibration"]
    monkeypatch.setattr(fanout, "calibrate_corners", lambda folder: committed["fanout"])
    monkeypatch.setattr(calibrate, "calibrate", lambda folder: committed["devices"])
    monkeypatch.setattr(search, "Runner", lambda calibration: ModelRunner())
    monkeypatch.setattr(search, "SEEDS", {count: search.SEEDS[count]})

    report = size(tmp_path / "sizing.json", tmp_path / "work")
    assert json.loads((tmp_path / "sizing.json").read_text()) == report
    assert list(report)[3:6] == ["stages", "inverting", "source"]
    assert report["inverting"] is inverting and len(report["stages"]) == count
    found = report["search"]
    assert found["stage_count"] == count
    assert found["energy_pj_bit"] == max(found["energy_ff_lrlc_pj_bit"], found["energy_ss_hrhc_pj_bit"])
    assert set(found["benches"]["parasitics"]) == {"nominal", "hrhc", "lrlc"}
    assert found["benches"]["energy_ff"] == "ff, -40 C, 3.63 V, lrlc wiring"
    assert found["benches"]["energy_ss"] == "ss, 100 C, 3.63 V, hrhc wiring"
    assert found["limits"]["inner_margin"] == 0.05
    for row in found["best_by_stage_count"]:
        assert "energy_ff_lrlc_pj_bit" in row and "energy_ss_hrhc_pj_bit" in row
    text = summary(report)
    assert f"{found['energy_ff_lrlc_pj_bit']:.3f} pJ/bit at ff with lrlc wiring" in text
    assert f"{found['energy_ss_hrhc_pj_bit']:.3f} at ss with hrhc wiring" in text
    assert text.rstrip().endswith("non-inverting") is not inverting
