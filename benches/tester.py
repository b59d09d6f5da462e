# ============================================================================
# tester.py  tester read-back of injected offset and droop
# ============================================================================
# The injection sits in series with one half's online input only, between
# sum_n and that half's n-side S_in, so the other half never sees it and
# the half's own auto-zero (both gates to sum_cm through S_sh) cannot null
# it. The core is copied flat from $SIGNOFF_NETLIST, schematic or
# extraction, and the S_in devices are found by model and channel nets.

import math
import re
import resource
import shutil
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tester"))
import netlist  # noqa: E402
import procedure  # noqa: E402
import whole  # noqa: E402

SCHEMATIC = ROOT / "ip/core.spice"
COSIM     = ROOT / "benches/sequencer_cosim.spice"
IMAGE     = ROOT / "build/cosim/sequencer_cosim.vvp"

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
# The clock runs at 30 kHz. Reset and the change from mode 01 to mode 10 are
# clocked by bursts of edges 0.25 us apart, as a tester may do, because the
# two synchroniser stages and the boundary would otherwise take up to three
# half-periods each.

THALF    = 0.5 / 30e3
BURST    = 0.25e-6
RELEASE  = 0.2e-6
FIRST    = 0.5e-6
EDGE     = 5e-9
LATENCY  = 0.1e-6          # tap line settled after a boundary
RAMP     = 0.1e-6          # injection step
INTERVAL = 50e-9           # tester digitiser, 20 MS/s
CAPTURE  = procedure.SETTLE + procedure.AVERAGE
STEP     = 1e-3

# Each capture with the levels of the two injections, in the offset bench's
# sign, so +1 mV reads as +1 mV. While one half is read, the other's source
# first steps alone (the cross-read, which must leave the read at its
# baseline) and then stays at +1 mV through the signed reads, so a leak
# into the read half shows in its error. A2 takes its signs in the other
# order, and the procedure reads the k-th capture of each window together,
# so a procedure that swaps the halves reads each sign as the other.
CAPTURES = [
    ("a1_baseline", "01", 0.0,   0.0),
    ("a1_cross",    "01", 0.0,   STEP),
    ("a1_plus",     "01", STEP,  STEP),
    ("a1_minus",    "01", -STEP, STEP),
    ("a2_baseline", "10", 0.0,   0.0),
    ("a2_cross",    "10", STEP,  0.0),
    ("a2_minus",    "10", STEP,  -STEP),
    ("a2_plus",     "10", STEP,  STEP),
]
STEPS = ["baseline", "cross", "plus", "minus"]
BACK_TO_BACK = [k * CAPTURE for k in range(4)]

# ----------------------------------------------------------------------------
# Droop captures
# ----------------------------------------------------------------------------
# A known current into hp1 makes A1's held correction droop at I / C_H on
# its hold pair. 2 nA for the 100 us between the two captures moves the
# pair by about 10 mV on its 19.5 pF, some 0.5 mV at the input and 11 mV
# at the output. That is small enough for the auxiliary pair to stay
# linear and stands far above the run's floor, since A2, which carries no
# injection, reads under 0.1 uV/ms in the same run at tt. The interval is a
# tenth of the droop row's 1 ms to keep the run short, and the procedure
# takes any interval from the captures' start times.
#
# The read-back is judged against the same run's waveform. A 1 mV step of
# A1's series source, taken before the current starts, gives the output per
# input volt, and the straight-line slope of the output between the two
# captures, in the simulator's own time, divided by it is the input-referred
# droop. No constant of the procedure (noise gain, start times, mode to
# half) enters that reference.

DROOP_NODE     = "hp1"
DROOP_CURRENT  = 2e-9
DROOP_INTERVAL = 100e-6
CALIBRATION    = 1e-3
STRAIGHT       = 0.02          # largest residual of the ramp's line fit, of its span

# name, mode, A1's series source, current into the hold node
DROOP_CAPTURES = [
    ("a1_level",       "01", 0.0,         0.0),
    ("a1_calibration", "01", CALIBRATION, 0.0),
    ("a1_first",       "01", CALIBRATION, DROOP_CURRENT),
    ("a1_second",      "01", CALIBRATION, DROOP_CURRENT),
    ("a2_first",       "10", CALIBRATION, DROOP_CURRENT),
    ("a2_second",      "10", CALIBRATION, DROOP_CURRENT),
]
DROOP_A1 = [0.0, CAPTURE, 2 * CAPTURE, 2 * CAPTURE + DROOP_INTERVAL]
DROOP_A2 = [0.0, DROOP_INTERVAL]


