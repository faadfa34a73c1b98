"""Tests of the wiring fit to an extraction, and of the model chain against signoff's extraction."""

import json
import os
from pathlib import Path

import pytest

from shunt_tiles import sizes, spice, wiring_styles
from shunt_tiles.driver.sizing import benches, extraction, parasitics
from shunt_tiles.driver.sizing.chain import Stage, chain_lines

CASES = Path(__file__).parent / "cases"
SMALL = CASES / "sizing_extraction_four_stages.spice"
NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"


# fit of the wiring to an extraction

def test_trace_of_the_small_extraction():
    traced = extraction.trace(extraction.read(SMALL))
    assert [(stage.gate_net, stage.output_net, stage.nf_n, stage.wn, stage.nf_p, stage.wp) for stage in traced] == [
        ("in", "n1", 1, 1.0, 2, 2.5), ("n1", "n2", 2, 1.5, 1, 3.5), ("n2", "n3", 1, 1.0, 1, 2.0),
        ("n3", "out", 2, 1.5, 3, 3.0)]

    # X4 and X9 list their source first, and the trace turns them round
    assert traced[1].nodes["n_drain"] == ["n2__d34", "n2__d34"]
    assert traced[1].nodes["n_source"] == ["vss__s3", "vss__s4"]
    assert traced[3].nodes["n_drain"] == ["out__d8", "out__d9"]
    assert traced[3].nodes["p_gate"] == ["n3__g10", "n3__g11", "n3__g12"]


def test_capacitance_of_the_small_extraction():
    netlist = extraction.read(SMALL)
    to_rails, couplings = extraction.capacitance(netlist, extraction.trace(netlist))
    # in-n2 and n1-n3 are no stage's coupling, so they count on both nets; vdd-vss and n1-n1 count nowhere
    assert to_rails == pytest.approx({"in": 2.1, "n1": 3.3, "n2": 2.6, "n3": 3.5, "out": 2.6})
    assert couplings == pytest.approx([0.6, 0.65, 0.45, 0.95])


def test_resistance_of_the_small_extraction():
    netlist = extraction.read(SMALL)
    figures = extraction.resistance(netlist, extraction.trace(netlist))
    # n2's 4 ohm route to its spine counts in both of stage 3's gates
    expected = {
        "n_gate": [16.0, 10.0, 16.0, 10.0], "p_gate": [10.0, 16.0, 16.0, 8.0],
        "n_source": [80.0, 32.0, 70.0, 30.0], "p_source": [50.0, 65.0, 105.0, 45.0],
        "n_drain": [80.0, 60.0, 75.0, 61.0], "p_drain": [95.0, 70.0, 110.0, 50.0],
    }
    for key, values in expected.items():
        assert [figure[key] for figure in figures] == pytest.approx(values), key


def test_arms_take_the_nets_drops_of_unequal_groups():
    netlist = extraction.read(SMALL)
    network = extraction.Network(netlist)

    # one finger against two on n1, and the groups the other way round on n3
    drains, gates = extraction.arms(network, "n1", [["n1__d0"], ["n1__d1", "n1__d2"]],
                                    [["n1__g3", "n1__g4"], ["n1__g5"]])
    assert drains == pytest.approx([80.0, 95.0]) and gates == pytest.approx([10.0, 16.0])
    drains, gates = extraction.arms(network, "n3", [["n3__d7"], ["n3__d6"]],
                                    [["n3__g10", "n3__g11", "n3__g12"], ["n3__g8", "n3__g9"]])
    assert drains == pytest.approx([110.0, 75.0]) and gates == pytest.approx([8.0, 10.0])


