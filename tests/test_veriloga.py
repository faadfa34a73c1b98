"""Tests of the driver's Verilog-A view against its extracted netlist, and of its characterisation."""

import math
from pathlib import Path

import pytest

from shunt_tiles import sizes
from shunt_tiles.driver.views import ViewError, characterise
from shunt_tiles.driver.views.characterise import FIGURES, HEAVY_LOAD_FF, LOAD_FF
from test_edges import FIVE_STAGES, schematic

ROOT = Path(__file__).resolve().parents[1]
INVERTING = sizes.load(ROOT / "src" / "shunt_tiles" / "driver" / "sizing.json").inverting
LIMIT = 0.10
HALF_LOAD_FF = 150.0
HALF_LOAD_LIMIT = 0.25


# the compiled model against the extracted driver, at tt, 27 C, 3.3 V

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    netlist = characterise.extract(to=folder / "netlist", logs=folder / "logs")
    driver = characterise.read_driver(netlist)
    return {load: characterise.run_edges(driver, folder / f"edges_{load:g}f", load, INVERTING)
            for load in (LOAD_FF, HALF_LOAD_FF)}


def test_model_matches_the_extraction_into_the_segment(extracted, tmp_path):
    reference = extracted[LOAD_FF]
    model = characterise.run_model(tmp_path / "model", LOAD_FF)
    report = characterise.table(model, reference)
    print(f"\ninto {LOAD_FF:g} fF\n{report}")
    assert characterise.outside(model, reference, LIMIT) == [], report
    assert not characterise.exchanged(model, reference), report


def test_model_follows_the_extraction_into_half_the_load(extracted, tmp_path):
    reference = extracted[HALF_LOAD_FF]
    model = characterise.run_model(tmp_path / "model", HALF_LOAD_FF)
    report = characterise.table(model, reference)
    print(f"\ninto {HALF_LOAD_FF:g} fF\n{report}")
    assert characterise.outside(model, reference, HALF_LOAD_LIMIT) == [], report


def test_missing_osdi_fails(tmp_path):
    with pytest.raises(ViewError, match="driver.osdi does not exist; make all compiles it"):
        characterise.run_model(tmp_path / "model", LOAD_FF, osdi=tmp_path / "driver.osdi")


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(ViewError, match="driver.spice does not exist; `signoff extract signoff/driver.toml driver`"):
        characterise.read_driver(tmp_path / "driver.spice")


def test_extraction_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ViewError, match="signoff is not on PATH"):
        characterise.extract(to=tmp_path / "netlist", logs=tmp_path / "logs")


# the compiled model against itself with rise and fall set apart

# The extracted driver's rise and fall can lie within the model's own error of each other, and then
# no exchange can be told. We give the model a fall 20 % slower than its rise instead.
SPREAD = 1.2


def test_model_with_rise_and_fall_exchanged_fails(tmp_path):
    parameters = characterise.read_parameters()
    parameters.update(td_fall=parameters["td_rise"] * SPREAD, r_fall=parameters["r_rise"] * SPREAD)
    slower_fall = characterise.run_model(tmp_path / "slower_fall", LOAD_FF, parameters=parameters)
    slower_rise = characterise.run_model(tmp_path / "slower_rise", LOAD_FF, parameters=characterise.exchange(parameters))
    report = characterise.table(slower_rise, slower_fall)
    print(f"\nrise and fall exchanged, into {LOAD_FF:g} fF\n{report}")

    assert slower_fall["delay_fall_s"] / slower_fall["delay_rise_s"] == pytest.approx(SPREAD, rel=0.05), report
    assert slower_fall["fall_s"] / slower_fall["rise_s"] == pytest.approx(SPREAD, rel=0.05), report
    for model, reference in ((slower_rise, slower_fall), (slower_fall, slower_rise)):
        assert not characterise.exchanged(reference, reference), report
        assert characterise.exchanged(model, reference), report


# the extracted netlist and the bench

def test_driver_lines_are_read_from_subckt_to_ends(tmp_path):
    path = tmp_path / "driver.spice"
    path.write_text("* driver\n.subckt other a b\n.ends\n.subckt driver in out vdd vss\nr1 in out 1\n.ends\n")
    assert characterise.read_driver(path) == [".subckt driver in out vdd vss", "r1 in out 1", ".ends"]


