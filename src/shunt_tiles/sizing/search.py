"""Refinement search that starts from the formula's last stage.

The first round brackets every shape of a small grid of stage counts and efforts at the
formula's width and at BRACKET times it, next to the formula's and the optimum's own chains. The bracket
fits t = a + b / W for each shape, the fall against the last-stage NMOS width and the
rise against its PMOS width. Each later round keeps b, takes a from the shape's latest
point, and moves the shape to the width and gamma that put both edges on the target. A
round is one edge deck at the slow corner and one PRBS7 energy deck at 3.63 V, run side
by side, and the chain with the lowest energy among those that hold every limit wins,
whatever its stage count. Energy is the objective and not a limit here.
"""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from shunt_tiles.sizing import benches
from shunt_tiles.sizing.chain import Shape, input_capacitance_ff, stages

# Limits held in the model. It carries the layout's parasitics and matches the extracted
# edges within about 1 %, so the edges are held 3 % under the 200 ps of the specification.
T_OUT_MAX_PS = 194.0
T_INNER_MAX_PS = 0.6 * benches.BIT_PS
# Signoff holds the input at 20 fF at every corner, and ff at -40 C and 3.63 V reads about
# 0.7 fF over this bench's corner, so the input with its wiring keeps about 1.3 fF clear of that.
C_IN_MAX_FF = 18.0
PULSE_PEAK_MIN_PCT = 95.0
PULSE_WIDTH_PS = (0.8 * benches.BIT_PS, 1.2 * benches.BIT_PS)

# Aim a little under the limit, so that the width grid and the fit's error stay inside it.
TARGET_PS = 192.0
CONVERGED_PS = 3.0

# Efforts of the last interface and of every earlier one, by stage count. Six stages take
# lower early efforts: at 2.2 their small first stages, slowed by wiring that does not
# shrink with them, already break the inner-node limit, and at 1.8 the input still holds.
EFFORTS = {
    4: {"last": (1.8, 2.2, 2.6), "early": (2.2, 2.6, 3.0)},
    6: {"last": (1.8, 2.2, 2.6), "early": (1.8, 2.0, 2.2)},
}
BRACKET = 1.5
# chains of round one that are reported but never followed
STARTS = ("formula", "optimum")
GAMMA_RANGE = (1.5, 4.0)
ROUNDS = 4
# Round one's 38 chains and three full rounds of 18 fit, at about 80 s on two cores.
MAX_CANDIDATES = 96
WORKERS = 2


class SizingError(RuntimeError):
    pass


def grid():
    """Label, stage count and efforts of every shape that the search follows."""
    return [
        (f"n{count}_fl{effort_last}_fe{effort_early}", count, effort_last, effort_early)
        for count, efforts in EFFORTS.items()
        for effort_last in efforts["last"]
        for effort_early in efforts["early"]
    ]


LIMIT_OF_FIGURE = {
    "t_rise_ps": "t_rise",
    "t_fall_ps": "t_fall",
    "t_inner_ps": "t_inner",
    "c_in_ff": "c_in",
    "pulse_high_peak_pct": "pulse_swing",
    "pulse_low_trough_pct": "pulse_swing",
    "pulse_high_width_ps": "pulse_width",
    "pulse_low_width_ps": "pulse_width",
    "energy_pj_bit": "energy",
}


def violations(candidate):
    """Names of the limits that a simulated candidate breaks, or whose figure is not a number."""
    low, high = PULSE_WIDTH_PS
    # an energy of None was not simulated, and pick passes over it
    present = [key for key in LIMIT_OF_FIGURE if not (key == "energy_pj_bit" and candidate[key] is None)]
    broken = [LIMIT_OF_FIGURE[key] for key in present if not math.isfinite(candidate[key])]
    checks = (
        ("t_rise", candidate["t_rise_ps"] > T_OUT_MAX_PS),
        ("t_fall", candidate["t_fall_ps"] > T_OUT_MAX_PS),
        ("t_inner", candidate["t_inner_ps"] > T_INNER_MAX_PS),
        ("c_in", candidate["c_in_ff"] > C_IN_MAX_FF),
        ("pulse_swing", candidate["pulse_high_peak_pct"] < PULSE_PEAK_MIN_PCT),
        ("pulse_swing", candidate["pulse_low_trough_pct"] > 100 - PULSE_PEAK_MIN_PCT),
        ("pulse_width", not low <= candidate["pulse_high_width_ps"] <= high),
        ("pulse_width", not low <= candidate["pulse_low_width_ps"] <= high),
    )
    broken += [name for name, failed in checks if failed]
    return list(dict.fromkeys(broken))


def order_key(candidate):
    shape = candidate["shape"]
    return (candidate["energy_pj_bit"], shape["stage_count"], shape["wn_last_um"], shape["effort_last"],
            shape["effort_early"], shape["gamma"])


