# ============================================================================
# records.py  model records too long for CI, written to doc
# ============================================================================

import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import textwrap
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import moipong  # noqa: E402
import netlist  # noqa: E402
import whole  # noqa: E402

CONFIG   = "signoff/moipong.toml"
CORNERS  = ["tt", "ss_cold", "ss_hot", "ff_hot"]
RUNS     = ROOT / "build/model/records"
RECORDS  = ROOT / "doc/model_records.rst"
PLOT     = ROOT / "doc/model_noise_clock.png"
CLOCKS   = np.logspace(math.log10(3e3), math.log10(300e3), 41)
BAND     = (0.5, 100.0)
PARALLEL = 2
STRETCH_UV = 1.0

# Linearity sweep of the static closed loop, A1 online. The output range is
# taken as 0.2 V to 0.8 V on each output around 0.5 V, +-0.6 V differential.
# The sweep stops at 45 mV of input, because at 46 mV the tight tolerances
# below lost convergence while the output stage was still linear.
SWEEP_IN   = 45e-3
SWEEP_STEP = 0.5e-3
RANGE_OUT  = 0.6
FLOOR_DB   = 80.0

# The error voltage at the summing nodes is a few uV over the whole range,
# so the sweep runs far tighter than the project's default tolerances.
TIGHT = "option reltol=1e-8 vntol=1e-12 abstol=1e-15"


class RecordError(RuntimeError):
    pass


