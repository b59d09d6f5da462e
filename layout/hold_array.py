# ============================================================================
# hold_array.py  common-centroid array of the four hold capacitors
# ============================================================================
# Six sites per hold node in a 6 x 4 core with a ring of dummy sites. Each
# site stacks a cap_mim_m3_2 over a cap_mim_m3_1 of 28.7 um: the lower MIM
# has its top plate (met4) on the hold node and its bottom plate (met3) on
# vss, the upper one its bottom plate (met4) on the same hold node and its
# top plate (met5) on vss. Both MIMs of a site share the met4 of the hold
# node, so the node sees vss on both sides and no substrate of its own.
# Units keep the generator's orientation, so every site has the lower MIM's
# vss strip on the right. All lower bottom plates share one met3 sheet, and
# the upper top plates of each column share one met5 strap that lands on
# the dummies of the top and bottom rows. Each row of sites carries two
# nodes of one half: one node rises to the channel above, the other drops
# to the channel below, so every channel holds at most two met4 tracks and
# no track crosses another node.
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
#
# The two MIMs' plate contacts may not overlap, and the upper cap2m may not
# end across the lower via3 (Magic's cap2m.8), so the lower MIM takes its
# via3 over the middle 20 % of its plate and the upper one its via4 over
# the right 30 %. The upper MIM is narrower than the lower, because its
# cap2m keeps 1.34 um from every met4 of another net (cap2m.11), here the
# vss strips of its own site and of the site on its left. Met4 that
# touches a cap2m keeps 1.2 um from other such met4 (KLayout's cap2m.2b),
# so the tracks and shields stand that far off the plates and each other,
# and the dummies of the bottom and top rows are bridged into one piece.

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices
import metal
from metal import MET3, MET4, MET5

CAP2M = (97, 44)

# ----------------------------------------------------------------------------
# Array plan
# ----------------------------------------------------------------------------

UNITS = {
    "sw_hold_unit":  ("sky130_fd_pr__cap_mim_m3_1", {"w": 28.7,  "l": 28.7, "ccov": "20"}),
    "sw_hold_stack": ("sky130_fd_pr__cap_mim_m3_2", {"w": 25.65, "l": 30.0, "ccov": "-30"}),
}

PITCH_X      = 31.0     # strip to next top plate 0.43, over the wide-metal 0.4
COLUMNS      = 8        # six active and a dummy each side
ROWS         = 6        # four active and a dummy each side

MET4_SPACE   = 0.4      # wide met4
CAP2M_SPACE  = 1.34     # cap2m to met4 of another net
TRACK_WIDTH  = 0.8
TRACK_CLEAR  = 0.41     # from the strip ends and plates, wide-metal rule
SHIELD_WIDTH = 0.6
SHIELD_CLEAR = 1.2      # met4 on a cap2m to the next such met4
STUB_WIDTH   = 2.0
STRAP_WIDTH  = 4.0      # met5 over each column's upper top plates
JOINER_WIDTH = 1.0
JOINER_CLEAR = 1.72     # puts the hn1 joiner over its pin
CAPM_MET3_SPACE = 1.34  # capm to met3 of another net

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


def _layer_boxes(cell, layer):
    return [(b[0][0], b[0][1], b[1][0], b[1][1])
            for b in (p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == layer)]


def _union(a, b):
    return (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))


class Site:
    """Geometry of one stacked site from the generated units, in site
    coordinates (the lower MIM's centre)."""

    def __init__(self):
        cells = devices.cells(UNITS)
        self.lower, self.upper = cells["sw_hold_unit"], cells["sw_hold_stack"]
        metal3 = _layer_boxes(self.lower, MET3)
        metal4 = sorted(_layer_boxes(self.lower, MET4), key=lambda b: b[2] - b[0], reverse=True)
        if len(metal3) != 1 or len(metal4) != 2:
            raise RuntimeError("unexpected layers in the generated cap_mim_m3_1")
        self.outline, lower_plate, self.strip = metal3[0], metal4[0], metal4[1]

        upper4 = _layer_boxes(self.upper, MET4)
        upper5 = sorted(_layer_boxes(self.upper, MET5), key=lambda b: b[2] - b[0], reverse=True)
        dielectric = _layer_boxes(self.upper, CAP2M)
        if len(upper4) != 1 or len(upper5) != 2 or len(dielectric) != 1:
            raise RuntimeError("unexpected layers in the generated cap_mim_m3_2")

        # upper MIM as far right as its met4 may go beside the strip
        self.offset = self.strip[0] - MET4_SPACE - upper4[0][2]
        shift = lambda b: (b[0] + self.offset, b[1], b[2] + self.offset, b[3])
        self.upper_metal4 = shift(upper4[0])
        self.dielectric = shift(dielectric[0])
        self.top_plate, self.upper_strip = shift(upper5[0]), shift(upper5[1])
        self.plate = _union(lower_plate, self.upper_metal4)

        # the strip of the site on the left
        left_strip = self.strip[2] - PITCH_X
        if self.dielectric[0] < left_strip + CAP2M_SPACE or self.upper_metal4[0] < left_strip + MET4_SPACE:
            raise RuntimeError("the upper MIM is too wide for the column pitch")

        # near edge of a channel track from the site centre
        self.track_edge = metal.snap(max(self.dielectric[3] + CAP2M_SPACE, self.plate[3] + SHIELD_CLEAR,
                                         self.strip[3] + TRACK_CLEAR) + 0.005)
        self.pitch_y = 2 * (self.track_edge + TRACK_WIDTH + SHIELD_CLEAR) + SHIELD_WIDTH
        self.half_height = (self.outline[3] - self.outline[1]) / 2
        self.half_width = (self.outline[2] - self.outline[0]) / 2


