"""Refinement search over chains of four, five and six stages, with an effort for each interface and a gamma for each stage.

Round one runs a few seeds of each stage count at two widths of the last stage, which gives the
slope of each output edge against the width that drives it. Every later round takes the best chain
of each count, moves its last stage so that both edges land on the target, and tries it with each
interface effort and each earlier stage's gamma moved up and down by a step that shrinks from round
to round. A round is an edge deck at the slow corner with the kit's high wiring (hrhc) for every
chain, then, for the chains whose edges and pulses hold, three PRBS7 decks: ff, -40 C, 3.63 V with
the low wiring (lrlc) for one energy and the input, ss, 100 C, 3.63 V with hrhc wiring for the other
energy, and the slow corner with hrhc wiring and every inner net 5 % heavier for the eye. Of the
chains that hold every limit, the one whose larger energy is lowest wins, once the n-well current of
its PMOS holds at every corner.
"""

import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from shunt_tiles.driver.prbs import BIT_PS
from shunt_tiles.driver.sizing import benches, parasitics
from shunt_tiles.driver.sizing.chain import Shape, from_dict, inner_ff, shape_from_dict, stages

# Limits held in the model. It carries the layout's parasitics and follows the extracted edges
# within 2 % in each wiring style, so the edges are held 3 % under the 200 ps of the specification.
T_OUT_MAX_PS = 194.0
# Signoff holds the input at 20 fF at every corner with nominal wiring. The search holds it at ff,
# where the gates are largest, in the run with lrlc wiring, whose input net is lighter than nominal.
C_IN_MAX_FF = 18.0
PULSE_PEAK_MIN_PCT = 95.0
PULSE_WIDTH_PS = (0.8 * BIT_PS, 1.2 * BIT_PS)
# The eye falls steeply once the early stages are too small, so it is held with every inner net
# 5 % heavier than the model at the high wiring corner.
EYE_MIN_PCT = 95.0
INNER_MARGIN = 0.05
WELL_MAX_SHARE = 0.01

# Aim a little under the limit, so that the width grid and the fit's error stay inside it.
TARGET_PS = 192.0

# the model's wiring in each of Magic's extraction styles
WIRING = {
    "nominal": parasitics.LAYOUT,
    "hrhc": parasitics.LAYOUT_HRHC,
    "lrlc": parasitics.LAYOUT_LRLC,
}

# corner, temperature, supply and wiring of each bench
CORNERS = {
    "edges": ("ss", 100, 2.97, "hrhc"),
    "eye": ("ss", 100, 2.97, "hrhc"),
    "energy_ff": ("ff", -40, 3.63, "lrlc"),
    "energy_ss": ("ss", 100, 3.63, "hrhc"),
}
WELL_CORNERS = (("tt", 27), ("ss", 100), ("ff", -40), ("sf", 27), ("fs", 27))
WELL_VDD = 3.63
WELL_WIRING = "nominal"

# Seeds: the last NMOS width, the effort of each interface and the gamma of each stage. With the
# tile's wiring, a four-stage chain that keeps its input at 18 fF leaves the first stages too slow
# for the eye through the source inverter, so the five- and six-stage seeds carry most of the search.
# The five-stage seeds are the six-stage ones with their second and third stages merged, which
# keeps the input and the path effort.
SEEDS = {
    4: [
        (36.0, (2.86, 2.64, 2.08), (2.72, 1.98, 1.78, 2.44)),
        (36.0, (2.4, 2.4, 2.2), (2.0, 2.0, 2.0, 2.4)),
    ],
    5: [
        (34.0, (2.2, 3.24, 1.8, 1.9), (1.6, 1.6, 1.6, 1.6, 2.5)),
        (34.0, (1.8, 3.24, 1.8, 1.6), (2.6, 2.6, 2.6, 2.6, 2.5)),
    ],
    6: [
        (34.0, (2.2, 1.8, 1.8, 1.8, 1.9), (1.6, 1.6, 1.6, 1.6, 1.6, 2.5)),
        (34.0, (1.8, 1.8, 1.8, 1.8, 1.6), (2.6, 2.6, 2.6, 2.6, 2.6, 2.5)),
    ],
}
BRACKET = 1.5
STEPS = (0.2, 0.12, 0.07, 0.04)
ROUNDS = 1 + len(STEPS)
GAMMA_RANGE = (1.0, 4.0)
EFFORT_RANGE = (1.3, 6.0)
# round one's 2 starts and 12 seeds, and four rounds of 1 + 2 (3 + 3), 1 + 2 (4 + 4) and 1 + 2 (5 + 5) chains
MAX_CANDIDATES = 220
WELL_TRIES = 4
WORKERS = 2

