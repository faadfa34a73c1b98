"""Hdl21 generators for the mos and inverter tiles, their examples and the inverter-chain driver.

Each generator checks its sizes with check_mos from shunt_tiles.params before it builds
anything, and returns one Hdl21 module per distinct size, named after that size (or after the
tile example that asks for it), so that equal stages share a subcircuit and two files never define one name in two ways. Every
transistor is an instance of the kit's subcircuit with w and l in um and its own finger count
written as the SPICE multiplier m, so an inverter's NMOS and PMOS may have different counts.
"""

import io
from copy import deepcopy
from functools import cache

import hdl21 as h
from sky130_hdl21.primitives.prim_dicts import xtors

from shunt_tiles.params import FINGER_MAX_UM, KIT_PREFIX, L_MIN_UM, ParameterError, check_guard, check_mirror, check_mos, check_pair

from shunt_tiles.sizes import NFET, PFET, Stage, check_inverter, check_stages


# The kit's device subcircuit takes mult, but mult only scales the mismatch term, and the
# generic h.Mos loses npar when sky130-hdl21 compiles it. So we bind the kit's subcircuit
# to a parameter class of our own whose m is the multiplier that ngspice and LVS honour.
@h.paramclass
class FingerParams:
    w = h.Param(dtype=float, desc="finger width in um")
    l = h.Param(dtype=float, desc="gate length in um")
    m = h.Param(dtype=int, desc="finger count")


@cache
def _kit_device(device):
    model = KIT_PREFIX + device
    bound = {module.name: module for module in xtors.values()}
    if model not in bound:
        raise ParameterError(f"device {device!r} is not bound by sky130-hdl21")
    return h.ExternalModule(
        domain="sky130",
        name=model,
        desc=f"kit subcircuit {model}",
        port_list=deepcopy(bound[model].port_list),
        paramtype=FingerParams,
    )


def _tag(value):
    text = repr(float(value))
    if text.endswith(".0"):
        text = text[:-2]
    return text.replace(".", "p").replace("+", "")


def _transistor(device, w, l, nf):
    return _kit_device(device)(FingerParams(w=float(w), l=float(l), m=nf))


# Modules by size, or by an example's name
@cache
def _mos(device, w, l, nf, name=None):
    module = h.Module(name=name or f"mos_{device}_nf{nf}_w{_tag(w)}_l{_tag(l)}")
    for port in ("d", "g", "s", "b"):
        module.add(h.Inout(name=port))
    module.add(_transistor(device, w, l, nf)(d=module.d, g=module.g, s=module.s, b=module.b), name="m")
    return module


@cache
def _inverter(nf_n, wn, nf_p, wp, l, name=None):
    module = h.Module(name=name or f"inverter_nfn{nf_n}_wn{_tag(wn)}_nfp{nf_p}_wp{_tag(wp)}_l{_tag(l)}")
    gate = module.add(h.Input(name="in"))
    drain = module.add(h.Output(name="out"))
    vdd = module.add(h.Inout(name="vdd"))
    vss = module.add(h.Inout(name="vss"))
    module.add(_transistor(NFET, wn, l, nf_n)(d=drain, g=gate, s=vss, b=vss), name="n")
    module.add(_transistor(PFET, wp, l, nf_p)(d=drain, g=gate, s=vdd, b=vdd), name="p")
    return module


@cache
def _driver(stages, l):
    module = h.Module(name="driver")
    source = module.add(h.Input(name="in"))
    sink = module.add(h.Output(name="out"))
    vdd = module.add(h.Inout(name="vdd"))
    vss = module.add(h.Inout(name="vss"))

    inner = [module.add(h.Signal(name=f"n{index}")) for index in range(1, len(stages))]
    nets = [source, *inner, sink]
    for index, stage in enumerate(stages, start=1):
        cell = _inverter(stage.nf_n, stage.wn, stage.nf_p, stage.wp, l)
        module.add(cell(**{"in": nets[index - 1], "out": nets[index], "vdd": vdd, "vss": vss}), name=f"stage{index}")
    return module


# Checked entry points
def mos(device, w, l=L_MIN_UM, nf=1, finger_max=FINGER_MAX_UM, name=None):
    check_mos(device, w, l, nf, finger_max)
    return _mos(device, float(w), float(l), nf, name)


def inverter(nf_n, wn, nf_p, wp, l=L_MIN_UM, finger_max=FINGER_MAX_UM, name=None):
    check_inverter(nf_n, wn, nf_p, wp, l, finger_max)
    return _inverter(nf_n, float(wn), nf_p, float(wp), float(l), name)


