# ============================================================================
# transconductors.py  transconductor block of the core, A1 and A2
# ============================================================================
# The input array lies under the crossing pins, the auxiliary pairs beside
# it, and each half's bands below, A2 the mirror image of A1 about x = 0.

import sys
import time
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices      # noqa: E402
import floorplan    # noqa: E402
import half         # noqa: E402
import input_array  # noqa: E402
import tracks       # noqa: E402
from metal import MET2  # noqa: E402

# ----------------------------------------------------------------------------
# Risers from the input array to each half, x of A1
# ----------------------------------------------------------------------------

ARRAY_RISERS = {
    "tail":   -20.0,
    "fold_n": -24.0,
    "fold_p": -28.0,
}
BANDS = {"tail": "pmos", "fold_n": "nmos", "fold_p": "nmos"}


def build():
    parts = half.device_cells()
    cell = gdstk.Cell("transconductors")
    array, array_row, array_ring = input_array.main_array(parts)
    side = half.Half(parts)
    cell.add(gdstk.Reference(array))
    cell.add(gdstk.Reference(side.cell))
    cell.add(input_array.mirrored(side.cell))

    # Input array to the tails and folding nodes of each half. Every riser
    # starts at the group track nearest the row, so both halves' risers
    # pass under the same tracks.
    top = max(array_row.track("strip", net).y for net in input_array.GROUP_STRIPS)
    for net, x in ARRAY_RISERS.items():
        band = side.pmos if BANDS[net] == "pmos" else side.nmos
        target = band.track("strip", net)
        tracks.riser(cell, x, [array_row.track("strip", net + "1"), target], reach=top)
        tracks.riser(cell, -x, [array_row.track("strip", net + "2")], reach=top, landings=[target.y])

    # the array's vss tracks down to each half's cascode gate track
    x = array_ring.inner[0] + tracks.RING_GAP / 2
    target = side.pmos.track("gate", "vss")
    tracks.riser(cell, x, [array_row.track("strip", "vss"), target])
    tracks.riser(cell, -x, [array_row.track("strip", "vss")], landings=[target.y])

    # the array's well on the vdd risers of both halves
    vdd = array_row.track("strip", "vdd")
    for x in floorplan.RAILS["vdd"]:
        vdd.tap(x)
        tracks.via2(cell, x, vdd.y)

    array_row.draw()
    side.draw()

    labels = []
    for net in ("vdd", "vss"):
        for x in floorplan.RAILS[net]:
            labels.append((net, MET2, x, -0.5))
    labels.extend(side.labels() + side.probes())
    for text, layer, x, y in side.labels() + side.probes():
        if text != "vcmc":
            labels.append((text.replace("1", "2"), layer, -x, y))
    return cell, labels


if __name__ == "__main__":
    start = time.perf_counter()
    cell, labels = build()
    pins = [(net, MET2, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)
            for net, boxes in floorplan.pins("below").items() for box in boxes]
    path = devices.write_check(cell, labels + [pin for pin in pins if pin not in labels], "transconductors")
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"{path}: {x1 - x0:.2f} x {y1 - y0:.2f} um, {time.perf_counter() - start:.1f} s")
