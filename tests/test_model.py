# ============================================================================
# test_model.py  model equations and model bench readers, known answers
# ============================================================================

import dataclasses
import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import moipong  # noqa: E402
import whole  # noqa: E402

# benches/model.py shares its name with the model folder, so it is loaded
# under a name of its own
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)

F_CLK = 30e3

NOMINAL = {
    "a0":             5e5,
    "gm_main":        130e-6,
    "gm_aux":         26e-6,
    "av1":            10 ** (66 / 20),
    "c_hold":         10e-12,
    "dq_inj":         0.0,
    "di_leak":        0.0,
    "white":          (25e-9) ** 2,
    "flicker_corner": 3e3,
    "sigma_hold":     80e-6,
}


def half(**changes):
    return moipong.half_from(NOMINAL | changes)


# ----------------------------------------------------------------------------
# Residual offset and droop
# ----------------------------------------------------------------------------

def test_residual_offset_of_raw_offset():
    # 2.4 mV raw, 1/5 and 66 dB: A_aux = 399, so 6.0 uV, not 1.2 uV
    found = moipong.residual_offset(half(gm_aux=26e-6, gm_main=130e-6), 2.4e-3)
    assert found == pytest.approx(6.0e-6, rel=0.03)


def test_injection_term_and_its_sign():
    # 10 fC on 10 pF is 1 mV on the pair, 200 uV at the input
    positive = half(dq_inj=10e-15)
    negative = half(dq_inj=-10e-15)
    assert moipong.injection_offset(positive) == pytest.approx(200e-6, rel=1e-6)
    assert moipong.residual_offset(negative, 0.0) == pytest.approx(-200e-6, rel=1e-6)


def test_droop_over_one_millisecond():
    # 0.5 pA on 10 pF is 50 mV/s on the pair, 10 uV at the input over 1 ms
    assert moipong.droop(half(di_leak=0.5e-12), 1e-3) == pytest.approx(10e-6, rel=1e-6)
    assert moipong.droop(half(di_leak=-0.5e-12), 1e-3) == pytest.approx(-10e-6, rel=1e-6)


# ----------------------------------------------------------------------------
# Sampled noise and ripple
# ----------------------------------------------------------------------------

def staircase(sigma, holds, points, seed=7):
    rng = np.random.default_rng(seed)
    return np.repeat(rng.normal(0.0, sigma, holds), points)


def test_sampled_noise_density_of_a_staircase():
    sigma, points = 10e-6, 8
    rate = 2 * F_CLK * points
    frequency, density = signal.welch(staircase(sigma, 40000, points), fs=rate, nperseg=8192)
    low = (frequency > 0) & (frequency < F_CLK / 20)
    measured = np.mean(density[low])
    stated = np.mean(moipong.sampled_density(frequency[low], sigma, F_CLK))
    # the stated density is sigma^2 / f_clk at low frequency
    assert stated == pytest.approx(sigma ** 2 / F_CLK, rel=0.02)
    assert measured == pytest.approx(stated, rel=0.15)


def test_sampled_noise_shape_at_the_hold_rate():
    sigma, points = 10e-6, 8
    rate = 2 * F_CLK * points
    frequency, density = signal.welch(staircase(sigma, 40000, points), fs=rate, nperseg=8192)
    near = np.abs(frequency - F_CLK) < F_CLK / 20
    # sinc^2 at f_clk with a hold of T/2 is (2/pi)^2
    assert np.mean(density[near]) == pytest.approx(sigma ** 2 / F_CLK * (2 / math.pi) ** 2, rel=0.2)


def test_ripple_fundamental_is_the_clock():
    rate, periods = 64 * F_CLK, 200
    time = np.arange(periods * 64) / rate
    wave = moipong.ripple(time, 3e-6, -1e-6, F_CLK)
    spectrum = np.abs(np.fft.rfft(wave - wave.mean())) * 2 / len(wave)
    frequency = np.fft.rfftfreq(len(wave), 1 / rate)
    assert frequency[np.argmax(spectrum)] == pytest.approx(F_CLK, rel=1e-6)
    assert spectrum.max() == pytest.approx(moipong.ripple_fundamental(3e-6, -1e-6), rel=0.01)
    assert moipong.ripple_amplitude(3e-6, -1e-6) == pytest.approx(4e-6)


