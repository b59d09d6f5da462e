# ============================================================================
# bias.py  sizes of the reference mirror and the vcmc replica
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gmid import Table, snap  # noqa: E402
from output_stage import drive_finger  # noqa: E402

NETLIST = "ip/bias.spice"

# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------
# The three sinks are not cascoded: each receiving diode is a pfet_01v8 near
# vdd - 1.3 V at ss_cold, which leaves about 0.4 V for the sink.

I_REFERENCE     = 10e-6      # A, into iref
GM_ID_SINK      = 12.0       # vdsat about 0.15 V
L_SINK          = 4          # um, long for output resistance and matching

I_FEED          = 2.5e-6     # A, sink that feeds the PMOS mirror
GM_ID_FEED      = 13.0       # PMOS mirror
L_FEED          = 2

REPLICA_FINGERS = 2          # output-stage drive fingers in the vcmc replica


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def replica_current():
    return REPLICA_FINGERS * drive_finger()["current"]


def sizes():
    sink = Table("nfet_01v8", L_SINK)
    feed = Table("pfet_01v8", L_FEED)
    finger = drive_finger()

    # ratios by repeated units, since narrow devices carry more current per um
    w_unit = sink.width(I_FEED, GM_ID_SINK)
    units = round(I_REFERENCE / I_FEED)
    w_pdiode = feed.width(I_FEED, GM_ID_FEED)
    copies = round(replica_current() / I_FEED)
    if abs(copies * I_FEED - replica_current()) > 1e-9:
        raise ValueError("replica current is not a whole number of feed units")

    found = {}
    for group, reason in (("reference", f"iref diode, gm/ID {GM_ID_SINK:g}"), ("sink1", "ibias1 sink"),
                          ("sink2", "ibias2 sink"), ("sink_cmo", "ibias_cmo sink")):
        for k in range(1, units + 1):
            found[f"x{group}_{k}"] = {"w": w_unit, "l": L_SINK, "reason": f"{reason}, unit {k} of {units}"}
    found["xfeed"] = {"w": w_unit, "l": L_SINK, "reason": f"PMOS mirror feed, {I_FEED * 1e6:g} uA, one unit"}
    found["xfeed_diode"] = {"w": w_pdiode, "l": L_FEED, "reason": f"PMOS mirror diode, gm/ID {GM_ID_FEED:g}"}
    for k in range(1, copies + 1):
        found[f"xcopy{k}"] = {"w": w_pdiode, "l": L_FEED, "reason": f"replica feed unit {k} of {copies}"}
    for k in range(1, REPLICA_FINGERS + 1):
        found[f"xreplica{k}"] = {"w": finger["w"], "l": finger["l"],
                                 "reason": f"vcmc replica, drive finger {k} of {REPLICA_FINGERS}"}
    return found


if __name__ == "__main__":
    print(f"replica current {replica_current() * 1e6:.2f} uA")
    for name, size in sizes().items():
        print(f"{name:14s} w={size['w']:<8g} l={size['l']:<8g} {size['reason']}")
