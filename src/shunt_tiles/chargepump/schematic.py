"""Schematic netlist of the charge pump, as plain SPICE."""

import sys

from shunt_tiles.schematic import NFET, PFET, Device, Group, checked, subckt, write

CELL = "chargepump"
PORTS = ("vdd", "vss", "iref", "up", "dn", "out")
TILES = ("mirror", "pair", "mos", "inverter")


# unit fingers of the NMOS and PMOS mirrors, w and l in um
MIRROR_N = (5.0, 8.0)
MIRROR_P = (5.0, 4.0)
SWITCH_L = 0.5


def nmos(name, drain, gate, source, nf, w=MIRROR_N[0], l=MIRROR_N[1]):
    return Device(name, drain, gate, source, "vss", NFET, w, l, nf)


def pmos(name, drain, gate, source, nf, w=MIRROR_P[0], l=MIRROR_P[1], bulk="vdd"):
    return Device(name, drain, gate, source, bulk, PFET, w, l, nf)


def ota(tag, plus, minus, output, bias):
    """Folded-cascode transconductor whose output current rises with plus - minus.

    An NMOS and a PMOS pair in parallel cover the input range from rail to rail; their
    drain currents fold into the same cascodes and add at the output. The PMOS pair sits
    in a well of its own, tied to its sources, so that no body effect narrows the overlap
    of the two pairs at 2.97 V. The tails are outputs of the bias mirrors.
    """
    net = lambda name: f"{tag}_{name}"
    return [
        Group(f"{tag}_pair_n", "pair", (
            nmos(f"{tag}_in_p", net("a1"), plus, net("tn"), 8, w=5.0, l=2.0),
            nmos(f"{tag}_in_m", net("a2"), minus, net("tn"), 8, w=5.0, l=2.0),
        )),
        Group(f"{tag}_pair_p", "pair", (
            pmos(f"{tag}_ip_p", net("b1"), plus, net("tp"), 8, w=5.0, l=2.0, bulk=net("tp")),
            pmos(f"{tag}_ip_m", net("b2"), minus, net("tp"), 8, w=5.0, l=2.0, bulk=net("tp")),
        )),
        Group(f"{tag}_top", "pair", (
            pmos(f"{tag}_top_1", net("a1"), bias["vbp"], "vdd", 4, w=2.5, l=16.0),
            pmos(f"{tag}_top_2", net("a2"), bias["vbp"], "vdd", 4, w=2.5, l=16.0),
        )),
        Group(f"{tag}_cascode_p", "mos", (
            pmos(f"{tag}_cp_1", net("o1"), bias["vcp"], net("a1"), 2, w=5.0, l=4.0),
            pmos(f"{tag}_cp_2", output, bias["vcp"], net("a2"), 2, w=5.0, l=4.0),
        )),
        Group(f"{tag}_cascode_n", "mos", (
            nmos(f"{tag}_cn_1", net("o1"), bias["vcn"], net("b1"), 1, w=1.25, l=1.0),
            nmos(f"{tag}_cn_2", output, bias["vcn"], net("b2"), 1, w=1.25, l=1.0),
        )),
        Group(f"{tag}_bottom", "pair", (
            nmos(f"{tag}_bot_1", net("b1"), net("o1"), "vss", 4, w=1.25, l=20.0),
            nmos(f"{tag}_bot_2", net("b2"), net("o1"), "vss", 4, w=1.25, l=20.0),
        )),
    ]


def miller(tag, a, b, nf, w=5.0, l=5.0):
    """Two PMOS gate capacitors in opposite senses between a and b, so one is always inverted or accumulated."""
    return Group(f"{tag}_cap", "mos", (
        pmos(f"{tag}_cap_a", a, b, a, nf, w=w, l=l, bulk=a),
        pmos(f"{tag}_cap_b", b, a, b, nf, w=w, l=l, bulk=b),
    ))