_SITE = []


def site():
    if not _SITE:
        _SITE.append(Site())
    return _SITE[0]


def x_of(column):
    return (column - (COLUMNS - 1) / 2) * PITCH_X


def y_of(row):
    return site().half_height + row * site().pitch_y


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
    """Hold-node met4 box of an array site, in array coordinates."""
    plate = site().plate
    x, y = x_of(column), y_of(row)
    return (x + plate[0], y + plate[1], x + plate[2], y + plate[3])


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def build(joiner_bottom=-4.0):
    """The array cell with its origin at the sheet's bottom centre.

    Returns (cell, joiners): joiners maps each hold node to the x of its met3
    joiner, which runs down to y = joiner_bottom.
    """
    geometry = site()
    plate, strip = geometry.plate, geometry.strip
    half_width, half_height = geometry.half_width, geometry.half_height

    cell = gdstk.Cell("sw_hold_array")

    # sites
    for row in range(ROWS):
        for column in range(COLUMNS):
            x, y = x_of(column), y_of(row)
            cell.add(gdstk.Reference(geometry.lower, (x, y)))
            cell.add(gdstk.Reference(geometry.upper, (x + geometry.offset, y)))

    # shared bottom plate
    left = x_of(0) - half_width
    right = x_of(COLUMNS - 1) + half_width
    top = y_of(ROWS - 1) + half_height
    metal.rect(cell, MET3, left, 0.0, right, top)

    # Dummies: the upper top plate joins its own strip, so the hold met4
    # reaches vss through the column strap. Dummies of the bottom and top
    # rows also tie their met4 to the lower MIM's strip and to the next
    # site, which makes each of those rows one piece of met4 and joins the
    # sheet to vss. A dummy on the left keeps its strip apart, which would
    # stand 0.98 um from the hold met4 of the site on its right.
    top_plate, upper_strip = geometry.top_plate, geometry.upper_strip
    next_plate = PITCH_X + plate[0]
    for row in range(ROWS):
        for column in range(COLUMNS):
            if unit_node(row, column) is not None:
                continue
            x, y = x_of(column), y_of(row)
            metal.rect(cell, MET5, x + top_plate[2] - 0.5, y - 3.0, x + upper_strip[0] + 0.5, y + 3.0)
            if column > 0 or row in (0, ROWS - 1):
                reach = next_plate + 0.5 if row in (0, ROWS - 1) and column < COLUMNS - 1 else strip[0] + 0.2
                metal.rect(cell, MET4, x + plate[2] - 0.5, y - 2.0, x + reach, y + 2.0)

    # upper top plates of a column on one vss strap
    strap_x = (top_plate[0] + top_plate[2]) / 2
    for column in range(COLUMNS):
        x = x_of(column) + strap_x
        metal.rect(cell, MET5, x - STRAP_WIDTH / 2, y_of(0), x + STRAP_WIDTH / 2, y_of(ROWS - 1))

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
                low = y + geometry.track_edge
                track = (row, "lower", low, low + TRACK_WIDTH)
                metal.rect(cell, MET4, x - STUB_WIDTH / 2, y + plate[3] - 0.5, x + STUB_WIDTH / 2, track[3])
            else:
                high = y - geometry.track_edge
                track = (row - 1, "upper", high - TRACK_WIDTH, high)
                metal.rect(cell, MET4, x - STUB_WIDTH / 2, track[2], x + STUB_WIDTH / 2, y + plate[1] + 0.5)
            spans.setdefault((node, track), []).append(x)

    # shields where the two tracks of a channel belong to different halves
    shields = []
    for channel in range(1, ROWS - 2):
        below, above = PATTERN[channel - 1][2], PATTERN[channel][3]
        if below[-1] == above[-1]:
            continue
        low = y_of(channel) + geometry.track_edge + TRACK_WIDTH + SHIELD_CLEAR
        shield = (x_of(0) + plate_centre, x_of(COLUMNS - 1) + plate_centre)
        metal.rect(cell, MET4, shield[0], low, shield[1], low + SHIELD_WIDTH)
        shields.append((channel, shield))
        # Each end drops into the dummy on the side whose track leaves the
        # other way, so the stub crosses no track.
        for column, side in ((0, "right"), (COLUMNS - 1, "left")):
            row = channel if JOINERS[below][0] == side else channel + 1
            x = x_of(column) + plate_centre
            box = site_plate(row, column)
            metal.rect(cell, MET4, x - STUB_WIDTH / 2, low, x + STUB_WIDTH / 2, box[3] - 0.5 if row == channel else box[1] + 0.5)

    # Every track of a side runs out to the outer joiner of that side, so
    # both nodes of a half cross the other's joiner once and their tracks
    # are equally long.
    outer = {}
    for node, x in joiners.items():
        side = JOINERS[node][0]
        edge = x - JOINER_WIDTH / 2 if side == "left" else x + JOINER_WIDTH / 2
        outer[side] = min(outer.get(side, edge), edge) if side == "left" else max(outer.get(side, edge), edge)
    reach = {node: [] for node in NODES}
    for (node, (_, _, low, high)), xs in spans.items():
        joiner = joiners[node]
        far = max(xs) + STUB_WIDTH / 2 if joiner < 0 else min(xs) - STUB_WIDTH / 2
        metal.rect(cell, MET4, outer[JOINERS[node][0]], low, far, high)
        metal.via(cell, MET3, joiner - JOINER_WIDTH / 2, low, joiner + JOINER_WIDTH / 2, high)
        reach[node].append(high)

    # joiners of a side equally long, with a vss guard beyond the outer one
    # as far off as the sheet is from the inner one
    tops = {}
    for node in NODES:
        side = JOINERS[node][0]
        tops[side] = max(tops.get(side, 0.0), max(reach[node]))
    for node, x in joiners.items():
        metal.rect(cell, MET3, x - JOINER_WIDTH / 2, joiner_bottom, x + JOINER_WIDTH / 2, tops[JOINERS[node][0]])
    guard_y = y_of(ROWS - 1)
    for side, edge in outer.items():
        sign = -1 if side == "left" else 1
        x = edge + sign * (JOINER_CLEAR + JOINER_WIDTH / 2)
        if guard_y - STUB_WIDTH / 2 < tops[side] + MET4_SPACE:
            raise RuntimeError("the guard's strap would cross a joiner")
        metal.rect(cell, MET3, x - JOINER_WIDTH / 2, joiner_bottom, x + JOINER_WIDTH / 2, guard_y + STUB_WIDTH / 2)
        metal.via(cell, MET3, x - JOINER_WIDTH / 2, guard_y - STUB_WIDTH / 2,
                  x + JOINER_WIDTH / 2, guard_y + STUB_WIDTH / 2)
        corner = site_plate(ROWS - 1, 0 if side == "left" else COLUMNS - 1)
        inner = corner[0] + 1.0 if side == "left" else corner[2] - 1.0
        metal.rect(cell, MET4, x, guard_y - STUB_WIDTH / 2, inner, guard_y + STUB_WIDTH / 2)

    # Where the tracks of both halves share a channel, they run side by side
    # from the leftmost stub of the right-going track to the rightmost stub
    # of the left-going one; the shield must cover that stretch.
    for channel, (shield_left, shield_right) in shields:
        stubs = {}
        for (node, (track_channel, _, _, _)), xs in spans.items():
            if track_channel == channel:
                stubs.setdefault(JOINERS[node][0], []).extend(xs)
        beside = (min(stubs["right"]) - STUB_WIDTH / 2, max(stubs["left"]) + STUB_WIDTH / 2)
        if shield_left > beside[0] or shield_right < beside[1]:
            raise RuntimeError(f"the shield of channel {channel} misses where its tracks run side by side")

    # each joiner stands clear of the sheet by the capm to met3 rule
    for node, x in joiners.items():
        if min(abs(x - JOINER_WIDTH / 2 - right), abs(left - x - JOINER_WIDTH / 2)) < CAPM_MET3_SPACE \
                or left <= x <= right:
            raise RuntimeError(f"the {node} joiner is too close to the sheet")

    # each joiner reaches every track of its node, inside the tracks' run
    for node, x in joiners.items():
        side = JOINERS[node][0]
        if side == "left":
            inside = x - JOINER_WIDTH / 2 >= outer[side] - 1e-9
        else:
            inside = x + JOINER_WIDTH / 2 <= outer[side] + 1e-9
        if tops[side] < max(reach[node]) or not inside:
            raise RuntimeError(f"the {node} joiner misses a track")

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
