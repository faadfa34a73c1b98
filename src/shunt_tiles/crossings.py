"""Corner crossings of the driver's edges and prbs benches, run as python -m shunt_tiles.crossings (make crossings).

Each crossing starts from one point that `signoff sim` runs. Signoff extracts in Magic's nominal
style at every corner, so a crossing at one of the kit's wiring corners copies the run folder,
puts the cell's extraction at that style in place of signoff's own, and runs ngspice again. A
passive crossing also swaps the deck's resistor and capacitor models for the other corner's.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from shunt_tiles import spice, wiring_corner, wiring_styles
from shunt_tiles.driver.sizing.report import table

CONFIG = "signoff/driver.toml"
SIM_FOLDER = Path("build/signoff/driver.sim.{bench}/spec/{bench}")
WORK = Path("build/crossings")
RULES = "sky130A/libs.tech/openlane/rules.openrcx.sky130A.{corner}.magic"
# li, met1 and met2, which carry the driver's wiring
WIRING_LAYERS = (1, 2, 3)
FIGURES = ("t_rise_ps", "t_fall_ps", "t_delay_ps", "c_in_ff")
LIMITS = {"t_rise_ps": 200.0, "t_fall_ps": 200.0, "c_in_ff": 20.0}
LABELS = {"t_rise_ps": ("rise", "ps"), "t_fall_ps": ("fall", "ps"), "c_in_ff": ("input", "fF")}
PRBS_FIGURES = ("eye_height_pct", "energy_pj_bit")
PRBS_LIMITS = {"eye_height_pct": ("min", 90.0), "energy_pj_bit": ("max", 3.0)}
PRBS_LABELS = {"eye_height_pct": ("eye", "%"), "energy_pj_bit": ("energy", "pJ")}
HRHC = "build/extracted/driver.hrhc.spice"
LRLC = "build/extracted/driver.lrlc.spice"
TABLE_HEADER = re.compile(r"^Metal (\d+) (RESOVER|OVER|UNDER|DIAGUNDER)\s+(\d+)\s*$")


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Crossing:
    name: str
    about: str
    base: str
    vdd: float
    temp: float = None
    passives: str = None
    wiring: str = None
    netlist: str = None
    bound: bool = False


# netlist is the cell's extraction at one of the kit's wiring styles; wiring scales signoff's own by
# the OpenRCX factors, which only bounds the corner from above
CROSSINGS = (
    Crossing("ss_cold", "ss, -40 C, 2.97 V, high R and C models", "ss_hot", 2.97, temp=-40),
    Crossing("ff_hot", "ff, 100 C, 2.97 V, low R and C models", "ff_cold", 2.97, temp=100),
    Crossing("ss_low_passives", "ss, 100 C, 2.97 V, low R and C models, lrlc wiring", "ss_hot", 2.97,
             passives="low", netlist=LRLC),
    Crossing("ff_high_passives", "ff, -40 C, 2.97 V, high R and C models, hrhc wiring", "ff_cold", 2.97,
             passives="high", netlist=HRHC),
    Crossing("ss_hot_hrhc", "ss, 100 C, 2.97 V, high R and C models, hrhc wiring", "ss_hot", 2.97, netlist=HRHC),
    Crossing("ss_hot_high_wiring", "ss, 100 C, 2.97 V, high R and C models, wiring scaled (upper bound)", "ss_hot",
             2.97, wiring="high", bound=True),
)


# the prbs bench where the wiring corner sets the eye and the energy
PRBS_CROSSINGS = (
    Crossing("prbs_ss_hot_hrhc", "ss, 100 C, 2.97 V, hrhc wiring", "ss_hot", 2.97, netlist=HRHC),
    Crossing("prbs_ss_hot_hrhc_high_supply", "ss, 100 C, 3.63 V, hrhc wiring", "ss_hot", 3.63, netlist=HRHC),
    Crossing("prbs_ff_cold_lrlc", "ff, -40 C, 3.63 V, lrlc wiring", "ff_cold", 3.63, netlist=LRLC),
)


# the charge pump's cp_dc bench at the slow corner's two temperatures, at the low supply
PUMP_CROSSINGS = (
    Crossing("cp_ss_cold", "ss, -40 C, 2.97 V", "ss_hot", 2.97, temp=-40),
    Crossing("cp_ss_hot", "ss, 100 C, 2.97 V", "ss_hot", 2.97),
)
PUMP_FIGURES = ("mismatch_pct", "i_up_ua", "i_dn_ua")
PUMP_LIMIT = 2.0


def configuration(config):
    import tomllib

    try:
        return tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{config} can not be read: {error}") from None


def pump_layout_drawn(config=CONFIG):
    """Whether signoff/driver.toml gives the charge pump a layout; without one it is run on its schematic."""
    cells = {cell["name"]: cell for cell in configuration(config).get("cell", [])}
    if "chargepump" not in cells:
        raise CrossingError(f"{config} lists no chargepump cell")
    return bool(cells["chargepump"].get("layout"))


def bench_settings(bench, config=CONFIG):
    """The cell that a bench runs, that cell's ports in order, and the bench's post command or None."""
    settings = configuration(config)
    benches = {entry.get("name"): entry for entry in settings.get("bench", [])}
    if bench not in benches:
        raise CrossingError(f"{config} has no bench {bench}")
    cell = benches[bench].get("cell")
    if not isinstance(cell, str):
        raise CrossingError(f"bench {bench} of {config} does not name one cell")
    cells = {entry.get("name"): entry for entry in settings.get("cell", [])}
    if cell not in cells or not cells[cell].get("ports"):
        raise CrossingError(f"{config} gives the cell {cell} of bench {bench} no ports")
    return cell, cells[cell]["ports"].split(), benches[bench].get("post")


def place_netlist(folder, netlist, bench, config=CONFIG):
    """Write the run folder's cells.spice from an extraction of the bench's cell, which must have the cell's ports."""
    cell, ports, _ = bench_settings(bench, config)
    try:
        found, _ = wiring_styles.read_netlist(netlist, cell)
    except wiring_styles.StyleError as error:
        raise CrossingError(str(error)) from None
    if found != ports:
        raise CrossingError(f"{netlist}: the ports of {cell} are {' '.join(found)}, not {' '.join(ports)} as in {config}")
    (Path(folder) / "cells.spice").write_text(f"* The cells of bench {bench}, from {netlist}\n" + Path(netlist).read_text())


