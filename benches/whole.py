# ============================================================================
# whole.py  static whole-circuit decks for loop, noise and bias benches
# ============================================================================

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ----------------------------------------------------------------------------
# Static switch states
# ----------------------------------------------------------------------------
# A1 online with A2 auto-zeroing is the measured state. Its mirror (A1
# auto-zeroing) is solved first, so that A1's hold nodes carry the levels
# its own auto-zero leaves instead of whatever leakage makes of them.

ONLINE_A1  = {"on1": 1, "sh1": 0, "az1": 0, "on2": 0, "sh2": 1, "az2": 1}
ONLINE_A2  = {"on1": 0, "sh1": 1, "az1": 1, "on2": 1, "sh2": 0, "az2": 0}
HOLD_NODES = ["hp1", "hn1", "hp2", "hn2"]
CLAMP_OHM  = 1e12
LOAD_F     = 5e-12
SOURCE_OHM = 1e3


class BenchError(RuntimeError):
    pass


def environment():
    """The sign-off run's header, netlist, folder and corner."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not run by the sign-off command: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in needed} | {"SIGNOFF_CORNER": os.environ.get("SIGNOFF_CORNER", "")}


# ----------------------------------------------------------------------------
# Netlist surgery
# ----------------------------------------------------------------------------

def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return match[0]


def probed_cm_folded(cells):
    """A copy of cm_folded whose steering gates are fed through a series probe."""
    block = subcircuit(cells, "cm_folded")
    block = block.replace(".subckt cm_folded", ".subckt cm_folded_probed", 1).replace(".ends cm_folded", ".ends cm_folded_probed")
    block, count = re.subn(r"(?im)^(xsteer_\S+\s+\S+\s+)control\b", r"\1control_gate", block)
    if count == 0:
        raise BenchError("cm_folded: no steering device with its gate on control")
    probe = "vcm_gm control_gate control dc 0\niinj_gm 0 control_gate dc 0 ac 0\n"
    return block.replace(".ends cm_folded_probed", probe + ".ends cm_folded_probed")


def probed_transconductor(cells):
    """A copy of transconductor that uses the probed CM loop."""
    block = subcircuit(cells, "transconductor")
    block = block.replace(".subckt transconductor", ".subckt transconductor_probed", 1)
    block = block.replace(".ends transconductor", ".ends transconductor_probed")
    block, count = re.subn(r"(?im)^(xcm\s.*\s)cm_folded\s*$", r"\1cm_folded_probed", block)
    if count != 1:
        raise BenchError("transconductor: the cm_folded instance xcm not found once")
    return probed_cm_folded(cells) + "\n" + block


def probed_core(cells):
    """A copy of core whose auxiliary gates are fed through series probes."""
    core = subcircuit(cells, "core")
    head, *body = core.split("\n")
    if not re.match(r"(?i)\.subckt core ", head):
        raise BenchError("core header not understood")
    lines = [head.replace("core", "core_probed", 1)]
    found = 0
    for line in body:
        match = re.match(r"(?i)^(xa([12]))\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(hp\d)\s+(hn\d)\s+(.*)$", line)
        if match:
            half = match[2]
            rest = re.sub(r"(?i)\btransconductor\s*$", "transconductor_probed", match[9])
            lines.append(f"{match[1]} {match[3]} {match[4]} {match[5]} {match[6]} hp{half}_gate hn{half}_gate {rest}")
            lines.append(f"vaz_hp{half} hp{half}_gate hp{half} dc 0")
            lines.append(f"vaz_hn{half} hn{half}_gate hn{half} dc 0")
            lines.append(f"iinj_hp{half} 0 hp{half}_gate dc 0 ac 0")
            lines.append(f"iinj_hn{half} 0 hn{half}_gate dc 0 ac 0")
            found += 1
        else:
            lines.append(line)
    if found != 2:
        raise BenchError(f"found {found} of the two transconductor instances in core")
    return probed_transconductor(cells) + "\n" + "\n".join(lines).replace(".ends core", ".ends core_probed")


def probed_top():
    """A copy of the top with probes in the differential and output CM loops."""
    text = (ROOT / "ip/moipong.spice").read_text()
    top = subcircuit(text, "moipong").replace(".subckt moipong", ".subckt moipong_probed", 1)
    top = top.replace(".ends moipong", ".ends moipong_probed")
    rules = [
        (r"(?m)^(xcore\s.*)\bcore$", r"\1core_probed"),
        (r"(?m)^(xout\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+)vcmfb\b", r"\1vcmfb_gate"),
        (r"(?m)^(xfb\s+\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+)outp\s+outn\b", r"\1outp_fb outn_fb"),
    ]
    for pattern, replacement in rules:
        top, count = re.subn(pattern, replacement, top)
        if count != 1:
            raise BenchError(f"moipong.spice: the line for {pattern!r} not found once")
    probes = ["* loop probes, series sources and current injections on the load side",
              "vdm_p outp_fb outp dc 0", "vdm_n outn_fb outn dc 0", "vcm_out vcmfb_gate vcmfb dc 0",
              "iinj_dm_p 0 outp_fb dc 0 ac 0", "iinj_dm_n 0 outn_fb dc 0 ac 0", "iinj_cm_out 0 vcmfb_gate dc 0 ac 0"]
    return top.replace(".ends moipong_probed", "\n".join(probes) + "\n.ends moipong_probed")


def deck(env, analyses, vcm=0.5, state=ONLINE_A1):
    """The whole static bench: sources, probed circuit, loads and clamps."""
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    cells = Path(env["SIGNOFF_NETLIST"]).read_text()
    vdd = float(env["SIGNOFF_VDD"])
    phases = "\n".join(f"v{name:4s} {name:4s} vss {vdd * level:g}" for name, level in state.items())
    clamps = "\n".join(f"rclamp_{node} xdut.xcore.{node} clamp_{node} {CLAMP_OHM:g}\nvclamp_{node} clamp_{node} vss {{vcm}}"
                       for node in HOLD_NODES)
    # The header's own .param vcm, from a row's 'at', comes later and wins.
    return f"""static whole-circuit bench
