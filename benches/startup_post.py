# ============================================================================
# startup_post.py  settling and first-hold times from the startup run
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

BAND       = 0.01
SETTLED    = ["bias_a1", "bias_a2", "vcmc", "cm_out", "cm_core", "cm_a1", "cm_a2"]

# Each bias current is read as its diode's gate drive, where 1 % of the
# current is about 0.5 mV at a gm/ID of 20. A band of 1 % of the voltage
# would pass currents 10 % off.
BIAS_BAND_V = 0.5e-3
ABSOLUTE    = {"bias_a1": BIAS_BAND_V, "bias_a2": BIAS_BAND_V}
THRESHOLD  = 0.9
TAIL       = 0.9
GUARD      = 0.2e-6


def read(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    data = np.loadtxt(lines[1:], ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise ValueError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns for {len(names)} names")
    return {name: data[:, k] for k, name in enumerate(names)}


def settle_time(time, values, band=BAND, absolute=None):
    """Last time the trace lies outside the band around its final value.

    The band is a share of the final value, or a fixed width where given.
    """
    final = values[-1]
    if absolute is None and final == 0:
        raise ValueError("final value is zero, so a relative band means nothing")
    width = absolute if absolute is not None else band * abs(final)
    outside = np.nonzero(np.abs(values - final) > width)[0]
    if not len(outside):
        return time[0]
    settled = time[outside[-1] + 1]
    if settled > time[0] + TAIL * (time[-1] - time[0]):
        raise ValueError("trace settles only in the last tenth of the run, so its final value is not known")
    return settled


def first_fall(time, values, threshold=THRESHOLD, after=0.0):
    """First falling crossing after a time, between samples."""
    high = values > threshold
    for k in range(1, len(time)):
        if time[k] > after and high[k - 1] and not high[k]:
            share = (values[k - 1] - threshold) / (values[k - 1] - values[k])
            return time[k - 1] + share * (time[k] - time[k - 1])
    raise ValueError("no falling edge")


def figures(table):
    # The loops are judged up to the first boundary, where A2 first holds.
    # After it every hand-over kicks the transconductor outputs, and the
    # first hold of each half is reported apart.
    time = table["time"]
    switching = first_fall(time, table["v(az2)"])
    before = time < switching - GUARD
    found = {f"settle_{name}_us": settle_time(time[before], table[name][before], absolute=ABSOLUTE.get(name)) * 1e6
             for name in SETTLED}
    found["settle_us"] = max(found.values())
    found["first_hold_a2_us"] = switching * 1e6
    found["first_hold_a1_us"] = first_fall(time, table["v(az1)"]) * 1e6
    found["first_hold_us"] = max(found["first_hold_a1_us"], found["first_hold_a2_us"])
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(read(folder / "startup.txt"))
    except (OSError, ValueError, KeyError) as error:
        print(f"Error: startup data unusable: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