class Schedule:
    """Clock edges, mode change and the start of every capture, the
    captures of each held window given from its first settled instant."""

    def __init__(self, a1_starts=BACK_TO_BACK, a2_starts=BACK_TO_BACK):
        # reset burst, first boundary (A2 online), then A1 online after its
        # own auto-zero over a whole clock period, which mode 01 holds
        edges = [FIRST + k * BURST for k in range(4)]
        self.held_a1 = edges[-1] + 2 * THALF
        edges += [edges[-1] + THALF, self.held_a1]
        a1_start = self.held_a1 + LATENCY
        self.mode_change = a1_start + a1_starts[-1] + CAPTURE
        edges += self.running(self.held_a1, self.mode_change - BURST)

        # Two rising edges carry mode 10 through the synchroniser, and the
        # next edge of either sense is the boundary that puts A2 online.
        level, rising = len(edges) % 2, 0
        time = self.mode_change
        while True:
            time += BURST
            edges.append(time)
            level ^= 1
            if rising == 2:
                break
            rising += level
        self.held_a2 = time
        a2_start = self.held_a2 + LATENCY
        self.stop = a2_start + a2_starts[-1] + CAPTURE
        edges += self.running(self.held_a2, self.stop)
        self.edges = edges
        self.starts = [a1_start + start for start in a1_starts] + [a2_start + start for start in a2_starts]

    @staticmethod
    def running(start, end):
        count = int((end - start) / THALF)
        return [start + k * THALF for k in range(1, count + 1) if start + k * THALF < end]

    def clock(self, vdd):
        knots, level = [(0.0, 0.0)], 0.0
        for time in self.edges:
            knots += [(time, level), (time + EDGE, vdd - level)]
            level = vdd - level
        return pwl(knots)

    def injection(self, entries, column):
        """pwl of one column of the captures, stepped at each capture's start."""
        knots, level = [(0.0, 0.0)], 0.0
        for start, entry in zip(self.starts, entries, strict=True):
            if entry[column] != level:
                knots += [(start, level), (start + RAMP, entry[column])]
                level = entry[column]
        return pwl(knots)


def pwl(knots):
    pairs = [f"{time:.9g} {value:.9g}" for time, value in knots]
    lines = [" ".join(pairs[k:k + 4]) for k in range(0, len(pairs), 4)]
    return "pwl(" + "\n+ ".join(lines) + ")"


# ----------------------------------------------------------------------------
# Netlist edit
# ----------------------------------------------------------------------------

def input_switches(flat, reference, half):
    """S_in of one half: the NMOS and PMOS whose channel runs from gnK to sum_n."""
    found = []
    for model in ("nfet_01v8", "pfet_01v8"):
        found += flat.find(f"S_in{half} {model} devices", model, None, [{f"gn{half}"}, {"sum_n"}], 1, reference)
    return found


def move_inputs(flat, reference, half):
    """Put the sum_n ends of one half's S_in devices on sum_n_injK."""
    net = f"sum_n_inj{half}"
    if any(net in part.nodes for part in flat.elements):
        raise netlist.NetlistError(f"{flat.name} already has a net {net}")
    for device in input_switches(flat, reference, half):
        ends = [index for index in (0, 2) if device.nodes[index] == "sum_n"]
        if len(ends) != 1:
            raise netlist.NetlistError(f"{device.name} has {len(ends)} channel ends on sum_n")
        device.nodes[ends[0]] = net
    return net


def hold_node(flat, node):
    """A hold node of the flat core: a net that carries MIM capacitors."""
    if not any(node in part.nodes and "cap_mim" in part.model for part in flat.elements):
        raise netlist.NetlistError(f"{flat.name} has no hold node {node} with MIM capacitors on it")
    return node


def injected_core(cells, sources, currents=None):
    """A flat copy of core with a source from sum_n to each half's S_in.

    sources maps each half to the source's value text. The source's value
    is V(sum_n) - V(sum_n_injK), which reads back with the same sign.
    currents maps a hold node to the value text of a current into it.
    """
    reference = netlist.flatten(netlist.read_file(SCHEMATIC), "core")
    core = netlist.flatten(cells, "core")
    lines = ["* injection in series with each half's online input"]
    for half, value in sorted(sources.items()):
        net = move_inputs(core, reference, half)
        lines.append(f"vinj{half} sum_n {net} {value}")
    for node, value in sorted((currents or {}).items()):
        lines.append(f"ileak_{node} vss {hold_node(core, node)} {value}")
    return core.text("core_tester", lines)


