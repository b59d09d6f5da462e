# ============================================================================
# residual.py  first auto-zero's residual of a 2.5 mV raw offset
# ============================================================================
# A source in series with the gates of each half's n-side main devices gives
# that half a raw input offset, seen online and while it auto-zeroes alike.
# Both halves start from no correction and the clock runs at the shortest
# whole period of the on-chip clock (24 us). The same schedule runs twice,
# with the raw offset and without it. Each run reads each half after its
# first auto-zero and again after a second one, as its settled level. The
# row takes the first held offset against the same run's settled level,
# which is the first auto-zero's settling. The settled levels of the two
# runs differ by the finite loop gain's residual, which has its own row,
# and the first offsets of the two runs by both together, which is printed.
# Taking differences between reads drops the hold step and the kick.

import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import netlist  # noqa: E402
import pingpong_post  # noqa: E402
import tester  # noqa: E402
import whole  # noqa: E402

# ----------------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------------
# A2 auto-zeroes for a whole period while the sequencer sits in reset, five
# edges 0.25 us apart take it out of reset with A2 online at the fifth
# (tsync), and A1's first auto-zero spans the whole period after it. Each
# half then auto-zeroes once more for a half-period, from its correction.

RAW        = 2.5e-3        # V, raw offset of each half, 3 sigma
THALF      = 12e-6         # 24 us whole period, 41.7 kHz
TFAST      = 0.25e-6
TSYNC      = 2 * THALF
TSTOP      = TSYNC + 5 * THALF - 0.2e-6
EDGE       = 5e-9
RELEASE    = 0.2e-6
WINDOW     = 6e-6          # settled end of each online window
GUARD      = 0.1e-6        # before the window's boundary
VHOLD      = 0.5           # both nodes of each hold pair at the start
NOISE_GAIN = 21.42         # 1 + Rf / (Rin + 1 kohm) + Rf / 1 Mohm
BOUNDARIES = 4             # tsync, then three more before TSTOP
TIMING     = 0.5e-6        # boundary against its clock edge

# online windows in boundary order: the half and which of its reads
WINDOWS = [(2, "first"), (1, "first"), (2, "settled"), (1, "settled")]

SCHEMATIC = ROOT / "ip/core.spice"


def clock(vdd):
    """Fast edges up to tsync, then one edge each half-period."""
    edges = [TSYNC - k * TFAST for k in (4, 3, 2, 1, 0)]
    edges += [TSYNC + k * THALF for k in range(1, 5)]
    knots, level = [(0.0, 0.0)], 0.0
    for time in edges:
        knots += [(time, level), (time + EDGE, vdd - level)]
        level = vdd - level
    return tester.pwl(knots)


# ----------------------------------------------------------------------------
# Netlist edit
# ----------------------------------------------------------------------------

def raw_core(cells, level):
    """A flat copy of core with a source of level volts in series with the
    gates of each half's n-side main devices, gnK_raw = gnK + level."""
    reference = netlist.flatten(netlist.read_file(SCHEMATIC), "core")
    core = netlist.flatten(cells, "core")
    lines = ["* raw input offset of each half, in series with its n-side main gates"]
    for half in (1, 2):
        mains = core.find(f"main n devices of A{half}", "pfet_01v8_lvt", {f"gn{half}"}, [{f"xa{half}_fold_p"}], 5, reference)
        core.move_gates(mains, f"gn{half}_raw")
        lines.append(f"vraw{half} gn{half}_raw gn{half} dc {level:g}")
    return core.text("core_raw", lines)


def raw_top():
    top = whole.subcircuit((ROOT / "ip/moipong.spice").read_text(), "moipong")
    for old, new in ((".subckt moipong ", ".subckt moipong_raw "), (".ends moipong", ".ends moipong_raw")):
        if top.count(old) != 1:
            raise whole.BenchError(f"moipong.spice: '{old.strip()}' not found once")
        top = top.replace(old, new)
    lines = top.split("\n")
    cores = [k for k, line in enumerate(lines) if line.startswith("xcore ") and line.split()[-1] == "core"]
    if len(cores) != 1:
        raise whole.BenchError("moipong.spice: the core instance not found once")
    lines[cores[0]] = lines[cores[0]].rsplit(" ", 1)[0] + " core_raw"
    return "\n".join(lines)


