import math
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from shunt_tiles import examples, params, spice, tech
from shunt_tiles import layout as layout_main
from shunt_tiles.tiles import guard, mirror, pair
from test_tiles import label_box, untapped

ROOT = Path(__file__).resolve().parents[1]
HDL21_PYTHON = ROOT / "build" / "venv-hdl21" / "bin" / "python"
NFET, PFET = params.DEVICES
KIT_PREFIX = "sky130_fd_pr__"

GATE_PATH = ("met2", "via", "met1", "mcon")
LATCHUP_REACH_UM = 15.0


def new_layout():
    return layout_main.new_layout()


def region(cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), name)))


def gates(cell):
    return (region(cell, "poly") & region(cell, "diff")).merged()


def flood(cell, path, seed_layer, seed):
    """Shapes on each layer of path connected to seed, where neighbours in path touch."""
    layers = {name: region(cell, name).merged() if name in ("li", "met1", "met2") else region(cell, name) for name in path}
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


def gated_by(cell, text, metal):
    """Gates whose poly reaches the pin text over metal, mcon and a poly contact."""
    mcons = flood(cell, GATE_PATH, metal, label_box(cell, text, metal))["mcon"]
    contacts = region(cell, "licon").interacting(region(cell, "poly")).interacting(mcons)
    return gates(cell).interacting(region(cell, "poly").merged().interacting(contacts))


def centroid(found):
    """Area-weighted centre of the gates, in um."""
    area = sum(polygon.area() for polygon in found.each())
    x = sum(polygon.area() * polygon.bbox().center().x for polygon in found.each()) / area
    y = sum(polygon.area() * polygon.bbox().center().y for polygon in found.each()) / area
    return x, y


def holes(metal):
    return [polygon.holes() for polygon in metal.merged().each()]


# parameter limits, just past each
ILLEGAL = [
    ("mirror ratio fraction", lambda layout: mirror.build(layout, NFET, 2.0, 1.0, 2, 2.5), ["ratio = 2.5", "whole number"]),
    ("mirror ratio zero", lambda layout: mirror.build(layout, NFET, 2.0, 1.0, 2, 0), ["ratio = 0", "minimum of 1"]),
    ("mirror m_ref odd", lambda layout: mirror.build(layout, NFET, 2.0, 1.0, 3, 4), ["m_ref = 3", "even"]),
    ("mirror m_ref fraction", lambda layout: mirror.build(layout, NFET, 2.0, 1.0, 2.0, 4), ["m_ref = 2.0", "whole number"]),
    ("mirror l under", lambda layout: mirror.build(layout, NFET, 2.0, 0.495, 2, 4), ["l = 0.495", "0.5"]),
    ("mirror w over", lambda layout: mirror.build(layout, PFET, 5.005, 1.0, 2, 2), ["w = 5.005", "set maximum"]),
    ("mirror w under", lambda layout: mirror.build(layout, PFET, 0.415, 1.0, 2, 2), ["w = 0.415", "minimum"]),
    ("mirror device", lambda layout: mirror.build(layout, "nokit_nfet", 2.0, 1.0, 2, 4), ["device", "nokit_nfet"]),
    ("mirror off grid", lambda layout: mirror.build(layout, NFET, 2.002, 1.0, 2, 4), ["w = 2.002", "grid"]),
    ("pair nf not a multiple of 4", lambda layout: pair.build(layout, NFET, 2.0, 1.0, 6), ["nf = 6", "multiple of 4"]),
    ("pair nf under", lambda layout: pair.build(layout, NFET, 2.0, 1.0, 0), ["nf = 0", "minimum of 4"]),
    ("pair l under", lambda layout: pair.build(layout, NFET, 2.0, 0.495, 4), ["l = 0.495"]),
    ("pair w over", lambda layout: pair.build(layout, PFET, 5.005, 1.0, 4), ["w = 5.005"]),
    ("pair device", lambda layout: pair.build(layout, "nokit_pfet", 2.0, 1.0, 4), ["device", "nokit_pfet"]),
    ("guard zero width", lambda layout: guard.build(layout, "p", (1.0, 0.0, 1.0, 5.0)), ["box", "zero size"]),
    ("guard zero height", lambda layout: guard.build(layout, "n", (0.0, 2.0, 5.0, 2.0)), ["box", "zero size"]),
    ("guard side under", lambda layout: guard.build(layout, "p", (0.0, 0.0, 5.0, 0.305)), ["box", "under the minimum of 0.31"]),
    ("guard box garbled", lambda layout: guard.build(layout, "p", (0.0, 0.0, 5.0)), ["box", "(left, bottom, right, top)"]),
    ("guard box off grid", lambda layout: guard.build(layout, "p", (0.0, 0.0, 5.002, 5.0)), ["box", "grid"]),
    ("guard kind", lambda layout: guard.build(layout, "x", (0.0, 0.0, 5.0, 5.0)), ["kind 'x'"]),
    ("guard open side", lambda layout: guard.build(layout, "p", (0.0, 0.0, 5.0, 5.0), "middle"), ["open_side 'middle'"]),
]


