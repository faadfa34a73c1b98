"""Writes views/driver.sym, the driver's xschem symbol, from the ports of its Hdl21 module and the polarity in its sizes file."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from shunt_tiles import sizes
from shunt_tiles.driver.views import CELL, PINS, ViewError, pin

GENERATOR = "python -m shunt_tiles.driver.views.symbol"
XSCHEM_VERSION = "xschem version=3.4.7 file_version=1.2"
XSCHEM_DIRECTIONS = {"input": "in", "output": "out", "inout": "inout"}

# pin end and body end of each pin's stub, by the pin's role; y grows downwards in xschem
STUBS = {
    "input": ((-80, 0), (-40, 0)),
    "output": ((80, 0), (40, 0)),
    "power": ((0, -60), (0, -20)),
    "ground": ((0, 60), (0, 20)),
}
NAME_OFFSETS = {"input": (4, -14), "output": (-28, -14), "power": (4, 4), "ground": (4, -16)}
BODY = ((-40, -40, -40, 40), (-40, -40, 40, 0), (-40, 40, 40, 0))
PIN_HALF = 2.5

# an inverting chain gets a bubble at the tip, and its output stub starts beyond it
BUBBLE_RADIUS = 5

# a net label of our own, so that the netlist check needs no xschem library
LABEL_SYMBOL = f"""v {{{XSCHEM_VERSION}}}
K {{type=label
format="*.alias @lab"
template="name=l1 lab=net"
}}
V {{}}
S {{}}
E {{}}
B 5 -1.25 -1.25 1.25 1.25 {{name=p dir=inout}}
"""


def _role(entry):
    return entry.direction if entry.use == "signal" else entry.use


def _number(value):
    return f"{value:g}"


# Ports
def hdl21_ports():
    """(name, direction) of each port of the Hdl21 driver, in its netlist order."""
    # Hdl21 is only in build/venv-hdl21, and the rest of this module runs in build/venv too
    import hdl21 as h

    from shunt_tiles.netlist.generators import driver
    from shunt_tiles.params import W_MIN_UM

    # the ports do not depend on the sizes, so any legal pair of stages will do
    module = driver([(1, W_MIN_UM, 1, W_MIN_UM)] * 2)
    directions = {h.PortDir.INPUT: "input", h.PortDir.OUTPUT: "output", h.PortDir.INOUT: "inout"}
    ports = []
    for name, port in module.ports.items():
        if port.direction not in directions:
            raise ViewError(f"the Hdl21 port {name} has no direction")
        ports.append((name, directions[port.direction]))
    return ports


def check_ports(ports):
    """The driver's pins in the order given; each port must be there once with its own direction."""
    names = [name for name, _ in ports]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise ViewError(f"the port list names {' and '.join(twice)} more than once")
    missing = [entry.name for entry in PINS if entry.name not in names]
    if missing:
        raise ViewError(f"the port list {' '.join(names) or '(empty)'} lacks {' '.join(missing)}")

    pins = []
    for name, direction in ports:
        entry = pin(name)
        if direction != entry.direction:
            raise ViewError(f"the port {name} is an {direction}, and the {CELL}'s {name} is an {entry.direction}")
        pins.append(entry)
    return pins


# Symbol
def symbol_text(ports, inverting):
    pins = check_ports(ports)
    lines = [
        f"v {{{XSCHEM_VERSION}",
        f"* written by {GENERATOR}; change the generator, not this file",
        "}",
        "G {}",
        "K {type=subcircuit",
        'format="@name @pinlist @symname"',
        'template="name=x1"',
        # With no driver.sch beside the symbol, xschem would write an empty .subckt driver into the
        # netlist, which hides the real one; we have it write this comment instead.
        f'spice_sym_def="* subcircuit {CELL} comes from its Hdl21 netlist, {CELL}.spice"',
        "}",
        "V {}",
        "S {}",
        "E {}",
    ]

    # body and stubs
    for x0, y0, x1, y1 in BODY:
        lines.append(f"L 4 {x0} {y0} {x1} {y1} {{}}")
    for entry in pins:
        (x0, y0), (x1, y1) = STUBS[_role(entry)]
        if inverting and entry.direction == "output":
            x1 += 2 * BUBBLE_RADIUS
        lines.append(f"L 4 {x0} {y0} {x1} {y1} {{}}")
    if inverting:
        tip_x, tip_y = BODY[1][2:]
        lines.append(f"A 4 {tip_x + BUBBLE_RADIUS} {tip_y} {BUBBLE_RADIUS} 0 360 {{}}")

    # pins, in the port order that @pinlist follows
    for entry in pins:
        (x, y), _ = STUBS[_role(entry)]
        box = " ".join(_number(value) for value in (x - PIN_HALF, y - PIN_HALF, x + PIN_HALF, y + PIN_HALF))
        lines.append(f"B 5 {box} {{name={entry.name} dir={XSCHEM_DIRECTIONS[entry.direction]}}}")

    # names
    for entry in pins:
        (x, y), _ = STUBS[_role(entry)]
        dx, dy = NAME_OFFSETS[_role(entry)]
        lines.append(f"T {{{entry.name}}} {x + dx} {y + dy} 0 0 0.2 0.2 {{}}")
    lines.append("T {@symname} -36 -6 0 0 0.2 0.2 {}")
    lines.append("T {@name} 8 -44 0 0 0.2 0.2 {}")
    return "\n".join(lines) + "\n"


