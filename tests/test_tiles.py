import hashlib
import json
import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from shunt_tiles import layout as layout_main
from shunt_tiles import examples, params, sizes, tech
from shunt_tiles.tiles import guard, inverter, mirror, mos, pair, urail, via

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FOUR_STAGES = CASES / "driver_four_stages.json"
FAULT = ROOT / "tests" / "faults" / "halve_last_stage.patch"

# metal paths from a gate contact to a pin; li is left out on purpose
GATE_PATH = ("met2", "via", "met1", "mcon")
SUPPLY_PATH = ("met1", "via", "met2")


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), name)))


def new_layout():
    return layout_main.new_layout()


def gates(cell):
    return (region(cell, "poly") & region(cell, "diff")).merged()


def gate_contacts(cell):
    return region(cell, "licon").interacting(region(cell, "poly"))


def label_box(cell, text, metal):
    """A small box around the label named text on the metal's label layer."""
    found = []
    iterator = cell.begin_shapes_rec(tech.layer(cell.layout(), f"{metal}_label"))
    while not iterator.at_end():
        shape = iterator.shape()
        if shape.is_text() and shape.text_string == text:
            found.append(shape.text.transformed(iterator.trans()).trans.disp)
        iterator.next()
    assert len(found) == 1, f"{len(found)} labels {text!r} on {metal}"
    point = found[0]
    return db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))


def flood(cell, path, seed_layer, seed):
    """Shapes on each layer of path connected to seed, where neighbours in path touch."""
    layers = {name: region(cell, name).merged() if name in ("met1", "met2") else region(cell, name) for name in path}
    reached = {name: db.Region() for name in path}
    reached[seed_layer] = layers[seed_layer].interacting(seed)
    while True:
        before = sum(part.count() for part in reached.values())
        for lower, upper in zip(path, path[1:]):
            reached[upper] = layers[upper].interacting(reached[lower]) + reached[upper]
            reached[lower] = layers[lower].interacting(reached[upper]) + reached[lower]
        for name in path:
            reached[name] = layers[name].interacting(reached[name])
        if sum(part.count() for part in reached.values()) == before:
            return reached


def unreached_gate_contacts(cell, seed_layer, seed):
    mcons = flood(cell, GATE_PATH, seed_layer, seed)["mcon"]
    return gate_contacts(cell).not_interacting(mcons)


def uncontacted_stripes(cell):
    """Poly stripes over diffusion without a licon beyond the diffusion at both ends."""
    diff = region(cell, "diff")
    contacts = gate_contacts(cell)
    missing = []
    for stripe in region(cell, "poly").merged().each():
        stripe_region = db.Region(stripe)
        channel = diff.interacting(stripe_region).bbox()
        ends = contacts.interacting(stripe_region)
        above = [c for c in ends.each() if c.bbox().bottom >= channel.top]
        below = [c for c in ends.each() if c.bbox().top <= channel.bottom]
        if channel.empty() or not above or not below:
            missing.append(stripe.bbox())
    return missing


def rings(metal):
    return [polygon.bbox() for polygon in metal.merged().each() if polygon.holes()]


def erase(cell, name, box):
    """Delete the shapes of one layer that lie inside box, in um."""
    shapes = cell.shapes(tech.layer(cell.layout(), name))
    inside = [shape for shape in shapes.each() if shape.dbbox().inside(box)]
    for shape in inside:
        shapes.erase(shape)
    return len(inside)


# parameter limits, just past and just inside
@pytest.mark.parametrize(
    "device, w, l, nf, names",
    [
        ("nfet_g5v0d10v5", 0.415, 0.5, 2, ("w = 0.415", "0.42")),
        ("nfet_g5v0d10v5", 1.0, 0.495, 2, ("l = 0.495", "0.5")),
        ("pfet_g5v0d10v5", 1.0, 0.5, 0, ("nf = 0", "1")),
        ("pfet_g5v0d10v5", 5.005, 0.5, 2, ("w = 5.005", "5.0")),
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
        ("pfet_g5v0d10v5", 5.0, 0.5, 1),
        ("nfet_g5v0d10v5", 1.0, 0.5, 3),
    ],
)
def test_parameter_just_inside_draws(device, w, l, nf):
    layout = new_layout()
    cell = mos.build(layout, device, w, l, nf)
    assert gates(cell).count() == nf


def test_finger_maximum_is_five_um():
    assert params.FINGER_MAX_UM == 5.0
    with pytest.raises(params.ParameterError, match="library maximum"):
        params.check_mos("nfet_g5v0d10v5", 2.0, 0.5, 2, 5.005)


def test_off_grid_width_is_refused():
    with pytest.raises(params.ParameterError, match="grid"):
        mos.build(new_layout(), "nfet_g5v0d10v5", 1.002, 0.5, 2)


@pytest.mark.parametrize(
    "nf_n, wn, nf_p, wp, names",
    [
        (2, 2.0, 2, 5.5, ("PMOS", "w = 5.5")),
        (2, 5.5, 2, 2.0, ("NMOS", "w = 5.5")),
        (0, 2.0, 2, 2.0, ("NMOS", "nf = 0")),
        (2, 2.0, 0, 2.0, ("PMOS", "nf = 0")),
    ],
)
def test_inverter_refuses_each_device_apart(nf_n, wn, nf_p, wp, names):
    layout = new_layout()
    with pytest.raises(params.ParameterError) as error:
        inverter.build(layout, nf_n, wn, nf_p, wp)
    for name in names:
        assert name in str(error.value)
    assert layout.cells() == 0


