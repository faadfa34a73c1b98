"""Devices and groups of a block's plain-SPICE schematic, and the subcircuit and command line that write it."""

import argparse
from dataclasses import dataclass
from pathlib import Path

from shunt_tiles.params import KIT_PREFIX, check_mos
from shunt_tiles.driver.sizing import geometry

NFET = "nfet_g5v0d10v5"
PFET = "pfet_g5v0d10v5"


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    device: str
    w: float
    l: float
    nf: int

    def check(self):
        check_mos(self.device, self.w, self.l, self.nf)

    def line(self):
        # The kit draws one mismatch per instance, and m repeats that draw on every finger, so
        # mult carries the finger count too and the mismatch falls with the root of the area.
        # The models take the gate edge off pd and ps themselves (permod = 1), so it goes back in.
        junction = geometry.junctions(self.w, self.nf)
        return (
            f"X{self.name} {self.drain} {self.gate} {self.source} {self.bulk} {KIT_PREFIX}{self.device} "
            f"w={self.w:g} l={self.l:g} m={self.nf} mult={self.nf} "
            f"ad={junction['ad']:.4f} as={junction['as']:.4f} "
            f"pd={junction['pd'] + self.w:.4f} ps={junction['ps'] + self.w:.4f}"
        )


@dataclass(frozen=True)
class Group:
    """Devices drawn with one kind of tile: a mirror (diode, then its output), pairs, mos tiles or inverters."""

    name: str
    tile: str
    devices: tuple


def subckt(cell, title, ports, groups, tail=()):
    """The subcircuit text: each group under a comment naming it and its tile, then any tail lines."""
    lines = [f"* {cell}: {title}", "", f".subckt {cell} {' '.join(ports)}"]
    for group in groups:
        lines.append(f"* {group.name} ({group.tile})")
        lines += [device.line() for device in group.devices]
    lines += [*tail, ".ends", ""]
    return "\n".join(lines)


def write(argv, prog, description, example, netlist):
    """The command line of a schematic generator: writes netlist() to the one path it is given."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("out", type=Path, help=f"such as {example}")
    args = parser.parse_args(argv)
    text = netlist()
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    return 0


def checked(groups, tiles=None, others=()):
    """Every device of the groups, each checked, once each group's tile and every name, the others' too, are."""
    groups = list(groups)
    if tiles is not None:
        for group in groups:
            if group.tile not in tiles:
                raise ValueError(f"group {group.name}: tile {group.tile!r} is not one of {', '.join(tiles)}")
    listed = [device for group in groups for device in group.devices]
    names = [device.name for device in listed] + [other.name for other in others]
    for name in names:
        if names.count(name) > 1:
            raise ValueError(f"device name {name} is used twice")
    for item in [*listed, *others]:
        item.check()
    return listed
