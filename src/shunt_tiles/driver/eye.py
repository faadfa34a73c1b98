"""Eye height and energy per bit from one run of signoff's prbs bench."""

import json
import math
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from shunt_tiles import sizes as sizes_file
from shunt_tiles.post import report
from shunt_tiles.driver.prbs import PRBS_BITS, prbs7

WAVE = "prbs_wave.txt"
WINDOWS = "prbs_windows.txt"
SIZES = Path("build/driver/sizing.json")

COLUMNS = {"time": "time", "v(src)": "src", "v(out)": "out", "i(vdd)": "supply", "i(vcin)": "input"}
WINDOW_NAMES = ("bit_ps", "prbs_from_ps", "prbs_to_ps", "periodic_from_ps", "periodic_to_ps", "max_latency_bits")
ANALYTIC_PARTS = ("load_ff", "wire_ff", "drain_ff", "gate_ff")
PERIODIC_BITS = 8
PHASE_STEP_PS = 1.0
SUPPLY_TOLERANCE = 0.05

# ngspice prints time to nine digits, so the last time read back can fall short of a
# window's end by a fraction of a femtosecond
SLACK_PS = 0.01
# the input edges that the chain's delay is taken from lie between runs of at least this many equal bits
SETTLED_BITS = 3


class EyeError(ValueError):
    pass


class Wave(NamedTuple):
    path: Path
    time: np.ndarray
    src: np.ndarray
    out: np.ndarray
    supply: np.ndarray
    input: np.ndarray


class Windows(NamedTuple):
    path: Path
    bit: float
    prbs_from: float
    prbs_to: float
    periodic_from: float
    periodic_to: float
    max_latency: int


def read_text(path, writer):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise EyeError(f"{path} does not exist; {writer} writes it") from None
    except (OSError, UnicodeDecodeError) as error:
        raise EyeError(f"{path} can not be read: {error}") from None


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def parse_number(text, where):
    if not is_number(text):
        raise EyeError(f"{where}: {text!r} is not a number")
    number = float(text)
    if not math.isfinite(number):
        raise EyeError(f"{where}: {text} is not a finite number")
    return number


def read_wave(path):
    """The bench's wrdata file with time in ps; columns are found by name."""
    path = Path(path)
    lines = read_text(path, "the prbs deck's wrdata").splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, start=1) if line.strip()]
    if not numbered:
        raise EyeError(f"{path} is empty")

    # header
    header = [name.lower() for name in numbered[0][1]]
    if is_number(header[0]):
        raise EyeError(f"{path} starts with numbers, not a line of names; the deck must set wr_vecnames")
    for name in header:
        if header.count(name) > 1:
            raise EyeError(f"{path} names {name} twice; the deck must set wr_singlescale")
    for name in COLUMNS:
        if name not in header:
            raise EyeError(f"{path} has no column {name}, only {' '.join(header)}")

    # rows
    rows = numbered[1:]
    if len(rows) < 2:
        raise EyeError(f"{path} has {len(rows)} rows of values, too few for a transient")
    for number, row in rows:
        if len(row) != len(header):
            raise EyeError(f"{path} line {number} has {len(row)} values, the header names {len(header)}")
    data = np.array([[parse_number(text, f"{path} line {number}") for text in row] for number, row in rows])

    columns = {field: data[:, header.index(name)] for name, field in COLUMNS.items()}
    columns["time"] = columns["time"] * 1e12
    stalled = np.flatnonzero(np.diff(columns["time"]) <= 0)
    if stalled.size:
        raise EyeError(f"{path} line {rows[stalled[0] + 1][0]}: time does not rise")
    return Wave(path, **columns)


