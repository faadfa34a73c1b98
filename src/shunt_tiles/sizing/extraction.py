"""Fits the wiring constants of parasitics.py to a sign-off extraction of the driver.

The extraction is the flat netlist that `signoff extract` writes: the ports in, out, vdd and vss,
one device per finger, and resistors and capacitors between pieces of nets named NET__piece. The
chain is traced from `in` through each stage's drains to `out`, capacitance is summed per pair of
nets, and the resistance of each group of terminals is solved from its net's resistor network.

Run as `python -m shunt_tiles.sizing.extraction build/extracted/driver.spice`; it prints the
figures of each stage and a `LAYOUT = Wiring(...)` to put into parasitics.py.
"""

import argparse
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from shunt_tiles.params import KIT_PREFIX
from shunt_tiles.sizing import parasitics
from shunt_tiles.sizing.parasitics import Wiring

PORTS = ("in", "out", "vdd", "vss")
RAIL = {"nfet_g5v0d10v5": "vss", "pfet_g5v0d10v5": "vdd"}
SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class ExtractionError(ValueError):
    pass


@dataclass
class Device:
    name: str
    terminals: tuple
    device: str
    w: float


@dataclass
class Netlist:
    ports: list
    devices: list = field(default_factory=list)
    resistors: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


@dataclass
class Stage:
    """One traced stage: its nets, sizes and terminal nodes."""

    gate_net: str
    output_net: str
    nf: int
    wn: float
    wp: float
    nodes: dict


def net(node):
    return node.split("__", 1)[0]


def value(text, where):
    match = VALUE.match(text)
    if not match:
        raise ExtractionError(f"{where}: {text!r} is not a number")
    number = float(match.group(1)) * SUFFIXES[(match.group(2) or "").lower()]
    if not math.isfinite(number):
        raise ExtractionError(f"{where}: {text!r} is not finite")
    return number