@pytest.mark.parametrize("label, make, fragments", ILLEGAL, ids=[label for label, _, _ in ILLEGAL])
def test_illegal_parameter_names_it_and_draws_nothing(label, make, fragments):
    layout = new_layout()
    with pytest.raises(params.ParameterError) as error:
        make(layout)
    for fragment in fragments:
        assert fragment in str(error.value), label
    assert layout.cells() == 0


@pytest.mark.parametrize("make, count", [
    (lambda layout: mirror.build(layout, NFET, 0.42, 0.5, 2, 1), 6),
    (lambda layout: mirror.build(layout, PFET, 5.0, 0.5, 2, 1), 6),
    (lambda layout: pair.build(layout, NFET, 0.42, 0.5, 4), 12),
    (lambda layout: pair.build(layout, PFET, 5.0, 0.5, 4), 12),
], ids=["mirror-smallest-n", "mirror-widest-p", "pair-smallest-n", "pair-widest-p"])
def test_parameters_just_inside_draw(make, count):
    layout = new_layout()
    cell = make(layout)
    assert gates(cell).count() == count


def test_guard_side_minimum_is_one_contact_between_the_corners():
    assert params.GUARD_SIDE_MIN_UM == pytest.approx(tech.LICON + 2 * guard.CORNER_GAP)
    layout = new_layout()
    box = (0.0, 0.0, params.GUARD_SIDE_MIN_UM, params.GUARD_SIDE_MIN_UM)
    cell = guard.build(layout, "p", box)
    for side in guard.SIDES:
        band = db.Region(side_band(box, side).to_itype(layout.dbu))
        assert not (region(cell, "licon") & band).is_empty(), side
        assert not (region(cell, "mcon") & band).is_empty(), side


# common centroid of the pair
PAIRS = [(NFET, 2.0, 1.0, 8), (PFET, 0.42, 0.5, 4), (NFET, 1.0, 0.6, 12)]
PAIR_IDS = [f"{device[:4]}-w{w}-l{l}-nf{nf}" for device, w, l, nf in PAIRS]


@pytest.mark.parametrize("device, w, l, nf", PAIRS, ids=PAIR_IDS)
def test_pair_centroids_lie_on_the_tile_centre(device, w, l, nf):
    layout = new_layout()
    cell = pair.build(layout, device, w, l, nf)
    centre = cell.bbox().center()
    one, two = gated_by(cell, "g1", "met2"), gated_by(cell, "g2", "met2")
    assert (one.count(), two.count()) == (nf, nf)
    assert (one & two).is_empty()
    for found in (one, two):
        x, y = centroid(found)
        assert abs(x - centre.x) <= 0.5 and abs(y - centre.y) <= 0.5

        # half the fingers in each row
        above = [polygon for polygon in found.each() if polygon.bbox().center().y > centre.y]
        assert len(above) == nf // 2


def test_a_pair_missing_a_finger_is_off_centre():
    layout = new_layout()
    cell = pair.build(layout, NFET, 2.0, 1.0, 8)
    centre = cell.bbox().center()
    one = list(gated_by(cell, "g1", "met2").each())
    x, y = centroid(db.Region(one[1:]))
    assert abs(x - centre.x) > 100 or abs(y - centre.y) > 100


def test_pair_rows_hold_abba_and_baab():
    assert pair.patterns(8) == (["d1", "d2", "d2", "d1"], ["d2", "d1", "d1", "d2"])
    assert pair.patterns(4) == (["d1", "d2"], ["d2", "d1"])