@pytest.mark.parametrize("text, message", [
    ("* driver\n.subckt other in out vdd vss\n.ends\n", "holds no .subckt driver"),
    ("* driver\n.subckt driver in out vss vdd\n.ends\n", "has ports in out vss vdd"),
    ("* driver\n.subckt driver in out vdd vss\nr1 in out 1\n", "has no .ends"),
])
def test_garbled_extraction_fails(tmp_path, text, message):
    path = tmp_path / "driver.spice"
    path.write_text(text)
    with pytest.raises(ViewError, match=message):
        characterise.read_driver(path)


def test_bench_takes_the_driver_and_the_load():
    body = characterise.edges_body([".subckt driver in out vdd vss", ".ends driver"], HALF_LOAD_FF, False)
    lines = body.splitlines()
    assert lines[:3] == [".param vdd=3.3", ".subckt driver in out vdd vss", ".ends driver"]
    assert "cload out 0 150f" in lines and "cload out 0 300f" not in lines
    assert "xdut in out vdd vss driver" in lines and ".end" not in lines
    assert lines[-2:] == [".meas tran in_level find v(in) at=500p", ".meas tran out_level find v(out) at=500p"]


@pytest.mark.parametrize("inverting, trigger", [(False, "rise=2"), (True, "fall=2")])
def test_bench_pairs_the_edges_for_the_polarity(inverting, trigger):
    lines = characterise.edges_body([], LOAD_FF, inverting).splitlines()
    (delay,) = [line for line in lines if line.startswith(".meas tran delay_rise_s")]
    assert delay.split(" targ ")[0].endswith(trigger)


@pytest.mark.parametrize("deck, message", [
    ("* edges\nxdut in out vdd driver\ncload out 0 300f\n.end\n", "no instance of driver"),
    ("* edges\nxdut in out vdd vss driver\n.end\n", "0 lines 'cload out 0'"),
    ("* edges\nxdut in out vdd vss driver\ncload out 0 300f\ncload out 0 10f\n.end\n", "2 lines 'cload out 0'"),
])
def test_bench_without_driver_or_load_fails(tmp_path, deck, message):
    path = tmp_path / "edges.sp"
    path.write_text(deck)
    with pytest.raises(ViewError, match=message):
        characterise.edges_body([], LOAD_FF, False, deck=path)


# figures from two loads

def runs(resistance, own, delay, c_in_ff=10.0, loads=(LOAD_FF, HEAVY_LOAD_FF), inverting=False):
    """Measures of a driver that is exactly the model, into each load."""
    result = []
    for load in loads:
        total = load * 1e-15 + own
        edge = math.log(9) * resistance * total
        result.append({"delay_rise_s": delay + math.log(2) * resistance * total,
                       "delay_fall_s": delay + math.log(2) * resistance * total + 5e-12,
                       "rise_s": edge, "fall_s": edge * 1.1, "c_in_ff": c_in_ff,
                       "in_level": 3.3, "out_level": 0.0 if inverting else 3.3})
    return result


def test_parameters_from_two_loads():
    nominal, heavy = runs(resistance=100.0, own=50e-15, delay=600e-12)
    parameters = characterise.parameters_from(nominal, heavy, False)
    assert parameters["r_rise"] == pytest.approx(100.0)
    assert parameters["r_fall"] == pytest.approx(110.0)
    assert parameters["c_out"] == pytest.approx(50e-15)
    assert parameters["td_rise"] == pytest.approx(nominal["delay_rise_s"])
    assert parameters["td_fall"] == pytest.approx(nominal["delay_fall_s"])
    assert (parameters["c_in"], parameters["c_char"]) == pytest.approx((10e-15, 300e-15))


def test_delay_just_over_the_output_slope_is_taken():
    nominal, heavy = runs(resistance=100.0, own=50e-15, delay=1e-13)
    assert characterise.parameters_from(nominal, heavy, False)["td_rise"] == pytest.approx(nominal["delay_rise_s"])
    nominal, heavy = runs(resistance=100.0, own=50e-15, delay=-1e-13)
    with pytest.raises(ViewError, match="rise delay .* is no more than"):
        characterise.parameters_from(nominal, heavy, False)


def test_transitions_that_do_not_grow_fail():
    nominal, heavy = runs(resistance=100.0, own=50e-15, delay=600e-12)
    heavy.update(rise_s=nominal["rise_s"], fall_s=nominal["fall_s"])
    with pytest.raises(ViewError, match="transitions do not grow"):
        characterise.parameters_from(nominal, heavy, False)


