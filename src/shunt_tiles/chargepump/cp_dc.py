"""UP/DOWN current mismatch from one run of signoff's cp_dc bench."""

import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from shunt_tiles.post import read_columns, report

UP = "cp_dc_up.txt"
DOWN = "cp_dc_dn.txt"

# the deck's sweep of the output, in V
SWEEP_FROM = 0.5
SWEEP_TO = 2.8
SWEEP_STEP = 0.02
POINTS = round((SWEEP_TO - SWEEP_FROM) / SWEEP_STEP) + 1
SWEEP_SLACK = 1e-6

COLUMNS = {"v(out)": "out", "i(vout)": "current", "v(xdut.idle)": "idle"}


class SweepError(ValueError):
    pass


class Sweep(NamedTuple):
    path: Path
    out: np.ndarray
    current: np.ndarray
    idle: np.ndarray


def sweep_grid():
    return SWEEP_FROM + np.arange(POINTS) * SWEEP_STEP


def read_sweep(path):
    """One wrdata file of the deck, with the output voltage checked against the sweep grid."""
    path = Path(path)
    found, _ = read_columns(path, SweepError, list(COLUMNS), "cp_dc")
    columns = {field: found[name] for name, field in COLUMNS.items()}

    # sweep points
    grid = sweep_grid()
    out = columns["out"]
    for index, want in enumerate(grid):
        if index >= out.size or abs(out[index] - want) > SWEEP_SLACK:
            seen = f"{out[index]:g} V" if index < out.size else "nothing"
            raise SweepError(
                f"{path}: sweep point {index + 1} of {POINTS} should be {want:.3f} V, found {seen}; "
                f"the deck sweeps vout from {SWEEP_FROM} to {SWEEP_TO} V in {SWEEP_STEP} V steps"
            )
    if out.size > POINTS:
        raise SweepError(f"{path} has {out.size} sweep points, more than the {POINTS} of the deck's sweep")
    return Sweep(path, **columns)


def figures(up, down, vdd):
    """Currents in uA into the output for UP alone and out of it for DOWN alone, and their mismatch."""
    up_ua = up.current * 1e6
    down_ua = -down.current * 1e6

    # the output source takes in what UP sources and gives what DOWN sinks
    for label, sweep, current in (("UP", up, up_ua), ("DOWN", down, down_ua)):
        wrong = np.flatnonzero(current <= 0)
        if wrong.size:
            index = wrong[0]
            raise SweepError(
                f"{sweep.path}: the {label} current at {sweep.out[index]:.3f} V is {current[index]:.4g} uA, "
                "not flowing the pump's way; check the deck's logic levels and the sign of i(vout)"
            )

    mismatch = np.abs(up_ua - down_ua) / ((up_ua + down_ua) / 2) * 100
    worst = int(np.argmax(mismatch))

    half = vdd / 2
    if not SWEEP_FROM <= half <= SWEEP_TO:
        raise SweepError(f"VDD/2 = {half:g} V lies outside the sweep of {SWEEP_FROM} to {SWEEP_TO} V")
    idle_error = max(np.max(np.abs(sweep.idle - sweep.out)) for sweep in (up, down)) * 1e3
    return {
        "mismatch_pct": float(mismatch[worst]),
        "mismatch_at_v": float(up.out[worst]),
        "i_up_ua": float(np.interp(half, up.out, up_ua)),
        "i_dn_ua": float(np.interp(half, down.out, down_ua)),
        "idle_error_mv": float(idle_error),
    }


def main():
    return report("shunt_tiles.chargepump.cp_dc", SweepError, lambda folder, vdd: figures(read_sweep(folder / UP), read_sweep(folder / DOWN), vdd))


if __name__ == "__main__":
    sys.exit(main())
