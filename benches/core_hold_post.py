# ============================================================================
# core_hold_post.py  hold-pair steps of both halves from core_hold
# ============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from startup_post import first_fall, read  # noqa: E402

BEFORE = 20e-9    # ahead of the az edge, while the loop still holds the pair
AFTER  = 2e-6     # past the hand-over that follows the hold


def level(time, values, at):
    if not time[0] <= at <= time[-1]:
        raise ValueError(f"{at * 1e6:.3f} us lies outside the run")
    return float(np.interp(at, time, values))


def step(time, control, pair):
    """Change of a hold pair's differential level across its first hold."""
    edge = first_fall(time, control)
    return level(time, pair, edge + AFTER) - level(time, pair, edge - BEFORE)


def figures(table):
    time = table["time"]
    found = {"hold_step_a1_uv": step(time, table["v(az1)"], table["hold_a1"]) * 1e6,
             "hold_step_a2_uv": step(time, table["v(az2)"], table["hold_a2"]) * 1e6}
    found["hold_step_uv"] = max(abs(found["hold_step_a1_uv"]), abs(found["hold_step_a2_uv"]))
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(read(folder / "core_hold.txt"))
    except (OSError, ValueError, KeyError) as error:
        print(f"Error: core_hold data unusable: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
