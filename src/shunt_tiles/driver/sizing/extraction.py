"""Fits the wiring constants of parasitics.py to the flat netlist that `signoff extract` writes."""

import argparse
import os
import sys
from collections import defaultdict
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from shunt_tiles import spice, wiring_styles
from shunt_tiles.params import KIT_PREFIX
from shunt_tiles.driver.sizing import parasitics
from shunt_tiles.driver.sizing.parasitics import Wiring

PORTS = ("in", "out", "vdd", "vss")
RAIL = {"nfet_g5v0d10v5": "vss", "pfet_g5v0d10v5": "vdd"}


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
    """One traced stage: its nets, the finger count and width of each device, and its terminal nodes."""

    gate_net: str
    output_net: str
    nf_n: int
    wn: float
    nf_p: int
    wp: float
    nodes: dict

    def nf(self, kind):
        return self.nf_n if kind == "n" else self.nf_p

    def w(self, kind):
        return self.wn if kind == "n" else self.wp


def net(node):
    return node.split("__", 1)[0]


def value(text, where):
    try:
        return spice.number(text)
    except ValueError as error:
        raise ExtractionError(f"{where}: {error}") from None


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
    """The flat netlist: ports in, out, vdd and vss, one device per finger, and resistors and
    capacitors between pieces of nets named NET__piece."""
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
    """Stages from `in` to `out`, each device's terminals sorted into drain, source and gate.

    The NMOS and the PMOS of a stage have finger counts of their own, and all fingers of one
    device one width.
    """
    stages, used = [], 0
    gate_net = "in"
    while gate_net != "out":
        nodes = {f"{kind}_{role}": [] for kind in "np" for role in ("drain", "source", "gate")}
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
            nodes[f"{kind}_gate"].append(gate)
            outputs.add(net(drain))
            widths[kind].add(item.w)
        if not nodes["n_gate"] and not nodes["p_gate"]:
            raise ExtractionError(f"no device has its gate on {gate_net}, so the chain does not reach out")
        for kind, name in (("n", "NMOS"), ("p", "PMOS")):
            if not nodes[f"{kind}_gate"]:
                raise ExtractionError(f"the stage on {gate_net} has no {name} finger")
        for kind, name in (("n", "NMOS"), ("p", "PMOS")):
            if len(widths[kind]) != 1:
                raise ExtractionError(f"the stage on {gate_net} has {name} fingers of unequal width")
        if len(outputs) != 1:
            raise ExtractionError(f"the stage on {gate_net} drives {len(outputs)} nets: {', '.join(sorted(outputs))}")
        output = outputs.pop()
        nf_n, nf_p = len(nodes["n_gate"]), len(nodes["p_gate"])
        stages.append(Stage(gate_net, output, nf_n, widths["n"].pop(), nf_p, widths["p"].pop(), nodes))
        used += nf_n + nf_p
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

        return float(mean(sources) - mean(sinks))


def choices(groups):
    """Each group alone and all of them together."""
    return [(index,) for index in range(len(groups))] + [tuple(range(len(groups)))]


def arms(network, name, drains, gates):
    """Arm resistances of the drain groups and the gate groups of one inner net, in ohm.

    The net is taken as the drain groups around one hub and the gate groups around another,
    with a route between the hubs. The drops from each drain group, and from all of them,
    to each gate group, and to all of them, give these five by least squares. A group's share
    of a drop goes with the square of its share of the fingers. The route carries the charge of
    the gates alone, so it counts in each gate arm.
    """
    groups = drains + gates
    rows, drops = [], []
    for sources in choices(drains):
        for sinks in choices(gates):
            row = np.zeros(len(groups) + 1)
            for picked, offset in ((sources, 0), (sinks, len(drains))):
                total = sum(len(groups[offset + index]) for index in picked)
                for index in picked:
                    row[offset + index] = (len(groups[offset + index]) / total) ** 2
            row[-1] = 1.0
            rows.append(row)
            drops.append(network.drop(name, [node for index in sources for node in drains[index]],
                                      [node for index in sinks for node in gates[index]]))
    solved, *_ = np.linalg.lstsq(np.array(rows), np.array(drops), rcond=None)
    route = solved[-1]
    return [float(arm) for arm in solved[:len(drains)]], [float(arm + route) for arm in solved[len(drains):-1]]


