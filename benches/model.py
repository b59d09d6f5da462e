# ============================================================================
# model.py  model parameters from block runs, against the switching loop
# ============================================================================
# Each half is measured in a static deck of its own with that half online,
# so that its parameters, the tracking k_h among them, come from its own
# operating point. The model's gain error is held against a ping-pong
# transient of the whole amplifier that this bench runs itself. That
# transient gives the model its clock and the resistor ratio that both gain
# errors are taken against, and no parameter of either half. A bench run
# costs about 260 s of CPU at tt on the extracted core, on one thread, most
# of it the transient.

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import loops  # noqa: E402
import moipong  # noqa: E402
import netlist  # noqa: E402
import noise  # noqa: E402
import pingpong_post  # noqa: E402
import tester  # noqa: E402
import whole  # noqa: E402

STEP        = 1e-3            # closed-loop input, each sign
TEST_F      = 100e3           # hold-capacitance drive
OPEN_F      = 1e-3            # open-loop gain
EDGE_AT     = 100e-9          # az edge in the transient
EDGE        = 2e-9
PHASE_OHM   = 1e3             # the sequencer's output resistance
TRAN_STOP   = 600e-9
TRAN_RELTOL = 1e-7            # pair step within 1 nV at 1e-6 and 1e-8
NOISE_LOW   = 0.1             # online .noise sweep
NOISE_HIGH  = 10e6
HOLD_LOW    = 1e3             # hold-pair .noise sweep
HOLD_HIGH   = 1e9
BAND        = (0.5, 100.0)
FIT_HIGH    = 10e3            # flicker fit, up to here

HOLD_NUDGE  = 100e-6          # hold clamp step for the output's sensitivity
TRACK_F     = (300.0, 1e3)    # hold-pair tracking of the online half, check and reading
TRACK_FLAT  = 0.05            # largest change of k_h between the two
TRACK_FLOOR = 1e-12           # a k_h below this moves no gain error
NOISE_AT    = 100e3           # noise_total

# Noise of a hold pair below half the clock changes little between its
# sample and the end of the hold that uses it, so it is left to the online
# half's flicker term and the variance is taken from f_clk / 2 up, with
# f_clk read from the switching transient's boundaries.

# closed-loop levels, named as the pingpong bench names them
CLOSED = ("od", "id", "fp", "ap", "fn", "an")

HALVES = {1: {"state": whole.ONLINE_A1, "other": 2},
          2: {"state": whole.ONLINE_A2, "other": 1}}


# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------
# Main and auxiliary devices of each half, found by model and nets as
# netlist.Flat.find takes them.

def readings():
    found = {}
    for half in (1, 2):
        found[f"main_p{half}"] = [(f"main p devices of A{half}", "pfet_01v8_lvt", {f"gp{half}"}, [{f"xa{half}_fold_n"}], 5)]
        found[f"main_n{half}"] = [(f"main n devices of A{half}", "pfet_01v8_lvt", {f"gn{half}"}, [{f"xa{half}_fold_p"}], 5)]
        found[f"aux_p{half}"]  = [(f"auxiliary p device of A{half}", "pfet_01v8_lvt", {f"hp{half}"}, (), 1)]
        found[f"aux_n{half}"]  = [(f"auxiliary n device of A{half}", "pfet_01v8_lvt", {f"hn{half}"}, (), 1)]
    return found


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def extra_lines():
    """AC current drives of the hold nodes, silent until one is altered."""
    return "\n".join(f"ihold_{node} 0 xdut.xcore.{node} dc 0 ac 0" for node in whole.HOLD_NODES)


def with_edge(text, half, vdd):
    """The az source of one half through the sequencer's 1 kohm, with a
    falling edge at EDGE_AT in transient and no change at DC."""
    pattern = rf"(?m)^vaz{half}\s+az{half}\s+vss\s+(\S+)$"
    lines = (f"vaz{half} az{half}_level vss \\1\n"
             f"vaz{half}_edge az{half}_drive az{half}_level pwl(0 0 {EDGE_AT:g} 0 {EDGE_AT + EDGE:g} {-vdd:g})\n"
             f"raz{half} az{half}_drive az{half} {PHASE_OHM:g}")
    text, count = re.subn(pattern, lines, text)
    if count != 1:
        raise whole.BenchError(f"the az{half} source line not found once in the deck")
    return text


def balanced(text):
    """A source on the n side too, so the input steps carry no common mode,
    as in the pingpong bench."""
    text, count = re.subn(r"(?m)^rsn\s+cm\s+inn\s+(\S+)$", r"vdiffn srcn cm   dc 0 ac 0\nrsn    srcn  inn  \1", text)
    if count != 1:
        raise whole.BenchError("the n-side source resistor not found once in the deck")
    return text