def deck(env, level, wave):
    vdd = float(env["SIGNOFF_VDD"])
    cells = netlist.read_file(env["SIGNOFF_NETLIST"])
    holds = " ".join(f"v(xdut.xcore.{node})={VHOLD:g}" for node in whole.HOLD_NODES)
    # d_cosim runs through one analysis only, so the tran is the only one.
    return f"""moipong first auto-zero with a raw offset of {level * 1e3:g} mV
.param vcm = 0.5
{Path(env['SIGNOFF_HEADER']).read_text()}
.include {env['SIGNOFF_NETLIST']}
{raw_core(cells, level)}
{raw_top()}
{tester.sequencer(env['SIGNOFF_DIR'])}

* supplies, reference and input at the common mode
vss    vss   0      0
vdd    vdd   vss    {vdd}
vrefs  refs  vss    {vdd}
iref   refs  iref   10u
vsrc   src   vss    {{vcm}}
rsp    src   inp    1k
rsn    src   inn    1k

* clock, reset and mode
vclk   clks  vss    {clock(vdd)}
rclk   clks  clk    50
vrst   rsts  vss    pwl(0 0 {RELEASE:.9g} 0 {RELEASE + EDGE:.9g} {vdd})
rrst   rsts  rst_n  50
vmode  mode  vss    0

xseq   vdd vss clk rst_n mode mode on1 sh1 az1 on2 sh2 az2 online  sequencer_cosim vhigh={vdd}

* amplifier and loads
xdut   vdd vss inp inn outp outn iref on1 sh1 az1 on2 sh2 az2  moipong_raw
clp    outp  vss    5p
cln    outn  vss    5p

* no correction on either hold pair
.ic {holds}

.control
set num_threads=1
save v(outp) v(outn) v(online)
* step ceiling as in the offset bench
tran 10n {TSTOP:.9g} 0 100n
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata {wave} vod v(online)
.endc
.end
"""


# ----------------------------------------------------------------------------
# Offsets
# ----------------------------------------------------------------------------

def read_wave(path):
    if not Path(path).is_file():
        raise whole.BenchError(f"{Path(path).name}: no waveform written")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise whole.BenchError(f"{Path(path).name}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 3 or data.shape[0] < 100:
        raise whole.BenchError(f"{Path(path).name}: expected time, vod and online columns")
    return data[:, 0], data[:, 1], data[:, 2]


def offsets(time, vod, online):
    """Input-referred offset of each half in each of its online windows,
    over the settled end of the window, keyed (half, read)."""
    edges = pingpong_post.boundaries(list(time), list(online))
    planned = [TSYNC + k * THALF for k in (0, 2, 3, 4)]
    if len(edges) != BOUNDARIES or any(abs(edge - plan) > TIMING for edge, plan in zip(edges, planned)):
        found = ", ".join(f"{edge * 1e6:.2f}" for edge in edges)
        raise whole.BenchError(f"boundaries at {found} us where the schedule has {BOUNDARIES} near "
                               + ", ".join(f"{plan * 1e6:.2f}" for plan in planned))
    middle = (np.max(online) + np.min(online)) / 2
    found = {}
    for (half, read), stop in zip(WINDOWS, edges[1:] + [time[-1]]):
        start = stop - WINDOW
        level = whole.time_average(time, online, start, stop - GUARD)
        if (level > middle) != (half == 2):
            raise whole.BenchError(f"A{half} is not online from {start * 1e6:.2f} us to {stop * 1e6:.2f} us")
        found[(half, read)] = whole.time_average(time, vod, start, stop - GUARD) / NOISE_GAIN
    return found


def figures(raw, zero):
    """Residuals in uV from the offsets of the run with the raw offset and
    of the run without it."""
    found = {}
    for half in (1, 2):
        found[f"residual_a{half}_uv"] = (raw[(half, "first")] - zero[(half, "first")]) * 1e6
        found[f"settling_a{half}_uv"] = (raw[(half, "first")] - raw[(half, "settled")]) * 1e6
        found[f"gain_residual_a{half}_uv"] = (raw[(half, "settled")] - zero[(half, "settled")]) * 1e6
        found[f"offset_zero_a{half}_uv"] = zero[(half, "first")] * 1e6
    # Magnitudes, since a negative figure would meet a row's lone max by its sign.
    for name in ("settling", "gain_residual", "residual"):
        found[f"{name}_uv"] = max(abs(found[f"{name}_a1_uv"]), abs(found[f"{name}_a2_uv"]))
    return found


def measure(env):
    folder = Path(env["SIGNOFF_DIR"])
    read = {}
    for name, level in (("raw", RAW), ("zero", 0.0)):
        wave = f"residual_{name}_wave.txt"
        whole.run(env, deck(env, level, wave), f"residual_{name}")
        read[name] = offsets(*read_wave(folder / wave))
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: ngspice took {used.ru_utime + used.ru_stime:.1f} s of CPU for two runs of {TSTOP * 1e6:.1f} us")
    return figures(read["raw"], read["zero"])


if __name__ == "__main__":
    whole.main(measure)
