"""Charge of the last UP and DOWN pulse from one run of signoff's cp_step bench."""

import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from shunt_tiles.post import read_columns, report

# the deck's pulses, in s; widths are at half swing
PERIOD = 1e-6
UP_DELAY = 100e-9
DOWN_DELAY = 600e-9
WIDTH = 200e-9
EDGE = 1e-9


class Run(NamedTuple):
    name: str
    level: float | None
    periods: int


# the deck's three runs in order, with the output voltage each holds (None for VDD/2)
RUNS = (Run("cp_step_low.txt", 0.5, 2), Run("cp_step_mid.txt", None, 2), Run("cp_step_high.txt", 2.8, 16))
HOLD_SLACK = 1e-6
TIME_SLACK = 1e-12

COLUMNS = {"time": "time", "v(out)": "out", "i(vout)": "current", "v(xdut.idle)": "idle"}


class StepError(ValueError):
    pass


class Wave(NamedTuple):
    path: Path
    line: np.ndarray
    time: np.ndarray
    out: np.ndarray
    current: np.ndarray
    idle: np.ndarray


def read_wave(path):
    """One wrdata file of the deck, checked for its columns, its numbers and a time that runs forward."""
    path = Path(path)
    found, line = read_columns(path, StepError, list(COLUMNS), "cp_step", least=2, purpose="to integrate")
    columns = {field: found[name] for name, field in COLUMNS.items()}

    backwards = np.flatnonzero(np.diff(columns["time"]) < 0)
    if backwards.size:
        index = backwards[0] + 1
        raise StepError(f"{path} line {line[index]}: time {columns['time'][index]:g} s runs backwards")
    return Wave(path, line, **columns)


def read_run(folder):
    return [read_wave(Path(folder) / run.name) for run in RUNS]


def windows(periods):
    """UP and DOWN windows of the last period, each half a period long.

    The two tile the period, so the charge that flows between pulses is counted once, in one
    window or the other.
    """
    last = (periods - 1) * PERIOD
    return {"UP": (last, last + PERIOD / 2), "DOWN": (last + PERIOD / 2, last + PERIOD)}


def held_level(level, vdd):
    return vdd / 2 if level is None else level


def check_held(wave, want):
    off = np.flatnonzero(np.abs(wave.out - want) > HOLD_SLACK)
    if off.size:
        index = off[0]
        raise StepError(
            f"{wave.path} line {wave.line[index]}: the output is at {wave.out[index]:.6g} V, "
            f"where this run holds it at {want:.6g} V"
        )


def window_mask(wave, window, label):
    """The samples inside window, after checking that the written time covers it."""
    start, stop = window
    if start < wave.time[0] - TIME_SLACK or stop > wave.time[-1] + TIME_SLACK:
        raise StepError(
            f"{wave.path} lines {wave.line[0]} to {wave.line[-1]}: the {label} window of "
            f"{start * 1e6:g} to {stop * 1e6:g} us lies outside the written time of "
            f"{wave.time[0] * 1e6:g} to {wave.time[-1] * 1e6:g} us"
        )
    mask = (wave.time >= start) & (wave.time <= stop)
    if not mask.any():
        raise StepError(
            f"{wave.path} lines {wave.line[0]} to {wave.line[-1]}: no time point lies in the {label} window of "
            f"{start * 1e6:g} to {stop * 1e6:g} us"
        )
    return mask


def integral(time, value, start, stop):
    """Trapezoidal integral of value over start to stop, with both ends interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]))
    return float(np.trapezoid(values, points))


def pulse_charges(wave, periods):
    """Charge in pC of the last UP pulse into the output and of the last DOWN pulse out of it."""
    charges = {}
    for (label, window), sign in zip(windows(periods).items(), (1, -1)):
        mask = window_mask(wave, window, label)
        charge = sign * integral(wave.time, wave.current, *window) * 1e12
        if charge <= 0:
            lines = wave.line[mask]
            raise StepError(
                f"{wave.path} lines {lines[0]} to {lines[-1]}: the last {label} pulse moves {charge:.4g} pC, not the pump's way; "
                "check the deck's pulses and the sign of i(vout)"
            )
        charges[label] = charge
    return charges["UP"], charges["DOWN"]


def idle_step(wave, periods):
    mask = np.zeros(wave.time.shape, dtype=bool)
    for label, window in windows(periods).items():
        mask |= window_mask(wave, window, label)
    return float(np.max(np.abs(wave.idle[mask] - wave.out[mask])))


def figures(waves, vdd):
    """The mid run's charges, the worst mismatch over the three runs and the idle node's largest step."""
    if len(waves) != len(RUNS):
        raise StepError(f"{len(waves)} runs given, the deck writes {len(RUNS)}")
    mismatch = []
    levels = []
    charges = []
    for wave, run in zip(waves, RUNS):
        want = held_level(run.level, vdd)
        check_held(wave, want)
        up, down = pulse_charges(wave, run.periods)
        charges.append((up, down))
        levels.append(want)
        mismatch.append(abs(up - down) / ((up + down) / 2) * 100)
    worst = int(np.argmax(mismatch))
    mid = [run.level for run in RUNS].index(None)
    return {
        "q_up_pc": charges[mid][0],
        "q_dn_pc": charges[mid][1],
        "charge_mismatch_pct": mismatch[worst],
        "charge_mismatch_at_v": levels[worst],
        "idle_step_mv": max(idle_step(wave, run.periods) for wave, run in zip(waves, RUNS)) * 1e3,
    }


def main():
    return report("shunt_tiles.chargepump.cp_step", StepError, lambda folder, vdd: figures(read_run(folder), vdd))


if __name__ == "__main__":
    sys.exit(main())
