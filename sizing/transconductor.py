# ============================================================================
# transconductor.py  sizes of the folded-cascode transconductor half
# ============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from gmid import Table, junction, snap  # noqa: E402

NETLIST = "ip/transconductor.spice"

# ----------------------------------------------------------------------------
# Budgets
# ----------------------------------------------------------------------------
# Every current that must ratio exactly is a whole number of identical units,
# because kit devices of unequal width carry unequal current densities.

I_REFERENCE      = 10e-6     # A, pulled out of port ibias by the bias block
REFERENCE_UNITS  = 6         # unit current 1.67 uA
MAIN_UNITS       = 5         # devices per side
MAIN_TAIL_UNITS  = 11        # 5.5 units a side
AUXILIARY_SHARE  = 0.5       # units a side, so 7 units reach each folding node
CASCODE_UNITS    = 1         # per side, output branch
STEER_UNITS      = 2         # per side, folding sink units steered by the CM loop

GM_ID_MAIN       = 15.0      # 1/V, gm about 130 uS per side
L_MAIN           = 2         # um, W*L of a main device about 200 um^2

# auxiliary pair, auto-zero loop near 50 kHz on about 22 pF
L_TAIL_AUXILIARY = 8         # um, same width as a unit, about half its current
GM_ID_AUXILIARY  = 10.0      # 1/V at half a unit, gm about 8 uS
L_AUXILIARY      = 8
R_AUXILIARY      = 40e3      # ohm, gm R / 2 about 0.17, tuned at five corners
AUXILIARY_SEGMENTS = 2       # in series, drawn as one folded resistor

# PMOS current sources share the reference gate
GM_ID_SOURCE     = 10.0      # vdsat about 0.17 V, tail headroom at ss_cold
L_SOURCE         = 4

# NMOS folding sink units, each over its own degeneration resistor
GM_ID_SINK       = 22.0      # weak inversion, vdsat about 70 mV at 85 C
L_SINK           = 4
V_DEGENERATION   = 0.12      # V across each resistor, gm*R about 2.6

# cascodes
GM_ID_NCASCODE   = 22.0      # weak inversion, gm/gds at 0.2 V of drain voltage
NCASCODE_SCALE   = 2         # twice the gm/ID 22 width, gds 8 % lower at 85 C
L_NCASCODE       = 4
GM_ID_PCASCODE   = 12.0      # its vsg alone sets the top-source vds
L_PCASCODE       = 1

# vcn diode, a narrow cascode copy over a scaled sink resistor
FOLD_RATIO       = 1.15      # diode resistor over the sink's, at one unit
DIODE_DENSITY    = 17.5      # diode current density over the cascode's
NCASCODE_SEGMENTS = 2

# res_high_po, nominal kit model
W_RESISTOR       = 0.35      # um
SHEET_BODY       = 325.0     # ohm per square
SHEET_HEAD       = 345.8     # ohm, both contact heads over (w + 0.156 um)


# ----------------------------------------------------------------------------
# Sizing
# ----------------------------------------------------------------------------

def unit_current():
    return I_REFERENCE / REFERENCE_UNITS


def sink_units():
    """Folding sink units per side: main, auxiliary and output branch."""
    return MAIN_TAIL_UNITS / 2 + AUXILIARY_SHARE + CASCODE_UNITS


def source_width():
    return Table("pfet_01v8", L_SOURCE).width(unit_current(), GM_ID_SOURCE)


def sink_width():
    return Table("nfet_01v8", L_SINK).width(unit_current(), GM_ID_SINK)


def ncascode_width(current=None):
    current = CASCODE_UNITS * unit_current() if current is None else current
    return NCASCODE_SCALE * Table("nfet_01v8", L_NCASCODE).width(current, GM_ID_NCASCODE)


def resistor_length(resistance, width=W_RESISTOR):
    """Body length of a res_high_po for a resistance, heads included."""
    effective = width - 0.001 - 0.0672 * max(0.69 - width, 0)
    head = SHEET_HEAD / (effective + 0.1558)
    return snap((resistance - head) * effective / SHEET_BODY - 0.247)


def degeneration_length():
    return resistor_length(V_DEGENERATION / unit_current())


def auxiliary_length():
    return resistor_length(R_AUXILIARY / AUXILIARY_SEGMENTS)


def ncascode_bias_length():
    return resistor_length(FOLD_RATIO * V_DEGENERATION / unit_current() / NCASCODE_SEGMENTS)


