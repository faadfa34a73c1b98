"""U-shaped supply rails on met1 over a tap strip, open on one side so that they never close into a ring."""

from shunt_tiles import params, tech
from shunt_tiles.tiles import via

HEIGHT = 1.2
ARM_WIDTH = 0.7
TAP_HEIGHT = tech.LICON + 2 * tech.TAP_LICON_END
TAP_INSET = 0.2
LENGTH_MIN = round(2 * ARM_WIDTH + tech.MET1_SPACE, 3)


def tap_strip(cell, kind, x0, x1, y0):
    """A tap strip along the rail whose bottom edge is y0; kind is 'p' (substrate) or 'n' (well)."""
    layout = cell.layout()
    middle = y0 + HEIGHT / 2
    tap = tech.box(x0 + TAP_INSET, middle - TAP_HEIGHT / 2, x1 - TAP_INSET, middle + TAP_HEIGHT / 2)
    cell.shapes(tech.layer(layout, "tap")).insert(tap)
    implant = "psdm" if kind == "p" else "nsdm"
    cell.shapes(tech.layer(layout, implant)).insert(tap.enlarged(tech.IMPLANT_ENCLOSURE, tech.IMPLANT_ENCLOSURE))
    cell.shapes(tech.layer(layout, "li")).insert(tap)
    inner = tap.enlarged(-tech.TAP_LICON_END, -tech.TAP_LICON_END)
    via.array(cell, "licon", inner)
    via.array(cell, "mcon", inner)
    return tap


def draw(cell, net, x0, x1, y0, arms, arm_end, kind):
    """Bar from x0 to x1 with its bottom edge at y0, arms at the given left edges reaching to y = arm_end."""
    layout = cell.layout()
    metal = tech.layer(layout, "met1")
    bar = tech.box(x0, y0, x1, y0 + HEIGHT)
    cell.shapes(metal).insert(bar)
    for left in arms:
        edge = bar.top if arm_end > bar.top else bar.bottom
        cell.shapes(metal).insert(tech.box(left, edge, left + ARM_WIDTH, arm_end))
    tap = tap_strip(cell, kind, x0, x1, y0)
    return bar, tap


def build(layout, length=10.0, arm_length=3.0, name=None):
    """A stand-alone U: a substrate-tap bar with an arm at either end, open at the top."""
    params.check_urail(length, arm_length, LENGTH_MIN)
    name = name or f"urail_{length:.3f}_{arm_length:.3f}".replace(".", "p")
    if layout.cell(name) is not None:
        return layout.cell(name)
    cell = layout.create_cell(name)
    draw(cell, "vss", 0.0, length, 0.0, [0.0, length - ARM_WIDTH], HEIGHT + arm_length, "p")
    bbox = cell.dbbox()
    cell.shapes(tech.layer(layout, "hvi")).insert(bbox.enlarged(tech.HVI_MARGIN, tech.HVI_MARGIN))
    return cell
