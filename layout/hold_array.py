# ============================================================================
# hold_array.py  common-centroid array of the four hold capacitors
# ============================================================================
# Six 28.7 um cap_mim_m3_1 units per hold node in a 6 x 4 core with a ring
# of dummy units. Units keep the generator's orientation, so every unit has
# its bottom-plate strip on the right. All bottom plates share one met3
# sheet on vss. Each row of units carries two nodes of one half: one node
# rises to the channel above, the other drops to the channel below, so every
# channel holds at most two met4 tracks and no track crosses another node.
#
#     row 3   hn1 hp1 hn1 hp1 hn1 hp1     hp1 up, hn1 down
#     row 2   hp2 hn2 hp2 hn2 hp2 hn2     hp2 up, hn2 down
#     row 1   hn2 hp2 hn2 hp2 hn2 hp2     hp2 up, hn2 down
#     row 0   hp1 hn1 hp1 hn1 hp1 hn1     hp1 up, hn1 down
#
# All four nodes share the centroid of the core. Mirroring the array about
# its horizontal centre line swaps hp1 with hn1 and hp2 with hn2, tracks
# included, so both nodes of a half see the same surroundings. The tracks
# of half 1 leave on the left, those of half 2 on the right, and drop on
# met3 joiners outside the sheet. Where a channel holds one track of each
# half, a vss shield runs between them and drops into the dummies at both
# ends; without it about 10 fF would couple one half's held correction into
# the other's.

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices
import metal
from metal import MET3, MET4

# ----------------------------------------------------------------------------
# Array plan
# ----------------------------------------------------------------------------

UNIT = ("sw_hold_unit", ("sky130_fd_pr__cap_mim_m3_1", {"w": 28.7, "l": 28.7}))

PITCH_X      = 31.0     # strip to next top plate 0.43, over the wide-metal 0.4
PITCH_Y      = 33.0     # two tracks and a shield between rows
COLUMNS      = 8        # six active and a dummy each side
ROWS         = 6        # four active and a dummy each side

TRACK_WIDTH  = 0.8
TRACK_CLEAR  = 0.41     # from the strip ends and plates, wide-metal rule
SHIELD_WIDTH = 0.6
SHIELD_CLEAR = 0.4
STUB_WIDTH   = 2.0
JOINER_WIDTH = 1.0
JOINER_CLEAR = 1.72     # puts the hn1 joiner over its pin; capm to met3 1.34

# active row: (node at even column, node at odd column, node up, node down)
PATTERN = [
    ("hp1", "hn1", "hp1", "hn1"),
    ("hn2", "hp2", "hp2", "hn2"),
    ("hp2", "hn2", "hp2", "hn2"),
    ("hn1", "hp1", "hp1", "hn1"),
]

# joiner distance beyond the sheet edge, in joiner pitches
JOINERS = {"hn1": ("left", 0), "hp1": ("left", 1), "hn2": ("right", 0), "hp2": ("right", 1)}
JOINER_PITCH = 1.5

NODES = ["hp1", "hn1", "hp2", "hn2"]


def _boxes(cell):
    """Met3 outline, top plate and bottom-plate strip of the generated unit."""
    metal3 = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == MET3]
    metal4 = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == MET4]
    if len(metal3) != 1 or len(metal4) != 2:
        raise RuntimeError("unexpected layers in the generated MIM unit")
    metal4.sort(key=lambda box: box[1][0] - box[0][0], reverse=True)
    flat = lambda box: (box[0][0], box[0][1], box[1][0], box[1][1])
    return flat(metal3[0]), flat(metal4[0]), flat(metal4[1])


def unit_node(row, column):
    """Hold node of an array site, None for a dummy."""
    if row in (0, ROWS - 1) or column in (0, COLUMNS - 1):
        return None
    even, odd, _, _ = PATTERN[row - 1]
    return even if (column - 1) % 2 == 0 else odd


def centroids():
    """Centroid of each node in site units, for the placement test."""
    sums = {node: [0, 0, 0] for node in NODES}
    for row in range(ROWS):
        for column in range(COLUMNS):
            node = unit_node(row, column)
            if node:
                sums[node][0] += column
                sums[node][1] += row
                sums[node][2] += 1
    return {node: (x / n, y / n, n) for node, (x, y, n) in sums.items()}