def logical_lines(text):
    """Lines with their numbers, continuation lines joined to the line before."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def parse_device(words, where):
    if len(words) < 7:
        raise ExtractionError(f"{where}: a device needs four terminals, a model and w")
    model = words[5]
    device = model[len(KIT_PREFIX):] if model.startswith(KIT_PREFIX) else model
    if device not in RAIL:
        raise ExtractionError(f"{where}: {model} is not a thick-oxide device of the driver")
    parameters = {}
    for item in words[6:]:
        key, sign, text = item.partition("=")
        if not sign:
            raise ExtractionError(f"{where}: {item!r} is not a key=value parameter")
        parameters[key.lower()] = value(text, where)
    if "w" not in parameters:
        raise ExtractionError(f"{where}: device {words[0]} has no w")
    return Device(words[0], tuple(words[1:5]), device, parameters["w"])


def parse_element(words, where):
    # Magic marks some capacitors with a trailing $ comment
    if len(words) < 4 or (len(words) > 4 and not words[4].startswith("$")):
        raise ExtractionError(f"{where}: expected NAME NODE NODE VALUE, got {' '.join(words)!r}")
    amount = value(words[3], where)
    if amount <= 0:
        raise ExtractionError(f"{where}: {words[0]} has a value of {amount}, which is not positive")
    return words[1], words[2], amount


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path} does not exist; `signoff extract signoff/driver.toml driver` writes it")
    netlist = None
    for number, line in logical_lines(path.read_text()):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        head = words[0].lower()
        if head == ".subckt":
            if netlist is not None:
                raise ExtractionError(f"{where}: a second subcircuit; the extraction must be flat")
            netlist = Netlist(ports=words[2:])
            continue
        if head in (".ends", ".end"):
            continue
        if netlist is None:
            raise ExtractionError(f"{where}: {words[0]} comes before the .subckt line")
        if head.startswith("x"):
            netlist.devices.append(parse_device(words, where))
        elif head.startswith("r"):
            netlist.resistors.append(parse_element(words, where))
        elif head.startswith("c"):
            netlist.capacitors.append(parse_element(words, where))
        else:
            raise ExtractionError(f"{where}: unexpected line {line.strip()!r}")
    if netlist is None:
        raise ExtractionError(f"{path} holds no .subckt")
    if sorted(netlist.ports) != sorted(PORTS):
        raise ExtractionError(f"{path}: the ports are {' '.join(netlist.ports)}, not {' '.join(PORTS)}")
    if not netlist.devices:
        raise ExtractionError(f"{path} holds no device")
    return netlist


def trace(netlist):
    """Stages from `in` to `out`, each device's terminals sorted into drain, source and gate."""
    stages, used = [], 0
    gate_net = "in"
    while gate_net != "out":
        nodes = defaultdict(list)
        outputs, widths = set(), defaultdict(set)
        for item in netlist.devices:
            drain, gate, source, bulk = item.terminals
            if net(gate) != gate_net:
                continue
            rail = RAIL[item.device]
            if net(drain) == rail:
                drain, source = source, drain
            if net(source) != rail or net(bulk) != rail:
                raise ExtractionError(f"{item.name} has its source or bulk off {rail}")
            kind = item.device[0]
            nodes[f"{kind}_drain"].append(drain)
            nodes[f"{kind}_source"].append(source)
            nodes["gate"].append(gate)
            outputs.add(net(drain))
            widths[kind].add(item.w)
        if not nodes:
            raise ExtractionError(f"no device has its gate on {gate_net}, so the chain does not reach out")
        if len(outputs) != 1:
            raise ExtractionError(f"the stage on {gate_net} drives {len(outputs)} nets: {', '.join(sorted(outputs))}")
        nf = len(nodes["n_drain"])
        if nf != len(nodes["p_drain"]) or not nf:
            raise ExtractionError(f"the stage on {gate_net} has {nf} NMOS and {len(nodes['p_drain'])} PMOS fingers")
        if len(widths["n"]) != 1 or len(widths["p"]) != 1:
            raise ExtractionError(f"the stage on {gate_net} has fingers of unequal width")
        output = outputs.pop()
        stages.append(Stage(gate_net, output, nf, widths["n"].pop(), widths["p"].pop(), dict(nodes)))
        used += 2 * nf
        if output in (stage.gate_net for stage in stages):
            raise ExtractionError(f"the chain loops back to {output}")
        gate_net = output
    if used != len(netlist.devices):
        raise ExtractionError(f"{len(netlist.devices) - used} devices lie outside the chain from in to out")
    return stages


def capacitance(netlist, stages):
    """Each signal net's capacitance to the rails and each stage's input-output coupling, in fF.

    Coupling between signal nets that are not the two sides of one stage is tiny, and it counts
    as capacitance to the rails on both nets.
    """
    signals = [stage.gate_net for stage in stages] + ["out"]
    to_rails = dict.fromkeys(signals, 0.0)
    couplings = [0.0] * len(stages)
    for a, b, farad in netlist.capacitors:
        femto = farad * 1e15
        ends = {net(a), net(b)}
        if len(ends) == 1:
            continue
        inside = [name for name in ends if name in to_rails]
        if len(inside) == 2:
            index = signals.index(min(inside, key=signals.index))
            if signals[index + 1] in ends:
                couplings[index] += femto
                continue
        for name in inside:
            to_rails[name] += femto
    return to_rails, couplings