def test_fit_of_the_small_extraction():
    wiring, *_ = extraction.fit(extraction.read(SMALL))

    # rails, as gate n, gate p, output n, output p, link:
    # in 1/2 gates: gn + 2 gp + k = 2.1, n1: 2 gn + gp + on + 2 op + k = 3.3,
    # n2: gn + gp + 2 on + op + k = 2.6, n3: 2 gn + 3 gp + on + op + k = 3.5, out: 2 on + 3 op + k = 2.6
    assert (wiring.gate_n_ff, wiring.gate_p_ff, wiring.output_n_ff, wiring.output_p_ff, wiring.link_ff) == \
        pytest.approx((0.5, 0.3, 0.2, 0.4, 1.0))

    # coupling: k + cn + 2 cp = 0.6, k + 2 cn + cp = 0.65, k + cn + cp = 0.45, k + 2 cn + 3 cp = 0.95
    assert (wiring.coupling_n_ff, wiring.coupling_p_ff, wiring.coupling_link_ff) == pytest.approx((0.2, 0.15, 0.1))

    # gate resistance times nf, of every device: 16 at one finger, 20 at two, 24 at three
    assert (wiring.gate_finger_ohm, wiring.gate_ohm) == pytest.approx((12.0, 4.0))

    # the excess over the contacts, weighted by each device's nf squared
    excess = [80.0 - parasitics.contact_ohm(NFET, 1.0, 1, drain=False),
              32.0 - parasitics.contact_ohm(NFET, 1.5, 2, drain=False),
              70.0 - parasitics.contact_ohm(NFET, 1.0, 1, drain=False),
              30.0 - parasitics.contact_ohm(NFET, 1.5, 2, drain=False)]
    assert wiring.source_n_ohm == pytest.approx((excess[0] + 4 * excess[1] + excess[2] + 4 * excess[3]) / 10, abs=0.05)
    excess = [95.0 - parasitics.contact_ohm(PFET, 2.5, 2, drain=True),
              70.0 - parasitics.contact_ohm(PFET, 3.5, 1, drain=True),
              110.0 - parasitics.contact_ohm(PFET, 2.0, 1, drain=True),
              50.0 - parasitics.contact_ohm(PFET, 3.0, 3, drain=True)]
    assert wiring.drain_p_ohm == pytest.approx((4 * excess[0] + excess[1] + excess[2] + 9 * excess[3]) / 15, abs=0.05)


def test_fit_weighs_each_figure_by_itself():
    # (x - 1) + (x - 3) / 9 = 0 where plain least squares would give 2
    assert extraction.solve([[1.0], [1.0]], [1.0, 3.0], "test") == pytest.approx([1.2])


def test_layout_constants_are_the_fit_of_the_recorded_extractions():
    case = json.loads((CASES / "sizing_extracted_edges.json").read_text())
    assert case["fit"][0] == case["netlist"]
    wiring, chains = extraction.fit(*[extraction.read(CASES / name) for name in case["fit"]])
    for name, chain in zip(case["fit"], chains):
        recorded = sizes.load(CASES / name.replace(".spice", ".json"))
        assert [(stage.nf_n, stage.wn, stage.nf_p, stage.wp) for stage in chain.stages] == \
            [tuple(item) for item in recorded.stages], name
    assert wiring == parasitics.LAYOUT


def test_fit_prints_the_constants(capsys):
    assert extraction.main([str(SMALL)]) == 0
    printed = capsys.readouterr().out
    assert "LAYOUT = Wiring(" in printed and "    gate_p_ff=0.3," in printed and "    gate_ohm=4.0," in printed


def edit(text, old, new):
    assert old in text
    return text.replace(old, new)


