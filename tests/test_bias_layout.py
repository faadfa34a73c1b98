"""The bias cell's layout: the transistor rows from the tiles and the xhigh poly resistor drawn on its own."""

import klayout.db as db
import pytest

from shunt_tiles import layout as layout_main, tech
from shunt_tiles.pll import bias, layout_bias
from test_chargepump_layout import texts


@pytest.fixture(scope="module")
def drawn():
    layout = layout_main.new_layout()
    yield layout_bias.build(layout)
    del layout


def region(cell, layer):
    return db.Region(cell.begin_shapes_rec(layer)).merged()


def test_ports_labelled_once_on_met4(drawn):
    assert sorted(texts(drawn, "met4_label")) == sorted(bias.PORTS)
    for name in ("met1_label", "met2_label", "met3_label"):
        assert texts(drawn, name) == []


def test_one_flat_cell(drawn):
    assert drawn.child_cells() == 0
    assert drawn.name == "bias"


def test_marker_length_is_the_schematic_length(drawn):
    marker = region(drawn, layout_bias.resistor_layer(drawn.layout(), "polyres"))
    boxes = [polygon.bbox() for polygon in marker.each()]
    assert len(boxes) == len(bias.resistors())
    dbu = drawn.layout().dbu
    assert boxes[0].width() * dbu == pytest.approx(bias.RESISTOR_W)
    assert boxes[0].height() * dbu == pytest.approx(bias.RESISTOR_LENGTH)


def test_two_slots_in_each_head(drawn):
    layout = drawn.layout()
    urpm = region(drawn, layout_bias.resistor_layer(layout, "urpm"))
    slots = [box for box in (polygon.bbox() for polygon in region(drawn, tech.layer(layout, "licon")).each())
             if urpm.interacting(db.Region(box)).count()]
    assert len(slots) == 4
    for slot in slots:
        assert (slot.width() * layout.dbu, slot.height() * layout.dbu) == pytest.approx(layout_bias.SLOT)


def test_thick_oxide_marker_keeps_off_the_resistor(drawn):
    layout = drawn.layout()
    hvi = region(drawn, tech.layer(layout, "hvi"))
    urpm = region(drawn, layout_bias.resistor_layer(layout, "urpm"))
    assert not hvi.is_empty() and not urpm.is_empty()
    assert (hvi & urpm.sized(int(layout_bias.HVI_SPACE / layout.dbu))).is_empty()


def test_resistor_just_too_narrow_for_a_slot_is_refused():
    layout = layout_main.new_layout()
    with pytest.raises(layout_bias.LayoutError, match="no contact slot"):
        layout_bias.draw_resistor(layout.create_cell("narrow"), 0.345, 4.0)


def test_narrowest_resistor_takes_one_slot_a_head():
    layout = layout_main.new_layout()
    cell = layout.create_cell("narrowest")
    layout_bias.draw_resistor(cell, 0.35, 4.0)
    assert region(cell, tech.layer(layout, "licon")).count() == 2


def test_short_resistor_is_refused():
    layout = layout_main.new_layout()
    with pytest.raises(ValueError, match="below"):
        layout_bias.build(layout, resistors=(bias.Resistor("short", "vr", "vss", "vss", 0.4),))


def test_main_writes_the_gds(tmp_path):
    assert layout_bias.main(["--out", str(tmp_path)]) == 0
    read = db.Layout()
    read.read(str(tmp_path / "bias.gds"))
    assert read.top_cell().name == "bias"