def reading(key, expression):
    """A value printed under model_<key> with numdgt's 12 digits, since echo
    keeps only 6, too few for a 1 mV step on a 0.5 V node."""
    return f"let model_{key} = {expression}\nprint model_{key}"


def analyses(vdd, half, probed):
    online, other = half, HALVES[half]["other"]
    lines = ["set numdgt=12", whole.settle_holds(vdd, half)]

    # devices of the online half
    for group in ("main_p", "main_n", "aux_p", "aux_n"):
        for part in probed.found[f"{group}{half}"]:
            lines.append(reading(f"gm_{group}_{part.name}", f"@{whole.device('xdut.xcore', part)}[gm]"))

    # Each clamp carries its node's junction leakage and ngspice's gmin
    # across each junction, alike on both nodes of a pair, so only the
    # difference is used.
    for node in (f"hp{online}", f"hn{online}"):
        lines.append(f"let leak_{node} = (v(clamp_{node}) - v(xdut.xcore.{node})) / {whole.CLAMP_OHM:g}")
    lines.append(f"let leak_pair = leak_hp{online} - leak_hn{online}")
    lines.append(reading("leak_pair", "leak_pair"))
    lines.append(f"let held = v(xdut.xcore.hp{online}) - v(xdut.xcore.hn{online})")
    lines.append(reading("held", "held"))

    # closed loop at both signs
    for sign, name in ((1, "plus"), (-1, "minus")):
        lines += [f"alter vdiff dc = {sign * STEP / 2:g}", f"alter vdiffn dc = {-sign * STEP / 2:g}", "op",
                  "let od = v(outp) - v(outn)", "let id = v(srcp) - v(srcn)",
                  "let fp = v(outn) - v(xdut.sum_p)", "let ap = v(xdut.sum_p) - v(srcp)",
                  "let fn = v(outp) - v(xdut.sum_n)", "let an = v(xdut.sum_n) - v(srcn)"]
        lines += [reading(f"{vector}_{name}", vector) for vector in CLOSED]
    lines += ["alter vdiff dc = 0", "alter vdiffn dc = 0"]

    # Open-loop gain at 1 mHz, below the dominant pole near 7 Hz. The series
    # probe alone gives the gain with the feedback network carrying almost no
    # current, about 17 % above the loaded gain of the closed loop at tt, so
    # the loaded gain comes from Middlebrook's loop gain, as loops.py takes it.
    diff = loops.LOOPS["diff"]
    current = " + ".join(f"({-sign}) * i(v.{source})" for source, sign in diff["probes"].items())
    injected = sum(abs(sign) * loops.amplitude(diff) for sign in diff["probes"].values())
    lines += loops.drive(diff, "probes")
    lines += [f"ac lin 1 {OPEN_F:g} {OPEN_F:g}",
              "let summing = v(xdut.sum_p) - v(xdut.sum_n)",
              "let a_open = mag(v(outp) - v(outn)) / mag(summing)",
              "let a_first = mag(v(xdut.cp) - v(xdut.cn)) / mag(summing)",
              f"let ratio_v = -({diff['back']}) / ({diff['forward']})",
              reading("a_open", "a_open"), reading("a_first", "a_first"),
              reading("ratio_v_re", "real(ratio_v)"), reading("ratio_v_im", "imag(ratio_v)")]
    lines += loops.drive(diff, "injections")
    lines += [f"ac lin 1 {OPEN_F:g} {OPEN_F:g}",
              f"let probe_current = {current}",
              f"let ratio_i = -probe_current / (probe_current + {injected:g})",
              reading("ratio_i_re", "real(ratio_i)"), reading("ratio_i_im", "imag(ratio_i)")]
    lines += [f"alter @{prefix}.{source}[acmag] = 0"
              for family, prefix in (("probes", "v"), ("injections", "i")) for source in loops.all_sources(family)]

    # hold capacitance of each held node, its S_fb open
    for node in (f"hp{online}", f"hn{online}"):
        lines += [f"alter @ihold_{node}[acmag] = 1", f"ac lin 1 {TEST_F:g} {TEST_F:g}",
                  f"let c_{node} = imag(1 / v(xdut.xcore.{node})) / (2 * pi * {TEST_F:g})",
                  reading(f"c_hold_{node}", f"c_{node}"), f"alter @ihold_{node}[acmag] = 0"]

    # closed-loop sweep
    lines += ["alter @vdiff[acmag] = 0.5", "alter @vdiffn[acmag] = 0.5", "alter @vdiffn[acphase] = 180",
              "ac dec 10 1 100meg",
              "let closed = mag(v(outp) - v(outn)) / mag(v(srcp) - v(srcn))", "set wr_singlescale", "set wr_vecnames",
              f"wrdata closed_a{half}.txt closed"]

    # Tracking k_h of the online half, its S_fb open, with the output driven
    # through the closed loop. Above the clamps' 8 Hz pole on the hold pair,
    # the pair's response per output volt is a flat real part, k_h, and a
    # quadrature part that rises with frequency. The latter follows the
    # summing nodes' error, which is gone once the loop has settled, so it
    # is printed and not used. The real part at 300 Hz checks the flat
    # stretch.
    for name, frequency in zip(("check", "track"), TRACK_F):
        lines += [f"ac lin 1 {frequency:g} {frequency:g}",
                  f"let {name} = (v(xdut.xcore.hp{online}) - v(xdut.xcore.hn{online})) / (v(outp) - v(outn))",
                  reading(f"{name}_re", f"real({name})"), reading(f"{name}_im", f"imag({name})")]

    # .noise, default solver, because KLU breaks it
    lines += ["alter @vdiff[acmag] = 1", "alter @vdiffn[acmag] = 0",f"noise v(outp,outn) vdiff dec 10 {NOISE_LOW:g} {NOISE_HIGH:g} 1",
              "setplot previous",
              f"wrdata noise_online_a{half}.txt all",
              f"noise v(xdut.xcore.hp{other},xdut.xcore.hn{other}) vdiff dec 10 {HOLD_LOW:g} {HOLD_HIGH:g} 1",
              "setplot previous",
              f"wrdata noise_hold_a{other}.txt all",
              "alter @vdiff[acmag] = 0"]

    # az of the other half opens
    lines += [f"save v(xdut.xcore.hp{other}) v(xdut.xcore.hn{other})", f"option reltol={TRAN_RELTOL:g}",
              f"tran 0.2n {TRAN_STOP:g}",
              "let last = length(time) - 1",
              f"let step_p = v(xdut.xcore.hp{other})[last] - v(xdut.xcore.hp{other})[0]",
              f"let step_n = v(xdut.xcore.hn{other})[last] - v(xdut.xcore.hn{other})[0]",
              reading(f"step_hp{other}", "step_p"), reading(f"step_hn{other}", "step_n")]

    # Output per hold-pair differential of the online half in the closed
    # loop, its hp clamp nudged. Last, since the clamp is not put back.
    lines.append(f"save v(outp) v(outn) v(xdut.xcore.hp{online}) v(xdut.xcore.hn{online})")
    for state in (0, 1):
        if state:
            lines += [f"let nudged = @vclamp_hp{online}[dc] + {HOLD_NUDGE:g}", f"alter vclamp_hp{online} dc = $&nudged"]
        lines += ["op", "let od = v(outp) - v(outn)",
                  f"let held = v(xdut.xcore.hp{online}) - v(xdut.xcore.hn{online})",
                  reading(f"sense_od_{state}", "od"), reading(f"sense_held_{state}", "held")]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Log and file readers
