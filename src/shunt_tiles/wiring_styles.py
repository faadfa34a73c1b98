"""The kit's wiring corners, which are Magic extraction styles, extracted in signoff's own flow."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import defaultdict
from pathlib import Path

from shunt_tiles import spice

TECH = Path("sky130A/libs.tech/magic/sky130A.tech")
MAGICRC = Path("sky130A/libs.tech/magic/sky130A.magicrc")

# the kit's four wiring corners: high or low resistance, then high or low capacitance
STYLES = ("hrhc", "hrlc", "lrhc", "lrlc")

CAPACITANCE_KINDS = {
    "defaultareacap": "area",
    "defaultperimeter": "fringe",
    "defaultoverlap": "overlap",
    "defaultsideoverlap": "sideoverlap",
    "defaultsidewall": "sidewall",
}

# poly and diffusion, li, met1 and met2, which is all that our tiles draw, over the wells
PLANES = ("well", "active", "locali", "metal1", "metal2")

NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")


class StyleError(RuntimeError):
    pass


def read_tech(pdk_root):
    path = Path(pdk_root) / TECH
    try:
        return path.read_text(errors="replace")
    except OSError as error:
        raise StyleError(f"{path} can not be read ({error.strerror}), so the kit's wiring styles are unknown") from None


def extract_section(tech):
    lines = tech.splitlines()
    try:
        start = next(index for index, line in enumerate(lines) if line.strip() == "extract")
        end = next(index for index in range(start + 1, len(lines)) if lines[index].strip() == "end")
    except StopIteration:
        raise StyleError("the tech file has no extract section") from None
    return lines[start + 1:end]


def variants(tech):
    """The variants of the ngspice extraction style, such as '' for ngspice() and 'hrhc'."""
    for line in extract_section(tech):
        words = line.split()
        if words[:3] == ["style", "ngspice", "variants"] and len(words) == 4:
            return [word.strip("()") for word in words[3].split(",")]
    raise StyleError("the tech file's extract section has no ngspice style with variants")


def style_name(style, tech):
    """Magic's name of one of the kit's wiring styles; an unknown style is refused."""
    if style not in STYLES:
        raise StyleError(f"{style!r} is not one of the kit's wiring styles ({', '.join(STYLES)})")
    if style not in variants(tech):
        raise StyleError(f"the tech file lists no ngspice({style}) style")
    return f"ngspice({style})"


def styled_lines(tech):
    """Each line of the extract section that is not a variants line, as (number, line, words, variants it holds for)."""
    every = variants(tech)
    chosen = set(every)
    for number, line in enumerate(extract_section(tech), start=1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] == "variants":
            chosen = set(every) if words[1] == "*" else {word.strip("()") for word in words[1].split(",")}
            continue
        yield number, line, words, chosen


def capacitances(tech):
    """Every capacitance line of the extract section, by variant: {variant: {(keyword, layers...): aF}}."""
    tables = defaultdict(dict)
    for number, line, words, chosen in styled_lines(tech):
        if words[0] not in CAPACITANCE_KINDS:
            continue

        # a sidewall line ends in its value and an offset, the others in their value alone
        numbers = 2 if words[0] == "defaultsidewall" and len(words) > 4 else 1
        if not all(NUMBER.match(word) for word in words[-numbers:]):
            raise StyleError(f"extract section line {number}: {line.strip()!r} does not end in a value")
        key = (words[0], *words[1:-numbers])
        for variant in chosen:
            tables[variant][key] = float(words[-numbers])
    return tables


def contact_ohms(tech, variant):
    """Each contact type's resistance per cut in ohm at one variant ('' for ngspice()); the tech file gives milliohm."""
    if variant not in variants(tech):
        raise StyleError(f"the tech file lists no ngspice({variant}) style")
    found = {}
    for number, line, words, chosen in styled_lines(tech):
        if words[0] == "contact" and variant in chosen:
            if len(words) != 3 or not NUMBER.match(words[2]):
                raise StyleError(f"extract section line {number}: {line.strip()!r} is not 'contact TYPES VALUE'")
            for kind in words[1].split(","):
                found[kind] = float(words[2]) / 1000
    if not found:
        raise StyleError(f"ngspice({variant}) has no contact resistance")
    return found


def kind_factors(tech, style, planes=PLANES):
    """The least and greatest factor of each kind of capacitance, the style over nominal, on the given planes.

    A line counts when its own plane and any plane that it couples to lie in planes; the wells'
    own capacitance to deep n-well is no wiring.
    """
    style_name(style, tech)
    tables = capacitances(tech)
    if "" not in tables or style not in tables:
        raise StyleError(f"the tech file holds no capacitance for ngspice() or ngspice({style})")
    factors = defaultdict(list)
    for key, nominal in tables[""].items():
        keyword, *layers = key
        own = layers[1::2]
        if not own or own[0] == "well" or any(plane not in planes for plane in own):
            continue
        if key not in tables[style]:
            raise StyleError(f"ngspice({style}) has no {' '.join(key)} line, which ngspice() has")
        if nominal <= 0:
            raise StyleError(f"ngspice() gives {' '.join(key)} a value of {nominal}")
        factors[CAPACITANCE_KINDS[keyword]].append(tables[style][key] / nominal)
    if not factors:
        raise StyleError(f"the tech file has no capacitance on {', '.join(planes)}")
    return {kind: (min(values), max(values)) for kind, values in factors.items()}