def nearest(candidates):
    """The simulated candidate that breaks the fewest limits, or None."""
    simulated = [candidate for candidate in candidates if candidate["energy_pj_bit"] is not None]
    if not simulated:
        return None
    return min(simulated, key=lambda candidate: (len(violations(candidate)), order_key(candidate)))


def misses(candidates):
    """How many candidates break each limit, and the simulated candidate that breaks the fewest."""
    counts = {}
    for candidate in candidates:
        for name in violations(candidate):
            counts[name] = counts.get(name, 0) + 1
    broken = ", ".join(f"{name} by {count}" for name, count in sorted(counts.items(), key=lambda item: -item[1]))
    closest = nearest(candidates)
    if closest is None:
        return f"limits broken: {broken or 'none'}; no candidate has a simulated energy"
    figures = ", ".join(f"{key} {closest[key]:.1f}" for key in ("t_rise_ps", "t_fall_ps", "t_inner_ps", "c_in_ff"))
    return (f"limits broken: {broken or 'none'}; nearest: {closest['label']} of round {closest['round']} "
            f"breaks {', '.join(violations(closest)) or 'nothing'} ({figures}, {closest['energy_pj_bit']:.3f} pJ)")


def pick(candidates):
    """The candidate with the lowest energy among those that hold every limit and have an energy."""
    holding = [candidate for candidate in candidates if not violations(candidate) and candidate["energy_pj_bit"] is not None]
    if not holding:
        raise SizingError(
            f"none of {len(candidates)} candidates holds every limit with a simulated energy; {misses(candidates)}")
    return min(holding, key=order_key)


BEST_KEYS = ("label", "round", "stages", "t_rise_ps", "t_fall_ps", "t_inner_ps", "c_in_ff", "energy_pj_bit",
             "pulse_high_width_ps", "pulse_low_width_ps")


def best_by_stage_count(candidates):
    """Per stage count, the chain that pick would take among that count alone.

    A count without a holding chain shows its nearest miss and what that breaks, and a
    count without any simulated energy shows no chain.
    """
    counts = sorted({candidate["shape"]["stage_count"] for candidate in candidates})
    rows = []
    for count in counts:
        group = [candidate for candidate in candidates if candidate["shape"]["stage_count"] == count]
        try:
            chosen = pick(group)
        except SizingError:
            chosen = nearest(group)
        row = {"stage_count": count, "candidates": len(group)}
        if chosen is None:
            row["holds_limits"] = False
        else:
            row.update(holds_limits=not violations(chosen), violations=violations(chosen))
            row.update({key: chosen[key] for key in BEST_KEYS})
        rows.append(row)
    return rows


def run_round(chains, folder, with_energy):
    """Edge figures of every chain and the energy of those flagged, from two ngspice runs side by side."""
    folder = Path(folder)
    energy_chains = [chain for chain, flag in zip(chains, with_energy) if flag]
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        edges = pool.submit(benches.run_edges, chains, folder / "edges")
        energy = pool.submit(benches.run_energy, energy_chains, folder / "energy") if energy_chains else None
        edge_figures = edges.result()
        energies = iter(energy.result() if energy else [])
    return [dict(figures, energy_pj_bit=next(energies) if flag else None) for figures, flag in zip(edge_figures, with_energy)]


def fit(points, width_key, time_key):
    """Coefficients a and b of t = a + b / W through the two points, or None."""
    (w1, t1), (w2, t2) = [(point[width_key], point[time_key]) for point in points]
    if abs(w1 - w2) < 1e-6 * max(w1, w2):
        return None
    b = (t1 - t2) / (1 / w1 - 1 / w2)
    if b <= 0:
        return None
    return t1 - b / w1, b


def project(latest, slopes, effort_last, effort_early, stage_count, target=TARGET_PS):
    """The shape whose edges the slopes put on the target from the latest point, or None."""
    widths = []
    for (width_key, time_key), slope in zip((("wn_last_total", "t_fall_ps"), ("wp_last_total", "t_rise_ps")), slopes):
        intrinsic = latest[time_key] - slope / latest[width_key]
        if intrinsic >= target:
            return None
        widths.append(slope / (target - intrinsic))
    wn, wp = widths
    gamma = min(max(wp / wn, GAMMA_RANGE[0]), GAMMA_RANGE[1])
    return Shape(wn, effort_last, effort_early, gamma, stage_count)


def converged(candidate):
    slowest = max(candidate["t_rise_ps"], candidate["t_fall_ps"])
    return not violations(candidate) and slowest >= TARGET_PS - CONVERGED_PS