# ----------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def printed(log, key):
    """All values printed under model_<key>, in order; a garbled one fails."""
    values = []
    for line in log.splitlines():
        match = re.match(rf"^model_{re.escape(key)}\s*=\s*(.*)$", line)
        if match:
            if not re.fullmatch(NUMBER, match[1].strip()):
                raise whole.BenchError(f"unparsed value in '{line}'")
            values.append(float(match[1]))
    return values


def one(log, key):
    values = printed(log, key)
    if len(values) != 1:
        raise whole.BenchError(f"{len(values)} values for '{key}' in the log, not one")
    return values[0]


def device_sum(log, group, count):
    """Sum of the values printed for a group's devices, one line a device."""
    values = []
    for line in log.splitlines():
        match = re.match(rf"^model_gm_{group}_(\S+)\s*=\s*(.*)$", line)
        if match:
            if not re.fullmatch(NUMBER, match[2].strip()):
                raise whole.BenchError(f"unparsed value in '{line}'")
            values.append(float(match[2]))
    if len(values) != count or count == 0:
        raise whole.BenchError(f"gm {group}: {len(values)} values in the log where {count} devices were read")
    return sum(values)


def read_table(path):
    """wrdata with vector names: a header line, then rows of equal length."""
    path = Path(path)
    if not path.exists():
        raise whole.BenchError(f"{path.name}: not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or any(len(row) != len(lines[0]) for row in lines[1:]):
        raise whole.BenchError(f"{path.name}: expected a header and rows of equal length")
    try:
        data = np.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise whole.BenchError(f"{path.name}: {error}") from None
    return {name: data[:, k] for k, name in enumerate(lines[0])}


def device_totals(table):
    """Each device's density against frequency, its components left out."""
    single = {name: float(values[0]) for name, values in table.items()}
    found = {}
    for device in noise.totals(single):
        column = f"onoise.{device}" if f"onoise.{device}" in table else f"onoise_{device}"
        found[device] = table[column]
    return found


# ----------------------------------------------------------------------------
# Arithmetic
# ----------------------------------------------------------------------------

def closed_loop(values):
    """Gain, measured ratio Rf / (Rin + Rs) and signed gain error in percent,
    from the two levels as the pingpong bench takes them."""
    step = values["id_plus"] - values["id_minus"]
    if abs(step) < 1e-6:
        raise whole.BenchError(f"input step of {step:g} V is too small to measure a gain")
    ratio = pingpong_post.ratio(values)[0]
    gain = (values["od_plus"] - values["od_minus"]) / step
    return gain, ratio, (gain / ratio - 1) * 100


def white_and_corner(frequency, density, high=FIT_HIGH):
    """S = S_w (1 + f_c / f) from a density in V^2/Hz.

    S_w is the floor of the density, which the input-referred noise reaches
    between its flicker region and its rise towards the loop's crossover.
    The kit's flicker noise does not fall exactly as 1/f, so f_c is the
    geometric mean of (S / S_w - 1) f over the points up to high where the
    flicker part is at least the white part.
    """
    if len(frequency) != len(density) or not np.all(density > 0):
        raise whole.BenchError("noise densities missing or not positive")
    white = float(np.min(density))
    keep = (frequency <= high) & (density >= 2 * white)
    if keep.sum() < 3:
        raise whole.BenchError(f"{keep.sum()} noise points with flicker above the white floor below {high:g} Hz")
    corner = math.exp(np.mean(np.log((density[keep] / white - 1) * frequency[keep])))
    return white, corner


def band_rms(frequency, density, low, high):
    """rms of a density in V^2/Hz over low to high, log-linear interpolation."""
    if frequency[0] > low or frequency[-1] < high:
        raise whole.BenchError(f"sweep {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not cover {low:g} to {high:g}")
    grid = np.logspace(math.log10(low), math.log10(high), 400)
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-40))))
    return math.sqrt(np.trapezoid(values, grid))


