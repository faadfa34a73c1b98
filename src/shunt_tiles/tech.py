"""SKY130 layers and the rule values that the tiles are drawn to, in um."""

import klayout.db as db

from shunt_tiles import params

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "li": (67, 20),
    "li_label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3_label": (70, 5),
    "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4_label": (71, 5),
    "met4_pin": (71, 16),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

DBU = 0.001
GRID = params.GRID_UM

# contacts and vias: size, spacing, enclosures
LICON = 0.17
LICON_SPACE = 0.17
LICON_GATE_SPACE = 0.055
LICON_DIFF_END = 0.06
LICON_POLY_DIFF_SPACE = 0.19
POLY_LICON_END = 0.08
NPC_ENCLOSURE = 0.10
NPC_SPACE = 0.27
LI_WIDTH = 0.17
LI_SPACE = 0.17
LI_END = 0.08
MCON = 0.17
MCON_SPACE = 0.19
MET1_MCON_END = 0.06
MET1_MCON_SIDE = 0.03
MET1_SPACE = 0.14
VIA = 0.15
VIA_SPACE = 0.17
VIA_END = 0.085
VIA_SIDE = 0.055
MET2_SPACE = 0.14
VIA2 = 0.2
VIA2_SPACE = 0.2
VIA2_MET2_SIDE = 0.04
VIA2_MET2_END = 0.085
VIA2_MET3 = 0.065
VIA3 = 0.2
VIA3_SPACE = 0.2
VIA3_MET3_SIDE = 0.06
VIA3_MET3_END = 0.09
VIA3_MET4 = 0.065
MET3_SPACE = 0.3
MET3_AREA = 0.24
MET4_SPACE = 0.3

# thick-oxide diffusion, taps and wells
POLY_ENDCAP = 0.13
POLY_TAP_SPACE = 0.055
DIFF_TAP_SPACE = 0.37
TAP_LICON_END = 0.12
IMPLANT_ENCLOSURE = 0.125
IMPLANT_SPACE = 0.38
NWELL_PDIFF = 0.33
NWELL_NDIFF_SPACE = 0.34
HVI_MARGIN = 0.6

# inner diffusion strip between two gates and the strip at either end
INNER_STRIP = LICON_GATE_SPACE + LICON + LICON_GATE_SPACE
END_STRIP = 0.29


def snap(value):
    """Round a length in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 3)


def box(x0, y0, x1, y1):
    return db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)