# fingers, widths and contacts
@pytest.mark.parametrize("nf, w", [(1, 0.42), (4, 2.0), (7, 3.5), (3, 5.0)])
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
    assert region(cell, "poly").merged().count() == 5
    assert uncontacted_stripes(cell) == []


def test_a_stripe_contacted_at_one_end_is_found():
    layout = new_layout()
    cell = mos.build(layout, "nfet_g5v0d10v5", 2.0, 0.5, 3)
    assert erase(cell, "licon", db.DBox(-5, -5, 5, -0.01)) == 3
    assert len(uncontacted_stripes(cell)) == 3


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
    assert rings(metal) == []


def test_a_closed_rail_is_found():
    layout = new_layout()
    cell = layout.create_cell("ring")
    metal = tech.layer(layout, "met1")
    for box in (tech.box(0, 0, 10, 1), tech.box(0, 5, 10, 6), tech.box(0, 0, 1, 6), tech.box(9, 0, 10, 6)):
        cell.shapes(metal).insert(box)
    assert len(rings(region(cell, "met1"))) == 1


# the mos with its tap rails and pins
LATCHUP_REACH_UM = 15.0
NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"


def within(region, reach, dbu):
    """Everything within reach um of region, drawn a little short of the circle so as never to overstate."""
    radius = reach / dbu
    corners = [db.Point(round(radius * math.cos(2 * math.pi * k / 64)), round(radius * math.sin(2 * math.pi * k / 64)))
               for k in range(64)]
    return region.merged().minkowski_sum(db.Polygon(corners)).merged()


def untapped(cell, reach=LATCHUP_REACH_UM):
    """Diffusion farther than reach from a contacted tap of its own type: substrate for NMOS, nwell for PMOS."""
    nwell = region(cell, "nwell")
    diff = region(cell, "diff")
    contacts = region(cell, "licon") & region(cell, "tap")
    substrate_taps = contacts.not_interacting(nwell) & region(cell, "psdm")
    well_taps = (contacts & nwell) & region(cell, "nsdm")
    dbu = cell.layout().dbu
    nmos = (diff - nwell) - within(substrate_taps, reach, dbu)
    pmos = (diff & nwell) - within(well_taps, reach, dbu)
    return nmos + pmos


def pin(cell, text, metal):
    """The label's box on the metal, and the pin shape under it."""
    seed = label_box(cell, text, metal)
    assert not region(cell, f"{metal}_pin").interacting(seed).is_empty(), f"{text} has no pin shape"
    assert not region(cell, metal).interacting(seed).is_empty(), f"{text} is not on {metal}"
    return seed


def mos_examples():
    return [example for example in examples.examples() if example.tile == "mos"]


def railed(example):
    """The layout too, which must outlive the cell."""
    values = example.parameters
    layout = new_layout()
    return layout, mos.build(layout, values["device"], values["w"], values["l"], values["nf"], rails=True)


MOS_EXAMPLES = mos_examples()
MOS_IDS = [example.name for example in MOS_EXAMPLES]


def test_examples_hold_the_largest_mos():
    largest = {(example.parameters["device"], example.parameters["w"], example.parameters["nf"]) for example in MOS_EXAMPLES}
    assert {(NFET, params.FINGER_MAX_UM, 16), (PFET, params.FINGER_MAX_UM, 16)} <= largest


@pytest.mark.parametrize("example", MOS_EXAMPLES, ids=MOS_IDS)
def test_every_diffusion_is_near_a_tap_of_its_type(example):
    layout, cell = railed(example)
    assert gates(cell).count() == example.parameters["nf"]
    assert untapped(cell).is_empty()


@pytest.mark.parametrize("gap, found", [(14.95, False), (15.05, True)])
def test_a_diffusion_just_past_the_reach_is_found(gap, found):
    layout = new_layout()
    cell = layout.create_cell("reach")
    for name, box in (("tap", tech.box(0, 0, 0.41, 0.41)), ("psdm", tech.box(-0.2, -0.2, 0.61, 0.61)),
                      ("licon", tech.box(0.12, 0.12, 0.29, 0.29)), ("diff", tech.box(gap - 0.21, 0, gap + 0.29, 0.42))):
        cell.shapes(tech.layer(layout, name)).insert(box)
    assert untapped(cell).is_empty() is not found


def test_a_pmos_beside_a_substrate_tap_is_found():
    layout, cell = railed(next(example for example in MOS_EXAMPLES if example.parameters["device"] == PFET))
    tap = region(cell, "tap")
    cell.shapes(tech.layer(layout, "nsdm")).clear()
    cell.shapes(tech.layer(layout, "psdm")).insert(tap.sized(125))
    assert not untapped(cell).is_empty()


def test_bare_mos_is_untapped():
    for device in (NFET, PFET):
        layout = new_layout()
        cell = mos.build(layout, device, 2.0, 0.5, 4)
        assert untapped(cell).count() == 1


