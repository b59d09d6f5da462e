# ============================================================================
# floorplan.py  block placement and the pins where the blocks meet
# ============================================================================
# The transconductor block (both halves and the input array) lies below the
# line y = 0 and the switch block (switch network and hold capacitors) above
# y = GAP. Every net that passes between them has one vertical met2 pin on
# each facing edge at the same x, so the core joins them with straight met2
# runs across the gap. A1 lies at negative x and A2 mirrors it.

GAP        = 6.0     # between the two blocks
PIN_DEPTH  = 1.0     # pin length into each block
PIN_WIDTH  = 1.0     # signal pins
RAIL_WIDTH = 6.0     # vdd and vss pins

# net: x of the pin centre, um
CROSSING = {
    "gp1":  -24.4,    "gp2":   24.4,
    "gn1":  -15.6,    "gn2":   15.6,
    "hp1":  -120.0,   "hp2":  120.0,
    "hn1":  -126.0,   "hn2":  126.0,
    "yp1":  -160.0,   "yp2":  160.0,
    "yn1":  -166.0,   "yn2":  166.0,
}

# supplies cross twice, once each side
RAILS = {
    "vdd": [-200.0, 200.0],
    "vss": [-212.0, 212.0],
}

# Nets a bench probes or cuts inside the core. Each is labelled on metal in
# the core's top cell, because under a layout fault only labelled nets keep
# their names.
PROBED = ["gp1", "gn1", "gp2", "gn2", "hp1", "hn1", "hp2", "hn2", "yp1", "yn1", "yp2", "yn2",
          "xa1/xcm/control", "xa2/xcm/control", "xa1/fold_p", "xa1/fold_n", "xa2/fold_p", "xa2/fold_n"]

# Core ports and the block that brings each out.
PORTS = {
    "transconductors": ["vdd", "vss", "vcmc", "ibias1", "ibias2"],
    "switches":        ["vdd", "vss", "sum_p", "sum_n", "sum_cm", "cp", "cn",
                        "on1", "sh1", "az1", "on2", "sh2", "az2"],
}


def pin_box(net, side, x=None):
    """The pin rectangle of a crossing net on one block's facing edge.

    side is "below" for the transconductor block (pin ends at y = 0) and
    "above" for the switch block (pin starts at y = GAP).
    """
    centre = CROSSING[net] if x is None else x
    width = RAIL_WIDTH if net in RAILS else PIN_WIDTH
    if side == "below":
        return (centre - width / 2, -PIN_DEPTH, centre + width / 2, 0.0)
    if side == "above":
        return (centre - width / 2, GAP, centre + width / 2, GAP + PIN_DEPTH)
    raise ValueError(f"side {side!r} is neither below nor above")


def pins(side):
    """Every pin box that a block must draw on met2 for the given side."""
    found = {net: [pin_box(net, side)] for net in CROSSING}
    for net, places in RAILS.items():
        found[net] = [pin_box(net, side, x) for x in places]
    return found
