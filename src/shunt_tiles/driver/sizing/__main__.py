"""Command-line entry: python -m shunt_tiles.driver.sizing --confirm SIZES --out build/driver/sizing.json, or --search."""

import argparse
import json
import math
import shutil
import subprocess
import sys
import time
from pathlib import Path

from shunt_tiles import sizes
from shunt_tiles.params import FINGER_MAX_UM
from shunt_tiles.driver.sizing import benches, calibrate, effort, fanout, formula, search
from shunt_tiles.driver.prbs import PRBS_BITS, WARMUP_BITS
from shunt_tiles.driver.sizing.chain import L_UM, LOAD_FF, Shape, from_dict, shape_from_dict
from shunt_tiles.spice import REPO_ROOT, SpiceError

RESULT_KEYS = (*search.EDGE_KEYS, *search.PRBS_KEYS)

# a confirming round may differ from the committed figures by this share of each, for ngspice's rounding
CONFIRM_TOLERANCE = 0.002


# the files whose change can change a sizing, as the Makefile lists them
SOURCES = ("src/shunt_tiles/driver/sizing", "src/shunt_tiles/spice.py", "src/shunt_tiles/params.py",
           "src/shunt_tiles/sizes.py", "src/shunt_tiles/driver/prbs.py", "src/shunt_tiles/driver/eye.py",
           "src/shunt_tiles/driver/edges.py", ".spiceinit")


