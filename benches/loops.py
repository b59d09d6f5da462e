# ============================================================================
# loops.py  loop gains, open-loop gain and operating point margins
# ============================================================================

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402
import whole  # noqa: E402

# The sweep starts far below the hold nodes' bench clamps (1 Gohm on 10 pF),
# so the lowest point shows the loop's sign at DC.
SWEEP       = "ac dec 20 1m 1g"
FIRST_SWEEP = "ac dec 20 0.1 10"
FIRST_AT    = 1.0          # Hz, A_v1 of each half

# A weak-inversion device leaves saturation some 4 kT/q above its source,
# where BSIM's vdsat for the wide sinks reads far less, so each margin is
# counted from the larger of the two.
BOLTZMANN      = 1.380649e-23
CHARGE         = 1.602176634e-19
THERMAL_EDGE_N = 4

# ----------------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------------
# Each loop is broken at a gate by a series source, with a current source on
# the gate side. One run drives the series sources, a second the current
# sources, and Middlebrook's combination gives the loop gain. Differential
# loops are driven +0.5 and -0.5 on their two probes.

LOOPS = {
    "diff":  {"probes": {"xdut.vdm_p": 1, "xdut.vdm_n": -1},
              "injections": {"xdut.iinj_dm_p": 1, "xdut.iinj_dm_n": -1},
              "forward": "v(xdut.outp_fb)-v(xdut.outn_fb)", "back": "v(outp)-v(outn)"},
    "cmout": {"probes": {"xdut.vcm_out": 1}, "injections": {"xdut.iinj_cm_out": 1},
              "forward": "v(xdut.vcmfb_gate)", "back": "v(xdut.vcmfb)"},
    "az":    {"probes": {"xdut.xcore.vaz_hp2": 1, "xdut.xcore.vaz_hn2": -1},
              "injections": {"xdut.xcore.iinj_hp2": 1, "xdut.xcore.iinj_hn2": -1},
              "forward": "v(xdut.xcore.hp2_gate)-v(xdut.xcore.hn2_gate)",
              "back": "v(xdut.xcore.hp2)-v(xdut.xcore.hn2)"},
    "cmgm1": {"probes": {"xdut.xcore.vcm_gm1": 1}, "injections": {"xdut.xcore.iinj_gm1": 1},
              "forward": "v(xdut.xcore.xa1_xcm_control_gate)", "back": "v(xdut.xcore.xa1_xcm_control)"},
    "cmgm2": {"probes": {"xdut.xcore.vcm_gm2": 1}, "injections": {"xdut.xcore.iinj_gm2": 1},
              "forward": "v(xdut.xcore.xa2_xcm_control_gate)", "back": "v(xdut.xcore.xa2_xcm_control)"},
}


def amplitude(loop):
    return 1.0 / len(loop["probes"])


def all_sources(kind):
    return sorted({name for loop in LOOPS.values() for name in loop[kind]})


def drive(loop, kind):
    """alter lines that drive one loop's sources of one kind and silence all others."""
    lines = []
    for family, prefix in (("probes", "v"), ("injections", "i")):
        for source in all_sources(family):
            level = loop[family].get(source, 0) * amplitude(loop) if family == kind else 0
            lines.append(f"alter @{prefix}.{source}[acmag] = {level:g}")
    return lines


def analyses(vdd, probed, devices):
    lines = [whole.settle_holds(vdd)]
    lines.append("wrdata op_levels.txt v(xdut.sum_p) v(xdut.sum_n) v(xdut.cp) v(xdut.cn) v(outp) v(outn)")
    lines.append(saturation_lines(devices))
    for name, found in probed.found.items():
        tag, reading = ("switch", "gds") if name in CONDUCTANCE else ("auxiliary", "id")
        for part in found:
            lines.append(f'echo "{tag} {name} {part.name} $&@{whole.device("xdut.xcore", part)}[{reading}]"')
    for name, loop in LOOPS.items():
        lines += drive(loop, "probes")
        lines.append(SWEEP)
        extra = ""
        if name == "diff":
            extra = " v(outp)-v(outn) v(xdut.sum_p)-v(xdut.sum_n) v(xdut.cp)-v(xdut.cn)"
        lines.append(f"wrdata loop_{name}_v.txt {loop['back']} {loop['forward']}{extra}")
        lines += drive(loop, "injections")
        lines.append(SWEEP)
        # The probe's current flows from the gate side back to the driver.
        terms = " + ".join(f"({-sign}) * i(v.{source})" for source, sign in loop["probes"].items())
        lines.append(f"let probe_current = {terms}")
        lines.append(f"wrdata loop_{name}_i.txt probe_current")
    lines += second_half(vdd)
    return "\n".join(lines)