.param vcm = {vcm}
{header}
.include {env['SIGNOFF_NETLIST']}
{probed_core(cells)}
{probed_top()}

vss    vss   0    0
vdd    vdd   vss  {vdd}
vrefs  refs  vss  {vdd}
iref   refs  iref 10u
vcm    cm    vss  {{vcm}}
vdiff  srcp  cm   dc 0 ac 0
rsp    srcp  inp  {SOURCE_OHM:g}
rsn    cm    inn  {SOURCE_OHM:g}
{phases}
xdut   vdd vss inp inn outp outn iref on1 sh1 az1 on2 sh2 az2 moipong_probed
clp    outp  vss  {LOAD_F:g}
cln    outn  vss  {LOAD_F:g}
* Hold nodes are pulled through 1 Tohm to the level that auto-zero leaves.
{clamps}

.control
set num_threads=1
{analyses}
.endc
.end
"""


def settle_holds(vdd):
    """Control lines: solve the mirror state, and hold A1's nodes where its auto-zero left them."""
    swap = "\n".join(f"alter v{name} dc = {vdd * level:g}" for name, level in ONLINE_A2.items())
    back = "\n".join(f"alter v{name} dc = {vdd * level:g}" for name, level in ONLINE_A1.items())
    hold = "\n".join(f"let level_{node} = v(xdut.xcore.{node})\nalter vclamp_{node} dc = $&level_{node}" for node in ("hp1", "hn1"))
    first = "\n".join(f"let level_{node} = v(xdut.xcore.{node})\nalter vclamp_{node} dc = $&level_{node}" for node in ("hp2", "hn2"))
    return f"""* A2's clamps from the measured state, then A1 auto-zeroed, then back
op
{first}
{swap}
op
{hold}
{back}
op"""


def run(env, text, name):
    folder = Path(env["SIGNOFF_DIR"])
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [line for line in log.split("\n") if re.search(r"(?i)^\s*error|simulation\(s\) aborted|timestep too small|singular matrix", line)]
    if done.returncode != 0 or bad:
        raise BenchError(f"ngspice failed in {name}: {(bad or [f'exit {done.returncode}'])[0]}")
    return log


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

def read_complex(path):
    """wrdata of complex vectors: frequency, then real and imaginary of each."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 3:
        raise BenchError(f"{path}: no AC data")
    frequency = data[:, 0]
    columns = data.shape[1] // 3
    values = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(columns)]
    return frequency, values


def middlebrook(voltage_ratio, current_ratio):
    """Loop gain from a voltage and a current injection at the same break.

    Each ratio alone is the loop gain only where the driver's impedance is
    far below the load's; the combination holds at any impedance.
    """
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def crossover(frequency, gain):
    """Frequency and phase margin where |T| falls through 1.

    T is positive at DC for negative feedback, or at -180 deg where the
    opened circuit has one right-half-plane pole.
    """
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise BenchError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is under 1, so there is no crossover")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise BenchError("loop gain stays above 1 over the whole sweep")
    k = below[0]
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    share = y0 / (y0 - y1)
    phase = np.unwrap(np.angle(gain))
    phase -= 2 * math.pi * round(phase[0] / (2 * math.pi))
    angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
    if abs(phase[0]) > math.pi / 2:
        # Opening one common-mode loop can leave the others with a
        # right-half-plane pole. T then starts at -180 deg and rises towards
        # -90 deg, and the closed loop is stable by Nyquist when T reaches
        # unity without falling back through -180 deg.
        if abs(abs(phase[0]) - math.pi) > math.radians(20):
            raise BenchError(f"loop gain at DC has phase {math.degrees(phase[0]):.0f} deg")
        phase = phase if phase[0] < 0 else phase - 2 * math.pi
        angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
        if np.any(phase[:k] < -math.pi - math.radians(1)) or angle <= -math.pi:
            raise BenchError("loop gain starts at -180 deg and falls through it before crossover, so the loop is unstable")
        print(f"note: loop gain at DC is {abs(gain[0]):.3g} at -180 deg, an open-loop pole in the right half plane")
    return math.exp(x0 + share * (x1 - x0)), 180.0 + math.degrees(angle)


def unity(frequency, gain):
    """Frequency where |gain| falls through 1."""
    magnitude = np.abs(gain)
    below = np.nonzero(magnitude < 1)[0]
    if not len(below) or below[0] == 0:
        raise BenchError("gain does not fall through 1 inside the sweep")
    k = below[0]
    x0, x1 = math.log(frequency[k - 1]), math.log(frequency[k])
    y0, y1 = math.log(magnitude[k - 1]), math.log(magnitude[k])
    return math.exp(x0 + y0 / (y0 - y1) * (x1 - x0))


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def main(measure):
    try:
        report(measure(environment()))
    except BenchError as error:
        print(f"Error: {error}")
        sys.exit(1)
