# ============================================================================
# input_array.py  common-centroid input array and auxiliary pairs
# ============================================================================

import math
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices    # noqa: E402
import floorplan  # noqa: E402
import tracks     # noqa: E402
import metal      # noqa: E402
from metal import MET2, MET3, PSDM, rect  # noqa: E402
from tracks import LVTN  # noqa: E402


# ----------------------------------------------------------------------------
# Placement, um
# ----------------------------------------------------------------------------
# Every finger is half a schematic unit (10.15 of 20.3 um). The pattern is
# a palindrome, so the row is its own mirror image about x = 0 and all four
# groups sit on the centroid x = 0.

PATTERN       = ["A1p", "A2n", "A2p", "A1n", "A1n", "A2p", "A2n", "A1p"]
REPEATS       = 5
END_DUMMIES   = 2        # at each end of the row
FINGER_PITCH  = 3.00     # psdm and lvtn drawn over the whole row
ROW_Y         = -18.0    # centre line, top ring clear of the pins
AUXILIARY_ROW = -13.0    # centre line of the auxiliary pairs
AUXILIARY_GAP = 1.5      # between the two auxiliary devices, centred between their gate pins

# group: gate, drain, source
GROUPS = {
    "A1p": ("gp1", "fold_n1", "tail1"),
    "A1n": ("gn1", "fold_p1", "tail1"),
    "A2p": ("gp2", "fold_n2", "tail2"),
    "A2n": ("gn2", "fold_p2", "tail2"),
}
GATES = ["gp1", "gn1", "gp2", "gn2"]

# Every main gate track lies between two vss tracks, and each half's strip
# tracks form one group vss, fold_n, tail, fold_p, vss in both halves.
GATE_TRACKS  = ["vss", "gp1", "vss", "gn1", "vss", "gp2", "vss", "gn2", "vss", "vdd"]
STRIP_TRACKS = ["vss", "fold_n1", "tail1", "fold_p1", "vss", "fold_n2", "tail2", "fold_p2", "vss", "vdd"]
GROUP_STRIPS = [net for net in STRIP_TRACKS if net[-1] in "12"]
WELL_SPACE   = 2.345     # array well to the PMOS band's well
TAP_ABOVE    = 5.75      # n-tap strips, from the row centre: clear of the gate li
TAP_BELOW    = -5.54     # and of the p implant

def device_cells():
    found = devices.cells({
        "tc_input":     ("sky130_fd_pr__pfet_01v8_lvt",
                         {"w": 10.15, "l": 2, "nf": 1, "guard": 0, "botc": 0}),
        "tc_auxiliary": ("sky130_fd_pr__pfet_01v8_lvt",
                         {"w": 5.0, "l": 8, "nf": 2, "guard": 0, "botc": 0}),      # 10 um in two fingers
    })
    return {name: tracks.Device(cell) for name, cell in found.items()}


def well_bottom(parts):
    """Bottom of the main array's n-well, from its row and track count."""
    lower = ROW_Y + parts["tc_input"].bottom - tracks.CLEARANCE - (len(STRIP_TRACKS) - 1) * tracks.TRACK_PITCH
    return lower - tracks.RING_GAP - tracks.RING_WIDTH - tracks.WELL_OVER


def pin(cell, net, x=None):
    """A crossing pin with a via2 at its centre; returns the centre."""
    box = floorplan.pin_box(net, "below", x)
    rect(cell, MET2, *box)
    cx, cy = (box[0] + box[2]) / 2, (box[1] + box[3]) / 2
    tracks.via2(cell, cx, cy)
    return cx, cy


# ----------------------------------------------------------------------------
# Main array
# ----------------------------------------------------------------------------

