# ============================================================================
# core.py  hold capacitor sizing of the auto-zero core
# ============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import snap  # noqa: E402

NETLIST = "ip/core.spice"

# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------
# 20 pF per hold node sets the auto-zero loop near 50 kHz with gm_aux about
# 1/20 of gm_main, which keeps the noise sampled at each hold under 8 uV rms
# and the droop under budget. Each hold capacitor is twelve square units, an
# even count for the common centroid. The kit's generator draws a MIM side of at most 30 um and clips a
# larger request with only a message, so the unit must come out under that.

HOLD_F       = 20e-12
UNITS        = 12
MIM_F_UM2    = 2e-15     # cap_mim_m3_1 area capacitance
MIM_GROW_UM  = 0.15      # drawn-to-effective size
MIM_MAX_UM   = 30.0      # largest side the generator draws


def unit_side(farads=HOLD_F / UNITS):
    side = snap(math.sqrt(farads / MIM_F_UM2) - MIM_GROW_UM, 0.05)
    if side > MIM_MAX_UM:
        raise ValueError(f"hold unit of {side} um is wider than the generator draws")
    return side


def sizes():
    side = unit_side()
    found = {}
    for half in (1, 2):
        for node in ("hp", "hn"):
            for k in range(1, UNITS + 1):
                found[f"xc{node}{half}_{k}"] = {"w": side, "l": side, "reason": f"hold unit {k} of {UNITS}"}
    return found


if __name__ == "__main__":
    for name, size in sizes().items():
        print(f"{name:12s} w={size['w']:<8g} l={size['l']:<8g} {size['reason']}")
