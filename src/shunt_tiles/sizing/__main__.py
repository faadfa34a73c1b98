"""Command-line entry, run as python -m shunt_tiles.sizing --out build/driver/sizing.json."""

import argparse
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

from shunt_tiles.params import FINGER_MAX_UM
from shunt_tiles.sizing import benches, calibrate, effort, fanout, formula, parasitics, search
from shunt_tiles.sizing.chain import L_UM, LOAD_FF, Stage
from shunt_tiles.spice import REPO_ROOT, SpiceError

RESULT_KEYS = (
    "t_rise_ps", "t_fall_ps", "t_inner_ps", "c_in_ff", "energy_pj_bit",
    "pulse_high_peak_pct", "pulse_low_trough_pct", "pulse_high_width_ps", "pulse_low_width_ps",
)


def source():
    """The commit that the sizing ran at, marked dirty where the tree differs from it."""
    try:
        done = subprocess.run(["git", "describe", "--always", "--dirty", "--abbrev=7"], cwd=REPO_ROOT,
                              capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return "unknown (git did not answer)"
    return done.stdout.strip() if done.returncode == 0 and done.stdout.strip() else "unknown (not a git checkout)"


def figures(candidate, calibration):
    """The simulated figures of one candidate, its stages and round, and its analytic energy."""
    chain = stages_of(candidate)
    analytic = effort.analytic_energy_pj(chain, calibration, benches.ENERGY_VDD)
    return {
        "round": candidate["round"],
        "stages": candidate["stages"],
        **{key: candidate[key] for key in RESULT_KEYS},
        "analytic": analytic,
    }


def stages_of(candidate):
    return [Stage(item["nf"], item["wn_um"], item["wp_um"]) for item in candidate["stages"]]


def size(out, work):
    # clear the folders of an earlier sizing, and nothing else under work
    if work.exists():
        for child in work.iterdir():
            if child.is_dir() and (child.name == "calibration" or child.name.startswith("round")):
                shutil.rmtree(child)
    work.mkdir(parents=True, exist_ok=True)

    # step 1: logical-effort and device calibration
    corners = fanout.calibrate_corners(work / "calibration")
    devices = calibrate.calibrate(work / "calibration" / "devices")
    typical, slow = corners["tt"], corners["ss"]

    # step 2: optimum chain from the input bound to the load
    best_chain = effort.optimum(typical, search.C_IN_MAX_FF)
    optimum_shape = best_chain.pop("shape")
    best_chain["c_in_first_ff"] = search.C_IN_MAX_FF
    best_chain["corner"] = typical["corner"]

    # step 3: bit-rate first, at the slow corner's gamma for equal delays
    first_guess = formula.formula(devices, gamma=slow["gamma"])
    ideal, _ = effort.stage_count(first_guess["c_load_ff"] / first_guess["c_in_first_ff"], effort.optimum_effort(slow["p"]))
    first_guess.update(
        corner=devices["corner"], temp_c=devices["temp_c"],
        stages_ideal=round(ideal, 3), stages_off_optimum=round(formula.STAGES - ideal, 3),
        max_bit_rate_gbps=round(effort.max_bit_rate_gbps(devices, slow["gamma"]), 2),
    )

    # step 4: refinement
    runner = search.Search(devices, first_guess, work, optimum=optimum_shape)
    best = runner.run()
    by_label = {item["label"]: item for item in runner.candidates if item["round"] == 1}
    best_chain.update(figures(by_label["optimum"], typical))
    first_guess.update(figures(by_label["formula"], typical))
    first_guess["calibration"] = devices

    rows = search.best_by_stage_count(runner.candidates)
    for row in rows:
        if "stages" in row:
            row["analytic"] = effort.analytic_energy_pj(stages_of(row), typical, benches.ENERGY_VDD)
    chosen = figures(best, typical)

    report = {
        "generator": "shunt_tiles.sizing",
        "l_um": L_UM,
        "finger_max_um": FINGER_MAX_UM,
        "stages": best["stages"],
        "source": source(),
        "calibration": {"fanout": corners, "devices": devices},
        "optimum": best_chain,
        "formula": first_guess,
        "search": {
            "runs": runner.runs + 1,
            "candidates": len(runner.candidates),
            "stage_count": best["shape"]["stage_count"],
            "round": best["round"],
            **{key: best[key] for key in RESULT_KEYS},
            "analytic": chosen["analytic"],
            "effort_last": best["shape"]["effort_last"],
            "effort_early": best["shape"]["effort_early"],
            "gamma": round(best["wp_last_total"] / best["wn_last_total"], 4),
            "wn_last_total_um": round(best["wn_last_total"], 3),
            "wp_last_total_um": round(best["wp_last_total"], 3),
            "shape_asked": best["shape"],
            "searched_over_formula": round(best["wn_last_total"] / first_guess["wn_last_um"], 3),
            "limits": {
                "t_out_max_ps": search.T_OUT_MAX_PS,
                "t_inner_max_ps": search.T_INNER_MAX_PS,
                "c_in_max_ff": search.C_IN_MAX_FF,
                "pulse_peak_min_pct": search.PULSE_PEAK_MIN_PCT,
                "pulse_width_ps": list(search.PULSE_WIDTH_PS),
                "target_ps": search.TARGET_PS,
            },
            "efforts": {str(count): efforts for count, efforts in search.EFFORTS.items()},
            "best_by_stage_count": rows,
            "benches": {
                "edges": f"{benches.EDGE_CORNER}, {benches.EDGE_TEMP_C} C, {benches.EDGE_VDD} V",
                "energy": (
                    f"{benches.ENERGY_CORNER}, {benches.ENERGY_TEMP_C} C, {benches.ENERGY_VDD} V, PRBS7 at 2 Gb/s, "
                    f"{benches.WARMUP_BITS} bits of warm-up, then one {benches.PRBS_BITS}-bit period integrated"
                ),
                "pulse": (
                    "a lone high bit and a lone low bit of 500 ps; each must reach within 5 % of its rail at the "
                    "output, and its width, the output's area over 2.5 ns divided by VDD, must lie within 400 to 600 ps"
                ),
                "c_in": (
                    "charge into the first stage and its wiring over the first rising input edge at the edge "
                    "corner, over VDD"
                ),
                "load_ff": LOAD_FF,
                "parasitics": parasitics.LAYOUT.as_dict(),
                "max_step_ps": benches.MAX_STEP_PS,
            },
            "notes": runner.notes,
            "all": runner.candidates,
        },
    }
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=2) + "\n")
    return report