@pytest.mark.parametrize("example", MOS_EXAMPLES, ids=MOS_IDS)
def test_mos_rails_never_ring(example):
    layout, cell = railed(example)
    for metal in ("met1", "met2"):
        assert rings(region(cell, metal)) == []
    bar = flood(cell, SUPPLY_PATH, "met1", pin(cell, "b", "met1"))["met1"]
    assert bar.count() == 1


@pytest.mark.parametrize("length, arm", [(2 * urail.ARM_WIDTH + tech.MET1_SPACE, 0.5), (10.0, 3.0), (40.0, 12.0)])
def test_urail_never_rings(length, arm):
    layout = new_layout()
    cell = urail.build(layout, length, arm)
    metal = region(cell, "met1").merged()
    assert metal.count() == 1
    assert rings(metal) == []


def test_urail_too_short_for_two_arms_is_refused():
    with pytest.raises(ValueError, match="two arms"):
        urail.build(new_layout(), 2 * urail.ARM_WIDTH + tech.MET1_SPACE - 0.005, 3.0)


@pytest.mark.parametrize("length, arm, names", [
    (10.0, -2.0, ("arm_length = -2.0", "above zero")),
    (10.0, 0.0, ("arm_length = 0.0", "above zero")),
    (10.0, 0, ("arm_length = 0", "above zero")),
    (10.0013, 3.0, ("length = 10.0013", "off the 0.005 um grid")),
    (10.0, 3.0025, ("arm_length = 3.0025", "off the 0.005 um grid")),
    ("10", 3.0, ("length = '10'", "not a finite number")),
    (10.0, None, ("arm_length = None", "not a finite number")),
    (float("nan"), 3.0, ("length = nan", "not a finite number")),
])
def test_bad_urail_names_its_parameter_and_draws_nothing(length, arm, names):
    layout = new_layout()
    with pytest.raises(params.ParameterError) as error:
        urail.build(layout, length, arm)
    for name in names:
        assert name in str(error.value)
    assert layout.cells() == 0


@pytest.mark.parametrize("length, arm", [(urail.LENGTH_MIN, tech.GRID), (10.005, 3.005)])
def test_urail_just_inside_draws_one_u(length, arm):
    layout = new_layout()
    cell = urail.build(layout, length, arm)
    metal = region(cell, "met1").merged()
    assert metal.count() == 1
    assert metal.bbox().height() == round((urail.HEIGHT + arm) / tech.DBU)


@pytest.mark.parametrize("example", MOS_EXAMPLES, ids=MOS_IDS)
def test_mos_pins_reach_their_own_terminals(example):
    layout, cell = railed(example)
    values = example.parameters
    geometry = mos.geometry(values["device"], values["w"], values["l"], values["nf"])
    assert unreached_gate_contacts(cell, "met1", pin(cell, "g", "met1")).is_empty()

    # each strip's met1 finger, reached through its via stack from the bus
    strip_path = ("met2", "via", "met1")
    fingers = {}
    for text, strips in (("d", geometry.drains), ("s", geometry.sources)):
        reached = flood(cell, strip_path, "met2", pin(cell, text, "met2"))
        fingers[text] = reached["met1"]
        assert reached["met1"].count() == len(strips)
        assert sorted(round(box.bbox().center().x * layout.dbu, 3) for box in reached["met1"].each()) == strips
    gate = flood(cell, GATE_PATH, "met1", pin(cell, "g", "met1"))["met1"]
    body = flood(cell, SUPPLY_PATH, "met1", pin(cell, "b", "met1"))["met1"]
    nets = [fingers["d"], fingers["s"], gate, body]
    for first in range(len(nets)):
        for second in range(first + 1, len(nets)):
            assert (nets[first] & nets[second]).is_empty()


@pytest.mark.parametrize("device", [NFET, PFET])
def test_nwell_covers_a_pmos_and_its_tap_only(device):
    layout = new_layout()
    cell = mos.build(layout, device, 5.0, 0.5, 16, rails=True)
    nwell = region(cell, "nwell").merged()
    if device == PFET:
        assert nwell.count() == 1
        assert (region(cell, "diff") - nwell).is_empty()
        assert (region(cell, "tap") - nwell).is_empty()
    else:
        assert nwell.is_empty()


def test_rails_do_not_change_the_bare_name():
    layout = new_layout()
    bare = mos.build(layout, NFET, 1.0, 0.5, 2)
    with_rails = mos.build(layout, NFET, 1.0, 0.5, 2, rails=True)
    assert bare.name == mos.cell_name(NFET, 1.0, 0.5, 2)
    assert with_rails.name != bare.name


# every tile that takes l, with every edge on the grid at lengths of an odd count of grid steps
def off_grid(cell):
    """Layers and places of the vertices that are off the grid, in dbu."""
    step = round(tech.GRID / tech.DBU)
    found = []
    for name in tech.LAYERS:
        for polygon in region(cell, name).each():
            found += [(name, point.x, point.y) for point in polygon.each_point_hull() if point.x % step or point.y % step]
    return found


def test_a_vertex_off_the_grid_is_found():
    layout = new_layout()
    cell = mos.build(layout, NFET, 2.0, 0.5, 2)
    assert off_grid(cell) == []
    cell.shapes(tech.layer(layout, "licon")).insert(db.Box(457, -440, 628, -270))
    assert off_grid(cell) == [("licon", 457, -440), ("licon", 457, -270), ("licon", 628, -270), ("licon", 628, -440)]


