# ============================================================================
# test_measurements.py  bench arithmetic on signals with known answers
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import loops             # noqa: E402
import noise             # noqa: E402
import pingpong_post     # noqa: E402
import startup_post      # noqa: E402
import whole             # noqa: E402

# ----------------------------------------------------------------------------
# Loop crossover and phase margin
# ----------------------------------------------------------------------------


def two_pole(gain, first, second):
    frequency = np.logspace(0, 9, 721)
    s = 1j * frequency
    return frequency, gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_known_loop():
    frequency, loop = two_pole(1e4, 100.0, 2e6)
    crossing, margin = whole.crossover(frequency, loop)
    # with f >> f1, unity loop gain gives fc^2 = 2e12 (sqrt(2) - 1)
    exact_fc = math.sqrt(2e12 * (math.sqrt(2) - 1))
    exact = 180 - math.degrees(math.atan(exact_fc / 100.0) + math.atan(exact_fc / 2e6))
    assert crossing == pytest.approx(exact_fc, rel=0.01)
    assert margin == pytest.approx(exact, abs=0.5)


def test_phase_margin_halves_when_second_pole_moves():
    frequency, wide = two_pole(1e4, 100.0, 1e8)
    _, narrow_loop = two_pole(1e4, 100.0, 1e6)
    _, margin_wide = whole.crossover(frequency, wide)
    _, margin_narrow = whole.crossover(frequency, narrow_loop)
    assert margin_wide > 85
    assert margin_narrow < 60


def test_positive_feedback_refused():
    frequency, loop = two_pole(1e4, 100.0, 2e6)
    with pytest.raises(whole.BenchError):
        whole.crossover(frequency, -loop)


def test_loop_without_crossover_refused():
    frequency, loop = two_pole(0.5, 100.0, 2e6)
    with pytest.raises(whole.BenchError):
        whole.crossover(frequency, loop)


def test_unity_frequency():
    frequency, gain = two_pole(1e5, 30.0, 1e9)
    assert whole.unity(frequency, gain) == pytest.approx(3e6, rel=0.02)


def test_complex_data_garbled(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text("1 2 3\n")
    with pytest.raises((whole.BenchError, ValueError)):
        whole.read_complex(path)


# ----------------------------------------------------------------------------
# Noise split
# ----------------------------------------------------------------------------


def test_noise_totals_and_split():
    # ngspice names MOSFET parts with dots and resistor parts with underscores
    table = {"inoise_spectrum": 1.0, "onoise_spectrum": 20.0,
             "onoise_r.xdut.xfb.xrin_p.rbody": 300e-9, "onoise_r.xdut.xfb.xrin_p.rbody_thermal": 300e-9,
             "onoise.m.xdut.xcore.xa1.xinput_p.msky130_fd_pr__pfet_01v8_lvt": 400e-9,
             "onoise.m.xdut.xcore.xa1.xinput_p.msky130_fd_pr__pfet_01v8_lvt.id": 390e-9,
             "onoise.m.xdut.xcore.xa1.xinput_p.msky130_fd_pr__pfet_01v8_lvt.1overf": 90e-9,
             "onoise_rsp": 999e-9}
    devices = noise.totals(table)
    assert set(devices) == {"r.xdut.xfb.xrin_p.rbody", "m.xdut.xcore.xa1.xinput_p.msky130_fd_pr__pfet_01v8_lvt", "rsp"}
    amplifier, feedback = noise.split(devices, output=20.0, inputs=1.0)
    assert amplifier == pytest.approx(400e-9 / 20)
    assert feedback == pytest.approx(300e-9 / 20)


def test_noise_read_needs_header_and_one_row(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" frequency onoise_spectrum\n 1e5 2e-6\n")
    assert noise.read(good) == {"frequency": 1e5, "onoise_spectrum": 2e-6}
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" frequency onoise_spectrum\n 1e5\n")
    with pytest.raises(whole.BenchError):
        noise.read(garbled)


def test_noise_split_needs_both_parts():
    with pytest.raises(whole.BenchError):
        noise.split({"m.xdut.xcore.m1": 1e-8}, output=1.0, inputs=1.0)


# ----------------------------------------------------------------------------
# Ping-pong gain and gain error
# ----------------------------------------------------------------------------


