# ============================================================================
# whole.py  static whole-circuit decks for loop, noise and bias benches
# ============================================================================

import dataclasses
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import netlist  # noqa: E402

# ----------------------------------------------------------------------------
# Static switch states
# ----------------------------------------------------------------------------
# A1 online with A2 auto-zeroing is the measured state. Its mirror (A1
# auto-zeroing) is solved first, so that A1's hold nodes carry the levels
# its own auto-zero leaves instead of whatever leakage makes of them.
#
# The clamps are 1 Gohm. At 1 Tohm they were no stiffer than ngspice's gmin
# (1e-12 S) across each junction on a hold node, which lifted A1's held
# nodes by 0.2 V to 0.35 V in the static solution, against about 1 uV of
# droop over a real half-period. 1 Gohm leaves a few mV of common mode, and
# its pole on 10 pF (16 Hz) stays far above the sweep's start.

ONLINE_A1  = {"on1": 1, "sh1": 0, "az1": 0, "on2": 0, "sh2": 1, "az2": 1}
ONLINE_A2  = {"on1": 0, "sh1": 1, "az1": 1, "on2": 1, "sh2": 0, "az2": 0}
HOLD_NODES = ["hp1", "hn1", "hp2", "hn2"]
CLAMP_OHM  = 1e9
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
    return {name: os.environ[name] for name in needed} | {name: os.environ.get(name, "") for name in ("SIGNOFF_CORNER", "SIGNOFF_TEMP")}


# ----------------------------------------------------------------------------
# Netlist surgery
# ----------------------------------------------------------------------------

def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return match[0]


# The core is copied flat from whatever $SIGNOFF_NETLIST holds, schematic or
# extraction, and each loop inside it is cut at the gates of the devices
# that close it, found by model and nets. Counts are held against the
# schematic, whose flat copy the extraction must match in gate width.
SCHEMATIC = ROOT / "ip/core.spice"

# auto-zero loop of A2, at its auxiliary pair, one unit a side
AUTOZERO = [("hp2", "pfet_01v8_lvt", 1), ("hn2", "pfet_01v8_lvt", 1)]

# CM loop of each transconductor, at its steering sinks, two units a side
STEERING = 4


@dataclasses.dataclass
class Probed:
    text: str
    flat: netlist.Flat
    reference: netlist.Flat
    found: dict


def probed_core(cells, readings=None):
    """A flat copy of core with series probes in the auto-zero and CM loops.

    readings maps a figure to the devices that it reads, each given as
    (what, model, gate nets, channel nets, count), as netlist.Flat.find
    takes them. They are found before the cuts move any gate.
    """
    reference = netlist.flatten(netlist.read_file(SCHEMATIC), "core")
    core = netlist.flatten(cells, "core")
    found = {figure: [device for what, model, gate, channel, count in devices
                      for device in core.find(what, model, gate, channel, count, reference)]
             for figure, devices in (readings or {}).items()}
    probes = ["* loop probes, series sources and current injections on the gate side"]
    for node, model, count in AUTOZERO:
        pair = core.find(f"auxiliary devices on {node}", model, {node}, (), count, reference)
        core.move_gates(pair, f"{node}_gate")
        probes += [f"vaz_{node} {node}_gate {node} dc 0", f"iinj_{node} 0 {node}_gate dc 0 ac 0"]
    for half in (1, 2):
        control, fold = f"xa{half}_xcm_control", f"xa{half}_fold"
        sinks = core.find(f"steering sinks of A{half}", "nfet_01v8", {control}, [{f"{fold}_p", f"{fold}_n"}], STEERING, reference)
        core.move_gates(sinks, f"{control}_gate")
        probes += [f"vcm_gm{half} {control}_gate {control} dc 0", f"iinj_gm{half} 0 {control}_gate dc 0 ac 0"]
    return Probed(core.text("core_probed", probes), core, reference, found)


def device(path, part):
    """ngspice's name of the MOSFET inside a kit device instance."""
    return f"m.{path}.{part.name}.m{part.model}"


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


def deck(env, analyses, core, vcm=0.5, state=ONLINE_A1, extra=""):
    """The whole static bench: sources, probed circuit, loads and clamps,
    and any extra element lines of the caller after them."""
    header = Path(env["SIGNOFF_HEADER"]).read_text()
    vdd = float(env["SIGNOFF_VDD"])
    phases = "\n".join(f"v{name:4s} {name:4s} vss {vdd * level:g}" for name, level in state.items())
    clamps = "\n".join(f"rclamp_{node} xdut.xcore.{node} clamp_{node} {CLAMP_OHM:g}\nvclamp_{node} clamp_{node} vss {{vcm}}"
                       for node in HOLD_NODES)
    # The header's own .param vcm, from a row's 'at', comes later and wins.
    return f"""static whole-circuit bench
.param vcm = {vcm}
{header}
.include {env['SIGNOFF_NETLIST']}
{core.text}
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
* Hold nodes are pulled through 1 Gohm to the level that auto-zero leaves.
{clamps}
{extra}

.control
set num_threads=1
{analyses}
.endc
.end
"""


def settle_holds(vdd, online=1):
    """Control lines: solve the mirror state, and hold the online half's nodes where its auto-zero left them."""
    other = 3 - online
    states = {1: ONLINE_A1, 2: ONLINE_A2}
    swap = "\n".join(f"alter v{name} dc = {vdd * level:g}" for name, level in states[other].items())
    back = "\n".join(f"alter v{name} dc = {vdd * level:g}" for name, level in states[online].items())
    hold = "\n".join(f"let level_{node} = v(xdut.xcore.{node})\nalter vclamp_{node} dc = $&level_{node}"
                     for node in (f"hp{online}", f"hn{online}"))
    first = "\n".join(f"let level_{node} = v(xdut.xcore.{node})\nalter vclamp_{node} dc = $&level_{node}"
                      for node in (f"hp{other}", f"hn{other}"))
    return f"""* A{other}'s clamps from the measured state, then A{online} auto-zeroed, then back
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


def time_average(time, values, start, stop):
    """Time average over start to stop, trapezoidal, for uneven steps."""
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 3:
        raise BenchError(f"{keep.sum()} samples from {start * 1e6:.3f} us to {stop * 1e6:.3f} us")
    return float(np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def main(measure):
    try:
        report(measure(environment()))
    except (BenchError, netlist.NetlistError) as error:
        print(f"Error: {error}")
        sys.exit(1)