def read_rules(path):
    """The kit's OpenRCX rules for one corner: resistance per um and capacitance tables by layer."""
    path = Path(path)
    if not path.is_file():
        raise CrossingError(f"{path} does not exist, so the kit's wiring corners can not be read")
    tables, key = {}, None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        match = TABLE_HEADER.match(line.strip())
        if match:
            key = (int(match.group(1)), match.group(2), int(match.group(3)))
            tables[key] = []
            continue
        if line.startswith("END DIST"):
            key = None
            continue
        if key and line.strip() and line.strip()[0].isdigit():
            try:
                tables[key].append([float(word) for word in line.split()])
            except ValueError:
                raise CrossingError(f"{path} line {number}: {line.strip()!r} does not parse") from None
    return tables


def ratios(corner_tables, nominal_tables, layers=WIRING_LAYERS):
    """Capacitance and resistance ratios of a corner against nominal, over every row of the wiring layers."""
    capacitance, resistance = [], []
    for layer in layers:
        over, res = (layer, "OVER", 0), (layer, "RESOVER", 0)
        for key in (over, res):
            if key not in corner_tables or key not in nominal_tables or not nominal_tables[key]:
                raise CrossingError(f"the rules hold no {key[1]} table for layer {layer}")
            if len(corner_tables[key]) != len(nominal_tables[key]):
                raise CrossingError(f"the {key[1]} tables of layer {layer} differ in length between corners")
        for corner, nominal in zip(corner_tables[over], nominal_tables[over]):
            capacitance.append((corner[1] + corner[2]) / (nominal[1] + nominal[2]))
        for corner, nominal in zip(corner_tables[res], nominal_tables[res]):
            resistance.append(corner[3] / nominal[3])
    return capacitance, resistance


def kit_factors(pdk_root):
    """Wiring factors of the high and low corners, as (capacitance, resistance).

    High takes the largest ratios of the max rules. Low takes the smallest resistance ratio of the
    min rules and leaves the capacitance at nominal, because the kit's min rules give more
    capacitance than its nominal ones, not less.
    """
    nominal = read_rules(Path(pdk_root) / RULES.format(corner="nom"))
    high_c, high_r = ratios(read_rules(Path(pdk_root) / RULES.format(corner="max")), nominal)
    low_c, low_r = ratios(read_rules(Path(pdk_root) / RULES.format(corner="min")), nominal)
    return {"high": (round(max(high_c), 3), round(max(high_r), 3)),
            "low": (round(min(1.0, min(low_c)), 3), round(min(low_r), 3))}