def averages(gain=19.9, half_x=19.9, half_y=19.9, ratio=20.0):
    step = 1e-3
    arm = step / 2
    # sum_p - srcp falls by the step while outn - sum_p falls by ratio times it
    return {"od_plus": gain * step / 2, "od_minus": -gain * step / 2, "id_plus": step / 2, "id_minus": -step / 2,
            "fp_plus": -ratio * arm, "fp_minus": ratio * arm, "ap_plus": -arm, "ap_minus": arm,
            "fn_plus": ratio * arm, "fn_minus": -ratio * arm, "an_plus": arm, "an_minus": -arm,
            "hx_plus": half_x * step / 2, "hx_minus": -half_x * step / 2, "hy_plus": half_y * step / 2, "hy_minus": -half_y * step / 2}


def test_gain_and_ratio_known():
    found = pingpong_post.figures(averages(gain=19.9))
    assert found["gain_vv"] == pytest.approx(19.9)
    assert found["ratio_vv"] == pytest.approx(20.0)
    assert found["gain_error_pct"] == pytest.approx(0.5)
    assert found["gain_error_signed_pct"] == pytest.approx(-0.5)


def test_low_gain_is_an_error_magnitude():
    found = pingpong_post.figures(averages(gain=19.4, half_x=19.4, half_y=19.4))
    assert found["gain_error_pct"] == pytest.approx(3.0)


def test_worst_half_either_order():
    one = pingpong_post.figures(averages(half_x=19.0, half_y=19.9))
    two = pingpong_post.figures(averages(half_x=19.9, half_y=19.0))
    assert one["gain_error_pct"] == pytest.approx(5.0)
    assert two["gain_error_pct"] == pytest.approx(5.0)


def test_pingpong_log_garbled():
    with pytest.raises(ValueError):
        pingpong_post.read("od_plus = 1\nod_minus = oops\n")


# ----------------------------------------------------------------------------
# Start-up settling and first hold
# ----------------------------------------------------------------------------


def test_settle_time_of_exponential():
    time = np.linspace(0, 100e-6, 10001)
    values = 1.0 - np.exp(-time / 5e-6)
    # within 1 % after 5 us * ln(100)
    assert startup_post.settle_time(time, values) == pytest.approx(5e-6 * math.log(100), rel=0.01)


def test_settle_time_late_kick():
    time = np.linspace(0, 100e-6, 10001)
    values = np.ones_like(time)
    values[(time > 40e-6) & (time < 41e-6)] = 1.5
    assert startup_post.settle_time(time, values) == pytest.approx(41e-6, abs=0.02e-6)


def test_unsettled_trace_refused():
    time = np.linspace(0, 1, 11)
    with pytest.raises(ValueError):
        startup_post.settle_time(time, np.linspace(0, 1, 11) + np.where(time == 1, 5, 0))


def test_first_fall_ignores_rise():
    time = np.linspace(0, 10, 101)
    values = np.where((time > 2) & (time < 6), 1.8, 0.0)
    assert startup_post.first_fall(time, values) == pytest.approx(6.0, abs=0.1)


def test_startup_file_garbled(tmp_path):
    path = tmp_path / "startup.txt"
    path.write_text("time vcmc\n0 0.5\n")
    with pytest.raises(ValueError):
        startup_post.read(path)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def test_middlebrook_recovers_a_loaded_loop():
    # driver -A v_f behind Zo, load Zl: the true loop gain is A Zl / (Zo + Zl)
    gain, driver, load = 1000.0, 50e3, 20e3
    voltage_ratio = gain + driver / load
    current_ratio = (1 + gain) * load / driver
    assert whole.middlebrook(voltage_ratio, current_ratio) == pytest.approx(gain * load / (driver + load))


def single_pole(frequency, dc=1000.0, pole=100.0, second=10e6):
    s = 1j * frequency
    return dc / ((1 + s / pole) * (1 + s / second))


def test_crossover_single_pole():
    frequency = np.logspace(0, 9, 901)
    crossing, margin = whole.crossover(frequency, single_pole(frequency))
    assert crossing == pytest.approx(100e3, rel=0.02)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.01)), abs=0.5)


