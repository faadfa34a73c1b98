"""Search benches for the edges and single-bit pulses at the slow corner and for the PRBS7 energy at 3.63 V,
and signoff's own edges deck around a model chain."""

from pathlib import Path

from shunt_tiles import spice
from shunt_tiles.sizing.chain import chain_lines

BIT_PS = 500.0
RAMP_PS = 50.0

EDGE_CORNER = "ss"
EDGE_TEMP_C = 100
EDGE_VDD = 2.97
ENERGY_CORNER = "tt"
ENERGY_TEMP_C = 27
ENERGY_VDD = 3.63

# input levels for the edge bench, one entry per 500 ps bit
EDGE_BITS = [0] + [1] * 4 + [0] * 4 + [1] + [0] * 4 + [1] * 4 + [0] + [1] * 4
HIGH_PULSE_BIT = 9
LOW_PULSE_BIT = 18
WARMUP_BITS = 4
PRBS_BITS = 127
MAX_STEP_PS = 10

SIGNOFF_EDGES = spice.REPO_ROOT / "benches" / "edges.sp"
SIGNOFF_FIGURES = ("t_rise_ps", "t_fall_ps", "c_in_ff")
DUT_PORTS = ["in", "out", "vdd", "vss", "driver"]


def prbs7(seed=0x7F):
    """One period of x^7 + x^6 + 1, starting from seed."""
    state = seed
    bits = []
    for _ in range(PRBS_BITS):
        bits.append(state & 1)
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
    return bits


def pwl_points(bits, high):
    """Time in ps and level of each corner of a waveform that holds each bit for one bit time with
    RAMP_PS edges; the high level is a number or a parameter text such as {vdd}."""
    levels = ("0", high if isinstance(high, str) else f"{high:g}")
    points = [(0.0, levels[bits[0]])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            start = index * BIT_PS
            points.append((start, levels[bits[index - 1]]))
            points.append((start + RAMP_PS, levels[bits[index]]))
    points.append((len(bits) * BIT_PS, levels[bits[-1]]))
    return points


def pwl(bits, vdd):
    """A PWL source text that holds each bit for one bit time with RAMP_PS edges."""
    return "pwl(" + " ".join(f"{time:g}p {level}" for time, level in pwl_points(bits, vdd)) + ")"


def ps(bit):
    return f"{bit * BIT_PS:g}p"


def edge_body(chains, vdd=EDGE_VDD):
    """Edge bench body for a list of chains; each chain has its own input ammeter."""
    low, high = 0.1 * vdd, 0.9 * vdd
    lines = [f"vdd vdd 0 {vdd}", f"vin in 0 {pwl(EDGE_BITS, vdd)}"]
    measures = []
    for index, chain in enumerate(chains):
        tag = f"c{index}"
        lines.append(f"vin_{tag} in in_{tag} 0")
        devices, inner = chain_lines(tag, chain, f"in_{tag}", f"out_{tag}", "vdd")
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
        high_window = f"from={ps(HIGH_PULSE_BIT)} to={ps(HIGH_PULSE_BIT + 5)}"
        low_window = f"from={ps(LOW_PULSE_BIT)} to={ps(LOW_PULSE_BIT + 5)}"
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


def energy_body(chains, vdd=ENERGY_VDD):
    """PRBS7 bench body; every chain has its own supply so its charge can be integrated.

    The run starts with the last WARMUP_BITS bits of the pattern and integrates exactly one
    period after them, so the window sees the periodic steady state.
    """
    pattern = prbs7()
    bits = pattern[-WARMUP_BITS:] + pattern
    start, stop = ps(WARMUP_BITS), ps(WARMUP_BITS + PRBS_BITS)
    lines = [f"vin in 0 {pwl(bits, vdd)}"]
    measures = []
    for index, chain in enumerate(chains):
        tag = f"c{index}"
        lines.append(f"vdd_{tag} vdd_{tag} 0 {vdd}")
        devices, _ = chain_lines(tag, chain, "in", f"out_{tag}", f"vdd_{tag}")
        lines += devices
        lines.append(f".meas tran q_{tag} integ i(vdd_{tag}) from={start} to={stop}")
        measures.append(f"q_{tag}")
    lines.append(f".tran 1p {stop} 0 {MAX_STEP_PS}p")
    return "\n".join(lines), measures


def energy_figures(measured, count, vdd=ENERGY_VDD):
    """Energy per bit in pJ; the supply source's current is negative while it delivers."""
    return [-measured[f"q_c{index}"] * vdd / PRBS_BITS * 1e12 for index in range(count)]


def run_edges(chains, folder):
    body, measures = edge_body(chains)
    deck = spice.compose(f"edges {EDGE_CORNER} {EDGE_TEMP_C} C {EDGE_VDD} V", EDGE_CORNER, body, temp=EDGE_TEMP_C)
    return edge_figures(spice.run(deck, folder, measures), len(chains))


def run_energy(chains, folder):
    body, measures = energy_body(chains)
    deck = spice.compose(f"prbs7 energy {ENERGY_CORNER} {ENERGY_TEMP_C} C {ENERGY_VDD} V", ENERGY_CORNER, body, temp=ENERGY_TEMP_C)
    return energy_figures(spice.run(deck, folder, measures), len(chains))


def signoff_edges_body(chain, vdd=EDGE_VDD, deck=SIGNOFF_EDGES):
    """Signoff's edges deck with vdd set and the model chain as its subcircuit driver.

    The deck feeds the driver through its own source inverter and loads it itself, so the
    model's figures compare with the extracted netlist's in the same deck.
    """
    path = Path(deck)
    if not path.is_file():
        raise spice.SpiceError(f"{path} does not exist, and the comparison runs signoff's own deck")
    lines = [line for line in path.read_text().splitlines()[1:] if line.strip().lower() != ".end"]
    if not any(line.split()[1:] == DUT_PORTS for line in lines if line.lower().startswith("x")):
        raise spice.SpiceError(f"{path} has no instance of driver on {' '.join(DUT_PORTS[:-1])}")
    devices, _ = chain_lines("dut", chain, "in", "out", "vdd", "vss", load_ff=0)
    subckt = [".subckt driver in out vdd vss", *devices, ".ends driver"]
    return "\n".join([f".param vdd={vdd}", *subckt, *lines])


def run_signoff_edges(chain, folder, vdd=EDGE_VDD, deck=SIGNOFF_EDGES):
    body = signoff_edges_body(chain, vdd, deck)
    title = f"signoff edges on the model chain, {EDGE_CORNER} {EDGE_TEMP_C} C {vdd} V"
    composed = spice.compose(title, EDGE_CORNER, body, temp=EDGE_TEMP_C)
    return spice.run(composed, folder, SIGNOFF_FIGURES)
