"""Frequencies, gain and duty cycle from one run of signoff's vco bench."""

import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from shunt_tiles.post import read_columns, report

FILES = {"low": "vco_low.txt", "high": "vco_high.txt", "below": "vco_below.txt", "centre": "vco_centre.txt", "above": "vco_above.txt"}
COLUMNS = ("time", "v(clk)", "v(vctrl)")

# control voltages that the deck sets, in V
VCTRL_LOW = 0.6
VCTRL_HIGH = 2.7
SPREAD = 0.05
VCTRL_SLACK = 1e-6

# the deck passes the searched voltages to alterparam as text of six digits
SEARCH_SLACK = 1e-4

TARGET_GHZ = 1.0

# A window must hold this many whole periods, and its last edge must come within two periods
# of its end, so that a ring that dies out is not measured from its first cycles.
LEAST_PERIODS = 5
STALL_PERIODS = 2.0

# clk must cross these fractions of VDD in every period of the window
SWING_LOW = 0.1
SWING_HIGH = 0.9


class VcoError(ValueError):
    pass


class Wave(NamedTuple):
    path: Path
    time: np.ndarray
    clk: np.ndarray
    vctrl: float


def read_wave(path):
    path = Path(path)
    found, _ = read_columns(path, VcoError, list(COLUMNS), "vco", least=3)
    time, clk, vctrl = (found[name] for name in COLUMNS)
    if np.any(np.diff(time) <= 0):
        raise VcoError(f"{path}: time does not rise from row to row; the deck must linearize before wrdata")
    if np.ptp(vctrl) > VCTRL_SLACK:
        raise VcoError(f"{path}: v(vctrl) moves by {np.ptp(vctrl):.3g} V within the run; the deck holds it")
    return Wave(path, time, clk, float(vctrl[0]))


def crossings(time, values, level, rising):
    """Times at which values cross level, rising or falling, by linear interpolation."""
    above = values >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def measure(wave, vdd):
    """Frequency in GHz and share of each period spent high in %, over the whole periods of the window."""
    half = vdd / 2
    rises = crossings(wave.time, wave.clk, half, rising=True)
    falls = crossings(wave.time, wave.clk, half, rising=False)
    if rises.size < LEAST_PERIODS + 1:
        raise VcoError(f"{wave.path}: clk rises through {half:g} V only {rises.size} times at vctrl = {wave.vctrl:g} V, "
                       f"too few for {LEAST_PERIODS} periods; the ring does not oscillate")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    last_edge = max(rises[-1], falls[-1] if falls.size else rises[-1])
    if wave.time[-1] - last_edge > STALL_PERIODS * period:
        raise VcoError(f"{wave.path}: clk has not switched for the last {(wave.time[-1] - last_edge) * 1e9:.3g} ns, "
                       f"over {STALL_PERIODS:g} periods of {period * 1e9:.3g} ns; the ring stops at vctrl = {wave.vctrl:g} V")

    # swing and high time of each whole period
    highs = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = (wave.time >= start) & (wave.time <= end)
        if wave.clk[inside].min() > SWING_LOW * vdd or wave.clk[inside].max() < SWING_HIGH * vdd:
            raise VcoError(f"{wave.path}: clk swings only from {wave.clk[inside].min():.3g} to {wave.clk[inside].max():.3g} V "
                           f"in the period from {start * 1e9:.4g} ns, not rail to rail")
        fall = falls[(falls > start) & (falls < end)]
        if fall.size != 1:
            raise VcoError(f"{wave.path}: clk falls {fall.size} times in the period from {start * 1e9:.4g} ns")
        highs.append(fall[0] - start)
    duty = float(np.sum(highs) / (rises[-1] - rises[0]) * 100)
    return 1e-9 / period, duty


def expect_vctrl(wave, want, slack=VCTRL_SLACK):
    if abs(wave.vctrl - want) > slack:
        raise VcoError(f"{wave.path}: vctrl is {wave.vctrl:g} V, the deck sets {want:g} V")


def figures(waves, vdd):
    """The bench's figures from the five runs, keyed as FILES."""
    expect_vctrl(waves["low"], VCTRL_LOW)
    expect_vctrl(waves["high"], VCTRL_HIGH)
    centre = waves["centre"].vctrl
    expect_vctrl(waves["below"], centre - SPREAD, SEARCH_SLACK)
    expect_vctrl(waves["above"], centre + SPREAD, SEARCH_SLACK)

    measured = {name: measure(wave, vdd) for name, wave in waves.items()}
    below, above = measured["below"][0], measured["above"][0]
    kvco = (above - below) / (waves["above"].vctrl - waves["below"].vctrl)
    if kvco <= 0:
        raise VcoError(f"the frequency falls from {below:.4g} to {above:.4g} GHz as vctrl rises across "
                       f"{centre:.4g} V, so there is no gain to measure")
    if not below <= TARGET_GHZ <= above:
        raise VcoError(f"{TARGET_GHZ:g} GHz lies outside {below:.4g} to {above:.4g} GHz, 50 mV either side of "
                       f"vctrl = {centre:.4g} V; the deck's bisection missed it")
    return {
        "f_low_ghz": measured["low"][0],
        "f_high_ghz": measured["high"][0],
        "vctrl_1ghz_v": waves["below"].vctrl + (TARGET_GHZ - below) / kvco,
        "kvco_ghz_v": kvco,
        "duty_pct": measured["centre"][1],
    }


def figures_of(folder, vdd):
    return figures({name: read_wave(Path(folder) / file) for name, file in FILES.items()}, vdd)


def main():
    return report("shunt_tiles.pll.vco_post", VcoError, figures_of)


if __name__ == "__main__":
    sys.exit(main())