@pytest.mark.parametrize("change, message", [
    (lambda text: edit(text, "R27 vss__s0 vss 80", "R27 vss__s0 vss 80x"), "is not a number"),
    (lambda text: edit(text, "R27 vss__s0 vss 80", "R27 vss__s0 vss -80"), "not positive"),
    (lambda text: edit(text, "R27 vss__s0 vss 80", "R27 vss__s0 vss"), "expected NAME NODE NODE VALUE"),
    (lambda text: edit(text, "R27 vss__s0 vss 80", "L27 vss__s0 vss 1n"), "unexpected line"),
    (lambda text: edit(text, "R27 vss__s0 vss 80", "R27 vss__s0 vdd 80"), "different nets"),
    (lambda text: edit(text, "w=1 l=0.5", "l=0.5"), "has no w"),
    (lambda text: edit(text, "sky130_fd_pr__nfet_g5v0d10v5 ad=0.29", "sky130_fd_pr__nfet_01v8 ad=0.29"), "not a thick-oxide"),
    (lambda text: edit(text, ".subckt driver in out vdd vss", ".subckt driver in out vdd"), "the ports are"),
    (lambda text: edit(text, ".subckt driver in out vdd vss\n", ""), "before the .subckt"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("R")), "in no resistor"),
    (lambda text: edit(text, "R23 out__bus out 1\n", ""), "falls apart"),
    (lambda text: edit(text, ".ends", "X13 vss__s9 n9__g9 vss__s8 vss sky130_fd_pr__nfet_g5v0d10v5 w=1\n.ends"),
     "outside the chain"),
    (lambda text: edit(text, "X3 n2__d34 n1__g3", "X3 n9__d34 n1__g3"), "drives 2 nets"),
    (lambda text: edit(text, "X5 n2__d5 n1__g5 vdd__s5", "X5 n2__d5 n1__g5 vss__s5"), "source or bulk off vdd"),
    (lambda text: edit(text, "X5 n2__d5 n1__g5 vdd__s5 vdd sky130_fd_pr__pfet_g5v0d10v5",
                       "X5 n2__d5 n1__g5 vss__s5 vss sky130_fd_pr__nfet_g5v0d10v5"), "the stage on n1 has no PMOS"),
    (lambda text: edit(text, "X6 n3__d6 n2__g6 vss__s6 vss sky130_fd_pr__nfet_g5v0d10v5",
                       "X6 n3__d6 n2__g6 vdd__s6 vdd sky130_fd_pr__pfet_g5v0d10v5"), "the stage on n2 has no NMOS"),
    (lambda text: edit(text, "X11 out__d11 n3__g11 vdd__s11 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.42 pd=3.28 as=0.42 "
                       "ps=3.28 w=3", "X11 out__d11 n3__g11 vdd__s11 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.42 pd=3.28 "
                       "as=0.42 ps=3.28 w=3.5"), "PMOS fingers of unequal width"),
])
def test_garbled_extraction_fails(tmp_path, change, message):
    broken = tmp_path / "driver.spice"
    broken.write_text(change(SMALL.read_text()))
    with pytest.raises(extraction.ExtractionError, match=message):
        extraction.fit(extraction.read(broken))


def test_missing_extraction_fails(tmp_path, capsys):
    with pytest.raises(extraction.ExtractionError, match="does not exist"):
        extraction.read(tmp_path / "driver.spice")
    assert extraction.main([str(tmp_path / "driver.spice")]) == 1
    assert "does not exist" in capsys.readouterr().err


# fits that the extraction does not determine, on stars written from the counts

MODEL = parasitics.Wiring(
    gate_n_ff=0.5, gate_p_ff=0.3, output_n_ff=0.2, output_p_ff=0.4, link_ff=1.0,
    coupling_n_ff=0.2, coupling_p_ff=0.15, coupling_link_ff=0.1,
    source_n_ohm=5.0, source_p_ohm=5.0, drain_n_ohm=5.0, drain_p_ohm=5.0, gate_finger_ohm=12.0, gate_ohm=4.0,
)


def star(counts, rails_ff=None, couplings_ff=None, source_ohm=300.0, gate_ohm=None):
    """An extraction text of stars around each net's port node, its capacitance from MODEL unless given.

    Each finger has 300 ohm to its drain's port node and source_ohm to its rail, and each gate
    gate_ohm(nf) times the device's nf.
    """
    nets = ["in"] + [f"n{index}" for index in range(1, len(counts))] + ["out"]
    lines = [".subckt driver in out vdd vss"]
    resistors = []
    for index, (nf_n, nf_p) in enumerate(counts):
        before, after = nets[index], nets[index + 1]
        for kind, nf, rail, device, w in (("n", nf_n, "vss", NFET, 1.0), ("p", nf_p, "vdd", PFET, 2.5)):
            gate = (gate_ohm or (lambda nf: parasitics.gate_ohm(nf, MODEL)))(nf) * nf
            for finger in range(nf):
                piece = f"{kind}{index}_{finger}"
                lines.append(f"X{piece} {after}__d{piece} {before}__g{piece} {rail}__s{piece} {rail} "
                             f"sky130_fd_pr__{device} w={w} l=0.5")
                resistors += [(f"{after}__d{piece}", after, 300.0), (f"{before}__g{piece}", before, gate),
                              (f"{rail}__s{piece}", rail, source_ohm)]
    lines += [f"R{number} {a} {b} {ohm:g}" for number, (a, b, ohm) in enumerate(resistors)]
    loads = counts + [(0, 0)]
    drivers = [(0, 0)] + counts
    for index, name in enumerate(nets):
        amount = rails_ff[index] if rails_ff else parasitics.net_ff(drivers[index], loads[index], MODEL)
        if amount:
            lines.append(f"Cr{index} {name} vss {amount:g}f")
    for index, count in enumerate(counts):
        amount = couplings_ff[index] if couplings_ff else parasitics.coupling_ff(*count, MODEL)
        if amount:
            lines.append(f"Ck{index} {nets[index]} {nets[index + 1]} {amount:g}f")
    return "\n".join(lines + [".ends driver", ""])


