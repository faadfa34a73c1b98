"""Inverter chains as stage sizes, and their pre-layout netlists with the layout's parasitics."""

from dataclasses import dataclass

from shunt_tiles.params import FINGER_MAX_UM, KIT_PREFIX, W_MIN_UM, check_mos
from shunt_tiles.sizing import geometry, parasitics

L_UM = 0.5
STAGES = 4
# the output wire's budget, which the formula adds to the load; the chain netlist takes the layout's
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
    """Search coordinates of a chain: last-stage NMOS width, efforts, gamma and stage count."""

    wn_last_um: float
    effort_last: float
    effort_early: float
    gamma: float
    stage_count: int = STAGES

    def __post_init__(self):
        if self.stage_count < 2 or self.stage_count % 2:
            raise ValueError(f"a chain of {self.stage_count} stages; the output follows the input only with an even count")

    def as_dict(self):
        return {
            "stage_count": self.stage_count,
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
    """The shape's stages, input first.

    Every stage keeps the same gamma, the last interface has its own effort and every
    earlier interface takes the early effort.
    """
    wn = [shape.wn_last_um]
    wn.insert(0, wn[0] / shape.effort_last)
    for _ in range(shape.stage_count - 2):
        wn.insert(0, wn[0] / shape.effort_early)
    chain = [stage(w, shape.gamma * w, finger_max) for w in wn]
    for item in chain:
        item.check()
    return chain


def input_capacitance_ff(first, calibration, wiring=parasitics.LAYOUT):
    """Gate and wiring capacitance at the input; the input-output coupling counts twice, as it swings both ends."""
    gates = first.wn_total * calibration["cg_n_ff_um"] + first.wp_total * calibration["cg_p_ff_um"]
    return gates + parasitics.net_ff(0, first.nf, wiring) + 2 * parasitics.coupling_ff(first.nf, wiring)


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


def resistor(name, a, b, ohm):
    if not ohm > 0:
        raise ValueError(f"resistor {name} of {ohm} ohm; the wiring constants leave no positive resistance")
    return f"R{name} {a} {b} {ohm:.4g}"


def capacitor(name, a, b, femto):
    return f"C{name} {a} {b} {femto:.4g}f"


def device_lines(name, drain, gate, source, bulk, device, w, nf, wiring):
    """A device behind its drain and source resistors."""
    return [
        device_line(name, f"{name}_d", gate, f"{name}_s", bulk, device, w, nf),
        resistor(f"{name}_d", drain, f"{name}_d", parasitics.drain_ohm(device, w, nf, wiring)),
        resistor(f"{name}_s", f"{name}_s", source, parasitics.source_ohm(device, w, nf, wiring)),
    ]


def chain_lines(tag, chain, node_in, node_out, vdd, vss="0", wiring=parasitics.LAYOUT, load_ff=LOAD_FF):
    """Instance lines of one chain with the layout's parasitics; inner nets are named <tag>_n1 and so on.

    Each net has its wiring to the rails and each stage its gate resistor and its coupling from
    input to output. The wiring goes to vss alone, which the benches' ideal supplies make the same.
    """
    nets = [node_in] + [f"{tag}_n{index}" for index in range(1, len(chain))] + [node_out]
    nfs = [item.nf for item in chain]
    lines = []
    for index, item in enumerate(chain, start=1):
        net_in, net_out, gate = nets[index - 1], nets[index], f"{tag}_g{index}"
        lines.append(resistor(f"{tag}_g{index}", net_in, gate, parasitics.gate_ohm(item.nf, wiring)))
        lines += device_lines(f"{tag}_mn{index}", net_out, gate, vss, vss, "nfet_g5v0d10v5", item.wn_um, item.nf, wiring)
        lines += device_lines(f"{tag}_mp{index}", net_out, gate, vdd, vdd, "pfet_g5v0d10v5", item.wp_um, item.nf, wiring)
        lines.append(capacitor(f"{tag}_k{index}", net_in, net_out, parasitics.coupling_ff(item.nf, wiring)))

    # wiring of each net to the rails
    for index, net in enumerate(nets):
        driver = nfs[index - 1] if index > 0 else 0
        load = nfs[index] if index < len(nfs) else 0
        lines.append(capacitor(f"{tag}_w{index}", net, vss, parasitics.net_ff(driver, load, wiring)))

    if load_ff:
        lines.append(capacitor(f"{tag}_load", node_out, vss, load_ff))
    return lines, nets[1:-1]