def groups():
    bias = {"vbp": "vbp_bias", "vcn": "vcn", "vcp": "vcp"}
    switch = dict(w=5.0, l=SWITCH_L)
    listed = [
        # NMOS mirror from the reference, 50/12 uA for each finger; the idle buffer's sink is its output
        Group("mirror_n", "mirror", (
            nmos("ref", "iref", "iref", "vss", 12),
            nmos("hold_sink", "idle", "iref", "vss", 24),
        )),
        Group("bias_n", "mos", (
            nmos("bias_p", "vbp_bias", "iref", "vss", 6),
            nmos("bias_cp", "vcp", "iref", "vss", 4),
            nmos("amp_tail_n", "amp_tn", "iref", "vss", 1, w=1.5),
            nmos("buf_tail_n", "buf_tn", "iref", "vss", 1, w=1.5),
        )),

        # PMOS mirror for the amplifiers' bias, 5 uA for each finger
        Group("bias_p", "mos", (
            pmos("bias_p_diode", "vbp_bias", "vbp_bias", "vdd", 5),
            pmos("bias_cn", "vcn", "vbp_bias", "vdd", 3),
            pmos("amp_tail_p", "amp_tp", "vbp_bias", "vdd", 1, w=1.25),
            pmos("buf_tail_p", "buf_tp", "vbp_bias", "vdd", 1, w=1.25),
        )),
        Group("cascode_bias", "mos", (
            nmos("vcn_diode", "vcn", "vcn", "vss", 1, w=5.0, l=10.0),
            pmos("vcp_diode", "vcp", "vcp", "vdd", 1, w=5.0, l=5.0),
        )),

        # DOWN and UP sources, each with its replica
        Group("dn_pair", "pair", (
            nmos("dn", "nd", "iref", "vss", 12),
            nmos("dn_rep", "ndr", "iref", "vss", 12),
        )),
        Group("up_pair", "pair", (
            pmos("up", "nu", "vtrim", "vdd", 32, l=8.0),
            pmos("up_rep", "nur", "vtrim", "vdd", 32, l=8.0),
        )),

        # switches; the replica's are always on
        Group("switch_up", "mos", (
            pmos("sw_up_out", "out", "upb", "nu", 4, **switch),
            pmos("sw_up_idle", "idle", "up", "nu", 4, **switch),
            pmos("sw_up_rep", "x", "vss", "nur", 4, **switch),
        )),
        Group("switch_dn", "mos", (
            nmos("sw_dn_out", "out", "dn", "nd", 1, **switch),
            nmos("sw_dn_idle", "idle", "dnb", "nd", 1, **switch),
            nmos("sw_dn_rep", "x", "vdd", "ndr", 1, **switch),
        )),
        Group("inverters", "inverter", (
            nmos("inv_up_n", "upb", "up", "vss", 1, w=1.0, l=SWITCH_L),
            pmos("inv_up_p", "upb", "up", "vdd", 1, w=1.5, l=SWITCH_L),
            nmos("inv_dn_n", "dnb", "dn", "vss", 1, w=1.0, l=SWITCH_L),
            pmos("inv_dn_p", "dnb", "dn", "vdd", 1, w=1.5, l=SWITCH_L),
        )),
    ]

    # replica amplifier: x against out, onto the UP gates
    listed += ota("amp", "x", "out", "vtrim", bias)
    listed.append(miller("amp", "vtrim", "x", 48))

    # idle buffer: idle against out, onto the hold source
    listed += ota("buf", "idle", "out", "hold_gate", bias)
    listed.append(Group("hold", "mos", (pmos("hold_source", "idle", "hold_gate", "vdd", 8, w=5.0, l=1.0),)))
    listed.append(miller("buf", "hold_gate", "idle", 20))
    return listed


def devices():
    return checked(groups(), TILES)


def netlist():
    devices()
    return subckt(CELL, "replica-trimmed charge pump, thick-oxide devices only", PORTS, groups())


def main(argv=None):
    return write(argv, "python -m shunt_tiles.chargepump.schematic", "Write the charge pump's schematic netlist.",
                 "build/spice/chargepump.spice", netlist)


if __name__ == "__main__":
    sys.exit(main())
