# ============================================================================
# cm_output.py  sizes of the output common-mode loop
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gmid import Table, snap  # noqa: E402
from output_stage import load_unit, mim_side, resistor_length  # noqa: E402

NETLIST = "ip/cm_output.spice"

# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------
# 15 uA in all: 10 uA through the ibias diode, 2.5 uA of tail and 2.5 uA
# through the vcmfb diode. The loop transconductance is I_SIDE * gm/ID of the
# pair / 2, whatever the split, so GM_ID_PAIR sets the loop bandwidth.

I_BIAS          = 10e-6      # A, pulled out of ibias by the bias block
GM_ID_SOURCE    = 13.0       # ibias diode and tail, tail headroom at ss_cold
L_SOURCE        = 2

I_TAIL          = 2.5e-6     # A
GM_ID_PAIR      = 15.0       # loop bandwidth about 3.3 MHz with 10 pF per output
L_PAIR          = 2

GM_ID_MIRROR    = 22.0       # folding mirror, low drain level for the pair
L_MIRROR        = 1
MIRROR_GAIN     = 2          # vcmfb diode current over one pair side

R_AVERAGE       = 500e3      # ohm per side
R_SUM_AVERAGE   = 1e6        # ohm per side, sum_cm for the auto-zeroing gates
RES_WIDTH       = 0.35       # um
C_SPEEDUP       = 0.2e-12    # F across each averaging resistor


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def sizes():
    source = Table("pfet_01v8", L_SOURCE)
    pair = Table("pfet_01v8_lvt", L_PAIR)
    mirror = Table("nfet_01v8", L_MIRROR)
    diode = load_unit()

    # ratios by repeated units, since narrow devices carry more current per um
    w_source = source.width(I_TAIL, GM_ID_SOURCE)
    source_units = round(I_BIAS / I_TAIL)
    w_pair = pair.width(I_TAIL / 4, GM_ID_PAIR)
    w_mirror = mirror.width(I_TAIL / 2, GM_ID_MIRROR)
    if abs(MIRROR_GAIN * I_TAIL / 2 - diode["current"]) > 1e-9:
        raise ValueError("vcmfb diode current does not match the output-stage load ratio")

    average = {"w": RES_WIDTH, "l": resistor_length(R_AVERAGE, RES_WIDTH)}
    speedup = mim_side(C_SPEEDUP)

    found = {}
    for k in range(1, source_units + 1):
        found[f"xbias{k}"] = {"w": w_source, "l": L_SOURCE,
                              "reason": f"ibias diode unit {k} of {source_units}, gm/ID {GM_ID_SOURCE:g}"}
    found.update({
        "xtail":           {"w": w_source, "l": L_SOURCE, "reason": f"tail {I_TAIL * 1e6:g} uA, one bias unit"},
        "xsense1":         {"w": w_pair, "l": L_PAIR, "reason": f"output average side, gm/ID {GM_ID_PAIR:g}"},
        "xsense2":         {"w": w_pair, "l": L_PAIR, "reason": "output average side"},
        "xreference_p":    {"w": w_pair, "l": L_PAIR, "reason": "reference side, sum_p"},
        "xreference_n":    {"w": w_pair, "l": L_PAIR, "reason": "reference side, sum_n"},
        "xfold_sense":     {"w": w_mirror, "l": L_MIRROR, "reason": f"mirror diode, gm/ID {GM_ID_MIRROR:g}"},
        "xfold_reference": {"w": w_mirror, "l": L_MIRROR, "reason": "matching diode on the reference side"},
        "xdiode":          {"w": diode["w"], "l": diode["l"], "reason": "vcmfb diode, one load unit of the output stage"},
    })
    for k in range(1, MIRROR_GAIN + 1):
        found[f"xpull{k}"] = {"w": w_mirror, "l": L_MIRROR, "reason": f"vcmfb pull-down unit {k} of {MIRROR_GAIN}"}
    for side in ("p", "n"):
        found[f"xaverage_{side}"] = dict(average, reason=f"averaging resistor {R_AVERAGE / 1e3:g} kohm")
        found[f"xsum_average_{side}"] = {"w": RES_WIDTH, "l": resistor_length(R_SUM_AVERAGE, RES_WIDTH),
                                         "reason": f"summing-node average {R_SUM_AVERAGE / 1e6:g} Mohm"}
        found[f"xspeedup_{side}"] = {"w": speedup, "l": speedup, "reason": f"speed-up capacitor {C_SPEEDUP * 1e12:g} pF"}
    return found


if __name__ == "__main__":
    for name, size in sizes().items():
        print(f"{name:16s} w={size['w']:<8g} l={size['l']:<8g} {size['reason']}")