def test_ripple_kick_widens_the_step():
    assert moipong.ripple_amplitude(1e-6, 2e-6, kick=3e-6) == pytest.approx(4e-6)
    assert moipong.ripple_amplitude(2e-6, 1e-6, kick=-3e-6) == pytest.approx(4e-6)


def test_flicker_suppressed_at_low_frequency():
    shaped = moipong.online_density([1.0], half(), F_CLK)[0]
    assert shaped == pytest.approx(NOMINAL["white"], rel=0.01)
    # far above the clock the shaping averages 2
    far = np.linspace(1e6, 1e6 + 4 * F_CLK, 4001)
    assert np.mean(moipong.flicker_shaping(far, F_CLK)) == pytest.approx(2.0, rel=0.01)


def test_integrated_noise_of_the_sampled_term():
    quiet = half(white=1e-22, flicker_corner=0.0, sigma_hold=80e-6)
    sigma_in = 80e-6 * 26 / 130
    expected = math.sqrt(sigma_in ** 2 / F_CLK * 99.5)
    assert moipong.integrated_noise([quiet, quiet], F_CLK) == pytest.approx(expected, rel=0.01)


# ----------------------------------------------------------------------------
# Gain error
# ----------------------------------------------------------------------------

def test_gain_error_sign():
    # G0 = 20, A0 = 1000: G = 20 / 1.021
    assert moipong.gain_error_pct(20.0, 1000.0) == pytest.approx((1 / 1.021 - 1) * 100, rel=1e-9)
    assert moipong.gain_error_pct(20.0, 1000.0) < 0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_delta_picks_largest_magnitude_with_sign(order):
    model = [-0.10, -0.35][::order]
    transistors = [0.05, -0.05][::order]
    assert moipong.worst_delta_pp(model, transistors) == pytest.approx(-0.30)
    assert moipong.worst_delta_pp(transistors, model) == pytest.approx(0.30)


def test_worst_delta_refuses_unpaired_values():
    with pytest.raises(moipong.ModelError):
        moipong.worst_delta_pp([0.1], [0.1, 0.2])
    with pytest.raises(moipong.ModelError):
        moipong.worst_delta_pp([float("nan")], [0.1])


# ----------------------------------------------------------------------------
# Refused parameters
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("changes", [
    {"c_hold": -10e-12}, {"c_hold": float("nan")}, {"a0": float("inf")},
    {"gm_main": "130u"}, {"av1": True}, {"white": 0.0}])
def test_garbled_parameter_refused(changes):
    with pytest.raises(moipong.ModelError):
        half(**changes)


def test_missing_and_unknown_parameters_refused():
    values = dict(NOMINAL)
    del values["c_hold"]
    with pytest.raises(moipong.ModelError):
        moipong.half_from(values)
    with pytest.raises(moipong.ModelError):
        moipong.half_from(NOMINAL | {"c_hld": 1e-11})
    with pytest.raises(moipong.ModelError):
        moipong.shared_from({"g0": 20.0})


def test_direct_construction_checked():
    with pytest.raises(moipong.ModelError):
        dataclasses.replace(half(), c_hold=float("nan"))


# ----------------------------------------------------------------------------
# Bench readers and arithmetic
# ----------------------------------------------------------------------------

LOG = """model_gm_main_p_x1 = 1.300000000000e-05
model_gm_main_p_x2 = 1.300000000000e-05
model_gm_main_n_x3 = 1.300000000000e-05
model_a_open = 5.318730000000e+05
model_c_hold_hp1 = 1.066830000000e-11
"""


def test_log_values_read():
    assert bench.one(LOG, "a_open") == 531873
    assert bench.one(LOG, "c_hold_hp1") == pytest.approx(1.06683e-11)
    assert bench.device_sum(LOG, "main_p", 2) == pytest.approx(2.6e-5)


@pytest.mark.parametrize("log, key", [
    (LOG, "a_first"),                                     # missing
    ("model_a_open = 5.3e+x\n", "a_open"),                # garbled
    ("model_a_open = 5.3e5, 0.0\n", "a_open"),            # complex
    ("model_a_open = 1\nmodel_a_open = 2\n", "a_open"),   # twice
])
def test_log_reader_refuses(log, key):
    with pytest.raises(whole.BenchError):
        bench.one(log, key)


