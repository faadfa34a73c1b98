"""Search benches for the edges and single-bit pulses at the slow corner and for the PRBS7 energy at 3.63 V,
and signoff's own edges deck around a model chain."""

from pathlib import Path

import numpy as np

from shunt_tiles import sizes, spice
from shunt_tiles.driver import edges, eye, prbs
from shunt_tiles.driver.prbs import BIT_PS, PRBS_BITS, WARMUP_BITS, prbs7, pwl_points
from shunt_tiles.driver.sizing import parasitics
from shunt_tiles.driver.sizing.chain import chain_lines


EDGE_CORNER = "ss"
EDGE_TEMP_C = 100
EDGE_VDD = 2.97
ENERGY_CORNER = "tt"
ENERGY_TEMP_C = 27
ENERGY_VDD = 3.63

# input levels for the edge bench, one entry per 500 ps bit, with a lone high and a lone low bit
EDGE_BITS = [0] + [1] * 4 + [0] * 4 + [1] + [0] * 4 + [1] * 4 + [0] + [1] * 4
HIGH_PULSE_BIT = 9
LOW_PULSE_BIT = 18
MAX_STEP_PS = 10
PRBS_WAVE = "prbs_wave.txt"

SIGNOFF_FIGURES = ("t_rise_ps", "t_fall_ps", "c_in_ff")
DUT_PORTS = ["in", "out", "vdd", "vss", "driver"]


def pwl(bits, vdd):
    """A PWL source text that holds each bit for one bit time with RAMP_PS edges."""
    return "pwl(" + " ".join(f"{time:g}p {level}" for time, level in pwl_points(bits, vdd)) + ")"


def ps(bit):
    return f"{bit * BIT_PS:g}p"


def pulse_bits(chain):
    """The input bits that give the output its lone high and its lone low bit."""
    if sizes.inverting(len(chain)):
        return LOW_PULSE_BIT, HIGH_PULSE_BIT
    return HIGH_PULSE_BIT, LOW_PULSE_BIT


def edge_body(chains, vdd=EDGE_VDD, wiring=parasitics.LAYOUT):
    """Edge bench body for a list of chains; each chain has its own input ammeter.

    The output's first rise and fall come after runs of four bits whatever the polarity, and
    the pulses are taken where the output has its lone bits.
    """
    low, high = 0.1 * vdd, 0.9 * vdd
    lines = [f"vdd vdd 0 {vdd}", f"vin in 0 {pwl(EDGE_BITS, vdd)}"]
    measures = []
    for index, chain in enumerate(chains):
        tag = f"c{index}"
        lines.append(f"vin_{tag} in in_{tag} 0")
        devices, inner = chain_lines(tag, chain, f"in_{tag}", f"out_{tag}", "vdd", wiring=wiring)
        lines += devices
        out = f"v(out_{tag})"

        # output edges
        lines += [
            f".meas tran tr_{tag} trig {out} val={low:g} rise=1 targ {out} val={high:g} rise=1",
            f".meas tran tf_{tag} trig {out} val={high:g} fall=1 targ {out} val={low:g} fall=1",
        ]
        measures += [f"tr_{tag}", f"tf_{tag}"]

        # inner nodes on the long bits
        for node in inner:
            lines += [
                f".meas tran tr_{node} trig v({node}) val={low:g} rise=1 targ v({node}) val={high:g} rise=1",
                f".meas tran tf_{node} trig v({node}) val={high:g} fall=1 targ v({node}) val={low:g} fall=1",
            ]
            measures += [f"tr_{node}", f"tf_{node}"]

        # input charge and single-bit pulses
        high_bit, low_bit = pulse_bits(chain)
        high_window = f"from={ps(high_bit)} to={ps(high_bit + 5)}"
        low_window = f"from={ps(low_bit)} to={ps(low_bit + 5)}"
        lines += [
            f".meas tran qin_{tag} integ i(vin_{tag}) from={ps(0.5)} to={ps(4.5)}",
            f".meas tran peak_{tag} max {out} {high_window}",
            f".meas tran area_hi_{tag} integ {out} {high_window}",
            f".meas tran trough_{tag} min {out} {low_window}",
            f".meas tran area_lo_{tag} integ {out} {low_window}",
        ]
        measures += [f"qin_{tag}", f"peak_{tag}", f"area_hi_{tag}", f"trough_{tag}", f"area_lo_{tag}"]
    lines.append(f".tran 1p {ps(len(EDGE_BITS))} 0 {MAX_STEP_PS}p")
    return "\n".join(lines), measures


