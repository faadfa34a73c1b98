"""The project's own layout rules: finger width, poly contacted at both ends, open supply rails on every metal but guard rings."""

import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

import klayout.db as db

from shunt_tiles import examples, tech

RULES = ("finger-width", "poly-ends", "supply-ring")

# label layers and the metal that each one names
LABELS = {"li_label": "li", "met1_label": "met1", "met2_label": "met2", "met3_label": "met3", "met4_label": "met4"}

# conductors from poly up to met4, for naming a net after the label on it
PATH = ("poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")

# metals on which a supply may not close into a ring
RING_METALS = ("met1", "met2", "met3", "met4")

# ports that carry a supply; b is the tap rail of a lone mos
SUPPLY_PORTS = ("vdd", "vss", "b")

# a guard ring straps its tap on met1 alone
GUARD_METAL = "met1"

GDS_HEADER = b"\x00\x06\x00\x02"


class RuleError(Exception):
    """The check can not run on this input."""


class Violation(NamedTuple):
    rule: str
    net: str
    x: float
    y: float
    text: str

    def line(self):
        return f"{self.rule} net {self.net} at ({self.x:.3f}, {self.y:.3f}) um: {self.text}"


class Report(NamedTuple):
    cell: str
    violations: list
    allowed: list
    reason: str | None