def test_device_count_checked():
    with pytest.raises(whole.BenchError):
        bench.device_sum(LOG, "main_p", 5)
    with pytest.raises(whole.BenchError):
        bench.device_sum("model_gm_main_p_x1 = nan(\n", "main_p", 1)


def test_table_reader_refuses(tmp_path):
    with pytest.raises(whole.BenchError):
        bench.read_table(tmp_path / "absent.txt")
    short = tmp_path / "short.txt"
    short.write_text("frequency a\n1 2\n10 3 4\n100 5\n")
    with pytest.raises(whole.BenchError):
        bench.read_table(short)
    text = tmp_path / "text.txt"
    text.write_text("frequency a\n1 2\n10 x\n100 5\n")
    with pytest.raises(whole.BenchError):
        bench.read_table(text)


def closed_values(gain, ratio, offset=0.0):
    values = {}
    for sign, name in ((1, "plus"), (-1, "minus")):
        vid = sign * 1e-3
        arm = vid / (1 + ratio)        # the source's share of each arm
        values |= {f"id_{name}": vid, f"od_{name}": gain * vid + offset,
                   f"ap_{name}": -arm / 2, f"fp_{name}": -ratio * arm / 2,
                   f"an_{name}": arm / 2, f"fn_{name}": ratio * arm / 2}
    return values


def test_closed_loop_gain_error_known():
    gain, ratio, error = bench.closed_loop(closed_values(19.9, 20.0, offset=3e-4))
    assert gain == pytest.approx(19.9)
    assert ratio == pytest.approx(20.0)
    assert error == pytest.approx(-0.5)
    _, _, above = bench.closed_loop(closed_values(20.1, 20.0))
    assert above == pytest.approx(0.5)


def test_closed_loop_refuses_no_step():
    values = closed_values(20.0, 20.0)
    values["id_minus"] = values["id_plus"]
    with pytest.raises(whole.BenchError):
        bench.closed_loop(values)


def test_noise_fit_known():
    frequency = np.logspace(-1, 7, 81)
    density = 4e-16 * (1 + 2500 / frequency)
    white, corner = bench.white_and_corner(frequency, density)
    assert white == pytest.approx(4e-16, rel=1e-3)
    assert corner == pytest.approx(2500, rel=1e-2)


def test_noise_fit_floor_before_the_rise():
    # the input-referred density rises again near the crossover
    frequency = np.logspace(-1, 7, 81)
    density = 4e-16 * (1 + 2500 / frequency + (frequency / 2e6) ** 2)
    white, corner = bench.white_and_corner(frequency, density)
    assert white == pytest.approx(4e-16, rel=0.05)
    assert corner == pytest.approx(2500, rel=0.05)


def test_noise_fit_refuses_white_only():
    frequency = np.logspace(-1, 7, 81)
    with pytest.raises(whole.BenchError):
        bench.white_and_corner(frequency, np.full(81, 4e-16))


def test_band_rms_known_and_refused():
    frequency = np.logspace(-1, 7, 81)
    assert bench.band_rms(frequency, np.full(81, 1e-14), 0.5, 100.0) == pytest.approx(math.sqrt(1e-14 * 99.5), rel=1e-3)
    with pytest.raises(whole.BenchError):
        bench.band_rms(frequency[20:], np.full(61, 1e-14), 0.5, 100.0)


# ----------------------------------------------------------------------------
# Records arithmetic
# ----------------------------------------------------------------------------

_spec = importlib.util.spec_from_file_location("model_records", ROOT / "model/records.py")
records = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(records)


def test_deviation_of_a_cubic():
    # 20 x + c x^3 over |out| <= 0.6: the best-fit line leaves a known peak
    vin = np.linspace(-0.04, 0.04, 801)
    cubic = 20 * vin + 2000 * vin ** 3
    found = records.deviation(vin, cubic, 0.6)
    keep = np.abs(cubic) <= 0.6
    slope, offset = np.polyfit(vin[keep], cubic[keep], 1)
    expected = np.max(np.abs(cubic[keep] - slope * vin[keep] - offset)) / 1.2 * 100
    assert found == pytest.approx(expected, rel=1e-9)
    assert records.deviation(vin, 20 * vin, 0.6) < 1e-9


