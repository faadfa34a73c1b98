"""Energy per PRBS7 bit of a model chain, split by where each stage's supply charge goes.

Each stage runs from its own supply, and its output's rise lasts from its input falling through 90 %
of VDD until the input rises through 10 %. What the supply delivers during the rise is split at every
time point, by Kirchhoff's law, into the current into each element on the output net, into the
stage's own PMOS gate and into its NMOS drain, whose forward channel current is the crowbar part
while the rest counts with the drains. What the supply delivers outside the rise charges its PMOS
drain through the n-well and counts with the drains, and the Miller part is the negative part of
the supply's current together with the reverse channel current of its NMOS during the rise, the
charge that the input's edges push through the stage in place of the supply.
"""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from shunt_tiles import spice
from shunt_tiles.driver import eye, prbs
from shunt_tiles.driver.prbs import BIT_PS, PRBS_BITS
from shunt_tiles.driver.sizing import benches, calibrate, parasitics, search
from shunt_tiles.driver.sizing.chain import LOAD_FF, Stage, chain_lines, counts

TAG = "c0"
WAVE = "breakdown_wave.txt"
MAX_STEP_PS = benches.MAX_STEP_PS
PARTS = ("load", "gates_output", "gates_earlier", "drains", "wiring", "coupling", "crowbar", "miller")
RISE_FROM = 0.9
RISE_TO = 0.1
NMOS_MODEL = "msky130_fd_pr__nfet_g5v0d10v5"

# PRBS7 rises 32 times in its 127 bits
RISES_PER_BIT = 32 / 127
CALIBRATION_KEYS = ("cg_n_ff_um", "cg_p_ff_um", "cd_n_ff_um", "cd_p_ff_um")

# The parts meet the supply by Kirchhoff's law at every time point, so a gap larger than this
# means a current that no ammeter carries.
CLOSURE = 1e-3


class BreakdownError(spice.SpiceError):
    pass


def names(count):
    """Vectors of each stage of a chain of count stages, by role."""
    stages = []
    for index in range(1, count + 1):
        stages.append({
            "input": f"v({TAG}_n{index - 1})" if index > 1 else f"v(in_{TAG})",
            "source": f"i(v{TAG}_s{index})",
            "well": f"i(v{TAG}_b{index})",
            "gate_n": f"i(v{TAG}_g{index}n_a)",
            "gate_p": f"i(v{TAG}_g{index}p_a)",
            "drain_n": f"i(v{TAG}_mn{index}_d_a)",
            "channel_n": f"@m.x{TAG}_mn{index}.{NMOS_MODEL}[id]",
            "drain_node": f"v({TAG}_mn{index}_d)",
            "source_node": f"v({TAG}_mn{index}_s)",
            "wiring": f"i(v{TAG}_w{index}_a)",
            "coupling": f"i(v{TAG}_k{index}_a)",
        })
    return stages


def body(chain, vdd, wiring=parasitics.LAYOUT):
    """The prbs bench of benches.prbs_body for one chain, every stage on its own ammeters."""
    lines = [
        f"vsrc vsrc 0 {vdd}",
        f"vstim stim 0 {benches.pwl([1 - bit for bit in prbs.bits()], vdd)}",
        f"vdd_{TAG} vdd_{TAG} 0 {vdd}",
        f"X{TAG}_sn src_{TAG} stim 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5",
        f"X{TAG}_sp src_{TAG} stim vsrc vsrc sky130_fd_pr__pfet_g5v0d10v5 w=2.6 l=0.5",
        f"vcin_{TAG} src_{TAG} in_{TAG} 0",
    ]
    devices, _ = chain_lines(TAG, chain, f"in_{TAG}", f"out_{TAG}", f"vdd_{TAG}", wiring=wiring, ammeters=True)
    lines += devices

    stages = names(len(chain))
    vectors = [f"v(src_{TAG})", f"i(vdd_{TAG})", f"i(vcin_{TAG})", f"i(v{TAG}_load_a)"]
    for stage in stages:
        vectors += stage.values()
    channels = " ".join(stage["channel_n"] for stage in stages)
    stop = len(prbs.bits()) * BIT_PS
    control = [
        f"save all {channels}",
        f"tran {MAX_STEP_PS}p {stop:g}p 0 {MAX_STEP_PS}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {WAVE} {' '.join(vectors)}",
    ]
    return "\n".join(lines), control


