# ============================================================================
# loops.py  loop gains, open-loop gain and operating point margins
# ============================================================================

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import whole  # noqa: E402

SWEEP = "ac dec 40 1 1g"

# ----------------------------------------------------------------------------
# Probes
# ----------------------------------------------------------------------------
# Each loop is broken by a series source at a gate, where the forward side
# draws no current, so one injection gives the loop gain. ac = 1 is split
# as +0.5 and -0.5 on differential pairs of probes.

LOOPS = {
    "diff":  {"sources": {"xdut.vdm_p": 0.5, "xdut.vdm_n": -0.5},
              "forward": "v(xdut.outp_fb)-v(xdut.outn_fb)", "back": "v(outp)-v(outn)"},
    "cmout": {"sources": {"xdut.vcm_out": 1.0},
              "forward": "v(xdut.vcmfb_gate)", "back": "v(xdut.vcmfb)"},
    "az":    {"sources": {"xdut.xcore.vaz_hp2": 0.5, "xdut.xcore.vaz_hn2": -0.5},
              "forward": "v(xdut.xcore.hp2_gate)-v(xdut.xcore.hn2_gate)",
              "back": "v(xdut.xcore.hp2)-v(xdut.xcore.hn2)"},
}


def all_sources():
    return sorted({name for loop in LOOPS.values() for name in loop["sources"]})


def analyses(vdd):
    lines = [whole.settle_holds(vdd)]
    lines.append("wrdata op_levels.txt v(xdut.sum_p) v(xdut.sum_n) v(xdut.cp) v(xdut.cn) v(outp) v(outn)")
    lines.append(saturation_lines())
    for name, loop in LOOPS.items():
        for source in all_sources():
            lines.append(f"alter @v.{source}[acmag] = {loop['sources'].get(source, 0)}")
        lines.append(SWEEP)
        extra = ""
        if name == "diff":
            extra = " v(outp)-v(outn) v(xdut.sum_p)-v(xdut.sum_n) v(xdut.cp)-v(xdut.cn)"
        lines.append(f"wrdata loop_{name}.txt {loop['back']} {loop['forward']}{extra}")
    return "\n".join(lines)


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

    frequency, (back, forward, out, summing, first) = whole.read_complex(folder / "loop_diff.txt")
    crossing, figures["pm_diff_deg"] = whole.crossover(frequency, -back / forward)
    figures["loop_diff_khz"] = crossing / 1e3
    figures["ugf_mhz"] = whole.unity(frequency, out / summing) / 1e6
    figures["av1_db"] = 20 * np.log10(abs(first[0] / summing[0]))
    figures["a_open_db"] = 20 * np.log10(abs(out[0] / summing[0]))

    frequency, (back, forward) = whole.read_complex(folder / "loop_cmout.txt")
    crossing, figures["pm_cmout_deg"] = whole.crossover(frequency, -back / forward)
    figures["loop_cmout_mhz"] = crossing / 1e6

    frequency, (back, forward) = whole.read_complex(folder / "loop_az.txt")
    crossing, figures["pm_az_deg"] = whole.crossover(frequency, -back / forward)
    figures["loop_az_mhz"] = crossing / 1e6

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
