"""The charge pump's layout: tiles from the schematic's groups, pins lifted to met4, ports on met4."""

import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from shunt_tiles import layout as layout_main, params, tech
from shunt_tiles.chargepump import layout as block, schematic as chargepump


@pytest.fixture(scope="module")
def drawn():
    layout = layout_main.new_layout()
    yield block.build(layout)
    del layout


def texts(cell, name):
    found = []
    shapes = cell.begin_shapes_rec(tech.layer(cell.layout(), name))
    while not shapes.at_end():
        if shapes.shape().is_text():
            found.append(shapes.shape().text.string)
        shapes.next()
    return found


def group(name):
    return next(group for group in chargepump.groups() if group.name == name)


def replaced(name, **changes):
    """The schematic's groups with one group's devices changed, device by device."""
    listed = []
    for each in chargepump.groups():
        if each.name == name:
            devices = tuple(dataclasses.replace(device, **changes.get(device.name, {})) for device in each.devices)
            each = dataclasses.replace(each, devices=devices)
        listed.append(each)
    return listed


# the drawn cell

def test_ports_labelled_once_on_met4_and_nothing_else(drawn):
    assert sorted(texts(drawn, "met4_label")) == sorted(block.PORTS)
    for name in ("met1_label", "met2_label", "met3_label", "li_label"):
        assert texts(drawn, name) == []


def test_one_flat_cell(drawn):
    assert drawn.child_cells() == 0
    assert drawn.name == block.CELL


def test_every_source_bus_of_a_long_tile_is_lifted_more_than_once():
    layout = layout_main.new_layout()
    rows = block.lift(block.place(block.tiles_of(layout, [group("up_pair")])))
    vdd = sorted(access.x for access in rows[0].accesses if access.net == "vdd" and access.metal == "met2")
    assert len(vdd) >= 3
    assert min(b - a for a, b in zip(vdd, vdd[1:])) >= block.SPREAD


# groups that no tile can draw

def test_mirror_output_no_multiple_of_the_diode():
    groups = replaced("mirror_n", hold_sink={"nf": 18})
    with pytest.raises(block.LayoutError, match="18 output fingers are no multiple of the diode's 12"):
        block.tiles_of(layout_main.new_layout(), groups)


def test_mirror_with_a_diode_that_is_not_one():
    groups = replaced("mirror_n", ref={"drain": "vbp_bias"})
    with pytest.raises(block.LayoutError, match="ref is not a diode"):
        block.tiles_of(layout_main.new_layout(), groups)


@pytest.mark.parametrize("first, second", [("dn", "dn_rep"), ("dn_rep", "dn")])
def test_pair_of_unequal_finger_counts(first, second):
    groups = replaced("dn_pair", **{first: {"nf": 8}})
    with pytest.raises(block.LayoutError, match="in nf"):
        block.tiles_of(layout_main.new_layout(), groups)


def test_inverter_halves_that_are_not_one_inverter():
    groups = replaced("inverters", inv_up_p={"gate": "dn"})
    with pytest.raises(block.LayoutError, match="inv_up_n and inv_up_p are not one inverter"):
        block.tiles_of(layout_main.new_layout(), groups)


def test_inverter_in_the_wrong_order():
    groups = replaced("inverters", inv_up_n={"device": chargepump.PFET}, inv_up_p={"device": chargepump.NFET})
    with pytest.raises(block.LayoutError, match="not an NMOS and a PMOS, in that order"):
        block.tiles_of(layout_main.new_layout(), groups)


def test_inverter_with_a_body_off_its_rail():
    groups = replaced("inverters", inv_dn_p={"bulk": "out"})
    with pytest.raises(block.LayoutError, match="ties each body to its source rail"):
        block.tiles_of(layout_main.new_layout(), groups)


def test_unknown_tile():
    groups = [dataclasses.replace(group("hold"), tile="resistor")]
    with pytest.raises(block.LayoutError, match="no tile draws 'resistor'"):
        block.tiles_of(layout_main.new_layout(), groups)


def test_illegal_device_is_named_before_anything_is_drawn():
    layout = layout_main.new_layout()
    with pytest.raises(params.ParameterError, match=r"w = 0\.3 um is under the minimum"):
        block.build(layout, replaced("hold", hold_source={"w": 0.3}))
    assert layout.cells() == 0


def test_main_writes_nothing_for_a_bad_group(tmp_path, monkeypatch):
    bad = replaced("mirror_n", hold_sink={"nf": 18})
    monkeypatch.setattr(chargepump, "groups", lambda: bad)
    assert layout_main.main(["--chargepump", "--out", str(tmp_path)]) == 1
    assert list(tmp_path.iterdir()) == []


def test_main_writes_the_cell(tmp_path):
    assert layout_main.main(["--chargepump", "--out", str(tmp_path)]) == 0
    written = db.Layout()
    written.read(str(tmp_path / "chargepump.gds"))
    assert [cell.name for cell in written.top_cells()] == [block.CELL]


# spacing between columns

@pytest.mark.parametrize("gap, far_enough", [(0.3, True), (0.295, False)])
def test_columns_apart_just_at_and_under_the_space(gap, far_enough):
    first = (0.0, 0.0, 0.4, 10.0)
    second = (0.4 + gap, 0.0, 0.8 + gap, 10.0)
    assert block.apart(first, second, 0.3) is far_enough
    assert block.apart(second, first, 0.3) is far_enough


def test_columns_apart_above_one_another():
    assert block.apart((0.0, 0.0, 0.4, 1.0), (0.0, 1.3, 0.4, 2.0), 0.3)
    assert not block.apart((0.0, 0.0, 0.4, 1.0), (0.0, 1.25, 0.4, 2.0), 0.3)


# landings that stand out of a pin

def bus(*boxes):
    return db.Region([db.Box(*box) for box in boxes]).merged()


def test_landing_inside_a_bus_leaves_no_notch():
    shape = bus((0, 0, 10000, 500))
    assert not block.notched("met2", shape, 5000, 250, False)


def test_landing_beside_a_riser_leaves_a_notch():
    # a 0.5 um bus with a 0.26 um riser; an upright landing near the bus's top edge stands 0.085 um
    # above it, 0.06 um from the riser
    shape = bus((0, 0, 10000, 500), (5000, 500, 5260, 5000))
    x = 5000 - 60 - block.to_dbu(block.MET2_HALF[0])
    assert block.notched("met2", shape, x, 400, True)


def test_landing_clear_of_a_riser_leaves_no_notch():
    shape = bus((0, 0, 10000, 500), (5000, 500, 5260, 5000))
    assert not block.notched("met2", shape, 2000, 400, True)