def test_crossover_right_half_plane_pole():
    # -K / (1 - s/p): starts at -180 deg and rises to -90 deg, stable closed
    frequency = np.logspace(-3, 9, 1201)
    s = 1j * frequency
    gain = -1000.0 / (1 - s / 100.0) / (1 + s / 10e6)
    crossing, margin = whole.crossover(frequency, gain)
    assert crossing == pytest.approx(100e3, rel=0.02)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.01)), abs=0.5)


def test_crossover_rejects_positive_feedback():
    frequency = np.logspace(0, 9, 901)
    with pytest.raises(whole.BenchError):
        whole.crossover(frequency, single_pole(frequency) * np.exp(1j * math.pi / 2 * 1.5))


def test_settle_time_fixed_band():
    time = np.linspace(0, 50e-6, 5001)
    values = 0.8 - 0.1 * np.exp(-time / 2e-6)
    # 0.5 mV of 0.8 V is reached later than 1 % of it
    assert startup_post.settle_time(time, values, absolute=0.5e-3) == pytest.approx(2e-6 * math.log(200), rel=0.01)
    assert startup_post.settle_time(time, values) == pytest.approx(2e-6 * math.log(0.1 / 0.008), rel=0.01)


# ----------------------------------------------------------------------------
# Saturation margin and first-stage gain
# ----------------------------------------------------------------------------
# 4 kT/q is 123.45 mV at 85 C and 87.27 mV at -20 C.

MARGIN_LOG = """saturation xsink 0.1546 0.0718 1.6e-06
saturation xsource -0.300 -0.150 -1.6e-06
saturation xoff 0.010 0.050 1e-13
"""


def test_margin_counts_from_the_larger_edge():
    hot = loops.margins(MARGIN_LOG, 85)
    assert hot["xsink"] == pytest.approx(154.6 - 123.45, abs=0.02)
    assert hot["xsource"] == pytest.approx(150.0, abs=1e-6)
    assert "xoff" not in hot
    cold = loops.margins(MARGIN_LOG, -20)
    assert cold["xsink"] == pytest.approx(154.6 - 87.27, abs=0.02)
    # vdsat above 4 kT/q is the edge
    assert loops.margins("saturation xwide 0.2 0.15 1e-6\n", -20)["xwide"] == pytest.approx(50.0, abs=1e-6)


def test_margin_needs_devices_and_a_temperature():
    with pytest.raises(whole.BenchError):
        loops.margins("saturation xoff 0.010 0.050 1e-13\n", 27)
    with pytest.raises(whole.BenchError):
        loops.margins(MARGIN_LOG, 300)


def test_first_gain_at_one_hertz():
    frequency = np.logspace(-1, 1, 41)
    first = np.full(41, 5000.0 + 0j)
    first[20] = 10000.0
    summing = np.full(41, 0.5 + 0j)
    assert frequency[20] == pytest.approx(1.0)
    assert loops.first_gain_db(frequency, first, summing) == pytest.approx(86.0206, abs=1e-3)
    with pytest.raises(whole.BenchError):
        loops.first_gain_db(frequency[21:], first[21:], summing[21:])


# ----------------------------------------------------------------------------
# Hand-over kick
# ----------------------------------------------------------------------------
# Boundaries every 16 us from 10 us, an exponential kick of 1 us at each,
# sampled every 10 ns. The first boundary and the one into the input step
# carry large kicks that must be left out.

HALF    = 16e-6
FIRST   = 10e-6
TAU     = 1e-6
SAMPLE  = 10e-9
GAIN    = 20.0


def kick_wave(kicks, step_after=None, level=-20e-3, rows=None):
    """kicks[k] at boundary k; the input steps in the half-period after
    boundary step_after."""
    count = len(kicks)
    stop = FIRST + count * HALF
    time = np.arange(0.0, stop, SAMPLE)[:rows]
    edges = FIRST + HALF * np.arange(count) + SAMPLE / 2
    phase = np.searchsorted(edges, time)
    online = np.where(phase % 2 == 1, 1.8, 0.0)
    vod = np.full_like(time, level)
    for edge, size in zip(edges, kicks):
        after = time > edge
        vod[after] += size * np.exp(-(time[after] - time[after][0]) / TAU)
    vid = np.full_like(time, -1e-3)
    if step_after is not None:
        vid[time > edges[step_after] + HALF / 2] = 1e-3
    return {"time": list(time), "vod": list(vod), "vid": list(vid), "online": list(online)}, edges


