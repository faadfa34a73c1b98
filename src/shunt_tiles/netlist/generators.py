"""Hdl21 generators for the mos and inverter tiles and for the inverter-chain driver.

Each generator checks its sizes with check_mos from shunt_tiles.params before it builds
anything, and returns one Hdl21 module per distinct size, named after that size, so that
equal stages share a subcircuit and two files never define one name in two ways. Every
transistor is an instance of the kit's subcircuit with w and l in um and the finger count
written as the SPICE multiplier m.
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


# Modules by size
@cache
def _mos(device, w, l, nf):
    module = h.Module(name=f"mos_{device}_nf{nf}_w{_tag(w)}_l{_tag(l)}")
    for port in ("d", "g", "s", "b"):
        module.add(h.Inout(name=port))
    module.add(_transistor(device, w, l, nf)(d=module.d, g=module.g, s=module.s, b=module.b), name="m")
    return module


@cache
def _inverter(nf, wn, wp, l):
    module = h.Module(name=f"inverter_nf{nf}_wn{_tag(wn)}_wp{_tag(wp)}_l{_tag(l)}")
    gate = module.add(h.Input(name="in"))
    drain = module.add(h.Output(name="out"))
    vdd = module.add(h.Inout(name="vdd"))
    vss = module.add(h.Inout(name="vss"))
    module.add(_transistor(NFET, wn, l, nf)(d=drain, g=gate, s=vss, b=vss), name="n")
    module.add(_transistor(PFET, wp, l, nf)(d=drain, g=gate, s=vdd, b=vdd), name="p")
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
        cell = _inverter(stage.nf, stage.wn, stage.wp, l)
        module.add(cell(**{"in": nets[index - 1], "out": nets[index], "vdd": vdd, "vss": vss}), name=f"stage{index}")
    return module


# Checked entry points
def mos(device, w, l=L_MIN_UM, nf=1, finger_max=FINGER_MAX_UM):
    check_mos(device, w, l, nf, finger_max)
    return _mos(device, float(w), float(l), nf)


def inverter(nf, wn, wp, l=L_MIN_UM, finger_max=FINGER_MAX_UM):
    check_inverter(nf, wn, wp, l, finger_max)
    return _inverter(nf, float(wn), float(wp), float(l))


def driver(stages, l=L_MIN_UM, finger_max=FINGER_MAX_UM):
    check_stages(stages, l, finger_max)
    checked = tuple(Stage(nf, float(wn), float(wp)) for nf, wn, wp in stages)
    return _driver(checked, float(l))


# Netlisting
def spice(modules, domain):
    """SPICE text of the modules and everything under them, except the kit's devices."""
    text = io.StringIO()
    h.netlist(h.to_proto(list(modules), domain=domain), text, fmt="spice")
    return text.getvalue()


def cell_netlists(sizing):
    """Text of mos.spice, inverter.spice and driver.spice for one sizing."""
    first = sizing.stages[0]
    devices = [
        mos(NFET, first.wn, sizing.l, first.nf, sizing.finger_max),
        mos(PFET, first.wp, sizing.l, first.nf, sizing.finger_max),
    ]
    top = driver(sizing.stages, sizing.l, sizing.finger_max)

    inverters = {}
    for stage in sizing.stages:
        cell = inverter(stage.nf, stage.wn, stage.wp, sizing.l, sizing.finger_max)
        inverters.setdefault(cell.name, cell)

    return {
        "mos": spice(devices, "mos"),
        "inverter": spice(inverters.values(), "inverter"),
        "driver": spice([top], "driver"),
    }