def edge_figures(measured, count, vdd=EDGE_VDD):
    """Per chain: output rise and fall, slowest inner transition, pulse peaks and widths."""
    window_ps = 5 * BIT_PS
    results = []
    for index in range(count):
        tag = f"c{index}"
        inner = [value for name, value in measured.items() if name.startswith((f"tr_{tag}_", f"tf_{tag}_"))]
        area_hi = measured[f"area_hi_{tag}"] * 1e12 / vdd
        area_lo = window_ps - measured[f"area_lo_{tag}"] * 1e12 / vdd
        results.append({
            "t_rise_ps": measured[f"tr_{tag}"] * 1e12,
            "t_fall_ps": measured[f"tf_{tag}"] * 1e12,
            "t_inner_ps": max(inner) * 1e12,
            "c_in_ff": measured[f"qin_{tag}"] / vdd * 1e15,
            "pulse_high_peak_pct": measured[f"peak_{tag}"] / vdd * 100,
            "pulse_low_trough_pct": measured[f"trough_{tag}"] / vdd * 100,
            "pulse_high_width_ps": area_hi,
            "pulse_low_width_ps": area_lo,
        })
    return results


def run_edges(chains, folder, wiring=parasitics.LAYOUT):
    body, measures = edge_body(chains, wiring=wiring)
    deck = spice.compose(f"edges {EDGE_CORNER} {EDGE_TEMP_C} C {EDGE_VDD} V", EDGE_CORNER, body, temp=EDGE_TEMP_C)
    return edge_figures(spice.run(deck, folder, measures), len(chains))


def prbs_body(chains, vdd, extra=None, probes=False, wiring=parasitics.LAYOUT):
    """The prbs bench of signoff for model chains: each chain has its own source inverter, supply and input ammeter.

    extra holds, for each chain, the capacitance to add to each of its inner nets. The vectors
    that prbs_figures reads are written by the control lines.
    """
    lines = [f"vsrc vsrc 0 {vdd}", f"vstim stim 0 {pwl([1 - bit for bit in prbs.bits()], vdd)}"]
    vectors = ["v(stim)"]
    for index, chain in enumerate(chains):
        tag = f"c{index}"
        lines += [
            f"vdd_{tag} vdd_{tag} 0 {vdd}",
            f"X{tag}_sn src_{tag} stim 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5",
            f"X{tag}_sp src_{tag} stim vsrc vsrc sky130_fd_pr__pfet_g5v0d10v5 w=2.6 l=0.5",
            f"vcin_{tag} src_{tag} in_{tag} 0",
        ]
        devices, _ = chain_lines(tag, chain, f"in_{tag}", f"out_{tag}", f"vdd_{tag}",
                                 extra_ff=extra[index] if extra else None, probes=probes, wiring=wiring)
        lines += devices
        vectors += [f"v(src_{tag})", f"v(out_{tag})", f"i(vdd_{tag})", f"i(vcin_{tag})"]
        if probes:
            for stage in range(1, len(chain) + 1):
                vectors += [f"i(v{tag}_s{stage})", f"i(v{tag}_b{stage})"]
    stop = len(prbs.bits()) * BIT_PS
    control = [
        f"tran {MAX_STEP_PS}p {stop:g}p 0 {MAX_STEP_PS}p",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {PRBS_WAVE} {' '.join(vectors)}",
    ]
    return "\n".join(lines), control