def units(name, count, device, w, l, reason):
    """Identical devices repeated as separate instances, numbered from 1."""
    if count == 1:
        return [(name, device, w, l, reason)]
    return [(f"{name}_{index}", device, w, l, reason) for index in range(1, count + 1)]


def _table():
    """Rows of (instance, device, w, l, reason) for every kit device."""
    unit = unit_current()
    lvt = Table("pfet_01v8_lvt", L_MAIN)

    w_input = lvt.width(unit, GM_ID_MAIN)
    w_source = source_width()
    w_sink = sink_width()
    w_ncascode = ncascode_width()
    w_pcascode = Table("pfet_01v8", L_PCASCODE).width(CASCODE_UNITS * unit, GM_ID_PCASCODE)
    w_auxiliary = Table("pfet_01v8_lvt", L_AUXILIARY).width(unit / 2, GM_ID_AUXILIARY)
    l_resistor = degeneration_length()

    fixed = int(sink_units()) - STEER_UNITS
    rows = []
    rows += units("xreference", REFERENCE_UNITS, "pfet_01v8", w_source, L_SOURCE, "reference diode unit")
    rows += units("xtail", MAIN_TAIL_UNITS, "pfet_01v8", w_source, L_SOURCE, "main tail unit")
    rows += [(f"xtail_auxiliary_{side}", "pfet_01v8", w_source, L_TAIL_AUXILIARY, "half unit by length")
             for side in "pn"]
    rows += units("xinput_p", MAIN_UNITS, "pfet_01v8_lvt", w_input, L_MAIN, "main device unit, gm/ID 15")
    rows += units("xinput_n", MAIN_UNITS, "pfet_01v8_lvt", w_input, L_MAIN, "main device unit, gm/ID 15")
    rows += [(f"xauxiliary_{side}", "pfet_01v8_lvt", w_auxiliary, L_AUXILIARY, "gm/ID 10 at half a unit")
             for side in "pn"]
    rows += units("xdegeneration_auxiliary", AUXILIARY_SEGMENTS, "res_high_po", W_RESISTOR, auxiliary_length(),
                  "R_AUXILIARY in segments")
    for side in "pn":
        for index in range(1, fixed + 1):
            rows += [(f"xsink_{side}_{index}", "nfet_01v8", w_sink, L_SINK, "fixed sink unit, gm/ID 22"),
                     (f"xdegeneration_{side}_{index}", "res_high_po", W_RESISTOR, l_resistor,
                      "V_DEGENERATION at one unit")]
    rows += [
        ("xcascode_np",           "nfet_01v8",   w_ncascode,      L_NCASCODE,      "NMOS cascode, twice gm/ID 22"),
        ("xcascode_nn",           "nfet_01v8",   w_ncascode,      L_NCASCODE,      "NMOS cascode, twice gm/ID 22"),
    ]
    rows += units("xsource_p", CASCODE_UNITS, "pfet_01v8", w_source, L_SOURCE, "top source unit")
    rows += units("xsource_n", CASCODE_UNITS, "pfet_01v8", w_source, L_SOURCE, "top source unit")
    rows += [
        ("xcascode_pp",           "pfet_01v8",   w_pcascode,      L_PCASCODE,      "PMOS cascode, gm/ID 12"),
        ("xcascode_pn",           "pfet_01v8",   w_pcascode,      L_PCASCODE,      "PMOS cascode, gm/ID 12"),
        ("xcopy_sink",            "pfet_01v8",   w_source,        L_SOURCE,        "feeds sink replica, one unit"),
        ("xreplica_cascode",      "nfet_01v8",   ncascode_width(unit), L_NCASCODE, "cascode density at one unit"),
        ("xreplica_sink",         "nfet_01v8",   w_sink,          L_SINK,          "copy of sink unit"),
        ("xdegeneration_replica", "res_high_po", W_RESISTOR,      l_resistor,      "copy of sink unit"),
        ("xcopy_ncascode",        "pfet_01v8",   w_source,        L_SOURCE,        "feeds vcn diode, one unit"),
        ("xdiode_ncascode",       "nfet_01v8",   snap(w_ncascode / DIODE_DENSITY), L_NCASCODE,
         "DIODE_DENSITY times the cascode density"),
    ]
    rows += units("xdegeneration_ncascode", NCASCODE_SEGMENTS, "res_high_po", W_RESISTOR, ncascode_bias_length(),
                  "FOLD_RATIO times the sink's I R")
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
    print(f"{'instance':<22} {'device':<14} {'w':>7} {'l':>6}  reason")
    for name, device, w, l, reason in _table():
        print(f"{name:<22} {device:<14} {w:>7.2f} {l:>6.2f}  {reason}")
