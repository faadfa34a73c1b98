"""Inverter chains as stage sizes, and their pre-layout netlists with the layout's parasitics."""

import math
from dataclasses import dataclass

from shunt_tiles.params import FINGER_MAX_UM, KIT_PREFIX, W_MIN_UM, check_mos
from shunt_tiles.driver.sizing import geometry, parasitics

L_UM = 0.5
STAGES = 4
# the output wire's budget, which the formula adds to the load; the chain netlist takes the layout's
WIRE_FF = 20.0
LOAD_FF = 300.0


# The kit's PMOS model at L = 0.5 um sends a large impact-ionisation current into the n-well
# for fingers of about 2 to 2.9 um and 3.1 to 4.4 um wide. PMOS fingers are therefore kept at
# 1.6 um or narrower, or 4.5 um or wider; the search still simulates the well current.
PMOS_NARROW_MAX_UM = 1.6
PMOS_FINGER_MIN_UM = 4.5


@dataclass(frozen=True)
class Stage:
    nf_n: int
    wn_um: float
    nf_p: int
    wp_um: float

    @property
    def wn_total(self):
        return self.nf_n * self.wn_um

    @property
    def wp_total(self):
        return self.nf_p * self.wp_um

    def check(self, finger_max=FINGER_MAX_UM):
        check_mos("nfet_g5v0d10v5", self.wn_um, L_UM, self.nf_n, finger_max)
        check_mos("pfet_g5v0d10v5", self.wp_um, L_UM, self.nf_p, finger_max)

    def as_dict(self):
        return {"nf_n": self.nf_n, "wn_um": self.wn_um, "nf_p": self.nf_p, "wp_um": self.wp_um}


def from_dict(record):
    return Stage(record["nf_n"], record["wn_um"], record["nf_p"], record["wp_um"])


@dataclass(frozen=True)
class Shape:
    """Search coordinates of a chain: the last NMOS width, the effort of each interface and the gamma of each stage.

    An interface's effort is the ratio of the total gate width (Wn + Wp) of the stage after it
    to that of the stage before it.
    """

    wn_last_um: float
    efforts: tuple
    gammas: tuple

    def __post_init__(self):
        count = len(self.gammas)
        if count < 2:
            raise ValueError(f"a chain of {count} stages; a driver has at least two")
        if len(self.efforts) != count - 1:
            raise ValueError(f"{len(self.efforts)} efforts for {count} stages; a chain has one per interface")
        for name, values in (("efforts", self.efforts), ("gammas", self.gammas), ("wn_last_um", (self.wn_last_um,))):
            if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0 for value in values):
                raise ValueError(f"{name} {values} must be positive numbers")

    @property
    def stage_count(self):
        return len(self.gammas)

    def as_dict(self):
        return {
            "stage_count": self.stage_count,
            "wn_last_um": round(self.wn_last_um, 3),
            "efforts": [round(value, 4) for value in self.efforts],
            "gammas": [round(value, 4) for value in self.gammas],
        }


def shape_from_dict(record):
    return Shape(record["wn_last_um"], tuple(record["efforts"]), tuple(record["gammas"]))


def nmos_fingers(total_um, finger_max=FINGER_MAX_UM):
    nf = geometry.fingers(total_um, finger_max)
    return nf, max(W_MIN_UM, geometry.snap(total_um / nf))


def pmos_fingers(total_um, finger_max=FINGER_MAX_UM):
    """Finger count and width for a PMOS, each finger at most PMOS_NARROW_MAX_UM or at least PMOS_FINGER_MIN_UM wide.

    A PMOS under the wide range is split into narrow fingers, so that a small stage keeps the
    gamma asked of it, and a large one takes wide fingers up to finger_max; between two counts
    that both miss the wide range, the total moves to the nearer end of it.
    """
    if total_um <= PMOS_NARROW_MAX_UM:
        return 1, max(W_MIN_UM, geometry.snap(total_um))
    if total_um < PMOS_FINGER_MIN_UM:
        nf = math.ceil(total_um / PMOS_NARROW_MAX_UM - 1e-9)
        return nf, geometry.snap(total_um / nf)
    if total_um <= finger_max:
        return 1, geometry.snap(total_um)
    nf = math.ceil(total_um / finger_max - 1e-9)
    if total_um / nf >= PMOS_FINGER_MIN_UM:
        return nf, geometry.snap(total_um / nf)
    if nf * PMOS_FINGER_MIN_UM - total_um < total_um - (nf - 1) * finger_max:
        return nf, geometry.snap(PMOS_FINGER_MIN_UM)
    return nf - 1, finger_max


def stage(wn_total, wp_total, finger_max=FINGER_MAX_UM):
    nf_n, wn = nmos_fingers(wn_total, finger_max)
    nf_p, wp = pmos_fingers(wp_total, finger_max)
    return Stage(nf_n, wn, nf_p, wp)