# chains of round one that are reported but never followed
STARTS = ("formula", "optimum")
EDGE_KEYS = ("t_rise_ps", "t_fall_ps", "t_inner_ps", "pulse_high_peak_pct", "pulse_low_trough_pct",
             "pulse_high_width_ps", "pulse_low_width_ps")
# figures of the three PRBS runs
RUN_KEYS = ("energy_ff_lrlc_pj_bit", "energy_ss_hrhc_pj_bit", "c_in_ff", "eye_pct")
# energy_pj_bit is the objective, the larger of the two energies
PRBS_KEYS = ("energy_pj_bit", *RUN_KEYS)
# the relative miss of a PRBS limit that a chain has no figure for
PRBS_MISS = 1.0


class SizingError(RuntimeError):
    pass


def known(value):
    return value is not None and math.isfinite(value)


def objective(figures):
    """The larger of the energy at ff with lrlc wiring and at ss with hrhc wiring, or nan unless both are finite."""
    energies = (figures["energy_ff_lrlc_pj_bit"], figures["energy_ss_hrhc_pj_bit"])
    if not all(known(value) for value in energies):
        return math.nan
    return max(energies)


def edge_violations(candidate):
    low, high = PULSE_WIDTH_PS
    broken = [key for key in EDGE_KEYS if not math.isfinite(candidate[key])]
    checks = (
        ("t_rise", candidate["t_rise_ps"] > T_OUT_MAX_PS),
        ("t_fall", candidate["t_fall_ps"] > T_OUT_MAX_PS),
        ("pulse_swing", candidate["pulse_high_peak_pct"] < PULSE_PEAK_MIN_PCT),
        ("pulse_swing", candidate["pulse_low_trough_pct"] > 100 - PULSE_PEAK_MIN_PCT),
        ("pulse_width", not low <= candidate["pulse_high_width_ps"] <= high),
        ("pulse_width", not low <= candidate["pulse_low_width_ps"] <= high),
    )
    return list(dict.fromkeys([f"{key} not finite" for key in broken] + [name for name, failed in checks if failed]))


def violations(candidate):
    """Names of the limits that a candidate breaks; a candidate without PRBS figures breaks 'prbs'."""
    broken = edge_violations(candidate)
    if any(candidate.get(key) is None for key in PRBS_KEYS):
        return broken + ["prbs not run"]
    if not all(math.isfinite(candidate[key]) for key in PRBS_KEYS):
        return broken + ["prbs not finite"]
    if candidate["c_in_ff"] > C_IN_MAX_FF:
        broken.append("c_in")
    if candidate["eye_pct"] < EYE_MIN_PCT:
        broken.append("eye")
    return broken


def order_key(candidate):
    return (candidate["energy_pj_bit"], candidate["shape"]["stage_count"], candidate["label"])


def holding(candidates):
    return sorted((candidate for candidate in candidates if not violations(candidate)), key=order_key)


def pick(candidates):
    """The candidate with the lowest objective energy among those that hold every limit."""
    found = holding(candidates)
    if not found:
        raise SizingError(f"none of {len(candidates)} candidates holds every limit; {misses(candidates)}")
    return found[0]


