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
import netlist  # noqa: E402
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
        # the density plot is the current one after noise
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata noise_density.txt all",
    ])


def totals(table):
    """Each device's own total, leaving out its components.

    MOSFET components end in .id, .1overf and so on, resistor components in
    _thermal and _1overf; a component's name is its device's plus one part.
    """
    devices = {name[len("onoise") + 1:]: value for name, value in table.items()
               if name.startswith(("onoise_", "onoise.")) and name != "onoise_spectrum"}
    found = {}
    for name, value in devices.items():
        parents = {name.rsplit(mark, 1)[0] for mark in "._" if mark in name}
        if parents & devices.keys():
            continue
        found[name] = value
    if not found:
        raise whole.BenchError("no device noise in the noise plot")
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
    """wrdata with vector names: a header line, then one row at 100 kHz."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) != 2 or len(lines[0]) != len(lines[1]):
        raise whole.BenchError(f"{path}: expected a header and one row of noise densities")
    return {name: float(value) for name, value in zip(lines[0], lines[1])}


def measure(env):
    vdd = float(env["SIGNOFF_VDD"])
    folder = Path(env["SIGNOFF_DIR"])
    probed = whole.probed_core(netlist.read_file(env["SIGNOFF_NETLIST"]))
    text = whole.deck(env, analyses(vdd), probed)
    whole.run(env, text, "noise")
    table = read(folder / "noise_density.txt")
    for needed in ("onoise_spectrum", "inoise_spectrum"):
        if needed not in table:
            raise whole.BenchError(f"no {needed} in the noise plot")
    devices = totals(table)
    amplifier, feedback = split(devices, table["onoise_spectrum"], table["inoise_spectrum"])
    print("noise figures are an estimate from .noise in the static A1-online state")
    return {"vn_100k_nv": amplifier * 1e9, "vn_feedback_nv": feedback * 1e9,
            "vn_total_nv": table["inoise_spectrum"] * 1e9}


if __name__ == "__main__":
    whole.main(measure)
