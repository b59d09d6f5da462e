# ============================================================================
# pingpong_post.py  gain, resistor ratio and gain error from window averages
# ============================================================================
# The ratio is Rf / (Rin + Rsource), measured in the same run from the
# voltage steps across each arm, which carry the same current.

import os
import re
import sys
from pathlib import Path

NAMES = ["od_plus", "od_minus", "id_plus", "id_minus", "fp_plus", "fp_minus", "ap_plus", "ap_minus",
         "fn_plus", "fn_minus", "an_plus", "an_minus", "hx_plus", "hx_minus", "hy_plus", "hy_minus"]


def read(log):
    found = {}
    for name, value in re.findall(r"(?m)^(\w+)\s*=\s*(\S+)\s*$", log):
        found[name.lower()] = float(value)
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return found


def ratio(v):
    """Rf / (Rin + Rsource) of each arm and their mean, from the steps across the arms."""
    ratio_p = (v["fp_plus"] - v["fp_minus"]) / (v["ap_plus"] - v["ap_minus"])
    ratio_n = (v["fn_plus"] - v["fn_minus"]) / (v["an_plus"] - v["an_minus"])
    return (ratio_p + ratio_n) / 2, ratio_p, ratio_n


def figures(v):
    step = v["id_plus"] - v["id_minus"]
    if abs(step) < 1e-6:
        raise ValueError(f"input step of {step:g} V is too small to measure a gain")
    ratio_mean, ratio_p, ratio_n = ratio(v)
    gains = {
        "gain_vv": (v["od_plus"] - v["od_minus"]) / step,
        "gain_half_x_vv": (v["hx_plus"] - v["hx_minus"]) / step,
        "gain_half_y_vv": (v["hy_plus"] - v["hy_minus"]) / step,
    }
    errors = {name: abs(gain / ratio_mean - 1) * 100 for name, gain in gains.items()}
    return gains | {"ratio_vv": ratio_mean, "ratio_p_vv": ratio_p, "ratio_n_vv": ratio_n,
                    "gain_error_pct": max(errors.values()), "gain_error_signed_pct": (gains["gain_vv"] / ratio_mean - 1) * 100}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(read((folder / "run.log").read_text()))
    except (OSError, ValueError, ZeroDivisionError) as error:
        print(f"Error: pingpong averages unusable: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
