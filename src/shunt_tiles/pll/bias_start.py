"""Start-up time and final current of the bias cell from one run of signoff's bias_start bench."""

import sys
from pathlib import Path

import numpy as np

from shunt_tiles.post import read_columns, report

WAVEFORM = "bias_start.txt"
COLUMNS = {"i(vcp)": "iref_cp", "i(vvco)": "iref_vco"}

# the deck's run, in s
RUN_END = 10e-6
TIME_SLACK = 1e-9

# the final current is the mean over the last microsecond, which must hold within STEADY of it
FINAL_WINDOW = 1e-6
STEADY = 0.02
BAND = 0.10

# below this the reference has not started; the cell is sized for 50 uA
RUNNING_UA = 25.0


class StartError(ValueError):
    pass


def settle_time(time, current, label):
    """Final current in uA and the time in s after which it stays within BAND of it.

    A reference that never starts gives the end of the run as its start, a lower bound that fails
    the row, because signoff counts a run that prints no figure as an error and not as a miss.
    """
    final_rows = time >= time[-1] - FINAL_WINDOW
    final = float(np.mean(current[final_rows]))
    if final < RUNNING_UA:
        return final, float(time[-1])
    drift = np.max(np.abs(current[final_rows] - final)) / final
    if drift > STEADY:
        raise StartError(f"{label} still moves by {drift * 100:.2g} % of {final:.4g} uA over the last "
                         f"{FINAL_WINDOW * 1e6:g} us, more than {STEADY * 100:g} %, so it has not settled")

    outside = np.flatnonzero(np.abs(current - final) > BAND * final)
    if outside.size == 0:
        return final, float(time[0])
    last = outside[-1]

    # linear crossing of the band edge between the last sample outside and the next
    edge = final * (1 + BAND) if current[last] > final else final * (1 - BAND)
    fraction = (edge - current[last]) / (current[last + 1] - current[last])
    return final, float(time[last] + fraction * (time[last + 1] - time[last]))


def figures(path):
    path = Path(path)
    found, _ = read_columns(path, StartError, ["time", *COLUMNS], "bias_start", least=2, purpose="for a start-up run")
    time = found["time"]
    if np.any(np.diff(time) <= 0):
        raise StartError(f"{path}: time does not rise at every row")
    if abs(time[0]) > TIME_SLACK or time[-1] < RUN_END - TIME_SLACK:
        raise StartError(f"{path} covers {time[0] * 1e6:g} to {time[-1] * 1e6:g} us; the deck runs from 0 to {RUN_END * 1e6:g} us")

    # The outputs source into the loads, which ngspice reports as positive current in the sources.
    results = {}
    starts = []
    for name, label in COLUMNS.items():
        final, start = settle_time(time, found[name] * 1e6, label)
        results[label] = final
        starts.append(start)
    return {
        "start_us": max(starts) * 1e6,
        "iref_ua": results["iref_cp"],
        "iref_vco_ua": results["iref_vco"],
    }


def main():
    return report("shunt_tiles.pll.bias_start", StartError, lambda folder, vdd: figures(folder / WAVEFORM))


if __name__ == "__main__":
    sys.exit(main())
