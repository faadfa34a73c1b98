"""The tile examples that signoff judges as cells of their own, one parameter set each."""

import math
import re
import sys
from typing import NamedTuple

from shunt_tiles import params

NFET, PFET = params.DEVICES

# Only tiles that hold a device stand alone: signoff's lvs refuses a cell with none, so urail, via
# and guard are judged inside these (every mos strip goes up in a via stack, the mos and inverter
# draw U-rails, and guarded_mos is a mos in a closed guard).
TILES = {
    "mos": {"parameters": ("device", "w", "l", "nf"), "ports": ("d", "g", "s", "b")},
    "inverter": {"parameters": ("nf_n", "wn", "nf_p", "wp", "l"), "ports": ("in", "out", "vdd", "vss")},
    "mirror": {"parameters": ("device", "w", "l", "m_ref", "ratio"), "ports": ("ref", "out", "s", "b")},
    "pair": {"parameters": ("device", "w", "l", "nf"), "ports": ("g1", "g2", "d1", "d2", "s", "b")},
    "guarded_mos": {"parameters": ("device", "w", "l", "nf"), "ports": ("d", "g", "s", "b")},
}
DEVICE_FREE = ("urail", "via", "guard")

INTEGERS = ("nf", "nf_n", "nf_p", "m_ref", "ratio")

# An entry may end with a dict of options. Every example is held to the project's rule check, and
# one whose supply metal closes into a ring by design says so with its reason in closed_ring_allowed.
OPTIONS = ("closed_ring_allowed",)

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
    ("mirror_nfet_1to4", "mirror", {"device": NFET, "w": 2.0, "l": 1.0, "m_ref": 2, "ratio": 4}),
    ("mirror_pfet_1to2", "mirror", {"device": PFET, "w": 2.0, "l": 1.0, "m_ref": 2, "ratio": 2}),
    ("pair_nfet_nf8", "pair", {"device": NFET, "w": 2.0, "l": 1.0, "nf": 8},
     {"closed_ring_allowed": "the pair's guard ring closes round it on the body net b"}),
    ("pair_pfet_nf4", "pair", {"device": PFET, "w": 2.0, "l": 1.0, "nf": 4},
     {"closed_ring_allowed": "the pair's guard ring closes round it on the body net b"}),
    ("guarded_mos_nfet_nf4", "guarded_mos", {"device": NFET, "w": 2.0, "l": 0.5, "nf": 4},
     {"closed_ring_allowed": "the example is a mos in a closed guard ring on the body net b"}),

    # every tile that takes l, at an l of an odd count of grid steps, whose gate middles lie on a half step
    ("mos_nfet_w2_l0p505_nf1", "mos", {"device": NFET, "w": 2.0, "l": 0.505, "nf": 1}),
    ("inverter_nfn3_nfp8_l0p635", "inverter", {"nf_n": 3, "wn": 1.615, "nf_p": 8, "wp": 1.09, "l": 0.635}),
    ("mirror_pfet_1to2_l1p985", "mirror", {"device": PFET, "w": 1.37, "l": 1.985, "m_ref": 2, "ratio": 2}),
    ("pair_nfet_nf4_l1p305", "pair", {"device": NFET, "w": 2.0, "l": 1.305, "nf": 4},
     {"closed_ring_allowed": "the pair's guard ring closes round it on the body net b"}),
    ("guarded_mos_nfet_nf3_l0p755", "guarded_mos", {"device": NFET, "w": 1.5, "l": 0.755, "nf": 3},
     {"closed_ring_allowed": "the example is a mos in a closed guard ring on the body net b"}),
)


class ExampleError(ValueError):
    pass


class Example(NamedTuple):
    name: str
    tile: str
    parameters: dict
    closed_ring_allowed: str = ""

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
    """One entry (name, tile, parameters[, options]) as an Example, or an ExampleError that names what is wrong."""
    if not isinstance(entry, (tuple, list)) or len(entry) not in (3, 4):
        raise ExampleError(f"example {entry!r} is not (name, tile, parameters) or (name, tile, parameters, options)")
    name, tile, given = entry[:3]
    options = entry[3] if len(entry) == 4 else {}
    if not isinstance(name, str) or not re.fullmatch(r"[a-z][a-z0-9_]*", name):
        raise ExampleError(f"example name {name!r} is not a cell name of lower-case letters, digits and _")
    where = f"example {name}"
    if tile in DEVICE_FREE:
        raise ExampleError(f"{where}: {tile} holds no device, so signoff's lvs can not judge it alone")
    if tile not in TILES:
        raise ExampleError(f"{where}: tile {tile!r} is unknown; use one of {', '.join(TILES)}")
    if not isinstance(given, dict):
        raise ExampleError(f"{where}: the parameters must be a dict, not {type(given).__name__}")
    if not isinstance(options, dict):
        raise ExampleError(f"{where}: the options must be a dict, not {type(options).__name__}")
    for key in options:
        if key not in OPTIONS:
            raise ExampleError(f"{where}: option {key!r} is unknown; use {', '.join(OPTIONS)}")
    reason = options.get("closed_ring_allowed", "")
    if "closed_ring_allowed" in options and (not isinstance(reason, str) or not reason.strip()):
        raise ExampleError(f"{where}: closed_ring_allowed needs its reason as text, not {reason!r}")

    wanted = TILES[tile]["parameters"]
    for key in wanted:
        if key not in given:
            raise ExampleError(f"{where}: parameter {key} is missing")
    for key in given:
        if key not in wanted:
            raise ExampleError(f"{where}: parameter {key} is unknown to {tile}; it takes {', '.join(wanted)}")
    values = {key: _checked_value(where, key, given[key]) for key in wanted}

    try:
        if tile in ("mos", "guarded_mos"):
            params.check_mos(values["device"], values["w"], values["l"], values["nf"])
        elif tile == "mirror":
            params.check_mirror(values["device"], values["w"], values["l"], values["m_ref"], values["ratio"])
        elif tile == "pair":
            params.check_pair(values["device"], values["w"], values["l"], values["nf"])
        else:
            for side, device, nf, w in (("NMOS", NFET, "nf_n", "wn"), ("PMOS", PFET, "nf_p", "wp")):
                try:
                    params.check_mos(device, values[w], values["l"], values[nf])
                except params.ParameterError as error:
                    raise params.ParameterError(f"{side} ({nf}, {w}): {error}") from None
    except params.ParameterError as error:
        raise ExampleError(f"{where}: {error}") from None
    return Example(name, tile, values, reason.strip())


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