def main_array(parts):
    """The 40 input fingers and the dummies, with the rows left undrawn."""
    cell = gdstk.Cell("tc_input_array")
    finger = parts["tc_input"]
    row = tracks.Row(cell, ROW_Y, GATE_TRACKS, STRIP_TRACKS)
    sites = REPEATS * len(PATTERN) + 2 * END_DUMMIES
    active = []
    for k in range(sites):
        x = (k - (sites - 1) / 2) * FINGER_PITCH
        if k < END_DUMMIES or k >= sites - END_DUMMIES:
            row.place(finger, x, "vdd", ["vdd", "vdd"])
            continue
        gate, drain, source = GROUPS[PATTERN[(k - END_DUMMIES) % len(PATTERN)]]
        # Fingers alternate in orientation, so neighbours face source to
        # source or drain to drain and no tail lies beside a folding node of
        # another finger; each group has five fingers of each orientation.
        strips = [source, drain] if (k - END_DUMMIES) % 2 == 0 else [drain, source]
        row.place(finger, x, gate, strips)
        active.append(x)
    row.settle()
    tracks.cover(cell, row, row.placed, [PSDM, LVTN])

    # Every gate stub reaches the farthest main gate track and every strip
    # stub the farthest group track, so each net's stubs cross the same
    # tracks in both halves.
    row.gate_reach = {net: max(row.track("gate", net).y for net in GATES) for net in GATES}
    row.strip_reach = {net: min(row.track("strip", net).y for net in GROUP_STRIPS) for net in GROUP_STRIPS}

    # The well is set back at the ends until the outer active fingers are as
    # far from its side edges as every finger is from its top and bottom.
    diffusion = finger.diffusion
    top_margin = (row.upper + tracks.RING_GAP + tracks.RING_WIDTH + tracks.WELL_OVER) - (ROW_Y + diffusion[3])
    bottom_margin = (ROW_Y + diffusion[1]) - (row.lower - tracks.RING_GAP - tracks.RING_WIDTH - tracks.WELL_OVER)
    margin = min(top_margin, bottom_margin)
    edge = max(active) + diffusion[2] + margin - tracks.RING_WIDTH - tracks.WELL_OVER
    edge = max(edge, (sites - 1) / 2 * FINGER_PITCH + finger.right + tracks.RING_GAP)
    ring = tracks.Ring(cell, -edge, row.lower - tracks.RING_GAP, edge, row.upper + tracks.RING_GAP, "n")
    ring.tie(row.track("gate", "vdd"))
    ring.tie(row.track("strip", "vdd"))
    side = ring.outer[2] + tracks.WELL_OVER - (max(active) + diffusion[2])
    if side < margin - 1e-6:
        raise AssertionError(f"outer input finger {side:.2f} um from the well's side, under {margin:.2f} um")

    # An n-tap strip on li just above and below the row, from side to side
    # of the ring, keeps the middle of every finger within the latch-up
    # distance of a tap (LU.3) across the tracks.
    for y0, y1 in ((TAP_ABOVE, TAP_ABOVE + tracks.RING_WIDTH), (TAP_BELOW - tracks.RING_WIDTH, TAP_BELOW)):
        tracks.tap(cell, -edge, ROW_Y + y0, edge, ROW_Y + y1, "n")

    # vss tracks joined beside the end dummies, inside the ring
    vss_x = edge - tracks.RING_GAP / 2
    shields = row.every("gate", "vss") + row.every("strip", "vss")
    for x in (-vss_x, vss_x):
        tracks.riser(cell, x, shields)

    # main gate and strip tracks all as long as the active row
    for net in GATES + GROUP_STRIPS:
        for x in (min(active), max(active)):
            row.track("gate" if net in GATES else "strip", net).tap(x)
    for net in GATES:
        if row.neighbours("gate", net) != ("vss", "vss"):
            raise AssertionError(f"{net} does not lie between two vss tracks")
    first, second = STRIP_TRACKS[0:5], STRIP_TRACKS[4:9]
    if [net.replace("1", "2") for net in first] != second:
        raise AssertionError("the halves' strip groups differ in order")

    # Crossing pins of the gates. Each riser starts at the nearest gate
    # track, so each passes over every other gate's track once.
    low = min(row.track("gate", net).y for net in GATES)
    for net in GATES:
        x, y = pin(cell, net)
        tracks.riser(cell, x, [row.track("gate", net)], reach=y, landings=())
        metal.rect(cell, MET3, x - tracks.RISER_WIDTH / 2, low - 0.185, x + tracks.RISER_WIDTH / 2, y)
    well = ring.outer[1] - tracks.WELL_OVER
    if abs(well - well_bottom(parts)) > 1e-6:
        raise RuntimeError("the main array's well does not end where well_bottom() says")
    return cell, row, ring