def git(*words):
    try:
        done = subprocess.run(["git", *words], cwd=REPO_ROOT, capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return None
    return done


def source():
    """The last commit that changed the sizing's own files, marked modified where they differ from it."""
    last = git("log", "-1", "--format=%h", "--", *SOURCES)
    if last is None or last.returncode != 0 or not last.stdout.strip():
        return "unknown (not a git checkout)"
    changed = git("diff", "--quiet", "HEAD", "--", *SOURCES)
    modified = changed is None or changed.returncode != 0
    return last.stdout.strip() + (" with local changes" if modified else "")


def figures(candidate, calibration):
    """The simulated figures of one candidate, its stages and round, and its analytic energy at 3.63 V."""
    chain = [from_dict(record) for record in candidate["stages"]]
    return {
        "label": candidate["label"],
        "round": candidate["round"],
        "stages": candidate["stages"],
        "shape": candidate["shape"],
        **{key: candidate[key] for key in RESULT_KEYS},
        "analytic": effort.analytic_energy_pj(chain, calibration, search.WELL_VDD),
    }


def bench(name):
    corner, temp, vdd, style = search.CORNERS[name]
    return f"{corner}, {temp} C, {vdd} V, {style} wiring"


def size(out, work):
    # clear the folders of an earlier sizing, and nothing else under work
    if work.exists():
        for child in work.iterdir():
            if child.is_dir() and (child.name in ("calibration", "wells") or child.name.startswith("round")):
                shutil.rmtree(child)
    work.mkdir(parents=True, exist_ok=True)

    # step 1: logical-effort and device calibration
    corners = fanout.calibrate_corners(work / "calibration")
    devices = calibrate.calibrate(work / "calibration" / "devices")
    typical, slow = corners["tt"], corners["ss"]

    # step 2: optimum chain from the input bound to the load
    best_chain = effort.optimum(typical, search.C_IN_MAX_FF)
    optimum_shape = best_chain.pop("shape")
    best_chain.update(c_in_first_ff=search.C_IN_MAX_FF, corner=typical["corner"])

    # step 3: bit-rate first, at the slow corner's gamma for equal delays
    first_guess = formula.formula(devices, gamma=slow["gamma"])
    ideal, _ = effort.stage_count(first_guess["c_load_ff"] / first_guess["c_in_first_ff"], effort.optimum_effort(slow["p"]))
    first_guess.update(
        corner=devices["corner"], temp_c=devices["temp_c"],
        stages_ideal=round(ideal, 3), stages_off_optimum=round(formula.STAGES - ideal, 3),
        max_bit_rate_gbps=round(effort.max_bit_rate_gbps(devices, slow["gamma"]), 2),
    )
    formula_shape = Shape(first_guess["wn_last_um"], (first_guess["effort"],) * (formula.STAGES - 1),
                          (first_guess["gamma"],) * formula.STAGES)

    # step 4: refinement
    runner = search.Search(devices, work, starts=[("formula", formula_shape), ("optimum", optimum_shape)])
    best, wells = runner.run()
    by_label = {item["label"]: item for item in runner.candidates if item["round"] == 1}
    best_chain.update(figures(by_label["optimum"], typical))
    first_guess.update(figures(by_label["formula"], typical))
    first_guess["calibration"] = devices

    rows = search.best_by_stage_count([item for item in runner.candidates if item["label"] not in search.STARTS])
    for row in rows:
        row["analytic"] = effort.analytic_energy_pj([from_dict(record) for record in row["stages"]], typical,
                                                    search.WELL_VDD)
    chosen = figures(best, typical)

    report = {
        "generator": "shunt_tiles.driver.sizing",
        "l_um": L_UM,
        "finger_max_um": FINGER_MAX_UM,
        "stages": best["stages"],
        "inverting": sizes.inverting(len(best["stages"])),
        "source": source(),
        "calibration": {"fanout": corners, "devices": devices},
        "optimum": best_chain,
        "formula": first_guess,
        "search": {
            "runs": runner.runs,
            "candidates": len(runner.candidates),
            "stage_count": best["shape"]["stage_count"],
            **chosen,
            "energy_tt_pj_bit": wells["corners"]["tt"]["energy_pj_bit"],
            "wells": runner.wells,
            "limits": {
                "t_out_max_ps": search.T_OUT_MAX_PS,
                "target_ps": search.TARGET_PS,
                "c_in_max_ff": search.C_IN_MAX_FF,
                "eye_min_pct": search.EYE_MIN_PCT,
                "inner_margin": search.INNER_MARGIN,
                "well_max_share": search.WELL_MAX_SHARE,
                "pulse_peak_min_pct": search.PULSE_PEAK_MIN_PCT,
                "pulse_width_ps": list(search.PULSE_WIDTH_PS),
            },
            "best_by_stage_count": rows,
            "benches": {
                "edges": bench("edges"),
                "energy_ff": bench("energy_ff"),
                "energy_ss": bench("energy_ss"),
                "prbs": (f"PRBS7 at 2 Gb/s through the source inverter, {WARMUP_BITS} bits of warm-up, then one "
                         f"{PRBS_BITS}-bit period integrated, with the input's charge"),
                "eye": bench("eye") + f", every inner net {100 * search.INNER_MARGIN:.0f} % heavier",
                "wells": ", ".join(f"{corner} {temp} C" for corner, temp in search.WELL_CORNERS) + (
                    f" at {search.WELL_VDD} V, {search.WELL_WIRING} wiring"),
                "pulse": (
                    "a lone high bit and a lone low bit of 500 ps; each must reach within 5 % of its rail at the "
                    "output, and its width, the output's area over 2.5 ns divided by VDD, must lie within 400 to 600 ps"
                ),
                "load_ff": LOAD_FF,
                "parasitics": {style: wiring.as_dict() for style, wiring in search.WIRING.items()},
                "max_step_ps": benches.MAX_STEP_PS,
            },
            "notes": runner.notes,
            "all": runner.candidates,
        },
    }
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=2) + "\n")
    return report