def shortfall(candidate):
    """How far a candidate lies outside its limits, as the sum of each miss relative to its limit.

    The eye's miss is taken in points of 100 %. A chain whose edges fail runs no PRBS, and it counts
    as missing both PRBS limits, the input and the eye, by one whole limit each (PRBS_MISS), as does
    a chain with any PRBS figure that is not finite. For example, a chain 0.5 ps over an edge without
    PRBS figures scores 0.5 / 194 + 2 = 2.003, while a chain that holds its edges and reads an eye of
    93 % scores 0.02, so the search follows the chain that ran PRBS. An edge figure that is not
    finite scores infinity.
    """
    low, high = PULSE_WIDTH_PS
    figures = [candidate[key] for key in EDGE_KEYS]
    if not all(math.isfinite(value) for value in figures):
        return math.inf
    misses = [
        (candidate["t_rise_ps"] - T_OUT_MAX_PS) / T_OUT_MAX_PS,
        (candidate["t_fall_ps"] - T_OUT_MAX_PS) / T_OUT_MAX_PS,
        (PULSE_PEAK_MIN_PCT - candidate["pulse_high_peak_pct"]) / 100,
        (candidate["pulse_low_trough_pct"] - (100 - PULSE_PEAK_MIN_PCT)) / 100,
        (low - candidate["pulse_high_width_ps"]) / low,
        (low - candidate["pulse_low_width_ps"]) / low,
        (candidate["pulse_high_width_ps"] - high) / high,
        (candidate["pulse_low_width_ps"] - high) / high,
    ]
    if all(known(candidate.get(key)) for key in PRBS_KEYS):
        misses += [(candidate["c_in_ff"] - C_IN_MAX_FF) / C_IN_MAX_FF, (EYE_MIN_PCT - candidate["eye_pct"]) / 100]
    else:
        misses += [PRBS_MISS, PRBS_MISS]
    return sum(max(0.0, miss) for miss in misses)


def nearest(candidates):
    """The candidate that lies least outside its limits, the slowest edge nearest the target first."""
    if not candidates:
        return None

    def closeness(candidate):
        slowest = max(candidate["t_rise_ps"], candidate["t_fall_ps"])
        return (shortfall(candidate), abs(slowest - TARGET_PS) if math.isfinite(slowest) else math.inf,
                candidate["label"])

    return min(candidates, key=closeness)


def misses(candidates):
    counts = {}
    for candidate in candidates:
        for name in violations(candidate):
            counts[name] = counts.get(name, 0) + 1
    broken = ", ".join(f"{name} by {count}" for name, count in sorted(counts.items(), key=lambda item: -item[1]))
    closest = nearest(candidates)
    if closest is None:
        return "no candidate was run"
    return f"limits broken: {broken or 'none'}; nearest: {closest['label']} breaks {', '.join(violations(closest))}"


BEST_KEYS = ("label", "round", "stages", "shape", *EDGE_KEYS, *PRBS_KEYS)


def best_by_stage_count(candidates):
    """Per stage count, the chain that pick would take among that count alone, or its nearest miss."""
    rows = []
    for count in sorted({candidate["shape"]["stage_count"] for candidate in candidates}):
        group = [candidate for candidate in candidates if candidate["shape"]["stage_count"] == count]
        found = holding(group)
        chosen = found[0] if found else nearest(group)
        row = {"stage_count": count, "candidates": len(group), "holds_limits": bool(found),
               "violations": violations(chosen)}
        row.update({key: chosen.get(key) for key in BEST_KEYS})
        rows.append(row)
    return rows


def fit(points, width_key, time_key):
    """Coefficients a and b of t = a + b / W through the two points, or None."""
    (w1, t1), (w2, t2) = [(point[width_key], point[time_key]) for point in points]
    if abs(w1 - w2) < 1e-6 * max(w1, w2) or not (math.isfinite(t1) and math.isfinite(t2)):
        return None
    b = (t1 - t2) / (1 / w1 - 1 / w2)
    if b <= 0:
        return None
    return t1 - b / w1, b


def project(candidate, slopes, target=TARGET_PS):
    """The candidate's shape with the last stage moved so that both edges land on the target."""
    shape = shape_from_dict(candidate["shape"])
    widths = []
    for (width_key, time_key), slope in zip((("wn_last_total", "t_fall_ps"), ("wp_last_total", "t_rise_ps")), slopes):
        width = candidate[width_key]
        intrinsic = candidate[time_key] - slope / width
        # an edge that the slope says no width can reach grows the stage by half and tries again
        widths.append(slope / (target - intrinsic) if intrinsic < target - 1 else 1.5 * width)
    wn, wp = widths
    gamma = min(max(wp / wn, GAMMA_RANGE[0]), GAMMA_RANGE[1])
    return Shape(wn, shape.efforts, shape.gammas[:-1] + (gamma,))


def clamp(value, bounds):
    return min(max(value, bounds[0]), bounds[1])