def build_at(tile, device, l):
    layout = new_layout()
    if tile == "mos":
        return layout, mos.build(layout, device, 1.0, l, 3, rails=True)
    if tile == "inverter":
        return layout, inverter.build(layout, 2, 1.0, 3, 2.0, l)
    if tile == "mirror":
        return layout, mirror.build(layout, device, 1.0, l, 2, 2)
    if tile == "pair":
        return layout, pair.build(layout, device, 1.0, l, 4)
    return layout, guard.build_with_mos(layout, device, 1.0, l, 3)


L_TILES = ["mos", "inverter", "mirror", "pair", "guarded_mos"]
L_CASES = [(tile, device) for tile in L_TILES for device in ((NFET,) if tile == "inverter" else (NFET, PFET))]


@pytest.mark.parametrize("l", [0.5, 0.505, 0.51, 1.805])
@pytest.mark.parametrize("tile, device", L_CASES, ids=[f"{tile}-{device[:4]}" for tile, device in L_CASES])
def test_every_edge_is_on_the_grid_at_any_length(tile, device, l):
    layout, cell = build_at(tile, device, l)
    assert off_grid(cell) == []


@pytest.mark.parametrize("l", [0.505, 1.805])
@pytest.mark.parametrize("tile", L_TILES)
def test_gate_contacts_stay_within_their_stripes(tile, l):
    layout, cell = build_at(tile, NFET, l)
    poly = region(cell, "poly").merged()
    contacts = gate_contacts(cell)
    assert contacts.count() > 0
    assert (contacts - poly).is_empty()
    inside = poly.sized(-round(0.05 / tech.DBU))
    assert (contacts - inside).is_empty()


@pytest.mark.parametrize("l, offset", [(0.5, 0.25), (0.505, 0.25), (0.51, 0.255), (0.515, 0.255), (1.805, 0.9)])
def test_contacts_sit_on_the_middle_rounded_down(l, offset):
    assert mos.contact_offset(l) == offset
    drawn = mos.geometry(NFET, 1.0, l, 2)
    assert drawn.gate_centres == [round(x + offset, 4) for x in drawn.gates]


# SHA-256 of the GDS that mos.build wrote for these sizes just before the tap rails came in: the
# mos.py of commit 4d5b644 with the inverter rewrite's change on top (gate rows bottom first, gate_mcons)
BARE_GDS = [
    (NFET, 0.42, 0.5, 1, "7cb9eb59fa8052b794aea89e14495c646b7a3f0a16cde08ba969355afe5d2166"),
    (PFET, 5.0, 0.5, 16, "63036c286da9e9dec02c41cd263f55d59b76f573fcb3b0c8aad76ea12a08099c"),
    (NFET, 2.0, 0.5, 3, "cc7aee70cf57793a1c6cfc1cb403a55320c5d8ef4c039e76778e61f02851fecf"),
    (PFET, 0.42, 0.6, 2, "6955bbd6a44aa89cdcd77ada413a024884d7ce9bdb3c99c972778653ff8af644"),
]


@pytest.mark.parametrize("device, w, l, nf, digest", BARE_GDS, ids=[f"{d[:4]}-w{w}-l{l}-nf{nf}" for d, w, l, nf, _ in BARE_GDS])
def test_mos_without_rails_is_drawn_as_before(tmp_path, device, w, l, nf, digest):
    layout = new_layout()
    path = tmp_path / "bare.gds"
    layout_main.write(layout, mos.build(layout, device, w, l, nf), path)
    assert hashlib.sha256(path.read_bytes()).hexdigest() == digest


# the via stack on its own
def test_stack_lands_on_a_narrow_terminal():
    layout = new_layout()
    cell = layout.create_cell("stack")
    levels = via.stack(cell, "li", "met2", tech.box(0, 0, mos.FINGER_WIDTH, 2.0))
    mcons, vias = levels
    assert len(mcons) == 5 and len(vias) == 6
    assert region(cell, "li").bbox().width() == round(tech.MCON / layout.dbu)
    for cut, metals in (("mcon", ("li", "met1")), ("via", ("met1", "met2"))):
        for metal in metals:
            assert (region(cell, cut) - region(cell, metal)).is_empty()


@pytest.mark.parametrize("bottom, top, message", [("met2", "li", "goes nowhere"), ("li", "li", "goes nowhere"),
                                                  ("poly", "met1", "'poly' is not one of")])
def test_stack_refuses_a_wrong_pair(bottom, top, message):
    layout = new_layout()
    cell = layout.create_cell("stack")
    with pytest.raises(ValueError, match=message):
        via.stack(cell, bottom, top, tech.box(0, 0, 1, 1))


def test_stack_too_narrow_for_a_cut_is_refused():
    layout = new_layout()
    cell = layout.create_cell("stack")
    with pytest.raises(params.ParameterError, match="area = .*holds no cut"):
        via.stack(cell, "li", "met2", tech.box(0, 0, mos.FINGER_WIDTH - 0.01, 2.0))