def resistance(netlist, stages):
    """Per stage, in ohm: source, drain and gate resistance of each device type.

    Drains and gates meet on the signal nets, whose arms come from arms(). The output stage's
    drains and the input stage's gates are taken to their ports.
    """
    network = Network(netlist)
    figures = [{} for _ in stages]
    for kind in "np":
        figures[0][f"{kind}_gate"] = network.drop("in", stages[0].nodes[f"{kind}_gate"], ["in"])
    for index, stage in enumerate(stages):
        figure = figures[index]
        figure["n_source"] = network.drop("vss", stage.nodes["n_source"], ["vss"])
        figure["p_source"] = network.drop("vdd", stage.nodes["p_source"], ["vdd"])
        if stage.output_net == "out":
            for kind in "np":
                figure[f"{kind}_drain"] = network.drop("out", stage.nodes[f"{kind}_drain"], ["out"])
            continue
        after = stages[index + 1]
        drains, gates = arms(network, stage.output_net, [stage.nodes["n_drain"], stage.nodes["p_drain"]],
                             [after.nodes["n_gate"], after.nodes["p_gate"]])
        figure["n_drain"], figure["p_drain"] = drains
        figures[index + 1]["n_gate"], figures[index + 1]["p_gate"] = gates
    return figures


def solve(rows, values, what, hint=""):
    """Least squares of each value's relative error, for a fit that its rows determine.

    We weigh each net or stage by its own figure, so that the light input net, which sets the
    driver's input capacitance, counts as much as the heavy inner ones.
    """
    rows = np.asarray(rows, dtype=float)
    values = np.asarray(values, dtype=float)
    if np.linalg.matrix_rank(rows) < rows.shape[1]:
        raise ExtractionError(f"the finger counts do not determine the {what}{hint}")
    weights = 1 / values
    solved, *_ = np.linalg.lstsq(rows * weights[:, None], values * weights, rcond=None)
    return [float(amount) for amount in solved]


CAPACITANCES = ("gate_n_ff", "gate_p_ff", "output_n_ff", "output_p_ff", "link_ff")

# the Magic contact types of the thick-oxide diffusions and of the cuts above them
CUT_TYPES = {"licon_n_ohm": "mvndc", "licon_p_ohm": "mvpdc", "mcon_ohm": "mcon", "via_ohm": "m2c"}


@dataclass
class Chain:
    """One extraction's stages and the figures that the fit takes from it."""

    stages: list
    to_rails: dict
    couplings: list
    resistances: list

    @property
    def counts(self):
        return [(stage.nf_n, stage.nf_p) for stage in self.stages]

    def nets(self):
        """Each net's name and its driver's and load's (nf_n, nf_p), (0, 0) at the ports."""
        counts = self.counts
        return list(zip(self.to_rails, [(0, 0)] + counts, counts + [(0, 0)]))


def style_cuts(style, pdk_root):
    """The resistance per cut of each contact in CUT_TYPES at one of the kit's wiring styles."""
    tech = wiring_styles.read_tech(pdk_root)
    wiring_styles.style_name(style, tech)
    found = wiring_styles.contact_ohms(tech, style)
    missing = [kind for kind in CUT_TYPES.values() if kind not in found]
    if missing:
        raise ExtractionError(f"ngspice({style}) gives no resistance for {', '.join(missing)}")
    return {name: found[kind] for name, kind in CUT_TYPES.items()}