def test_kick_known_answer():
    wave, edges = kick_wave([5e-3, 0.4e-3, 0.4e-3, 0.4e-3])
    found = pingpong_post.handover(wave, GAIN)
    assert found["handover_kick_uv"] == pytest.approx(20.0, rel=1e-3)
    assert found["handover_kick_out_mv"] == pytest.approx(0.4, rel=1e-3)


def test_kick_doubled_and_gain_halved():
    wave, _ = kick_wave([5e-3, 0.8e-3, 0.8e-3, 0.8e-3])
    assert pingpong_post.handover(wave, GAIN)["handover_kick_uv"] == pytest.approx(40.0, rel=1e-3)
    wave, _ = kick_wave([5e-3, 0.4e-3, 0.4e-3, 0.4e-3])
    assert pingpong_post.handover(wave, GAIN / 2)["handover_kick_uv"] == pytest.approx(40.0, rel=1e-3)


def test_kick_either_sign():
    wave, _ = kick_wave([5e-3, -0.4e-3, -0.4e-3, -0.4e-3])
    assert pingpong_post.handover(wave, GAIN)["handover_kick_uv"] == pytest.approx(20.0, rel=1e-3)


def test_kick_settling_time():
    # 2 mV falls to the band of 1 uV * 20 = 20 uV after tau ln(100)
    wave, _ = kick_wave([5e-3, 2e-3, 2e-3, 2e-3])
    found = pingpong_post.handover(wave, GAIN)
    assert found["handover_settle_us"] == pytest.approx(math.log(100), abs=0.02)
    # the longer of the two directions, 4 mV after tau ln(200)
    wave, _ = kick_wave([5e-3, 2e-3, 4e-3, 2e-3])
    found = pingpong_post.handover(wave, GAIN)
    assert found["handover_settle_us"] == pytest.approx(math.log(200), abs=0.02)
    assert found["handover_settle_a2_to_a1_us"] == pytest.approx(math.log(100), abs=0.02)
    assert found["handover_settle_a1_to_a2_us"] == pytest.approx(math.log(200), abs=0.02)


def test_kick_of_each_direction_either_order():
    # online is high after boundaries 0 and 2, so boundary 1 hands A2 to A1
    one, _ = kick_wave([5e-3, 0.3e-3, 0.9e-3, 0.3e-3])
    two, _ = kick_wave([5e-3, 0.9e-3, -0.3e-3, 0.3e-3])
    found_one = pingpong_post.handover(one, GAIN)
    found_two = pingpong_post.handover(two, GAIN)
    assert found_one["handover_kick_a2_to_a1_uv"] == pytest.approx(15.0, rel=1e-3)
    assert found_one["handover_kick_a1_to_a2_uv"] == pytest.approx(45.0, rel=1e-3)
    assert found_two["handover_kick_a2_to_a1_uv"] == pytest.approx(45.0, rel=1e-3)
    assert found_two["handover_kick_a1_to_a2_uv"] == pytest.approx(15.0, rel=1e-3)
    assert found_one["handover_kick_uv"] == pytest.approx(45.0, rel=1e-3)
    assert found_two["handover_kick_uv"] == pytest.approx(45.0, rel=1e-3)


def test_kick_worst_boundary_either_order():
    one, edges = kick_wave([5e-3, 0.3e-3, 0.9e-3, 0.3e-3])
    two, _ = kick_wave([5e-3, 0.9e-3, 0.3e-3, 0.3e-3])
    found_one = pingpong_post.handover(one, GAIN)
    found_two = pingpong_post.handover(two, GAIN)
    assert found_one["handover_kick_uv"] == pytest.approx(45.0, rel=1e-3)
    assert found_two["handover_kick_uv"] == pytest.approx(45.0, rel=1e-3)
    assert found_one["handover_at_us"] == pytest.approx(edges[2] * 1e6, abs=0.01)
    assert found_two["handover_at_us"] == pytest.approx(edges[1] * 1e6, abs=0.01)


def test_kick_into_input_step_left_out():
    wave, _ = kick_wave([5e-3, 0.4e-3, 9e-3, 0.4e-3, 0.4e-3, 0.4e-3], step_after=2)
    assert pingpong_post.handover(wave, GAIN)["handover_kick_uv"] == pytest.approx(20.0, rel=1e-3)


