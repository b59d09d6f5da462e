# ============================================================================
# feedback.py  unit-resistor sizing of the gain-setting network
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import snap  # noqa: E402

NETLIST = "ip/feedback.spice"

# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------
# Rf = 20 (Rin + Rsource) with a 1 kohm source. Rin of one 20 kohm unit and
# Rf of 21 units keeps both arms in identical segments, so the ratio tracks
# over process and temperature.

SOURCE_OHM   = 1000.0
GAIN         = 20
UNIT_OHM     = 20000.0
RF_UNITS     = round(GAIN * (UNIT_OHM + SOURCE_OHM) / UNIT_OHM)
WIDTH_UM     = 1.0

# res_high_po at tt: body sheet, head resistance and width loss of the kit model
SHEET_OHM    = 325.0
HEAD_OHM_UM  = 345.8312
WIDTH_LOSS   = 0.001
LENGTH_GAIN  = 0.247


def unit_length(ohms=UNIT_OHM, width=WIDTH_UM):
    effective = width - WIDTH_LOSS
    head = HEAD_OHM_UM / (effective + 0.1558)
    return snap((ohms - head) * effective / SHEET_OHM - LENGTH_GAIN, 0.01)


def sizes():
    unit = {"w": WIDTH_UM, "l": unit_length()}
    found = {}
    for side in ("p", "n"):
        found[f"xrin_{side}"] = dict(unit, reason="input arm, one unit")
        for k in range(1, RF_UNITS + 1):
            found[f"xrf_{side}{k}"] = dict(unit, reason=f"feedback arm, unit {k} of {RF_UNITS}")
    return found


if __name__ == "__main__":
    for name, size in sizes().items():
        print(f"{name:12s} w={size['w']:<8g} l={size['l']:<8g} {size['reason']}")
