# ============================================================================
# cm_folded.py  sizes of the folded-output common-mode loop
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gmid import Table, junction, snap  # noqa: E402

NETLIST = "ip/cm_folded.spice"

# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------
# Tails, diodes and steering sinks are the transconductor's own units, so the
# loop settles with both sensing pairs balanced.

TAIL_UNITS   = 2         # per sensing pair, 3.33 uA
GM_ID_SENSE  = 15.0      # 1/V, gm about 25 uS per sensing device
L_SENSE      = 1


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def _table():
    """Rows of (instance, device, w, l, reason) for every kit device."""
    from transconductor import (L_NCASCODE, L_SINK, L_SOURCE, STEER_UNITS, W_RESISTOR, degeneration_length,
                                ncascode_width, sink_width, source_width, unit_current, units)

    unit = unit_current()
    w_tail = source_width()
    w_unit = sink_width()
    l_resistor = degeneration_length()
    w_sense = Table("pfet_01v8_lvt", L_SENSE).width(TAIL_UNITS * unit / 2, GM_ID_SENSE)

    rows = []
    rows += units("xtail_p", TAIL_UNITS, "pfet_01v8", w_tail, L_SOURCE, "sensing tail unit")
    rows += units("xtail_n", TAIL_UNITS, "pfet_01v8", w_tail, L_SOURCE, "sensing tail unit")
    rows += [
        ("xsense_p",  "pfet_01v8_lvt", w_sense, L_SENSE, "senses yp, gm/ID 15"),
        ("xsense_pr", "pfet_01v8_lvt", w_sense, L_SENSE, "senses vcmc, gm/ID 15"),
        ("xsense_n",  "pfet_01v8_lvt", w_sense, L_SENSE, "senses yn, gm/ID 15"),
        ("xsense_nr", "pfet_01v8_lvt", w_sense, L_SENSE, "senses vcmc, gm/ID 15"),
        ("xcascode_control", "nfet_01v8", ncascode_width(TAIL_UNITS * unit), L_NCASCODE, "cascode density"),
    ]
    for name in ("control", "balance"):
        for index in range(1, TAIL_UNITS + 1):
            suffix = f"_{index}" if TAIL_UNITS > 1 else ""
            rows += [(f"xdiode_{name}{suffix}", "nfet_01v8", w_unit, L_SINK, "copy of sink unit"),
                     (f"xdegeneration_{name}{suffix}", "res_high_po", W_RESISTOR, l_resistor, "copy of sink unit")]
    for side in "pn":
        for index in range(1, STEER_UNITS + 1):
            suffix = f"_{index}" if STEER_UNITS > 1 else ""
            rows += [(f"xsteer_{side}{suffix}", "nfet_01v8", w_unit, L_SINK, "steering sink unit"),
                     (f"xdegeneration_steer_{side}{suffix}", "res_high_po", W_RESISTOR, l_resistor,
                      "copy of sink unit")]
    return rows


def sizes():
    return {name: {"w": w, "l": l} for name, _, w, l, _ in _table()}


def netlist_fields(name):
    """w, l and, for a MOSFET, junction fields as they appear in the netlist."""
    device = {row[0]: row[1] for row in _table()}[name]
    size = sizes()[name]
    if device == "res_high_po":
        return {"w": size["w"], "l": size["l"]}
    return {"w": size["w"], "l": size["l"], **junction(size["w"])}


if __name__ == "__main__":
    print(f"{'instance':<26} {'device':<14} {'w':>7} {'l':>6}  reason")
    for name, device, w, l, reason in _table():
        print(f"{name:<26} {device:<14} {w:>7.2f} {l:>6.2f}  {reason}")
