# ============================================================================
# switch_block.py  switch network under the hold-capacitor array
# ============================================================================
# The switch network fills the band above the crossing pins and the hold
# array stands on top of it, centred on x = 0. Each hold node drops from its
# array joiner into the network's signal band; hn1 and hn2 run straight down
# to their pins. The array's bottom plates reach vss through a met4 strap
# into the bottom corner dummies, fed by the vss pin risers at the sides.

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))

import devices
import floorplan
import hold_array
import metal
import switches
from metal import MET2, MET4

ARRAY_Y     = 56.0     # sheet bottom, 1 um over the hold risers' ends
STRAP_WIDTH = 2.0


def build():
    """The block cell and the labels of its core ports, in block coordinates."""
    array, joiners = hold_array.build(joiner_bottom=switches.TOP - ARRAY_Y)
    network, labels = switches.build(joiners)

    cell = gdstk.Cell("switch_block")
    cell.add(gdstk.Reference(network))
    cell.add(gdstk.Reference(array, (0.0, ARRAY_Y)))

    # vss of the array: side risers up to a strap into the corner dummies
    for box in floorplan.pins("above")["vss"]:
        right = box[0] > 0
        corner = hold_array.site_plate(0, hold_array.COLUMNS - 1 if right else 0)
        y = ARRAY_Y + (corner[1] + corner[3]) / 2
        outer = box[2] if right else box[0]
        inner = corner[2] - 1.0 if right else corner[0] + 1.0
        metal.rect(cell, MET2, box[0], switches.VSS_RAIL, box[2], y + STRAP_WIDTH / 2)
        metal.stack(cell, MET2, MET4, box[0] + 0.3, y - STRAP_WIDTH / 2 + 0.3, box[2] - 0.3, y + STRAP_WIDTH / 2 - 0.3)
        metal.rect(cell, MET4, outer, y - STRAP_WIDTH / 2, inner, y + STRAP_WIDTH / 2)

    ports = set(floorplan.PORTS["switches"])
    return cell, [label for label in labels if label[0] in ports]


# ----------------------------------------------------------------------------
# Stand-alone check
# ----------------------------------------------------------------------------

def main():
    cell, labels = build()
    for net, boxes in floorplan.pins("above").items():
        if net in ("vdd", "vss"):
            continue
        x0, y0, x1, y1 = boxes[0]
        labels.append((net, MET2, (x0 + x1) / 2, (y0 + y1) / 2))
    path = devices.write_check(cell, labels, "switch_block", top="switch_block_labelled")
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"wrote {path}: {x1 - x0:.1f} x {y1 - y0:.1f} um, x {x0:.1f} to {x1:.1f}, y {y0:.1f} to {y1:.1f}")


if __name__ == "__main__":
    main()
