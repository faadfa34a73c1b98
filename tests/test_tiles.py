import json
from pathlib import Path

import klayout.db as db
import pytest

from shunt_tiles import layout as layout_main
from shunt_tiles import params, tech
from shunt_tiles.tiles import inverter, mos, urail

CASES = Path(__file__).parent / "cases"


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), name)))


def new_layout():
    return layout_main.new_layout()


def gates(cell):
    return (region(cell, "poly") & region(cell, "diff")).merged()


# parameter limits, just past and just inside
@pytest.mark.parametrize(
    "device, w, l, nf, names",
    [
        ("nfet_g5v0d10v5", 0.415, 0.5, 2, ("w = 0.415", "0.42")),
        ("nfet_g5v0d10v5", 1.0, 0.495, 2, ("l = 0.495", "0.5")),
        ("pfet_g5v0d10v5", 1.0, 0.5, 0, ("nf = 0", "1")),
        ("pfet_g5v0d10v5", 4.005, 0.5, 2, ("w = 4.005", "4.0")),
        ("nokit_nfet", 1.0, 0.5, 2, ("device", "nokit_nfet")),
    ],
)
def test_illegal_parameter_names_it_and_draws_nothing(device, w, l, nf, names):
    layout = new_layout()
    with pytest.raises(params.ParameterError) as error:
        mos.build(layout, device, w, l, nf)
    for name in names:
        assert name in str(error.value)
    assert layout.cells() == 0


@pytest.mark.parametrize(
    "device, w, l, nf",
    [
        ("nfet_g5v0d10v5", 0.42, 0.5, 1),
        ("pfet_g5v0d10v5", 4.0, 0.5, 1),
        ("nfet_g5v0d10v5", 1.0, 0.5, 3),
    ],
)
def test_parameter_just_inside_draws(device, w, l, nf):
    layout = new_layout()
    cell = mos.build(layout, device, w, l, nf)
    assert gates(cell).count() == nf


def test_off_grid_width_is_refused():
    with pytest.raises(params.ParameterError, match="grid"):
        mos.build(new_layout(), "nfet_g5v0d10v5", 1.002, 0.5, 2)


def test_inverter_refuses_wide_pmos_finger():
    layout = new_layout()
    with pytest.raises(params.ParameterError, match="w = 4.5"):
        inverter.build(layout, 2, 2.0, 4.5)
    assert layout.cells() == 0


# fingers, widths and contacts
@pytest.mark.parametrize("nf, w", [(1, 0.42), (4, 2.0), (7, 3.5)])
def test_finger_count_and_total_width(nf, w):
    layout = new_layout()
    cell = mos.build(layout, "nfet_g5v0d10v5", w, 0.5, nf)
    found = list(gates(cell).each())
    assert len(found) == nf
    dbu = layout.dbu
    assert all(round(g.bbox().height() * dbu, 3) == w for g in found)
    assert all(round(g.bbox().width() * dbu, 3) == 0.5 for g in found)
    assert round(sum(g.bbox().height() for g in found) * dbu, 3) == round(nf * w, 3)


@pytest.mark.parametrize("device", ["nfet_g5v0d10v5", "pfet_g5v0d10v5"])
def test_every_poly_stripe_contacted_at_both_ends(device):
    layout = new_layout()
    cell = mos.build(layout, device, 2.0, 0.5, 5)
    diff = region(cell, "diff").bbox()
    poly_contacts = region(cell, "licon") & region(cell, "poly")
    stripes = list(region(cell, "poly").merged().each())
    assert len(stripes) == 5
    for stripe in stripes:
        ends = poly_contacts.interacting(db.Region(stripe))
        above = [c for c in ends.each() if c.bbox().bottom >= diff.top]
        below = [c for c in ends.each() if c.bbox().top <= diff.bottom]
        assert above and below, f"stripe at {stripe.bbox()} lacks a contact at one end"


def test_drains_are_shared_between_fingers():
    geometry = mos.geometry("nfet_g5v0d10v5", 2.0, 0.5, 4)
    assert len(geometry.strips) == 5
    assert len(geometry.drains) == 2
    assert len(geometry.sources) == 3


def test_urail_is_open():
    layout = new_layout()
    cell = urail.build(layout, 10.0, 3.0)
    metal = region(cell, "met1").merged()
    assert metal.count() == 1
    assert not any(polygon.holes() for polygon in metal.each())


# whole driver from a sizes file
def test_driver_gates_follow_the_sizes_file(tmp_path):
    assert layout_main.main(["--sizing", str(CASES / "sizing_four_stages.json"), "--out", str(tmp_path)]) == 0
    sizing = json.loads((CASES / "sizing_four_stages.json").read_text())
    layout = db.Layout()
    layout.read(str(tmp_path / "driver.gds"))
    cell = layout.top_cell()
    assert cell.name == "driver"
    expected = sum(2 * stage["nf"] for stage in sizing["stages"])
    assert gates(cell).count() == expected
    width = sum(g.bbox().height() for g in gates(cell).each()) * layout.dbu
    total = sum(stage["nf"] * (stage["wn_um"] + stage["wp_um"]) for stage in sizing["stages"])
    assert width == pytest.approx(total, abs=1e-6)
    texts = set()
    for name in ("met1_label", "met2_label"):
        iterator = cell.begin_shapes_rec(tech.layer(layout, name))
        while not iterator.at_end():
            texts.add(iterator.shape().text_string)
            iterator.next()
    assert texts == {"in", "out", "vdd", "vss"}


def test_same_sizes_give_identical_gds(tmp_path):
    for run in ("first", "second"):
        assert layout_main.main(["--sizing", str(CASES / "sizing_four_stages.json"), "--out", str(tmp_path / run)]) == 0
    for name in ("driver", "mos_nfet", "mos_pfet", "inverter", "urail"):
        assert (tmp_path / "first" / f"{name}.gds").read_bytes() == (tmp_path / "second" / f"{name}.gds").read_bytes()


def test_bad_sizes_file_writes_nothing(tmp_path):
    bad = tmp_path / "sizing.json"
    bad.write_text(json.dumps({"l_um": 0.5, "stages": [{"nf": 2, "wn_um": 5.0, "wp_um": 4.0}] * 4}))
    assert layout_main.main(["--sizing", str(bad), "--out", str(tmp_path / "gds")]) == 1
    assert not (tmp_path / "gds").exists()


def test_missing_sizes_file_fails(tmp_path):
    assert layout_main.main(["--sizing", str(tmp_path / "none.json"), "--out", str(tmp_path / "gds")]) == 1


@pytest.mark.parametrize("text", ["", "{not json", '{"l_um": 0.5}', '{"l_um": 0.5, "stages": [{"nf": 2}]}'])
def test_garbled_sizes_file_fails(tmp_path, text):
    bad = tmp_path / "sizing.json"
    bad.write_text(text)
    assert layout_main.main(["--sizing", str(bad), "--out", str(tmp_path / "gds")]) == 1


def test_odd_stage_count_is_refused(tmp_path):
    sizing = json.loads((CASES / "sizing_four_stages.json").read_text())
    sizing["stages"] = sizing["stages"][:3]
    bad = tmp_path / "sizing.json"
    bad.write_text(json.dumps(sizing))
    assert layout_main.main(["--sizing", str(bad), "--out", str(tmp_path / "gds")]) == 1
