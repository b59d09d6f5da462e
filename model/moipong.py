# ============================================================================
# moipong.py  behavioural model of the ping-pong auto-zeroed stage
# ============================================================================

import dataclasses
import math

import numpy as np
from scipy import integrate


class ModelError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------
# Every voltage is differential. Noise densities are one-sided and referred
# to the amplifier's differential input. sigma_hold is the rms of the
# differential hold-pair voltage that one auto-zero leaves, as sampled on
# C_H, before the auxiliary pair refers it to the input.

# name: (lowest, highest) of an accepted value
HALF_RANGES = {
    "a0":             (1.0,     1e9),
    "gm_main":        (1e-9,    1.0),
    "gm_aux":         (1e-10,   1.0),
    "av1":            (1.0,     1e9),
    "c_hold":         (1e-15,   1e-9),
    "dq_inj":         (-1e-12,  1e-12),
    "di_leak":        (-1e-6,   1e-6),
    "white":          (1e-22,   1e-12),
    "flicker_corner": (0.0,     1e9),
    "sigma_hold":     (0.0,     1.0),
}

SHARED_RANGES = {
    "g0":    (0.1,  1e4),
    "f_clk": (1.0,  1e9),
}

# Switching terms of one half, both from the static deck of that half
# online. Both are signed.
SWITCHING_RANGES = {
    "sensitivity": (-1e6,  1e6),
    "tracking":    (-0.1,  0.1),
}


def _check(owner, values, ranges):
    for name, (lowest, highest) in ranges.items():
        value = values.get(name)
        if value is None:
            raise ModelError(f"{owner}: parameter {name} missing")
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
            raise ModelError(f"{owner}: parameter {name} is {value!r}, not a number")
        if not math.isfinite(value):
            raise ModelError(f"{owner}: parameter {name} is {value}")
        if not lowest <= value <= highest:
            raise ModelError(f"{owner}: parameter {name} = {value:g} outside {lowest:g} to {highest:g}")


@dataclasses.dataclass(frozen=True)
class Half:
    """One transconductor with its hold pair."""
    a0:             float   # loaded open-loop DC gain with this half online, V/V
    gm_main:        float   # main pair, one side, S
    gm_aux:         float   # auxiliary pair, one side, S
    av1:            float   # first-stage gain, V/V
    c_hold:         float   # one hold node, F
    dq_inj:         float   # charge the two S_fb leave, p side minus n side, C
    di_leak:        float   # leakage out of the pair, p side minus n side, A
    white:          float   # white density of the half online, V^2/Hz
    flicker_corner: float   # Hz
    sigma_hold:     float   # sampled hold-pair noise, V rms

    def __post_init__(self):
        _check("half", dataclasses.asdict(self), HALF_RANGES)


@dataclasses.dataclass(frozen=True)
class Shared:
    g0:    float   # Rf / (Rin + Rs), measured
    f_clk: float   # phase clock, Hz

    def __post_init__(self):
        _check("shared", dataclasses.asdict(self), SHARED_RANGES)


@dataclasses.dataclass(frozen=True)
class Switching:
    """How the online half's held correction follows the output."""
    sensitivity: float   # output per hold-pair differential, closed loop, V/V
    tracking:    float   # hold-pair differential per output while online, V/V

    def __post_init__(self):
        _check("switching", dataclasses.asdict(self), SWITCHING_RANGES)


def _from(kind, values, ranges, record):
    """A parameter record from a mapping, refusing absent or unknown names."""
    unknown = set(values) - set(ranges)
    if unknown:
        raise ModelError(f"{kind}: unknown parameters {', '.join(sorted(unknown))}")
    _check(kind, values, ranges)
    return record(**{name: float(values[name]) for name in ranges})


def half_from(values):
    return _from("half", values, HALF_RANGES, Half)


def shared_from(values):
    return _from("shared", values, SHARED_RANGES, Shared)


def switching_from(values):
    return _from("switching", values, SWITCHING_RANGES, Switching)


# ----------------------------------------------------------------------------
# Closed-loop gain
# ----------------------------------------------------------------------------

def closed_loop_gain(g0, a0):
    """G = G0 / (1 + (1 + G0) / A0)"""
    return g0 / (1 + (1 + g0) / a0)


def gain_error_pct(g0, a0):
    """Signed, negative when the gain falls short of G0."""
    return (closed_loop_gain(g0, a0) / g0 - 1) * 100


# At each hand-over the fold nodes of the half going online step from its
# hold levels to the Miller inputs, which carry the output stage's drive.
# Capacitance across the open S_fb and the wiring carries a share of that
# step onto the hold pair, so the held correction follows the output while
# the half is online, and the output follows the correction in turn.

def tracking_gain(gain, switching):
    """G_sw = G / (1 - S_h k_h), S_h = dV_od / dV_hold, k_h = dV_hold / dV_od"""
    return gain / (1 - switching.sensitivity * switching.tracking)


