"""LEF abstracts written from GDS."""

import re
from pathlib import Path

import klayout.db as db
import pytest

from shunt_tiles import tech
from shunt_tiles.driver.views import ViewError, lef

ROOT = Path(__file__).resolve().parents[1]
COMMITTED = ROOT / "views" / "driver.lef"
BUILT_GDS = ROOT / "build" / "gds" / "driver.gds"
LAYERS = {"li1": (67, 20), "met1": (68, 20), "met2": (69, 20)}

# pin name: metal, pin box and where its label sits
PINS = {
    "vss": ("met1", (0, 0, 1, 1), (0.5, 0.5)),
    "vdd": ("met1", (0, 5, 1, 6), (0.5, 5.5)),
    "in": ("met2", (0, 2.5, 0.5, 3), (0.25, 2.75)),
    "out": ("met2", (9.5, 2.5, 10, 3), (9.75, 2.75)),
}


def new_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def add(cell, name, x0, y0, x1, y1):
    cell.shapes(tech.layer(cell.layout(), name)).insert(tech.box(x0, y0, x1, y1))


def label(cell, metal, text, x, y):
    cell.shapes(tech.layer(cell.layout(), f"{metal}_label")).insert(db.DText(text, db.DTrans(x, y)))


def draw(layout, skip_label=None, skip_pin=None):
    """A 10 by 6 um block: two met1 rails, met2 wires in and out, li1 and a met1 L between, in a wider nwell."""
    cell = layout.create_cell("block")
    add(cell, "met1", 0, 0, 10, 1)
    add(cell, "met1", 0, 5, 10, 6)
    add(cell, "met2", 0, 2.5, 4, 3)
    add(cell, "met2", 6, 2.5, 10, 3)
    add(cell, "li", 2, 1.5, 8, 2)
    cell.shapes(tech.layer(layout, "met1")).insert(db.DPolygon([db.DPoint(*point) for point in
                                                                ((3, 3.5), (7, 3.5), (7, 4.5), (4, 4.5), (4, 4), (3, 4))]))
    add(cell, "nwell", -1, 3.5, 11, 7)
    for name, (metal, box, (x, y)) in PINS.items():
        if name == skip_pin:
            continue
        add(cell, f"{metal}_pin", *box)
        if name != skip_label:
            label(cell, metal, name, x, y)
    return cell


def write(layout, path):
    layout.write(str(path))
    return path


def parse(text):
    """SIZE, ORIGIN, {pin: (direction, use, {layer: Region})} and {layer: Region} of OBS, in nm."""
    words = text.replace(";", " ; ").split()
    size = (float(words[words.index("SIZE") + 1]), float(words[words.index("SIZE") + 3]))
    origin = (float(words[words.index("ORIGIN") + 1]), float(words[words.index("ORIGIN") + 2]))
    pins, obstructions, current, layer, shapes = {}, {}, None, None, None
    for line in text.splitlines():
        words = line.replace(";", "").split()
        if not words:
            continue
        if words[0] == "PIN":
            current = pins.setdefault(words[1], {"direction": None, "use": None, "shapes": {}})
        elif words[0] in ("DIRECTION", "USE") and current is not None:
            current[words[0].lower()] = words[1]
        elif words[0] == "PORT":
            shapes = current["shapes"]
        elif words[0] == "OBS":
            shapes, current = obstructions, None
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] in ("RECT", "POLYGON"):
            numbers = [round(float(word) * 1000) for word in words[1:]]
            points = [db.Point(x, y) for x, y in zip(numbers[::2], numbers[1::2])]
            shape = db.Box(*points) if words[0] == "RECT" else db.Polygon(points)
            shapes.setdefault(layer, db.Region()).insert(shape)
        elif words[0] == "END" and len(words) == 1:
            shapes = None
    return size, origin, pins, obstructions


def drawn(cell, metal):
    layout = cell.layout()
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()


@pytest.fixture
def written(tmp_path):
    layout = new_layout()
    cell = draw(layout)
    out = tmp_path / "block.lef"
    assert lef.main([str(write(layout, tmp_path / "block.gds")), str(out)]) == 0
    return layout, cell, out.read_text()


# A small block
def test_size_and_origin_are_the_cell_box(written):
    _, _, text = written
    size, origin, _, _ = parse(text)
    assert size == (12.0, 7.0)
    assert origin == (1.0, 0.0)
    assert "MACRO block" in text and "CLASS BLOCK ;" in text and "FOREIGN block ;" in text


def test_pins_are_on_their_own_metal(written):
    _, _, text = written
    _, _, pins, _ = parse(text)
    assert list(pins) == ["in", "out", "vdd", "vss"]
    for name, (metal, box, _) in PINS.items():
        assert list(pins[name]["shapes"]) == [metal]
        assert (pins[name]["shapes"][metal] ^ db.Region(db.DBox(*box).to_itype(tech.DBU))).is_empty()
    assert [(pins[name]["direction"], pins[name]["use"]) for name in pins] == [
        ("INPUT", "SIGNAL"), ("OUTPUT", "SIGNAL"), ("INOUT", "POWER"), ("INOUT", "GROUND")]