def swap_passives(deck, corner):
    """The deck with the kit's resistor and capacitor models of the other corner."""
    if corner not in ("low", "high"):
        raise CrossingError(f"passive corner {corner!r} is neither low nor high")
    other = "high" if corner == "low" else "low"
    swapped = deck.replace(f"parameters_res_{other}", f"parameters_res_{corner}")
    swapped = swapped.replace(f"parameters_cap_{other}", f"parameters_cap_{corner}")
    swapped = swapped.replace(f"res_{other}__cap_{other}", f"res_{corner}__cap_{corner}")
    if f"res_{corner}__cap_{corner}" not in swapped:
        raise CrossingError(f"the deck includes no res and cap corner file to swap for {corner}")
    return swapped


def only_rows_missed(status, printed):
    """Whether signoff sim ran the bench and exited 1 only because a row missed its limit.

    A crossing is run to find such misses, so one is a figure, not a failure to run.
    """
    rows = [line for line in printed.splitlines() if line.startswith("row ")]
    return (status == 1 and bool(rows) and any(" missed " in line for line in rows)
            and all(" met " in line or " missed " in line for line in rows))


def signoff_sim(bench, crossing, schematic=False):
    """Run signoff sim at the crossing's base corner, supply and temperature, and return its run folder."""
    command = ["signoff", "sim", "-j", "1", CONFIG, bench, "--corner", crossing.base, "--at", f"vdd={crossing.vdd}"]
    if crossing.temp is not None:
        command += ["--at", f"temp={crossing.temp}"]
    if schematic:
        command.append("--schematic")
    # no mismatch samples: a crossing is one run at the nominal device
    command += ["--samples", "0"]
    if shutil.which("signoff") is None:
        raise CrossingError("signoff is not on PATH")
    done = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    if done.returncode != 0 and not only_rows_missed(done.returncode, done.stdout):
        raise CrossingError(f"{' '.join(command)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    folders = [path for path in Path(str(SIM_FOLDER).format(bench=bench)).iterdir() if path.is_dir()]
    if len(folders) != 1:
        raise CrossingError(f"signoff sim left {len(folders)} run folders, not one")
    return folders[0], done.stdout


def rerun(folder, names=FIGURES, post=None, vdd=None):
    """Run a copied deck with ngspice, and its bench's post command after it, and read the named figures.

    The post command gets the run folder and the supply as signoff hands them over.
    """
    folder = Path(folder).resolve()
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice.REPO_ROOT), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=1800)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    errors = spice.error_lines(log)
    if done.returncode != 0 or errors:
        raise CrossingError(f"ngspice in {folder} failed: {'; '.join(errors[:3]) or done.returncode}")
    if post:
        told = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": f"{vdd:g}", "SIGNOFF_NETLIST": str(folder / "cells.spice")}
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post], cwd=spice.REPO_ROOT,
                              env=dict(os.environ, **told), capture_output=True, text=True, timeout=1800)
        (folder / "post.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise CrossingError(f"the post command in {folder} failed: {done.stderr.strip()[-500:] or done.returncode}")
        log += "\n" + done.stdout
    return spice.parse_measures(log, names)


def figures_from(text, names=FIGURES):
    """The figures that signoff sim printed, from its 'name=value' list."""
    found = {}
    for name in names:
        match = re.search(rf"\b{name}=([-+0-9.eE]+)", text)
        if not match:
            raise CrossingError(f"signoff sim printed no {name}")
        found[name] = float(match.group(1))
    return found


def run(crossing, factors=None, bench="edges", names=FIGURES, work=WORK):
    """The figures of one crossing. A crossing on an extraction of its own runs signoff sim on the
    schematic, whose deck is the same, so that no time goes on a run of the nominal extraction."""
    if crossing.netlist and crossing.wiring:
        raise CrossingError(f"crossing {crossing.name} takes either an extraction or scaled wiring, not both")
    _, _, post = bench_settings(bench)
    folder, printed = signoff_sim(bench, crossing, schematic=bool(crossing.netlist))
    if crossing.passives is None and crossing.wiring is None and crossing.netlist is None:
        return figures_from(printed, names)
    copy = Path(work) / crossing.name
    if copy.exists():
        shutil.rmtree(copy)
    if crossing.netlist:
        copy.mkdir(parents=True)
        shutil.copy(folder / "run.sp", copy / "run.sp")
        place_netlist(copy, crossing.netlist, bench)
    else:
        cap, res = factors[crossing.wiring]
        if wiring_corner.main([str(folder), str(copy), "--cap", str(cap), "--res", str(res)]) != 0:
            raise CrossingError(f"the wiring of {folder} could not be scaled")
    if crossing.passives:
        deck = copy / "run.sp"
        deck.write_text(swap_passives(deck.read_text(), crossing.passives))
    return rerun(copy, names, post, crossing.vdd)


def prbs_margins(item, limits):
    """Each limited figure's margin, positive where it holds, for a row of the prbs table."""
    margins = {}
    for name, (kind, limit) in limits.items():
        margins[name] = item[name] - limit if kind == "min" else limit - item[name]
    return margins


def render(record, run):
    """doc/crossings.rst from the figures of one run."""
    high = record["factors"]["high"]
    lines = [
        "..",
        "   Generated by `make crossings` (python -m shunt_tiles.crossings); edit the generator, not",
        "   this file.",
        "",
        "Corner crossings",
        "================",
        "",
        "Signoff holds the driver at five corners, each with its transistors, temperature and passive",
        "models moved together. The ranges of the specification also allow the crossings below, so we",
        "ran the ``edges`` bench once at each of them outside CI. The temperature crossings are",
        "``signoff sim`` with ``--at temp=...`` on signoff's own extraction.",
        "",
        "Signoff extracts in Magic's nominal style at every corner, so its res and cap corners move only",
        "the kit's resistor and capacitor models and leave the extracted wiring nominal. The kit's own",
        "wiring corners are the Magic styles ``ngspice(hrhc)`` and ``ngspice(lrlc)``, and the driver is",
        "extracted in each of them in signoff's own flow (``build/extracted/driver.hrhc.spice`` and",
        "``driver.lrlc.spice``). A crossing on one of them copies the run folder of ``signoff sim``, puts",
        "that extraction in place of the driver and runs ngspice again. The passive crossings also swap",
        "the resistor and capacitor models for the other corner's.",
        "",
        f"The upper bound scales every capacitor of signoff's own extraction by {high[0]} and every",
        f"resistor by {high[1]}, the largest ratios of the kit's OpenRCX max rules against nom over li,",
        "met1 and met2. Those rules' nom lies outside the span of their own min and max for coupling,",
        "and scaling every capacitor alike also doubles the coupling inside the devices' own wiring, so",
        "that row is no corner of the kit, and a miss there is no miss of a row.",
        "",
        f"Every figure is from {run}.",
        "",
    ]
    rows, misses, bound_over = [], [], False
    for item in record["crossings"]:
        margins = {name: record["limits"][name] - item[name] for name in record["limits"]}
        worst = min(margins, key=lambda name: margins[name] / record["limits"][name])
        label, unit = LABELS[worst]
        rows.append([item["about"], f"{item['t_rise_ps']:.1f}", f"{item['t_fall_ps']:.1f}", f"{item['c_in_ff']:.2f}",
                     f"{item['t_delay_ps']:.0f}",
                     f"{margins[worst]:+.1f} {unit} ({label}, limit {record['limits'][worst]:g} {unit})"])
        if margins[worst] < 0:
            if item.get("bound"):
                bound_over = True
            else:
                misses.append(item)
    lines += table(["Crossing", "Rise (ps)", "Fall (ps)", "Input (fF)", "Delay (ps)", "Margin to the worst limit"], rows)
    lines += ["", "The limits are 200 ps for both edges and our own 20 fF for the input.", ""]
    if misses:
        lines += [
            "The driver misses a binding row at these crossings, which signoff can not run because it",
            "extracts only in the nominal style:",
            "",
            *[f"- {item['about']}" for item in misses],
            "",
            "The misses stand on ``signoff/pending`` under a ``tool:`` row with their figures.",
            "``make wiring-corner``, part of ``make test``, runs the edges at ss, 100 C, 2.97 V with",
            "``hrhc`` wiring and fails over 200 ps.",
            "",
        ]
    else:
        lines += ["Every crossing on a corner of the kit holds every row.", ""]
    if bound_over:
        lines += ["The upper bound is over a limit.", ""]

    prbs = record.get("prbs")
    if prbs:
        limits = {name: tuple(limit) for name, limit in prbs["limits"].items()}
        rows, missed = [], []
        for item in prbs["crossings"]:
            margins = prbs_margins(item, limits)
            worst = min(margins, key=lambda name: margins[name] / limits[name][1])
            label, unit = PRBS_LABELS[worst]
            rows.append([item["about"], f"{item['eye_height_pct']:.2f}", f"{item['energy_pj_bit']:.3f}",
                         f"{margins[worst]:+.3g} {unit} ({label}, limit {limits[worst][1]:g} {unit})"])
            missed += [f"the {PRBS_LABELS[name][0]} row at {item['about']}" for name in margins if margins[name] < 0]
        lines += [
            "The ``prbs`` bench ran on the same extractions at the points where the wiring corner sets the",
            "eye and the energy: ss, 100 C with ``hrhc`` wiring at both ends of the supply, and ff, -40 C,",
            "3.63 V with ``lrlc`` wiring. Signoff runs these points only with nominal wiring.",
            "",
            *table(["Crossing", "Eye (%)", "Energy (pJ per bit)", "Margin to the worst limit"], rows),
            "",
            "The limits are an eye of at least 90 % and at most 3.0 pJ per bit.",
            "",
        ]
        if missed:
            lines += ["The driver misses these rows:", "", *[f"- {item}" for item in missed], ""]
        else:
            lines += ["Every prbs run holds both rows.", ""]

    pump = record.get("pump")
    if pump:
        lines += [
            "The charge pump's ``cp_dc`` bench ran at the slow corner's two temperatures at the low supply, on",
            f"its {pump['netlist']} netlist. Its mismatch row is a stretch row of {pump['limit_pct']:g} %.",
            "",
            *table(["Crossing", "Mismatch, worst over 0.5 to 2.8 V (%)", "UP at VDD/2 (uA)", "DOWN at VDD/2 (uA)",
                    "Margin (%)"],
                   [[item["about"], f"{item['mismatch_pct']:.2f}", f"{item['i_up_ua']:.2f}", f"{item['i_dn_ua']:.2f}",
                     f"{pump['limit_pct'] - item['mismatch_pct']:+.2f}"] for item in pump["crossings"]]),
        ]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    import json

    parser = argparse.ArgumentParser(prog="python -m shunt_tiles.crossings")
    parser.add_argument("--out", type=Path, default=WORK / "crossings.json")
    parser.add_argument("--report", type=Path, help="write the page from an earlier run's json instead of running")
    parser.add_argument("--run", help="the run that made the figures, for the page")
    args = parser.parse_args(argv)
    if args.report:
        if not args.run or not re.search(r"[0-9a-f]{7}", args.run):
            print("crossings: --report needs --run naming the commit of the run", file=sys.stderr)
            return 1
        try:
            record = json.loads(args.out.read_text())
        except (OSError, json.JSONDecodeError) as error:
            print(f"crossings: {args.out}: {error}", file=sys.stderr)
            return 1
        args.report.write_text(render(record, args.run))
        return 0
    try:
        factors = kit_factors(os.environ.get("PDK_ROOT", "/opt/pdk"))
        results = []
        for crossing in CROSSINGS:
            figures = run(crossing, factors)
            results.append({"name": crossing.name, "about": crossing.about, "bound": crossing.bound, **figures})
            print(f"{crossing.name}: " + ", ".join(f"{name} {figures[name]:.2f}" for name in FIGURES))
        prbs = []
        for crossing in PRBS_CROSSINGS:
            figures = run(crossing, bench="prbs", names=PRBS_FIGURES)
            prbs.append({"name": crossing.name, "about": crossing.about, **figures})
            print(f"{crossing.name}: " + ", ".join(f"{name} {figures[name]:.3f}" for name in PRBS_FIGURES))
        schematic = not pump_layout_drawn()
        pump = []
        for crossing in PUMP_CROSSINGS:
            _, printed = signoff_sim("cp_dc", crossing, schematic=schematic)
            figures = figures_from(printed, PUMP_FIGURES)
            pump.append({"name": crossing.name, "about": crossing.about, **figures})
            print(f"{crossing.name}: " + ", ".join(f"{name} {figures[name]:.2f}" for name in PUMP_FIGURES))
    except (CrossingError, spice.SpiceError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    record = {"factors": factors, "limits": LIMITS, "crossings": results,
              "prbs": {"limits": PRBS_LIMITS, "crossings": prbs},
              "pump": {"netlist": "schematic" if schematic else "extracted", "limit_pct": PUMP_LIMIT, "crossings": pump}}
    args.out.write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