def switching_gain_error_pct(g0, a0, switching):
    """Signed gain error of a half online with ping-pong running."""
    return (tracking_gain(closed_loop_gain(g0, a0), switching) / g0 - 1) * 100


def worst_delta_pp(model_errors, transistor_errors):
    """The difference, model minus transistors, of largest magnitude, with its sign."""
    if len(model_errors) != len(transistor_errors) or not model_errors:
        raise ModelError("gain errors of model and transistors do not pair up")
    deltas = [m - t for m, t in zip(model_errors, transistor_errors)]
    if not all(map(math.isfinite, deltas)):
        raise ModelError("a gain error is not a number")
    return max(deltas, key=abs)


# ----------------------------------------------------------------------------
# Offset and droop
# ----------------------------------------------------------------------------

def ratio(half):
    return half.gm_aux / half.gm_main


def aux_gain(half):
    """A_aux = (gm_aux / gm_main) A_v1"""
    return ratio(half) * half.av1


def residual_offset(half, v_raw):
    """V_res = V_os,raw / (1 + A_aux) + (dQ_inj / C_H)(gm_aux / gm_main)"""
    return v_raw / (1 + aux_gain(half)) + injection_offset(half)


def injection_offset(half):
    return half.dq_inj / half.c_hold * ratio(half)


def droop_rate(half):
    """dV/dt = dI_leak / C_H (gm_aux / gm_main), input-referred, V/s"""
    return half.di_leak / half.c_hold * ratio(half)


def droop(half, time=1e-3):
    return droop_rate(half) * time


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------
# The halves alternate every half-period, so the online offset is a
# staircase of independent samples, each held for T/2.

def sampled_sigma(half):
    """Sampled auto-zero noise referred to the input, V rms."""
    return half.sigma_hold * ratio(half)


def sampled_density(frequency, sigma, f_clk):
    """Hold of T/2 with variance sigma^2: S(f) = sigma^2 / f_clk sinc^2(f T/2)"""
    hold = 0.5 / f_clk
    return sigma ** 2 / f_clk * np.sinc(np.asarray(frequency) * hold) ** 2


def flicker_shaping(frequency, f_clk):
    """|1 - exp(-s T_hold)|^2 with T_hold = T/2"""
    hold = 0.5 / f_clk
    return np.abs(1 - np.exp(-2j * np.pi * np.asarray(frequency) * hold)) ** 2


def online_density(frequency, half, f_clk):
    """White noise plus flicker shaped by the auto-zero."""
    frequency = np.asarray(frequency, dtype=float)
    flicker = half.white * half.flicker_corner / frequency
    return half.white + flicker * flicker_shaping(frequency, f_clk)


def density(frequency, halves, f_clk):
    """Total input-referred density, V^2/Hz, averaged over the two halves."""
    return np.mean([online_density(frequency, half, f_clk) + sampled_density(frequency, sampled_sigma(half), f_clk)
                    for half in halves], axis=0)


def total_density(frequency, online, half, f_clk):
    """S = S_online + S_sampled at one frequency, V^2/Hz, with S_online the
    density of the online path from .noise"""
    return online + float(sampled_density(frequency, sampled_sigma(half), f_clk))


def integrated_noise(halves, f_clk, low=0.5, high=100.0):
    """rms over low to high, V"""
    variance, _ = integrate.quad(lambda f: float(density(f, halves, f_clk)), low, high, limit=200)
    return math.sqrt(variance)


def noise_against_clock(halves, clocks, low=0.5, high=100.0):
    return np.array([integrated_noise(halves, f_clk, low, high) for f_clk in clocks])


# ----------------------------------------------------------------------------
# Ripple at the clock
# ----------------------------------------------------------------------------

def ripple(time, v_first, v_second, f_clk, kick=0.0):
    """Input-referred offset against time, the first half online in the first
    half-period and the second in the next. The kick widens each step."""
    online_second = np.mod(np.asarray(time) * f_clk, 1.0) >= 0.5
    direction = 1.0 if v_second >= v_first else -1.0
    swing = direction * ripple_amplitude(v_first, v_second, kick) / 2
    return (v_first + v_second) / 2 + np.where(online_second, swing, -swing)


def ripple_amplitude(v_first, v_second, kick=0.0):
    """Peak-to-peak of the square wave at f_clk, widened by the hand-over
    kick. The kick is measured from the settled level of the half going
    online and so already holds the step between the halves, which makes
    the sum an upper bound."""
    return abs(v_second - v_first) + abs(kick)


def ripple_fundamental(v_first, v_second, kick=0.0):
    """Amplitude of the f_clk line of a square wave"""
    return 2 / math.pi * ripple_amplitude(v_first, v_second, kick)
