"""The tile examples that signoff judges as cells of their own, one parameter set each."""

import math
import re
import sys
from typing import NamedTuple

from shunt_tiles import params

NFET, PFET = params.DEVICES

# Only tiles that hold a device stand alone: signoff's lvs refuses a cell with none, so urail and
# via are judged inside these (every mos strip goes up in a via stack, and both tiles draw U-rails).
TILES = {
    "mos": {"parameters": ("device", "w", "l", "nf"), "ports": ("d", "g", "s", "b")},
    "inverter": {"parameters": ("nf_n", "wn", "nf_p", "wp", "l"), "ports": ("in", "out", "vdd", "vss")},
}
DEVICE_FREE = ("urail", "via")

INTEGERS = ("nf", "nf_n", "nf_p")

EXAMPLES = (
    ("mos_nfet_w0p42_nf1", "mos", {"device": NFET, "w": 0.42, "l": 0.5, "nf": 1}),
    ("mos_nfet_w0p42_nf16", "mos", {"device": NFET, "w": 0.42, "l": 0.5, "nf": 16}),
    ("mos_nfet_w5_nf1", "mos", {"device": NFET, "w": 5.0, "l": 0.5, "nf": 1}),
    ("mos_nfet_w5_nf16", "mos", {"device": NFET, "w": 5.0, "l": 0.5, "nf": 16}),
    ("mos_pfet_w0p42_nf1", "mos", {"device": PFET, "w": 0.42, "l": 0.5, "nf": 1}),
    ("mos_pfet_w0p42_nf16", "mos", {"device": PFET, "w": 0.42, "l": 0.5, "nf": 16}),
    ("mos_pfet_w5_nf1", "mos", {"device": PFET, "w": 5.0, "l": 0.5, "nf": 1}),
    ("mos_pfet_w5_nf16", "mos", {"device": PFET, "w": 5.0, "l": 0.5, "nf": 16}),
    ("inverter_nfn1_nfp3", "inverter", {"nf_n": 1, "wn": 0.42, "nf_p": 3, "wp": 5.0, "l": 0.5}),
    ("inverter_nfn4_nfp2", "inverter", {"nf_n": 4, "wn": 5.0, "nf_p": 2, "wp": 0.42, "l": 0.5}),
)


class ExampleError(ValueError):
    pass


class Example(NamedTuple):
    name: str
    tile: str
    parameters: dict

    @property
    def ports(self):
        return TILES[self.tile]["ports"]


def _checked_value(where, key, value):
    if key == "device":
        if not isinstance(value, str):
            raise ExampleError(f"{where}: device = {value!r} is not a device name")
        return value
    if key in INTEGERS:
        if isinstance(value, bool) or not isinstance(value, int):
            raise ExampleError(f"{where}: {key} = {value!r} is not a whole finger count")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ExampleError(f"{where}: {key} = {value!r} is not a finite length in um")
    return float(value)


def check(entry):
    """One entry (name, tile, parameters) as an Example, or an ExampleError that names what is wrong."""
    if not isinstance(entry, (tuple, list)) or len(entry) != 3:
        raise ExampleError(f"example {entry!r} is not (name, tile, parameters)")
    name, tile, given = entry
    if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise ExampleError(f"example name {name!r} is not a cell name of lower-case letters, digits and _")
    where = f"example {name}"
    if tile in DEVICE_FREE:
        raise ExampleError(f"{where}: {tile} holds no device, so signoff's lvs can not judge it alone")
    if tile not in TILES:
        raise ExampleError(f"{where}: tile {tile!r} is unknown; use one of {', '.join(TILES)}")
    if not isinstance(given, dict):
        raise ExampleError(f"{where}: the parameters must be a dict, not {type(given).__name__}")

    wanted = TILES[tile]["parameters"]
    for key in wanted:
        if key not in given:
            raise ExampleError(f"{where}: parameter {key} is missing")
    for key in given:
        if key not in wanted:
            raise ExampleError(f"{where}: parameter {key} is unknown to {tile}; it takes {', '.join(wanted)}")
    values = {key: _checked_value(where, key, given[key]) for key in wanted}

    try:
        if tile == "mos":
            params.check_mos(values["device"], values["w"], values["l"], values["nf"])
        else:
            for side, device, nf, w in (("NMOS", NFET, "nf_n", "wn"), ("PMOS", PFET, "nf_p", "wp")):
                try:
                    params.check_mos(device, values[w], values["l"], values[nf])
                except params.ParameterError as error:
                    raise params.ParameterError(f"{side} ({nf}, {w}): {error}") from None
    except params.ParameterError as error:
        raise ExampleError(f"{where}: {error}") from None
    return Example(name, tile, values)


def examples(entries=None):
    """Every entry of EXAMPLES, or of entries, checked, with no name twice."""
    checked = [check(entry) for entry in (EXAMPLES if entries is None else entries)]
    names = [example.name for example in checked]
    for name in names:
        if names.count(name) > 1:
            raise ExampleError(f"example {name} is listed twice")
    return checked


# make reads the cell names from here
if __name__ == "__main__":
    try:
        print("\n".join(example.name for example in examples()))
    except ExampleError as error:
        print(f"examples: {error}", file=sys.stderr)
        sys.exit(1)