# the mirror's order, dummies and counts
def strip_nets(cell):
    """Each source or drain strip's x in dbu, by the pin it reaches: ref over met1, out and s over met2."""
    strips = (region(cell, "li") & region(cell, "diff")).merged()
    nets = {}
    for text, metal, path in (("ref", "met1", ("met1", "mcon", "li")), ("out", "met2", ("met2", "via", "met1", "mcon", "li")),
                              ("s", "met2", ("met2", "via", "met1", "mcon", "li"))):
        reached = flood(cell, path, metal, label_box(cell, text, metal))["li"]
        for strip in strips.interacting(reached).each():
            assert strip.bbox().center().x not in nets, f"strip at {strip.bbox().center().x} is on two nets"
            nets[strip.bbox().center().x] = text
    assert len(nets) == strips.count(), "a strip reaches no pin"
    return nets


def finger_order(cell):
    """One letter a finger, left to right: D a dummy, R the reference, O the output."""
    nets = strip_nets(cell)
    xs = sorted(nets)
    active = gated_by(cell, "ref", "met1")
    letters = []
    for gate in sorted(gates(cell).each(), key=lambda polygon: polygon.bbox().left):
        box = gate.bbox()
        left = max(x for x in xs if x < box.left)
        right = min(x for x in xs if x > box.right)
        sides = {nets[left], nets[right]}
        if active.interacting(db.Region(gate)).is_empty():
            assert sides == {"s"}, "a dummy reaches a drain"
            letters.append("D")
        else:
            assert "s" in sides and len(sides) == 2
            letters.append("R" if "ref" in sides else "O")
    return "".join(letters)


@pytest.mark.parametrize("device, m_ref, ratio, expected", [
    (NFET, 2, 4, "D" + "OOOO" + "RR" + "OOOO" + "D"),
    (PFET, 2, 2, "D" + "OO" + "RR" + "OO" + "D"),
    (NFET, 4, 2, "D" + "OO" + "RR" + "OOOO" + "RR" + "OO" + "D"),
    (PFET, 2, 1, "D" + "OO" + "RR" + "D"),
])
def test_mirror_is_interdigitated_with_a_dummy_at_each_end(device, m_ref, ratio, expected):
    layout = new_layout()
    cell = mirror.build(layout, device, 2.0, 1.0, m_ref, ratio)
    order = finger_order(cell)
    assert order == expected
    assert order.count("R") == m_ref and order.count("O") == ratio * m_ref
    assert order[0] == order[-1] == "D" and order.count("D") == 2


def test_a_drain_shorted_to_the_dummy_is_found():
    layout = new_layout()
    cell = mirror.build(layout, NFET, 2.0, 1.0, 2, 4)
    xs = sorted(strip_nets(cell))

    # an li bridge from the last output drain over the right dummy's strips
    cell.shapes(tech.layer(layout, "li")).insert(db.Box(xs[-3] - 50, 0, xs[-1] + 50, 200))
    with pytest.raises(AssertionError, match="two nets"):
        finger_order(cell)


def test_dummy_gates_are_tied_to_the_sources():
    layout = new_layout()
    cell = mirror.build(layout, NFET, 2.0, 1.0, 2, 4)
    source_li = flood(cell, ("met2", "via", "met1", "mcon", "li"), "met2", label_box(cell, "s", "met2"))["li"]
    tied = region(cell, "licon").interacting(region(cell, "poly")).interacting(source_li)
    dummies = gates(cell) - gated_by(cell, "ref", "met1")
    assert dummies.count() == 2
    assert region(cell, "poly").merged().interacting(tied).interacting(dummies).count() == 2


@pytest.mark.parametrize("m_ref, ratio", [(2, 1), (2, 4), (4, 2), (6, 3), (8, 5)])
def test_mirror_order_follows_one_to_n(m_ref, ratio):
    pairs = mirror.order(m_ref, ratio)
    assert pairs.count(mirror.REF) * 2 == m_ref
    assert pairs.count(mirror.OUT) * 2 == m_ref * ratio
    places = [index for index, label in enumerate(pairs) if label == mirror.REF]
    if len(pairs) % 2 or len(places) % 2 == 0:
        assert pairs == pairs[::-1]


# the mirror's output current against a hand calculation
V_LOW, V_HIGH = 1.0, 3.0
I_REF = 50e-6


def hdl21_python():
    if not HDL21_PYTHON.is_file():
        pytest.fail(f"{HDL21_PYTHON} is missing; make builds it")
    return HDL21_PYTHON


