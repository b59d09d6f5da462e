# ============================================================================
# montecarlo.py  mismatch statistics of offset and droop, table and histogram
# ============================================================================
# Runs the offset bench at tt and the droop bench at ff_hot with fixed-seed
# mismatch samples through the sign-off command, and the offset bench again
# at tt at -20 C and 85 C with the same seeds for each sample's offset
# drift, then writes the statistics of each figure to doc/montecarlo.rst
# and a histogram of the offsets to doc/offset_histogram.png. 'run'
# simulates, 'report' only reads the runs.
#
# MONTECARLO_SAMPLES=2 makes a smoke run of every plan cut to that many
# samples, with its runs, table and histogram under build/montecarlo_smoke
# and never in doc/. MONTECARLO_SCHEMATIC=1 simulates the schematic core.

import datetime
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "signoff/moipong.toml"
OUT    = ROOT / "build/montecarlo"
TABLE  = ROOT / "doc/montecarlo.rst"
PLOT   = ROOT / "doc/offset_histogram.png"
CORES  = int(os.environ.get("MONTECARLO_CORES", "4"))

# Only the specification's 0.50 V of input common mode; the input-range rows
# would add two more points to each offset sample. The drift run is the
# offset bench at tt with the temperature swept; sample n has seed n at
# both temperatures, so each sample's two offsets share one mismatch draw.
PLAN = {
    "offset": {"corner": "tt", "samples": 200, "at": ["vcm=0.5"], "folder": "tt_vcm_0.5_sample_{n}",
               "figures": ["vos_a1_uv", "vos_a2_uv"]},
    "droop":  {"corner": "ff_hot", "samples": 24, "at": [], "folder": "ff_hot_sample_{n}",
               "figures": ["droop_uv"]},
    "drift":  {"bench": "offset", "corner": "tt", "samples": 200, "at": ["vcm=0.5", "temp=-20,85"],
               "temps": (-20.0, 85.0), "folder": "tt_temp_{temp:.1f}_vcm_0.5_sample_{n}",
               "figures": ["vos_a1_uv", "vos_a2_uv"]},
}
ABOUT = {"vos_a1_uv": "Input offset of A1 after one auto-zero and hold",
         "vos_a2_uv": "Input offset of A2 after one auto-zero and hold",
         "droop_uv":  "Input offset movement of the held half over 1 ms"}

# The drift figures and the offset figure that each comes from
DRIFT = {"drift_a1_uv_per_c": "vos_a1_uv", "drift_a2_uv_per_c": "vos_a2_uv"}
UNITS = {name: "uV/C" for name in DRIFT}

# Offset drift given in the High Temperature Precision Amplifier paper, for
# comparison only; the specification sets no drift limit.
PAPER_DRIFT = 0.2


class MonteCarloError(ValueError):
    pass


def setup(environ=os.environ):
    """The plan, run folder, outputs and netlist choice of this run."""
    schematic = environ.get("MONTECARLO_SCHEMATIC", "0")
    if schematic not in ("0", "1"):
        raise MonteCarloError(f"MONTECARLO_SCHEMATIC={schematic}, not 0 or 1")
    chosen = {"plan": PLAN, "out": OUT, "table": TABLE, "plot": PLOT, "schematic": schematic == "1"}
    samples = environ.get("MONTECARLO_SAMPLES")
    if samples is None:
        return chosen
    if not samples.isdigit() or int(samples) < 2:
        raise MonteCarloError(f"MONTECARLO_SAMPLES={samples}, not a count of at least 2")
    smoke = ROOT / "build/montecarlo_smoke"
    return chosen | {"plan": {name: plan | {"samples": int(samples)} for name, plan in PLAN.items()}, "out": smoke,
                     "table": smoke / "montecarlo.rst", "plot": smoke / "offset_histogram.png"}


# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

def summary(values):
    """Mean, sample sigma (as the sign-off's 3sigma statistic), |mean| + 3 sigma and the worst sample."""
    if len(values) < 2:
        raise MonteCarloError(f"{len(values)} samples, too few for a sigma")
    if not all(isinstance(value, float) and math.isfinite(value) for value in values):
        raise MonteCarloError("a sample is not a finite number")
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return {"mean": mean, "sigma": sigma, "bound": abs(mean) + 3 * sigma,
            "worst": max(values, key=abs), "count": len(values)}


def figure_values(text, names):
    """The last value printed under each name in one run's log."""
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
        if not values:
            raise MonteCarloError(f"no {name} in the log")
        try:
            found[name] = float(values[-1])
        except ValueError:
            raise MonteCarloError(f"{name} = {values[-1]} is not a number") from None
    return found


