# ============================================================================
# metal.py  layers, wires, vias and labels of the core layout
# ============================================================================

import math

import gdstk

# ----------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------------

NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
LICON  = (66, 44)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA1   = (68, 44)
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
VIA3   = (70, 44)
MET4   = (71, 20)
VIA4   = (71, 44)
MET5   = (72, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)

METALS = [LI, MET1, MET2, MET3, MET4, MET5]
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5), MET5: (72, 5)}

# cut layer, cut size, cut space, enclosure below, enclosure above
# Enclosures are the larger of each rule's two values on every side, so a
# cut never depends on which sides of its metal are long.
CUTS = {
    LI:   (MCON, 0.17, 0.19, 0.08,  0.06),
    MET1: (VIA1, 0.15, 0.17, 0.085, 0.085),
    MET2: (VIA2, 0.20, 0.20, 0.085, 0.085),
    MET3: (VIA3, 0.20, 0.20, 0.09,  0.09),
    MET4: (VIA4, 0.80, 0.80, 0.19,  0.31),
}

GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


# ----------------------------------------------------------------------------
# Shapes
# ----------------------------------------------------------------------------

def rect(cell, layer, x0, y0, x1, y1):
    """A rectangle from two corners in either order, on the 5 nm grid."""
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return (x0, y0, x1, y1)


def wire(cell, layer, start, end, width):
    """A straight horizontal or vertical run with square ends half a width out."""
    (xa, ya), (xb, yb) = start, end
    if xa != xb and ya != yb:
        raise ValueError(f"wire from {start} to {end} is not straight")
    half = width / 2
    return rect(cell, layer, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def via(cell, lower, x0, y0, x1, y1):
    """As many cuts as fit between one metal and the next, with both metals drawn.

    The box is the cut area; each metal is drawn over it with its enclosure.
    """
    cut, size, space, below, above = CUTS[lower]
    upper = METALS[METALS.index(lower) + 1]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    columns = max(1, math.floor((x1 - x0 + space) / (size + space) + 1e-9))
    rows = max(1, math.floor((y1 - y0 + space) / (size + space) + 1e-9))
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    left = snap((x0 + x1 - width) / 2)
    bottom = snap((y0 + y1 - height) / 2)
    for i in range(columns):
        for j in range(rows):
            cx = left + i * (size + space)
            cy = bottom + j * (size + space)
            rect(cell, cut, cx, cy, cx + size, cy + size)
    rect(cell, lower, left - below, bottom - below, left + width + below, bottom + height + below)
    rect(cell, upper, left - above, bottom - above, left + width + above, bottom + height + above)


def stack(cell, lower, upper, x0, y0, x1, y1):
    """Vias from one metal up to another over the same box."""
    start, stop = METALS.index(lower), METALS.index(upper)
    for level in METALS[start:stop]:
        via(cell, level, x0, y0, x1, y1)


def label(cell, text, layer, x, y):
    """A port or net name on a metal's label layer, over that metal."""
    number, kind = LABELS[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=kind))