def read(path):
    """The layout and its single top cell, or a RuleError that says what is wrong with the file."""
    path = Path(path)
    if not path.exists():
        raise RuleError(f"{path} does not exist")
    try:
        with path.open("rb") as stream:
            head = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise RuleError(f"{path} can not be read: {error.strerror}") from None
    if head != GDS_HEADER:
        raise RuleError(f"{path} is not a GDS file: it does not start with a GDS header record")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} can not be read as GDS: {error}") from None

    tops = list(layout.top_cells())
    if not tops:
        raise RuleError(f"{path} holds no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RuleError(f"{path} holds {len(tops)} top cells ({names}); the check needs exactly one")
    return layout, tops[0]


def region(layout, top, name):
    index = layout.find_layer(*tech.LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def um(value, layout):
    return value * layout.dbu


# nets named from the labels
class Nets:
    def __init__(self, layout, top):
        self.top = top.name
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        conductors = {}
        for name in PATH:
            index = layout.find_layer(*tech.LAYERS[name])
            if index is None:
                index = layout.layer(*tech.LAYERS[name])
            conductors[name] = self.l2n.make_layer(index, name)
            self.l2n.connect(conductors[name])
        for lower, upper in zip(PATH, PATH[1:]):
            self.l2n.connect(conductors[lower], conductors[upper])
        for label, metal in LABELS.items():
            index = layout.find_layer(*tech.LAYERS[label])
            if index is not None:
                self.l2n.connect(conductors[metal], self.l2n.make_text_layer(index, label))
        self.l2n.extract_netlist()
        self.conductors = conductors
        self.poly = conductors["poly"]

    def name(self, point):
        """The net's label, or "(unnamed)": numbered names would follow the order the shapes were drawn in."""
        net = self.l2n.probe_net(self.poly, point)
        return net.name if net is not None and net.name else "(unnamed)"

    def metal(self, supply):
        """Every merged polygon of the nets that a label names supply, on each metal of RING_METALS."""
        circuit = self.l2n.netlist().circuit_by_name(self.top)
        found = []
        for net in circuit.each_net():
            if supply not in net.name.split(","):
                continue
            for metal in RING_METALS:
                shapes = self.l2n.shapes_of_net(net, self.conductors[metal], True).merged()
                found += [(metal, polygon) for polygon in shapes.each()]
        return found


# finger width and poly ends
def stripe_axis(gate, stripe, beyond):
    """'y' when the gate's stripe leaves the diffusion at its top or bottom, 'x' at its left or right.

    A stripe that stops at the diffusion on every side is taken along its longer side.
    """
    box = gate.bbox()
    probes = {
        "y": (db.Box(box.left, box.top, box.right, box.top + 1), db.Box(box.left, box.bottom - 1, box.right, box.bottom)),
        "x": (db.Box(box.left - 1, box.bottom, box.left, box.top), db.Box(box.right, box.bottom, box.right + 1, box.top)),
    }
    for axis, sides in probes.items():
        if any(not beyond.overlapping(db.Region(probe)).is_empty() for probe in sides):
            return axis
    outline = stripe.bbox()
    return "y" if outline.height() >= outline.width() else "x"


def span(box, axis):
    return (box.bottom, box.top) if axis == "y" else (box.left, box.right)


def column(stripe, gate, axis):
    """The part of the stripe that runs through the gate along its axis, ends included."""
    box, outline = gate.bbox(), stripe.bbox()
    if axis == "y":
        band = db.Box(box.left, outline.bottom, box.right, outline.top)
    else:
        band = db.Box(outline.left, box.bottom, outline.right, box.top)
    pieces = (db.Region(stripe) & db.Region(band)).merged()
    return next(piece for piece in pieces.each() if not db.Region(piece).overlapping(db.Region(gate)).is_empty())


def check_gates(layout, top, finger_max, nets):
    poly = region(layout, top, "poly").merged()
    diff = region(layout, top, "diff")
    beyond = poly - diff
    contacts = region(layout, top, "licon").overlapping(poly).not_overlapping(diff)
    limit = round(finger_max / layout.dbu)
    found = []

    # each finger on its own, then each stripe's ends
    columns = {}
    for gate in (poly & diff).merged().each():
        stripe = next(piece for piece in poly.each() if not db.Region(piece).overlapping(db.Region(gate)).is_empty())
        axis = stripe_axis(gate, stripe, beyond)
        low, high = span(gate.bbox(), axis)
        centre = gate.bbox().center()
        if high - low > limit:
            found.append(Violation("finger-width", nets.name(centre), um(centre.x, layout), um(centre.y, layout),
                                   f"a finger {um(high - low, layout):.3f} um wide, over the set maximum of "
                                   f"{finger_max:.3f} um"))
        piece = column(stripe, gate, axis)
        columns.setdefault((str(piece), axis), (piece, axis, []))[2].append(gate)

    for piece, axis, gates in columns.values():
        low = min(span(gate.bbox(), axis)[0] for gate in gates)
        high = max(span(gate.bbox(), axis)[1] for gate in gates)
        ends = contacts.overlapping(db.Region(piece))
        before = any(span(contact.bbox(), axis)[1] <= low for contact in ends.each())
        after = any(span(contact.bbox(), axis)[0] >= high for contact in ends.each())
        if before and after:
            continue
        names = ("bottom", "top") if axis == "y" else ("left", "right")
        if before or after:
            text = f"a poly stripe over diffusion contacted at its {names[0] if before else names[1]} end only"
        else:
            text = "a poly stripe over diffusion contacted at neither end"
        centre = gates[0].bbox().center()
        found.append(Violation("poly-ends", nets.name(centre), um(centre.x, layout), um(centre.y, layout), text))
    return found


# closed supply rings
def labels(layout, top):
    """Every label as (text, metal, point in dbu)."""
    found = []
    for label, metal in LABELS.items():
        index = layout.find_layer(*tech.LAYERS[label])
        if index is None:
            continue
        iterator = top.begin_shapes_rec(index)
        while not iterator.at_end():
            shape = iterator.shape()
            if shape.is_text():
                point = shape.text.transformed(iterator.trans()).trans.disp
                found.append((shape.text_string, metal, db.Point(point.x, point.y)))
            iterator.next()
    return found


def supply_metal(layout, top, supply, found):
    """The merged polygons under each of the supply's labels, with the metal they are on."""
    placed = [(metal, point) for text, metal, point in found if text == supply]
    if not placed:
        raise RuleError(f"supply {supply} has no label on {', '.join(LABELS.values())}")
    polygons = {}
    merged = {}
    for metal, point in placed:
        if metal not in merged:
            merged[metal] = region(layout, top, metal).merged()
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        under = merged[metal].interacting(probe)
        if under.is_empty():
            raise RuleError(f"the label of supply {supply} at ({um(point.x, layout):.3f}, {um(point.y, layout):.3f}) "
                            f"um lies on no {metal}")
        for polygon in under.each():
            polygons[(metal, str(polygon))] = (metal, polygon)
    return list(polygons.values())


class Ring(NamedTuple):
    violation: Violation
    metal: str
    hole: tuple


def box_key(box):
    return (box.left, box.bottom, box.right, box.top)


def check_rings(layout, top, supplies, nets):
    """Closed rings of each supply on every metal, once each of its labels is found on metal."""
    found = []
    labelled = labels(layout, top)
    for supply in supplies:
        supply_metal(layout, top, supply, labelled)
        for metal, polygon in nets.metal(supply):
            for index in range(polygon.holes()):
                hole = db.Polygon(list(polygon.each_point_hole(index))).bbox()
                centre = hole.center()
                violation = Violation("supply-ring", supply, um(centre.x, layout), um(centre.y, layout),
                                      f"the {metal} closes into a ring around a "
                                      f"{um(hole.width(), layout):.3f} x {um(hole.height(), layout):.3f} um hole")
                found.append(Ring(violation, metal, box_key(hole)))
    return found


def guard_holes(layout, top):
    """The rectangular hole of every closed tap ring, each as (left, bottom, right, top) in dbu."""
    holes = set()
    for polygon in region(layout, top, "tap").merged().each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            if hole.is_box():
                holes.add(box_key(hole.bbox()))
    return holes


def is_guard(ring, holes):
    """A guard ring's met1 lies on its closed tap ring, so both outline the same box.

    A landing that stands into the hole from the ring leaves the box as the hole's outline, while a
    strap across it or a second ring inside changes it.
    """
    return ring.metal == GUARD_METAL and ring.hole in holes


def checked_reason(reason):
    """The reason with its ends stripped, or a RuleError when there is no reason to print on one line."""
    if not isinstance(reason, str) or not reason.strip():
        raise RuleError("an allowance of guard rings needs its reason as text")
    if not reason.isprintable():
        raise RuleError(f"the reason {reason!r} for allowing guard rings holds a line break or a control character")
    return reason.strip()


def check(path, finger_max, supplies, guard_rings_allowed=None):
    """The violations of one GDS, and the guard rings that the reason allows; RuleError when the check can not run.

    With no reason every closed supply ring is a violation.
    """
    if isinstance(finger_max, bool) or not isinstance(finger_max, (int, float)) or not math.isfinite(finger_max) \
            or finger_max <= 0:
        raise RuleError(f"the set maximum finger width {finger_max!r} is not a positive length in um")
    if not supplies:
        raise RuleError("no supply net is named, so the ring rule has nothing to judge")
    reason = None if guard_rings_allowed is None else checked_reason(guard_rings_allowed)
    layout, top = read(path)
    nets = Nets(layout, top)
    violations = check_gates(layout, top, finger_max, nets)
    try:
        rings = check_rings(layout, top, supplies, nets)
    except RuleError as error:
        raise RuleError(f"{path}: {error}") from None
    holes = guard_holes(layout, top) if reason is not None else set()
    allowed = []
    for ring in rings:
        (allowed if is_guard(ring, holes) else violations).append(ring.violation)
    order = {rule: index for index, rule in enumerate(RULES)}

    # the same lines whichever shape was drawn first
    def key(violation):
        return order[violation.rule], round(violation.y, 3), round(violation.x, 3), violation.net, violation.text

    return Report(top.name, sorted(violations, key=key), sorted(allowed, key=key), reason)


def show(path, report, finger_max, supplies, out):
    print(f"rules: {path}: cell {report.cell}, finger maximum {finger_max:.3f} um, supplies {' '.join(supplies)}", file=out)
    for violation in report.violations:
        print(violation.line(), file=out)
    for ring in report.allowed:
        print(f"{ring.line()} (allowed guard ring: {report.reason})", file=out)
    if report.reason is not None:
        count = len(report.allowed)
        print(f"rules: {report.cell}: {count} guard ring{'' if count == 1 else 's'} allowed: {report.reason}", file=out)
    if report.violations:
        count = len(report.violations)
        print(f"rules: {report.cell}: {count} violation{'' if count == 1 else 's'}", file=out)
    else:
        print(f"rules: {report.cell}: clean ({', '.join(RULES)})", file=out)


def run_one(path, finger_max, supplies, guard_rings_allowed, out):
    """0 when clean, 1 with violations, 2 when the check can not run."""
    try:
        report = check(path, finger_max, supplies, guard_rings_allowed)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    show(path, report, finger_max, supplies, out)
    return 1 if report.violations else 0


def example_supplies(example):
    return [port for port in example.ports if port in SUPPLY_PORTS]


def run_examples(folder, finger_max, out):
    """Every tile example's GDS in folder, each with its own supplies, and its guard rings allowed where it gives a reason."""
    try:
        listed = examples.examples()
    except examples.ExampleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2
    worst = 0
    for example in listed:
        path = Path(folder) / f"{example.name}.gds"
        supplies = example_supplies(example)
        if not supplies:
            print(f"rules: error: example {example.name} has no supply port among {', '.join(SUPPLY_PORTS)}",
                  file=sys.stderr)
            worst = 2
            continue
        reason = example.closed_ring_allowed or None
        worst = max(worst, run_one(path, finger_max, supplies, reason, out))
    return worst


def main(argv=None, out=sys.stdout):
    parser = argparse.ArgumentParser(description=__doc__, allow_abbrev=False)
    parser.add_argument("gds", nargs="?", help="the GDS to check; its single top cell is judged")
    parser.add_argument("--examples", metavar="FOLDER", help="check every tile example's GDS in FOLDER instead")
    parser.add_argument("--finger-max", type=float, required=True, help="the set maximum finger width, in um")
    parser.add_argument("--supply", action="append", default=[], help="a supply net, named by its label; repeat for more")
    parser.add_argument("--guard-rings-allowed", metavar="REASON",
                        help="a supply may close into a ring where it is a guard ring's met1 on its closed tap ring, "
                             "for this reason")
    args = parser.parse_args(argv)

    if args.examples:
        if args.gds or args.supply or args.guard_rings_allowed is not None:
            parser.error("--examples takes each example's supplies and allowed guard rings from shunt_tiles.examples; "
                         "give no GDS, --supply or --guard-rings-allowed with it")
        return run_examples(args.examples, args.finger_max, out)
    if not args.gds:
        parser.error("give a GDS or --examples FOLDER")
    if not args.supply:
        parser.error("give at least one --supply; the ring rule needs the supply nets")
    return run_one(args.gds, args.finger_max, args.supply, args.guard_rings_allowed, out)


if __name__ == "__main__":
    sys.exit(main())