def fit_star(tmp_path, *args, **options):
    path = tmp_path / "driver.spice"
    path.write_text(star(*args, **options))
    return extraction.fit(extraction.read(path))


def write_star(path, counts):
    path.write_text(star(counts))
    return path


def test_star_of_unequal_counts_gives_the_model_back(tmp_path):
    wiring, *_ = fit_star(tmp_path, [(1, 2), (3, 2), (2, 5), (8, 6)])
    for name in ("gate_n_ff", "gate_p_ff", "output_n_ff", "output_p_ff", "link_ff",
                 "coupling_n_ff", "coupling_p_ff", "coupling_link_ff", "gate_finger_ohm", "gate_ohm"):
        assert getattr(wiring, name) == pytest.approx(getattr(MODEL, name)), name


def test_three_stages_are_too_few_to_fit(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="3 stages give 4 nets, too few"):
        fit_star(tmp_path, [(1, 2), (3, 2), (2, 5)])


def test_two_extractions_fit_together(tmp_path, capsys):
    # two stages each, too few alone, and only together more NMOS than PMOS in one stage and fewer in another
    first = write_star(tmp_path / "first.spice", [(1, 1), (2, 3)])
    second = write_star(tmp_path / "second.spice", [(3, 2), (6, 6)])
    with pytest.raises(extraction.ExtractionError, match="2 stages give 3 nets, too few"):
        extraction.fit(extraction.read(first))
    wiring, chains = extraction.fit(extraction.read(first), extraction.read(second))
    assert [chain.counts for chain in chains] == [[(1, 1), (2, 3)], [(3, 2), (6, 6)]]
    for name in ("gate_n_ff", "gate_p_ff", "output_n_ff", "output_p_ff", "link_ff", "gate_finger_ohm", "gate_ohm"):
        assert getattr(wiring, name) == pytest.approx(getattr(MODEL, name)), name

    assert extraction.main([str(first), str(second)]) == 0
    printed = capsys.readouterr().out
    assert f"{first}: 2 stages of nf_n/nf_p 1/1 2/3" in printed and f"{second}: 2 stages" in printed
    assert "    output_p_ff=0.4," in printed


def test_net_without_capacitance_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="net n2 has no capacitance to the rails"):
        fit_star(tmp_path, [(1, 2), (2, 1), (1, 1), (2, 3)], rails_ff=[2.1, 3.3, 0, 3.5, 2.6])


def test_stage_without_coupling_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="stage 3 has no coupling"):
        fit_star(tmp_path, [(1, 2), (2, 1), (1, 1), (2, 3)], couplings_ff=[0.6, 0.65, 0, 0.95])


def test_equal_counts_do_not_split_nmos_from_pmos(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="as many NMOS as PMOS fingers"):
        fit_star(tmp_path, [(1, 1), (2, 2), (4, 4), (8, 8)])


def test_proportional_counts_do_not_determine_the_capacitance(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="do not determine the capacitance to the rails"):
        fit_star(tmp_path, [(1, 2), (2, 4), (4, 8), (8, 16)])


def test_counts_on_one_line_do_not_determine_the_coupling(tmp_path):
    # nf_p = nf_n + 1 still determines the nets, but not the coupling's three constants
    with pytest.raises(extraction.ExtractionError, match="do not determine the input-output coupling"):
        fit_star(tmp_path, [(1, 2), (2, 3), (3, 4), (5, 6)])