def collect(name, plan, out=OUT, temp=None):
    """Each figure's samples, in sample order, from the run logs of one run,
    at one temperature of a swept run."""
    bench = plan.get("bench", name)
    values = {figure: [] for figure in plan["figures"]}
    for n in range(1, plan["samples"] + 1):
        log = out / name / "spec" / bench / plan["folder"].format(n=n, temp=temp) / "run.log"
        if not log.exists():
            raise MonteCarloError(f"{log}: missing, so sample {n} of {plan['samples']} did not run")
        try:
            found = figure_values(log.read_text(), plan["figures"])
        except MonteCarloError as error:
            raise MonteCarloError(f"{log}: {error}") from None
        for figure, value in found.items():
            values[figure].append(value)
    extra = out / name / "spec" / bench / plan["folder"].format(n=plan["samples"] + 1, temp=temp)
    if extra.exists():
        raise MonteCarloError(f"{extra} exists, so the run holds more samples than {plan['samples']}")
    return values


def drift(plan, out=OUT):
    """Each sample's offset change per degree, hot minus cold, in uV/C."""
    cold, hot = plan["temps"]
    if hot <= cold:
        raise MonteCarloError(f"temperatures {cold:g} C and {hot:g} C are not in rising order")
    low, high = collect("drift", plan, out, temp=cold), collect("drift", plan, out, temp=hot)
    return {name: [(b - a) / (hot - cold) for a, b in zip(low[figure], high[figure])] for name, figure in DRIFT.items()}


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def command(name, plan, out=OUT, schematic=False):
    words = ["signoff", "sim", CONFIG, plan.get("bench", name), "--corner", plan["corner"], "--samples", str(plan["samples"])]
    for setting in plan["at"]:
        words += ["--at", setting]
    if schematic:
        words.append("--schematic")
    return words + ["-j", str(CORES), "--out", str((out / name).relative_to(ROOT))]