# ----------------------------------------------------------------------------
# Auxiliary pair of A1
# ----------------------------------------------------------------------------
# Drawn at negative x; A2's is the same cell mirrored about x = 0.

AUXILIARY_GATES  = ["hp", "hn"]
AUXILIARY_STRIPS = ["tail_auxiliary_p", "tail_auxiliary_n", "fold_n", "fold_p", "vdd"]


def auxiliary_pair(parts):
    cell = gdstk.Cell("tc_auxiliary_pair")
    pair = parts["tc_auxiliary"]
    row = tracks.Row(cell, AUXILIARY_ROW, AUXILIARY_GATES, AUXILIARY_STRIPS)
    centre = (floorplan.CROSSING["hn1"] + floorplan.CROSSING["hp1"]) / 2
    offset = (pair.width + AUXILIARY_GAP) / 2
    places = {"hn": centre - offset, "hp": centre + offset}
    row.place(pair, places["hn"], "hn", ["tail_auxiliary_n", "fold_p", "tail_auxiliary_n"])
    row.place(pair, places["hp"], "hp", ["tail_auxiliary_p", "fold_n", "tail_auxiliary_p"])
    row.settle()
    tracks.cover(cell, row, row.placed, [PSDM, LVTN])

    # a micron more each side for the risers that leave the pair
    left = places["hn"] + pair.left - tracks.RING_GAP - 1.0
    right = places["hp"] + pair.right + tracks.RING_GAP + 1.0
    ring = tracks.Ring(cell, left, row.lower - tracks.RING_GAP, right, row.upper + tracks.RING_GAP, "n")
    ring.tie(row.track("strip", "vdd"))

    for net in ("hp", "hn"):
        x, y = pin(cell, net + "1")
        tracks.riser(cell, x, [row.track("gate", net)], reach=y)
    return cell, row, ring


def mirrored(cell):
    """A reference that mirrors a cell about x = 0."""
    return gdstk.Reference(cell, (0, 0), rotation=math.pi, x_reflection=True)


# ----------------------------------------------------------------------------
# Check layout: the array and both auxiliary pairs alone
# ----------------------------------------------------------------------------

def build():
    parts = device_cells()
    cell = gdstk.Cell("tc_input_block")
    array, array_row, _ = main_array(parts)
    pair, pair_row, pair_ring = auxiliary_pair(parts)
    cell.add(gdstk.Reference(array))
    cell.add(gdstk.Reference(pair))
    cell.add(mirrored(pair))

    # the pair's well joins the array's vdd track on a riser, mirrored for A2
    link = array_row.track("strip", "vdd")
    vdd_x = pair_ring.inner[0] + 1.0
    tracks.riser(pair, vdd_x, [pair_row.track("strip", "vdd"), link])
    link.tap(-vdd_x)

    array_row.draw()
    pair_row.draw()

    labels = []
    for net in STRIP_TRACKS[:-1]:
        if net == "vss":
            continue
        track = array_row.track("strip", net)
        labels.append((net, MET2, min(track.taps), track.y))
    # the pair's drains join the folding nodes only in the half rows
    for net, text in (("tail_auxiliary_p", "tail_auxiliary_p"), ("tail_auxiliary_n", "tail_auxiliary_n"),
                      ("fold_n", "fold_n_auxiliary"), ("fold_p", "fold_p_auxiliary")):
        track = pair_row.track("strip", net)
        x = min(track.taps)
        labels.append((f"{text}1", MET2, x, track.y))
        labels.append((f"{text}2", MET2, -x, track.y))
    for net in ("sum_p", "gn1", "gn2", "hp1", "hn1", "hp2", "hn2"):
        box = floorplan.pin_box(net, "below")
        labels.append((net, MET2, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2))
    vdd = array_row.track("strip", "vdd")
    labels.append(("vdd", MET2, 0.0, vdd.y))
    return cell, labels


if __name__ == "__main__":
    print(devices.write_check(*build(), "input_array"))