class Network:
    """The resistor network of every net, for the mean voltage drop between groups of nodes."""

    def __init__(self, netlist):
        self.edges = defaultdict(list)
        for a, b, ohm in netlist.resistors:
            if net(a) != net(b):
                raise ExtractionError(f"a resistor of {ohm} ohm joins {a} and {b}, which lie on different nets")
            self.edges[net(a)].append((a, b, ohm))

    def drop(self, name, sources, sinks):
        """Mean voltage of the sources over that of the sinks, per ampere.

        One ampere enters spread evenly over the sources and leaves spread evenly over the sinks,
        as it does when equal fingers switch together.
        """
        index = {}
        for a, b, _ in self.edges[name]:
            index.setdefault(a, len(index))
            index.setdefault(b, len(index))
        missing = [node for node in list(sources) + list(sinks) if node not in index]
        if missing:
            raise ExtractionError(
                f"{missing[0]} is in no resistor of net {name}; the extraction needs parasitics \"rc\"")
        conductance = np.zeros((len(index), len(index)))
        for a, b, ohm in self.edges[name]:
            i, j = index[a], index[b]
            if i == j:
                continue
            conductance[[i, j], [i, j]] += 1 / ohm
            conductance[i, j] -= 1 / ohm
            conductance[j, i] -= 1 / ohm
        current = np.zeros(len(index))
        for node in sources:
            current[index[node]] += 1 / len(sources)
        for node in sinks:
            current[index[node]] -= 1 / len(sinks)

        # the first sink is the reference
        keep = [i for i in range(len(index)) if i != index[sinks[0]]]
        voltage = np.zeros(len(index))
        try:
            voltage[keep] = np.linalg.solve(conductance[np.ix_(keep, keep)], current[keep])
        except np.linalg.LinAlgError:
            raise ExtractionError(f"net {name} falls apart into pieces that no resistor joins") from None

        def mean(nodes):
            return sum(voltage[index[node]] for node in nodes) / len(nodes)

        return mean(sources) - mean(sinks)


def resistance(netlist, stages):
    """Per stage, in ohm: source and drain resistance of each device type, and the gate resistance.

    Within a signal net the drains of the two device types and the next stage's gates form a star:
    the drops from the NMOS drains, from the PMOS drains and from both to the gates give its three
    arms. The output stage's drains and the input stage's gates are taken to their ports.
    """
    network = Network(netlist)
    figures = [{} for _ in stages]
    figures[0]["gate"] = network.drop("in", stages[0].nodes["gate"], ["in"])
    for index, stage in enumerate(stages):
        figure = figures[index]
        figure["n_source"] = network.drop("vss", stage.nodes["n_source"], ["vss"])
        figure["p_source"] = network.drop("vdd", stage.nodes["p_source"], ["vdd"])
        if stage.output_net == "out":
            figure["n_drain"] = network.drop("out", stage.nodes["n_drain"], ["out"])
            figure["p_drain"] = network.drop("out", stage.nodes["p_drain"], ["out"])
            continue
        gates = stages[index + 1].nodes["gate"]
        n_arm = network.drop(stage.output_net, stage.nodes["n_drain"], gates)
        p_arm = network.drop(stage.output_net, stage.nodes["p_drain"], gates)
        both = network.drop(stage.output_net, stage.nodes["n_drain"] + stage.nodes["p_drain"], gates)
        # n_arm = Rn + Rg, p_arm = Rp + Rg, both = (Rn + Rp) / 4 + Rg
        figure["n_drain"] = (3 * (n_arm - both) + (p_arm - both)) / 2
        figure["p_drain"] = (3 * (p_arm - both) + (n_arm - both)) / 2
        figures[index + 1]["gate"] = p_arm - figure["p_drain"]
    return figures


