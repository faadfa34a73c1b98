import importlib.util
import io
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from shunt_tiles import examples, params, rules
from shunt_tiles import layout as layout_main
from shunt_tiles.chargepump import layout as pump_layout, schematic as pump_schematic
from shunt_tiles.tiles import pair

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
CONFIG = ROOT / "signoff" / "driver.toml"
DRIVERS = ["driver_four_stages.json", "driver_nmos_more_fingers.json", "driver_six_stages.json", "driver_smallest.json"]


def case_script(name):
    spec = importlib.util.spec_from_file_location(name, CASES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


GATES = case_script("rules_gates")
RINGS = case_script("rules_rings")
PUMP_RING = case_script("rules_pump_ring")


def check(path, *arguments, finger_max=5.0, supplies=("vss",)):
    """Exit code and printed lines of the rule check on one GDS."""
    argv = [str(path), "--finger-max", str(finger_max), *(f"--supply={net}" for net in supplies), *arguments]
    out = io.StringIO()
    code = rules.main(argv, out=out)
    return code, out.getvalue().splitlines()


def violations(lines):
    return [line for line in lines if not line.startswith("rules:")]


# finger width
def test_finger_at_the_maximum_passes(tmp_path):
    code, lines = check(GATES.draw("finger_at_max", tmp_path / "at.gds"))
    assert code == 0
    assert lines[-1] == "rules: finger_at_max: clean (finger-width, poly-ends, supply-ring)"


def test_finger_five_nm_over_the_maximum_is_found(tmp_path):
    code, lines = check(GATES.draw("finger_over_max", tmp_path / "over.gds"))
    assert code == 1
    assert violations(lines) == [
        "finger-width net g at (0.750, 2.502) um: a finger 5.005 um wide, over the set maximum of 5.000 um"]
    assert lines[-1] == "rules: finger_over_max: 1 violation"


def test_the_set_maximum_is_the_one_given(tmp_path):
    path = GATES.draw("finger_at_max", tmp_path / "at.gds")
    assert check(path, finger_max=5.0)[0] == 0
    code, lines = check(path, finger_max=4.995)
    assert code == 1
    assert "a finger 5.000 um wide, over the set maximum of 4.995 um" in lines[1]


def test_finger_width_is_taken_along_the_stripe(tmp_path):
    path = GATES.draw("ends_short_stripe_on_its_side", tmp_path / "side.gds")
    assert check(path, finger_max=0.42)[0] == 0
    code, lines = check(path, finger_max=0.415)
    assert code == 1
    assert "a finger 0.420 um wide" in lines[1]


@pytest.mark.parametrize("reverse", [False, True])
def test_two_wide_fingers_are_both_listed_in_either_order(tmp_path, reverse):
    code, lines = check(GATES.draw("fingers_two_over", tmp_path / "two.gds", reverse=reverse))
    assert code == 1
    assert violations(lines) == [
        "finger-width net g1 at (0.750, 2.502) um: a finger 5.005 um wide, over the set maximum of 5.000 um",
        "finger-width net g2 at (3.750, 3.000) um: a finger 6.000 um wide, over the set maximum of 5.000 um",
    ]


# poly contacted at both ends
def test_stripe_contacted_at_both_ends_passes(tmp_path):
    assert check(GATES.draw("ends_both", tmp_path / "both.gds"))[0] == 0


def test_stripe_across_two_diffusions_contacted_beyond_both_passes(tmp_path):
    assert check(GATES.draw("ends_across_two_diffusions", tmp_path / "two.gds"))[0] == 0


@pytest.mark.parametrize("case, text", [
    ("ends_low_only", "contacted at its bottom end only"),
    ("ends_high_only", "contacted at its top end only"),
    ("ends_none", "contacted at neither end"),
    ("ends_left_only", "contacted at its left end only"),
])
def test_stripe_missing_an_end_contact_is_found(tmp_path, case, text):
    code, lines = check(GATES.draw(case, tmp_path / f"{case}.gds"))
    assert code == 1
    found = violations(lines)
    assert len(found) == 1
    assert found[0].startswith("poly-ends net ")
    assert found[0].endswith(f"a poly stripe over diffusion {text}")


def test_stripe_with_no_contact_has_no_net_name(tmp_path):
    code, lines = check(GATES.draw("ends_none", tmp_path / "none.gds"))
    assert violations(lines)[0].startswith("poly-ends net (unnamed) at (0.750, 1.000) um")


@pytest.mark.parametrize("reverse", [False, True])
def test_two_half_contacted_stripes_are_both_listed_in_either_order(tmp_path, reverse):
    code, lines = check(GATES.draw("ends_two_one_end", tmp_path / "two.gds", reverse=reverse))
    assert code == 1
    assert violations(lines) == [
        "poly-ends net g1 at (0.750, 1.000) um: a poly stripe over diffusion contacted at its bottom end only",
        "poly-ends net g2 at (3.750, 1.000) um: a poly stripe over diffusion contacted at its top end only",
    ]


# closed supply rings
def test_open_u_rail_passes(tmp_path):
    assert check(RINGS.draw("rail_open", tmp_path / "open.gds"))[0] == 0


def test_u_rail_left_five_nm_short_of_closing_passes(tmp_path):
    assert check(RINGS.draw("rail_nearly_strapped", tmp_path / "nearly.gds"))[0] == 0


def test_u_rail_closed_by_one_short_strap_is_found(tmp_path):
    code, lines = check(RINGS.draw("rail_strapped", tmp_path / "strapped.gds"))
    assert code == 1
    assert violations(lines) == ["supply-ring net vss at (0.770, 2.550) um: the met1 closes into a ring around a "
                                 "0.140 x 2.700 um hole"]


def test_ring_on_met2_is_found_from_a_met2_label(tmp_path):
    code, lines = check(RINGS.draw("rail_strapped_on_met2", tmp_path / "met2.gds"))
    assert code == 1
    assert "the met2 closes into a ring" in lines[1]


@pytest.mark.parametrize("ring_metal", ["met3", "met4"])
def test_ring_on_an_upper_metal_is_found_from_a_met1_label(tmp_path, ring_metal):
    code, lines = check(RINGS.draw_stacked(tmp_path / "upper.gds", ring_metal, "met1"))
    assert code == 1
    assert [line.split(" at ")[0] for line in violations(lines)] == ["supply-ring net vss"]
    assert f"the {ring_metal} closes into a ring around a 2.300 x 2.300 um hole" in lines[1]


def test_closed_met1_rail_is_found_from_a_met4_label(tmp_path):
    code, lines = check(RINGS.draw_stacked(tmp_path / "met4.gds", None, "met4", closed_rail=True))
    assert code == 1
    assert "the met1 closes into a ring" in lines[1]


def test_stack_with_no_ring_passes_from_a_met4_label(tmp_path):
    assert check(RINGS.draw_stacked(tmp_path / "open.gds", None, "met4"))[0] == 0


def test_ring_on_a_signal_is_not_judged(tmp_path):
    assert check(RINGS.draw("signal_strapped", tmp_path / "signal.gds"))[0] == 0


@pytest.mark.parametrize("reverse", [False, True])
def test_two_rings_are_both_listed_in_either_order(tmp_path, reverse):
    path = RINGS.draw("rails_both_strapped", tmp_path / "both.gds", reverse=reverse)
    code, lines = check(path, supplies=("vss", "vdd"))
    assert code == 1
    assert [line.split(" at ")[0] for line in violations(lines)] == ["supply-ring net vss", "supply-ring net vdd"]
    assert [line.split(" at ")[1].split(" um:")[0] for line in violations(lines)] == ["(0.770, 2.550)", "(5.770, 2.550)"]


# guard rings where a reason allows them
GUARD_REASON = "the guard closes round the device"


def allowed(lines):
    return [line for line in violations(lines) if line.endswith(f" (allowed guard ring: {GUARD_REASON})")]


def test_guard_ring_fails_without_an_allowance(tmp_path):
    code, lines = check(RINGS.draw("guard", tmp_path / "guard.gds"))
    assert code == 1
    assert violations(lines) == ["supply-ring net vss at (1.000, 1.000) um: the met1 closes into a ring around a "
                                 "2.000 x 2.000 um hole"]


def test_allowed_guard_ring_is_shown_with_its_reason_and_passes(tmp_path):
    code, lines = check(RINGS.draw("guard", tmp_path / "guard.gds"), "--guard-rings-allowed", GUARD_REASON)
    assert code == 0
    assert violations(lines) == [f"supply-ring net vss at (1.000, 1.000) um: the met1 closes into a ring around a "
                                 f"2.000 x 2.000 um hole (allowed guard ring: {GUARD_REASON})"]
    assert lines[-2:] == [f"rules: guard: 1 guard ring allowed: {GUARD_REASON}",
                          "rules: guard: clean (finger-width, poly-ends, supply-ring)"]


def test_allowance_does_not_cover_a_strapped_rail(tmp_path):
    code, lines = check(RINGS.draw("rail_strapped", tmp_path / "strapped.gds"), "--guard-rings-allowed", GUARD_REASON)
    assert code == 1
    assert violations(lines) == ["supply-ring net vss at (0.770, 2.550) um: the met1 closes into a ring around a "
                                 "0.140 x 2.700 um hole"]
    assert f"rules: rail_strapped: 0 guard rings allowed: {GUARD_REASON}" in lines


def test_landing_standing_into_the_hole_leaves_the_guard_ring_allowed(tmp_path):
    code, lines = check(RINGS.draw("guard_notched", tmp_path / "notched.gds"), "--guard-rings-allowed", GUARD_REASON)
    assert code == 0
    assert len(allowed(lines)) == 1


def test_met1_one_grid_step_inside_the_tap_ring_is_found(tmp_path):
    code, lines = check(RINGS.draw("guard_sliver", tmp_path / "sliver.gds"), "--guard-rings-allowed", GUARD_REASON)
    assert code == 1
    assert violations(lines) == ["supply-ring net vss at (1.002, 1.000) um: the met1 closes into a ring around a "
                                 "1.995 x 2.000 um hole"]


def test_strap_across_a_guard_ring_is_found_on_both_sides(tmp_path):
    code, lines = check(RINGS.draw("guard_strapped", tmp_path / "strapped.gds"), "--guard-rings-allowed", GUARD_REASON)
    assert code == 1
    assert [line.split(" um: ")[0] for line in violations(lines)] == ["supply-ring net vss at (1.000, 0.425)",
                                                                       "supply-ring net vss at (1.000, 1.575)"]
    assert allowed(lines) == []


def test_met2_ring_over_a_guard_ring_is_found(tmp_path):
    code, lines = check(RINGS.draw("guard_on_met2_too", tmp_path / "met2.gds"), "--guard-rings-allowed", GUARD_REASON)
    assert code == 1
    assert [line for line in violations(lines) if line not in allowed(lines)] == [
        "supply-ring net vss at (1.000, 1.000) um: the met2 closes into a ring around a 2.000 x 2.000 um hole"]
    assert [line.split(" closes")[0] for line in allowed(lines)] == [
        "supply-ring net vss at (1.000, 1.000) um: the met1"]


@pytest.mark.parametrize("reverse", [False, True])
def test_guard_ring_and_strapped_rail_are_told_apart_in_either_order(tmp_path, reverse):
    path = RINGS.draw("guard_and_rail_strapped", tmp_path / "both.gds", reverse=reverse)
    code, lines = check(path, "--guard-rings-allowed", GUARD_REASON)
    assert code == 1
    assert [line.split(" um: ")[0] for line in violations(lines)] == ["supply-ring net vss at (5.770, 2.550)",
                                                                       "supply-ring net vss at (1.000, 1.000)"]
    assert [line.split(" um: ")[0] for line in allowed(lines)] == ["supply-ring net vss at (1.000, 1.000)"]


@pytest.mark.parametrize("reverse", [False, True])
def test_guard_rings_on_two_supplies_are_both_allowed_in_either_order(tmp_path, reverse):
    path = RINGS.draw("guards_on_both_supplies", tmp_path / "both.gds", reverse=reverse)
    code, lines = check(path, "--guard-rings-allowed", GUARD_REASON, supplies=("vdd", "vss"))
    assert code == 0
    assert [line.split(" um: ")[0] for line in allowed(lines)] == ["supply-ring net vss at (1.000, 1.000)",
                                                                    "supply-ring net vdd at (6.000, 1.000)"]


@pytest.mark.parametrize("reason", ["", "   ", "first line\nsecond line", "a\tb"])
def test_blank_or_garbled_reason_fails(tmp_path, capsys, reason):
    code, lines = check(RINGS.draw("guard", tmp_path / "guard.gds"), "--guard-rings-allowed", reason)
    assert code == 2
    assert lines == []
    assert "rules: error: " in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [
    ["--guard-rings-allowed"],
    ["--ring-allowed", GUARD_REASON],
    ["--guard", GUARD_REASON],
])
def test_missing_or_retired_allowance_argument_fails(tmp_path, arguments):
    with pytest.raises(SystemExit) as stop:
        check(RINGS.draw("guard", tmp_path / "guard.gds"), *arguments)
    assert stop.value.code == 2


