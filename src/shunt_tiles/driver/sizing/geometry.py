"""Diffusion geometry of a fingered thick-oxide device, as the layout tiles draw it."""

import math

from shunt_tiles import tech

# diffusion strip widths along the channel, in um, as the tiles draw them
INNER_STRIP_UM = tech.INNER_STRIP
END_STRIP_UM = tech.END_STRIP

GRID_UM = tech.GRID
snap = tech.snap


def strips(nf):
    """Drain and source strips of nf fingers in a row, as lists of strip widths.

    Strips alternate source, drain, source from the left, so neighbouring fingers share
    their drains, and an even nf leaves both end strips on the source side.
    """
    widths = [END_STRIP_UM] + [INNER_STRIP_UM] * (nf - 1) + [END_STRIP_UM]
    sources = [(w, index in (0, nf)) for index, w in enumerate(widths) if index % 2 == 0]
    drains = [(w, index in (0, nf)) for index, w in enumerate(widths) if index % 2 == 1]
    return drains, sources


def junctions(w, nf):
    """Per-finger ad, as, pd and ps in um2 and um for fingers of width w.

    The perimeter leaves out the gate edges, so an inner strip counts its two short
    sides and an end strip adds its outer long side.
    """
    drains, sources = strips(nf)

    def area_perimeter(group):
        area = sum(strip * w for strip, _ in group)
        perimeter = sum(2 * strip + (w if at_end else 0.0) for strip, at_end in group)
        return area / nf, perimeter / nf

    ad, pd = area_perimeter(drains)
    area_s, ps = area_perimeter(sources)
    return {"ad": ad, "as": area_s, "pd": pd, "ps": ps}


def fingers(total_um, finger_max_um):
    """Finger count for a total width: the fewest fingers within the maximum, made even past one."""
    nf = max(1, math.ceil(total_um / finger_max_um - 1e-9))
    if nf > 1 and nf % 2:
        nf += 1
    return nf