@pytest.mark.parametrize("area, names", [
    ("0 0 1 1", ("area = '0 0 1 1'", "not (left, bottom, right, top)")),
    (None, ("area = None",)),
    ((0.0, 0.0, 1.0), ("area = (0.0, 0.0, 1.0)",)),
    ((0.0, 0.0, 0.2625, 2.0), ("area = (0.0, 0.0, 0.2625, 2.0)", "off the 0.005 um grid")),
    ((0.0, 2.0, 0.26, 0.0), ("area = (0.0, 2.0, 0.26, 0.0)", "zero size")),
])
def test_stack_names_a_bad_area(area, names):
    layout = new_layout()
    cell = layout.create_cell("stack")
    with pytest.raises(params.ParameterError) as error:
        via.stack(cell, "li", "met2", area)
    for name in names:
        assert name in str(error.value)
    assert cell.is_empty()


def test_stack_takes_an_area_as_numbers():
    layout = new_layout()
    cell = layout.create_cell("stack")
    assert [len(cuts) for cuts in via.stack(cell, "li", "met2", (0.0, 0.0, mos.FINGER_WIDTH, 2.0))] == [5, 6]


# the inverter with its own finger count per device
INVERTERS = [(10, 1.5, 22, 4.0), (6, 2.0, 2, 5.0), (1, 0.42, 1, 0.42), (3, 5.0, 7, 0.42)]
INVERTER_IDS = [f"n{nf_n}x{wn}-p{nf_p}x{wp}" for nf_n, wn, nf_p, wp in INVERTERS]


@pytest.fixture(params=INVERTERS, ids=INVERTER_IDS)
def drawn_inverter(request):
    nf_n, wn, nf_p, wp = request.param
    layout = new_layout()
    yield inverter.build(layout, nf_n, wn, nf_p, wp), request.param


def test_inverter_devices_have_their_own_finger_counts(drawn_inverter):
    cell, (nf_n, wn, nf_p, wp) = drawn_inverter
    dbu = cell.layout().dbu
    nwell = region(cell, "nwell")
    pmos = gates(cell).interacting(nwell)
    nmos = gates(cell).not_interacting(nwell)
    assert (nmos.count(), pmos.count()) == (nf_n, nf_p)
    assert all(round(g.bbox().height() * dbu, 3) == wn for g in nmos.each())
    assert all(round(g.bbox().height() * dbu, 3) == wp for g in pmos.each())


def test_inverter_devices_have_their_own_poly(drawn_inverter):
    cell, (nf_n, _, nf_p, _) = drawn_inverter
    stripes = region(cell, "poly").merged()
    assert stripes.count() == nf_n + nf_p
    assert all(region(cell, "diff").interacting(db.Region(stripe)).count() == 1 for stripe in stripes.each())
    assert uncontacted_stripes(cell) == []


def test_every_gate_row_reaches_the_input_on_metal(drawn_inverter):
    cell, (nf_n, _, nf_p, _) = drawn_inverter
    assert gate_contacts(cell).count() == 2 * (nf_n + nf_p)
    assert unreached_gate_contacts(cell, "met2", label_box(cell, "in", "met2")).is_empty()


def test_a_far_row_without_mcons_is_found(drawn_inverter):
    cell, (nf_n, wn, _, _) = drawn_inverter
    assert erase(cell, "mcon", db.DBox(-50, -wn - 1.0, 50, -wn - 0.1)) == nf_n
    assert unreached_gate_contacts(cell, "met2", label_box(cell, "in", "met2")).count() == nf_n


def test_input_and_output_are_apart(drawn_inverter):
    cell, _ = drawn_inverter
    reached = flood(cell, GATE_PATH, "met2", label_box(cell, "in", "met2"))
    assert reached["met2"].interacting(label_box(cell, "out", "met2")).is_empty()


@pytest.mark.parametrize("supply", ["vss", "vdd"])
def test_supply_rails_never_ring(drawn_inverter, supply):
    cell, (nf_n, _, nf_p, _) = drawn_inverter
    reached = flood(cell, SUPPLY_PATH, "met1", label_box(cell, supply, "met1"))
    assert rings(reached["met1"]) == []

    # the rail with its arms, and each source finger joined over its met2 bridge
    sources = nf_n // 2 + 1 if supply == "vss" else nf_p // 2 + 1
    assert reached["met1"].count() == 1 + sources
    assert reached["met2"].count() == sources


def test_supplies_and_signals_are_apart(drawn_inverter):
    cell, _ = drawn_inverter
    vss = flood(cell, SUPPLY_PATH, "met1", label_box(cell, "vss", "met1"))["met1"]
    vdd = flood(cell, SUPPLY_PATH, "met1", label_box(cell, "vdd", "met1"))["met1"]
    gate = flood(cell, GATE_PATH, "met2", label_box(cell, "in", "met2"))["met1"]
    assert (vss & vdd).is_empty()
    assert (vss & gate).is_empty() and (vdd & gate).is_empty()


# whole driver from a sizes file
def build_driver(tmp_path, sizes):
    assert layout_main.main(["--sizing", str(sizes), "--out", str(tmp_path)]) == 0
    layout = db.Layout()
    layout.read(str(tmp_path / "driver.gds"))
    cell = layout.top_cell()
    assert cell.name == "driver"
    return layout, cell


