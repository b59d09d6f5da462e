# ============================================================================
# loops.py  loop gains, open-loop gain and operating point margins
# ============================================================================

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import whole  # noqa: E402

# The sweep starts far below the hold nodes' bench clamps (1 Tohm on 10 pF),
# so the lowest point shows the loop's sign at DC.
SWEEP = "ac dec 20 1m 1g"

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
    "cmgm1": {"probes": {"xdut.xcore.xa1.xcm.vcm_gm": 1}, "injections": {"xdut.xcore.xa1.xcm.iinj_gm": 1},
              "forward": "v(xdut.xcore.xa1.xcm.control_gate)", "back": "v(xdut.xcore.xa1.xcm.control)"},
    "cmgm2": {"probes": {"xdut.xcore.xa2.xcm.vcm_gm": 1}, "injections": {"xdut.xcore.xa2.xcm.iinj_gm": 1},
              "forward": "v(xdut.xcore.xa2.xcm.control_gate)", "back": "v(xdut.xcore.xa2.xcm.control)"},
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


def analyses(vdd):
    lines = [whole.settle_holds(vdd)]
    lines.append("wrdata op_levels.txt v(xdut.sum_p) v(xdut.sum_n) v(xdut.cp) v(xdut.cn) v(outp) v(outn)")
    lines.append(saturation_lines())
    for name, devices in CLOSED.items():
        for device in devices:
            kind = "nfet_01v8" if device.endswith("_n") else "pfet_01v8"
            lines.append(f'echo "switch {name} {device} $&@m.{device}.msky130_fd_pr__{kind}[gds]"')
    for name, devices in AUXILIARY.items():
        for device in devices:
            lines.append(f'echo "auxiliary {name} {device} $&@m.{device}.{PFET_LVT}[id]"')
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
    return "\n".join(lines)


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
# voltage, where the operating point leaves them.
CLOSED = {
    "ron_in_ohm": ["xdut.xcore.xsw.xin1_n", "xdut.xcore.xsw.xin1_p"],
    "ron_fb_ohm": ["xdut.xcore.xsw.xfb_n2_n", "xdut.xcore.xsw.xfb_n2_p"],
}

# Auxiliary pairs, both sides of each half.
AUXILIARY = {
    "aux_a1_ua": ["xdut.xcore.xa1.xauxiliary_p", "xdut.xcore.xa1.xauxiliary_n"],
    "aux_a2_ua": ["xdut.xcore.xa2.xauxiliary_p", "xdut.xcore.xa2.xauxiliary_n"],
}
PFET_LVT = "msky130_fd_pr__pfet_01v8_lvt"


# ----------------------------------------------------------------------------
# Operating point margins
# ----------------------------------------------------------------------------

def mosfets(cells):
    """Hierarchical paths of every MOSFET under xdut, from the cells' netlist."""
    blocks, current = {}, None
    for line in re.sub(r"\n\+", " ", cells).split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            blocks[current] = []
        elif words[0].lower().startswith(".ends"):
            current = None
        elif current and words[0][0].lower() == "x":
            plain = [word for word in words if "=" not in word]
            blocks[current].append((words[0].lower(), plain[-1].lower()))
    top = ("xdut", "moipong_probed")
    blocks["moipong_probed"] = [("xcore", "core_probed"), ("xout", "output_stage"), ("xcmo", "cm_output"),
                                ("xbias", "bias"), ("xfb", "feedback")]
    blocks["core_probed"] = blocks["core"]
    found = []

    def walk(path, name):
        for instance, model in blocks.get(name, []):
            if re.match(r"sky130_fd_pr__[np]fet_", model):
                found.append((f"m.{path}.{instance}.m{model}", f"{path}.{instance}"))
            elif model in blocks:
                walk(f"{path}.{instance}", model)

    walk(*top)
    return found


SWITCHED = re.compile(r"\.xsw\.")


def saturation_lines():
    lines = []
    for device, label in DEVICES:
        if SWITCHED.search(label):
            continue
        lines.append(f'echo "saturation {label} $&@{device}[vds] $&@{device}[vdsat] $&@{device}[id]"')
    return "\n".join(lines)


def margins(log):
    found = {}
    for label, vds, vdsat, current in re.findall(r"(?m)^saturation (\S+) (\S+) (\S+) (\S+)$", log):
        if abs(float(current)) < 1e-9:
            continue
        found[label] = (abs(float(vds)) - abs(float(vdsat))) * 1e3
    if not found:
        raise whole.BenchError("no device margins in the log")
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def measure(env):
    global DEVICES
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    DEVICES = mosfets(cells)
    vdd = float(env["SIGNOFF_VDD"])
    log = whole.run(env, whole.deck(env, analyses(vdd)), "loops")
    folder = Path(env["SIGNOFF_DIR"])
    figures = {}

    frequency, gain, (out, summing, first) = loop_gain(folder, "diff")
    crossing, figures["pm_diff_deg"] = whole.crossover(frequency, gain)
    figures["loop_diff_khz"] = crossing / 1e3
    figures["ugf_mhz"] = whole.unity(frequency, out / summing) / 1e6
    dc = np.argmin(np.abs(frequency - 1.0))
    figures["av1_db"] = 20 * np.log10(abs(first[dc] / summing[dc]))
    figures["a_open_db"] = 20 * np.log10(abs(out[dc] / summing[dc]))

    for name in ("cmout", "az", "cmgm1", "cmgm2"):
        frequency, gain, _ = loop_gain(folder, name)
        crossing, figures[f"pm_{name}_deg"] = whole.crossover(frequency, gain)
        figures[f"loop_{name}_mhz"] = crossing / 1e6
    figures["pm_cmgm_deg"] = min(figures["pm_cmgm1_deg"], figures["pm_cmgm2_deg"])

    for name, devices in CLOSED.items():
        figures[name] = 1.0 / sum(echoed(log, "switch", name, len(devices)))
    for name, devices in AUXILIARY.items():
        figures[name] = sum(abs(value) for value in echoed(log, "auxiliary", name, len(devices))) * 1e6

    found = margins(log)
    worst = min(found, key=found.get)
    for label, margin in sorted(found.items()):
        print(f"saturation margin {label} {margin:.1f} mV")
    print(f"worst saturation margin at {worst}")
    figures["saturation_margin_mv"] = found[worst]
    return figures


DEVICES = []

if __name__ == "__main__":
    whole.main(measure)