def neighbours(shape, step):
    """The shape with each interface effort and each earlier stage's gamma moved up and down by step."""
    moved = []
    for index in range(len(shape.efforts)):
        for factor in (1 + step, 1 - step):
            efforts = list(shape.efforts)
            efforts[index] = clamp(efforts[index] * factor, EFFORT_RANGE)
            moved.append((f"e{index + 1}{'+' if factor > 1 else '-'}", Shape(shape.wn_last_um, tuple(efforts), shape.gammas)))
    for index in range(len(shape.gammas) - 1):
        for factor in (1 + step, 1 - step):
            gammas = list(shape.gammas)
            gammas[index] = clamp(gammas[index] * factor, GAMMA_RANGE)
            moved.append((f"g{index + 1}{'+' if factor > 1 else '-'}", Shape(shape.wn_last_um, shape.efforts, tuple(gammas))))
    return moved


class Runner:
    """The ngspice benches of the search, one folder each."""

    def __init__(self, calibration):
        self.calibration = calibration

    def edges(self, chains, folder):
        return benches.run_edges(chains, folder, wiring=WIRING[CORNERS["edges"][3]])

    def prbs(self, chains, folder):
        """The two energies and the input, and the eye with heavier inner nets, side by side."""
        folder = Path(folder)
        eye_wiring = WIRING[CORNERS["eye"][3]]
        extra = [[INNER_MARGIN * value for value in inner_ff(chain, self.calibration, eye_wiring)] for chain in chains]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = {}
            for name in ("energy_ff", "energy_ss", "eye"):
                corner, temp, vdd, style = CORNERS[name]
                runs[name] = pool.submit(benches.run_prbs, chains, folder / name, corner, temp, vdd,
                                         extra=extra if name == "eye" else None, wiring=WIRING[style])
            results = {name: run.result() for name, run in runs.items()}
        return [{"energy_ff_lrlc_pj_bit": ff["energy_pj_bit"], "energy_ss_hrhc_pj_bit": ss["energy_pj_bit"],
                 "c_in_ff": ff["c_in_ff"], "eye_pct": eye["eye_pct"]}
                for ff, ss, eye in zip(results["energy_ff"], results["energy_ss"], results["eye"])]

    def wells(self, chains, folder):
        """Each chain's largest n-well share of a stage's supply charge, and its energy, at each corner at WELL_VDD."""
        folder = Path(folder)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            runs = {corner: pool.submit(benches.run_prbs, chains, folder / f"well_{corner}", corner, temp, WELL_VDD,
                                        probes=True, wiring=WIRING[WELL_WIRING])
                    for corner, temp in WELL_CORNERS}
            results = {corner: run.result() for corner, run in runs.items()}
        return [{corner: {"well_share": max(results[corner][index]["well_share"]),
                          "energy_pj_bit": results[corner][index]["energy_pj_bit"]}
                 for corner, _ in WELL_CORNERS} for index in range(len(chains))]


