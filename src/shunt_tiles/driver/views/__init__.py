"""Views of the driver handed over with its netlist and GDS: the xschem symbol and the LEF abstract."""

from typing import NamedTuple


class ViewError(ValueError):
    pass


class Pin(NamedTuple):
    name: str
    direction: str
    use: str


# the driver's ports, with the direction Hdl21 gives them and the use LEF gives them
PINS = (
    Pin("in", "input", "signal"),
    Pin("out", "output", "signal"),
    Pin("vdd", "inout", "power"),
    Pin("vss", "inout", "ground"),
)
CELL = "driver"


def pin(name):
    for candidate in PINS:
        if candidate.name == name:
            return candidate
    raise ViewError(f"{name!r} is no port of the {CELL}; its ports are {' '.join(each.name for each in PINS)}")