def tester_top():
    top = whole.subcircuit((ROOT / "ip/moipong.spice").read_text(), "moipong")
    rules = [(r"(?im)^\.subckt\s+moipong\b", ".subckt moipong_tester"),
             (r"(?im)^\.ends\s+moipong\b", ".ends moipong_tester"),
             (r"(?im)^(xcore\s.*\s)core\s*$", r"\1core_tester")]
    for pattern, replacement in rules:
        top, count = re.subn(pattern, replacement, top)
        if count != 1:
            raise whole.BenchError(f"moipong.spice: the line for {pattern!r} not found once")
    return top


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def sequencer(folder):
    """The co-simulation subcircuit, its image copied into the run folder.

    ngspice lowers the case of the image's path, so the image is named
    relative to the run folder rather than by the project's root.
    """
    if not IMAGE.is_file():
        raise whole.BenchError(f"{IMAGE.relative_to(ROOT)} missing, made by make cosim")
    shutil.copyfile(IMAGE, Path(folder) / "sequencer_cosim.vvp")
    text, count = re.subn(r"\$ROOT/build/cosim/sequencer_cosim\.vvp", "./sequencer_cosim.vvp", COSIM.read_text())
    if count != 1:
        raise whole.BenchError("sequencer_cosim.spice: the image path not found once")
    return text


def offset_core(env, schedule):
    cells = netlist.read_file(env["SIGNOFF_NETLIST"])
    return injected_core(cells, {1: schedule.injection(CAPTURES, 2), 2: schedule.injection(CAPTURES, 3)})


def droop_core(env, schedule):
    cells = netlist.read_file(env["SIGNOFF_NETLIST"])
    return injected_core(cells, {1: schedule.injection(DROOP_CAPTURES, 2)},
                         {DROOP_NODE: schedule.injection(DROOP_CAPTURES, 3)})


# The offset run keeps the 10 ns step of its first version. The droop run
# holds still between its captures, so its step may grow to 100 ns.
RUNS = {
    "offset": {"core": offset_core, "wave": "tester_wave.txt", "tran": "10n {stop}",
               "save": "", "columns": ""},
    "droop":  {"core": droop_core, "wave": "droop_wave.txt", "tran": "50n {stop} 0 100n",
               "save": f"v(xdut.xcore.{DROOP_NODE}) v(xdut.xcore.hn1)",
               "columns": f"v(xdut.xcore.{DROOP_NODE})-v(xdut.xcore.hn1)"},
}


def deck(env, schedule, run="offset"):
    vdd = float(env["SIGNOFF_VDD"])
    kind = RUNS[run]
    core = kind["core"](env, schedule)
    step = kind["tran"].format(stop=f"{schedule.stop:.9g}")
    mode0 = pwl([(0, vdd), (schedule.mode_change, vdd), (schedule.mode_change + EDGE, 0)])
    mode1 = pwl([(0, 0), (schedule.mode_change, 0), (schedule.mode_change + EDGE, vdd)])
    # d_cosim runs through one analysis only, so the tran is the only one.
    return f"""moipong tester read-back in the held modes, {run} run
.param vcm = 0.5
{Path(env['SIGNOFF_HEADER']).read_text()}
.include {env['SIGNOFF_NETLIST']}
{core}
{tester_top()}
{sequencer(env['SIGNOFF_DIR'])}

* supplies, reference and inputs at the common mode
vss    vss   0      0
vdd    vdd   vss    {vdd}
vrefs  refs  vss    {vdd}
iref   refs  iref   10u
vsrc   src   vss    {{vcm}}
rsp    src   inp    1k
rsn    src   inn    1k

* clock, reset and mode, mode 01 from the start and 10 later
vclk   clks  vss    {schedule.clock(vdd)}
rclk   clks  clk    50
vrst   rsts  vss    pwl(0 0 {RELEASE:.9g} 0 {RELEASE + EDGE:.9g} {vdd})
rrst   rsts  rst_n  50
vmode0 modes0 vss   {mode0}
rmode0 modes0 mode0 50
vmode1 modes1 vss   {mode1}
rmode1 modes1 mode1 50

xseq   vdd vss clk rst_n mode0 mode1 on1 sh1 az1 on2 sh2 az2 online  sequencer_cosim vhigh={vdd}

* amplifier and loads
xdut   vdd vss inp inn outp outn iref on1 sh1 az1 on2 sh2 az2  moipong_tester
clp    outp  vss    5p
cln    outn  vss    5p

.control
set num_threads=1
save v(outp) v(outn) v(online) {kind['save']}
tran {step}
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata {kind['wave']} vod v(online) {kind['columns']}
.endc
.end
"""