def second_half(vdd):
    """Control lines: A2 online with its holds settled, and its first-stage
    gain from the differential probes."""
    lines = [f"alter v{name} dc = {vdd * level:g}" for name, level in whole.ONLINE_A2.items()]
    lines.append(whole.settle_holds(vdd, online=2))
    lines += drive(LOOPS["diff"], "probes")
    lines.append(FIRST_SWEEP)
    lines.append("wrdata first_a2.txt v(xdut.cp)-v(xdut.cn) v(xdut.sum_p)-v(xdut.sum_n)")
    return lines


def first_gain_db(frequency, first, summing):
    """A_v1 in dB at FIRST_AT, which each sweep holds as a point."""
    k = np.argmin(np.abs(frequency - FIRST_AT))
    if abs(frequency[k] / FIRST_AT - 1) > 1e-6:
        raise whole.BenchError(f"no point at {FIRST_AT:g} Hz in the sweep")
    return 20 * np.log10(abs(first[k] / summing[k]))


def echoed(log, tag, name, count):
    """The values that the operating point echoed under one tag and figure name."""
    found = [float(value) for value in re.findall(rf"(?m)^{tag} {name} \S+ (\S+)$", log)]
    if len(found) != count:
        raise whole.BenchError(f"{name}: {len(found)} of {count} values in the log")
    return found


def loop_gain(folder, name):
    """Middlebrook loop gain of one loop, and the extra vectors of its voltage run."""
    loop = LOOPS[name]
    frequency, (back, forward, *extra) = whole.read_complex(folder / f"loop_{name}_v.txt")
    other, (driven,) = whole.read_complex(folder / f"loop_{name}_i.txt")
    if len(other) != len(frequency) or not np.allclose(other, frequency):
        raise whole.BenchError(f"loop {name}: the two injections were not swept alike")
    injected = sum(abs(sign) * amplitude(loop) for sign in loop["probes"].values())
    voltage_ratio = -back / forward
    current_ratio = -driven / (driven + injected)
    return frequency, whole.middlebrook(voltage_ratio, current_ratio), extra


# Closed switches of the measured state (A1 online, A2 auto-zeroing). The
# on-resistance is that of both devices of the gate at zero drain-source
# voltage, where the operating point leaves them. A switch device is the
# only one with an end on each of its two nets, since its dummies have both
# ends on one, so no drive net's name is needed. Then both sides of each
# auxiliary pair. Each entry is (what, model, gate nets, channel nets,
# count), as netlist.Flat.find takes them.
READINGS = {
    "ron_in_ohm": [("S_in1 NMOS", "nfet_01v8", None, [{"gn1"}, {"sum_n"}], 1),
                   ("S_in1 PMOS", "pfet_01v8", None, [{"gn1"}, {"sum_n"}], 1)],
    "ron_fb_ohm": [("S_fb2 NMOS", "nfet_01v8", None, [{"yp2"}, {"hn2"}], 1),
                   ("S_fb2 PMOS", "pfet_01v8", None, [{"yp2"}, {"hn2"}], 1)],
    "aux_a1_ua":  [("auxiliary devices of A1", "pfet_01v8_lvt", {"hp1", "hn1"}, (), 2)],
    "aux_a2_ua":  [("auxiliary devices of A2", "pfet_01v8_lvt", {"hp2", "hn2"}, (), 2)],
}
CONDUCTANCE = ("ron_in_ohm", "ron_fb_ohm")


# ----------------------------------------------------------------------------
# Operating point margins
# ----------------------------------------------------------------------------

# Switch devices are told apart by structure, a rule that holds on the
# schematic's flat copy and on the extraction alike, and needs no inner net
# names, which a layout fault may lose. From each phase port, a MOSFET whose
# gate is on a drive net and whose channel ends on a rail is a driver stage,
# and its other end is the next drive net (on1_mid, on1_true, on1_bar). Every
# MOSFET gated by a drive net, drivers, transmission gates and dummies, is a
# switch device, and no other MOSFET of the core has its gate there.
PHASES = ["on1", "sh1", "az1", "on2", "sh2", "az2"]
RAILS  = {"vdd", "vss"}


def drive_nets(flat):
    nets, grown = set(PHASES), True
    while grown:
        grown = False
        for part in flat.mosfets():
            drain, gate, source, _ = part.nodes
            ends = {drain, source}
            if gate in nets and len(ends & RAILS) == 1 and not (ends - RAILS) <= nets:
                nets |= ends - RAILS
                grown = True
    return nets


def switch_devices(flat):
    nets = drive_nets(flat)
    return [part for part in flat.mosfets() if part.nodes[1] in nets]