def test_negative_capacitance_fails(tmp_path):
    # the input net lighter than its gates alone
    rails = [0.2, 3.3, 2.6, 3.5, 2.6]
    with pytest.raises(extraction.ExtractionError, match="capacitance fit gives a negative"):
        fit_star(tmp_path, [(1, 2), (2, 1), (1, 1), (2, 3)], rails_ff=rails)


def test_negative_coupling_fails(tmp_path):
    # the light first two stages hold the line, and the heavy last three pull it under zero at stage 3
    with pytest.raises(extraction.ExtractionError, match="negative coupling"):
        fit_star(tmp_path, [(1, 2), (2, 1), (1, 1), (2, 3), (12, 10)], couplings_ff=[0.1, 0.1, 1, 1, 5])


def test_wiring_under_the_contacts_fails(tmp_path):
    with pytest.raises(extraction.ExtractionError, match="source resistance under zero"):
        fit_star(tmp_path, [(1, 2), (2, 1), (1, 1), (2, 3)], source_ohm=1.0)


def test_gate_resistance_under_zero_fails(tmp_path):
    # a fall from 400 ohm at one finger to 1 ohm at two and three has no good line through it
    ohm = {1: 400.0, 2: 1.0, 3: 1.0}
    with pytest.raises(extraction.ExtractionError, match="gate resistance under zero"):
        fit_star(tmp_path, [(1, 2), (2, 1), (1, 1), (2, 3)], gate_ohm=ohm.get)


# the model against the extraction, in signoff's own deck

def test_signoff_deck_without_the_driver_fails(tmp_path):
    chain = [Stage(1, 1.0, 2, 2.5), Stage(2, 1.5, 1, 3.5)]
    with pytest.raises(spice.SpiceError, match="does not exist"):
        benches.signoff_edges_body(chain, deck=tmp_path / "edges.sp")
    deck = tmp_path / "edges.sp"
    deck.write_text("* edges\nxdut in out vdd driver\ncload out 0 300f\n.end\n")
    with pytest.raises(spice.SpiceError, match="no instance of driver"):
        benches.signoff_edges_body(chain, deck=deck)


def test_signoff_deck_holds_the_model_chain():
    body = benches.signoff_edges_body([Stage(1, 1.0, 2, 2.5), Stage(2, 1.5, 1, 3.5)], vdd=2.97)
    lines = body.splitlines()
    assert lines[0] == ".param vdd=2.97" and lines[1] == ".subckt driver in out vdd vss"
    subckt = lines[1:lines.index(".ends driver")]
    assert not any(line.startswith("Cdut_load") for line in subckt)
    assert "xdut in out vdd vss driver" in lines and ".end" not in lines


def test_model_matches_the_extraction(tmp_path):
    case = json.loads((CASES / "sizing_extracted_edges.json").read_text())
    edges, energy = case["edges"], case["prbs"]
    assert (edges["corner"], edges["temp_c"], edges["vdd"]) == (benches.EDGE_CORNER, benches.EDGE_TEMP_C, benches.EDGE_VDD)
    assert (energy["corner"], energy["temp_c"], energy["vdd"]) == \
        (benches.ENERGY_CORNER, benches.ENERGY_TEMP_C, benches.ENERGY_VDD)
    chain = [Stage(*item) for item in sizes.load(CASES / case["sizes"]).stages]
    traced = extraction.trace(extraction.read(CASES / case["netlist"]))
    assert [(stage.nf_n, stage.wn, stage.nf_p, stage.wp) for stage in traced] == \
        [(item.nf_n, item.wn_um, item.nf_p, item.wp_um) for item in chain]

    model = benches.run_signoff_edges(chain, tmp_path / "edges")
    for key in benches.SIGNOFF_FIGURES:
        assert model[key] == pytest.approx(edges[key], rel=0.02), key
    (figures,) = benches.run_prbs([chain], tmp_path / "prbs", energy["corner"], energy["temp_c"], energy["vdd"])
    assert figures["energy_pj_bit"] == pytest.approx(energy["energy_pj_bit"], rel=0.02)


