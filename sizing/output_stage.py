# ============================================================================
# output_stage.py  sizes of the Miller-compensated output stage
# ============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gmid import Table, snap  # noqa: E402

NETLIST = "ip/output_stage.spice"

# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------

I_SIDE          = 35e-6      # A per side
FINGERS         = 14         # drive fingers per side, 2.5 uA each
VGS_DRIVE_TT    = 0.51       # V at tt, which puts vcmc near 0.57 V at ss_cold

# L = 0.5 halves the gate capacitance on cp/cn against L = 1, which doubles
# the non-dominant pole (above 18 MHz at every corner) for 2 dB of gain.
L_DRIVE         = 0.5        # um

LOAD_UNITS      = 14         # load units per side, the vcmfb diode is one more
GM_ID_LOAD      = 8.0        # small gate area keeps the vcmfb pole high
L_LOAD          = 1

CC              = 5e-12      # F, Miller capacitor per side
NULL_GM         = 2.0        # nulling resistor in units of 1/gm of the drive
RES_WIDTH       = 1.0        # um

# cap_mim_m3_1 at tt: area capacitance and edge growth of the kit model
MIM_F_UM2       = 2e-15
MIM_GROWTH      = 0.15

# res_high_po at tt: body sheet, head resistance and width loss of the kit model
SHEET_OHM       = 325.0
HEAD_OHM_UM     = 345.8312
WIDTH_LOSS      = 0.001
LENGTH_GAIN     = 0.247


# ----------------------------------------------------------------------------
# Kit passives
# ----------------------------------------------------------------------------

def mim_side(capacitance):
    """Side of a square cap_mim_m3_1 of a given value."""
    return snap(math.sqrt(capacitance / MIM_F_UM2) - MIM_GROWTH)


def resistor_length(ohms, width):
    """Length of a res_high_po of a given value, narrow-width loss included."""
    effective = width - WIDTH_LOSS - 0.0672 * max(0.69 - width, 0.0)
    head = HEAD_OHM_UM / (effective + 0.1558)
    return snap((ohms - head) * effective / SHEET_OHM - LENGTH_GAIN, 0.01)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def drive_finger():
    """Width, length and gm of one drive finger; the vcmc replica reuses it."""
    point = Table("nfet_01v8", L_DRIVE).at_vgs(VGS_DRIVE_TT)
    current = I_SIDE / FINGERS
    return {"w": snap(current / point["id_w"], 0.5), "l": L_DRIVE,
            "current": current, "gm": point["gm_id"] * current}


def load_unit():
    """One load unit; the vcmfb diode of the output CM loop is one too."""
    table = Table("pfet_01v8", L_LOAD)
    current = I_SIDE / LOAD_UNITS
    return {"w": table.width(current, GM_ID_LOAD), "l": L_LOAD, "current": current}


def null_ohms():
    finger = drive_finger()
    return NULL_GM / (finger["gm"] * FINGERS)


def sizes():
    finger = drive_finger()
    load = load_unit()
    side = mim_side(CC)
    null = {"w": RES_WIDTH, "l": resistor_length(null_ohms(), RES_WIDTH)}
    found = {}
    for half, gate in (("a", "cp"), ("b", "cn")):
        for k in range(1, FINGERS + 1):
            found[f"xdrive_{half}{k:02d}"] = {"w": finger["w"], "l": finger["l"],
                                              "reason": f"{gate} drive finger {k}, weak inversion"}
        for k in range(1, LOAD_UNITS + 1):
            found[f"xload_{half}{k:02d}"] = {"w": load["w"], "l": L_LOAD,
                                             "reason": f"load unit {k}, gm/ID {GM_ID_LOAD:g}"}
        found[f"xmiller_{half}"] = {"w": side, "l": side, "reason": f"Miller capacitor {CC * 1e12:g} pF"}
        found[f"xnull_{half}"] = dict(null, reason=f"nulling resistor {null_ohms() / 1e3:.2f} kohm, {NULL_GM:g}/gm")
    return found


if __name__ == "__main__":
    finger = drive_finger()
    print(f"drive gm {finger['gm'] * FINGERS * 1e6:.0f} uS per side, nulling resistor {null_ohms():.0f} ohm")
    for name, size in sizes().items():
        print(f"{name:14s} w={size['w']:<8g} l={size['l']:<8g} {size['reason']}")