def mosfets(cells, probed):
    """Every MOSFET under xdut outside the switches, as its ngspice name and a label."""
    switches, wanted = switch_devices(probed.flat), switch_devices(probed.reference)
    have, need = (sum(map(flat.width, parts)) for flat, parts in ((probed.flat, switches), (probed.reference, wanted)))
    if not switches or abs(have - need) > 0.01 * need:
        raise whole.BenchError(f"switch devices of {have:.4g} um in all, told by their drive nets, where the schematic has {need:.4g} um")
    apart = {id(part) for part in switches}
    found = [(whole.device("xdut.xcore", part), f"xdut.xcore.{part.name}", part.nodes)
             for part in probed.flat.mosfets() if id(part) not in apart]
    top = netlist.parse(cells + "\n" + (whole.ROOT / "ip/moipong.spice").read_text())["moipong"]
    blocks = [(part.name, part.model) for part in top.elements if part.model and not part.model.startswith(netlist.KIT)]
    if [model for _, model in blocks].count("core") != 1:
        raise whole.BenchError("moipong.spice: the core instance not found once")
    for instance, model in blocks:
        if model != "core":
            found += [(whole.device(f"xdut.{instance}", part), f"xdut.{instance}.{part.name}", part.nodes)
                      for part in netlist.flatten(cells, model).mosfets()]
    return found


def saturation_lines(devices):
    return "\n".join(f'echo "saturation {label} $&@{device}[vds] $&@{device}[vdsat] $&@{device}[id]"'
                     for device, label, _ in devices)


def thermal_edge(temperature):
    """4 kT/q in volts at a temperature in degrees C."""
    if not -60 <= temperature <= 200:
        raise whole.BenchError(f"temperature {temperature:g} C is not a corner's")
    return THERMAL_EDGE_N * BOLTZMANN * (temperature + 273.15) / CHARGE


def margins(log, temperature):
    """vds less the larger of vdsat and 4 kT/q, in mV, of each conducting device."""
    floor = thermal_edge(temperature)
    found = {}
    for label, vds, vdsat, current in re.findall(r"(?m)^saturation (\S+) (\S+) (\S+) (\S+)$", log):
        if abs(float(current)) < 1e-9:
            continue
        found[label] = (abs(float(vds)) - max(abs(float(vdsat)), floor)) * 1e3
    if not found:
        raise whole.BenchError("no device margins in the log")
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def measure(env):
    cells = netlist.read_file(env["SIGNOFF_NETLIST"])
    probed = whole.probed_core(cells, READINGS)
    devices = mosfets(cells, probed)
    vdd = float(env["SIGNOFF_VDD"])
    if not env.get("SIGNOFF_TEMP"):
        raise whole.BenchError("SIGNOFF_TEMP unset, so the saturation edge is unknown")
    temperature = float(env["SIGNOFF_TEMP"])
    log = whole.run(env, whole.deck(env, analyses(vdd, probed, devices), probed), "loops")
    folder = Path(env["SIGNOFF_DIR"])
    figures = {}

    frequency, gain, (out, summing, first) = loop_gain(folder, "diff")
    crossing, figures["pm_diff_deg"] = whole.crossover(frequency, gain)
    figures["loop_diff_khz"] = crossing / 1e3
    figures["ugf_mhz"] = whole.unity(frequency, out / summing) / 1e6
    figures["av1_a1_db"] = first_gain_db(frequency, first, summing)
    figures["a_open_db"] = first_gain_db(frequency, out, summing)
    frequency, (first, summing) = whole.read_complex(folder / "first_a2.txt")
    figures["av1_a2_db"] = first_gain_db(frequency, first, summing)
    figures["av1_db"] = min(figures["av1_a1_db"], figures["av1_a2_db"])

    for name in ("cmout", "az", "cmgm1", "cmgm2"):
        frequency, gain, _ = loop_gain(folder, name)
        crossing, figures[f"pm_{name}_deg"] = whole.crossover(frequency, gain)
        figures[f"loop_{name}_mhz"] = crossing / 1e6
    figures["pm_cmgm_deg"] = min(figures["pm_cmgm1_deg"], figures["pm_cmgm2_deg"])

    for name, found in probed.found.items():
        values = echoed(log, "switch" if name in CONDUCTANCE else "auxiliary", name, len(found))
        figures[name] = 1.0 / sum(values) if name in CONDUCTANCE else sum(abs(value) for value in values) * 1e6

    found = margins(log, temperature)
    nets = {label: nodes for _, label, nodes in devices}
    worst = min(found, key=found.get)
    for label, margin in sorted(found.items()):
        print(f"saturation margin {label} {margin:.1f} mV  d g s = {' '.join(nets[label][:3])}")
    print(f"worst saturation margin at {worst}, edge at least {thermal_edge(temperature) * 1e3:.1f} mV")
    figures["saturation_margin_mv"] = found[worst]
    return figures


if __name__ == "__main__":
    whole.main(measure)