# the fits at the kit's wiring corners

WIRING_CASE = json.loads((CASES / "sizing_wiring_edges.json").read_text())
STYLE_LAYOUTS = {"hrhc": parasitics.LAYOUT_HRHC, "lrlc": parasitics.LAYOUT_LRLC}
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")


@pytest.mark.parametrize("style", ["hrhc", "lrlc"])
def test_style_constants_are_the_fit_of_the_recorded_extractions(style):
    names = WIRING_CASE["fit"][style]
    wiring, chains = extraction.fit(*[extraction.read(CASES / name) for name in names],
                                    cuts=extraction.style_cuts(style, PDK_ROOT))
    for name, chain in zip(names, chains):
        recorded = sizes.load(CASES / f"{name.split('.')[0]}.json")
        assert [(stage.nf_n, stage.wn, stage.nf_p, stage.wp) for stage in chain.stages] == \
            [tuple(item) for item in recorded.stages], name
    assert wiring == STYLE_LAYOUTS[style]


def test_nominal_contacts_are_the_kits():
    contacts = wiring_styles.contact_ohms(wiring_styles.read_tech(PDK_ROOT), "")
    assert (parasitics.LICON_N_OHM, parasitics.LICON_P_OHM, parasitics.MCON_OHM, parasitics.VIA_OHM) == \
        tuple(contacts[kind] for kind in extraction.CUT_TYPES.values())


def test_contacts_follow_the_style():
    # one 1 um finger: three licon cuts and two mcon cuts in its column, and one via on a drain
    assert parasitics.contact_ohm(NFET, 1.0, 1, drain=True, wiring=parasitics.LAYOUT_HRHC) == \
        pytest.approx(280 / 3 + 23 / 2 + 15)
    assert parasitics.source_ohm(PFET, 1.0, 1, parasitics.LAYOUT_LRLC) == \
        pytest.approx(345 / 3 + 1.6 / 2 + parasitics.LAYOUT_LRLC.source_p_ohm)


def test_unknown_style_is_refused(capsys):
    with pytest.raises(wiring_styles.StyleError, match="'nokit' is not one of the kit's wiring styles"):
        extraction.style_cuts("nokit", PDK_ROOT)
    assert extraction.main(["--style", "nokit", str(SMALL)]) == 1
    assert "nokit" in capsys.readouterr().err


def test_fit_prints_the_named_constant(capsys):
    assert extraction.main(["--name", "LAYOUT_HRHC", str(SMALL)]) == 0
    assert "LAYOUT_HRHC = Wiring(" in capsys.readouterr().out


def model_edges(chain, wiring, point, folder):
    """Signoff's edges deck with the model chain at the given wiring as its driver, at one recorded point."""
    body = benches.signoff_edges_body(chain, point["vdd"], wiring=wiring)
    deck = spice.compose(f"edges on the model chain, {point['corner']} {point['temp_c']} C {point['vdd']} V",
                         point["corner"], body, temp=point["temp_c"])
    return spice.run(deck, folder, benches.SIGNOFF_FIGURES)


@pytest.fixture(scope="module")
def style_edges(tmp_path_factory):
    chain = [Stage(*item) for item in sizes.load(CASES / WIRING_CASE["sizes"]).stages]
    return {style: model_edges(chain, wiring, WIRING_CASE[style], tmp_path_factory.mktemp(style))
            for style, wiring in STYLE_LAYOUTS.items()}


@pytest.mark.parametrize("style, edge", [
    ("hrhc", "t_rise_ps"),
    pytest.param("hrhc", "t_fall_ps", marks=pytest.mark.xfail(
        strict=True, reason="listed miss misses:wiring-fit-hrhc-fall: the model's fall with LAYOUT_HRHC is 207.5 ps "
                            "against 212.1 ps extracted at ss, 100 C, 2.97 V, 2.2 % short")),
    ("lrlc", "t_rise_ps"),
    ("lrlc", "t_fall_ps"),
])
def test_model_follows_each_styles_extraction(style_edges, style, edge):
    assert style_edges[style][edge] == pytest.approx(WIRING_CASE[style][edge], rel=0.02)