def stages(shape, finger_max=FINGER_MAX_UM):
    """The shape's stages, input first, sized back from the last stage's total gate width."""
    gates = [shape.wn_last_um * (1 + shape.gammas[-1])]
    for effort in reversed(shape.efforts):
        gates.insert(0, gates[0] / effort)
    chain = [stage(gate / (1 + gamma), gate * gamma / (1 + gamma), finger_max) for gate, gamma in zip(gates, shape.gammas)]
    for item in chain:
        item.check(finger_max)
    return chain


def counts(item):
    return item.nf_n, item.nf_p


def input_capacitance_ff(first, calibration, wiring=parasitics.LAYOUT):
    """Gate and wiring capacitance at the input; the input-output coupling counts twice, as it swings both ends."""
    gates = first.wn_total * calibration["cg_n_ff_um"] + first.wp_total * calibration["cg_p_ff_um"]
    return gates + parasitics.net_ff((0, 0), counts(first), wiring) + 2 * parasitics.coupling_ff(*counts(first), wiring)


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


def chain_lines(tag, chain, node_in, node_out, vdd, vss="0", wiring=parasitics.LAYOUT, load_ff=LOAD_FF,
                extra_ff=None, probes=False, ammeters=False):
    """Instance lines of one chain with the layout's parasitics; inner nets are named <tag>_n1 and so on.

    Each net has its wiring to the rails, each device its gate resistor, and each stage its
    coupling from input to output. The wiring goes to vss alone, which the benches' ideal
    supplies make the same. extra_ff adds a capacitance to each inner net, in order. With
    probes, each stage's PMOS takes its source current through v<tag>_s<k> and its n-well
    current through v<tag>_b<k>, both from vdd. With ammeters, the stages are fed as with
    probes, and every gate resistor, drain resistor and capacitor R<name> or C<name> takes the
    current of its first node through a 0 V source v<name>_a.
    """
    nets = [node_in] + [f"{tag}_n{index}" for index in range(1, len(chain))] + [node_out]
    lines = []

    def metered(line):
        if not ammeters:
            return [line]
        element, first, rest = line.split(" ", 2)
        return [f"v{element[1:]}_a {first} {element[1:]}_a 0", f"{element} {element[1:]}_a {rest}"]

    for index, item in enumerate(chain, start=1):
        net_in, net_out = nets[index - 1], nets[index]
        supply, well = vdd, vdd
        if probes or ammeters:
            supply, well = f"{tag}_vs{index}", f"{tag}_vb{index}"
            lines += [f"v{tag}_s{index} {vdd} {supply} 0", f"v{tag}_b{index} {vdd} {well} 0"]
        for kind, device, nf, w, rail, bulk in (("n", "nfet_g5v0d10v5", item.nf_n, item.wn_um, vss, vss),
                                                  ("p", "pfet_g5v0d10v5", item.nf_p, item.wp_um, supply, well)):
            gate = f"{tag}_g{index}{kind}"
            lines += metered(resistor(f"{tag}_g{index}{kind}", net_in, gate, parasitics.gate_ohm(nf, wiring)))
            instance, drain, source = device_lines(f"{tag}_m{kind}{index}", net_out, gate, rail, bulk, device, w, nf, wiring)
            lines += [instance, *metered(drain), source]
        lines += metered(capacitor(f"{tag}_k{index}", net_in, net_out, parasitics.coupling_ff(*counts(item), wiring)))

    # wiring of each net to the rails
    for index, net in enumerate(nets):
        driver = counts(chain[index - 1]) if index > 0 else (0, 0)
        load = counts(chain[index]) if index < len(chain) else (0, 0)
        lines += metered(capacitor(f"{tag}_w{index}", net, vss, parasitics.net_ff(driver, load, wiring)))
    for index, extra in enumerate(extra_ff or [], start=1):
        lines += metered(capacitor(f"{tag}_x{index}", nets[index], vss, extra))

    if load_ff:
        lines += metered(capacitor(f"{tag}_load", node_out, vss, load_ff))
    return lines, nets[1:-1]


def inner_ff(chain, calibration, wiring=parasitics.LAYOUT):
    """The capacitance of each inner net: its wiring, the drains that drive it and the gates that it drives."""
    totals = []
    for driver, load in zip(chain, chain[1:]):
        drains = driver.wn_total * calibration["cd_n_ff_um"] + driver.wp_total * calibration["cd_p_ff_um"]
        gates = load.wn_total * calibration["cg_n_ff_um"] + load.wp_total * calibration["cg_p_ff_um"]
        totals.append(parasitics.net_ff(counts(driver), counts(load), wiring) + drains + gates)
    return totals