def read_columns(path):
    """Columns of a wrdata file by lower-case name, time in ps."""
    path = Path(path)
    if not path.is_file():
        raise spice.SpiceError(f"{path} does not exist; the deck's wrdata writes it")
    text = path.read_text().splitlines()
    if len(text) < 3:
        raise spice.SpiceError(f"{path} holds {len(text)} lines, too few for a transient")
    names = [name.lower() for name in text[0].split()]
    try:
        data = np.array([[float(word) for word in line.split()] for line in text[1:] if line.strip()])
    except ValueError as error:
        raise spice.SpiceError(f"{path}: a value does not parse ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names) or not np.isfinite(data).all():
        raise spice.SpiceError(f"{path}: rows do not match the {len(names)} names of its header")
    columns = {name: data[:, index] for index, name in enumerate(names)}
    columns["time"] = columns["time"] * 1e12
    return columns


def prbs_figures(columns, stage_counts, vdd, probes=False):
    """Per chain: eye in % of vdd, energy per bit with the input's part, C_in, and with probes each stage's well share.

    The stage count of each chain sets its polarity, and so the data that its output must carry.
    """
    window = prbs.windows()
    bit, start, stop = window["bit_ps"], window["prbs_from_ps"], window["prbs_to_ps"]
    time = columns["time"]

    # The data are read from the ideal stimulus, which the source inverter turns round, because
    # a chain with a heavy input may not have crossed mid-rail by the middle of a bit.
    bits = ~eye.input_bits(time, columns["v(stim)"], vdd, start, bit, PRBS_BITS)
    if not eye.is_prbs7_period(bits):
        raise spice.SpiceError("the stimulus does not carry one PRBS7 period over the window")
    results = []
    for index, count in enumerate(stage_counts):
        tag = f"c{index}"
        data = eye.expected(bits, sizes.inverting(count))
        height, _, _ = eye.eye(time, columns[f"v(out_{tag})"], data, vdd, start, bit, window["max_latency_bits"])
        supply = eye.supply_charge(time, columns[f"i(vdd_{tag})"], start, stop)
        drawn = eye.input_charge(time, columns[f"i(vcin_{tag})"], bits, start, bit)
        rises = int(np.count_nonzero(np.diff(np.concatenate(([0], bits.astype(int)))) == 1))
        figures = {
            "eye_pct": float(height),
            "energy_pj_bit": float((supply + drawn) * vdd / PRBS_BITS),
            "c_in_ff": float(drawn / rises / vdd * 1e3),
        }
        if probes:
            shares = []
            for stage in range(1, count + 1):
                source = eye.integral(time, columns[f"i(v{tag}_s{stage})"], start, stop)
                well = abs(eye.integral(time, columns[f"i(v{tag}_b{stage})"], start, stop))
                shares.append(float(well / (source + well)))
            figures["well_share"] = shares
        results.append(figures)
    return results


def run_prbs(chains, folder, corner, temp, vdd, extra=None, probes=False, wiring=parasitics.LAYOUT):
    body, control = prbs_body(chains, vdd, extra, probes, wiring)
    deck = spice.compose(f"prbs7 {corner} {temp} C {vdd} V", corner, body, temp=temp, control=control)
    spice.run(deck, folder)
    return prbs_figures(read_columns(Path(folder) / PRBS_WAVE), [len(chain) for chain in chains], vdd, probes)


def signoff_edges_body(chain, vdd=EDGE_VDD, deck=None, wiring=parasitics.LAYOUT):
    """Signoff's edges deck with vdd set and the model chain as its subcircuit driver.

    The deck feeds the driver through its own source inverter and loads it itself, so the
    model's figures compare with the extracted netlist's in the same deck. Unless a deck file
    is given, the deck is the one generated for the chain's polarity.
    """
    if deck is None:
        text = edges.deck(sizes.inverting(len(chain)))
        path = "the generated edges deck"
    else:
        path = Path(deck)
        if not path.is_file():
            raise spice.SpiceError(f"{path} does not exist, and the comparison runs signoff's own deck")
        text = path.read_text()
    lines = [line for line in text.splitlines()[1:] if line.strip().lower() != ".end"]
    if not any(line.split()[1:] == DUT_PORTS for line in lines if line.lower().startswith("x")):
        raise spice.SpiceError(f"{path} has no instance of driver on {' '.join(DUT_PORTS[:-1])}")
    devices, _ = chain_lines("dut", chain, "in", "out", "vdd", "vss", load_ff=0, wiring=wiring)
    subckt = [".subckt driver in out vdd vss", *devices, ".ends driver"]
    return "\n".join([f".param vdd={vdd}", *subckt, *lines])


def run_signoff_edges(chain, folder, vdd=EDGE_VDD, deck=None):
    body = signoff_edges_body(chain, vdd, deck)
    title = f"signoff edges on the model chain, {EDGE_CORNER} {EDGE_TEMP_C} C {vdd} V"
    composed = spice.compose(title, EDGE_CORNER, body, temp=EDGE_TEMP_C)
    return spice.run(composed, folder, SIGNOFF_FIGURES)