def example_netlists(out):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    done = subprocess.run([str(hdl21_python()), "-m", "shunt_tiles.netlist", "--examples", "--out", str(out)], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    return {path.stem: path.read_text() for path in out.glob("*.spice")}


def test_mirror_current_follows_ratio_and_channel_length_modulation(tmp_path):
    example = next(e for e in examples.examples() if e.tile == "mirror" and e.parameters["device"] == NFET)
    values = example.parameters
    ratio = values["ratio"]
    netlist = example_netlists(tmp_path / "spice")[example.name]

    # the mirror at a 50 uA reference, its output held at two drain voltages
    body = "\n".join([
        netlist,
        f"x1 ref out 0 0 {example.name}",
        f"iref 0 ref dc {I_REF}",
        f"vout out 0 dc {V_LOW}",
        f".dc vout {V_LOW} {V_HIGH} {V_HIGH - V_LOW}",
        f".meas dc i_low find i(vout) at={V_LOW}",
        f".meas dc i_high find i(vout) at={V_HIGH}",
        f".meas dc v_ref find v(ref) at={V_LOW}",
    ])
    deck = spice.compose(f"{example.name} at {I_REF * 1e6:.0f} uA", "tt", body)
    measured = spice.run(deck, tmp_path / "mirror", ("i_low", "i_high", "v_ref"))
    v_ref = measured["v_ref"]

    # One reference device alone, its gate held at the mirror's v_ref and its drain at the same
    # two voltages. With I = I0 (1 + lambda Vds), lambda = (I2 - I1) / (I1 V2 - I2 V1).
    single = "\n".join([
        f"x1 d g 0 0 {KIT_PREFIX}{values['device']} w={values['w']} l={values['l']} m={values['m_ref']}",
        f"vg g 0 dc {v_ref}",
        f"vd d 0 dc {V_LOW}",
        f".dc vd {V_LOW} {V_HIGH} {V_HIGH - V_LOW}",
        f".meas dc i_low find i(vd) at={V_LOW}",
        f".meas dc i_high find i(vd) at={V_HIGH}",
    ])
    alone = spice.run(spice.compose("one reference device", "tt", single), tmp_path / "single", ("i_low", "i_high"))
    low, high = -alone["i_low"], -alone["i_high"]
    lambda_per_volt = (high - low) / (low * V_HIGH - high * V_LOW)
    assert 0 < lambda_per_volt < 0.2

    # the output copies the reference ratio times, and the drains differ by Vout - Vref
    for vout, key in ((V_LOW, "i_low"), (V_HIGH, "i_high")):
        hand = ratio * I_REF * (1 + lambda_per_volt * vout) / (1 + lambda_per_volt * v_ref)
        assert -measured[key] == pytest.approx(hand, rel=0.05), f"at {vout} V"


# the guard ring
@pytest.mark.parametrize("kind", guard.KINDS)
def test_closed_guard_is_one_ring(kind):
    layout = new_layout()
    cell = guard.build(layout, kind, (0.0, 0.0, 6.0, 4.0))
    for name in ("tap", "li", "met1"):
        assert holes(region(cell, name)) == [1], name


@pytest.mark.parametrize("kind", guard.KINDS)
@pytest.mark.parametrize("side", guard.SIDES)
def test_open_guard_has_no_hole(kind, side):
    layout = new_layout()
    cell = guard.build(layout, kind, (0.0, 0.0, 6.0, 4.0), side)
    for name in ("tap", "li", "met1"):
        assert holes(region(cell, name)) == [0], name


def side_band(box, side):
    width = guard.WIDTH
    return {
        "bottom": tech.box(box[0], box[1] - width, box[2], box[1]),
        "top": tech.box(box[0], box[3], box[2], box[3] + width),
        "left": tech.box(box[0] - width, box[1], box[0], box[3]),
        "right": tech.box(box[2], box[1], box[2] + width, box[3]),
    }[side]


@pytest.mark.parametrize("side", [None, *guard.SIDES])
def test_every_side_is_contacted_along_its_length(side):
    box = (0.0, 0.0, 6.0, 4.0)
    layout = new_layout()
    cell = guard.build(layout, "p", box, side)
    dbu = layout.dbu
    for each in guard.SIDES:
        band = db.Region(side_band(box, each).to_itype(dbu))
        for cut, pitch in (("licon", tech.LICON + tech.LICON_SPACE), ("mcon", tech.MCON + tech.MCON_SPACE)):
            cuts = region(cell, cut) & band
            if each == side:
                assert cuts.is_empty()
                continue
            along = sorted(c.bbox().center().x if each in ("bottom", "top") else c.bbox().center().y for c in cuts.each())
            length = (box[2] - box[0]) if each in ("bottom", "top") else (box[3] - box[1])
            assert len(along) >= int(length / pitch) - 1, (each, cut)
            assert max(b - a for a, b in zip(along, along[1:])) * dbu <= pitch + 1e-6


def test_a_side_without_contacts_is_found():
    box = (0.0, 0.0, 6.0, 4.0)
    layout = new_layout()
    cell = guard.build(layout, "p", box)
    shapes = cell.shapes(tech.layer(layout, "licon"))
    left = side_band(box, "left")
    for shape in [shape for shape in shapes.each() if shape.dbbox().inside(left)]:
        shapes.erase(shape)
    assert (region(cell, "licon") & db.Region(left.to_itype(layout.dbu))).is_empty()


@pytest.mark.parametrize("kind, nwell", [("n", True), ("p", False)])
def test_only_an_nwell_ring_has_a_well(kind, nwell):
    layout = new_layout()
    cell = guard.build(layout, kind, (0.0, 0.0, 6.0, 4.0))
    well = region(cell, "nwell").merged()
    assert well.is_empty() is not nwell
    if nwell:
        assert (region(cell, "tap") - well).is_empty()
        assert well.count() == 1 and holes(well) == [0]


def test_ring_refuses_what_it_can_not_surround():
    layout = new_layout()
    cell = layout.create_cell("pmos")
    cell.shapes(tech.layer(layout, "nwell")).insert(tech.box(0, 0, 2, 2))
    with pytest.raises(params.ParameterError, match="kind 'p'"):
        guard.clear_box(cell, "p")
    with pytest.raises(params.ParameterError, match="box"):
        guard.clear_box(layout.create_cell("empty"), "p")


@pytest.mark.parametrize("left, right", [(-3.0, 1.0), (-1.0, 3.0)], ids=["wider-left", "wider-right"])
def test_symmetric_ring_takes_the_wider_half(left, right):
    layout = new_layout()
    cell = layout.create_cell("lopsided")
    cell.shapes(tech.layer(layout, "met1")).insert(tech.box(left, -0.5, right, 2.5))
    box = guard.clear_box(cell, "p", centre=(0.0, 0.0))
    half = max(-left, right) + tech.MET1_SPACE
    assert box == pytest.approx((-half, -2.5 - tech.MET1_SPACE, half, 2.5 + tech.MET1_SPACE))


def test_guarded_mos_ring_is_closed_and_mirror_ring_open():
    for make, count in ((lambda layout: guard.build_with_mos(layout, NFET, 2.0, 0.5, 4), 1), (lambda layout: mirror.build(layout, NFET, 2.0, 1.0, 2, 4), 0)):
        layout = new_layout()
        cell = make(layout)
        ring = flood(cell, ("met1",), "met1", label_box(cell, "b", "met1"))["met1"]
        assert holes(ring) == [count]


# the examples: taps, and the tiles in the list
ANALOG = ("mirror", "pair", "guarded_mos")
ANALOG_EXAMPLES = [example for example in examples.examples() if example.tile in ANALOG]


def drawn(example):
    layout = new_layout()
    return layout, layout_main.draw_example(layout, example)


@pytest.mark.parametrize("example", ANALOG_EXAMPLES, ids=[example.name for example in ANALOG_EXAMPLES])
def test_every_diffusion_is_near_a_tap_of_its_type(example):
    layout, cell = drawn(example)
    assert gates(cell).count() > 0
    assert untapped(cell).is_empty()


def test_examples_hold_the_asked_tiles():
    found = {(e.tile, e.parameters["device"], e.parameters.get("ratio")) for e in ANALOG_EXAMPLES}
    assert {("mirror", NFET, 4), ("mirror", PFET, 2), ("pair", NFET, None), ("pair", PFET, None), ("guarded_mos", NFET, None)} <= found
    assert any(e.tile == "pair" and e.parameters["nf"] % 8 == 0 for e in ANALOG_EXAMPLES)


BAD_ENTRIES = [
    ("ratio fraction", ("mirror_bad", "mirror", {"device": NFET, "w": 2.0, "l": 1.0, "m_ref": 2, "ratio": 2.5}), ["ratio = 2.5"]),
    ("m_ref odd", ("mirror_bad", "mirror", {"device": NFET, "w": 2.0, "l": 1.0, "m_ref": 3, "ratio": 2}), ["m_ref = 3"]),
    ("ratio missing", ("mirror_bad", "mirror", {"device": NFET, "w": 2.0, "l": 1.0, "m_ref": 2}), ["parameter ratio is missing"]),
    ("pair nf", ("pair_bad", "pair", {"device": PFET, "w": 2.0, "l": 1.0, "nf": 6}), ["nf = 6"]),
    ("pair l under", ("pair_bad", "pair", {"device": PFET, "w": 2.0, "l": 0.495, "nf": 4}), ["l = 0.495"]),
    ("guarded w over", ("guarded_bad", "guarded_mos", {"device": NFET, "w": 5.005, "l": 0.5, "nf": 2}), ["w = 5.005"]),
    ("guard alone", ("guard_alone", "guard", {}), ["guard holds no device"]),
]


@pytest.mark.parametrize("label, entry, fragments", BAD_ENTRIES, ids=[label for label, _, _ in BAD_ENTRIES])
def test_bad_analog_example_is_refused_by_name(label, entry, fragments):
    with pytest.raises(examples.ExampleError) as error:
        examples.examples([entry])
    for fragment in fragments:
        assert fragment in str(error.value), label


def test_bad_analog_example_writes_no_layout(tmp_path, capsys, monkeypatch):
    bad = ("mirror_bad", "mirror", {"device": NFET, "w": 2.002, "l": 1.0, "m_ref": 2, "ratio": 4})
    monkeypatch.setattr(examples, "EXAMPLES", (ANALOG_EXAMPLES[0][:3], bad))
    assert layout_main.main(["--examples", "--out", str(tmp_path / "gds")]) == 1
    assert "example mirror_bad: w = 2.002 um is off the" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()


# the netlists, from build/venv-hdl21
def subcircuit(text):
    """Ports and devices (nodes, model, m) of the one subcircuit in text."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports, devices = None, []
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0].lower().startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            sizes = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            devices.append((nodes[:-1], nodes[-1], float(sizes["w"].strip("'")), float(sizes["l"].strip("'")),
                            int(sizes["m"].strip("'"))))
    return ports, sorted(devices)


def test_example_netlists_follow_the_tiles(tmp_path):
    texts = example_netlists(tmp_path)
    for example in ANALOG_EXAMPLES:
        values = example.parameters
        model, w, l = KIT_PREFIX + values["device"], values["w"], values["l"]
        ports, devices = subcircuit(texts[example.name])
        assert ports == list(example.ports)
        if example.tile == "mirror":
            expected = [(["out", "ref", "s", "b"], model, w, l, values["m_ref"] * values["ratio"]),
                        (["ref", "ref", "s", "b"], model, w, l, values["m_ref"]),
                        (["s", "s", "s", "b"], model, w, l, 2)]
        elif example.tile == "pair":
            expected = [(["d1", "g1", "s", "b"], model, w, l, values["nf"]), (["d2", "g2", "s", "b"], model, w, l, values["nf"]),
                        (["s", "s", "s", "b"], model, w, l, 4)]
        else:
            expected = [(["d", "g", "s", "b"], model, w, l, values["nf"])]
        assert devices == sorted(expected), example.name


GENERATOR_PROBE = """
from shunt_tiles.netlist import generators
from shunt_tiles.params import ParameterError
calls = {
    "ratio": lambda: generators.mirror("nfet_g5v0d10v5", 2.0, 1.0, 2, 2.5),
    "m_ref": lambda: generators.mirror("nfet_g5v0d10v5", 2.0, 1.0, 3, 2),
    "l": lambda: generators.pair("pfet_g5v0d10v5", 2.0, 0.495, 4),
    "w": lambda: generators.pair("pfet_g5v0d10v5", 5.005, 1.0, 4),
    "device": lambda: generators.mirror("nokit_nfet", 2.0, 1.0, 2, 2),
    "box": lambda: generators.guard("p", (0.0, 0.0, 0.0, 3.0)),
}
for name, call in calls.items():
    try:
        call()
        print(name, "accepted")
    except ParameterError as error:
        print(name, "refused:", error)
generators.guard("n", (0.0, 0.0, 4.0, 3.0), "top")
"""


def test_generators_refuse_by_name():
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    done = subprocess.run([str(hdl21_python()), "-c", GENERATOR_PROBE], cwd=ROOT, env=environment, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    lines = dict(line.split(" ", 1) for line in done.stdout.splitlines())
    assert set(lines) == {"ratio", "m_ref", "l", "w", "device", "box"}
    for name, said in lines.items():
        assert said.startswith("refused:") and name in said, said