def test_transition_under_zero_at_no_load_fails():
    nominal, heavy = runs(resistance=100.0, own=-10e-15, delay=600e-12)
    with pytest.raises(ViewError, match="transitions would reach zero at a load of 10 fF"):
        characterise.parameters_from(nominal, heavy, False)


@pytest.mark.parametrize("name, value, message", [
    ("c_in_ff", None, "has no c_in_ff"),
    ("rise_s", 0.0, "rise_s = 0"),
    ("delay_fall_s", -1e-12, "delay_fall_s = -1e-12"),
])
def test_missing_or_garbled_measure_fails(name, value, message):
    nominal, heavy = runs(resistance=100.0, own=50e-15, delay=600e-12)
    if value is None:
        del heavy[name]
    else:
        heavy[name] = value
    with pytest.raises(ViewError, match=f"into 600 fF .*{message}"):
        characterise.parameters_from(nominal, heavy, False)


def test_second_load_under_the_first_fails():
    nominal, heavy = runs(resistance=100.0, own=50e-15, delay=600e-12)
    with pytest.raises(ViewError, match="second load"):
        characterise.parameters_from(nominal, heavy, False, load_ff=600.0, heavy_ff=300.0)


# polarity

def test_inverting_driver_gives_an_inverting_model():
    nominal, heavy = runs(resistance=100.0, own=50e-15, delay=600e-12, inverting=True)
    parameters = characterise.parameters_from(nominal, heavy, True)
    assert parameters["inverting"] == 1
    assert parameters["td_rise"] == pytest.approx(nominal["delay_rise_s"])
    assert characterise.parameters_from(*runs(100.0, 50e-15, 600e-12), False)["inverting"] == 0


@pytest.mark.parametrize("driver_inverts, message", [
    (True, "called non-inverting, but in the run into 300 fF its output is the complement of its input"),
    (False, "called inverting, but in the run into 300 fF its output follows its input"),
])
def test_polarity_that_disagrees_with_the_waveform_fails(driver_inverts, message):
    nominal, heavy = runs(resistance=100.0, own=50e-15, delay=600e-12, inverting=driver_inverts)
    with pytest.raises(ViewError, match=message):
        characterise.parameters_from(nominal, heavy, not driver_inverts)


@pytest.mark.parametrize("name, value, message", [
    ("out_level", 1.65, "out_level = 1.65 V before the first edge, between the rails"),
    ("in_level", 0.34, "in_level = 0.34 V before the first edge, between the rails"),
    ("out_level", None, "has no out_level"),
])
def test_level_between_the_rails_or_missing_fails(name, value, message):
    nominal, heavy = runs(resistance=100.0, own=50e-15, delay=600e-12)
    if value is None:
        del nominal[name]
    else:
        nominal[name] = value
    with pytest.raises(ViewError, match=message):
        characterise.parameters_from(nominal, heavy, False)


@pytest.fixture(scope="module")
def five_stages(tmp_path_factory):
    """The five-stage case's schematic netlist, every subcircuit of it."""
    return schematic(FIVE_STAGES, tmp_path_factory.mktemp("five_stages")).splitlines()


def test_inverting_chain_is_characterised(five_stages, tmp_path):
    nominal, heavy = (characterise.run_edges(five_stages, tmp_path / f"{load:g}f", load, True, title="five stages")
                      for load in (LOAD_FF, HEAVY_LOAD_FF))
    parameters = characterise.parameters_from(nominal, heavy, True)
    print(f"\nfive stages, schematic: {parameters}")
    assert parameters["inverting"] == 1
    assert 0 < parameters["td_rise"] < 1e-9 and 0 < parameters["td_fall"] < 1e-9


def test_inverting_chain_called_non_inverting_is_refused(five_stages, tmp_path):
    nominal, heavy = (characterise.run_edges(five_stages, tmp_path / f"{load:g}f", load, False, title="five stages")
                      for load in (LOAD_FF, HEAVY_LOAD_FF))
    with pytest.raises(ViewError, match="called non-inverting, but .* its output is the complement of its input"):
        characterise.parameters_from(nominal, heavy, False)