def commit():
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, cwd=ROOT)
    # The records' own outputs are left out, since an earlier step of the
    # same target rewrites them.
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                            ":!doc/model_records.rst", ":!doc/model_noise_clock.png"],
                           capture_output=True, text=True, cwd=ROOT)
    if done.returncode != 0:
        raise RecordError("not a git checkout")
    return done.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def stamp():
    return {"commit": commit(), "date": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")}


# ----------------------------------------------------------------------------
# Corner runs of the model bench
# ----------------------------------------------------------------------------

def figures_of(log):
    """The name = number lines that a bench printed."""
    found = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", log)}
    for needed in ("gain_error_delta_pp", "noise_lf_uv"):
        if needed not in found:
            raise RecordError(f"no {needed} in the bench's output")
    return found


def run_corner(corner):
    out = RUNS / f"sim_{corner}"
    done = subprocess.run(["signoff", "sim", CONFIG, "model", "--corner", corner, "--out", str(out)],
                          capture_output=True, text=True, cwd=ROOT)
    log = out / f"spec/model/{corner}/command.log"
    if done.returncode != 0 or not log.exists():
        raise RecordError(f"model bench at {corner} failed: {(done.stdout + done.stderr).strip()[-300:]}")
    return corner, figures_of(log.read_text())


def corners():
    with ThreadPoolExecutor(PARALLEL) as pool:
        results = dict(pool.map(run_corner, CORNERS))
    save("corners", stamp() | {"figures": results})


def halves_of(figures):
    """The model's parameters of both halves, back from the printed figures."""
    halves = []
    for half in (1, 2):
        def get(name, unit):
            return figures[f"{name}_a{half}_{unit}"]
        halves.append(moipong.half_from({
            "a0": 10 ** (get("a0", "db") / 20), "gm_main": get("gm_main", "us") * 1e-6,
            "gm_aux": get("gm_aux", "us") * 1e-6, "av1": 10 ** (get("av1", "db") / 20),
            "c_hold": get("c_hold", "pf") * 1e-12, "dq_inj": get("dq", "fc") * 1e-15,
            "di_leak": get("leak", "fa") * 1e-15, "white": (get("white", "nv") * 1e-9) ** 2,
            "flicker_corner": get("flicker_corner", "hz"), "sigma_hold": get("sigma_hold", "uv") * 1e-6}))
    return halves


# ----------------------------------------------------------------------------
# Noise against clock frequency
# ----------------------------------------------------------------------------

def clock():
    run = load("corners")
    figures = run["figures"]["tt"]
    halves = halves_of(figures)
    # The feedback resistors' share does not depend on the clock.
    feedback = figures["noise_lf_feedback_uv"] * 1e-6
    noise = np.hypot(moipong.noise_against_clock(halves, CLOCKS, *BAND), feedback)
    sampled = np.array([math.sqrt(np.mean([moipong.sampled_sigma(h) ** 2 / f_clk for h in halves]) * (BAND[1] - BAND[0]))
                        for f_clk in CLOCKS])
    save("clock", stamp() | {"clocks": CLOCKS.tolist(), "noise_uv": (noise * 1e6).tolist(), "sampled_uv": (sampled * 1e6).tolist()})

    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot, ticker

    figure, axes = pyplot.subplots(figsize=(6, 3.6), dpi=100)
    axes.loglog(CLOCKS / 1e3, noise * 1e6, label="model total, feedback resistors included")
    axes.loglog(CLOCKS / 1e3, sampled * 1e6, "--", label="sampled term alone")
    axes.axhline(1.0, color="grey", linewidth=0.8)
    axes.axvline(30.0, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xlabel("phase clock (kHz)")
    axes.set_ylabel("noise 0.5 Hz to 100 Hz (uV rms)")
    axes.set_title("Input noise against clock, model at tt", fontsize=10)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    axes.xaxis.set_major_formatter(ticker.ScalarFormatter())
    axes.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_yticks([0.3, 0.5, 1, 2, 3])
    figure.text(0.01, 0.01, f"model bench at tt, {run['date']}, commit {run['commit']}, model/records.py", fontsize=6, color="grey")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(PLOT)


# ----------------------------------------------------------------------------
# Linearity of the static closed loop
# ----------------------------------------------------------------------------

def linearity_analyses(vdd):
    return "\n".join([whole.settle_holds(vdd), TIGHT, "set numdgt=12",
                      f"dc vdiff {-SWEEP_IN:g} {SWEEP_IN:g} {SWEEP_STEP:g}",
                      "let od = v(outp) - v(outn)", "let err = v(xdut.sum_p) - v(xdut.sum_n)",
                      "set wr_singlescale", "set wr_vecnames", "wrdata linearity.txt od err"])


def deviation(vin, vout, span):
    """Largest deviation from the best-fit line over |vout| <= span, in
    percent of the full differential output range 2 span."""
    keep = np.abs(vout) <= span
    if keep.sum() < 5:
        raise RecordError("too few sweep points inside the output range")
    slope, offset = np.polyfit(vin[keep], vout[keep], 1)
    return np.max(np.abs(vout[keep] - (slope * vin[keep] + offset))) / (2 * span) * 100


def model_transfer(vout, error, g0):
    """The closed loop from the incremental open-loop gain along the sweep,
    A = d vout / d error, through G = G0 / (1 + (1 + G0) / A)."""
    a_inc = np.gradient(vout) / np.gradient(error)
    gain = moipong.closed_loop_gain(g0, np.abs(a_inc))
    vin = np.concatenate([[0.0], np.cumsum(np.diff(vout) / ((gain[1:] + gain[:-1]) / 2))])
    return vin - np.interp(0.0, vout, vin), a_inc


def linearity():
    source = RUNS / "sim_tt/spec/model/tt"
    for name in ("header.spice", "cells.spice"):
        if not (source / name).exists():
            raise RecordError(f"{source / name}: run the corners record first")
    folder = RUNS / "linearity"
    folder.mkdir(parents=True, exist_ok=True)
    env = {"SIGNOFF_HEADER": str(source / "header.spice"), "SIGNOFF_NETLIST": str(source / "cells.spice"),
           "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "SIGNOFF_CORNER": "tt"}
    probed = whole.probed_core(netlist.read_file(env["SIGNOFF_NETLIST"]))
    whole.run(env, whole.deck(env, linearity_analyses(1.8), probed), "linearity")
    data = np.loadtxt(folder / "linearity.txt", skiprows=1)
    if data.ndim != 2 or data.shape[1] != 3:
        raise RecordError("linearity.txt: expected the sweep, output and error columns")
    vin, vout, error = data.T
    g0 = load("corners")["figures"]["tt"]["g0_vv"]
    model_in, a_inc = model_transfer(vout, error, g0)
    keep = np.abs(vout) <= RANGE_OUT
    save("linearity", stamp() | {
        "range_v": RANGE_OUT,
        "transistors_pct": deviation(vin, vout, RANGE_OUT),
        "model_pct": deviation(model_in, vout, RANGE_OUT),
        "a_inc_min_db": float(20 * np.log10(np.min(np.abs(a_inc[keep])))),
        "reached_v": [float(vout.min()), float(vout.max())],
        "linear_v": linear_span(vout, a_inc)})


def linear_span(vout, a_inc):
    """Differential output levels, low and high, inside which the incremental
    open-loop gain stays above FLOOR_DB."""
    good = 20 * np.log10(np.abs(a_inc)) >= FLOOR_DB
    centre = int(np.argmin(np.abs(vout)))
    if not good[centre]:
        raise RecordError(f"open-loop gain under {FLOOR_DB:g} dB at zero output")
    low = centre
    while low > 0 and good[low - 1]:
        low -= 1
    high = centre
    while high < len(vout) - 1 and good[high + 1]:
        high += 1
    return [float(vout[low]), float(vout[high])]


# ----------------------------------------------------------------------------
# Records file
# ----------------------------------------------------------------------------

def save(name, content):
    RUNS.mkdir(parents=True, exist_ok=True)
    (RUNS / f"{name}.json").write_text(json.dumps(content, indent=1))


def load(name):
    path = RUNS / f"{name}.json"
    if not path.exists():
        raise RecordError(f"{path}: record {name} not run yet")
    return json.loads(path.read_text())


def write():
    found = {name: load(name) for name in ("corners", "clock", "linearity")}
    figures = found["corners"]["figures"]
    widths = [9, 8, 8, 8, 9, 8, 9, 10]
    rule = "   " + "  ".join("=" * width for width in widths)

    def row(cells):
        return "   " + "  ".join(f"{cell:<{width}s}" for cell, width in zip(cells, widths)).rstrip()

    heading = "\n".join([row(["Corner", "uV rms", "uV rms", "uV rms", "nV/rtHz", "nV/rtHz", "Hz", "pp"]),
                         row(["", "total", "amplif.", "feedback", "sampled", "white", "corner", "gain delta"])])
    rows = "\n".join(row([corner, f"{figures[corner]['noise_lf_uv']:.3f}", f"{figures[corner]['noise_lf_amplifier_uv']:.3f}",
                          f"{figures[corner]['noise_lf_feedback_uv']:.3f}",
                          f"{figures[corner]['sampled_density_nv']:.1f}", f"{figures[corner]['white_a1_nv']:.2f}",
                          f"{figures[corner]['flicker_corner_a1_hz']:.0f}", f"{figures[corner]['gain_error_delta_pp']:.2e}"])
                     for corner in CORNERS)
    over = [corner for corner in CORNERS if figures[corner]["noise_lf_uv"] > STRETCH_UV]
    missed = (f"The stretch limit of {STRETCH_UV:g} uV rms is missed at {', '.join(over)}." if over
              else f"The stretch limit of {STRETCH_UV:g} uV rms is met at every corner.")
    clocks = found["clock"]
    marks = [3e3, 10e3, 30e3, 100e3, 300e3]
    clock_rows = "\n".join(f"   {mark / 1e3:<6.0f}  {np.interp(math.log(mark), np.log(clocks['clocks']), clocks['noise_uv']):<8.3f}  "
                           f"{np.interp(math.log(mark), np.log(clocks['clocks']), clocks['sampled_uv']):.3f}" for mark in marks)
    lin = found["linearity"]
    text = f""".. Generated by model/records.py (make model-records); do not edit.

Model records
=============

These records come from the behavioural model and runs too long for CI. They
are generated by model/records.py and are rewritten by ``make model-records``.
Every noise figure is an estimate from .noise in the static states, with the
sampled auto-zero noise added by the model.

1. Noise from 0.5 Hz to 100 Hz at the corners
---------------------------------------------

The model bench ran once at each corner (``signoff sim signoff/moipong.toml
model --corner ...``, {found['corners']['date']}, commit {found['corners']['commit']}).
The table gives the integrated input noise from 0.5 Hz to 100 Hz of the
whole part (the figure of the specification's stretch row, noise_lf_uv), of
the amplifier without the feedback resistors and of the feedback resistors
alone, the low-frequency density of the sampled term, the white density and flicker
corner of A1 online, and the model's gain error against the transistors
(gain_error_delta_pp). {missed}

{rule}
{heading}
{rule}
{rows}
{rule}

2. Noise against clock frequency
--------------------------------

The parameters of the tt run above were put through the model at phase clocks
from 3 kHz to 300 kHz ({clocks['date']}, commit {clocks['commit']}). The model
assumes that the auto-zero loop settles within each half-period and that the
sampled variance does not change with the clock. Neither was simulated away
from 30 kHz. The plot is doc/model_noise_clock.png.
The table gives the integrated noise at a few clocks, the total with the
feedback resistors and the sampled term alone.

   ======  ========  ========
   kHz     uV rms    uV rms
   clock   total     sampled
   ======  ========  ========
{clock_rows}
   ======  ========  ========

3. Static linearity
-------------------

The static closed loop with A1 online was swept by DC at tt from
{-SWEEP_IN * 1e3:g} mV to {SWEEP_IN * 1e3:g} mV of differential input
({lin['date']}, commit {lin['commit']}), with tolerances of {TIGHT.split()[1]}.
Over a differential output of -{lin['range_v']:g} V to {lin['range_v']:g} V the
transistors' output deviates from its best-fit straight line by at most
{lin['transistors_pct']:.2g} % of the output range. The model, fed with the
incremental open-loop gain along the same sweep (at least
{lin['a_inc_min_db']:.1f} dB in that range), gives {lin['model_pct']:.2g} %.
The sweep reached {lin['reached_v'][0]:.3f} V to {lin['reached_v'][1]:.3f} V
of differential output, and the incremental open-loop gain stays above
{FLOOR_DB:g} dB from {lin['linear_v'][0]:.3f} V to {lin['linear_v'][1]:.3f} V.
This is the static deviation from a straight line, not
a distortion figure of the clocked amplifier.
"""
    RECORDS.write_text(wrapped(text))


def wrapped(text):
    """Paragraphs filled to 78 columns; titles, tables and comments kept."""
    blocks = []
    for block in text.split("\n\n"):
        lines = block.split("\n")
        keep = block.startswith(("..", "   ")) or any(set(line) <= set("=-") and line for line in lines)
        blocks.append(block if keep else textwrap.fill(" ".join(lines), 78, break_on_hyphens=False))
    return "\n\n".join(blocks)


def main():
    steps = {"corners": corners, "clock": clock, "linearity": linearity, "write": write}
    parser = argparse.ArgumentParser(description="model records")
    parser.add_argument("steps", nargs="+", choices=list(steps))
    for step in parser.parse_args().steps:
        try:
            steps[step]()
        except (RecordError, whole.BenchError, netlist.NetlistError, moipong.ModelError, KeyError) as error:
            print(f"Error in {step}: {error}")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
