"""Schematic netlist of the PLL's 50 uA reference, as plain SPICE."""

import sys
from dataclasses import dataclass

from shunt_tiles.schematic import NFET, PFET, Device, Group, checked, subckt, write

CELL = "bias"
PORTS = ("vdd", "vss", "iref_cp", "iref_vco")

# sky130-hdl21 binds this resistor, but the project's generators do not, so the cell is plain SPICE
RESISTOR = "sky130_fd_pr__res_xhigh_po_1p41"
RESISTOR_W = 1.41
RESISTOR_L_MIN = 0.5
TILES = ("mirror", "mos", "pair")


@dataclass(frozen=True)
class Resistor:
    name: str
    plus: str
    minus: str
    bulk: str
    l: float

    def check(self):
        if not self.l >= RESISTOR_L_MIN:
            raise ValueError(f"resistor {self.name}: l = {self.l} um is below {RESISTOR_L_MIN} um")

    def line(self):
        return f"X{self.name} {self.plus} {self.minus} {self.bulk} {RESISTOR} l={self.l:g}"


# fingers in um
MIRROR_P = (5.0, 4.0)
MIRROR_FINGERS = 16
PAIR_N = (5.0, 2.0)
PAIR_FINGERS = 1
RATIO = 8
START_LOAD_P = (0.42, 20.0)
START_N = (1.0, 1.0)
START_WEAK_N = (0.42, 8.0)
RESISTOR_LENGTH = 4.4


def nmos(name, drain, gate, source, nf, size):
    return Device(name, drain, gate, source, "vss", NFET, size[0], size[1], nf)


def pmos(name, drain, gate, source, nf, size):
    return Device(name, drain, gate, source, "vdd", PFET, size[0], size[1], nf)


def groups():
    listed = [
        # PMOS mirror: the loop's diode and load, then the two outputs. The mirror tile holds one
        # output only, so the four are drawn as mos tiles side by side.
        Group("mirror_p", "mos", (
            pmos("diode", "vbp", "vbp", "vdd", MIRROR_FINGERS, MIRROR_P),
            pmos("load", "vn", "vbp", "vdd", MIRROR_FINGERS, MIRROR_P),
            pmos("out_cp", "iref_cp", "vbp", "vdd", MIRROR_FINGERS, MIRROR_P),
            pmos("out_vco", "iref_vco", "vbp", "vdd", MIRROR_FINGERS, MIRROR_P),
        )),

        # The beta multiplier's current rises with temperature, which we want: signoff pairs the hot
        # corner with high poly resistance and the cold one with low, and the two nearly cancel.
        Group("pair_n", "mos", (
            nmos("unit", "vn", "vn", "vss", PAIR_FINGERS, PAIR_N),
            nmos("wide", "vbp", "vn", "vr", PAIR_FINGERS * RATIO, PAIR_N),
        )),

        # Start-up: while vn is low, vstart is high and the pull-down draws current from the diode.
        # The pull-down is kept weak (0.42 x 8 um) so that it can never hold the loop away from its own
        # operating point, as a strong one did in an earlier version of this cell.
        Group("start", "mos", (
            pmos("start_load", "vstart", "vss", "vdd", 1, START_LOAD_P),
            nmos("start_sense", "vstart", "vn", "vss", 2, START_N),
            nmos("start", "vbp", "vstart", "vss", 1, START_WEAK_N),
        )),
    ]
    return listed


def resistors():
    return (Resistor("reference", "vr", "vss", "vss", RESISTOR_LENGTH),)


def devices():
    return checked(groups(), TILES, resistors())


def netlist():
    devices()
    tail = ["* resistor", *[resistor.line() for resistor in resistors()]]
    return subckt(CELL, "self-biased 50 uA reference, thick-oxide devices and xhigh poly", PORTS, groups(), tail)


def main(argv=None):
    return write(argv, "python -m shunt_tiles.pll.bias", "Write the bias cell's schematic netlist.",
                 "build/spice/bias.spice", netlist)


if __name__ == "__main__":
    sys.exit(main())