def driver(stages, l=L_MIN_UM, finger_max=FINGER_MAX_UM):
    check_stages(stages, l, finger_max)
    checked = tuple(Stage(nf_n, float(wn), nf_p, float(wp)) for nf_n, wn, nf_p, wp in stages)
    return _driver(checked, float(l))


# Netlisting
def spice(modules, domain):
    """SPICE text of the modules and everything under them, except the kit's devices."""
    text = io.StringIO()
    h.netlist(h.to_proto(list(modules), domain=domain), text, fmt="spice")
    return text.getvalue()


def driver_netlist(sizing):
    """Text of driver.spice for one sizing."""
    return spice([driver(sizing.stages, sizing.l, sizing.finger_max)], "driver")


def example_netlists(examples):
    """Text of <name>.spice for each checked example, its ports in the example's order."""
    texts = {}
    for example in examples:
        values = example.parameters
        if example.tile == "mos":
            module = mos(values["device"], values["w"], values["l"], values["nf"], name=example.name)
        elif example.tile in ("mirror", "pair", "guarded_mos"):
            module = analog_example_module(example)
        else:
            module = inverter(values["nf_n"], values["wn"], values["nf_p"], values["wp"], values["l"], name=example.name)
        texts[example.name] = spice([module], example.name)
    return texts


# Analog tiles: the mirror, the pair and the guard ring. Dummy fingers are kit devices with drain,
# gate and source on one net, as drawn; LVS drops them on both sides.
@cache
def _mirror(device, w, l, m_ref, ratio, name=None):
    module = h.Module(name=name or f"mirror_{device}_mref{m_ref}_1to{ratio}_w{_tag(w)}_l{_tag(l)}")
    for port in ("ref", "out", "s", "b"):
        module.add(h.Inout(name=port))
    module.add(_transistor(device, w, l, m_ref)(d=module.ref, g=module.ref, s=module.s, b=module.b), name="reference")
    module.add(_transistor(device, w, l, m_ref * ratio)(d=module.out, g=module.ref, s=module.s, b=module.b), name="output")
    module.add(_transistor(device, w, l, 2)(d=module.s, g=module.s, s=module.s, b=module.b), name="dummies")
    return module


@cache
def _pair(device, w, l, nf, name=None):
    module = h.Module(name=name or f"pair_{device}_nf{nf}_w{_tag(w)}_l{_tag(l)}")
    for port in ("g1", "g2", "d1", "d2", "s", "b"):
        module.add(h.Inout(name=port))
    module.add(_transistor(device, w, l, nf)(d=module.d1, g=module.g1, s=module.s, b=module.b), name="one")
    module.add(_transistor(device, w, l, nf)(d=module.d2, g=module.g2, s=module.s, b=module.b), name="two")
    module.add(_transistor(device, w, l, 4)(d=module.s, g=module.s, s=module.s, b=module.b), name="dummies")
    return module


@cache
def _guard(kind, box, open_side, name=None):
    side = open_side or "closed"
    module = h.Module(name=name or f"guard_{kind}_{_tag(box[2] - box[0])}x{_tag(box[3] - box[1])}_{side}")
    module.add(h.Inout(name="b"))
    return module


def mirror(device, w, l=1.0, m_ref=2, ratio=1, finger_max=FINGER_MAX_UM, name=None):
    check_mirror(device, w, l, m_ref, ratio, finger_max)
    return _mirror(device, float(w), float(l), m_ref, ratio, name)


def pair(device, w, l=1.0, nf=4, finger_max=FINGER_MAX_UM, name=None):
    check_pair(device, w, l, nf, finger_max)
    return _pair(device, float(w), float(l), nf, name)


def guard(kind, box, open_side=None, name=None):
    """The ring alone is one net, b; the kit's taps are wires, so it holds no device."""
    check_guard(kind, box, open_side)
    return _guard(kind, tuple(float(value) for value in box), open_side, name)


def guarded_mos(device, w, l=L_MIN_UM, nf=1, finger_max=FINGER_MAX_UM, name=None):
    """A mos in a closed ring: the ring is its body, b."""
    return mos(device, w, l, nf, finger_max, name)


def analog_example_module(example):
    """The module of a mirror, pair or guarded_mos example, named after it."""
    values = example.parameters
    common = (values["device"], values["w"], values["l"])
    if example.tile == "mirror":
        return mirror(*common, values["m_ref"], values["ratio"], name=example.name)
    if example.tile == "pair":
        return pair(*common, values["nf"], name=example.name)
    if example.tile == "guarded_mos":
        return guarded_mos(*common, values["nf"], name=example.name)
    raise ParameterError(f"example {example.name}: tile {example.tile!r} has no analog generator")