def fit(*netlists, cuts=None):
    """The wiring constants over one or more extractions, and the chain of each that they were fitted to.

    cuts gives the contacts' resistance per cut of the extraction style, nominal unless given.
    """
    cut_model = replace(parasitics.LAYOUT, **(cuts or {}))
    chains = []
    for netlist in netlists:
        stages = trace(netlist)
        to_rails, couplings = capacitance(netlist, stages)
        chains.append(Chain(stages, to_rails, couplings, resistance(netlist, stages)))
    stage_count = sum(len(chain.stages) for chain in chains)
    net_count = sum(len(chain.to_rails) for chain in chains)
    if net_count < len(CAPACITANCES):
        raise ExtractionError(f"{stage_count} stages give {net_count} nets, too few to fit "
                              f"{len(CAPACITANCES)} capacitance constants")
    for chain in chains:
        for name, amount in chain.to_rails.items():
            if amount <= 0:
                raise ExtractionError(f"net {name} has no capacitance to the rails, so the fit has nothing to weigh")
        for index, amount in enumerate(chain.couplings, start=1):
            if amount <= 0:
                raise ExtractionError(f"stage {index} has no coupling from its input to its output")
    counts = [count for chain in chains for count in chain.counts]
    stages = [stage for chain in chains for stage in chain.stages]
    resistances = [figure for chain in chains for figure in chain.resistances]
    hint = ""
    if all(nf_n == nf_p for nf_n, nf_p in counts):
        hint = "; every stage has as many NMOS as PMOS fingers, so the NMOS and PMOS parts can not be told apart"

    # columns: fingers of the stage the net feeds, of the stage that drives it, and the link
    nets = [item for chain in chains for item in chain.nets()]
    solved = solve([[*load, *driver, 1.0] for _, driver, load in nets],
                   [chain.to_rails[name] for chain in chains for name in chain.to_rails], "capacitance to the rails", hint)
    capacitances = dict(zip(CAPACITANCES, solved))
    for name, amount in capacitances.items():
        if amount < 0:
            raise ExtractionError(f"the capacitance fit gives a negative {name} of {amount:.3f} fF")
    coupling_link_ff, coupling_n_ff, coupling_p_ff = solve(
        [[1.0, *count] for count in counts], [amount for chain in chains for amount in chain.couplings],
        "input-output coupling", hint)
    if min(coupling_link_ff + coupling_n_ff * nf_n + coupling_p_ff * nf_p for nf_n, nf_p in counts) < 0:
        raise ExtractionError("the coupling fit leaves a stage a negative coupling")

    # A device's drive goes with nf, so each error counts times nf in the least squares.
    wiring_ohm = {}
    for kind, device, name in (("n", "nfet_g5v0d10v5", "NMOS"), ("p", "pfet_g5v0d10v5", "PMOS")):
        nfs = np.array([stage.nf(kind) for stage in stages], dtype=float)
        for role, drain in (("source", False), ("drain", True)):
            contacts = []
            for stage, figure in zip(stages, resistances):
                contacts.append(parasitics.contact_ohm(device, stage.w(kind), stage.nf(kind), drain, cut_model))
                figure[f"{kind}_{role}_contact"] = contacts[-1]
            excess = np.array([figure[f"{kind}_{role}"] for figure in resistances]) - contacts
            wire = float(np.dot(excess, nfs ** 2) / np.dot(nfs, nfs))
            for stage, contact in zip(stages, contacts):
                if contact + wire <= 0:
                    raise ExtractionError(f"the fit leaves the {name} of the stage on {stage.gate_net} a {role} "
                                          "resistance under zero")
            wiring_ohm[f"{role}_{kind}_ohm"] = wire

    # Gate resistance times nf, over both devices of every stage. The capacitance fit has made
    # sure of two finger counts at least, which this line needs.
    devices = [(stage.nf(kind), figure[f"{kind}_gate"]) for stage, figure in zip(stages, resistances) for kind in "np"]
    rows = np.array([[1.0, nf] for nf, _ in devices])
    (gate_finger_ohm, gate_ohm), *_ = np.linalg.lstsq(rows, np.array([ohm * nf for nf, ohm in devices]), rcond=None)
    if min(gate_finger_ohm / nf + gate_ohm for nf, _ in devices) <= 0:
        raise ExtractionError("the fit leaves a device a gate resistance under zero")

    wiring = Wiring(
        **{name: round(amount, 3) for name, amount in capacitances.items()},
        coupling_n_ff=round(coupling_n_ff, 3),
        coupling_p_ff=round(coupling_p_ff, 3),
        coupling_link_ff=round(coupling_link_ff, 3),
        **{key: round(amount, 1) for key, amount in wiring_ohm.items()},
        gate_finger_ohm=round(float(gate_finger_ohm), 1),
        gate_ohm=round(float(gate_ohm), 1),
        **{name: getattr(cut_model, name) for name in CUT_TYPES},
    )
    return wiring, chains


