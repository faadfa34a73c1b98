"""Overshoot and settling of the charge pump's two loops from one run of signoff's cp_loop bench."""

import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from shunt_tiles.post import read_columns, report

# the deck's three runs, and the output level that each steps from or around
FILES = {"low": "cp_loop_low.txt", "mid": "cp_loop_mid.txt", "high": "cp_loop_high.txt"}
LOW_LEVEL = 0.5
HIGH_LEVEL = 2.8

TIME = "time"
OUT = "v(out)"
LOOPS = {"amp": "v(xdut.x)", "buf": "v(xdut.idle)"}

# A follower has settled once it stays within BAND of the output's step around its final value.
# It must do so within the first SETTLED_SHARE of each hold, or else the final value is not known.
BAND = 0.01
SETTLED_SHARE = 0.75

# smallest step of v(out) taken as a step, and how far a follower's step may end from it
MIN_STEP = 1e-3
REACH = 0.1


class StepError(ValueError):
    pass


class Record(NamedTuple):
    path: Path
    lines: np.ndarray
    time: np.ndarray
    out: np.ndarray
    followers: dict


class Response(NamedTuple):
    loop: str
    level: float
    out_step: float
    overshoot_pct: float
    settle_s: float


def levels(vdd):
    return {"low": LOW_LEVEL, "mid": vdd / 2, "high": HIGH_LEVEL}


def read_record(path):
    """One wrdata file of the deck: time, v(out) and each loop's follower."""
    path = Path(path)
    names = [TIME, OUT, *LOOPS.values()]
    found, lines = read_columns(path, StepError, names, "cp_loop", least=3, purpose="for a step response")
    time = found[TIME]
    for index in np.flatnonzero(np.diff(time) <= 0):
        raise StepError(f"{path} line {lines[index + 1]}: time {time[index + 1]:g} s does not follow {time[index]:g} s")

    followers = {loop: found[name] for loop, name in LOOPS.items()}
    return Record(path, lines, time, found[OUT], followers)


def crossing_time(time, values, index, target):
    """Time at which values passes target between samples index and index + 1."""
    start, stop = values[index], values[index + 1]
    share = (target - start) / (stop - start) if stop != start else 0.0
    return time[index] + share * (time[index + 1] - time[index])


def edges(record):
    """The output's steps, each as its first sample past half the step and the time it crosses there."""
    out = record.out
    if out.max() - out.min() < MIN_STEP:
        raise StepError(f"{record.path}: v(out) stays within {out.max() - out.min():.3g} V, so there is no step to follow")
    middle = (out.max() + out.min()) / 2
    above = out > middle
    found = []
    for index in np.flatnonzero(above[1:] != above[:-1]):
        found.append((int(index) + 1, crossing_time(record.time, out, index, middle)))
    return found


def settled_at(time, values, final, band):
    """Time from which values stay within band of final, or None if the last sample is outside."""
    error = np.abs(values - final)
    outside = np.flatnonzero(error > band)
    if outside.size == 0:
        return time[0]
    if outside[-1] == values.size - 1:
        return None
    return crossing_time(time, error, outside[-1], band)


def responses(record, level):
    """Overshoot and settling time of each loop for every step of the output in one record."""
    time, out = record.time, record.out
    steps = edges(record)
    span = f"{out.min():.4g} to {out.max():.4g} V"
    if not out.min() - MIN_STEP <= level <= out.max() + MIN_STEP:
        raise StepError(f"{record.path}: v(out) steps over {span}, which leaves out the run's level of {level:.4g} V")

    # holds between the steps; each ends at the last sample where v(out) is still at its level
    bounds = [0] + [after for after, _ in steps] + [time.size]
    holds = []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        held = np.median(out[start:stop])
        at_level = np.flatnonzero(np.abs(out[start:stop] - held) <= BAND * (out.max() - out.min()))
        holds.append((start, start + int(at_level[-1]), held))

    found = []
    for loop, values in record.followers.items():
        for number, (after, edge) in enumerate(steps):
            first, before_end, before_level = holds[number]
            _, end, after_level = holds[number + 1]
            out_step = after_level - before_level
            band = BAND * abs(out_step)
            where = f"{record.path}: {LOOPS[loop]} on the {out_step * 1e3:+.4g} mV step of v(out) at {edge * 1e6:.4g} us"

            # the hold before the step must have settled too, or the initial value is not known
            for start, stop in ((first, before_end), (after, end)):
                entered = None
                if stop - start >= 2:
                    entered = settled_at(time[start : stop + 1], values[start : stop + 1], values[stop], band)
                if entered is None or entered - time[start] > SETTLED_SHARE * (time[stop] - time[start]):
                    raise StepError(
                        f"{where}: the follower is not within {BAND:.0%} of the step for the last "
                        f"{1 - SETTLED_SHARE:.0%} of the hold from {time[start] * 1e6:.4g} to "
                        f"{time[stop] * 1e6:.4g} us (lines {record.lines[start]} to {record.lines[stop]}), "
                        "so the record is too short to settle"
                    )

            initial, final = values[before_end], values[end]
            step = final - initial
            if abs(step - out_step) > REACH * abs(out_step):
                raise StepError(
                    f"{where} moved {step * 1e3:+.4g} mV by line {record.lines[end]}, so it does not follow the output"
                )

            sign = 1.0 if out_step > 0 else -1.0
            overshoot = float(np.max((values[after : end + 1] - final) * sign)) / abs(out_step) * 100
            settle = settled_at(time[after : end + 1], values[after : end + 1], final, band) - edge
            found.append(Response(loop, level, out_step, overshoot, settle))
    return found


def worst(found, field):
    """The response with the largest value of field, the first of equals."""
    if not found:
        raise StepError("no step response to judge")
    return max(found, key=lambda response: getattr(response, field))


def figures(records, vdd):
    """records maps each of FILES' keys to its Record."""
    at = levels(vdd)
    found = [response for key, record in records.items() for response in responses(record, at[key])]
    results = {}
    for loop in LOOPS:
        own = [response for response in found if response.loop == loop]
        overshoot = worst(own, "overshoot_pct")
        settle = worst(own, "settle_s")
        results[f"{loop}_overshoot_pct"] = overshoot.overshoot_pct
        results[f"{loop}_overshoot_at_v"] = overshoot.level
        results[f"{loop}_overshoot_step_mv"] = overshoot.out_step * 1e3
        results[f"{loop}_settle_us"] = settle.settle_s * 1e6
        results[f"{loop}_settle_at_v"] = settle.level
        results[f"{loop}_settle_step_mv"] = settle.out_step * 1e3
    return results


def read_run(folder):
    return {key: read_record(Path(folder) / name) for key, name in FILES.items()}


def main():
    return report("shunt_tiles.chargepump.cp_loop", StepError, lambda folder, vdd: figures(read_run(folder), vdd))


if __name__ == "__main__":
    sys.exit(main())
