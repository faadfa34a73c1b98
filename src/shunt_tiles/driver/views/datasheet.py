"""Writes the driver's datasheet, doc/driver.rst, and its two pictures from one signoff run.

Run as python -m shunt_tiles.driver.views.datasheet --run "TEXT" after `signoff run signoff/driver.toml`;
the run text names the commit and date of that signoff run.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from shunt_tiles import sizes
from shunt_tiles.driver import eye, prbs
from shunt_tiles.driver.sizing.report import table

TABLE = Path("build/signoff/driver/spec/table.md")
PENDING = Path("signoff/pending")
GDS = Path("build/gds/driver.gds")
EYE_RUN = Path("build/signoff/driver/spec/prbs/ss_hot_vdd_2.97")
EYE_VDD = 2.97
LAYER_PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

PORTS = (
    ("in", "input", "data, 0 to VDD, from a thick-oxide inverter of 1 um / 2.6 um (L = 0.5 um) on the same supply, "
                    "driven by 50 ps ramps, as in every bench"),
    ("out", "output", "drives the 300 fF modulator segment"),
    ("vdd", "supply", "3.3 V +-10 %"),
    ("vss", "ground", "substrate and source ground"),
)
POLARITY = {False: "in phase with ``in``", True: "the complement of ``in``"}


class DatasheetError(ValueError):
    pass


def read_table(path):
    """The rows of signoff's spec table as dictionaries, keyed by its column names."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist; signoff run writes it")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise DatasheetError(f"{path} holds no rows")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    if header != TABLE_COLUMNS:
        raise DatasheetError(f"{path} has the columns {header}, not {TABLE_COLUMNS}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != len(header):
            raise DatasheetError(f"{path} line {number} has {len(cells)} cells, not {len(header)}")
        rows.append(dict(zip(header, cells)))
    return rows


def read_pending(path):
    """Each row of the pending list as (key, reason), the wildcard rows left out."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist")
    rows = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if "*" not in key:
            rows.append((key, reason.strip()))
    return rows


def eye_picture(run, out, inverting, vdd=EYE_VDD):
    """Every bit of the PRBS7 period overlaid on two bit times at the latency and phase of the best eye."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave = eye.read_wave(Path(run) / eye.WAVE)
    windows = eye.read_windows(Path(run) / eye.WINDOWS)
    bits = eye.input_bits(wave.time, wave.src, vdd, windows.prbs_from, windows.bit, prbs.PRBS_BITS)
    height, latency, phase = eye.eye(wave.time, wave.out, eye.expected(bits, inverting), vdd, windows.prbs_from,
                                     windows.bit, windows.max_latency)
    figure, axes = plt.subplots(figsize=(5, 3), dpi=100)
    span = np.linspace(-windows.bit / 2, 1.5 * windows.bit, 200)
    for index in range(prbs.PRBS_BITS - 1):
        start = windows.prbs_from + (index + latency) * windows.bit + phase - windows.bit / 2
        axes.plot(span + windows.bit / 2, np.interp(start + windows.bit / 2 + span, wave.time, wave.out),
                  color="tab:blue", linewidth=0.5, alpha=0.4)
    axes.axvline(windows.bit / 2, color="tab:red", linewidth=0.8)
    axes.set_xlabel("time within two bits (ps)")
    axes.set_ylabel("out (V)")
    axes.set_title(f"PRBS7 at 2 Gb/s, ss, 100 C, {vdd} V: eye {height:.1f} % of VDD", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    return height


def layout_picture(gds, out, pdk_root):
    from klayout import lay

    if not Path(gds).is_file():
        raise DatasheetError(f"{gds} does not exist; make writes it")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    properties = Path(pdk_root) / LAYER_PROPERTIES
    if not properties.is_file():
        raise DatasheetError(f"{properties} does not exist, so the layers would have no colours")
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(out), 1200, 500)


def ports(inverting):
    rows = [list(port) for port in PORTS]
    for row in rows:
        if row[0] == "out":
            row[2] += f", {POLARITY[inverting]}"
    return rows


def render(run, rows, pending, stages, eye_pct, inverting):
    if inverting != sizes.inverting(len(stages)):
        raise DatasheetError(f"the chain is called {'inverting' if inverting else 'non-inverting'}, "
                             f"and {len(stages)} stages {'do not invert' if inverting else 'invert'}")
    where = {row["Row"]: row for row in rows}
    binding = [row for row in rows if "stretch" not in row["Status"]]
    stretch = [row for row in rows if "stretch" in row["Status"]]
    fingers = " / ".join(f"{stage['nf_n']} x {stage['wn_um']:g} + {stage['nf_p']} x {stage['wp_um']:g}" for stage in stages)
    lines = [
        "..",
        "   Generated by `python -m shunt_tiles.driver.views.datasheet` from a signoff run; edit the generator,",
        "   not this file.",
        "",
        "Driver datasheet",
        "================",
        "",
        f"``driver`` is a {len(stages)}-stage chain of thick-oxide inverters (``nfet_g5v0d10v5`` and",
        "``pfet_g5v0d10v5``, L = 0.5 um) that drives a 300 fF lumped modulator segment from one 3.3 V",
        "supply. The stages grow towards the output, each inverter with its own NMOS and PMOS finger",
        "count, and they are sized by logical effort and a short ngspice search (``doc/sizing.rst``).",
        ("The count is odd, so the chain inverts and ``out`` carries the complement of ``in``." if inverting else
         "The count is even, so ``out`` follows ``in``."),
        "The NMOS and PMOS fingers of each stage, input first, in um:",
        "",
        f"   {fingers}",
        "",
        "The layout follows the rules of a fast driver: short fingers (at most 5 um), every poly",
        "stripe contacted at both ends and joined to its input on metal 1, drains shared between",
        "neighbouring fingers, supplies on metal 1 in U-shaped rails that never close into a ring,",
        "and the signal buses on metal 2, with the last stage next to the output pin.",
        "",
        ".. image:: driver_layout.png",
        "   :width: 100%",
        "",
        "Ports",
        "-----",
        "",
        *table(["Port", "Direction", "Description"], ports(inverting)),
        "",
        "Specification",
        "-------------",
        "",
        f"Every figure below is from {run}, after RC extraction, at the corners tt, ss_hot",
        "(ss, 100 C, high R and C models), ff_cold (ff, -40 C, low R and C models), sf and fs, each at",
        "2.97, 3.3 and 3.63 V. Worst is the value nearest its limit and Where the corner and supply",
        "that gave it.",
        "",
        *table(["Row", "Limit", "Worst", "Where", "Status"],
               [[row["Row"], row["Limit"], f"{row['Worst']} {row['Unit']}".strip(), row["Where"], row["Status"]]
                for row in binding]),
        "",
        "The rows below are printed and gate nothing.",
        "",
        *table(["Row", "Limit", "Worst", "Where", "Status"],
               [[row["Row"], row["Limit"], f"{row['Worst']} {row['Unit']}".strip() if row["Worst"] else "-",
                 row["Where"] or "-", row["Status"]] for row in stretch]),
        "",
        "The eye at the slowest point, every bit of one PRBS7 period laid over two bit times:",
        "",
        ".. image:: driver_eye.png",
        "",
        f"It is {eye_pct:.1f} % of VDD there.",
        "",
        "What the corners do not cover",
        "-----------------------------",
        "",
        "Signoff's res and cap corners swap only the kit's resistor and capacitor models. The wiring",
        "that Magic extracts keeps its nominal R and C at every corner, so none of the figures above",
        "holds the wiring at its high or low corner. The kit's wiring corners are Magic's",
        "``ngspice(hrhc)`` and ``ngspice(lrlc)`` extraction styles. ``make test`` runs the edges at",
        "ss, 100 C, 2.97 V on an ``hrhc`` extraction and fails over 200 ps, and ``doc/crossings.rst``",
        "gives the edges and the PRBS7 eye and energy on both styles at the crossings of temperature,",
        "transistors and passives. Temperatures outside -40 to 100 C, supplies outside 2.97 to 3.63 V and",
        "loads other than 300 fF are not simulated, and no mismatch is simulated for the driver.",
        "",
        "At ss_hot, 2.97 V the eye holds only for a source whose rise and fall are about equal. Through",
        "inverters of 0.75 um / 1.5 um, 1 um / 4 um or 2 um / 2.6 um it closes and bits are lost.",
        "",
        "Open items",
        "----------",
        "",
        "These rows of ``signoff/pending`` were open at the time of the run. No release is cut while",
        "one of them stands.",
        "",
        *table(["Item", "Reason"], [[key, reason] for key, reason in pending]),
        "",
    ]
    if "energy" not in " ".join(where):
        raise DatasheetError("the spec table has no energy row")
    return "\n".join(lines)


def main(argv=None):
    import json
    import os

    parser = argparse.ArgumentParser(prog="python -m shunt_tiles.driver.views.datasheet")
    parser.add_argument("--run", required=True, help="the signoff run, for example 'signoff run at commit abc1234 on 2026-12-21'")
    parser.add_argument("--out", type=Path, default=Path("doc/driver.rst"))
    parser.add_argument("--sizing", type=Path, default=Path("build/driver/sizing.json"))
    args = parser.parse_args(argv)
    if not re.search(r"[0-9a-f]{7}", args.run):
        print("datasheet: --run must name the commit of the signoff run", file=sys.stderr)
        return 1
    try:
        rows = read_table(TABLE)
        pending = read_pending(PENDING)
        if not args.sizing.is_file():
            raise DatasheetError(f"{args.sizing} does not exist; make writes it")
        stages = json.loads(args.sizing.read_text())["stages"]
        inverting = eye.polarity(args.sizing)
        folder = args.out.parent
        eye_pct = eye_picture(EYE_RUN, folder / "driver_eye.png", inverting)
        layout_picture(GDS, folder / "driver_layout.png", os.environ.get("PDK_ROOT", "/opt/pdk"))
        text = render(args.run, rows, pending, stages, eye_pct, inverting)
    except (DatasheetError, eye.EyeError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