def test_model_turned_round_matches_itself(tmp_path):
    parameters = characterise.read_parameters()
    plain = characterise.run_model(tmp_path / "plain", LOAD_FF, parameters=dict(parameters, inverting=0))
    turned = characterise.run_model(tmp_path / "turned", LOAD_FF, parameters=dict(parameters, inverting=1))
    report = characterise.table(turned, plain)
    print(f"\nthe model with inverting = 1 against 0, each in its own deck\n{report}")
    assert characterise.polarity(plain, LOAD_FF) is False
    assert characterise.polarity(turned, LOAD_FF) is True
    assert characterise.outside(turned, plain, 0.01) == [], report


# the model file

def test_model_text_round_trip(tmp_path):
    netlist = tmp_path / "driver.spice"
    netlist.write_text("* driver\n")
    nominal, heavy = runs(resistance=100.0, own=50e-15, delay=600e-12)
    parameters = characterise.parameters_from(nominal, heavy, False)
    path = tmp_path / "driver.va"
    path.write_text(characterise.model_text(parameters, netlist))
    assert path.read_text().startswith("// Generated by python -m shunt_tiles.driver.views.characterise")
    read = characterise.read_parameters(path)
    assert read == pytest.approx(parameters, rel=1e-5)


def test_committed_model_says_where_it_came_from():
    lines = characterise.MODEL.read_text().splitlines()
    assert lines[0].startswith("// Generated by python -m shunt_tiles.driver.views.characterise")
    assert lines[1].startswith("// Figures from the extracted driver") and "sha256" in lines[1]
    assert lines[2].startswith("// in benches/driver/edges.sp at tt, 27 C, 3.3 V into 300 fF")
    assert set(characterise.read_parameters()) >= set(characterise.PARAMETERS)


def test_committed_model_has_the_polarity_of_the_sizes_file():
    assert characterise.read_parameters()["inverting"] == int(INVERTING)


def test_model_without_a_parameter_fails(tmp_path):
    path = tmp_path / "driver.va"
    path.write_text(characterise.MODEL.read_text().replace("parameter real c_in", "real c_in"))
    with pytest.raises(ViewError, match="has no parameter c_in"):
        characterise.read_parameters(path)
    path.write_text(characterise.MODEL.read_text().replace("parameter real r_fall = ", "parameter real r_fall = x"))
    with pytest.raises(ViewError, match="r_fall = x.* is no number"):
        characterise.read_parameters(path)
    with pytest.raises(ViewError, match="does not exist"):
        characterise.read_parameters(tmp_path / "none.va")


def test_exchange_turns_rise_and_fall_round():
    parameters = {"td_rise": 1.0, "td_fall": 2.0, "r_rise": 3.0, "r_fall": 4.0, "c_char": 5.0, "c_in": 6.0}
    assert characterise.exchange(parameters) == {
        "td_fall": 1.0, "td_rise": 2.0, "r_fall": 3.0, "r_rise": 4.0, "c_char": 5.0, "c_in": 6.0}


# the comparison

REFERENCE = {"delay_rise_s": 700e-12, "delay_fall_s": 760e-12, "rise_s": 140e-12, "fall_s": 150e-12}


@pytest.mark.parametrize("name", FIGURES)
def test_deviation_just_past_the_limit_fails_either_way(name):
    for factor, outside in ((1.099, []), (1.101, [name]), (0.901, []), (0.899, [name])):
        model = dict(REFERENCE, **{name: REFERENCE[name] * factor})
        assert characterise.outside(model, REFERENCE, LIMIT) == outside, factor


def test_missing_or_garbled_figure_fails():
    model = dict(REFERENCE)
    del model["fall_s"]
    with pytest.raises(ViewError, match="fall_s is missing from the model"):
        characterise.deviations(model, REFERENCE)
    with pytest.raises(ViewError, match="fall_s is missing from the reference"):
        characterise.deviations(REFERENCE, model)
    with pytest.raises(ViewError, match="reference rise_s is 0"):
        characterise.deviations(REFERENCE, dict(REFERENCE, rise_s=0.0))


def test_exchanged_rise_and_fall_are_caught_in_both_orders():
    slower_fall = REFERENCE
    slower_rise = characterise.exchange(REFERENCE)
    for reference in (slower_fall, slower_rise):
        near = {name: value * 1.02 for name, value in reference.items()}
        assert not characterise.exchanged(near, reference)
        assert characterise.exchanged(characterise.exchange(near), reference)


def test_rise_and_fall_too_alike_to_tell_fail():
    alike = {"delay_rise_s": 700e-12, "delay_fall_s": 700e-12, "rise_s": 140e-12, "fall_s": 140e-12}
    assert characterise.exchanged(alike, alike)