def committed_report(path):
    """The committed sizes file, or a SizingError that says what is wrong with it."""
    try:
        report = json.loads(Path(path).read_text())
    except OSError as error:
        raise search.SizingError(f"{path} can not be read: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise search.SizingError(f"{path} is not JSON: {error}") from None
    try:
        found = report["search"]
        figures = {key: float(found[key]) for key in (*search.EDGE_KEYS, *search.PRBS_KEYS)}
        shape = shape_from_dict(found["shape"])
        calibration = report["calibration"]["devices"]
        committed_stages = report["stages"]
        inverting = report["inverting"]
    except (KeyError, TypeError, ValueError) as error:
        raise search.SizingError(f"{path} is no sizes file of the search: {error!r} is missing or garbled") from None
    if not isinstance(inverting, bool) or inverting != sizes.inverting(len(committed_stages)):
        raise search.SizingError(f"{path}: inverting is {inverting!r} for a chain of {len(committed_stages)} stages")
    return report, shape, calibration, committed_stages, figures


def confirm(path, out, work, runner=None):
    """Run the committed chain once more at the search's corners and write it out if it still holds as committed.

    A sizing source that changed since the file was written may move the chain or its figures, and
    then the whole search must run again (make sizing-search) and its file be committed.
    """
    report, shape, calibration, committed_stages, committed = committed_report(path)
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    runner = search.Search(calibration, work, runner=runner)
    checked = runner.evaluate(1, [("confirm", shape)])[0]
    if checked["stages"] != committed_stages:
        raise search.SizingError(f"{path}: its shape gives other stages than it lists, so the sizing's sources have "
                                 f"changed since it was written; run make sizing-search and commit the file")
    for key, value in committed.items():
        now = checked[key]
        if now is None or not math.isfinite(now) or abs(now - value) > CONFIRM_TOLERANCE * abs(value):
            raise search.SizingError(f"{path}: {key} is {now} in the confirming round against {value} committed, "
                                     f"more than {100 * CONFIRM_TOLERANCE:g} % apart; run make sizing-search and "
                                     f"commit the file")
    broken = search.violations(checked)
    if broken:
        raise search.SizingError(f"{path}: the committed chain breaks {', '.join(broken)} in the confirming round")
    _, wells = runner.check_wells()
    report["confirmed"] = {
        "runs": runner.runs,
        **{key: checked[key] for key in committed},
        "well_share_worst": wells["well_share_worst"],
    }
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(report, indent=2) + "\n")
    return report


def widths(stages):
    return "/".join(f"{stage['nf_n']}x{stage['wn_um']:g}+{stage['nf_p']}x{stage['wp_um']:g}" for stage in stages)


def best_line(row):
    """One line on the best chain of one stage count."""
    verdict = "holds every limit" if row["holds_limits"] else f"nearest miss, breaks {', '.join(row['violations'])}"
    energy = "no PRBS run" if row["energy_pj_bit"] is None else energies(row)
    return (f"best of {row['stage_count']} stages: {row['label']}, {widths(row['stages'])} um, rise {row['t_rise_ps']:.1f} ps, "
            f"fall {row['t_fall_ps']:.1f} ps, {energy}; {verdict}")


def energies(figures):
    return (f"{figures['energy_ff_lrlc_pj_bit']:.3f} pJ/bit at ff with lrlc wiring, "
            f"{figures['energy_ss_hrhc_pj_bit']:.3f} at ss with hrhc wiring")


def summary(report):
    found = report["search"]
    lines = [
        f"searched  {found['stage_count']} stages: rise {found['t_rise_ps']:.1f} ps, fall {found['t_fall_ps']:.1f} ps, "
        f"eye {found['eye_pct']:.1f} %, C_in {found['c_in_ff']:.2f} fF, {energies(found)}, "
        f"{found['energy_tt_pj_bit']:.3f} at tt with nominal wiring",
        f"{found['candidates']} candidates in {found['runs']} ngspice runs",
    ]
    lines += [best_line(row) for row in found["best_by_stage_count"]]
    for record in found["wells"]:
        lines.append(f"n-well share of {record['label']}: worst {100 * record['well_share_worst']:.2f} %")
    polarity = "inverting" if report["inverting"] else "non-inverting"
    lines.append(f"stages: {widths(report['stages'])} um, {polarity}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shunt_tiles.driver.sizing", description="size the inverter-chain driver")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--search", action="store_true", help="run the whole search from the calibration on")
    mode.add_argument("--confirm", type=Path, metavar="SIZES", help="run one round on the chain of a committed sizes file")
    parser.add_argument("--out", type=Path, required=True, help="sizing.json to write")
    parser.add_argument("--work", type=Path, help="folder for the ngspice runs (default: sizing_runs beside --out)")
    args = parser.parse_args(argv)
    work = args.work or args.out.parent / "sizing_runs"
    started = time.monotonic()
    try:
        if args.confirm:
            report = confirm(args.confirm, args.out, work / "confirm")
        else:
            report = size(args.out, work)
    except (SpiceError, search.SizingError) as error:
        print(f"sizing failed: {error}", file=sys.stderr)
        return 1
    print(summary(report))
    if args.confirm:
        print(f"confirmed {args.confirm} in {report['confirmed']['runs']} ngspice runs")
    print(f"wrote {args.out} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