def read_windows(path):
    """Windows in ps, checked for one PRBS7 period and eight periodic bits."""
    path = Path(path)
    values = {}
    for number, line in enumerate(read_text(path, "the prbs deck").splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise EyeError(f"{path} line {number} must be a name and a value, not {line.strip()!r}")
        name, text = fields
        if name in values:
            raise EyeError(f"{path} gives {name} twice")
        values[name] = parse_number(text, f"{path} line {number}: {name}")
    for name in WINDOW_NAMES:
        if name not in values:
            raise EyeError(f"{path} has no {name}")

    bit = values["bit_ps"]
    latency = values["max_latency_bits"]
    if bit <= 0:
        raise EyeError(f"{path}: bit_ps = {bit:g} must be positive")
    if latency < 0 or latency != int(latency):
        raise EyeError(f"{path}: max_latency_bits = {latency:g} must be a whole number of bits, 0 or more")
    windows = Windows(path, bit, *(values[name] for name in WINDOW_NAMES[1:5]), int(latency))

    # window lengths
    for label, start, stop, bits in (
        ("PRBS", windows.prbs_from, windows.prbs_to, PRBS_BITS),
        ("periodic", windows.periodic_from, windows.periodic_to, PERIODIC_BITS),
    ):
        if abs(stop - start - bits * bit) > SLACK_PS:
            raise EyeError(
                f"{path}: the {label} window {start:g} to {stop:g} ps is {(stop - start) / bit:g} bit times, "
                f"it must be exactly {bits}"
            )
    return windows


def middles(start, bit, count):
    return start + (np.arange(count) + 0.5) * bit


def input_bits(time, src, vdd, start, bit, count):
    """The data on the driver's input, read at the middle of each bit."""
    return np.interp(middles(start, bit, count), time, src) > vdd / 2


def is_prbs7_period(bits):
    pattern = "".join(str(value) for value in prbs7())
    return len(bits) == PRBS_BITS and "".join(str(int(value)) for value in bits) in pattern + pattern


def expected(bits, inverting):
    """The data that the output must carry: the input's, or their complement for an inverting chain."""
    return np.asarray(bits, dtype=bool) != bool(inverting)


def eye(time, out, bits, vdd, start, bit, max_latency, step=PHASE_STEP_PS):
    """Best eye height in % of vdd over whole-bit latencies and a phase grid, with its latency and phase."""
    bits = np.asarray(bits, dtype=bool)
    if bits.all() or not bits.any():
        raise EyeError("the eye needs both ones and zeros in the transmitted bits")
    phases = np.arange(0.0, bit, step)
    latencies = np.arange(max_latency + 1)
    at = start + (np.arange(bits.size) + latencies[:, None, None]) * bit + phases[None, :, None]
    samples = np.interp(at, time, out)
    heights = samples[..., bits].min(axis=-1) - samples[..., ~bits].max(axis=-1)
    latency, phase = np.unravel_index(np.argmax(heights), heights.shape)
    return heights[latency, phase] / vdd * 100, int(latency), float(phases[phase])


def crossings(time, values, level):
    """Times at which values cross level, interpolated, and whether each crossing is a rise."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    before, after = values[index], values[index + 1]
    times = time[index] + (level - before) / (after - before) * (time[index + 1] - time[index])
    return times, above[index + 1]


def chain_delays(wave, inverting, vdd, start, stop, bit):
    """Delay in ps from each settled crossing of VDD/2 on the input between start and stop to the output's crossing.

    A settled crossing lies between two runs of at least SETTLED_BITS equal bits, so the chain has
    no other edge of the same sense in flight and the output's next crossing of that sense is its
    own. A chain that narrows or drops single bits at a slow corner still gives its delay this way.
    """
    path = wave.path
    src_times, src_rising = crossings(wave.time, wave.src, vdd / 2)
    out_times, out_rising = crossings(wave.time, wave.out, vdd / 2)
    before = np.diff(np.concatenate(([-np.inf], src_times)))
    after = np.diff(np.concatenate((src_times, [np.inf])))
    long_runs = (before >= (SETTLED_BITS - 0.5) * bit) & (after >= (SETTLED_BITS - 0.5) * bit)
    settled = np.flatnonzero((src_times >= start) & (src_times < stop) & long_runs)
    if not settled.size:
        raise EyeError(f"{path}: v(src) has no settled crossing of VDD/2 between {start:g} and {stop:g} ps")
    delays = []
    for index in settled:
        sense = src_rising[index] != bool(inverting)
        following = np.flatnonzero((out_times > src_times[index]) & (out_rising == sense))
        if not following.size:
            raise EyeError(
                f"{path}: v(out) does not cross VDD/2 after the edge of v(src) at {src_times[index]:g} ps, "
                "so the delay can not be paired edge for edge"
            )
        delays.append(out_times[following[0]] - src_times[index])
    return np.array(delays)


def latency_note(delay_bits, max_latency):
    """A line for a chain whose delay leaves less than one bit of the latency window, else None.

    It must not read as a figure (name = number) in the post script's output.
    """
    if delay_bits <= max_latency - 1:
        return None
    return (f"latency: the chain's delay of {delay_bits:.2f} bits comes within one bit of the end of "
            f"the {max_latency}-bit latency window")


def integral(time, values, start, stop):
    """Trapezoidal over the wave's own points, with the ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return np.trapezoid(np.interp(points, time, values), points)


def supply_charge(time, supply, start, stop):
    """Charge in pC that the supply delivers; its source current is negative while it does."""
    return -integral(time, supply, start, stop)


def input_charge(time, current, bits, start, bit):
    """Charge in pC drawn over the high runs of the input data, each run cut at the window's ends.

    A run's charge arrives on its rising edge, and the falling edge that ends it lies in the
    next bit, so the discharge is left out.
    """
    padded = np.concatenate(([0], np.asarray(bits, dtype=int), [0]))
    rises = np.flatnonzero(np.diff(padded) == 1)
    falls = np.flatnonzero(np.diff(padded) == -1)
    return sum(integral(time, current, start + rise * bit, start + fall * bit) for rise, fall in zip(rises, falls))


def analytic_energy(vdd, path=SIZES):
    """The sizing model's C * VDD^2 / 4 per bit, in pJ, from search.analytic of the sizes file."""
    path = Path(path)
    try:
        data = json.loads(read_text(path, "the sizing step"))
    except json.JSONDecodeError as error:
        raise EyeError(f"{path} is not valid JSON: {error.msg} at line {error.lineno}") from None
    analytic = data
    for key in ("search", "analytic"):
        analytic = analytic.get(key) if isinstance(analytic, dict) else None
    if not isinstance(analytic, dict):
        raise EyeError(f"{path} has no search.analytic")
    total = 0.0
    for name in ANALYTIC_PARTS:
        value = analytic.get(name)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise EyeError(f"{path}: search.analytic.{name} is {value!r}, not a number")
        total += value
    return total * 1e-3 * vdd**2 / 4


def polarity(path=SIZES):
    """Whether the sizes file says the chain inverts."""
    try:
        return sizes_file.load(path).inverting
    except sizes_file.SizingError as error:
        raise EyeError(str(error)) from None


def energies(wave, bits, vdd, start, bit):
    """Supply and input energy per bit in pJ over the window of len(bits) bits from start."""
    count = len(bits)
    supply = supply_charge(wave.time, wave.supply, start, start + count * bit) * vdd / count
    drawn = input_charge(wave.time, wave.input, bits, start, bit) * vdd / count
    return supply, drawn


def figures(wave, windows, vdd, sizes=SIZES):
    path, bit = wave.path, windows.bit

    # span of the run
    need = max(windows.prbs_to + (windows.max_latency + 1) * bit, windows.periodic_to)
    if wave.time[-1] < need - SLACK_PS:
        raise EyeError(
            f"{path} ends at {wave.time[-1]:g} ps, before {need:g} ps that the eye and the periodic window need"
        )
    if wave.time[0] > min(windows.prbs_from, windows.periodic_from) + SLACK_PS:
        raise EyeError(f"{path} starts at {wave.time[0]:g} ps, after the start of a window")

    # transmitted data
    prbs = input_bits(wave.time, wave.src, vdd, windows.prbs_from, bit, PRBS_BITS)
    if not is_prbs7_period(prbs):
        raise EyeError(
            f"{path}: v(src) over the PRBS window does not hold exactly one {PRBS_BITS}-bit period of "
            f"PRBS7 (x^7 + x^6 + 1), it reads {int(prbs.sum())} ones"
        )

    # SIGNOFF_VDD scales every figure, and the deck's own vdd parameter never reaches us, so we
    # hold it to the input's high level late in the longest run, where the source has settled
    high = np.interp(middles(windows.prbs_from, bit, PRBS_BITS), wave.time, wave.src)[prbs].max()
    if abs(high / vdd - 1) > SUPPLY_TOLERANCE:
        raise EyeError(
            f"{path}: v(src) settles at {high:.3g} V in its high bits, not at SIGNOFF_VDD = {vdd:g} V"
        )

    periodic = input_bits(wave.time, wave.src, vdd, windows.periodic_from, bit, PERIODIC_BITS)
    if (periodic[1:] == periodic[:-1]).any():
        reads = "".join(str(int(value)) for value in periodic)
        raise EyeError(f"{path}: v(src) over the periodic window is not 1010, it reads {reads}")

    # polarity
    inverting = polarity(sizes)
    height, latency, phase = eye(wave.time, wave.out, expected(prbs, inverting), vdd, windows.prbs_from, bit,
                                 windows.max_latency)
    if height < 0:
        other, _, _ = eye(wave.time, wave.out, expected(prbs, not inverting), vdd, windows.prbs_from, bit,
                          windows.max_latency)
        if other > 0:
            found, said = ("follows", "inverts") if inverting else ("is the inverse of", "does not invert")
            raise EyeError(
                f"{path}: v(out) {found} v(src), but {sizes} says the chain {said} "
                f"(the eye is {other:.1f} % taken the other way and {height:.1f} % as the sizes file says)"
            )

    delay = chain_delays(wave, inverting, vdd, windows.prbs_from, windows.prbs_to, bit).max() / bit
    supply, drawn = energies(wave, prbs, vdd, windows.prbs_from, bit)
    periodic_supply, periodic_drawn = energies(wave, periodic, vdd, windows.periodic_from, bit)
    energy = supply + drawn
    periodic_energy = periodic_supply + periodic_drawn

    # a reversed supply or ammeter gives a negative energy, and every ratio below would lie
    for label, value in (("PRBS", energy), ("periodic", periodic_energy)):
        if value <= 0:
            raise EyeError(
                f"{path}: the {label} energy is {value:g} pJ per bit, not positive; "
                "check the sign of i(vdd) and i(vcin)"
            )

    analytic = analytic_energy(vdd, sizes)
    signed = (analytic - energy) / energy * 100
    return {
        "eye_height_pct": height,
        "eye_latency_bits": latency,
        "eye_phase_ps": phase,
        "chain_delay_bits": delay,
        "energy_pj_bit": energy,
        "supply_energy_pj_bit": supply,
        "input_energy_pj_bit": drawn,
        "periodic_energy_pj_bit": periodic_energy,
        "periodic_supply_energy_pj_bit": periodic_supply,
        "periodic_input_energy_pj_bit": periodic_drawn,
        "energy_ratio": energy / periodic_energy,
        "analytic_energy_pj_bit": analytic,
        "analytic_error_pct": abs(signed),
        "analytic_signed_pct": signed,
    }


def main(sizes=SIZES):
    notes = []

    def figures_of(folder, vdd):
        windows = read_windows(folder / WINDOWS)
        results = figures(read_wave(folder / WAVE), windows, vdd, sizes)
        notes.append(latency_note(results["chain_delay_bits"], windows.max_latency))
        return results

    status = report("shunt_tiles.driver.eye", EyeError, figures_of)
    for note in filter(None, notes):
        print(note)
    return status


if __name__ == "__main__":
    sys.exit(main())