def rising(voltage, vdd):
    """1 from the input falling through RISE_FROM of vdd until it rises through RISE_TO, else 0."""
    below = voltage < RISE_FROM * vdd
    above = voltage > RISE_TO * vdd
    events = np.zeros(voltage.size)
    events[0] = 1 if voltage[0] < vdd / 2 else -1
    events[1:][below[1:] & ~below[:-1]] = 1
    events[1:][above[1:] & ~above[:-1]] = -1
    last = np.maximum.accumulate(np.where(events != 0, np.arange(voltage.size), 0))
    return events[last] > 0


class Window:
    """Trapezoidal integration over one window, on the wave's own points with the ends interpolated."""

    def __init__(self, time, start, stop):
        inside = (time > start) & (time < stop)
        self.time = time
        self.points = np.concatenate(([start], time[inside], [stop]))
        steps = np.diff(self.points)
        self.weights = np.concatenate(([0.0], steps)) / 2 + np.concatenate((steps, [0.0])) / 2
        self.before = np.clip(np.searchsorted(time, self.points, side="right") - 1, 0, time.size - 1)

    def values(self, column):
        return np.interp(self.points, self.time, column)

    def state(self, mask):
        return mask[self.before]

    def integral(self, values):
        return float(self.weights @ values)


def column(columns, name, path):
    try:
        return columns[name.lower()]
    except KeyError:
        raise BreakdownError(f"{path} has no column {name}; the deck's wrdata writes it") from None


def parts(columns, count, vdd, path=WAVE):
    """Each part in pJ per bit over the PRBS window, with the input, the supply, the total and,
    already held in the parts, the share of the supply that the n-wells carry."""
    windows = prbs.windows()
    bit, start, stop = windows["bit_ps"], windows["prbs_from_ps"], windows["prbs_to_ps"]
    time = column(columns, "time", path)
    if (np.diff(time) <= 0).any():
        raise BreakdownError(f"{path}: time does not rise from row to row")
    if time[0] > start or time[-1] < stop:
        raise BreakdownError(f"{path} runs from {time[0]:g} to {time[-1]:g} ps, short of the window {start:g} to {stop:g} ps")

    bits = eye.input_bits(time, column(columns, f"v(src_{TAG})", path), vdd, start, bit, PRBS_BITS)
    if not eye.is_prbs7_period(bits):
        raise BreakdownError(f"{path}: the input over the window does not carry one PRBS7 period")
    drawn = eye.input_charge(time, column(columns, f"i(vcin_{TAG})", path), bits, start, bit)
    supply = eye.supply_charge(time, column(columns, f"i(vdd_{TAG})", path), start, stop)

    window = Window(time, start, stop)
    stages = names(count)

    def wave(name):
        return window.values(column(columns, name, path))

    charge = dict.fromkeys(PARTS, 0.0)
    delivered = well = 0.0
    for index, stage in enumerate(stages):
        last = index == count - 1
        own = wave(stage["source"]) + wave(stage["well"])
        delivered += window.integral(own)
        well += window.integral(wave(stage["well"]))
        rise = window.state(rising(column(columns, stage["input"], path), vdd)) & (own > 0)

        def during(values):
            return window.integral(np.where(rise, values, 0.0))

        # the output net's elements, with the next stage's gates or the load
        coupling = -wave(stage["coupling"])
        if last:
            charge["load"] += during(wave(f"i(v{TAG}_load_a)"))
        else:
            after = stages[index + 1]
            coupling = coupling + wave(after["coupling"])
            gates = wave(after["gate_n"]) + wave(after["gate_p"])
            charge["gates_output" if index + 1 == count - 1 else "gates_earlier"] += during(gates)
        charge["wiring"] += during(wave(stage["wiring"]))
        charge["coupling"] += during(coupling)

        # its own PMOS gate, and its NMOS drain split into channel and the rest
        charge["gates_output" if last else "gates_earlier"] += during(-wave(stage["gate_p"]))
        # ngspice gives the kit device's [id] without its direction, so the drain-source voltage signs it
        channel = wave(stage["channel_n"]) * np.sign(wave(stage["drain_node"]) - wave(stage["source_node"]))
        charge["crowbar"] += during(np.maximum(channel, 0.0))
        charge["miller"] += during(np.minimum(channel, 0.0))
        charge["drains"] += during(wave(stage["drain_n"]) - channel)

        # outside the rise
        charge["drains"] += window.integral(np.where(rise, 0.0, np.maximum(own, 0.0)))
        charge["miller"] += window.integral(np.minimum(own, 0.0))

    # every stage's ammeters against the chain's supply
    if abs(delivered - supply) > CLOSURE * abs(supply):
        raise BreakdownError(f"{path}: the stages' ammeters carry {delivered:.6g} pC, the supply {supply:.6g} pC")
    counted = sum(charge.values())
    if abs(counted - supply) > CLOSURE * abs(supply):
        raise BreakdownError(f"{path}: the parts hold {counted:.6g} pC of the supply's {supply:.6g} pC")

    scale = vdd / PRBS_BITS
    result = {name: float(value * scale) for name, value in charge.items()}
    result["input"] = float(drawn * scale)
    result["supply"] = float(supply * scale)
    result["total"] = float((supply + drawn) * scale)
    result["well"] = float(well * scale)
    return result