DRIVERS = ["driver_four_stages.json", "driver_nmos_more_fingers.json", "driver_six_stages.json", "driver_smallest.json"]


@pytest.mark.parametrize("case", DRIVERS)
def test_driver_gates_follow_the_sizes_file(tmp_path, case):
    layout, cell = build_driver(tmp_path, CASES / case)
    sizing = json.loads((CASES / case).read_text())
    stages = sizing["stages"]
    nwell = region(cell, "nwell")
    assert gates(cell).not_interacting(nwell).count() == sum(stage["nf_n"] for stage in stages)
    assert gates(cell).interacting(nwell).count() == sum(stage["nf_p"] for stage in stages)
    width = sum(g.bbox().height() for g in gates(cell).each()) * layout.dbu
    total = sum(stage["nf_n"] * stage["wn_um"] + stage["nf_p"] * stage["wp_um"] for stage in stages)
    assert width == pytest.approx(total, abs=1e-6)
    assert uncontacted_stripes(cell) == []

    texts = set()
    for name in ("met1_label", "met2_label"):
        iterator = cell.begin_shapes_rec(tech.layer(layout, name))
        while not iterator.at_end():
            texts.add(iterator.shape().text_string)
            iterator.next()
    assert texts == {"in", "out", "vdd", "vss"}


@pytest.mark.parametrize("case", DRIVERS)
def test_driver_gate_rows_join_on_metal_stage_by_stage(tmp_path, case):
    layout, cell = build_driver(tmp_path, CASES / case)
    stages = json.loads((CASES / case).read_text())["stages"]
    mcons = region(cell, "mcon")

    # group the gate contacts by the metal net above them
    left, nets = gate_contacts(cell), []
    while not left.is_empty():
        first = db.Region(next(iter(left.each())))
        reached = flood(cell, GATE_PATH, "mcon", mcons.interacting(first))
        joined = left.interacting(reached["mcon"]) + first
        nets.append((joined.bbox().left, joined.merged().count(), reached["met2"]))
        left = left - joined
    nets.sort(key=lambda net: net[0])

    assert [count for _, count, _ in nets] == [2 * (stage["nf_n"] + stage["nf_p"]) for stage in stages]
    assert not nets[0][2].interacting(label_box(cell, "in", "met2")).is_empty()
    assert all(met2.interacting(label_box(cell, "out", "met2")).is_empty() for _, _, met2 in nets)