def report(paths, wiring, chains, constant="LAYOUT"):
    lines = []
    for path, chain in zip(paths, chains):
        counts = " ".join(f"{nf_n}/{nf_p}" for nf_n, nf_p in chain.counts)
        lines += [f"{path}: {len(chain.stages)} stages of nf_n/nf_p {counts}", ""]
        lines.append("net   to rails fF  model fF")
        for name, driver, load in chain.nets():
            model = parasitics.net_ff(driver, load, wiring)
            lines.append(f"{name:<5} {chain.to_rails[name]:11.2f} {model:9.2f}")
        lines += ["", "stage nf_n nf_p  coupling fF  model fF"]
        for index, (stage, coupling) in enumerate(zip(chain.stages, chain.couplings), start=1):
            model = parasitics.coupling_ff(stage.nf_n, stage.nf_p, wiring)
            lines.append(f"{index:5} {stage.nf_n:4} {stage.nf_p:4} {coupling:12.2f} {model:9.2f}")
        lines += ["", "stage device  source ohm (contact)  drain ohm (contact)  gate ohm  model"]
        for index, (stage, figure) in enumerate(zip(chain.stages, chain.resistances), start=1):
            for kind in "np":
                lines.append(
                    f"{index:5} {kind}mos {stage.nf(kind):2}  {figure[f'{kind}_source']:10.2f} "
                    f"({figure[f'{kind}_source_contact']:6.2f})  {figure[f'{kind}_drain']:9.2f} "
                    f"({figure[f'{kind}_drain_contact']:6.2f})  {figure[f'{kind}_gate']:8.2f} "
                    f"{parasitics.gate_ohm(stage.nf(kind), wiring):6.2f}")
        lines.append("")
    lines.append(f"{constant} = Wiring(")
    lines += [f"    {key}={amount}," for key, amount in wiring.as_dict().items()]
    lines.append(")")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shunt_tiles.driver.sizing.extraction",
                                     description="fit the wiring constants to extractions of the driver, and "
                                                 "print them as LAYOUT = Wiring(...) for parasitics.py")
    parser.add_argument("--style", help="the kit's wiring style of the extractions, such as hrhc, for its contacts")
    parser.add_argument("--name", default="LAYOUT", help="the constant to print, such as LAYOUT_HRHC")
    parser.add_argument("netlists", type=Path, nargs="*", default=[Path("build/extracted/driver.spice")],
                        help="flat netlists from signoff extract, fitted together")
    args = parser.parse_args(argv)
    try:
        cuts = style_cuts(args.style, os.environ.get("PDK_ROOT", "/opt/pdk")) if args.style else None
        netlists = [read(path) for path in args.netlists]
        print(report(args.netlists, *fit(*netlists, cuts=cuts), constant=args.name))
    except (ExtractionError, wiring_styles.StyleError) as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