def test_model_transfer_of_a_constant_gain():
    vout = np.linspace(-0.9, 0.9, 180)
    error = -vout / 1e4
    vin, a_inc = records.model_transfer(vout, error, 20.0)
    assert np.allclose(np.abs(a_inc), 1e4)
    assert np.allclose(vout / vin, moipong.closed_loop_gain(20.0, 1e4), rtol=1e-9)
    assert moipong.closed_loop_gain(20.0, 1e4) < 20.0


def test_linear_span_both_ends():
    vout = np.linspace(-1.0, 1.0, 21)
    a_inc = np.full(21, 1e5)
    a_inc[:3] = 1e3
    a_inc[-2:] = 1e3
    assert records.linear_span(vout, a_inc) == pytest.approx([-0.7, 0.8])
    assert records.linear_span(-vout[::-1], a_inc[::-1]) == pytest.approx([-0.8, 0.7])


def test_printed_figures_read_and_refused():
    found = records.figures_of("gain_error_delta_pp = 0.001\nnoise_lf_uv = 0.93\n")
    assert found["noise_lf_uv"] == pytest.approx(0.93)
    with pytest.raises(records.RecordError):
        records.figures_of("gain_error_delta_pp = 0.001\n")


def test_loaded_gain_from_loop_gain():
    # T = 1e4 with G0 = 20 is A0 = 2.1e5, and the model's error is then -1/T
    a0 = bench.loaded_gain(complex(1e4, -10.0), 20.0)
    assert a0 == pytest.approx(2.1e5)
    assert moipong.gain_error_pct(20.0, a0) == pytest.approx(-100 / (1 + 1e4), rel=1e-6)
    with pytest.raises(whole.BenchError):
        bench.loaded_gain(complex(-1e4, 0.0), 20.0)
    with pytest.raises(whole.BenchError):
        bench.loaded_gain(complex(1e4, 5e3), 20.0)


# ----------------------------------------------------------------------------
# Switching terms
# ----------------------------------------------------------------------------

def switching(sensitivity=4.2, tracking=1e-4):
    return moipong.switching_from({"sensitivity": sensitivity, "tracking": tracking})


def test_tracking_gain_known():
    # G / (1 - S_h k_h) with S_h k_h = 4.2e-4
    assert moipong.tracking_gain(20.0, switching()) == pytest.approx(20.0 / (1 - 4.2e-4), rel=1e-12)


@pytest.mark.parametrize("changes, term", [
    ({}, 4.2e-4), ({"tracking": 2e-4}, 8.4e-4), ({"sensitivity": 8.4}, 8.4e-4), ({"tracking": -1e-4}, -4.2e-4)])
def test_switching_error_each_term(changes, term):
    # with A0 out of the way the error is S_h k_h / (1 - S_h k_h)
    found = moipong.switching_gain_error_pct(20.0, 1e12, switching(**changes))
    assert found == pytest.approx(term / (1 - term) * 100, rel=1e-6)


def test_switching_error_adds_to_the_loop_gain_term():
    static = moipong.gain_error_pct(20.0, 2.1e5)
    found = moipong.switching_gain_error_pct(20.0, 2.1e5, switching(tracking=-1e-5))
    assert found - static == pytest.approx(-4.2e-5 * 100, rel=0.01)


def test_switching_parameters_refused():
    with pytest.raises(moipong.ModelError):
        moipong.switching_from({"sensitivity": 4.2})
    with pytest.raises(moipong.ModelError):
        switching(tracking=float("nan"))
    with pytest.raises(moipong.ModelError):
        switching(tracking=0.5)


def test_total_density_at_100k():
    # sigma at the input 80 uV / 5 = 16 uV, held for T/2: sinc(100k / 60k)^2
    online = (20e-9) ** 2
    sampled = (16e-6) ** 2 / F_CLK * np.sinc(100e3 / (2 * F_CLK)) ** 2
    assert moipong.total_density(100e3, online, half(), F_CLK) == pytest.approx(online + sampled, rel=1e-9)
    doubled = moipong.total_density(100e3, online, half(sigma_hold=160e-6), F_CLK)
    assert doubled - online == pytest.approx(4 * sampled, rel=1e-9)


