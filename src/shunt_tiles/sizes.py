"""The sizes file that the sizing step writes and both the layout and the netlist generators read."""

import json
import math
from pathlib import Path
from typing import NamedTuple

from shunt_tiles.params import ParameterError, check_mos

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"


class SizingError(ValueError):
    pass


class Stage(NamedTuple):
    nf_n: int
    wn: float
    nf_p: int
    wp: float


class Sizing(NamedTuple):
    l: float
    finger_max: float
    stages: tuple
    inverting: bool


# the key that carries the chain's polarity
POLARITY = "inverting"


def inverting(stage_count):
    """Whether a chain of stage_count inverters turns its input round, as the sizes file records it."""
    return stage_count % 2 == 1


def _number(record, key, where):
    if key not in record:
        raise SizingError(f"{where} has no {key}")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{where}: {key} must be a number, not {value!r}")

    # json reads NaN and Infinity, and a NaN passes every limit comparison
    if not math.isfinite(value):
        raise SizingError(f"{where}: {key} = {value} is not a finite number")
    return value


def read_sizing(path):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SizingError(f"{path} does not exist; the sizing step writes it") from None
    except OSError as error:
        raise SizingError(f"{path} can not be read: {error.strerror}") from None

    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise SizingError(f"{path} is not valid JSON: {error.msg} at line {error.lineno}, column {error.colno}") from None
    if not isinstance(data, dict):
        raise SizingError(f"{path} must hold a JSON object, not {type(data).__name__}")

    where = str(path)
    l = _number(data, "l_um", where)
    finger_max = _number(data, "finger_max_um", where)

    records = data.get("stages")
    if not isinstance(records, list) or not records:
        raise SizingError(f"{path} needs a non-empty list of stages")

    stages = []
    for index, record in enumerate(records, start=1):
        stage_where = f"{path}: stage {index}"
        if not isinstance(record, dict):
            raise SizingError(f"{stage_where} must be a JSON object")
        for key in ("nf_n", "nf_p"):
            if key not in record:
                raise SizingError(f"{stage_where} has no {key}")
        wn = _number(record, "wn_um", stage_where)
        wp = _number(record, "wp_um", stage_where)
        stages.append(Stage(record["nf_n"], wn, record["nf_p"], wp))

    if POLARITY not in data:
        raise SizingError(f"{path} has no {POLARITY}; the sizing writes it, true for an odd stage count")
    polarity = data[POLARITY]
    if not isinstance(polarity, bool):
        raise SizingError(f"{path}: {POLARITY} must be true or false, not {polarity!r}")

    return Sizing(l, finger_max, tuple(stages), polarity)


def check_inverter(nf_n, wn, nf_p, wp, l, finger_max):
    for device, nf, w, side in ((NFET, nf_n, wn, "NMOS"), (PFET, nf_p, wp, "PMOS")):
        try:
            check_mos(device, w, l, nf, finger_max)
        except ParameterError as error:
            raise ParameterError(f"{side}: {error}") from None


def check_stages(stages, l, finger_max):
    if not stages:
        raise ParameterError("stages is empty; the driver needs at least one stage")
    for index, (nf_n, wn, nf_p, wp) in enumerate(stages, start=1):
        try:
            check_inverter(nf_n, wn, nf_p, wp, l, finger_max)
        except ParameterError as error:
            raise ParameterError(f"stage {index} {error}") from None


def check_polarity(polarity, stage_count):
    if polarity != inverting(stage_count):
        turns = "invert" if inverting(stage_count) else "do not invert"
        raise ParameterError(f"{POLARITY} is {str(polarity).lower()}, but {stage_count} stages {turns} the signal")


def load(path):
    """Read and check a sizes file; every problem is a SizingError that names the file."""
    sizing = read_sizing(path)
    try:
        check_stages(sizing.stages, sizing.l, sizing.finger_max)
        check_polarity(sizing.inverting, len(sizing.stages))
    except ParameterError as error:
        raise SizingError(f"{path}: {error}") from None
    return sizing
