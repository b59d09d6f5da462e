# ============================================================================
# core.py  drawn core: both blocks joined, ports labelled
# ============================================================================

import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
import floorplan       # noqa: E402
import metal           # noqa: E402
import switch_block    # noqa: E402
import transconductors  # noqa: E402

ROOT   = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build/gds/core.gds"
BOX    = (432.25, 413.46)     # width and height of the first drawn core (commit 9f7ca23), um


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------
# Each net between the blocks runs straight up on met2 from the lower pin to
# the upper one, and carries its name there.

def crossings(cell):
    below = floorplan.pins("below")
    above = floorplan.pins("above")
    for net, boxes in below.items():
        for low, high in zip(boxes, above[net]):
            if (low[0], low[2]) != (high[0], high[2]):
                raise ValueError(f"{net}: the pins of the two blocks are not in line")
            metal.rect(cell, metal.MET2, low[0], low[3], low[2], high[1])
        x0, y0, x1, y1 = boxes[0]
        metal.label(cell, net, metal.MET2, (x0 + x1) / 2, floorplan.GAP / 2)


# ----------------------------------------------------------------------------
# Core
# ----------------------------------------------------------------------------

def build():
    core = gdstk.Cell("core")
    lower, lower_labels = transconductors.build()
    upper, upper_labels = switch_block.build()

    # both blocks are drawn in the core's coordinates
    core.add(gdstk.Reference(lower, (0, 0)))
    core.add(gdstk.Reference(upper, (0, 0)))
    crossings(core)

    crossing = set(floorplan.CROSSING) | set(floorplan.RAILS)
    for text, layer, x, y in lower_labels + upper_labels:
        if text not in crossing:
            metal.label(core, text, layer, x, y)
    return core


def main():
    core = build()
    library = gdstk.Library("moipong_core", unit=1e-6, precision=1e-9)
    library.add(core, *core.dependencies(True))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUTPUT))
    print(f"wrote {OUTPUT.relative_to(ROOT)}")

    # box of the drawn core, as the datasheet quotes it
    (x0, y0), (x1, y1) = core.bounding_box()
    width, height = x1 - x0, y1 - y0
    print(f"core_width_um = {width:.2f}")
    print(f"core_height_um = {height:.2f}")
    print(f"core_area_um2 = {width * height:.0f}")
    if width > BOX[0] or height > BOX[1]:
        raise SystemExit(f"the core's box {width:.2f} x {height:.2f} um exceeds {BOX[0]} x {BOX[1]} um")


if __name__ == "__main__":
    main()