# ----------------------------------------------------------------------------
# Switching transient readers
# ----------------------------------------------------------------------------
# Boundaries after a first auto-zero of a whole period, then every half-period.
# Each window settles at G vid plus the online half's offset, and the online
# half's hold pair follows the output by its own k.

THALF = 0.5 / F_CLK


def switching_wave(signs, gain=19.99, offsets=(2e-6, -1e-6), tracks=(-2e-6, -1e-6), step_in=()):
    edges = [10e-6, 10e-6 + 2 * THALF] + [10e-6 + (3 + k) * THALF for k in range(len(signs))]
    time = np.arange(0.0, edges[-1] + THALF / 2, 20e-9)
    phase = np.searchsorted(edges, time)
    online = np.where(phase % 2 == 1, 1.8, 0.0)
    vid = np.full_like(time, 1e-3)
    vod, h1, h2 = (np.zeros_like(time) for _ in range(3))
    for k, sign in enumerate(signs):
        start, stop = edges[k + 1], edges[k + 2]
        inside = (time > start) & (time <= stop)
        owner = 2 if k % 2 == 1 else 1
        vid[inside] = sign * 1e-3
        if k in step_in:
            vid[inside & (time > (start + stop) / 2)] = -sign * 1e-3
        vod[inside] = gain * (sign * 1e-3 + offsets[owner - 1])
        (h1 if owner == 1 else h2)[inside] = tracks[owner - 1] * vod[inside] + 3e-6
    wave = {"time": list(time), "vod": list(vod), "vid": list(vid), "online": list(online)}
    arms = {"time": time, "fp": -vod / 2, "ap": -vid / 2 / 21, "fn": vod / 2, "an": vid / 2 / 21, "h1": h1, "h2": h2}
    return wave, arms


def test_switching_windows_after_the_long_auto_zero():
    wave, arms = switching_wave([1, 1, 1, -1, -1, -1, -1, 1, 1], step_in=(2, 7))
    time, online, vid = (np.asarray(wave[name]) for name in ("time", "online", "vid"))
    found = bench.windows(time, online, vid)
    # windows from the third boundary, the two with an input step left out
    assert len(found) == 6
    assert found[0][0] == pytest.approx(10e-6 + 3 * THALF, abs=30e-9)
    assert [w[2] for w in found] == [2, 2, 1, 2, 1, 1]
    assert bench.clock_frequency(found) == pytest.approx(F_CLK, rel=0.01)


def test_switching_levels_known_gain():
    wave, arms = switching_wave([1, 1, -1, -1, -1, -1, 1, 1])
    values, found = bench.switching_levels(wave, arms)
    figures = bench.pingpong_post.figures(values)
    # each half's offset drops out between its two signs
    assert figures["gain_half_x_vv"] == pytest.approx(19.99, rel=1e-6)
    assert figures["gain_half_y_vv"] == pytest.approx(19.99, rel=1e-6)


@pytest.mark.parametrize("tracks", [(-2e-6, -1e-6), (-1e-6, -2e-6)])
def test_transient_tracking_of_each_half_either_order(tracks):
    wave, arms = switching_wave([1, 1, -1, -1, -1, -1, 1, 1], tracks=tracks)
    _, found = bench.switching_levels(wave, arms)
    found_k = bench.transient_tracking(wave, arms, found)
    assert found_k[1] == pytest.approx(tracks[0], rel=1e-4)
    assert found_k[2] == pytest.approx(tracks[1], rel=1e-4)


def test_switching_needs_both_signs_of_each_half():
    wave, arms = switching_wave([1, 1, 1, 1])
    with pytest.raises(whole.BenchError):
        bench.switching_levels(wave, arms)


def test_sensitivity_from_the_nudged_clamp():
    log = ("model_sense_od_0 = 1.0e-4\nmodel_sense_held_0 = 2.0e-6\n"
           "model_sense_od_1 = -3.2e-4\nmodel_sense_held_1 = 1.02e-4\n")
    assert bench.sensitivity(log) == pytest.approx(-4.2, rel=1e-9)
    stuck = log.replace("1.02e-4", "2.5e-6")
    with pytest.raises(whole.BenchError):
        bench.sensitivity(stuck)
    with pytest.raises(whole.BenchError):
        bench.sensitivity(log.replace("model_sense_od_1 = -3.2e-4\n", ""))


