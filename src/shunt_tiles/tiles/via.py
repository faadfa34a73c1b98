"""Contact and via arrays, and stacks between any two of li, met1 and met2."""

import math

import klayout.db as db

from shunt_tiles import params, tech

CUTS = {
    "licon": (tech.LICON, tech.LICON_SPACE),
    "mcon": (tech.MCON, tech.MCON_SPACE),
    "via": (tech.VIA, tech.VIA_SPACE),
    "via2": (tech.VIA2, tech.VIA2_SPACE),
    "via3": (tech.VIA3, tech.VIA3_SPACE),
}

# cut between a layer and the one above, with the side and end enclosures of that pair
STACK = [
    ("li", "mcon", "met1", (0.0, 0.0), (tech.MET1_MCON_SIDE, tech.MET1_MCON_END)),
    ("met1", "via", "met2", (tech.VIA_SIDE, tech.VIA_END), (tech.VIA_SIDE, tech.VIA_END)),
]
LAYERS = [step[0] for step in STACK] + [STACK[-1][2]]


def count(length, cut, space):
    return max(0, int(math.floor((length + space) / (cut + space) + 1e-9)))


def array(cell, name, area):
    """Fill a box with as many cuts as fit, centred in it; returns the cut boxes."""
    size, space = CUTS[name]
    columns = count(area.width(), size, space)
    rows = count(area.height(), size, space)
    if columns == 0 or rows == 0:
        raise ValueError(f"{name} array: a {area.width():.3f} x {area.height():.3f} um box holds no cut")
    pitch = size + space
    x0 = tech.snap(area.center().x - (columns * pitch - space) / 2)
    y0 = tech.snap(area.center().y - (rows * pitch - space) / 2)
    target = tech.layer(cell.layout(), name)
    placed = []
    for column in range(columns):
        for row in range(rows):
            x = round(x0 + column * pitch, 3)
            y = round(y0 + row * pitch, 3)
            cut = tech.box(x, y, x + size, y + size)
            cell.shapes(target).insert(cut)
            placed.append(cut)
    return placed


def stack(cell, bottom, top, area):
    """Cuts from layer bottom up to layer top inside area; returns the cut boxes of each level.

    Every layer above bottom is drawn over area, and bottom only around its cuts, so that a stack
    can stand on a terminal narrower than area, such as a finger's li. Cuts keep the end
    enclosure along the long side of area and the side enclosure across it.
    """
    if isinstance(area, db.DBox):
        area = (area.left, area.bottom, area.right, area.top)
    params.check_via(bottom, top, area, LAYERS)
    area = tech.box(*area)
    first, last = LAYERS.index(bottom), LAYERS.index(top)
    layout = cell.layout()
    upright = area.height() >= area.width()
    levels = []
    for lower, cut, upper, lower_enclosure, upper_enclosure in STACK[first:last]:
        side = max(lower_enclosure[0], upper_enclosure[0])
        end = max(lower_enclosure[1], upper_enclosure[1])
        across, along = (side, end) if upright else (end, side)
        try:
            cuts = array(cell, cut, area.enlarged(-across, -along))
        except ValueError as error:
            raise params.ParameterError(f"area = {area.left, area.bottom, area.right, area.top}: {error}") from None
        if lower == bottom:
            hull = db.DBox()
            for box in cuts:
                hull += box
            across, along = lower_enclosure if upright else lower_enclosure[::-1]
            cell.shapes(tech.layer(layout, lower)).insert(hull.enlarged(across, along))
        cell.shapes(tech.layer(layout, upper)).insert(area)
        levels.append(cuts)
    return levels
