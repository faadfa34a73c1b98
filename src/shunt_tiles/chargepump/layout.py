"""The charge pump laid out whole: its tiles in rows, every pin lifted to met4 and joined on met3 tracks in the channels between the rows."""

import math
from dataclasses import dataclass, field

import klayout.db as db

from shunt_tiles import params, tech
from shunt_tiles.chargepump import schematic
from shunt_tiles.tiles import inverter, mirror, mos, pair, via

CELL = schematic.CELL
PORTS = schematic.PORTS

# a mos longer than this is drawn as equal tiles in parallel, which LVS merges again
MOS_FINGERS_MAX = 24
TILE_GAP = 2.0
ROW_WIDTH = 340.0

# met4 columns are 0.4 um wide, and so are met3 tracks and met4 trunks but for the nets that carry
# current, where a narrow track's drop would shift the mirrors and the gates tapped along it
WIRE = 0.4
WIDTHS = {"vdd": 3.0, "vss": 3.0, "iref": 4.0, "out": 2.0, "idle": 2.0, "x": 2.0, "nu": 2.0, "nur": 2.0, "nd": 2.0, "ndr": 2.0}
SUPPLIES = ("vdd", "vss")
SPREAD = 20.0
COLUMN_PITCH = 0.8
TRACK_SPACE = 0.6
CHANNEL_MARGIN = 1.5
TRUNK_GAP = 3.0
TRUNK_SPACE = 0.6
PORT_TRUNK = 3.0

# half sizes (across, along) of what an access point draws around its cut centre
VIA1_HALF = tech.VIA / 2
MET1_HALF = (VIA1_HALF + tech.VIA_SIDE, VIA1_HALF + tech.VIA_END)
MET2_HALF = (tech.VIA2 / 2 + tech.VIA2_MET2_SIDE, tech.VIA2 / 2 + tech.VIA2_MET2_END)
MET3_HALF = (WIRE / 2, tech.snap(tech.MET3_AREA / WIRE / 2 + tech.GRID))
MET2_LANDING = (max(MET1_HALF[0], MET2_HALF[0]), max(MET1_HALF[1], MET2_HALF[1]))
SPACES = {"met1": tech.MET1_SPACE, "met2": tech.MET2_SPACE}


class LayoutError(ValueError):
    pass


@dataclass
class Tile:
    name: str
    cell: db.Cell
    nets: dict
    x: float = 0.0
    y: float = 0.0

    @property
    def box(self):
        return self.cell.dbbox()


@dataclass
class Access:
    """Where a pin is lifted: the cut centre in row coordinates, the way to its channel and the pin's metal."""

    net: str
    metal: str
    x: float
    y: float
    upright: bool
    up: bool


@dataclass
class Row:
    tiles: list
    height: float
    accesses: list = field(default_factory=list)
    y: float = 0.0


def to_dbu(value):
    return int(round(value / tech.DBU))