# ----------------------------------------------------------------------------
# Tracking k_h from the static deck
# ----------------------------------------------------------------------------

SENSE = ("model_sense_od_0 = 1.0e-4\nmodel_sense_held_0 = 2.0e-6\n"
         "model_sense_od_1 = -3.2e-4\nmodel_sense_held_1 = 1.02e-4\n")


def tracking_log(k_h, check=None, quadrature=3.0e-8):
    check = k_h if check is None else check
    return SENSE + (f"model_check_re = {check:.6e}\nmodel_check_im = {quadrature * 0.3:.6e}\n"
                    f"model_track_re = {k_h:.6e}\nmodel_track_im = {quadrature:.6e}\n")


@pytest.mark.parametrize("k_h", [-2.5e-6, 4e-8])
def test_switching_terms_take_k_h_from_the_static_deck(k_h):
    # hold per output, with its sign, and not the output per hold of the
    # nudged clamp nor the quadrature part
    terms = bench.switching_terms(tracking_log(k_h, check=k_h * 1.01))
    assert terms.tracking == pytest.approx(k_h, rel=1e-9)
    assert terms.sensitivity == pytest.approx(-4.2, rel=1e-9)


def test_k_h_needs_a_flat_stretch():
    with pytest.raises(whole.BenchError, match="no flat stretch"):
        bench.switching_terms(tracking_log(-2.5e-6, check=-2.0e-6))
    # a k_h at the floor holds whatever its relative change
    assert bench.switching_terms(tracking_log(1e-14, check=-1e-14)).tracking == pytest.approx(1e-14)


def test_switching_terms_need_the_tracking_run():
    with pytest.raises(whole.BenchError, match="track_re"):
        bench.switching_terms(SENSE + "model_check_re = 1e-9\n")
    with pytest.raises(whole.BenchError, match="unparsed"):
        bench.switching_terms(SENSE + "model_check_re = 1e-9\nmodel_track_re = nan\n")


@pytest.mark.parametrize("half", [1, 2])
def test_static_deck_reads_the_online_halfs_own_hold_pair(half):
    # the readings found on the schematic core, main p gates on gpK
    probed = whole.probed_core(bench.netlist.read_file(ROOT / "ip/core.spice"), bench.readings())
    assert len(probed.found[f"main_p{half}"]) == 5 and len(probed.found[f"main_n{half}"]) == 5
    text = bench.analyses(1.8, half, probed)
    track = f"let track = (v(xdut.xcore.hp{half}) - v(xdut.xcore.hn{half})) / (v(outp) - v(outn))"
    assert text.count(track) == 1
    # taken in AC at 1 kHz, after the closed-loop sweep and before the transient
    before = text[:text.index(track)]
    assert bench.TRACK_F[1] == 1e3 and before.rstrip().endswith("ac lin 1 1000 1000")
    assert "wrdata closed_a" in before and "tran " not in before


def test_density_at_known_and_refused():
    frequency = np.logspace(-1, 7, 81)
    density = 4e-16 * (1 + 1e3 / frequency)
    assert bench.density_at(frequency, density, 1e5) == pytest.approx(4e-16 * 1.01, rel=1e-6)
    with pytest.raises(whole.BenchError):
        bench.density_at(frequency[:50], density[:50], 1e5)


def test_switching_deck_takes_the_pingpong_circuit(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* corner\n.param vdd=1.71\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
           "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.71"}
    monkeypatch.setattr(bench.tester, "IMAGE", tmp_path / "image.vvp")
    (tmp_path / "image.vvp").write_text("")
    text = bench.switching_deck(env)
    assert f".include {tmp_path / 'cells.spice'}" in text
    assert "xdut   vdd vss inp inn outp outn iref on1 sh1 az1 on2 sh2 az2  moipong" in text
    assert text.count("{tsync + 5.5 * thalf}") == 2
    # the corner's parameters follow the deck's own
    assert text.index(".param vdd    = 1.8") < text.index(".param vdd=1.71")
    broken = tmp_path / "pingpong.sp"
    broken.write_text(bench.PINGPONG.read_text().replace("vsn    srcn", "vneg   srcn"))
    monkeypatch.setattr(bench, "PINGPONG", broken)
    with pytest.raises(whole.BenchError):
        bench.switching_deck(env)
