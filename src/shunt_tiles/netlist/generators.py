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

from shunt_tiles.params import FINGER_MAX_UM, KIT_PREFIX, L_MIN_UM, ParameterError, check_mos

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
        else:
            module = inverter(values["nf_n"], values["wn"], values["nf_p"], values["wp"], values["l"], name=example.name)
        texts[example.name] = spice([module], example.name)
    return texts