class Search:
    """One search: its candidates, rounds and ngspice run count."""

    def __init__(self, calibration, folder, starts=(), runner=None, max_candidates=MAX_CANDIDATES):
        self.calibration = calibration
        self.folder = Path(folder)
        self.starts = list(starts)
        self.runner = runner or Runner(calibration)
        self.max_candidates = max_candidates
        self.candidates = []
        self.slopes = {}
        self.runs = 0
        self.notes = []
        self.wells = []

    def evaluate(self, round_number, labelled_shapes):
        room = self.max_candidates - len(self.candidates)
        if len(labelled_shapes) > room:
            left_out = ", ".join(label for label, _ in labelled_shapes[room:])
            self.notes.append(f"round {round_number}: the candidate budget leaves out {left_out}")
            labelled_shapes = labelled_shapes[:room]
        if not labelled_shapes:
            return []
        chains = [stages(shape) for _, shape in labelled_shapes]
        folder = self.folder / f"round{round_number}"
        edges = self.runner.edges(chains, folder / "edges")
        self.runs += 1

        added = []
        for (label, shape), chain, figures in zip(labelled_shapes, chains, edges):
            candidate = {
                "round": round_number,
                "label": label,
                "shape": shape.as_dict(),
                "stages": [item.as_dict() for item in chain],
                "wn_last_total": round(chain[-1].wn_total, 4),
                "wp_last_total": round(chain[-1].wp_total, 4),
                **{key: round(figures[key], 4) for key in EDGE_KEYS},
                **{key: None for key in PRBS_KEYS},
            }
            added.append((candidate, chain))

        # PRBS runs only for chains whose edges hold, and for the starts, which are reported
        chosen = [(candidate, chain) for candidate, chain in added
                  if not edge_violations(candidate) or candidate["label"] in STARTS]
        if chosen:
            results = self.runner.prbs([chain for _, chain in chosen], folder)
            self.runs += 3
            for (candidate, _), figures in zip(chosen, results):
                candidate.update({key: round(figures[key], 4) for key in RUN_KEYS})
                candidate["energy_pj_bit"] = objective(candidate)
        for candidate, _ in added:
            candidate["violations"] = violations(candidate)
            self.candidates.append(candidate)
        (self.folder / "candidates.json").write_text(json.dumps(self.candidates, indent=1) + "\n")
        return [candidate for candidate, _ in added]

    def first_round(self):
        shapes = list(self.starts)
        for count, seeds in SEEDS.items():
            for index, (width, efforts, gammas) in enumerate(seeds, start=1):
                for scale in (1.0, BRACKET):
                    shapes.append((f"n{count}_seed{index}", Shape(width * scale, efforts, gammas)))
        return shapes

    def fit_slopes(self):
        """The fall and rise slopes of each stage count, from the first seed whose bracket fits."""
        for count, seeds in SEEDS.items():
            for index in range(1, len(seeds) + 1):
                bracket = [candidate for candidate in self.candidates if candidate["label"] == f"n{count}_seed{index}"]
                if len(bracket) != 2:
                    continue
                fall = fit(bracket, "wn_last_total", "t_fall_ps")
                rise = fit(bracket, "wp_last_total", "t_rise_ps")
                if fall and rise:
                    self.slopes[count] = (fall[1], rise[1])
                    break
            else:
                self.notes.append(f"round 1: no seed of {count} stages gives both slopes, so the count is not followed")

    def next_round(self, round_number):
        step = STEPS[round_number - 2]
        proposals = []
        seen = [candidate["stages"] for candidate in self.candidates]
        for count in sorted(self.slopes):
            group = [candidate for candidate in self.candidates
                     if candidate["shape"]["stage_count"] == count and candidate["label"] not in STARTS]
            found = holding(group)
            parent = found[0] if found else nearest(group)
            if parent is None:
                continue
            projected = project(parent, self.slopes[count])
            for suffix, shape in [("", projected), *neighbours(projected, step)]:
                layout = [item.as_dict() for item in stages(shape)]
                if layout in seen:
                    continue
                seen.append(layout)
                proposals.append((f"n{count}_r{round_number}{'_' + suffix if suffix else ''}", shape))
        return proposals

    def check_wells(self):
        """The first holding chains, cheapest first, with their well shares and energies at every corner."""
        tried = holding(self.candidates)[:WELL_TRIES]
        if not tried:
            raise SizingError(f"none of {len(self.candidates)} candidates holds every limit; {misses(self.candidates)}")
        chains = [[from_dict(record) for record in candidate["stages"]] for candidate in tried]
        results = self.runner.wells(chains, self.folder / "wells")
        self.runs += len(WELL_CORNERS)
        for candidate, corners in zip(tried, results):
            worst = max(corners.values(), key=lambda figures: figures["well_share"])
            self.wells.append({"label": candidate["label"], "round": candidate["round"], "corners": corners,
                               "well_share_worst": worst["well_share"],
                               "holds": all(figures["well_share"] <= WELL_MAX_SHARE for figures in corners.values())})
        for candidate, record in zip(tried, self.wells):
            if record["holds"]:
                return candidate, record
        worst = ", ".join(f"{record['label']} {100 * record['well_share_worst']:.2f} %" for record in self.wells)
        raise SizingError(f"every chain tried draws more than {100 * WELL_MAX_SHARE:.0f} % of a stage's supply charge "
                          f"into the n-well at some corner: {worst}")

    def run(self):
        self.evaluate(1, self.first_round())
        self.fit_slopes()
        for round_number in range(2, ROUNDS + 1):
            if not self.evaluate(round_number, self.next_round(round_number)):
                break
        return self.check_wells()