class Search:
    """One search: its candidates, rounds and ngspice run count."""

    def __init__(self, calibration, formula_result, folder, runner=run_round, max_candidates=MAX_CANDIDATES,
                 optimum=None):
        self.calibration = calibration
        self.formula = formula_result
        self.optimum = optimum
        self.folder = Path(folder)
        self.runner = runner
        self.max_candidates = max_candidates
        self.candidates = []
        self.runs = 0
        self.notes = []

    def evaluate(self, round_number, labelled_shapes):
        room = self.max_candidates - len(self.candidates)
        if len(labelled_shapes) > room:
            left_out = ", ".join(label for label, _ in labelled_shapes[room:])
            self.notes.append(f"round {round_number}: the candidate budget leaves out {left_out}")
            labelled_shapes = labelled_shapes[:room]
        if not labelled_shapes:
            return []
        chains = [stages(shape) for _, shape in labelled_shapes]
        # The bracket points only feed the fits, so of round one only the two starting chains get an energy run.
        with_energy = [round_number > 1 or label in STARTS for label, _ in labelled_shapes]
        results = self.runner(chains, self.folder / f"round{round_number}", with_energy)
        self.runs += 2 if any(with_energy) else 1
        added = []
        for (label, shape), chain, figures in zip(labelled_shapes, chains, results):
            candidate = {
                "round": round_number,
                "label": label,
                "shape": shape.as_dict(),
                "stages": [item.as_dict() for item in chain],
                "wn_last_total": round(chain[-1].wn_total, 4),
                "wp_last_total": round(chain[-1].wp_total, 4),
                "c_in_estimate_ff": round(input_capacitance_ff(chain[0], self.calibration), 3),
                **{key: None if value is None else round(value, 4) for key, value in figures.items()},
            }
            candidate["violations"] = violations(candidate)
            self.candidates.append(candidate)
            added.append(candidate)
        return added

    def history(self, label):
        return [candidate for candidate in self.candidates if candidate["label"] == label]

    def first_round(self):
        wn = self.formula["wn_last_um"]
        gamma = self.formula["gamma"]
        effort = self.formula["effort"]
        shapes = [("formula", Shape(wn, effort, effort, gamma))]
        if self.optimum is not None:
            shapes.append(("optimum", self.optimum))
        for label, count, effort_last, effort_early in grid():
            for scale in (1.0, BRACKET):
                shapes.append((label, Shape(wn * scale, effort_last, effort_early, gamma, count)))
        return shapes

    def slopes(self, label):
        """The b of the fall and rise fits through the shape's two bracket points."""
        bracket = [candidate for candidate in self.history(label) if candidate["round"] == 1]
        if len(bracket) != 2:
            return None
        fall = fit(bracket, "wn_last_total", "t_fall_ps")
        rise = fit(bracket, "wp_last_total", "t_rise_ps")
        if fall is None or rise is None:
            return None
        return fall[1], rise[1]

    def next_round(self, round_number):
        proposals = []
        try:
            best = pick(self.candidates)
        except SizingError:
            best = None
        for label, count, effort_last, effort_early in grid():
            history = self.history(label)
            # a shape that the candidate budget left out of its round is not followed
            if not history or history[-1]["round"] < round_number - 1:
                continue
            latest = history[-1]
            # Round one runs at the calibrated gamma, so only a projected point can rule a shape out.
            if latest["round"] > 1:
                if {"t_inner", "pulse_swing", "pulse_width"} & set(latest["violations"]):
                    self.notes.append(f"round {round_number}: {label} dropped, it breaks {', '.join(latest['violations'])}")
                    continue
                if converged(latest):
                    continue
                # Closing the edges needs more drive, which only adds energy. The best shape itself
                # is followed until it converges.
                if best is not None and best["label"] != label and latest["energy_pj_bit"] >= best["energy_pj_bit"]:
                    self.notes.append(f"round {round_number}: {label} dropped, it already draws more than {best['label']}")
                    continue
            slopes = self.slopes(label)
            shape = None if slopes is None else project(latest, slopes, effort_last, effort_early, count)
            if shape is None:
                self.notes.append(f"round {round_number}: {label} dropped, its fit does not reach {TARGET_PS} ps")
                continue
            chain = stages(shape)
            c_in = input_capacitance_ff(chain[0], self.calibration)
            if c_in > C_IN_MAX_FF:
                self.notes.append(f"round {round_number}: {label} dropped, it needs {c_in:.1f} fF at the input")
                continue
            if any(candidate["stages"] == [item.as_dict() for item in chain] for candidate in self.candidates):
                continue
            proposals.append((label, shape))
        return proposals

    def run(self):
        self.evaluate(1, self.first_round())
        for round_number in range(2, ROUNDS + 1):
            if not self.evaluate(round_number, self.next_round(round_number)):
                break
        return pick(self.candidates)