def online_noise(table):
    """Input-referred densities of the amplifier and of the feedback
    resistors against frequency, V^2/Hz, as noise.py splits them."""
    for needed in ("onoise_spectrum", "inoise_spectrum"):
        if needed not in table:
            raise whole.BenchError(f"no {needed} in the noise plot")
    devices = device_totals(table)
    gain = table["onoise_spectrum"] / table["inoise_spectrum"]
    amplifier = sum(values ** 2 for name, values in devices.items() if noise.INSIDE.match(name) and not noise.FEEDBACK.match(name))
    feedback = sum(values ** 2 for name, values in devices.items() if noise.FEEDBACK.match(name))
    if np.isscalar(amplifier) or np.isscalar(feedback):
        raise whole.BenchError("no noise from the feedback network or from the amplifier")
    return amplifier / gain ** 2, feedback / gain ** 2


def density_at(frequency, density, at):
    """A density in V^2/Hz at one frequency, log-log interpolation."""
    if not frequency[0] <= at <= frequency[-1]:
        raise whole.BenchError(f"sweep {frequency[0]:g} Hz to {frequency[-1]:g} Hz does not hold {at:g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(np.maximum(density, 1e-40)))))


def hold_variance(table, low):
    """Variance of a hold pair from the devices of the amplifier, the bench's
    clamps left out, from low to the sweep's end."""
    devices = device_totals(table)
    inside = sum(values ** 2 for name, values in devices.items() if noise.INSIDE.match(name))
    if np.isscalar(inside):
        raise whole.BenchError("no device noise on the hold pair")
    frequency = table["frequency"]
    return band_rms(frequency, inside, low, frequency[-1]) ** 2


def loaded_gain(loop_gain, ratio):
    """A0 = T (1 + G0), from the loop gain at DC with the feedback factor
    1 / (1 + G0) of the network with its source side grounded."""
    if abs(loop_gain.imag) > 0.05 * abs(loop_gain.real) or loop_gain.real <= 0:
        raise whole.BenchError(f"loop gain {loop_gain:.4g} at {OPEN_F:g} Hz is not a DC negative feedback")
    return loop_gain.real * (1 + ratio)


def transient_step(text, half):
    """The step of each hold node, from the printed lines."""
    return one(text, f"step_hp{half}"), one(text, f"step_hn{half}")


# ----------------------------------------------------------------------------
# Switching transient
# ----------------------------------------------------------------------------
# The pingpong bench's own circuit with the sequencer acting, its input
# changed so that each half holds both signs after both halves have been
# zeroed: +1 mV, then -1 mV for three half-periods, then +1 mV. The input
# changes halfway through a half-period, counted from the deck's tsync, its
# first boundary, so that every other half-period holds a constant input. Windows are
# read from the sequencer's online output, never from clock edges. After
# reset each half's first auto-zero spans a whole clock period and ends at
# one of the first two boundaries, and the summing nodes' common mode moves
# by some 70 uV at the first boundary and settles over the half-period after
# it, so windows start at the third boundary, or after the last long window
# if that comes later.

PINGPONG   = ROOT / "benches/pingpong.sp"
STEPS_AT   = (5.5, 8.5)       # half-periods after tsync
STOP_AT    = 11.0
LONG       = 1.5              # a window this many times the shortest is a first auto-zero
ARMS       = ("fp", "ap", "fn", "an")
HOLDS      = {1: "h1", 2: "h2"}


def once(pattern, replacement, text, what):
    text, count = re.subn(pattern, lambda match: replacement, text)
    if count != 1:
        raise whole.BenchError(f"pingpong.sp: {what} not found once")
    return text


def source_line(name, node, sign):
    """pwl of one input side, flipping at each of STEPS_AT."""
    points, level = [("0", sign)], sign
    for at in STEPS_AT:
        points.append((f"{{tsync + {at:g} * thalf}}", level))
        level = -level
        points.append((f"{{tsync + {at:g} * thalf + 100n}}", level))
    knots = " ".join(f"{time} {{vcm {'+' if value > 0 else '-'} 0.5m}}" for time, value in points)
    return f"{name}    {node}  vss    pwl({knots})"


def switching_deck(env):
    """The pingpong circuit, the control section of this bench's own."""
    text = PINGPONG.read_text()
    if "\n.control" not in text:
        raise whole.BenchError("pingpong.sp: no control section")
    circuit = text[:text.index("\n.control")]
    circuit = once(r"(?m)^\.include ip/moipong\.spice$",
                   f".include {env['SIGNOFF_NETLIST']}\n.include {ROOT / 'ip/moipong.spice'}", circuit, "the amplifier's include")
    circuit = once(r"(?m)^\.include benches/sequencer_cosim\.spice$", tester.sequencer(env["SIGNOFF_DIR"]), circuit,
                   "the sequencer's include")
    circuit = once(r"(?m)^vsp\s.*$", source_line("vsp", "srcp", 1), circuit, "the p-side source")
    circuit = once(r"(?m)^vsn\s.*$", source_line("vsn", "srcn", -1), circuit, "the n-side source")
    # The header's parameters come after the deck's own, so the corner's win.
    return f"""{circuit}
.param model_stop = {{tsync + {STOP_AT:g} * thalf + 1u}}
.csparam model_stop = {{model_stop}}
{Path(env['SIGNOFF_HEADER']).read_text()}

.control
set num_threads=1
save v(srcp) v(srcn) v(outp) v(outn) v(xdut.sum_p) v(xdut.sum_n) v(online)
save v(xdut.xcore.hp1) v(xdut.xcore.hn1) v(xdut.xcore.hp2) v(xdut.xcore.hn2)
tran 20n $&model_stop
let vod = v(outp) - v(outn)
let vid = v(srcp) - v(srcn)
let fp = v(outn) - v(xdut.sum_p)
let ap = v(xdut.sum_p) - v(srcp)
let fn = v(outp) - v(xdut.sum_n)
let an = v(xdut.sum_n) - v(srcn)
let h1 = v(xdut.xcore.hp1) - v(xdut.xcore.hn1)
let h2 = v(xdut.xcore.hp2) - v(xdut.xcore.hn2)
set wr_singlescale
set wr_vecnames
wrdata switching_wave.txt vod vid v(online)
wrdata switching_arms.txt fp ap fn an h1 h2
.endc
.end
"""


def windows(time, online, vid):
    """(start, stop, half, sign) of every half-period with a constant input
    between two boundaries, from the third boundary or after the last long
    window."""
    edges = pingpong_post.boundaries(list(time), list(online))
    spans = [(start, stop) for start, stop in zip(edges, edges[1:])]
    if len(spans) < 2:
        raise whole.BenchError(f"{len(edges)} boundaries, too few for a window")
    shortest = min(stop - start for start, stop in spans)
    long_ones = [k for k, (start, stop) in enumerate(spans) if stop - start > LONG * shortest]
    middle = (np.max(online) + np.min(online)) / 2
    found = []
    for start, stop in spans[max([2] + [k + 1 for k in long_ones]):]:
        keep = (time >= start) & (time <= stop)
        if np.ptp(vid[keep]) > pingpong_post.STILL:
            continue
        half = 2 if whole.time_average(time, online, start, stop) > middle else 1
        found.append((start, stop, half, 1 if np.mean(vid[keep]) > 0 else -1))
    for half in (1, 2):
        for sign in (1, -1):
            if not any(w[2] == half and w[3] == sign for w in found):
                raise whole.BenchError(f"no window of A{half} at {sign:+d} mV after both halves were zeroed")
    return found


def switching_levels(wave, arms):
    """The levels that pingpong_post.figures reads, from this run's windows:
    od, id and the arms over whole half-periods of both halves, hx (A1) and
    hy (A2) over the settled fifth at the end of each half's windows."""
    time = np.asarray(wave["time"])
    vod, vid, online = (np.asarray(wave[name]) for name in ("vod", "vid", "online"))
    found = windows(time, online, vid)
    values = {}
    for sign, name in ((1, "plus"), (-1, "minus")):
        chosen = [w for w in found if w[3] == sign]
        for key, column in (("od", vod), ("id", vid)) + tuple((arm, arms[arm]) for arm in ARMS):
            values[f"{key}_{name}"] = float(np.mean([whole.time_average(time, column, start, stop) for start, stop, _, _ in chosen]))
        for half, key in ((1, "hx"), (2, "hy")):
            values[f"{key}_{name}"] = float(np.mean([
                whole.time_average(time, vod, stop - pingpong_post.SETTLED * (stop - start), stop)
                for start, stop, owner, _ in chosen if owner == half]))
    return values, found


def settled(time, values, window):
    start, stop = window[:2]
    return whole.time_average(time, values, stop - pingpong_post.SETTLED * (stop - start), stop)


def transient_tracking(wave, arms, found):
    """Each half's hold-pair differential against the output in the
    switching transient, over the settled end of its windows, between the
    two signs. A cross-check of k_h only, since a k_h near 1e-9 moves the
    pair by tens of pV between the signs; the model takes k_h from the
    static deck."""
    time, vod = np.asarray(wave["time"]), np.asarray(wave["vod"])
    found_k = {}
    for half in (1, 2):
        held, out = {}, {}
        for sign in (1, -1):
            chosen = [w for w in found if w[2] == half and w[3] == sign]
            held[sign] = np.mean([settled(time, arms[HOLDS[half]], w) for w in chosen])
            out[sign] = np.mean([settled(time, vod, w) for w in chosen])
        if abs(out[1] - out[-1]) < 1e-4:
            raise whole.BenchError(f"A{half}'s output moves {out[1] - out[-1]:g} V between the signs, too little")
        found_k[half] = float((held[1] - held[-1]) / (out[1] - out[-1]))
    return found_k


def clock_frequency(found):
    """f_clk from the run's boundaries: two windows a period."""
    spans = sorted(stop - start for start, stop, _, _ in found)
    return 1 / (2 * spans[len(spans) // 2])


def sensitivity(log):
    """S_h = dV_od / dV_hold of the online half, from the nudged clamp."""
    moved = one(log, "sense_held_1") - one(log, "sense_held_0")
    if abs(moved) < HOLD_NUDGE / 10:
        raise whole.BenchError(f"the hold pair moved {moved:g} V for a {HOLD_NUDGE:g} V nudge of its clamp")
    return (one(log, "sense_od_1") - one(log, "sense_od_0")) / moved


def hold_tracking(log):
    """k_h = dV_hold / dV_od of the online half, the real part of the static
    deck's AC ratio with its S_fb open, the same at both frequencies."""
    reading, check = one(log, "track_re"), one(log, "check_re")
    if abs(reading - check) > TRACK_FLAT * abs(reading) + TRACK_FLOOR:
        raise whole.BenchError(f"k_h of {check:.4g} at {TRACK_F[0]:g} Hz and {reading:.4g} at {TRACK_F[1]:g} Hz: "
                               "no flat stretch to read it from")
    return reading


def switching_terms(log):
    """The online half's switching terms, both from its static deck."""
    return moipong.switching_from({"sensitivity": sensitivity(log), "tracking": hold_tracking(log)})


def read_arms(path, time):
    table = read_table(path)
    if any(arm not in table for arm in ("time",) + ARMS + tuple(HOLDS.values())) or len(table["time"]) != len(time):
        raise whole.BenchError(f"{Path(path).name}: not the arms of the wave's time points")
    return table


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def measure(env):
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    cells = netlist.read_file(env["SIGNOFF_NETLIST"])
    found = readings()
    counts = {}

    # switching transient first, for the clock it ran at
    whole.run(env, switching_deck(env), "switching")
    try:
        wave = pingpong_post.read_wave(folder / "switching_wave.txt")
        arms = read_arms(folder / "switching_arms.txt", wave["time"])
        levels, windows_used = switching_levels(wave, arms)
        switched = pingpong_post.figures(levels)
        kick = pingpong_post.handover(wave, switched["gain_vv"])
    except ValueError as error:
        raise whole.BenchError(f"switching transient: {error}") from None
    tracked = transient_tracking(wave, arms, windows_used)
    f_clk = clock_frequency(windows_used)

    logs = {}
    probed = whole.probed_core(cells, found)
    for half in (1, 2):
        counts[half] = {group: len(probed.found[f"{group}{half}"]) for group in ("main_p", "main_n", "aux_p", "aux_n")}
        text = whole.deck(env, analyses(vdd, half, probed), probed, state=HALVES[half]["state"], extra=extra_lines())
        text = balanced(with_edge(text, HALVES[half]["other"], vdd))
        logs[half] = whole.run(env, text, f"model_a{half}")

    # block parameters of each half
    figures, parameters, closed, densities = {}, {}, {}, {}
    capacitance = {node: one(logs[int(node[-1])], f"c_hold_{node}") for node in whole.HOLD_NODES}
    for half in (1, 2):
        log, other_log = logs[half], logs[HALVES[half]["other"]]
        gm_main = (device_sum(log, "main_p", counts[half]["main_p"]) + device_sum(log, "main_n", counts[half]["main_n"])) / 2
        gm_aux = (device_sum(log, "aux_p", counts[half]["aux_p"]) + device_sum(log, "aux_n", counts[half]["aux_n"])) / 2
        c_p, c_n = capacitance[f"hp{half}"], capacitance[f"hn{half}"]
        step_p, step_n = transient_step(other_log, half)
        leak = one(log, "leak_pair")
        online = read_table(folder / f"noise_online_a{half}.txt")
        amplifier, feedback = online_noise(online)
        white, corner = white_and_corner(online["frequency"], amplifier)
        sigma = math.sqrt(hold_variance(read_table(folder / f"noise_hold_a{half}.txt"), f_clk / 2))
        # Each device's share is kept in these tables, some 8 MB apiece, so
        # they go once read and noise_density.txt keeps the sums.
        for name in (f"noise_online_a{half}.txt", f"noise_hold_a{half}.txt"):
            (folder / name).unlink()
        values = {f"{vector}_{sign}": one(log, f"{vector}_{sign}") for vector in CLOSED for sign in ("plus", "minus")}
        closed[half] = closed_loop(values)
        loop_gain = whole.middlebrook(complex(one(log, "ratio_v_re"), one(log, "ratio_v_im")),
                                      complex(one(log, "ratio_i_re"), one(log, "ratio_i_im")))
        figures[f"a_open_a{half}_db"] = 20 * math.log10(one(log, "a_open"))
        densities[half] = (online["frequency"], amplifier, feedback)
        parameters[half] = moipong.half_from({
            "a0": loaded_gain(loop_gain, closed[half][1]), "gm_main": gm_main, "gm_aux": gm_aux, "av1": one(log, "a_first"),
            "c_hold": (c_p + c_n) / 2, "dq_inj": c_p * step_p - c_n * step_n, "di_leak": leak,
            "white": white, "flicker_corner": corner, "sigma_hold": sigma})
        figures[f"raw_a{half}_uv"] = one(log, "held") * moipong.ratio(parameters[half]) * 1e6
    shared = moipong.shared_from({"g0": (closed[1][1] + closed[2][1]) / 2, "f_clk": f_clk})

    # Model against transistors. The transistors' gain error is each half's
    # in the switching transient, over the settled end of its windows; the
    # static deck that gives A0 is the old comparison, kept as a figure.
    model_errors, transistor_errors, static_model, static_transistors = [], [], [], []
    switching = {}
    for half, key in ((1, "x"), (2, "y")):
        p = parameters[half]
        gain, ratio, error = closed[half]
        switching[half] = switching_terms(logs[half])
        ratio_switched = switched["ratio_vv"]
        model_error = moipong.switching_gain_error_pct(ratio_switched, p.a0, switching[half])
        transistor_error = (switched[f"gain_half_{key}_vv"] / ratio_switched - 1) * 100
        model_errors.append(model_error)
        transistor_errors.append(transistor_error)
        static_model.append(moipong.gain_error_pct(ratio, p.a0))
        static_transistors.append(error)
        figures |= {
            f"gain_error_model_a{half}_pct":        model_error,
            f"gain_error_transistors_a{half}_pct":  transistor_error,
            f"gain_error_tracking_a{half}_pp":      model_error - moipong.gain_error_pct(ratio_switched, p.a0),
            f"gain_error_static_model_a{half}_pct": static_model[-1],
            f"gain_error_static_a{half}_pct":       error,
            f"hold_sensitivity_a{half}_vv":         switching[half].sensitivity,
            f"hold_tracking_a{half}_ppm":           switching[half].tracking * 1e6,
            f"hold_tracking_quadrature_a{half}_ppm": one(logs[half], "track_im") * 1e6,
            f"hold_tracking_transient_a{half}_ppm": tracked[half] * 1e6,
            f"gain_a{half}_vv":                     gain,
            f"ratio_a{half}_vv":                    ratio,
            f"a0_a{half}_db":                       20 * math.log10(p.a0),
            f"av1_a{half}_db":                      20 * math.log10(p.av1),
            f"gm_main_a{half}_us":                  p.gm_main * 1e6,
            f"gm_aux_a{half}_us":                   p.gm_aux * 1e6,
            f"c_hold_a{half}_pf":                   p.c_hold * 1e12,
            f"dq_a{half}_fc":                       p.dq_inj * 1e15,
            f"leak_a{half}_fa":                     p.di_leak * 1e15,
            f"injection_offset_a{half}_uv":         moipong.injection_offset(p) * 1e6,
            f"residual_offset_a{half}_uv":          moipong.residual_offset(p, figures[f"raw_a{half}_uv"] * 1e-6) * 1e6,
            f"droop_1ms_a{half}_uv":                moipong.droop(p, 1e-3) * 1e6,
            f"white_a{half}_nv":                    math.sqrt(p.white) * 1e9,
            f"flicker_corner_a{half}_hz":           p.flicker_corner,
            f"sigma_hold_a{half}_uv":               p.sigma_hold * 1e6,
            f"sampled_sigma_a{half}_uv":            moipong.sampled_sigma(p) * 1e6,
        }
    halves = [parameters[1], parameters[2]]
    # The row holds the magnitude, because a negative figure would meet its
    # lone max only by its sign.
    figures["gain_error_delta_signed_pp"] = moipong.worst_delta_pp(model_errors, transistor_errors)
    figures["gain_error_delta_pp"] = abs(figures["gain_error_delta_signed_pp"])
    figures["gain_error_delta_static_pp"] = abs(moipong.worst_delta_pp(static_model, static_transistors))
    figures["gain_error_switching_whole_pct"] = switched["gain_error_signed_pct"]
    figures["ratio_switching_vv"] = switched["ratio_vv"]
    figures["switching_windows"] = len(windows_used)
    figures["f_clk_khz"] = f_clk * 1e-3
    figures |= {name: kick[name] for name in ("handover_kick_uv", "handover_kick_out_mv", "handover_settle_us")}

    # The stretch row is the part's whole input noise, so the feedback
    # resistors, which .noise gives apart, are added in power.
    figures["noise_lf_amplifier_uv"] = moipong.integrated_noise(halves, shared.f_clk, *BAND) * 1e6
    frequency, _, feedback = densities[1]
    figures["noise_lf_feedback_uv"] = band_rms(frequency, feedback, *BAND) * 1e6
    figures["noise_lf_uv"] = math.hypot(figures["noise_lf_amplifier_uv"], figures["noise_lf_feedback_uv"])
    figures["sampled_density_nv"] = math.sqrt(np.mean([moipong.sampled_density(0.0, moipong.sampled_sigma(p), shared.f_clk)
                                                       for p in halves])) * 1e9
    # Each hold's sampled sigma at the input, the worse half.
    figures["sampled_sigma_uv"] = max(moipong.sampled_sigma(p) for p in halves) * 1e6
    # An estimate from .noise and the model: the online path's density at
    # 100 kHz, amplifier without feedback resistors as in the noise row,
    # with the sampled term of the same half added in power, the worse half.
    totals = []
    for half in (1, 2):
        online_at = density_at(densities[half][0], densities[half][1], NOISE_AT)
        figures[f"noise_online_a{half}_nv"] = math.sqrt(online_at) * 1e9
        totals.append(moipong.total_density(NOISE_AT, online_at, parameters[half], shared.f_clk))
    figures["noise_total_nv"] = math.sqrt(max(totals)) * 1e9
    figures["ripple_pp_uv"] = moipong.ripple_amplitude(figures["residual_offset_a1_uv"], figures["residual_offset_a2_uv"],
                                                       kick["handover_kick_uv"])
    figures["g0_vv"] = shared.g0

    write_plots(folder, densities, halves, shared)
    print("noise figures are estimates from .noise in the static states and the model's sampled term; "
          "ripple_pp_uv holds the hand-over kick of the switching transient")
    return figures


def write_plots(folder, densities, halves, shared):
    closed = [read_table(folder / f"closed_a{half}.txt") for half in (1, 2)]
    if len(closed[0]["frequency"]) != len(closed[1]["frequency"]):
        raise whole.BenchError("the two closed-loop sweeps differ in length")
    rows = np.column_stack([closed[0]["frequency"], closed[0]["closed"], closed[1]["closed"]])
    np.savetxt(folder / "closed_loop_ac.txt", rows, fmt="%.6e",
               header="frequency_hz gain_a1_vv gain_a2_vv, static closed loop, transistors")
    frequency = densities[1][0]
    model = moipong.density(frequency, halves, shared.f_clk)
    rows = np.column_stack([frequency, np.sqrt(densities[1][1]), np.sqrt(densities[2][1]), np.sqrt(model)])
    np.savetxt(folder / "noise_density.txt", rows, fmt="%.6e",
               header="frequency_hz transistors_a1_v_rthz transistors_a2_v_rthz model_total_v_rthz, input-referred, amplifier without feedback resistors")


if __name__ == "__main__":
    try:
        whole.report(measure(whole.environment()))
    except (whole.BenchError, netlist.NetlistError, moipong.ModelError) as error:
        print(f"Error: {error}")
        sys.exit(1)
