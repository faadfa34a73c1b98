"""Parameter limits shared by the layout tiles and the netlist generators."""

import math

DEVICES = ("nfet_g5v0d10v5", "pfet_g5v0d10v5")
KIT_PREFIX = "sky130_fd_pr__"

# the kit's manufacturing grid, which every drawn length keeps
GRID_UM = 0.005

W_MIN_UM = 0.42
L_MIN_UM = 0.5
NF_MIN = 1

# the set maximum finger width; longer fingers add gate and diffusion resistance
FINGER_MAX_UM = 5.0


class ParameterError(ValueError):
    pass


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{name} = {value!r} is not a finite number of um")


def _on_grid(value):
    return abs(value - round(value / GRID_UM) * GRID_UM) < 1e-9


def check_length(name, value):
    """A finite number of um on the grid."""
    _number(name, value)
    if not _on_grid(value):
        raise ParameterError(f"{name} = {value} um is off the {GRID_UM} um grid")


def check_box(name, box):
    """(left, bottom, right, top) in um, on the grid and with a width and a height."""
    if (not isinstance(box, (tuple, list)) or len(box) != 4
            or any(isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) for value in box)):
        raise ParameterError(f"{name} = {box!r} is not (left, bottom, right, top) in um")
    left, bottom, right, top = box
    if right <= left or top <= bottom:
        raise ParameterError(f"{name} = {tuple(box)} has zero size; it needs a width and a height")
    if not all(_on_grid(value) for value in box):
        raise ParameterError(f"{name} = {tuple(box)} is off the {GRID_UM} um grid")


def check_mos(device, w, l, nf, finger_max=FINGER_MAX_UM):
    """Raise ParameterError naming the first parameter outside its limit."""
    for name, value in (("w", w), ("l", l), ("finger_max", finger_max)):
        _number(name, value)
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
    check_length("w", w)
    check_length("l", l)


def _whole(name, value, least):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ParameterError(f"{name} = {value!r} must be a whole number")
    if value < least:
        raise ParameterError(f"{name} = {value} is under the minimum of {least}")


def check_mirror(device, w, l, m_ref, ratio, finger_max=FINGER_MAX_UM):
    """A 1:ratio mirror whose reference has m_ref fingers; each drain is shared by two fingers of one device."""
    check_mos(device, w, l, 1, finger_max)
    _whole("m_ref", m_ref, 2)
    if m_ref % 2:
        raise ParameterError(f"m_ref = {m_ref} must be even, because two fingers share each drain")
    _whole("ratio", ratio, 1)


def check_pair(device, w, l, nf, finger_max=FINGER_MAX_UM):
    """A differential pair of nf fingers per device, half of them in each of two rows, in drain-sharing twos."""
    check_mos(device, w, l, 1, finger_max)
    _whole("nf", nf, 4)
    if nf % 4:
        raise ParameterError(f"nf = {nf} must be a multiple of 4, so that each row holds an even count of each device")


GUARD_KINDS = ("p", "n")
GUARD_SIDES = ("bottom", "top", "left", "right")

# one licon along each side, clear of the contacts in the corners
GUARD_SIDE_MIN_UM = 0.31


def check_guard(kind, box, open_side=None):
    """A p (substrate) or n (nwell) tap ring around box = (left, bottom, right, top) in um, closed or open on one side."""
    if kind not in GUARD_KINDS:
        raise ParameterError(f"kind {kind!r} is unknown; use 'p' for a substrate ring or 'n' for an nwell ring")
    if open_side is not None and open_side not in GUARD_SIDES:
        raise ParameterError(f"open_side {open_side!r} is unknown; use None for a closed ring or one of {', '.join(GUARD_SIDES)}")
    check_box("box", box)
    left, bottom, right, top = box
    if min(right - left, top - bottom) < GUARD_SIDE_MIN_UM:
        raise ParameterError(f"box = {tuple(box)} has a side under the minimum of {GUARD_SIDE_MIN_UM} um")


def check_urail(length, arm_length, length_min):
    """A stand-alone U: a bar length long with an arm rising arm_length above it at each end."""
    check_length("length", length)
    check_length("arm_length", arm_length)
    if length < length_min:
        raise ParameterError(f"length = {length} um is under the {length_min} um that two arms need")
    if arm_length <= 0:
        raise ParameterError(f"arm_length = {arm_length} um must be above zero, so that the arms rise from the bar")


def check_via(bottom, top, area, layers):
    """A stack from layer bottom up to layer top, both in layers from the lowest up, over area."""
    for name, value in (("bottom", bottom), ("top", top)):
        if value not in layers:
            raise ParameterError(f"{name} = {value!r} is not one of {', '.join(layers)}")
    if layers.index(top) <= layers.index(bottom):
        raise ParameterError(f"bottom = {bottom} and top = {top}: a stack from {bottom} to {top} goes nowhere")
    check_box("area", area)
