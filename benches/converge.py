# ============================================================================
# converge.py  micro-volt figures at the sign-off and a tenth tolerance
# ============================================================================
# Each bench runs twice per corner through the sign-off command, once with
# the configuration's tolerances and once with reltol and vntol ten times
# tighter. The figures must agree within 1 uV. A run that fails is listed
# and fails the target.

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff/moipong.toml"
PLAN = {
    "offset": (["tt", "ss_cold", "ss_hot", "ff_hot"], ["vos_a1_uv", "vos_a2_uv"]),
    "droop": (["ff_hot"], ["droop_signed_uv"]),
}
AGREE_UV = 1.0
SAMPLES = 2
# The input-range rows would add runs at 0.40 V and 0.70 V; only the
# specification's 0.50 V is checked here.
AT = "vcm=0.5"
FOLDER = "{corner}_" + AT.replace("=", "_") + "_sample_*"


def tightened(text):
    """The configuration with every tolerance in [spice] options ten times tighter."""
    def tighter(match):
        return f"{match[1]}={float(match[2]) / 10:g}"
    options = re.search(r'(?m)^options\s*=\s*"([^"]*)"', text)
    if not options or not re.search(r"reltol=", options[1]) or not re.search(r"vntol=", options[1]):
        raise ValueError("the configuration sets no reltol and vntol in [spice] options")
    # abstol stays, because a tenth of it stalls the step at the switch
    # edges on the body-resistor nodes, and the micro-volt figures hang on
    # reltol and vntol.
    changed = re.sub(r"(reltol|vntol)=([0-9.eE+-]+)", tighter, options[1])
    return text.replace(options[0], f'options = "{changed}"')


def figures(bench, corner, names):
    """Each sample's figures, read from the run logs that the last run left."""
    logs = sorted((ROOT / f"build/signoff/moipong.sim.{bench}/spec/{bench}").glob(FOLDER.format(corner=corner) + "/run.log"),
                  key=lambda path: int(path.parent.name.rsplit("_", 1)[1]))
    if len(logs) != SAMPLES:
        raise ValueError(f"{bench} at {corner}: {len(logs)} run logs for {SAMPLES} samples")
    found = {name: [] for name in names}
    for log in logs:
        text = log.read_text()
        for name in names:
            values = re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", text)
            if not values:
                raise ValueError(f"{log}: no {name}")
            found[name].append(float(values[-1]))
    return found


def simulate(config, bench, corner):
    done = subprocess.run(["signoff", "sim", str(config.relative_to(ROOT)), bench, "--corner", corner, "--samples", str(SAMPLES),
                           "--at", AT],
                          cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        reason = next((line for line in done.stdout.splitlines() if "failed" in line), f"exit {done.returncode}")
        raise RuntimeError(f"signoff sim {bench} at {corner}: {reason}\n{done.stdout[-3000:]}{done.stderr[-2000:]}")


def main():
    tight = ROOT / "build/converge/moipong.toml"
    tight.parent.mkdir(parents=True, exist_ok=True)
    tight.write_text(tightened(CONFIG.read_text()))
    rows, worst, failures = [], 0.0, []
    for bench, (corners, names) in PLAN.items():
        for corner in corners:
            try:
                simulate(CONFIG, bench, corner)
                normal = figures(bench, corner, names)
                simulate(tight, bench, corner)
                fine = figures(bench, corner, names)
            except (RuntimeError, ValueError) as error:
                failures.append(f"{bench} at {corner}: {str(error).splitlines()[0]}")
                continue
            for name in names:
                if len(normal[name]) != len(fine[name]):
                    raise ValueError(f"{bench} {name} at {corner}: {len(normal[name])} and {len(fine[name])} values")
                for k, (a, b) in enumerate(zip(normal[name], fine[name])):
                    worst = max(worst, abs(a - b))
                    rows.append(f"{bench:8s} {corner:8s} {name:16s} sample {k + 1}  {a:10.3f}  {b:10.3f}  {abs(a - b):8.3f}")
    print("bench    corner   figure           sample   signoff uV  tenth uV   diff uV")
    print("\n".join(rows))
    print(f"worst difference = {worst:.3f} uV (limit {AGREE_UV} uV)")
    for line in failures:
        print(f"failed: {line}")
    return 0 if worst <= AGREE_UV and not failures else 1


if __name__ == "__main__":
    sys.exit(main())