def test_all_other_metal_is_under_obs(written):
    _, cell, text = written
    _, _, pins, obstructions = parse(text)
    assert sorted(obstructions) == ["li1", "met1", "met2"]
    assert "POLYGON" in text
    for metal in LAYERS:
        covered = obstructions[metal].dup()
        for entry in pins.values():
            pin_shapes = entry["shapes"].get(metal, db.Region())
            assert (obstructions[metal] & pin_shapes).is_empty(), f"{metal} pin under OBS"
            covered += pin_shapes
        assert (covered.merged() ^ drawn(cell, metal)).is_empty(), f"{metal} differs from the drawing"


def test_metal_with_a_hole_is_cut_into_pieces(tmp_path):
    layout = new_layout()
    cell = draw(layout)
    ring = db.DPolygon(tech.box(-0.5, 6.5, 10.5, 9))
    ring.insert_hole(tech.box(0, 7, 10, 8.5))
    cell.shapes(tech.layer(layout, "met1")).insert(ring)
    text = lef.lef_text(layout, cell)
    _, _, pins, obstructions = parse(text)
    rails = sum((entry["shapes"].get("met1", db.Region()) for entry in pins.values()), db.Region())
    assert ((obstructions["met1"] + rails).merged() ^ drawn(cell, "met1")).is_empty()


# Broken layouts
def test_gds_with_no_top_cell_fails(tmp_path):
    path = write(new_layout(), tmp_path / "empty.gds")
    with pytest.raises(ViewError, match="has no top cell"):
        lef.read_top(path)


def test_gds_with_two_top_cells_fails(tmp_path):
    layout = new_layout()
    draw(layout)
    layout.create_cell("spare")
    with pytest.raises(ViewError, match="2 top cells, block spare"):
        lef.read_top(write(layout, tmp_path / "two.gds"))


def test_missing_or_garbled_gds_fails(tmp_path):
    with pytest.raises(ViewError, match="does not exist"):
        lef.read_top(tmp_path / "none.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("MACRO driver\n")
    with pytest.raises(ViewError, match="can not be read"):
        lef.read_top(garbled)


def test_pin_without_a_label_fails(tmp_path):
    layout = new_layout()
    cell = draw(layout, skip_label="out")
    with pytest.raises(ViewError, match=r"met2 pin shape at \(9.75, 2.75\) has no label"):
        lef.lef_text(layout, cell)


def test_missing_pin_fails(tmp_path):
    layout = new_layout()
    cell = draw(layout, skip_pin="vss")
    with pytest.raises(ViewError, match="no pin shape labelled vss"):
        lef.lef_text(layout, cell)


def test_label_off_its_pin_or_foreign_fails():
    layout = new_layout()
    cell = draw(layout)
    label(cell, "met1", "vss", 5, 0.5)
    with pytest.raises(ViewError, match="label vss on met1 at \\(5, 0.5\\) is on no met1 pin shape"):
        lef.lef_text(layout, cell)

    layout = new_layout()
    cell = draw(layout)
    label(cell, "met2", "en", 9.8, 2.6)
    with pytest.raises(ViewError, match="has the labels en and out"):
        lef.lef_text(layout, cell)

    layout = new_layout()
    cell = draw(layout)
    add(cell, "met2_pin", 6, 2.5, 6.4, 3)
    label(cell, "met2", "en", 6.2, 2.75)
    with pytest.raises(ViewError, match="'en' is no port"):
        lef.lef_text(layout, cell)


def test_pin_off_its_metal_fails():
    layout = new_layout()
    cell = draw(layout)
    add(cell, "met2_pin", 4.5, 2.5, 5.5, 3)
    label(cell, "met2", "in", 5, 2.75)
    with pytest.raises(ViewError, match="met2 pin in at \\(5, 2.75\\) is not all on met2"):
        lef.lef_text(layout, cell)


def test_command_writes_nothing_for_a_bad_gds(tmp_path, capsys):
    out = tmp_path / "block.lef"
    with pytest.raises(SystemExit) as stopped:
        lef.main([str(tmp_path / "none.gds"), str(out)])
    assert stopped.value.code == 1
    assert "does not exist" in capsys.readouterr().err
    assert not out.exists()


# The driver
def test_committed_lef_is_the_one_from_the_built_gds(tmp_path):
    if not BUILT_GDS.is_file():
        pytest.fail(f"{BUILT_GDS} is missing; make all builds it")
    out = tmp_path / "driver.lef"
    assert lef.main([str(BUILT_GDS), str(out)]) == 0
    assert COMMITTED.read_text() == out.read_text()
    text = out.read_text()
    assert text.startswith("# written from the GDS of driver by python -m shunt_tiles.driver.views.lef")
    assert re.search(r"^MACRO driver$", text, re.M)