def source():
    """The last commit of the circuit files, and whether they had changed since, at the start of the run."""
    head = subprocess.run(["git", "log", "-1", "--format=%h", "--", "ip"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "ip"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    if not head:
        raise MonteCarloError("git names no commit of ip/")
    return head + (" with uncommitted changes" if changed else "")


def run(chosen):
    out = chosen["out"]
    out.mkdir(parents=True, exist_ok=True)
    started = datetime.date.today().isoformat()
    lines = [f"date = {started}", f"commit = {source()}"]
    for bench, plan in chosen["plan"].items():
        words = command(bench, plan, out, chosen["schematic"])
        print(" ".join(words), flush=True)
        done = subprocess.run(words, cwd=ROOT, capture_output=True, text=True)
        (out / f"{bench}.log").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise MonteCarloError(f"{bench}: signoff sim exited with {done.returncode}; see {out / bench}.log")
        lines.append(f"command_{bench} = {' '.join(words)}")
    (out / "source.txt").write_text("\n".join(lines) + "\n")


def provenance(out=OUT, plan=PLAN):
    """Date, commit, commands and netlist of the last run."""
    path = out / "source.txt"
    if not path.exists():
        raise MonteCarloError(f"{path}: missing, so the run's date and commit are unknown")
    found = dict(line.split(" = ", 1) for line in path.read_text().splitlines() if " = " in line)
    for bench in plan:
        log = (out / f"{bench}.log").read_text() if (out / f"{bench}.log").exists() else ""
        netlist = re.search(r"(?m)^Not a sign-off\. (.*?); runs in", log)
        if not netlist or f"command_{bench}" not in found:
            raise MonteCarloError(f"{out / bench}.log or its command is missing, so its netlist is unknown")
        found[f"netlist_{bench}"] = netlist[1]
    if "date" not in found or "commit" not in found:
        raise MonteCarloError(f"{path}: no date or commit")
    return found


# ----------------------------------------------------------------------------
# Table and histogram
# ----------------------------------------------------------------------------

def netlists(facts, plan=PLAN):
    """The netlist of each bench, as the sign-off command named it."""
    named = {bench: facts[f"netlist_{bench}"][:1].lower() + facts[f"netlist_{bench}"][1:] for bench in plan}
    if len(set(named.values())) == 1:
        return next(iter(named.values()))
    return " and ".join(f"{text} ({bench})" for bench, text in named.items())


def table(results, facts, plans=PLAN):
    rows = [("Figure", "Corner", "Samples", "Mean", "Sigma", "\\|Mean\\| + 3 sigma", "Worst sample")]
    listed = [(name, plan["corner"]) for bench, plan in plans.items() if bench != "drift" for name in plan["figures"]]
    cold, hot = plans["drift"]["temps"]
    listed += [(name, f"{plans['drift']['corner']}, {cold:g} C to {hot:g} C") for name in DRIFT]
    for name, corner in listed:
        found = results[name]
        unit, digits = UNITS.get(name, "uV"), 3 if name in DRIFT else 2
        rows.append((name, corner, str(found["count"]), f"{found['mean']:.{digits}f} {unit}", f"{found['sigma']:.{digits}f} {unit}",
                     f"{found['bound']:.{digits}f} {unit}", f"{found['worst']:.{digits}f} {unit}"))
    widths = [max(len(row[k]) for row in rows) for k in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    body = ["  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    grid = [rule, body[0], rule, *body[1:], rule]
    runs = "\n".join(f"   {facts[f'command_{bench}']}" for bench in plans)
    lines = [
        ".. Generated by benches/montecarlo.py (make montecarlo). Do not edit.",
        "",
        "1. Mismatch statistics",
        "======================",
        "",
        f"These figures come from fixed-seed mismatch samples run on {facts['date']}, with the circuit files of ip/ as of",
        f"commit {facts['commit']}, on the {netlists(facts, plans)}. The offset samples sit at 0.50 V of input",
        "common mode. `make montecarlo` runs the commands below and then writes this table.",
        "",
        "::",
        "",
        runs,
        "",
        "Sigma is the sample standard deviation, as in the sign-off's 3sigma statistic, and the worst sample is the one",
        "of largest magnitude. The statistics of each figure are given below.",
        "",
        *grid,
        "",
        "The specification holds \\|mean\\| + 3 sigma of each half's offset to 60 uV and the droop of every sample to 50 uV.",
        "doc/offset_histogram.png shows the offsets of both halves.",
        "",
        f"Each drift sample is that sample's offset at {hot:g} C minus its offset at {cold:g} C, with the same seed, over",
        f"{hot - cold:g} C. The specification sets no drift limit. For comparison, the High Temperature Precision Amplifier",
        f"paper gives {PAPER_DRIFT:g} uV/C of offset drift.",
        "",
    ]
    return "\n".join(lines)


def histogram(values, results, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5.0, 2.8), dpi=100)
    everything = values["vos_a1_uv"] + values["vos_a2_uv"]
    low, high = math.floor(min(everything)) - 1, math.ceil(max(everything)) + 1
    bins = list(range(low, high + 1))
    for name, label, colour in (("vos_a1_uv", "A1", "tab:blue"), ("vos_a2_uv", "A2", "tab:orange")):
        found = results[name]
        axis.hist(values[name], bins=bins, histtype="step", color=colour,
                  label=f"{label}: mean {found['mean']:.1f}, sigma {found['sigma']:.1f}, |mean| + 3 sigma {found['bound']:.1f} uV")
    axis.set_xlabel("input offset after auto-zero (uV)")
    axis.set_ylabel("samples")
    axis.set_title(f"Offset at tt, {results['vos_a1_uv']['count']} mismatch samples, 1 uV bins", fontsize=9)
    axis.legend(fontsize=7, loc="upper left", frameon=False)
    axis.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def report(chosen):
    plans, out = chosen["plan"], chosen["out"]
    facts = provenance(out, plans)
    values = {}
    for bench, plan in plans.items():
        if bench != "drift":
            values |= collect(bench, plan, out)
    values |= drift(plans["drift"], out)
    results = {name: summary(found) for name, found in values.items()}
    chosen["table"].write_text(table(results, facts, plans))
    histogram(values, results, chosen["plot"])
    for name, found in results.items():
        unit = UNITS.get(name, "uV")
        print(f"{name}: mean {found['mean']:.3f} {unit}, sigma {found['sigma']:.3f} {unit}, "
              f"|mean| + 3 sigma {found['bound']:.3f} {unit}, worst {found['worst']:.3f} {unit} of {found['count']}")
    print(f"wrote {chosen['table'].relative_to(ROOT)} and {chosen['plot'].relative_to(ROOT)}")


def main(argv):
    steps = argv or ["run", "report"]
    if any(step not in ("run", "report") for step in steps):
        print("usage: python3 benches/montecarlo.py [run] [report]")
        return 2
    try:
        chosen = setup()
        if "run" in steps:
            run(chosen)
        if "report" in steps:
            report(chosen)
    except (MonteCarloError, OSError) as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