def symbol_pins(text):
    """(name, x, y) of each pin of a symbol, in file order."""
    pins = []
    for line in text.splitlines():
        found = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}\s*$", line)
        if not found:
            continue
        name = re.search(r"(?:^|\s)name=(\S+)", found[5])
        if not name:
            raise ViewError(f"the symbol's pin {line!r} has no name")
        x0, y0, x1, y1 = (float(value) for value in found.groups()[:4])
        pins.append((name[1], (x0 + x1) / 2, (y0 + y1) / 2))
    if not pins:
        raise ViewError("the symbol has no pin (no B 5 box)")
    return pins


# Netlists
def _cards(text):
    cards = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        else:
            cards.append(line)
    return cards


def subckt_ports(text, name=CELL):
    for card in _cards(text):
        words = card.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            return [word for word in words[2:] if "=" not in word]
    raise ViewError(f"the netlist has no .subckt {name}")


def instance_ports(text, instance, model=CELL):
    """Nets of one instance of model, in order, from a SPICE netlist."""
    for card in _cards(text):
        words = card.split()
        if words[0] == instance:
            if words[-1] != model:
                raise ViewError(f"{instance} is an instance of {words[-1]}, not of {model}")
            return words[1:-1]
    raise ViewError(f"the netlist has no instance {instance}")


def compare_ports(instance, subckt):
    if instance != subckt:
        raise ViewError(f"the symbol's instance has ports {' '.join(instance) or '(none)'}, "
                        f"and .subckt {CELL} has {' '.join(subckt) or '(none)'}")


def xschem_ports(symbol, folder, timeout=60):
    """Ports of an instance x1 of the symbol, as xschem netlists it with each pin labelled by its name."""
    if shutil.which("xschem") is None:
        raise ViewError("xschem is not on PATH")
    folder = Path(folder).resolve()
    home = folder / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    shutil.copyfile(symbol, folder / f"{CELL}.sym")
    (folder / "label.sym").write_text(LABEL_SYMBOL)

    # one instance, and a label on each of its pins
    lines = [f"v {{{XSCHEM_VERSION}}}", "G {}", "K {}", "V {}", "S {}", "E {}", f"C {{{CELL}.sym}} 0 0 0 0 {{name=x1}}"]
    for index, (name, x, y) in enumerate(symbol_pins(Path(symbol).read_text()), start=1):
        lines.append(f"C {{label.sym}} {_number(x)} {_number(y)} 0 0 {{name=l{index} lab={name}}}")
    schematic = folder / "top.sch"
    schematic.write_text("\n".join(lines) + "\n")

    # xschem 3.4.7 exits with 10 even after a clean netlist, so we judge the run by what it writes
    out = folder / "netlist"
    command = ["xschem", "-n", "-s", "-q", "-x", "--tcl", "set undo_type memory", "-o", str(out), str(schematic)]
    environment = dict(os.environ, HOME=str(home))
    try:
        run = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ViewError(f"xschem did not finish within {timeout} s") from None
    netlist = out / "top.spice"
    if not netlist.is_file():
        said = (run.stderr or run.stdout).strip().splitlines()[-3:]
        raise ViewError(f"xschem wrote no netlist (exit {run.returncode}): {' / '.join(said) or 'no message'}")
    text = netlist.read_text()
    if "IS MISSING" in text:
        missing = [line.strip() for line in text.splitlines() if "IS MISSING" in line]
        raise ViewError(f"xschem found no symbol for {'; '.join(missing)}")
    return instance_ports(text, "x1")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Write the driver's xschem symbol from its Hdl21 ports.")
    parser.add_argument("--sizing", type=Path, required=True, help="sizes file, such as build/driver/sizing.json")
    parser.add_argument("out", type=Path, help="symbol file, such as views/driver.sym")
    args = parser.parse_args(argv)
    try:
        inverting = sizes.load(args.sizing).inverting
        text = symbol_text(hdl21_ports(), inverting)
    except ModuleNotFoundError as error:
        parser.exit(1, f"symbol: {error.name} is missing; run this with build/venv-hdl21/bin/python\n")
    except (ViewError, sizes.SizingError) as error:
        parser.exit(1, f"symbol: {error}\n")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
