"""Corner crossings of the driver's edges bench, run as python -m shunt_tiles.crossings (make crossings).

Each crossing starts from one point that `signoff sim` runs on the extracted netlist. Where the
crossing moves the passives, the run folder is copied, the deck's resistor and capacitor models are
swapped for the other corner's, and the extracted wiring is scaled by the kit's own factors,
because signoff's res and cap corners leave the extracted wiring unchanged.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from shunt_tiles import spice, wiring_corner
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


CROSSINGS = (
    Crossing("ss_cold", "ss, -40 C, 2.97 V, high R and C models", "ss_hot", 2.97, temp=-40),
    Crossing("ff_hot", "ff, 100 C, 2.97 V, low R and C models", "ff_cold", 2.97, temp=100),
    Crossing("ss_low_passives", "ss, 100 C, 2.97 V, low R and C models and wiring", "ss_hot", 2.97,
             passives="low", wiring="low"),
    Crossing("ff_high_passives", "ff, -40 C, 2.97 V, high R and C models and wiring", "ff_cold", 2.97,
             passives="high", wiring="high"),
    Crossing("ss_hot_high_wiring", "ss, 100 C, 2.97 V, high R and C models and wiring", "ss_hot", 2.97,
             wiring="high"),
)


# the charge pump's cp_dc bench at the slow corner's two temperatures, at the low supply
PUMP_CROSSINGS = (
    Crossing("cp_ss_cold", "ss, -40 C, 2.97 V", "ss_hot", 2.97, temp=-40),
    Crossing("cp_ss_hot", "ss, 100 C, 2.97 V", "ss_hot", 2.97),
)
PUMP_FIGURES = ("mismatch_pct", "i_up_ua", "i_dn_ua")
PUMP_LIMIT = 2.0


def pump_layout_drawn(config=CONFIG):
    """Whether signoff/driver.toml gives the charge pump a layout; without one it is run on its schematic."""
    import tomllib

    cells = {cell["name"]: cell for cell in tomllib.loads(Path(config).read_text()).get("cell", [])}
    if "chargepump" not in cells:
        raise CrossingError(f"{config} lists no chargepump cell")
    return bool(cells["chargepump"].get("layout"))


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


def signoff_sim(bench, crossing, schematic=False):
    """Run signoff sim at the crossing's base corner, supply and temperature, and return its run folder."""
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing.base, "--at", f"vdd={crossing.vdd}"]
    if crossing.temp is not None:
        command += ["--at", f"temp={crossing.temp}"]
    if schematic:
        command.append("--schematic")
    # no mismatch samples: a crossing is one run at the nominal device
    command += ["--samples", "0"]
    if shutil.which("signoff") is None:
        raise CrossingError("signoff is not on PATH")
    done = subprocess.run(command, capture_output=True, text=True, timeout=1800)
    if done.returncode != 0:
        raise CrossingError(f"{' '.join(command)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    folders = [path for path in Path(str(SIM_FOLDER).format(bench=bench)).iterdir() if path.is_dir()]
    if len(folders) != 1:
        raise CrossingError(f"signoff sim left {len(folders)} run folders, not one")
    return folders[0], done.stdout


def rerun(folder):
    """Run a copied deck with ngspice and read its figures."""
    env = dict(os.environ, SPICE_USERINIT_DIR=str(spice.REPO_ROOT), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=1800)
    log = done.stdout + done.stderr
    (Path(folder) / "run.log").write_text(log)
    errors = spice.error_lines(log)
    if done.returncode != 0 or errors:
        raise CrossingError(f"ngspice in {folder} failed: {'; '.join(errors[:3]) or done.returncode}")
    return spice.parse_measures(log, FIGURES)


def figures_from(text, names=FIGURES):
    """The figures that signoff sim printed, from its 'name=value' list."""
    found = {}
    for name in names:
        match = re.search(rf"\b{name}=([-+0-9.eE]+)", text)
        if not match:
            raise CrossingError(f"signoff sim printed no {name}")
        found[name] = float(match.group(1))
    return found


def run(crossing, factors):
    folder, printed = signoff_sim("edges", crossing)
    if crossing.passives is None and crossing.wiring is None:
        return figures_from(printed)
    copy = WORK / crossing.name
    if copy.exists():
        shutil.rmtree(copy)
    cap, res = factors[crossing.wiring] if crossing.wiring else (1.0, 1.0)
    if wiring_corner.main([str(folder), str(copy), "--cap", str(cap), "--res", str(res)]) != 0:
        raise CrossingError(f"the wiring of {folder} could not be scaled")
    if crossing.passives:
        deck = copy / "run.sp"
        deck.write_text(swap_passives(deck.read_text(), crossing.passives))
    return rerun(copy)


def render(record, run):
    """doc/crossings.rst from the figures of one run."""
    high, low = record["factors"]["high"], record["factors"]["low"]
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
        "ran the ``edges`` bench once at each of them, on the extracted netlist, outside CI. The",
        "temperature crossings are ``signoff sim`` with ``--at temp=...``. For the passive crossings the",
        "run folder of ``signoff sim`` is copied, its resistor and capacitor models are swapped for the",
        "other corner's, and the extracted wiring is scaled by the kit's own factors, because signoff's",
        "res and cap corners leave the extracted wiring unchanged.",
        "",
        "The factors come from the kit's OpenRCX rules for Magic, max and min against nom, over li,",
        f"met1 and met2. The high corner multiplies every extracted capacitor by {high[0]} and every",
        f"resistor by {high[1]}, the largest ratios of the max rules. The low corner multiplies the",
        f"resistors by {low[1]}, the smallest ratio of the min rules, and leaves the capacitors as they",
        f"are ({low[0]}), because the kit's min rules give more capacitance than its nom rules, not less.",
        "Scaling every capacitor alike also doubles the coupling inside the devices' own wiring, so the",
        "high corner is an upper bound.",
        "",
        f"Every figure is from {run}.",
        "",
    ]
    rows, misses = [], []
    for item in record["crossings"]:
        margins = {name: record["limits"][name] - item[name] for name in record["limits"]}
        worst = min(margins, key=lambda name: margins[name] / record["limits"][name])
        label, unit = LABELS[worst]
        rows.append([item["about"], f"{item['t_rise_ps']:.1f}", f"{item['t_fall_ps']:.1f}", f"{item['c_in_ff']:.2f}",
                     f"{item['t_delay_ps']:.0f}",
                     f"{margins[worst]:+.1f} {unit} ({label}, limit {record['limits'][worst]:g} {unit})"])
        if margins[worst] < 0:
            misses.append(item)
    lines += table(["Crossing", "Rise (ps)", "Fall (ps)", "Input (fF)", "Delay (ps)", "Margin to the worst limit"], rows)
    lines += ["", "The limits are 200 ps for both edges and our own 20 fF for the input.", ""]
    if misses:
        names = ", ".join(item["about"] for item in misses)
        lines += [
            f"The driver misses a binding row at {names}. Signoff can not run that point, because its",
            "corners do not scale the extracted wiring, so the miss stands on ``signoff/pending`` under a",
            "``tool:`` row with its figures, and ``make crossings`` is the check that stands in for it.",
            "The same point takes the PRBS7 eye under 90 % at 1.3 times the extracted capacitance",
            "(``doc/energy.rst``). Mending it needs a stronger output stage and faster early stages,",
            "which costs energy that the energy row does not have.",
            "",
        ]
    else:
        lines += ["Every crossing holds every row.", ""]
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
            results.append({"name": crossing.name, "about": crossing.about, **figures})
            print(f"{crossing.name}: " + ", ".join(f"{name} {figures[name]:.2f}" for name in FIGURES))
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
              "pump": {"netlist": "schematic" if schematic else "extracted", "limit_pct": PUMP_LIMIT, "crossings": pump}}
    args.out.write_text(json.dumps(record, indent=1) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
