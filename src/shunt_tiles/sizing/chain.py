"""Inverter chains as stage sizes, and their pre-layout netlists."""

from dataclasses import dataclass

from shunt_tiles.params import FINGER_MAX_UM, KIT_PREFIX, W_MIN_UM, check_mos
from shunt_tiles.sizing import geometry

L_UM = 0.5
STAGES = 4
WIRE_FF = 20.0
LOAD_FF = 300.0


@dataclass(frozen=True)
class Stage:
    nf: int
    wn_um: float
    wp_um: float

    @property
    def wn_total(self):
        return self.nf * self.wn_um

    @property
    def wp_total(self):
        return self.nf * self.wp_um

    def check(self):
        check_mos("nfet_g5v0d10v5", self.wn_um, L_UM, self.nf)
        check_mos("pfet_g5v0d10v5", self.wp_um, L_UM, self.nf)

    def as_dict(self):
        return {"nf": self.nf, "wn_um": self.wn_um, "wp_um": self.wp_um}


@dataclass(frozen=True)
class Shape:
    """Search coordinates of a chain: last-stage NMOS width, efforts and gamma."""

    wn_last_um: float
    effort_last: float
    effort_early: float
    gamma: float

    def as_dict(self):
        return {
            "wn_last_um": round(self.wn_last_um, 3),
            "effort_last": round(self.effort_last, 4),
            "effort_early": round(self.effort_early, 4),
            "gamma": round(self.gamma, 4),
        }


def stage(wn_total, wp_total, finger_max=FINGER_MAX_UM):
    nf = geometry.fingers(max(wn_total, wp_total), finger_max)
    wn = max(W_MIN_UM, geometry.snap(wn_total / nf))
    wp = max(W_MIN_UM, geometry.snap(wp_total / nf))
    return Stage(nf, wn, wp)


def stages(shape, finger_max=FINGER_MAX_UM):
    """Four stages, input first, from the shape.

    Every stage keeps the same gamma, the last interface has its own effort and the two
    earlier interfaces share the early effort.
    """
    wn = [shape.wn_last_um]
    wn.insert(0, wn[0] / shape.effort_last)
    for _ in range(STAGES - 2):
        wn.insert(0, wn[0] / shape.effort_early)
    chain = [stage(w, shape.gamma * w, finger_max) for w in wn]
    for item in chain:
        item.check()
    return chain


def input_capacitance_ff(first, calibration):
    return first.wn_total * calibration["cg_n_ff_um"] + first.wp_total * calibration["cg_p_ff_um"]


def device_line(name, drain, gate, source, bulk, device, w, nf):
    junction = geometry.junctions(w, nf)
    # The kit models use permod = 1, which takes the gate edge off pd and ps itself, so
    # we add it back to the drawn perimeter that excludes it.
    pd = junction["pd"] + w
    ps = junction["ps"] + w
    return (
        f"X{name} {drain} {gate} {source} {bulk} {KIT_PREFIX}{device} w={w:.3f} l={L_UM} m={nf} "
        f"ad={junction['ad']:.4f} as={junction['as']:.4f} pd={pd:.4f} ps={ps:.4f}"
    )


def chain_lines(tag, chain, node_in, node_out, vdd, vss="0"):
    """Instance lines of one chain; inner nodes are named <tag>_n1 and so on."""
    nodes = [node_in] + [f"{tag}_n{index}" for index in range(1, len(chain))] + [node_out]
    lines = []
    for index, item in enumerate(chain, start=1):
        gate, drain = nodes[index - 1], nodes[index]
        lines.append(device_line(f"{tag}_mn{index}", drain, gate, vss, vss, "nfet_g5v0d10v5", item.wn_um, item.nf))
        lines.append(device_line(f"{tag}_mp{index}", drain, gate, vdd, vdd, "pfet_g5v0d10v5", item.wp_um, item.nf))
    lines.append(f"C{tag}_wire {node_out} {vss} {WIRE_FF}f")
    lines.append(f"C{tag}_load {node_out} {vss} {LOAD_FF}f")
    return lines, nodes[1:-1]