# ----------------------------------------------------------------------------
# Captures and figures
# ----------------------------------------------------------------------------

def read_wave(path, columns=3):
    """time, vod, online and any further columns of a wrdata file."""
    if not path.is_file():
        raise whole.BenchError(f"{path.name}: no waveform written")
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != columns or data.shape[0] < 100:
        raise whole.BenchError(f"{path.name}: expected {columns} columns from time, vod and online on")
    return tuple(data[:, k] for k in range(columns))


def cut(time, vod, start, mode):
    """One capture as the tester's digitiser takes it, stamped with its start."""
    count = int(round(CAPTURE / INTERVAL))
    grid = start + INTERVAL * np.arange(count)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise whole.BenchError(f"capture at {start * 1e6:.2f} us lies outside the transient")
    return procedure.Capture(mode, INTERVAL, tuple(float(value) for value in np.interp(grid, time, vod)), start)


def figures(reads):
    """Reads, read-back errors and cross-reads, in uV and percent."""
    found = {}
    for half in ("a1", "a2"):
        for step in STEPS:
            found[f"{half}_{step}_uv"] = reads[f"{half}_{step}"] * 1e6
    errors = []
    for half, other in (("a1", "a2"), ("a2", "a1")):
        baseline = reads[f"{half}_baseline"]
        for step, injected in (("plus", STEP), ("minus", -STEP)):
            error = ((reads[f"{half}_{step}"] - baseline) - injected) / abs(injected) * 100
            found[f"error_{half}_{step}_pct"] = error
            errors.append(abs(error))
        found[f"leak_{other}_into_{half}_pct"] = (reads[f"{half}_cross"] - baseline) / STEP * 100
    found["error_pct"] = max(errors)
    return found


def held(online, mode, vdd, name):
    """The sequencer's online output must stay at the held half's level over a capture.

    The read-back error alone cannot tell a capture that slipped out of its
    held window, since both halves then read the same injection-free level.
    """
    wanted = {"01": 0.0, "10": vdd}[mode]
    if not len(online) or np.max(np.abs(online - wanted)) > 0.1 * vdd:
        raise whole.BenchError(f"capture {name} does not lie inside the held window of mode {mode}")


def captures_of(folder, time, vod, online, vdd, entries, starts):
    """Each capture cut from the wave, written, read back from its file, and
    checked to lie inside its held window."""
    captures = {}
    for (name, mode, *_), start in zip(entries, starts, strict=True):
        capture = cut(time, vod, start, mode)
        procedure.write_capture(folder / f"capture_{name}.txt", capture)
        captures[name] = procedure.read_capture(folder / f"capture_{name}.txt")
        window = (time >= start) & (time <= start + CAPTURE)
        print(f"online_{name} = {float(np.mean(online[window])):.4g}")
        held(online[window], mode, vdd, name)
    return captures


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# ----------------------------------------------------------------------------
# Droop reference
# ----------------------------------------------------------------------------

def settled_mean(time, values, start):
    """Mean over the stretch that the procedure averages, in simulator time."""
    keep = (time >= start + procedure.SETTLE) & (time <= start + procedure.SETTLE + procedure.AVERAGE)
    if keep.sum() < 3:
        raise whole.BenchError(f"{keep.sum()} wave points in the stretch from {start * 1e6:.2f} us")
    return float(np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0]))


def line_slope(time, values, start, stop):
    """Least-squares slope over start to stop on a uniform grid, and the
    largest residual as a fraction of the line's span."""
    grid = np.arange(start, stop, INTERVAL)
    if len(grid) < 100 or grid[0] < time[0] or grid[-1] > time[-1]:
        raise whole.BenchError(f"no wave to fit from {start * 1e6:.2f} us to {stop * 1e6:.2f} us")
    sampled = np.interp(grid, time, values)
    slope, offset = np.polyfit(grid - start, sampled, 1)
    span = abs(slope) * (grid[-1] - grid[0])
    residual = float(np.max(np.abs(sampled - (offset + slope * (grid - start)))))
    return float(slope), residual / span if span > 0 else math.inf