def test_kick_needs_a_boundary_of_zeroed_halves():
    wave, _ = kick_wave([5e-3, 0.4e-3])
    with pytest.raises(ValueError):
        pingpong_post.handover(wave, GAIN)
    wave, _ = kick_wave([5e-3, 0.4e-3, 0.4e-3], step_after=1)
    with pytest.raises(ValueError):
        pingpong_post.handover(wave, GAIN)
    # one direction only
    wave, _ = kick_wave([5e-3, 0.4e-3, 0.4e-3])
    with pytest.raises(ValueError, match="a1_to_a2"):
        pingpong_post.handover(wave, GAIN)


def test_kick_without_boundary_refused():
    wave, _ = kick_wave([0.4e-3, 0.4e-3, 0.4e-3])
    wave["online"] = [0.0] * len(wave["time"])
    with pytest.raises(ValueError):
        pingpong_post.handover(wave, GAIN)


def write_wave(path, wave, rows=None):
    lines = [" time vod vid v(online)"]
    lines += [f" {t:.10e} {v:.10e} {i:.10e} {o:.10e}"
              for t, v, i, o in zip(wave["time"], wave["vod"], wave["vid"], wave["online"])][:rows]
    path.write_text("\n".join(lines) + "\n")


def test_kick_wave_file_read(tmp_path):
    wave, _ = kick_wave([5e-3, 0.4e-3, 0.4e-3, 0.4e-3])
    path = tmp_path / "pingpong_wave.txt"
    write_wave(path, wave)
    found = pingpong_post.handover(pingpong_post.read_wave(path), GAIN)
    assert found["handover_kick_uv"] == pytest.approx(20.0, rel=1e-3)


def test_kick_wave_file_missing_short_or_garbled(tmp_path):
    wave, _ = kick_wave([5e-3, 0.4e-3, 0.4e-3, 0.4e-3])
    with pytest.raises(ValueError):
        pingpong_post.read_wave(tmp_path / "pingpong_wave.txt")
    short = tmp_path / "short.txt"
    write_wave(short, wave, rows=5)
    with pytest.raises(ValueError):
        pingpong_post.read_wave(short)
    garbled = tmp_path / "garbled.txt"
    write_wave(garbled, wave)
    garbled.write_text(garbled.read_text().replace("e-03", "e-O3", 1))
    with pytest.raises(ValueError):
        pingpong_post.read_wave(garbled)
    backwards = tmp_path / "backwards.txt"
    write_wave(backwards, wave)
    lines = backwards.read_text().splitlines()
    lines[40], lines[41] = lines[41], lines[40]
    backwards.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        pingpong_post.read_wave(backwards)
    # a wave cut off before the third boundary
    cut = tmp_path / "cut.txt"
    write_wave(cut, wave, rows=int((FIRST + 1.5 * HALF) / SAMPLE))
    with pytest.raises(ValueError):
        pingpong_post.handover(pingpong_post.read_wave(cut), GAIN)


