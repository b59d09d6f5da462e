# ============================================================================
# switches.py  transmission-gate and driver sizing of the switch network
# ============================================================================

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gmid import Table  # noqa: E402

NETLIST = "ip/switches.spice"

# ----------------------------------------------------------------------------
# Budget
# ----------------------------------------------------------------------------
# Each NMOS alone meets its on-resistance at ss_cold (1.71 V, -20 C) with both
# terminals at the highest level its nodes reach. The PMOS barely conducts
# there and only trims the resistance.

VDD_MIN      = 1.71     # V, gate high at ss_cold
LENGTH       = 0.15     # um, every switch, dummy and driver
WIDTH_MIN    = 0.42     # um, kit transistor minimum
GRID         = 0.01     # um, so that dummies are exactly half

# Threshold rise over the tt, 27 C, zero-body table: the body 0.6 to 0.7 V
# below the source, ss and -20 C. Fitted to the on-resistance bench.
VTH_RISE     = 0.30     # V
RON_MARGIN   = 0.7      # design to this share of each limit

SWITCHES = {
    #        limit    node    reason
    "in":  (1000.0,   0.70,  "S_in, signal path in series with a summing node"),
    "sh":  (2000.0,   0.70,  "S_sh, auto-zero tie to sum_cm"),
    "out": (5000.0,   0.60,  "S_out, folded output to the Miller node"),
    "fb":  (20000.0,  0.60,  "S_fb, auto-zero feedback onto the hold node"),
}

# Equal PMOS and NMOS widths, so that the gate-overlap feedthrough of the two
# devices cancels. Dummies are half size on each side of each device.
PMOS_RATIO   = 1.0
DUMMY_RATIO  = 0.5

# Drivers: three inverters a phase, each sized for an electrical effort of 4
# on its gate and wire load, PMOS twice the NMOS. The wire loads are those of
# the cwire capacitors in the netlist.
EFFORT       = 4.0
INVERTER_PN  = 2.0
GATE_CAP_UM  = 1.7e-15  # F per um of gate width at L = 0.15, overlap included
WIRE_LOAD    = {"on": 10e-15, "sh": 5e-15, "az": 5e-15}   # F, each driven net

# Transmission gates driven by each phase of one half.
PHASE_GATES = {"on": ["in", "in", "out", "out"], "sh": ["sh", "sh"], "az": ["fb", "fb"]}


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def ceil_grid(value, grid=GRID):
    return round(math.ceil(round(value / grid, 6)) * grid, 4)


def ron_um(node):
    """Triode on-resistance times width (ohm um) of an nfet_01v8 at L = 0.15."""
    table = Table("nfet_01v8", LENGTH)
    point = table.at_vgs(VDD_MIN - node - VTH_RISE)
    gds0 = 2 * point["id_w"] / point["vdsat"]
    return 1 / gds0


def switch_widths():
    found = {}
    for kind, (limit, node, _) in SWITCHES.items():
        # the dummies at half width must themselves reach the kit minimum
        nmos = max(ceil_grid(ron_um(node) / (RON_MARGIN * limit), 2 * GRID), ceil_grid(WIDTH_MIN / DUMMY_RATIO))
        pmos = ceil_grid(PMOS_RATIO * nmos, 2 * GRID)
        found[kind] = {"nmos": nmos, "pmos": pmos,
                       "nmos_dummy": round(DUMMY_RATIO * nmos, 4), "pmos_dummy": round(DUMMY_RATIO * pmos, 4)}
    return found


def driver_widths(widths):
    """NMOS widths of the three inverters of each phase kind."""
    found = {}
    for phase, kinds in PHASE_GATES.items():
        # true net: NMOS switches and PMOS dummies; complement: the rest
        wire = WIRE_LOAD[phase] / GATE_CAP_UM
        true_load = wire + sum(widths[k]["nmos"] + 2 * widths[k]["pmos_dummy"] for k in kinds)
        comp_load = wire + sum(widths[k]["pmos"] + 2 * widths[k]["nmos_dummy"] for k in kinds)
        last = max(ceil_grid(comp_load / EFFORT / (1 + INVERTER_PN)), WIDTH_MIN)
        middle = max(ceil_grid((true_load + (1 + INVERTER_PN) * last) / EFFORT / (1 + INVERTER_PN)), WIDTH_MIN)
        first = max(ceil_grid((1 + INVERTER_PN) * middle / EFFORT / (1 + INVERTER_PN)), WIDTH_MIN)
        found[phase] = {"a": first, "b": middle, "c": last}
    return found


# (switch name, kind, phase) of one half; terminals are in the netlist
HALF_SWITCHES = [("in_p", "in", "on"), ("in_n", "in", "on"), ("sh_p", "sh", "sh"),
                 ("sh_n", "sh", "sh"), ("out_p", "out", "on"),
                 ("out_n", "out", "on"), ("fb_n", "fb", "az"), ("fb_p", "fb", "az")]


def sizes():
    widths = switch_widths()
    drivers = driver_widths(widths)
    found = {}
    for half in (1, 2):
        for name, kind, _ in HALF_SWITCHES:
            size = widths[kind]
            reason = SWITCHES[kind][2]
            base = f"x{name}{half}"
            found[f"{base}_n"] = {"w": size["nmos"], "l": LENGTH, "reason": reason}
            found[f"{base}_p"] = {"w": size["pmos"], "l": LENGTH, "reason": "equal to the NMOS"}
            for side in ("a", "b"):
                found[f"{base}_n_dummy_{side}"] = {"w": size["nmos_dummy"], "l": LENGTH, "reason": "half-size dummy"}
                found[f"{base}_p_dummy_{side}"] = {"w": size["pmos_dummy"], "l": LENGTH, "reason": "half-size dummy"}
        for phase in PHASE_GATES:
            for stage in ("a", "b", "c"):
                nmos = drivers[phase][stage]
                base = f"xdrive_{phase}{half}_{stage}"
                reason = f"driver stage {stage}, effort {EFFORT:g}"
                found[f"{base}_n"] = {"w": nmos, "l": LENGTH, "reason": reason}
                found[f"{base}_p"] = {"w": ceil_grid(INVERTER_PN * nmos), "l": LENGTH, "reason": reason}
    return found


if __name__ == "__main__":
    for kind, (limit, node, reason) in SWITCHES.items():
        estimate = ron_um(node) / switch_widths()[kind]["nmos"]
        print(f"# {kind:4s} estimated {estimate:7.0f} ohm at {node} V against {limit:g} ohm")
    for name, size in sizes().items():
        print(f"{name:28s} w={size['w']:<8g} l={size['l']:<6g} {size['reason']}")
