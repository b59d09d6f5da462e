# ============================================================================
# noise.py  input-referred white noise at 100 kHz, an estimate from .noise
# ============================================================================
# ngspice has no periodic noise analysis, so this is the static online state
# (A1 online, A2 auto-zeroing) and the figure is labelled an estimate.

import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import whole  # noqa: E402

FREQUENCY = 100e3
FEEDBACK  = re.compile(r"^[a-z]+\.xdut\.xfb\.")
INSIDE    = re.compile(r"^[a-z]+\.xdut\.")


def analyses(vdd):
    # The default sparse solver is kept here, because KLU breaks .noise.
    return "\n".join([
        whole.settle_holds(vdd),
        "alter @vdiff[acmag] = 1",
        f"noise v(outp,outn) vdiff lin 1 {FREQUENCY:g} {FREQUENCY:g} 1",
        "setplot noise1",
        "wrdata noise_density.txt all",
    ])


def totals(names, values):
    """Each device's own total: names that are not another name plus a component suffix."""
    found = {}
    for name, value in zip(names, values):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name.removeprefix("onoise_")
        if any(device.startswith(other + "_") for other in (n.removeprefix("onoise_") for n in names if n != name)):
            continue
        found[device] = value
    return found


def split(devices, output, inputs):
    """Input-referred densities: the amplifier without feedback resistors, and those resistors."""
    if output <= 0 or inputs <= 0:
        raise whole.BenchError("no output or input noise")
    gain = output / inputs
    feedback = sum(value ** 2 for name, value in devices.items() if FEEDBACK.match(name))
    amplifier = sum(value ** 2 for name, value in devices.items() if INSIDE.match(name) and not FEEDBACK.match(name))
    if not feedback or not amplifier:
        raise whole.BenchError("no noise from the feedback network or from the amplifier")
    return math.sqrt(amplifier) / gain, math.sqrt(feedback) / gain


def read(path):
    """wrdata of the noise plot: names come from the log's vector list."""
    text = Path(path).read_text().split()
    return [float(word) for word in text]


def measure(env):
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    text = whole.deck(env, analyses(vdd) + "\ndisplay")
    log = whole.run(env, text, "noise")
    names = re.findall(r"(?m)^\s+(\S+)\s+: voltage-density", log)
    names = [name for name in names]
    numbers = read(folder / "noise_density.txt")
    # wrdata writes the frequency before every vector
    values = numbers[1::2]
    if len(values) != len(names):
        raise whole.BenchError(f"noise data holds {len(values)} values for {len(names)} vectors")
    table = dict(zip(names, values))
    devices = totals(names, values)
    amplifier, feedback = split(devices, table["onoise_spectrum"], table["inoise_spectrum"])
    print("noise figures are an estimate from .noise in the static A1-online state")
    return {"vn_100k_nv": amplifier * 1e9, "vn_feedback_nv": feedback * 1e9,
            "vn_total_nv": table["inoise_spectrum"] * 1e9}


if __name__ == "__main__":
    whole.main(measure)