# Tiles
def mos_tiles(layout, group):
    tiles = []
    for device in group.devices:
        parts = math.ceil(device.nf / MOS_FINGERS_MAX)
        if device.nf % parts:
            raise LayoutError(f"{device.name}: {device.nf} fingers do not split into {parts} equal tiles")
        cell = mos.build(layout, device.device, device.w, device.l, device.nf // parts, rails=True)
        nets = {"d": device.drain, "g": device.gate, "s": device.source, "b": device.bulk}
        tiles += [Tile(f"{device.name}_{index}", cell, nets) for index in range(parts)]
    return tiles


def same(group, *names):
    first = group.devices[0]
    for device in group.devices[1:]:
        for name in names:
            if getattr(device, name) != getattr(first, name):
                raise LayoutError(f"group {group.name}: {device.name} differs from {first.name} in {name}")


def mirror_tile(layout, group):
    if len(group.devices) != 2:
        raise LayoutError(f"group {group.name}: a mirror tile holds a diode and one output")
    diode, output = group.devices
    same(group, "device", "w", "l", "gate", "source", "bulk")
    if diode.drain != diode.gate:
        raise LayoutError(f"group {group.name}: {diode.name} is not a diode")
    if output.nf % diode.nf:
        raise LayoutError(f"group {group.name}: {output.nf} output fingers are no multiple of the diode's {diode.nf}")
    cell = mirror.build(layout, diode.device, diode.w, diode.l, diode.nf, output.nf // diode.nf)
    nets = {"ref": diode.drain, "out": output.drain, "s": diode.source, "b": diode.bulk}
    return [Tile(group.name, cell, nets)]


def pair_tile(layout, group):
    if len(group.devices) != 2:
        raise LayoutError(f"group {group.name}: a pair tile holds two devices")
    first, second = group.devices
    same(group, "device", "w", "l", "nf", "source", "bulk")
    cell = pair.build(layout, first.device, first.w, first.l, first.nf)
    nets = {"g1": first.gate, "g2": second.gate, "d1": first.drain, "d2": second.drain, "s": first.source,
            "b": first.bulk}
    return [Tile(group.name, cell, nets)]


def inverter_tiles(layout, group):
    tiles = []
    devices = list(group.devices)
    if len(devices) % 2:
        raise LayoutError(f"group {group.name}: inverters come as NMOS and PMOS pairs")
    for nmos, pmos in zip(devices[0::2], devices[1::2]):
        if (nmos.gate, nmos.drain) != (pmos.gate, pmos.drain) or nmos.l != pmos.l:
            raise LayoutError(f"group {group.name}: {nmos.name} and {pmos.name} are not one inverter")
        if (nmos.device, pmos.device) != (schematic.NFET, schematic.PFET):
            raise LayoutError(f"group {group.name}: {nmos.name} and {pmos.name} are not an NMOS and a PMOS, in that order")
        if nmos.bulk != nmos.source or pmos.bulk != pmos.source:
            raise LayoutError(f"group {group.name}: the inverter tile ties each body to its source rail")
        cell = inverter.build(layout, nmos.nf, nmos.w, pmos.nf, pmos.w, nmos.l)
        nets = {"in": nmos.gate, "out": nmos.drain, "vdd": pmos.source, "vss": nmos.source}
        tiles.append(Tile(nmos.name.removesuffix("_n"), cell, nets))
    return tiles


DRAWN = {"mos": mos_tiles, "mirror": mirror_tile, "pair": pair_tile, "inverter": inverter_tiles}


def tiles_of(layout, groups):
    tiles = []
    for group in groups:
        if group.tile not in DRAWN:
            raise LayoutError(f"group {group.name}: no tile draws {group.tile!r}")
        tiles += DRAWN[group.tile](layout, group)
    return tiles


# Pins
def merged(cell, name):
    return db.Region(cell.begin_shapes_rec(tech.layer(cell.layout(), name))).merged()


def pin_shapes(cell):
    """Each label of the tile, with its metal and the merged metal under it."""
    found = {}
    for metal in ("met1", "met2"):
        region = merged(cell, metal)
        texts = cell.begin_shapes_rec(tech.layer(cell.layout(), f"{metal}_label"))
        while not texts.at_end():
            shape = texts.shape()
            if shape.is_text():
                point = texts.trans() * db.Point(shape.text.x, shape.text.y)
                probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                under = region.interacting(probe)
                if under.is_empty():
                    raise LayoutError(f"{cell.name}: label {shape.text.string} lies on no {metal}")
                found[shape.text.string] = (metal, under)
            texts.next()
    return found


def halves(metal, upright):
    """Half sizes in dbu, x then y, of the cut, of the landing on the pin's metal and of the met2 landing above a met1 pin."""
    def turn(half):
        return (to_dbu(half[0]), to_dbu(half[1])) if upright else (to_dbu(half[1]), to_dbu(half[0]))
    if metal == "met1":
        return to_dbu(VIA1_HALF), turn(MET1_HALF), turn(MET2_LANDING)
    return to_dbu(tech.VIA2 / 2), turn(MET2_HALF), None


def centres(cell, metal, shape):
    """Boxes of cut centres, with the orientation and whether the landing on the pin's metal may stand out of the pin.

    A cut sits on the pin, and its landings keep their space from the tile's other metal.
    """
    found = []
    others = merged(cell, metal) - shape
    met2 = merged(cell, "met2") if metal == "met1" else None
    space = to_dbu(SPACES[metal])
    for upright in (True, False):
        cut, own, landing = halves(metal, upright)
        loose = shape.sized(-cut, -cut, 2) - others.sized(space + own[0], space + own[1], 2)
        if landing is not None:
            clear = to_dbu(tech.MET2_SPACE)
            loose -= met2.sized(clear + landing[0], clear + landing[1], 2)
        strict = loose & shape.sized(-own[0], -own[1], 2)
        for region, outside in ((strict, False), (loose - strict, True)):
            for polygon in region.merged().each():
                for part in polygon.decompose_trapezoids():
                    found.append((part.bbox(), upright, outside))
    return found


def snap_dbu(value, down=True):
    grid = to_dbu(tech.GRID)
    return (value // grid) * grid if down else -((-value) // grid) * grid


def notched(metal, shape, x, y, upright):
    """Whether a landing that stands out of the pin leaves a gap or a neck under the rules with the pin's own metal."""
    _, own, _ = halves(metal, upright)
    landing = db.Box(x - own[0], y - own[1], x + own[0], y + own[1])
    window = landing.enlarged(to_dbu(1.0), to_dbu(1.0))
    local = ((shape & db.Region(window)) + db.Region(landing)).merged()
    rule = to_dbu(SPACES[metal])
    gaps = local.space_check(rule)
    gaps = [pair for pair in gaps.each() if pair.bbox().inside(window.enlarged(-rule, -rule))]
    return bool(gaps) or not local.width_check(rule).is_empty()


def candidates(tile, metal, shape):
    """Cut centres in row coordinates along each usable box: (x, y, upright, up) in um."""
    listed = []
    step = to_dbu(COLUMN_PITCH / 2)
    for box, upright, outside in centres(tile.cell, metal, shape):
        left, right = snap_dbu(box.left, down=False), snap_dbu(box.right)
        bottom, top = snap_dbu(box.bottom, down=False), snap_dbu(box.top)
        if left > right or bottom > top:
            continue
        xs = sorted({left, right, snap_dbu((left + right) // 2)} | set(range(left, right, step)))
        for x in xs:
            for y, up in ((top, True), (bottom, False)):
                if outside and notched(metal, shape, x, y, upright):
                    continue
                listed.append((x * tech.DBU + tile.x, y * tech.DBU + tile.y, upright, up))
    return listed


# Rows
def place(tiles):
    """Tiles left to right in rows no wider than ROW_WIDTH, each tile's box with its bottom on the row's."""
    rows, current, x = [], [], 0.0
    for tile in tiles:
        width = tile.box.width()
        if current and x + width > ROW_WIDTH:
            rows.append(current)
            current, x = [], 0.0
        tile.x = tech.snap(x - tile.box.left)
        tile.y = tech.snap(-tile.box.bottom)
        current.append(tile)
        x = tech.snap(x + width + TILE_GAP)
    if current:
        rows.append(current)
    return [Row(row, max(tile.box.height() for tile in row)) for row in rows]


def reach(access, row):
    """The column's box within the row, from its landing to the row's edge on its channel's side."""
    low = access.y - MET3_HALF[1]
    high = access.y + MET3_HALF[1]
    return (access.x - WIRE / 2, low if access.up else 0.0, access.x + WIRE / 2, row.height if access.up else high)


def apart(first, second, space):
    dx = max(first[0] - second[2], second[0] - first[2], 0.0)
    dy = max(first[1] - second[3], second[1] - first[3], 0.0)
    return dx >= space - 1e-9 or dy >= space - 1e-9


def spread_pin(pin, net):
    """Source buses and supply pins carry the currents, so they are lifted every SPREAD um along their length."""
    return pin == "s" or net in SUPPLIES


def lift(rows):
    """Accesses for every pin, the pins with the fewest choices first, so that no two columns come too close in a row or a channel."""
    space = max(tech.MET3_SPACE, tech.MET4_SPACE)
    pins = []
    for index, row in enumerate(rows):
        for tile in row.tiles:
            shapes = pin_shapes(tile.cell)
            for pin, net in tile.nets.items():
                if pin not in shapes:
                    raise LayoutError(f"{tile.name}: the tile has no pin {pin}")
                metal, shape = shapes[pin]
                found = candidates(tile, metal, shape)
                if not found:
                    raise LayoutError(f"{tile.name}: pin {pin} has no room for a cut")
                choices = len({round(x, 3) for x, *_ in found})
                top = tile.y + tile.box.top
                pins.append((choices, index, tile.name, pin, net, metal, found, top))

    placed = {index: [] for index in range(len(rows))}
    taken = {index: [] for index in range(len(rows) + 1)}

    def fits(access, index):
        box = reach(access, rows[index])
        channel = index + 1 if access.up else index
        if any(abs(access.x - other) < COLUMN_PITCH - 1e-9 for other in taken[channel]):
            return False
        return all(apart(box, other, space) for other in placed[index])

    def take(access, index):
        rows[index].accesses.append(access)
        placed[index].append(reach(access, rows[index]))
        taken[index + 1 if access.up else index].append(access.x)

    for _, index, name, pin, net, metal, found, top in sorted(pins, key=lambda item: item[:4]):
        # the way out of the tile counts, not the empty height of the row above a short tile
        ranked = sorted(found, key=lambda item: top - item[1] if item[3] else item[1])
        first = next((Access(net, metal, *choice) for choice in ranked if fits(Access(net, metal, *choice), index)), None)
        if first is None:
            raise LayoutError(f"{name}: pin {pin} ({net}) finds no free column")
        take(first, index)
        if not spread_pin(pin, net):
            continue

        # more accesses along the pin, each at least SPREAD from the others, on the same side
        lifted = [first.x]
        for choice in sorted((choice for choice in ranked if choice[3] == first.up), key=lambda item: item[0]):
            access = Access(net, metal, *choice)
            if min(abs(access.x - x) for x in lifted) >= SPREAD and fits(access, index):
                take(access, index)
                lifted.append(access.x)
    return rows


# Channels and trunks
def width_of(net):
    return WIDTHS.get(net, WIRE)


def channel_nets(rows):
    nets = {index: set() for index in range(len(rows) + 1)}
    for index, row in enumerate(rows):
        for access in row.accesses:
            nets[index + 1 if access.up else index].add(access.net)
    return nets


def stack(rows, nets):
    """The centre of each net's track in each channel, and each row's bottom, channels and rows alternating from the bottom."""
    tracks, y = {}, 0.0
    for index in range(len(rows) + 1):
        y = tech.snap(y + CHANNEL_MARGIN)
        for order, net in enumerate(sorted(nets[index])):
            if order:
                y = tech.snap(y + TRACK_SPACE)
            tracks[(index, net)] = tech.snap(y + width_of(net) / 2)
            y = tech.snap(y + width_of(net))
        y = tech.snap(y + CHANNEL_MARGIN)
        if index < len(rows):
            rows[index].y = y
            y = tech.snap(y + rows[index].height)
    return tracks


def draw_box(cell, name, box):
    cell.shapes(tech.layer(cell.layout(), name)).insert(box)
    return box


def cut(cell, name, x, y, size):
    draw_box(cell, name, tech.box(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def join(cell, column, track):
    """via3 cuts wherever a met4 column or trunk crosses its met3 track, inside both enclosures."""
    overlap = column & track
    inner = tech.box(overlap.left + tech.VIA3_MET4, overlap.bottom + tech.VIA3_MET3_END,
                     overlap.right - tech.VIA3_MET4, overlap.top - tech.VIA3_MET3_END)
    via.array(cell, "via3", inner)


def draw_access(cell, access, row_y, track_y, track_width):
    """The cuts from the pin up to met4, and the met4 column on to its track."""
    x, y = access.x, access.y + row_y

    def around(half):
        across, along = half if access.upright else half[::-1]
        return tech.box(x - across, y - along, x + across, y + along)

    if access.metal == "met1":
        draw_box(cell, "met1", around(MET1_HALF))
        cut(cell, "via", x, y, tech.VIA)
        draw_box(cell, "met2", around(MET2_LANDING))
    else:
        draw_box(cell, "met2", around(MET2_HALF))
    cut(cell, "via2", x, y, tech.VIA2)
    draw_box(cell, "met3", tech.box(x - MET3_HALF[0], y - MET3_HALF[1], x + MET3_HALF[0], y + MET3_HALF[1]))
    cut(cell, "via3", x, y, tech.VIA3)
    low, high = min(y, track_y - track_width / 2), max(y, track_y + track_width / 2)
    column = draw_box(cell, "met4", tech.box(x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2))
    return column


def assemble(layout, rows, name, ports):
    """A flat cell of the placed rows, each net on a met3 track in its channels and a met4 trunk where it
    spans channels or is a port, the ports labelled on the trunks."""
    nets = channel_nets(rows)
    track_y = stack(rows, nets)
    cell = layout.create_cell(name)

    # tiles, flattened, with their own labels and pins taken off
    for row in rows:
        for tile in row.tiles:
            cell.insert(db.DCellInstArray(tile.cell.cell_index(), db.DTrans(tile.x, tile.y + row.y)))
    cell.flatten(-1, True)
    for layer_name in tech.LAYERS:
        if layer_name.endswith(("_label", "_pin")):
            cell.shapes(tech.layer(layout, layer_name)).clear()
    right = cell.dbbox().right

    # a trunk for each net in more than one channel, and for each port
    missing = [net for net in ports if not any(key[1] == net for key in track_y)]
    if missing:
        raise LayoutError(f"port {', '.join(missing)} reaches no pin")
    spread = sorted({net for _, net in track_y if sum(1 for key in track_y if key[1] == net) > 1} | set(ports))
    trunk_x, x = {}, tech.snap(right + TRUNK_GAP)
    for net in spread:
        trunk_x[net] = tech.snap(x + width_of(net) / 2)
        x = tech.snap(x + width_of(net) + TRUNK_SPACE)

    # columns down or up to their tracks, and each track from its first column to its last or to its trunk
    reached = {}
    for index, row in enumerate(rows):
        for access in row.accesses:
            key = (index + 1 if access.up else index, access.net)
            width = width_of(access.net)
            column = draw_access(cell, access, row.y, track_y[key], width)
            reached.setdefault(key, []).append(column)
    tracks = {}
    for key, columns in reached.items():
        channel, net = key
        y, width = track_y[key], width_of(net)
        left = min(column.left for column in columns)
        end = max(column.right for column in columns)
        if net in trunk_x:
            end = max(end, trunk_x[net] + width / 2)
        track = draw_box(cell, "met3", tech.box(left, y - width / 2, end, y + width / 2))
        tracks[key] = track
        for column in columns:
            join(cell, column, track)
    for net, x in trunk_x.items():
        width = width_of(net)
        boxes = [track for (_, name), track in tracks.items() if name == net]
        low = min(box.bottom for box in boxes)
        high = max(max(box.top for box in boxes), low + PORT_TRUNK)
        trunk = draw_box(cell, "met4", tech.box(x - width / 2, low, x + width / 2, high))
        for box in boxes:
            join(cell, trunk, box)
        if net in ports:
            draw_box(cell, "met4_pin", trunk)
            centre = trunk.center()
            cell.shapes(tech.layer(layout, "met4_label")).insert(db.DText(net, db.DTrans(centre.x, centre.y)))
    return cell


def build(layout, groups=None):
    """The charge pump as one flat cell named chargepump, its ports labelled on met4."""
    groups = schematic.groups() if groups is None else groups
    for group in groups:
        for device in group.devices:
            params.check_mos(device.device, device.w, device.l, device.nf)
    cell = assemble(layout, lift(place(tiles_of(layout, groups))), CELL, PORTS)

    # one thick-oxide marker over all the tiles' own
    draw_box(cell, "hvi", cell.dbbox(tech.layer(layout, "hvi")))
    return cell
