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
# About 20 pF per hold node halves gm_aux/C_H against the first drawn core
# and with it the noise sampled at each hold. Each node is six stacked
# sites, an even count for the common centroid: a cap_mim_m3_1 of about
# 10 pF / 6 with a cap_mim_m3_2 over it. The kit's generator draws a MIM
# side of at most 30 um and clips a larger request with only a message, so
# every unit must come out under that. The upper unit is as tall as the
# generator draws and as wide as the array's column pitch allows: its
# cap2m keeps 1.34 um from the lower unit's vss strips on both sides, which
# leaves 25.65 um at the 31 um pitch of the array.

LOWER_F      = 10e-12    # six lower units
NODE_MIN_F   = 19e-12    # both layers together
UNITS        = 6
MIM_F_UM2    = 2e-15     # area capacitance of both MIM layers
MIM_F_UM     = 0.19e-15  # perimeter capacitance of both MIM layers
MIM_GROW_UM  = 0.15      # drawn-to-effective size
MIM_MAX_UM   = 30.0      # largest side the generator draws
UPPER_W_UM   = 25.65     # widest upper unit at the array's column pitch


def unit_side(farads=LOWER_F / UNITS):
    side = snap(math.sqrt(farads / MIM_F_UM2) - MIM_GROW_UM, 0.05)
    if side > MIM_MAX_UM:
        raise ValueError(f"hold unit of {side} um is wider than the generator draws")
    return side


def unit_farads(w, l):
    return MIM_F_UM2 * w * l + MIM_F_UM * 2 * (w + l)


def sizes():
    side = unit_side()
    node = UNITS * (unit_farads(side, side) + unit_farads(UPPER_W_UM, MIM_MAX_UM))
    if node < NODE_MIN_F:
        raise ValueError(f"hold node of {node * 1e12:.2f} pF is under {NODE_MIN_F * 1e12:.0f} pF")
    found = {}
    for half in (1, 2):
        for node_name in ("hp", "hn"):
            for k in range(1, UNITS + 1):
                found[f"xc{node_name}{half}_{k}"] = {"w": side, "l": side, "reason": f"lower hold unit {k} of {UNITS}"}
            for k in range(UNITS + 1, 2 * UNITS + 1):
                found[f"xc{node_name}{half}_{k}"] = {"w": UPPER_W_UM, "l": MIM_MAX_UM,
                                                     "reason": f"upper hold unit {k - UNITS} of {UNITS}"}
    return found


if __name__ == "__main__":
    for name, size in sizes().items():
        print(f"{name:12s} w={size['w']:<8g} l={size['l']:<8g} {size['reason']}")
