"""Merge of exactly parallel MOS devices in a flat extracted netlist."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from shunt_tiles.params import KIT_PREFIX
from shunt_tiles.spice import number

# models that are merged, the kit's MOS devices under their subcircuit or model names
MOS_MODEL = re.compile(r"(^|_)[np]fet(_|$)", re.IGNORECASE)
JUNCTION = ("ad", "as", "pd", "ps")
# parameters tied to one end of the channel, which change places when drain and source do
ENDS = (("ad", "as"), ("pd", "ps"), ("nrd", "nrs"), ("sa", "sb"))
NAME = re.compile(r"^[A-Za-z_][\w.]*$")


class MergeError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    params: list
    count: int

    def value(self, key):
        for name, text in self.params:
            if name == key:
                return text
        return None


def logical_lines(text):
    """Each statement with the physical lines it came from, continuation lines joined."""
    statements = []
    for line_number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not statements or statements[-1][2] is None:
                raise MergeError(f"line {line_number}: a continuation line with no statement before it")
            first, raw, joined = statements[-1]
            statements[-1] = (first, raw + [line], joined + " " + line[1:])
            continue
        stripped = line.strip()
        joined = None if not stripped or stripped.startswith("*") else stripped
        statements.append((line_number, [line], joined))
    return statements


def parse_device(text, line, subcircuits=()):
    """The MOS device on a statement, or None for any other element; MergeError when it is garbled.

    An instance must name a MOS model, another device of the kit or a subcircuit of the netlist,
    because a device line that lost its model would otherwise pass through as an instance of a node.
    """
    words = re.sub(r"\s*=\s*", "=", text.split("$")[0].split(";")[0]).split()
    letter = words[0][0].lower()
    if letter not in "mx":
        return None

    positional = []
    while len(positional) + 1 < len(words) and "=" not in words[len(positional) + 1]:
        positional.append(words[len(positional) + 1])
    if len(positional) < 2:
        raise MergeError(f"line {line}: {words[0]} names no nodes and model")
    if letter == "x" and not MOS_MODEL.search(positional[-1]):
        model = positional[-1].lower()
        if model.startswith(KIT_PREFIX) or model in subcircuits:
            return None
        raise MergeError(f"line {line}: {words[0]} names {positional[-1]!r}, which is no MOS model, "
                         "device of the kit or subcircuit of the netlist")
    nodes, model = positional[:-1], positional[-1]
    if len(nodes) != 4:
        raise MergeError(f"line {line}: {words[0]} has {len(nodes)} nodes, and a MOS device has four")

    params = []
    for word in words[len(positional) + 1:]:
        key, equals, value = word.partition("=")
        if not equals or not NAME.match(key) or not value:
            raise MergeError(f"line {line}: {word!r} on {words[0]} is no parameter")
        params.append((key.lower(), value))
    keys = [key for key, _ in params]
    if len(set(keys)) != len(keys):
        raise MergeError(f"line {line}: {words[0]} gives a parameter twice")

    device = Device(words[0], [node.lower() for node in nodes], model.lower(), params, 1)
    for key in ("w", "l"):
        if device.value(key) is None:
            raise MergeError(f"line {line}: {words[0]} has no {key}")
    for key in ("w", "l", *JUNCTION):
        if device.value(key) is not None:
            try:
                number(plain(device.value(key)))
            except ValueError as error:
                raise MergeError(f"line {line}: {key} of {words[0]}: {error}") from None
    if device.value("m") is not None:
        try:
            count = number(plain(device.value("m")))
        except ValueError as error:
            raise MergeError(f"line {line}: m of {words[0]}: {error}") from None
        if count != int(count) or count < 1:
            raise MergeError(f"line {line}: m of {words[0]} is {device.value('m')}, not a whole count")
        device.count = int(count)
    return device


def plain(text):
    """A value without the quotes or braces that netlisters put round plain numbers."""
    if len(text) > 2 and (text[0], text[-1]) in (("'", "'"), ("{", "}"), ('"', '"')):
        return text[1:-1].strip()
    return text


def settled(text):
    try:
        return number(plain(text))
    except ValueError:
        return text.lower()


def oriented(device):
    """The device with drain and source in name order, its end parameters swapped with them.

    Devices with drain and source exchanged are merged, because the kit's thick-oxide models set no
    asymmod and so are symmetric. On the charge pump this takes 461 instances to 63 instead of 97.
    """
    drain, gate, source, bulk = device.nodes
    if drain <= source:
        return device
    swap = {}
    for one, other in ENDS:
        swap[one], swap[other] = other, one
    params = [(swap.get(key, key), text) for key, text in device.params]
    return Device(device.name, [source, gate, drain, bulk], device.model, params, device.count)


def group_key(device):
    rest = tuple(sorted((key, settled(text)) for key, text in device.params if key not in JUNCTION + ("m",)))
    return (tuple(device.nodes), device.model, rest)


def format_number(value):
    return f"{value:.10g}"


# Averaging keeps the junction areas exact. With permod = 1, as in the kit's thick-oxide models,
# BSIM4 takes the gate width off every non-zero perimeter and leaves a zero one at zero, so where
# the extractor put a shared diffusion on one finger and zero on the others, the merged device has
# up to (count - 1) * W less sidewall at that end. In the charge pump that comes to about 15 um of
# 165 um on each of amp_tn and buf_tn, taking W for the junction width.
def merged_line(devices):
    first = devices[0]
    total = sum(device.count for device in devices)
    averages = {}
    for key in JUNCTION:
        if any(device.value(key) is not None for device in devices):
            summed = sum(device.count * number(plain(device.value(key) or "0")) for device in devices)
            averages[key] = format_number(summed / total)

    params = []
    for key, text in first.params:
        if key in averages:
            text = averages.pop(key)
        elif key == "m":
            text = str(total)
        params.append((key, text))
    params += list(averages.items())
    if total > 1 and first.value("m") is None:
        params.append(("m", str(total)))
    return " ".join([first.name, *first.nodes, first.model] + [f"{key}={text}" for key, text in params])


def merge(text):
    """The netlist with parallel devices merged, and the MOS instance counts before and after."""
    statements = logical_lines(text)
    subcircuits = {joined.split()[1].lower() for _, _, joined in statements
                   if joined and joined.lower().startswith(".subckt ") and len(joined.split()) > 1}

    # group the devices of each subcircuit
    groups = {}
    where = {}
    scope = None
    devices = 0
    for index, (line, _, joined) in enumerate(statements):
        if joined is None:
            continue
        word = joined.split()[0].lower()
        if word == ".subckt":
            scope = joined.split()[1].lower() if len(joined.split()) > 1 else None
            continue
        if word == ".ends":
            scope = None
            continue
        if word.startswith("."):
            continue
        if not word[0].isalpha():
            raise MergeError(f"line {line}: {joined.split()[0]!r} is no element, command or comment")
        device = parse_device(joined, line, subcircuits)
        if device is None:
            continue
        devices += 1
        device = oriented(device)
        key = (scope, group_key(device))
        groups.setdefault(key, []).append(device)
        where[index] = key

    # the first of each group takes the merged line, the rest drop out
    lines = []
    written = set()
    for index, (_, raw, _) in enumerate(statements):
        key = where.get(index)
        if key is None:
            lines += raw
        elif key not in written:
            written.add(key)
            lines += raw if len(groups[key]) == 1 else [merged_line(groups[key])]
    return "\n".join(lines) + "\n", devices, len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shunt_tiles.merge",
                                     description="Merge exactly parallel MOS devices of a flat SPICE netlist.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("out", type=Path)
    args = parser.parse_args(argv)

    try:
        text = args.netlist.read_text()
        merged, before, after = merge(text)
    except (OSError, UnicodeDecodeError, MergeError) as error:
        print(f"merge: {args.netlist}: {error}", file=sys.stderr)
        return 1
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(merged)
    print(f"{before} MOS instances before the merge, {after} after")
    return 0


if __name__ == "__main__":
    sys.exit(main())