def site_plate(row, column):
    """Top-plate box of an array site, in array coordinates."""
    unit = devices.cells(dict([UNIT]))[UNIT[0]]
    outline, plate, _ = _boxes(unit)
    x = (column - (COLUMNS - 1) / 2) * PITCH_X
    y = (outline[3] - outline[1]) / 2 + row * PITCH_Y
    return (x + plate[0], y + plate[1], x + plate[2], y + plate[3])


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def build(joiner_bottom=-4.0):
    """The array cell with its origin at the sheet's bottom centre.

    Returns (cell, joiners): joiners maps each hold node to the x of its met3
    joiner, which runs down to y = joiner_bottom.
    """
    unit = devices.cells(dict([UNIT]))[UNIT[0]]
    outline, plate, strip = _boxes(unit)
    half_width = (outline[2] - outline[0]) / 2
    half_height = (outline[3] - outline[1]) / 2

    cell = gdstk.Cell("sw_hold_array")
    x_of = lambda column: (column - (COLUMNS - 1) / 2) * PITCH_X
    y_of = lambda row: half_height + row * PITCH_Y

    # units
    for row in range(ROWS):
        for column in range(COLUMNS):
            cell.add(gdstk.Reference(unit, (x_of(column), y_of(row))))

    # shared bottom plate
    left = x_of(0) - half_width
    right = x_of(COLUMNS - 1) + half_width
    top = y_of(ROWS - 1) + half_height
    metal.rect(cell, MET3, left, 0.0, right, top)

    # dummies: top plate tied to the strip
    for row in range(ROWS):
        for column in range(COLUMNS):
            if unit_node(row, column) is None:
                x, y = x_of(column), y_of(row)
                metal.rect(cell, MET4, x + plate[2] - 0.5, y - 2.0, x + strip[0] + 0.2, y + 2.0)

    # joiner positions
    joiners = {}
    for node, (side, rank) in JOINERS.items():
        offset = JOINER_CLEAR + JOINER_WIDTH / 2 + rank * JOINER_PITCH
        joiners[node] = left - offset if side == "left" else right + offset

    # channel tracks and stubs
    # Channel k lies between rows k and k + 1; its lower track serves the
    # row below (nodes going up), its upper track the row above.
    spans = {}
    plate_centre = (plate[0] + plate[2]) / 2
    for active in range(len(PATTERN)):
        row = active + 1
        y = y_of(row)
        _, _, up, down = PATTERN[active]
        for column in range(1, COLUMNS - 1):
            node = unit_node(row, column)
            x = x_of(column) + plate_centre
            if node == up:
                low = y + strip[3] + TRACK_CLEAR
                track = (row, "lower", low, low + TRACK_WIDTH)
                metal.rect(cell, MET4, x - STUB_WIDTH / 2, y + plate[3] - 0.5, x + STUB_WIDTH / 2, track[3])
            else:
                high = y + strip[1] - TRACK_CLEAR
                track = (row - 1, "upper", high - TRACK_WIDTH, high)
                metal.rect(cell, MET4, x - STUB_WIDTH / 2, track[2], x + STUB_WIDTH / 2, y + plate[1] + 0.5)
            spans.setdefault((node, track), []).append(x)

    # shields where the two tracks of a channel belong to different halves
    for channel in range(1, ROWS - 2):
        below, above = PATTERN[channel - 1][2], PATTERN[channel][3]
        if below[-1] == above[-1]:
            continue
        low = y_of(channel) + strip[3] + TRACK_CLEAR + TRACK_WIDTH + SHIELD_CLEAR
        metal.rect(cell, MET4, x_of(0) + plate_centre, low, x_of(COLUMNS - 1) + plate_centre, low + SHIELD_WIDTH)
        # Each end drops into the dummy on the side whose track leaves the
        # other way, so the stub crosses no track.
        for column, side in ((0, "right"), (COLUMNS - 1, "left")):
            row = channel if JOINERS[below][0] == side else channel + 1
            x = x_of(column) + plate_centre
            box = site_plate(row, column)
            metal.rect(cell, MET4, x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, box[3] - 0.5 if row == channel else box[1] + 0.5)

    reach = {node: [] for node in NODES}
    for (node, (_, _, low, high)), xs in spans.items():
        joiner = joiners[node]
        far = max(xs) + STUB_WIDTH / 2 if joiner < 0 else min(xs) - STUB_WIDTH / 2
        metal.rect(cell, MET4, joiner - JOINER_WIDTH / 2, low, far, high)
        metal.via(cell, MET3, joiner - JOINER_WIDTH / 2, low, joiner + JOINER_WIDTH / 2, high)
        reach[node].append(high)

    # joiners
    for node, x in joiners.items():
        metal.rect(cell, MET3, x - JOINER_WIDTH / 2, joiner_bottom, x + JOINER_WIDTH / 2, max(reach[node]))

    return cell, joiners


# ----------------------------------------------------------------------------
# Stand-alone check
# ----------------------------------------------------------------------------

def main():
    cell, joiners = build()
    labels = [(node, MET3, x, -3.0) for node, x in joiners.items()] + [("vss", MET3, 0.0, 1.0)]
    print(f"wrote {devices.write_check(cell, labels, 'hold_array', top='hold_array')}")
    for node, (x, y, count) in centroids().items():
        print(f"{node:4s} units {count}  centroid column {x:.2f} row {y:.2f}")


if __name__ == "__main__":
    main()