def value(text, where):
    try:
        return spice.number(text)
    except ValueError as error:
        raise StyleError(f"{where}: {error}") from None


def read_netlist(path, cell):
    """The ports of the cell's subcircuit and its total wiring capacitance in F."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StyleError(f"{path} can not be read ({error.strerror})") from None
    ports, farads = None, 0.0
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = words[2:]
        elif words[0][0] in "Cc":
            if len(words) < 4:
                raise StyleError(f"{path}:{number}: expected NAME NODE NODE VALUE, got {line.strip()!r}")
            farads += value(words[3], f"{path}:{number}")
    if ports is None:
        raise StyleError(f"{path} holds no .subckt {cell}")
    if farads <= 0:
        raise StyleError(f"{path} holds no wiring capacitance")
    return ports, farads


def styled_kit(style, folder, pdk_root):
    """A kit under folder that links to the real one but for Magic's start-up file, which picks the style.

    Signoff's extraction starts Magic with the kit's own start-up file in each of its two passes
    (capacitance, then resistance), so choosing the style there keeps every command of signoff's.
    """
    real = Path(pdk_root).resolve()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    source, target = real, folder
    for part in MAGICRC.parts:
        target.mkdir(parents=True, exist_ok=True)
        for entry in sorted(source.iterdir()):
            if entry.name != part:
                (target / entry.name).symlink_to(entry)
        source, target = source / part, target / part
    if not source.is_file():
        raise StyleError(f"{source} does not exist")
    target.write_text(f"source {{{source}}}\nextract style ngspice({style})\n")
    return folder


def extract(style, config, cell, out, work, pdk_root, nominal=None):
    """Extract the cell with signoff at one wiring style, check that every pass took it, and copy the netlist to out.

    Against a nominal extraction the ports must be the same, and the capacitance must rise at a
    high-capacitance style and fall at a low one.
    """
    name = style_name(style, read_tech(pdk_root))
    if shutil.which("signoff") is None:
        raise StyleError("signoff is not on PATH")
    work = Path(work)
    kit = styled_kit(style, work / "kit", pdk_root)
    logs, netlists = work / "logs", work / "netlists"
    command = ["signoff", "extract", "-j", "1", str(config), cell, "--out", str(logs), "--to", str(netlists)]
    done = subprocess.run(command, env=dict(os.environ, PDK_ROOT=str(kit.resolve())), capture_output=True, text=True,
                          timeout=1800)
    if done.returncode != 0:
        raise StyleError(f"{' '.join(command)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")

    # Magic records its style in every .ext file
    passes = sorted((logs / "cells" / cell).rglob("flat.ext"))
    if not passes:
        raise StyleError(f"signoff extract left no flat.ext under {logs}")
    for path in passes:
        found = re.search(r"^style (\S+)$", path.read_text(errors="replace"), re.MULTILINE)
        if not found or found.group(1) != name:
            raise StyleError(f"{path} was extracted in style {found.group(1) if found else 'unknown'}, not {name}")

    ports, farads = read_netlist(netlists / f"{cell}.spice", cell)
    result = {"style": name, "passes": len(passes), "farads": farads, "ports": ports}
    if nominal:
        nominal_ports, nominal_farads = read_netlist(nominal, cell)
        if ports != nominal_ports:
            raise StyleError(f"the {style} extraction has the ports {' '.join(ports)}, the nominal one "
                             f"{' '.join(nominal_ports)}")
        higher = style.endswith("hc")
        if (farads > nominal_farads) != higher:
            raise StyleError(f"the {style} extraction holds {farads * 1e15:.2f} fF against {nominal_farads * 1e15:.2f} fF "
                             f"nominal, which is not {'more' if higher else 'less'}, so the style did not take")
        result["nominal_farads"] = nominal_farads
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    shutil.copy(netlists / f"{cell}.spice", out)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shunt_tiles.wiring_styles",
                                     description="extract a cell with signoff at one of the kit's wiring styles")
    parser.add_argument("style", help=f"one of {', '.join(STYLES)}")
    parser.add_argument("config", type=Path, help="the signoff configuration that lists the cell")
    parser.add_argument("cell")
    parser.add_argument("--out", type=Path, required=True, help="the extracted netlist to write")
    parser.add_argument("--nominal", type=Path, help="signoff's own extraction of the cell, to compare with")
    parser.add_argument("--work", type=Path, help="folder for the styled kit and signoff's logs (default: beside --out)")
    args = parser.parse_args(argv)
    work = args.work or args.out.with_suffix("")
    try:
        result = extract(args.style, args.config, args.cell, args.out, work, os.environ.get("PDK_ROOT", "/opt/pdk"),
                         args.nominal)
    except StyleError as error:
        print(f"wiring_styles: {error}", file=sys.stderr)
        return 1
    line = (f"{args.cell}: {result['style']} in {result['passes']} of Magic's passes, "
            f"{result['farads'] * 1e15:.2f} fF of wiring")
    if "nominal_farads" in result:
        line += (f" against {result['nominal_farads'] * 1e15:.2f} fF nominal "
                 f"(x{result['farads'] / result['nominal_farads']:.3f})")
    print(f"{line}, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