@pytest.mark.parametrize("supply", ["vss", "vdd"])
@pytest.mark.parametrize("case", DRIVERS)
def test_driver_rails_never_ring(tmp_path, case, supply):
    layout, cell = build_driver(tmp_path, CASES / case)
    stages = json.loads((CASES / case).read_text())["stages"]
    reached = flood(cell, SUPPLY_PATH, "met1", label_box(cell, supply, "met1"))
    assert rings(reached["met1"]) == []
    key = "nf_n" if supply == "vss" else "nf_p"
    assert reached["met2"].count() == sum(stage[key] // 2 + 1 for stage in stages)


def test_same_sizes_give_identical_gds(tmp_path):
    for run in ("first", "second"):
        assert layout_main.main(["--sizing", str(FOUR_STAGES), "--examples", "--out", str(tmp_path / run)]) == 0
    names = sorted(path.name for path in (tmp_path / "first").iterdir())
    assert names == sorted(["driver.gds", *(f"{example.name}.gds" for example in examples.examples())])
    for name in names:
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes()


def test_sizing_alone_writes_the_driver_alone(tmp_path):
    assert layout_main.main(["--sizing", str(FOUR_STAGES), "--out", str(tmp_path)]) == 0
    assert [path.name for path in tmp_path.iterdir()] == ["driver.gds"]


def test_nothing_asked_is_refused(tmp_path):
    with pytest.raises(SystemExit) as stop:
        layout_main.main(["--out", str(tmp_path)])
    assert stop.value.code == 2


def test_sizes_reader_keeps_each_count():
    written = json.loads(FOUR_STAGES.read_text())["stages"]
    read = sizes.load(FOUR_STAGES).stages
    assert [(s.nf_n, s.wn, s.nf_p, s.wp) for s in read] == [(w["nf_n"], w["wn_um"], w["nf_p"], w["wp_um"]) for w in written]


def write_sizes(tmp_path, change):
    sizing = json.loads(FOUR_STAGES.read_text())
    change(sizing)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    return path


BAD_SIZES = [
    ("nf_n missing", lambda s: s["stages"][1].pop("nf_n"), ["stage 2 has no nf_n"]),
    ("nf_p missing", lambda s: s["stages"][2].pop("nf_p"), ["stage 3 has no nf_p"]),
    ("old record", lambda s: s["stages"].__setitem__(0, {"nf": 1, "wn_um": 1.0, "wp_um": 2.0}), ["stage 1 has no nf_n"]),
    ("wn over", lambda s: s["stages"][1].update(wn_um=5.005), ["stage 2 NMOS", "w = 5.005"]),
    ("nf_p fraction", lambda s: s["stages"][3].update(nf_p=2.5), ["stage 4 PMOS", "nf = 2.5"]),
    ("nf_n bool", lambda s: s["stages"][3].update(nf_n=True), ["stage 4 NMOS", "nf = True"]),
    ("finger_max missing", lambda s: s.pop("finger_max_um"), ["has no finger_max_um"]),
]


@pytest.mark.parametrize("label, change, fragments", BAD_SIZES, ids=[label for label, _, _ in BAD_SIZES])
def test_bad_sizes_file_writes_nothing(tmp_path, capsys, label, change, fragments):
    bad = write_sizes(tmp_path, change)
    assert layout_main.main(["--sizing", str(bad), "--out", str(tmp_path / "gds")]) == 1
    error = capsys.readouterr().err
    for fragment in fragments:
        assert fragment in error, label
    assert not (tmp_path / "gds").exists()


def test_missing_sizes_file_fails(tmp_path):
    assert layout_main.main(["--sizing", str(tmp_path / "none.json"), "--out", str(tmp_path / "gds")]) == 1


@pytest.mark.parametrize("text", ["", "{not json", '{"l_um": 0.5}', '{"l_um": 0.5, "stages": [{"nf_n": 2}]}'])
def test_garbled_sizes_file_fails(tmp_path, text):
    bad = tmp_path / "sizing.json"
    bad.write_text(text)
    assert layout_main.main(["--sizing", str(bad), "--out", str(tmp_path / "gds")]) == 1


def test_odd_stage_count_marked_as_not_inverting_is_refused(tmp_path, capsys):
    bad = write_sizes(tmp_path, lambda s: s["stages"].pop())
    assert layout_main.main(["--sizing", str(bad), "--out", str(tmp_path / "gds")]) == 1
    assert "inverting is false, but 3 stages invert the signal" in capsys.readouterr().err


# the tile examples, each a cell of its own in signoff
CONFIG = ROOT / "signoff" / "driver.toml"


def configured_cells():
    with CONFIG.open("rb") as stream:
        return {cell["name"]: cell for cell in tomllib.load(stream)["cell"]}


def labels(cell):
    found = {}
    for metal in ("met1", "met2"):
        iterator = cell.begin_shapes_rec(tech.layer(cell.layout(), f"{metal}_label"))
        while not iterator.at_end():
            found[iterator.shape().text_string] = metal
            iterator.next()
    return found


def test_every_example_is_drawn_with_its_pins(tmp_path):
    assert layout_main.main(["--examples", "--out", str(tmp_path)]) == 0
    for example in examples.examples():
        layout = db.Layout()
        layout.read(str(tmp_path / f"{example.name}.gds"))
        cell = layout.top_cell()
        assert cell.name == example.name
        assert gates(cell).count() > 0, f"{example.name} holds no device"
        found = labels(cell)
        assert sorted(found) == sorted(example.ports), example.name
        for text, metal in found.items():
            pin(cell, text, metal)


def test_every_example_is_a_cell_in_signoff():
    cells = configured_cells()
    for example in examples.examples():
        assert example.name in cells, f"{example.name} is not a [[cell]] in {CONFIG.name}"
        entry = cells[example.name]
        assert entry["layout"] == f"build/gds/{example.name}.gds"
        assert entry["schematic"] == f"build/spice/{example.name}.spice"
        assert entry["ports"].split() == list(example.ports)


def test_signoff_lists_no_cell_but_the_driver_the_charge_pump_and_the_examples():
    names = {example.name for example in examples.examples()}
    assert set(configured_cells()) == names | {"driver", "chargepump"}
    assert all(example.tile not in examples.DEVICE_FREE for example in examples.examples())


def test_examples_cover_both_devices_at_both_limits_and_both_count_orders():
    listed = examples.examples()
    sizes = {(e.parameters["device"], e.parameters["w"], e.parameters["nf"]) for e in listed
             if e.tile == "mos" and e.parameters["l"] == params.L_MIN_UM}
    assert sizes == {(device, w, nf) for device in (NFET, PFET) for w in (params.W_MIN_UM, params.FINGER_MAX_UM) for nf in (1, 16)}
    counts = [(e.parameters["nf_n"], e.parameters["nf_p"]) for e in listed if e.tile == "inverter"]
    assert any(n > p for n, p in counts) and any(n < p for n, p in counts)


def odd_steps(length):
    return round(length / tech.GRID) % 2 == 1


def test_every_tile_that_takes_l_has_an_example_at_an_odd_length():
    listed = examples.examples()
    odd = {e.tile for e in listed if odd_steps(e.parameters["l"])}
    assert odd == {tile for tile, entry in examples.TILES.items() if "l" in entry["parameters"]}
    assert any(not odd_steps(e.parameters["l"]) for e in listed if e.tile == "mos")


GOOD_MOS = ("mos_good", "mos", {"device": NFET, "w": 1.0, "l": 0.5, "nf": 2})
GOOD_INVERTER = ("inverter_good", "inverter", {"nf_n": 2, "wn": 1.0, "nf_p": 3, "wp": 2.0, "l": 0.5})


def changed(entry, **values):
    name, tile, given = entry
    given = dict(given)
    for key, value in values.items():
        if value is None:
            given.pop(key)
        else:
            given[key] = value
    return (name, tile, given)


BAD_EXAMPLES = [
    ("w missing", changed(GOOD_MOS, w=None), ["mos_good", "parameter w is missing"]),
    ("nf missing", changed(GOOD_MOS, nf=None), ["parameter nf is missing"]),
    ("device missing", changed(GOOD_MOS, device=None), ["parameter device is missing"]),
    ("wp missing", changed(GOOD_INVERTER, wp=None), ["inverter_good", "parameter wp is missing"]),
    ("w text", changed(GOOD_MOS, w="0.42"), ["w = '0.42'", "not a finite length"]),
    ("w nan", changed(GOOD_MOS, w=float("nan")), ["w = nan"]),
    ("l bool", changed(GOOD_MOS, l=True), ["l = True"]),
    ("nf fraction", changed(GOOD_MOS, nf=2.5), ["nf = 2.5", "whole finger count"]),
    ("nf_p text", changed(GOOD_INVERTER, nf_p="3"), ["nf_p = '3'"]),
    ("device number", changed(GOOD_MOS, device=5), ["device = 5"]),
    ("device unknown", changed(GOOD_MOS, device="nokit_nfet"), ["device 'nokit_nfet' is unknown"]),
    ("w over", changed(GOOD_MOS, w=5.005), ["w = 5.005", "over the set maximum"]),
    ("w under", changed(GOOD_MOS, w=0.415), ["w = 0.415", "under the minimum"]),
    ("wn under", changed(GOOD_INVERTER, wn=0.415), ["NMOS (nf_n, wn)", "w = 0.415"]),
    ("nf_p under", changed(GOOD_INVERTER, nf_p=0), ["PMOS (nf_p, wp)", "nf = 0"]),
    ("unknown parameter", changed(GOOD_MOS, m=2), ["parameter m is unknown"]),
    ("unknown tile", ("ladder_one", "ladder", {}), ["tile 'ladder' is unknown"]),
    ("urail alone", ("urail_alone", "urail", {}), ["urail holds no device"]),
    ("via alone", ("via_alone", "via", {}), ["via holds no device"]),
    ("bad name", ("Mos good", "mos", GOOD_MOS[2]), ["'Mos good'"]),
    ("not a record", ("mos_good", "mos"), ["is not (name, tile, parameters)"]),
    ("parameters not a dict", ("mos_good", "mos", [1.0]), ["must be a dict"]),
]


@pytest.mark.parametrize("label, entry, fragments", BAD_EXAMPLES, ids=[label for label, _, _ in BAD_EXAMPLES])
def test_bad_example_is_refused_by_name(label, entry, fragments):
    with pytest.raises(examples.ExampleError) as error:
        examples.examples([GOOD_INVERTER, entry])
    for fragment in fragments:
        assert fragment in str(error.value), label


def test_good_examples_pass():
    assert [e.name for e in examples.examples([GOOD_MOS, GOOD_INVERTER])] == ["mos_good", "inverter_good"]


def test_an_example_named_twice_is_refused():
    with pytest.raises(examples.ExampleError, match="mos_good is listed twice"):
        examples.examples([GOOD_MOS, GOOD_INVERTER, changed(GOOD_MOS, w=2.0)])


def test_off_grid_example_fails_in_the_layout(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(examples, "EXAMPLES", (GOOD_INVERTER, changed(GOOD_MOS, w=1.002)))
    assert layout_main.main(["--examples", "--out", str(tmp_path / "gds")]) == 1
    assert "example mos_good: w = 1.002 um is off the" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


def test_garbled_example_writes_nothing(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(examples, "EXAMPLES", (GOOD_INVERTER, changed(GOOD_MOS, nf="two")))
    assert layout_main.main(["--examples", "--out", str(tmp_path / "gds")]) == 1
    error = capsys.readouterr().err
    assert "example mos_good: nf = 'two'" in error
    assert not (tmp_path / "gds").exists()


def test_make_lists_the_examples():
    listed = subprocess.run([sys.executable, "-m", "shunt_tiles.examples"], cwd=ROOT, capture_output=True, text=True,
                            timeout=60, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    assert listed.returncode == 0, listed.stderr
    assert listed.stdout.split() == [example.name for example in examples.examples()]


# the planted fault for signoff's faults check
READ_STAGES = "import json, sys; from shunt_tiles import sizes; print(json.dumps(sizes.load(sys.argv[1]).stages))"


def test_fault_patch_halves_both_counts_of_the_last_stage(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug: halves both finger counts")
    patch = shutil.which("patch")
    assert patch, "patch is not on PATH"
    shutil.copytree(ROOT / "src", tmp_path / "src", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run([patch, "-p1", "-i", str(FAULT)], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    environment = dict(os.environ, PYTHONPATH=str(tmp_path / "src"))
    read = subprocess.run([sys.executable, "-c", READ_STAGES, str(FOUR_STAGES)], env=environment,
                          capture_output=True, text=True, timeout=60)
    assert read.returncode == 0, read.stderr
    stages = json.loads(read.stdout)
    written = [[stage["nf_n"], stage["wn_um"], stage["nf_p"], stage["wp_um"]] for stage in json.loads(FOUR_STAGES.read_text())["stages"]]
    assert stages[:-1] == written[:-1]
    nf_n, wn, nf_p, wp = written[-1]
    assert stages[-1] == [nf_n // 2, wn, nf_p // 2, wp]
