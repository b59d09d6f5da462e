# ============================================================================
# pingpong_post.py  gain, gain error and hand-over kick of a ping-pong run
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


# ----------------------------------------------------------------------------
# Hand-over kick
# ----------------------------------------------------------------------------
# Boundaries are the edges of the sequencer's online output, high with A2
# online. After each one with a constant input over the half-period that
# follows, the settled level is the mean of vod over the last fifth of that
# half-period and the kick is the largest departure from it before then.
# The first boundary after reset is left out, because the half that hands
# over there has been online since reset and never auto-zeroed.

WAVE_COLUMNS = 4
WAVE_ROWS    = 20
SETTLED      = 0.2        # last share of each half-period
BAND         = 1e-6       # settling band, input-referred
STILL        = 0.1e-6     # largest input change of a constant half-period
# The next boundary's phases move a few ns before online does, up to the
# whole tap line at a slow corner, so its kick starts inside the window and
# the settling search stops short of it.
GUARD        = 0.2e-6
DIRECTIONS   = {False: "a2_to_a1", True: "a1_to_a2"}


def read_wave(path):
    """time, vod, vid and online from the deck's wrdata, header first."""
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path.name}: not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < WAVE_ROWS + 1:
        raise ValueError(f"{path.name}: {max(len(lines) - 1, 0)} rows, fewer than {WAVE_ROWS}")
    rows = lines[1:]
    if any(len(row) != WAVE_COLUMNS for row in rows):
        raise ValueError(f"{path.name}: a row without {WAVE_COLUMNS} columns")
    try:
        data = [[float(value) for value in row] for row in rows]
    except ValueError as error:
        raise ValueError(f"{path.name}: {error}") from None
    time, vod, vid, online = (list(column) for column in zip(*data))
    # ngspice repeats a time point at some breakpoints
    if any(later < earlier for earlier, later in zip(time, time[1:])):
        raise ValueError(f"{path.name}: time runs backwards")
    return {"time": time, "vod": vod, "vid": vid, "online": online}


def boundaries(time, online):
    """Times where online crosses half its swing, either way."""
    low, high = min(online), max(online)
    if high - low < 0.1:
        raise ValueError("online never switches")
    middle = (low + high) / 2
    found = []
    for k in range(1, len(time)):
        a, b = online[k - 1] - middle, online[k] - middle
        if (a < 0) != (b < 0):
            found.append(time[k - 1] + a / (a - b) * (time[k] - time[k - 1]))
    return found


def kick(wave, start, stop, gain, band=BAND):
    """Largest output departure from the settled level after one boundary,
    and the time until the output stays within band * gain of that level."""
    time, vod = wave["time"], wave["vod"]
    tail = stop - SETTLED * (stop - start)
    settled = [(t, v) for t, v in zip(time, vod) if tail <= t <= stop]
    early = [(t, v) for t, v in zip(time, vod) if start <= t < tail]
    if len(settled) < 2 or len(early) < 2 or settled[-1][0] <= settled[0][0]:
        raise ValueError(f"half-period from {start:.4g} s to {stop:.4g} s holds too few samples")
    # time average, since ngspice's steps are uneven
    area = sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(settled, settled[1:]))
    level = area / (settled[-1][0] - settled[0][0])
    peak = max(abs(v - level) for _, v in early)
    outside = [t for t, v in zip(time, vod) if start <= t <= stop - GUARD and abs(v - level) > band * abs(gain)]
    settle = (outside[-1] - start) if outside else 0.0
    return peak, settle


def handover(wave, gain, band=BAND):
    """The worst kick of each direction and over both, input-referred and at
    the output, with the longest settling time."""
    if abs(gain) < 1:
        raise ValueError(f"gain of {gain:g} V/V cannot refer a kick to the input")
    edges = boundaries(wave["time"], wave["online"])
    middle = (min(wave["online"]) + max(wave["online"])) / 2
    worst, settles = {}, {}
    for start, stop in zip(edges[1:], edges[2:]):
        inside = [(v, o) for t, v, o in zip(wave["time"], wave["vid"], wave["online"]) if start <= t <= stop]
        inputs = [v for v, _ in inside]
        if max(inputs) - min(inputs) > STILL:
            continue
        direction = DIRECTIONS[sum(o for _, o in inside) / len(inside) > middle]
        peak, settle = kick(wave, start, stop, gain, band)
        if direction not in worst or peak > worst[direction][0]:
            worst[direction] = (peak, start)
        settles[direction] = max(settles.get(direction, 0.0), settle)
    missing = [name for name in DIRECTIONS.values() if name not in worst]
    if missing:
        raise ValueError(f"{len(edges)} boundaries and no hand-over {' or '.join(missing)} of two zeroed halves "
                         "into a constant input")
    peak, start = max(worst.values())
    found = {"handover_kick_uv": peak / abs(gain) * 1e6, "handover_kick_out_mv": peak * 1e3,
             "handover_settle_us": max(settles.values()) * 1e6, "handover_at_us": start * 1e6}
    for direction in DIRECTIONS.values():
        found[f"handover_kick_{direction}_uv"] = worst[direction][0] / abs(gain) * 1e6
        found[f"handover_settle_{direction}_us"] = settles[direction] * 1e6
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        found = figures(read((folder / "run.log").read_text()))
        found |= handover(read_wave(folder / "pingpong_wave.txt"), found["gain_vv"])
    except (OSError, ValueError, ZeroDivisionError) as error:
        print(f"Error: pingpong averages unusable: {error}")
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.7g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
