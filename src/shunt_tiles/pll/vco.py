"""Schematic netlist of the VCO, as plain SPICE."""

import sys
from dataclasses import dataclass

from shunt_tiles.schematic import NFET, PFET, Device, Group, checked, subckt, write
from shunt_tiles.driver.sizing.geometry import fingers, snap
from shunt_tiles.params import FINGER_MAX_UM

CELL = "vco"
PORTS = ("vdd", "vss", "vctrl", "iref", "clk")
CAP = "cap_mim_m3_1"
L = 0.5

# ring inverter, w in um
RING_N = 4.0
RING_P = 8.0

# rail devices: the diodes that set vp and vn, and the header and footer fingers of the same width
DIODE_P = 4.0
DIODE_N = 2.0
RAIL_FINGERS = 12

# V-to-I device, and the floor that iref sets (one sixth of it, 8.3 uA)
VTOI_W = 2.0
VTOI_L = 4.0
REF_W = 2.0
REF_L = 1.0
REF_FINGERS = 6

# slicer and output buffer, NMOS widths in um, PMOS 2.5 times wider
SLICER_N = 1.5
TAPER = 2.7
P_OVER_N = 2.5

# coupling capacitor (side in um) and the feedback transmission gate
COUPLING_UM = 5.0
FEEDBACK_L = 2.0
FEEDBACK_N = 0.42
FEEDBACK_P = 1.3


@dataclass(frozen=True)
class Capacitor:
    name: str
    top: str
    bottom: str
    w: float
    l: float

    def check(self):
        if self.w <= 0 or self.l <= 0:
            raise ValueError(f"capacitor {self.name}: w and l must be positive")

    def line(self):
        return f"X{self.name} {self.top} {self.bottom} sky130_fd_pr__{CAP} w={self.w:g} l={self.l:g}"


def nmos(name, drain, gate, source, w, l=L, nf=1):
    return Device(name, drain, gate, source, "vss", NFET, w, l, nf)


def pmos(name, drain, gate, source, w, l=L, nf=1):
    return Device(name, drain, gate, source, "vdd", PFET, w, l, nf)


def fingered(total_um):
    count = fingers(total_um, FINGER_MAX_UM)
    return snap(total_um / count), count


def inverter(tag, a, y, wn, wp, top="vdd", bottom="vss"):
    wp, nfp = fingered(wp)
    wn, nfn = fingered(wn)
    return (pmos(f"{tag}_p", y, a, top, wp, nf=nfp), nmos(f"{tag}_n", y, a, bottom, wn, nf=nfn))


def groups():
    listed = []

    # V-to-I and the rail biases
    listed.append(Group("vtoi", "mos", (nmos("vtoi", "vp", "vctrl", "vss", VTOI_W, l=VTOI_L),)))
    # The floor takes a sixth of iref, which the mirror tile can not draw, because it
    # only multiplies.
    listed.append(Group("floor", "mos", (
        nmos("ref_diode", "iref", "iref", "vss", REF_W, l=REF_L, nf=REF_FINGERS),
        nmos("floor", "vp", "iref", "vss", REF_W, l=REF_L),
    )))
    listed.append(Group("rail_p", "mirror", (
        pmos("p_diode", "vp", "vp", "vdd", DIODE_P),
        pmos("header", "vr", "vp", "vdd", DIODE_P, nf=RAIL_FINGERS),
    )))
    listed.append(Group("p_to_n", "mos", (pmos("p_to_n", "vn", "vp", "vdd", DIODE_P),)))
    listed.append(Group("rail_n", "mirror", (
        nmos("n_diode", "vn", "vn", "vss", DIODE_N),
        nmos("footer", "vb", "vn", "vss", DIODE_N, nf=RAIL_FINGERS),
    )))

    # Ring on the starved rails, and a replica stage that isolates it from the coupling capacitor.
    # These are mos tiles, because the inverter tile ties each body to its source rail.
    ring = []
    for tag, a, y in (("ring1", "r3", "r1"), ("ring2", "r1", "r2"), ("ring3", "r2", "r3"), ("replica", "r3", "r4")):
        ring += inverter(tag, a, y, RING_N, RING_P, top="vr", bottom="vb")
    listed.append(Group("ring", "mos", tuple(ring)))

    # The slicer is AC coupled, and a transmission gate from clk holds the mean of x at the mean
    # of clk, which pulls the duty cycle towards 50 %. The gate's PMOS is wider than its NMOS to
    # balance their currents; at equal widths the duty cycle came out near 59 %.
    listed.append(Group("coupling", "cap", (Capacitor("coupling", "r4", "x", COUPLING_UM, COUPLING_UM),)))
    listed.append(Group("feedback", "mos", (
        nmos("feedback_n", "x", "vdd", "clk", FEEDBACK_N, l=FEEDBACK_L),
        pmos("feedback_p", "x", "vss", "clk", FEEDBACK_P, l=FEEDBACK_L),
    )))

    # slicer and buffer
    buffer = []
    for tag, a, y, scale in (("slicer", "x", "y", 1.0), ("buffer1", "y", "z", TAPER), ("buffer2", "z", "clk", TAPER**2)):
        wn = SLICER_N * scale
        buffer += inverter(tag, a, y, wn, wn * P_OVER_N)
    listed.append(Group("buffer", "inverter", tuple(buffer)))
    return listed


def devices():
    return checked(groups())


def netlist():
    devices()
    return subckt(CELL, "three-stage ring on starved rails with an AC-coupled slicer, thick-oxide devices only", PORTS,
                  groups())


def main(argv=None):
    return write(argv, "python -m shunt_tiles.pll.vco", "Write the VCO's schematic netlist.", "build/spice/vco.spice",
                 netlist)


if __name__ == "__main__":
    sys.exit(main())