def from_wave(path, count, vdd):
    return parts(benches.read_columns(path), count, vdd, path)


def run(chain, folder, corner, temp, vdd, wiring=parasitics.LAYOUT):
    text, control = body(chain, vdd, wiring)
    deck = spice.compose(f"energy breakdown {corner} {temp} C {vdd} V", corner, text, temp=temp, control=control)
    spice.run(deck, folder)
    return from_wave(Path(folder) / WAVE, len(chain), vdd)


def net_capacitances_ff(chain, calibration, wiring=parasitics.LAYOUT, load_ff=LOAD_FF):
    """Each net's capacitance from the input to the output, couplings counted twice on each side."""
    pairs = [(0, 0)] + [counts(item) for item in chain] + [(0, 0)]
    couplings = [0.0] + [parasitics.coupling_ff(*counts(item), wiring) for item in chain] + [0.0]
    nets = []
    for index, (driver, load) in enumerate(zip(pairs, pairs[1:])):
        capacitance = parasitics.net_ff(driver, load, wiring) + 2 * (couplings[index] + couplings[index + 1])
        if index > 0:
            before = chain[index - 1]
            capacitance += before.wn_total * calibration["cd_n_ff_um"] + before.wp_total * calibration["cd_p_ff_um"]
        if index < len(chain):
            after = chain[index]
            capacitance += after.wn_total * calibration["cg_n_ff_um"] + after.wp_total * calibration["cg_p_ff_um"]
        else:
            capacitance += load_ff
        nets.append(capacitance)
    return nets


def capacitance_energy(chain, calibration, vdd, wiring=parasitics.LAYOUT, load_ff=LOAD_FF):
    """The chain's energy per PRBS7 bit in pJ as the sum of C VDD^2 over the nets, 32 rises in 127 bits."""
    for key in CALIBRATION_KEYS:
        value = calibration.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or value == float("inf"):
            raise BreakdownError(f"the calibration's {key} is {value!r}, not a positive number")
    return sum(net_capacitances_ff(chain, calibration, wiring, load_ff)) * 1e-3 * vdd ** 2 * RISES_PER_BIT


def chain_from(stages):
    """Stages from (nf_n, wn_um, nf_p, wp_um) texts, each checked against the kit's limits."""
    if len(stages) < 2:
        raise BreakdownError(f"a chain of {len(stages)} stage(s); the breakdown needs two or more")
    chain = []
    for index, words in enumerate(stages, start=1):
        try:
            item = Stage(int(words[0]), float(words[1]), int(words[2]), float(words[3]))
            item.check()
        except ValueError as error:
            raise BreakdownError(f"stage {index} {' '.join(words)}: {error}") from None
        chain.append(item)
    return chain


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shunt_tiles.driver.sizing.breakdown")
    parser.add_argument("--stage", nargs=4, action="append", required=True, metavar=("NF_N", "WN_UM", "NF_P", "WP_UM"),
                        help="one stage, input first, given once for each stage")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--folder", type=Path, required=True)
    parser.add_argument("--wiring", choices=sorted(search.WIRING), default="nominal",
                        help="the model's wiring constants of one of Magic's extraction styles")
    args = parser.parse_args(argv)
    wiring = search.WIRING[args.wiring]

    try:
        chain = chain_from(args.stage)
        with ThreadPoolExecutor(max_workers=2) as pool:
            split = pool.submit(run, chain, args.folder / "breakdown", args.corner, args.temp, args.vdd, wiring)
            figures = pool.submit(calibrate.calibrate, args.folder / "calibration", args.corner, args.temp, args.vdd)
            result, calibration = split.result(), figures.result()
        result["capacitance"] = capacitance_energy(chain, calibration, args.vdd, wiring)
    except spice.SpiceError as error:
        print(f"shunt_tiles.driver.sizing.breakdown: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