def droop_reference(time, vod, hold, starts):
    """Input-referred droop rate of each half from the wave, the output per
    input volt, and the hold pair's own slope, all in simulator time."""
    level, calibration, a1_first, a1_second, a2_first, a2_second = starts
    gain = (settled_mean(time, vod, calibration) - settled_mean(time, vod, level)) / CALIBRATION
    if not 10 < gain < 40:
        raise whole.BenchError(f"output per input volt of {gain:.4g} from the calibration step, not near 21")
    found = {"droop_gain_vv": gain}
    # A2 holds no injection, so its line is flat and only A1's is judged straight.
    for half, first, second in (("a1", a1_first, a1_second), ("a2", a2_first, a2_second)):
        slope, crooked = line_slope(time, vod, first + procedure.SETTLE, second + procedure.SETTLE + procedure.AVERAGE)
        found[f"droop_reference_{half}_uv_per_ms"] = slope / gain * 1e3
        if half == "a1":
            found["droop_crooked_a1_pct"] = crooked * 100
    hold_slope, crooked = line_slope(time, hold, a1_first + procedure.SETTLE, a1_second + procedure.SETTLE + procedure.AVERAGE)
    for what, value in (("hold pair", crooked), ("output of A1", found["droop_crooked_a1_pct"] / 100)):
        if value > STRAIGHT:
            raise whole.BenchError(f"the {what} ramps {value * 100:.3g} % of its span off a straight line")
    found["droop_hold_mv_per_ms"] = hold_slope
    found["droop_hold_capacitance_pf"] = DROOP_CURRENT / hold_slope * 1e12
    found["droop_referral_vv"] = found["droop_reference_a1_uv_per_ms"] * 1e-3 / hold_slope
    return found


def droop_figures(rates, reference):
    """Read-back error of the injected half against the reference, and the
    other half's read against its own, both per the injected droop."""
    injected = reference["droop_reference_a1_uv_per_ms"]
    found = {f"droop_{half}_uv_per_ms": rates[half.upper()] * 1e3 for half in ("a1", "a2")}
    found["droop_error_a1_pct"] = (found["droop_a1_uv_per_ms"] - injected) / abs(injected) * 100
    found["droop_error_a2_pct"] = (found["droop_a2_uv_per_ms"] - reference["droop_reference_a2_uv_per_ms"]) / abs(injected) * 100
    found["droop_error_pct"] = max(abs(found["droop_error_a1_pct"]), abs(found["droop_error_a2_pct"]))
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def measure_offset(env):
    folder, vdd = Path(env["SIGNOFF_DIR"]), float(env["SIGNOFF_VDD"])
    schedule = Schedule()
    used = cpu_seconds()
    whole.run(env, deck(env, schedule, "offset"), "tester")
    print(f"note: the offset run took {cpu_seconds() - used:.1f} s of CPU for {schedule.stop * 1e6:.1f} us")

    time, vod, online = read_wave(folder / "tester_wave.txt")
    captures = captures_of(folder, time, vod, online, vdd, CAPTURES, schedule.starts)
    reads = {}
    for first, second in zip(CAPTURES[:4], CAPTURES[4:]):
        offsets = procedure.residual_offsets([captures[first[0]], captures[second[0]]])
        reads[first[0]], reads[second[0]] = offsets["A1"], offsets["A2"]
    return figures(reads)


def measure_droop(env):
    folder, vdd = Path(env["SIGNOFF_DIR"]), float(env["SIGNOFF_VDD"])
    schedule = Schedule(DROOP_A1, DROOP_A2)
    used = cpu_seconds()
    whole.run(env, deck(env, schedule, "droop"), "droop")
    print(f"note: the droop run took {cpu_seconds() - used:.1f} s of CPU for {schedule.stop * 1e6:.1f} us")

    time, vod, online, hold = read_wave(folder / "droop_wave.txt", 4)
    captures = captures_of(folder, time, vod, online, vdd, DROOP_CAPTURES, schedule.starts)
    reference = droop_reference(time, vod, hold, schedule.starts)
    rates = procedure.droop_rates([captures[name] for name in ("a1_first", "a1_second", "a2_first", "a2_second")])
    return reference | droop_figures(rates, reference)


# Each read-out is a bench of its own, so that the planted droop fault
# reruns the short droop run alone.
READOUTS = {"offset": measure_offset, "droop": measure_droop}


def main(argv):
    if len(argv) != 1 or argv[0] not in READOUTS:
        print(f"Error: name one read-out, {' or '.join(READOUTS)}")
        sys.exit(1)
    try:
        env = whole.environment()
        found = READOUTS[argv[0]](env)
        for name, value in found.items():
            if not math.isfinite(value):
                raise whole.BenchError(f"{name} is not a number")
            print(f"{name} = {value:.6g}")
    except (whole.BenchError, netlist.NetlistError, procedure.CaptureError, OSError, ValueError) as error:
        print(f"Error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main(sys.argv[1:])