def best_line(row):
    """One line on the best chain of one stage count."""
    head = f"best of {row['stage_count']} stages"
    if "stages" not in row:
        return f"{head}: none with a simulated energy among {row['candidates']} candidates"
    widths = "/".join(f"{stage['nf'] * stage['wn_um']:.1f}" for stage in row["stages"])
    verdict = "holds every limit" if row["holds_limits"] else f"nearest miss, breaks {', '.join(row['violations'])}"
    return (f"{head}: {row['label']}, Wn {widths} um, rise {row['t_rise_ps']:.1f} ps, fall {row['t_fall_ps']:.1f} ps, "
            f"inner {row['t_inner_ps']:.1f} ps, C_in {row['c_in_ff']:.2f} fF, {row['energy_pj_bit']:.3f} pJ/bit; {verdict}")


def summary(report):
    first, found = report["formula"], report["search"]
    lines = [
        f"formula   Wn,N = {first['wn_last_um']:.2f} um, gamma {first['gamma']:.2f}, effort {first['effort']:.2f}: "
        f"rise {first['t_rise_ps']:.1f} ps, fall {first['t_fall_ps']:.1f} ps, "
        f"{first['energy_pj_bit']:.3f} pJ/bit, C_in {first['c_in_ff']:.2f} fF",
        f"searched  {found['stage_count']} stages, Wn,N = {found['wn_last_total_um']:.2f} um, gamma {found['gamma']:.2f}, "
        f"efforts {found['effort_last']:.2f} last, {found['effort_early']:.2f} early: "
        f"rise {found['t_rise_ps']:.1f} ps, fall {found['t_fall_ps']:.1f} ps, inner {found['t_inner_ps']:.1f} ps, "
        f"{found['energy_pj_bit']:.3f} pJ/bit, C_in {found['c_in_ff']:.2f} fF",
        f"single-bit pulse at the output: peak {found['pulse_high_peak_pct']:.1f} %, trough "
        f"{found['pulse_low_trough_pct']:.1f} %, widths {found['pulse_high_width_ps']:.0f} and "
        f"{found['pulse_low_width_ps']:.0f} ps",
        f"{found['candidates']} candidates in {found['runs']} ngspice runs",
    ]
    for row in found["best_by_stage_count"]:
        lines.append(best_line(row))
    for index, stage in enumerate(report["stages"], start=1):
        lines.append(f"stage {index}: nf {stage['nf']}, wn {stage['wn_um']} um, wp {stage['wp_um']} um")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shunt_tiles.sizing", description="size the inverter-chain driver")
    parser.add_argument("--out", type=Path, required=True, help="sizing.json to write")
    parser.add_argument("--work", type=Path, help="folder for the ngspice runs (default: sizing_runs beside --out)")
    args = parser.parse_args(argv)
    work = args.work or args.out.parent / "sizing_runs"
    started = time.monotonic()
    try:
        report = size(args.out, work)
    except (SpiceError, search.SizingError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    print(summary(report))
    print(f"wrote {args.out} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
