"""The bias cell laid out whole: the charge pump's rows of tiles and met3 channels, and the xhigh poly resistor in a row of its own."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from shunt_tiles import layout as layout_main, params, tech
from shunt_tiles.chargepump import layout as rows_and_channels
from shunt_tiles.chargepump.layout import LayoutError, Tile
from shunt_tiles.pll import bias
from shunt_tiles.tiles import via

CELL = bias.CELL
PORTS = bias.PORTS

# layers of the kit's precision resistor that the tiles do not use
RESISTOR_LAYERS = {"urpm": (79, 20), "polyres": (66, 13)}

# The heads follow what Magic writes for its own xhigh_po_1p41: two licon slots of 0.19 x 2.0 um
# across each head with 0.08 um of poly around them, and the resistor marker reaching 0.08 um
# into each head up to the slot ends.
SLOT = (0.19, 2.0)
SLOT_SPACE = 0.52
SLOT_BORDER = 0.08
HEAD = tech.snap(SLOT[1] + 2 * SLOT_BORDER)
MARKER_INTO_HEAD = 0.08
URPM_ENCLOSURE = 0.2
NPC_ENCLOSURE = 0.095
PSDM_ENCLOSURE = 0.11

# the resistor's row keeps this far from the thick-oxide marker of the transistor rows
HVI_SPACE = 0.7


def resistor_layer(layout, name):
    return layout.layer(*RESISTOR_LAYERS[name])


def draw_resistor(cell, width, length):
    """Body along y, heads below and above, pins r0 (below) and r1 (above) on met1.

    Magic extracts the marker's length as the resistor's l, so the poly between the heads is
    length less the marker's reach into both heads.
    """
    layout = cell.layout()
    body = tech.snap(length - 2 * MARKER_INTO_HEAD)

    def put(name, shape):
        target = resistor_layer(layout, name) if name in RESISTOR_LAYERS else tech.layer(layout, name)
        cell.shapes(target).insert(shape)
        return shape

    poly = put("poly", tech.box(0.0, -HEAD, width, body + HEAD))
    put("polyres", tech.box(0.0, -MARKER_INTO_HEAD, width, body + MARKER_INTO_HEAD))
    put("urpm", poly.enlarged(URPM_ENCLOSURE, URPM_ENCLOSURE))
    put("npc", poly.enlarged(NPC_ENCLOSURE, NPC_ENCLOSURE))
    put("psdm", poly.enlarged(PSDM_ENCLOSURE, PSDM_ENCLOSURE))

    # slots centred across each head
    count = via.count(width - 2 * SLOT_BORDER, SLOT[0], SLOT_SPACE)
    if count < 1:
        raise LayoutError(f"a resistor {width} um wide holds no contact slot")
    span = count * SLOT[0] + (count - 1) * SLOT_SPACE
    left = tech.snap((width - span) / 2)
    pins = {}
    for name, bottom in (("r0", -HEAD), ("r1", body)):
        slot_bottom = bottom + SLOT_BORDER
        for index in range(count):
            x = tech.snap(left + index * (SLOT[0] + SLOT_SPACE))
            put("licon", tech.box(x, slot_bottom, x + SLOT[0], slot_bottom + SLOT[1]))
        li = put("li", tech.box(left - tech.LI_END, bottom, left + span + tech.LI_END, bottom + HEAD))
        inner = tech.box(li.left, li.bottom + tech.MET1_MCON_END, li.right, li.top - tech.MET1_MCON_END)
        via.array(cell, "mcon", inner)
        metal = put("met1", tech.box(li.left - tech.MET1_MCON_SIDE, li.bottom, li.right + tech.MET1_MCON_SIDE, li.top))
        pins[name] = metal

    for name, metal in pins.items():
        put("met1_pin", metal)
        centre = metal.center()
        cell.shapes(tech.layer(layout, "met1_label")).insert(db.DText(name, db.DTrans(centre.x, centre.y)))
    return pins


def resistor_tile(layout, resistor):
    resistor.check()
    name = f"res_xhigh_po_w{bias.RESISTOR_W:.3f}_l{resistor.l:.3f}".replace(".", "p")
    cell = layout.cell(name) or layout.create_cell(name)
    if cell.is_empty():
        draw_resistor(cell, bias.RESISTOR_W, resistor.l)
    return Tile(resistor.name, cell, {"r0": resistor.plus, "r1": resistor.minus})


def build(layout, groups=None, resistors=None):
    """The bias cell as one flat cell named bias, its ports labelled on met4."""
    groups = bias.groups() if groups is None else groups
    resistors = bias.resistors() if resistors is None else resistors
    for group in groups:
        for device in group.devices:
            params.check_mos(device.device, device.w, device.l, device.nf)

    # the resistors go in rows of their own, clear of the transistors' thick-oxide marker
    transistor_rows = rows_and_channels.place(rows_and_channels.tiles_of(layout, groups))
    resistor_rows = rows_and_channels.place([resistor_tile(layout, resistor) for resistor in resistors])
    rows = rows_and_channels.lift(transistor_rows + resistor_rows)
    cell = rows_and_channels.assemble(layout, rows, CELL, PORTS)

    # one thick-oxide marker over the transistor rows only
    marker = cell.dbbox(tech.layer(layout, "hvi"))
    lowest = min(row.y for row in rows[len(transistor_rows):])
    if marker.top + HVI_SPACE > lowest:
        raise LayoutError(f"the thick-oxide marker ends at {marker.top:.3f} um, too close to the resistor row at {lowest:.3f} um")
    rows_and_channels.draw_box(cell, "hvi", marker)
    return cell


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m shunt_tiles.pll.layout_bias", description="Draw the bias cell's layout.")
    parser.add_argument("--out", required=True, type=Path, help="folder for bias.gds")
    args = parser.parse_args(argv)
    layout = layout_main.new_layout()
    try:
        cell = build(layout)
    except (LayoutError, params.ParameterError, ValueError) as error:
        parser.exit(1, f"layout_bias: error: {error}\n")
    args.out.mkdir(parents=True, exist_ok=True)
    layout_main.write(layout, cell, args.out / f"{CELL}.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