def fit(netlist):
    """The wiring constants, and the figures of each stage that they were fitted to."""
    stages = trace(netlist)
    if len(stages) < 2:
        raise ExtractionError("one stage gives two nets, too few to fit three capacitance constants")
    to_rails, couplings = capacitance(netlist, stages)
    resistances = resistance(netlist, stages)
    nfs = np.array([stage.nf for stage in stages], dtype=float)

    # columns: fingers of the stage the net feeds, of the stage that drives it, and the link
    rows = np.array([[load, driver, 1.0] for load, driver in zip(list(nfs) + [0], [0] + list(nfs))])
    (gate_ff, output_ff, link_ff), *_ = np.linalg.lstsq(rows, np.array(list(to_rails.values())), rcond=None)
    for name, amount in (("gate_ff", gate_ff), ("output_ff", output_ff), ("link_ff", link_ff)):
        if amount < 0:
            raise ExtractionError(f"the capacitance fit gives a negative {name} of {amount:.3f} fF")
    (coupling_link_ff, coupling_ff), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(nfs), nfs]), couplings, rcond=None)
    if min(coupling_link_ff + coupling_ff * nf for nf in nfs) < 0:
        raise ExtractionError("the coupling fit leaves a stage a negative coupling")

    # A stage's drive goes with nf, so each error counts times nf in the least squares.
    wiring_ohm = {}
    for kind, device in (("n", "nfet_g5v0d10v5"), ("p", "pfet_g5v0d10v5")):
        for role, drain in (("source", False), ("drain", True)):
            contacts = []
            for stage, figure in zip(stages, resistances):
                w = stage.wn if kind == "n" else stage.wp
                contacts.append(parasitics.contact_ohm(device, w, stage.nf, drain))
                figure[f"{kind}_{role}_contact"] = contacts[-1]
            excess = np.array([figure[f"{kind}_{role}"] for figure in resistances]) - contacts
            wire = float(np.dot(excess, nfs ** 2) / np.dot(nfs, nfs))
            for index, contact in enumerate(contacts, start=1):
                if contact + wire <= 0:
                    raise ExtractionError(f"the fit leaves stage {index} a {kind}-type {role} resistance under zero")
            wiring_ohm[f"{role}_{kind}_ohm"] = wire
    per_finger = np.array([figure["gate"] for figure in resistances]) * nfs
    (gate_finger_ohm, gate_ohm), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(nfs), nfs]), per_finger, rcond=None)
    if min(gate_finger_ohm / nf + gate_ohm for nf in nfs) <= 0:
        raise ExtractionError("the fit leaves a stage a gate resistance under zero")

    wiring = Wiring(
        gate_ff=round(float(gate_ff), 3),
        output_ff=round(float(output_ff), 3),
        link_ff=round(float(link_ff), 3),
        coupling_ff=round(float(coupling_ff), 3),
        coupling_link_ff=round(float(coupling_link_ff), 3),
        **{key: round(amount, 1) for key, amount in wiring_ohm.items()},
        gate_finger_ohm=round(float(gate_finger_ohm), 1),
        gate_ohm=round(float(gate_ohm), 1),
    )
    for stage, figure, coupling in zip(stages, resistances, couplings):
        figure["coupling_ff"] = coupling
    return wiring, stages, to_rails, resistances


def report(path, wiring, stages, to_rails, resistances):
    lines = [f"{path}: {len(stages)} stages of nf {' '.join(str(stage.nf) for stage in stages)}", ""]
    lines.append("net   to rails fF  model fF")
    nfs = [stage.nf for stage in stages]
    for name, load, driver in zip(to_rails, nfs + [0], [0] + nfs):
        model = parasitics.net_ff(driver, load, wiring)
        lines.append(f"{name:<5} {to_rails[name]:11.2f} {model:9.2f}")
    lines += ["", "stage  nf  coupling fF  source n/p ohm (contacts)      drain n/p ohm (contacts)      gate ohm"]
    for index, (stage, figure) in enumerate(zip(stages, resistances), start=1):
        lines.append(
            f"{index:5} {stage.nf:3} {figure['coupling_ff']:11.2f}  "
            f"{figure['n_source']:6.2f} {figure['p_source']:6.2f} ({figure['n_source_contact']:5.2f} "
            f"{figure['p_source_contact']:5.2f})   {figure['n_drain']:6.2f} {figure['p_drain']:6.2f} "
            f"({figure['n_drain_contact']:5.2f} {figure['p_drain_contact']:5.2f})   {figure['gate']:6.2f}")
    lines += ["", "LAYOUT = Wiring("]
    lines += [f"    {key}={amount}," for key, amount in wiring.as_dict().items()]
    lines.append(")")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shunt_tiles.sizing.extraction",
                                     description="fit the wiring constants to an extraction of the driver")
    parser.add_argument("netlist", type=Path, nargs="?", default=Path("build/extracted/driver.spice"))
    args = parser.parse_args(argv)
    try:
        netlist = read(args.netlist)
        print(report(args.netlist, *fit(netlist)))
    except ExtractionError as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