def test_pingpong_post_fails_without_wave(tmp_path, monkeypatch):
    values = averages()
    (tmp_path / "run.log").write_text("\n".join(f"{name} = {value:g}" for name, value in values.items()) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pingpong_post.main() == 1
    wave, _ = kick_wave([5e-3, 0.4e-3, 0.4e-3, 0.4e-3])
    write_wave(tmp_path / "pingpong_wave.txt", wave)
    assert pingpong_post.main() == 0


def test_kick_settled_level_is_a_time_average():
    # the last fifth, 8 to 10 s, sits at 0 for 1 s in 100 steps, then ramps
    # to 1 mV in one step: a time average of 0.25 mV, where the mean of the
    # samples would be 0.01 mV
    time = [0.0, 1.0, 2.0, 7.9] + [8.0 + k / 100 for k in range(101)] + [10.0]
    vod = [5e-3, 0.5e-3, 0.5e-3, 0.5e-3] + [0.0] * 101 + [1e-3]
    wave = {"time": time, "vod": vod}
    peak, _ = pingpong_post.kick(wave, 0.0, 10.0, GAIN)
    assert peak == pytest.approx(4.75e-3, rel=1e-9)


# ----------------------------------------------------------------------------
# First auto-zero's residual
# ----------------------------------------------------------------------------
# Boundaries at tsync, tsync + 2, 3 and 4 half-periods; each online window
# holds its half's output offset, 21 times the input-referred one.

import residual  # noqa: E402


def residual_wave(levels, edges=None, step=20e-9):
    """vod in each window from levels[(half, read)] in uV at the input."""
    edges = list(edges or [residual.TSYNC + k * residual.THALF for k in (0, 2, 3, 4)])
    time = np.arange(0.0, residual.TSTOP + step / 2, step)
    online = np.zeros_like(time)
    vod = np.zeros_like(time)
    for (half, read), start, stop in zip(residual.WINDOWS, edges, edges[1:] + [time[-1] + 1]):
        inside = (time > start) & (time <= stop)
        online[inside] = 1.8 if half == 2 else 0.0
        vod[inside] = levels[(half, read)] * 1e-6 * residual.NOISE_GAIN
    return time, vod, online


LEVELS_RAW  = {(2, "first"): 9.0, (1, "first"): 7.0, (2, "settled"): 8.0, (1, "settled"): 6.5}
LEVELS_ZERO = {(2, "first"): 1.0, (1, "first"): 0.5, (2, "settled"): 1.0, (1, "settled"): 0.5}


def test_residual_offsets_known_answer():
    found = residual.offsets(*residual_wave(LEVELS_RAW))
    for key, value in LEVELS_RAW.items():
        assert found[key] * 1e6 == pytest.approx(value, abs=1e-6)


def test_residual_figures_worst_half_either_order():
    raw = {key: value * 1e-6 for key, value in LEVELS_RAW.items()}
    zero = {key: value * 1e-6 for key, value in LEVELS_ZERO.items()}
    found = residual.figures(raw, zero)
    assert found["residual_a1_uv"] == pytest.approx(6.5)
    assert found["residual_a2_uv"] == pytest.approx(8.0)
    assert found["settling_a1_uv"] == pytest.approx(0.5)
    assert found["gain_residual_a2_uv"] == pytest.approx(7.0)
    assert found["residual_uv"] == pytest.approx(8.0)
    assert found["settling_uv"] == pytest.approx(1.0)
    assert found["gain_residual_uv"] == pytest.approx(7.0)
    swapped = {(3 - half, read): value for (half, read), value in raw.items()}
    swapped_zero = {(3 - half, read): value for (half, read), value in zero.items()}
    assert residual.figures(swapped, swapped_zero)["residual_uv"] == pytest.approx(8.0)
    assert residual.figures(swapped, swapped_zero)["settling_uv"] == pytest.approx(1.0)
    # a negative residual counts by its magnitude
    raw[(1, "first")] = -12e-6
    assert residual.figures(raw, zero)["residual_uv"] == pytest.approx(12.5)
    assert residual.figures(raw, zero)["settling_uv"] == pytest.approx(18.5)


def test_residual_refuses_a_wrong_schedule(tmp_path):
    edges = [residual.TSYNC + k * residual.THALF for k in (0, 2, 3, 4)]
    with pytest.raises(whole.BenchError):
        residual.offsets(*residual_wave(LEVELS_RAW, edges[:3] + [edges[3] + 2e-6]))
    time, vod, online = residual_wave(LEVELS_RAW)
    with pytest.raises(whole.BenchError):
        residual.offsets(time, vod, 1.8 - online)
    (tmp_path / "wave.txt").write_text(" time vod v(online)\n 0 1 2\n 1 nan\n")
    with pytest.raises(whole.BenchError):
        residual.read_wave(tmp_path / "wave.txt")
    with pytest.raises(whole.BenchError):
        residual.read_wave(tmp_path / "missing.txt")


def test_settling_stops_short_of_the_next_boundary():
    # settled from 1 us on, and the next boundary's kick starting 10 ns
    # before the window's end, as its phases move before online does
    time = [k * 0.01e-6 for k in range(1001)]
    vod = [(50e-6 if t < 1e-6 else 0.0) + (200e-6 if t > 10e-6 - 10e-9 else 0.0) for t in time]
    _, settle = pingpong_post.kick({"time": time, "vod": vod}, 0.0, 10e-6, GAIN)
    assert settle == pytest.approx(0.99e-6, abs=0.011e-6)