# inputs the check can not judge
def expect_error(capsys, path, fragment, **options):
    code, lines = check(path, **options)
    assert code == 2
    assert lines == []
    assert fragment in capsys.readouterr().err


def test_missing_gds_fails(tmp_path, capsys):
    expect_error(capsys, tmp_path / "none.gds", "none.gds does not exist")


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all\n" * 20)
    expect_error(capsys, path, "is not a GDS file")


def test_empty_file_fails(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    expect_error(capsys, path, "is not a GDS file")


def test_truncated_gds_fails(tmp_path, capsys):
    whole = RINGS.draw("rail_open", tmp_path / "whole.gds").read_bytes()
    path = tmp_path / "cut.gds"
    path.write_bytes(whole[: len(whole) // 2])
    expect_error(capsys, path, "can not be read as GDS")


def test_gds_with_no_top_cell_fails(tmp_path, capsys):
    expect_error(capsys, RINGS.draw_top_cells(tmp_path / "none.gds", 0), "holds no top cell")


def test_gds_with_two_top_cells_fails(tmp_path, capsys):
    expect_error(capsys, RINGS.draw_top_cells(tmp_path / "two.gds", 2), "holds 2 top cells (top0, top1)")


def test_supply_with_no_label_fails(tmp_path, capsys):
    path = RINGS.draw("rail_open", tmp_path / "open.gds")
    expect_error(capsys, path, "supply vdd has no label", supplies=("vss", "vdd"))


def test_label_on_no_metal_fails(tmp_path, capsys):
    expect_error(capsys, RINGS.draw_label_off_metal(tmp_path / "off.gds"), "the label of supply vss at (3.540, 0.500) um "
                 "lies on no met1")


@pytest.mark.parametrize("value", ["nan", "-1", "0", "inf"])
def test_bad_finger_maximum_fails(tmp_path, capsys, value):
    path = RINGS.draw("rail_open", tmp_path / "open.gds")
    expect_error(capsys, path, "is not a positive length in um", finger_max=value)


@pytest.mark.parametrize("argv", [
    ["x.gds", "--finger-max", "5.0"],
    ["x.gds", "--supply", "vss"],
    ["--finger-max", "5.0", "--supply", "vss"],
    ["x.gds", "--examples", "build/gds", "--finger-max", "5.0"],
    ["--examples", "build/gds", "--finger-max", "5.0", "--guard-rings-allowed", "a reason"],
])
def test_incomplete_command_line_fails(argv):
    with pytest.raises(SystemExit) as stop:
        rules.main(argv, out=io.StringIO())
    assert stop.value.code == 2


def test_module_exits_non_zero_on_a_violation(tmp_path):
    path = RINGS.draw("rail_strapped", tmp_path / "strapped.gds")
    run = subprocess.run([sys.executable, "-m", "shunt_tiles.rules", str(path), "--finger-max", "5.0", "--supply", "vss"],
                         capture_output=True, text=True, timeout=120, env=dict(os.environ, PYTHONPATH=str(ROOT / "src")))
    assert run.returncode == 1
    assert "supply-ring net vss" in run.stdout


# the product: the driver and the tile examples
@pytest.mark.parametrize("case", DRIVERS)
def test_driver_passes_every_rule(tmp_path, case):
    assert layout_main.main(["--sizing", str(CASES / case), "--out", str(tmp_path)]) == 0
    code, lines = check(tmp_path / "driver.gds", finger_max=params.FINGER_MAX_UM, supplies=("vdd", "vss"))
    assert code == 0, lines


def run_examples(folder):
    out = io.StringIO()
    code = rules.main(["--examples", str(folder), "--finger-max", str(params.FINGER_MAX_UM)], out=out)
    return code, out.getvalue().splitlines()


def test_every_example_passes_every_rule(tmp_path):
    assert layout_main.main(["--examples", "--out", str(tmp_path)]) == 0
    code, lines = run_examples(tmp_path)
    assert code == 0, lines
    assert [line for line in lines if line.endswith("clean (finger-width, poly-ends, supply-ring)")] == [
        f"rules: {example.name}: clean (finger-width, poly-ends, supply-ring)" for example in examples.examples()]


def test_every_example_names_a_supply():
    for example in examples.examples():
        assert rules.example_supplies(example), example.name


MOS = ("mos_ring", "mos", {"device": params.DEVICES[0], "w": 1.0, "l": 0.5, "nf": 2})
REASON = "the guard ring closes round the device"


def ringed_example(tmp_path, monkeypatch, entry, case="body_guard"):
    """The examples list holding the entry alone, and a folder where its GDS is the case, a ring on b."""
    monkeypatch.setattr(examples, "EXAMPLES", (entry,))
    (tmp_path / "gds").mkdir()
    RINGS.draw(case, tmp_path / "gds" / "mos_ring.gds")
    return tmp_path / "gds"


def test_example_guard_ring_fails_unless_allowed(tmp_path, monkeypatch):
    folder = ringed_example(tmp_path, monkeypatch, MOS)
    code, lines = run_examples(folder)
    assert code == 1
    assert lines[1].startswith("supply-ring net b at")


def test_example_guard_ring_allowed_with_its_reason_passes_and_says_so(tmp_path, monkeypatch):
    folder = ringed_example(tmp_path, monkeypatch, (*MOS, {"closed_ring_allowed": REASON}))
    code, lines = run_examples(folder)
    assert code == 0
    assert lines[1].endswith(f"(allowed guard ring: {REASON})")
    assert f"rules: body_guard: 1 guard ring allowed: {REASON}" in lines


def test_example_reason_does_not_cover_a_strapped_rail(tmp_path, monkeypatch):
    folder = ringed_example(tmp_path, monkeypatch, (*MOS, {"closed_ring_allowed": REASON}), "body_rail_strapped")
    code, lines = run_examples(folder)
    assert code == 1
    assert lines[1].startswith("supply-ring net b at")
    assert "allowed" not in lines[1]


def test_missing_example_gds_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(examples, "EXAMPLES", (MOS,))
    assert run_examples(tmp_path)[0] == 2
    assert "mos_ring.gds does not exist" in capsys.readouterr().err


def test_example_with_no_supply_port_fails(tmp_path, monkeypatch, capsys):
    folder = ringed_example(tmp_path, monkeypatch, MOS)
    monkeypatch.setattr(rules, "SUPPLY_PORTS", ("vdd", "vss"))
    assert run_examples(folder)[0] == 2
    assert "example mos_ring has no supply port among vdd, vss" in capsys.readouterr().err


def test_an_example_allows_a_ring_only_where_it_says_so():
    for entry, example in zip(examples.EXAMPLES, examples.examples()):
        given = entry[3].get("closed_ring_allowed", "") if len(entry) == 4 else ""
        assert example.closed_ring_allowed == given.strip(), example.name
    assert examples.check(MOS).closed_ring_allowed == ""
    assert examples.check((*MOS, {"closed_ring_allowed": f" {REASON} "})).closed_ring_allowed == REASON


@pytest.mark.parametrize("options, fragment", [
    ({"closed_ring_allowed": ""}, "closed_ring_allowed needs its reason as text"),
    ({"closed_ring_allowed": "  "}, "closed_ring_allowed needs its reason as text"),
    ({"closed_ring_allowed": True}, "closed_ring_allowed needs its reason as text"),
    ({"ring": REASON}, "option 'ring' is unknown"),
    ([REASON], "the options must be a dict"),
])
def test_bad_example_options_are_refused(options, fragment):
    with pytest.raises(examples.ExampleError, match="example mos_ring") as error:
        examples.check((*MOS, options))
    assert fragment in str(error.value)


# the charge pump, whose pair tiles close their guard rings on vdd and vss
PUMP_REASON = "the guard rings of its pair tiles close round them on vdd and vss"


@pytest.fixture(scope="module")
def pump(tmp_path_factory):
    """The pump's GDS, and the guard box that each pair tile reports, moved to where the tile is placed."""
    placed = []
    lift = pump_layout.lift

    def recording(rows):
        placed.extend(lift(rows))
        return placed

    layout = layout_main.new_layout()
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(pump_layout, "lift", recording)
        cell = pump_layout.build(layout)
    path = tmp_path_factory.mktemp("pump") / "chargepump.gds"
    layout_main.write(layout, cell, path)

    # each pair drawn again on its own, for the ring it reports
    groups = {group.name: group for group in pump_schematic.groups()}
    scratch = layout_main.new_layout()
    guards = {}
    for row in placed:
        for tile in row.tiles:
            group = groups.get(tile.name)
            if group is None or group.tile != "pair":
                continue
            first = group.devices[0]
            ring = pair.draw(scratch.create_cell(tile.name), first.device, first.w, first.l, first.nf).ring
            guards[tile.name] = (tile.nets["b"], ring.box.moved(tile.x, tile.y + row.y))
    return path, guards


def check_pump(path):
    return check(path, "--guard-rings-allowed", PUMP_REASON, finger_max=params.FINGER_MAX_UM, supplies=("vdd", "vss"))


def pump_allowed(lines):
    return [line for line in violations(lines) if line.endswith(f" (allowed guard ring: {PUMP_REASON})")]


def ring_line(net, box):
    centre = box.center()
    return (f"supply-ring net {net} at ({centre.x:.3f}, {centre.y:.3f}) um: the met1 closes into a ring around a "
            f"{box.width():.3f} x {box.height():.3f} um hole")


def test_pump_allows_exactly_the_guard_rings_of_its_pair_tiles_on_the_supplies(pump):
    path, guards = pump
    code, lines = check_pump(path)
    assert code == 0, lines
    expected = [ring_line(net, box) for net, box in guards.values() if net in ("vdd", "vss")]
    assert len(expected) == 8
    assert sorted(pump_allowed(lines)) == sorted(f"{line} (allowed guard ring: {PUMP_REASON})" for line in expected)
    assert lines[-2:] == [f"rules: chargepump: 8 guard rings allowed: {PUMP_REASON}",
                          "rules: chargepump: clean (finger-width, poly-ends, supply-ring)"]


def test_pump_fails_without_the_allowance(pump):
    code, lines = check(pump[0], finger_max=params.FINGER_MAX_UM, supplies=("vdd", "vss"))
    assert code == 1
    assert lines[-1] == "rules: chargepump: 8 violations"


@pytest.mark.parametrize("tile, net, where", [
    ("up_pair", "vdd", "outside"),
    ("dn_pair", "vss", "outside"),
    ("amp_top", "vdd", "inside"),
    ("amp_bottom", "vss", "inside"),
])
def test_one_more_ring_on_a_supply_of_the_pump_is_found(tmp_path, pump, tile, net, where):
    path, guards = pump
    guard_net, box = guards[tile]
    assert guard_net == net
    hole = PUMP_RING.add(path, tmp_path / "ringed.gds", (box.left, box.bottom, box.right, box.top), where)
    code, lines = check_pump(tmp_path / "ringed.gds")
    assert code == 1
    assert [line for line in violations(lines) if line not in pump_allowed(lines)] == [ring_line(net, hole)]
    assert len(pump_allowed(lines)) == 8
    assert lines[-1] == "rules: chargepump: 1 violation"


# the planted faults for signoff's faults check
def rule_faults():
    with CONFIG.open("rb") as stream:
        entries = tomllib.load(stream).get("fault", [])
    return [entry for entry in entries if "shunt_tiles.rules" in entry.get("command", "")]


FAULT_EXAMPLES = [
    ("drop_top_gate_contacts.patch", "mos_nfet_w5_nf1", "contacted at its bottom end only"),
    ("close_urail.patch", "mos_nfet_w0p42_nf1", "the met1 closes into a ring"),
]

# planted in the driver's layout, and judged on drivers in tests/test_faults.py
DRIVER_FAULTS = ["widen_driver_fingers.patch"]


def test_each_rule_fault_is_an_entry_in_signoff():
    entries = {entry["patch"]: entry for entry in rule_faults()}
    patches = [patch for patch, _, _ in FAULT_EXAMPLES] + DRIVER_FAULTS
    assert sorted(entries) == sorted(f"tests/faults/{patch}" for patch in patches)
    for entry in entries.values():
        assert entry["says"]
        assert (ROOT / entry["patch"]).read_text().startswith("Deliberate test bug: ")


@pytest.mark.parametrize("patch, example, says", FAULT_EXAMPLES, ids=[patch for patch, _, _ in FAULT_EXAMPLES])
def test_fault_patch_trips_its_rule_on_an_example(tmp_path, patch, example, says):
    program = shutil.which("patch")
    assert program, "patch is not on PATH"
    shutil.copytree(ROOT / "src", tmp_path / "src", ignore=shutil.ignore_patterns("__pycache__"))
    applied = subprocess.run([program, "-p1", "-i", str(FAULTS / patch)], cwd=tmp_path, capture_output=True, text=True,
                             timeout=60)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    environment = dict(os.environ, PYTHONPATH=str(tmp_path / "src"))
    drawn = subprocess.run([sys.executable, "-m", "shunt_tiles.layout", "--examples", "--out", str(tmp_path / "gds")],
                           env=environment, capture_output=True, text=True, timeout=300)
    assert drawn.returncode == 0, drawn.stderr
    supplies = rules.example_supplies(next(item for item in examples.examples() if item.name == example))
    judged = subprocess.run([sys.executable, "-m", "shunt_tiles.rules", str(tmp_path / "gds" / f"{example}.gds"),
                             "--finger-max", "5.0", *(f"--supply={net}" for net in supplies)],
                            env=environment, capture_output=True, text=True, timeout=300)
    assert judged.returncode == 1, judged.stdout + judged.stderr
    assert says in judged.stdout
