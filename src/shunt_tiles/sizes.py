"""Reads the sizes file that the sizing step writes and both the layout and netlist generators read."""

import json
from pathlib import Path

from shunt_tiles import params


class SizingError(ValueError):
    pass


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"{path}: no sizes file; run the sizing step first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SizingError(f"{path}: not JSON ({error})") from None
    stages = data.get("stages")
    if not isinstance(stages, list) or not stages:
        raise SizingError(f"{path}: no stages")
    if "l_um" not in data:
        raise SizingError(f"{path}: no l_um")
    finger_max = data.get("finger_max_um", params.FINGER_MAX_UM)
    for number, stage in enumerate(stages, 1):
        for key in ("nf", "wn_um", "wp_um"):
            if key not in stage:
                raise SizingError(f"{path}: stage {number} has no {key}")
        try:
            params.check_mos("nfet_g5v0d10v5", stage["wn_um"], data["l_um"], stage["nf"], finger_max)
            params.check_mos("pfet_g5v0d10v5", stage["wp_um"], data["l_um"], stage["nf"], finger_max)
        except params.ParameterError as error:
            raise SizingError(f"{path}: stage {number}: {error}") from None
    if len(stages) % 2:
        raise SizingError(f"{path}: {len(stages)} stages invert the signal; the chain needs an even count")
    return data
