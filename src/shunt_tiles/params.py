"""Parameter limits shared by the layout tiles and the netlist generators."""

import math

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
KIT_PREFIX = "sky130_fd_pr__"

W_MIN_UM = 0.42
L_MIN_UM = 0.5
NF_MIN = 1

# the set maximum finger width; longer fingers add gate and diffusion resistance
FINGER_MAX_UM = 5.0


class ParameterError(ValueError):
    pass


def check_mos(device, w, l, nf, finger_max=FINGER_MAX_UM):
    """Raise ParameterError naming the first parameter outside its limit."""
    for name, value in (("w", w), ("l", l), ("finger_max", finger_max)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{name} = {value!r} is not a finite number of um")
    if device not in DEVICES:
        raise ParameterError(f"device {device!r} is unknown; use one of {', '.join(DEVICES)}")
    if not isinstance(nf, int) or isinstance(nf, bool):
        raise ParameterError(f"nf = {nf!r} must be an integer")
    if nf < NF_MIN:
        raise ParameterError(f"nf = {nf} is under the minimum of {NF_MIN}")
    if w < W_MIN_UM:
        raise ParameterError(f"w = {w} um is under the minimum of {W_MIN_UM} um")
    if w > finger_max:
        raise ParameterError(f"w = {w} um is over the set maximum finger width of {finger_max} um")
    if l < L_MIN_UM:
        raise ParameterError(f"l = {l} um is under the minimum of {L_MIN_UM} um")
    if finger_max > FINGER_MAX_UM:
        raise ParameterError(f"finger_max = {finger_max} um is over the library maximum of {FINGER_MAX_UM} um")
