# ============================================================================
# test_tester.py  tester procedure and the tester bench's own code
# ============================================================================

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tester"))

import netlist    # noqa: E402
import procedure  # noqa: E402
import tester     # noqa: E402

CASES = ROOT / "tests/cases/tester"
OTHER = {"01": "10", "10": "01"}
HALF  = {"01": "A1", "10": "A2"}

# ----------------------------------------------------------------------------
# Synthetic captures
# ----------------------------------------------------------------------------
# 20 MS/s, the closed loop's 0.9 us time constant from the level before, and
# white noise of 2 mV rms a sample, the online path's 30 nV/rtHz at the
# output over the 10 MHz band of the digitiser. The noise gain is typed in,
# not taken from the procedure, so a wrong gain there fails.

INTERVAL = 50e-9
TAU      = 0.9e-6
NOISE    = 2e-3
GAIN     = 21.42


def synthetic(mode, offset, before=0.0, seed=1, length=14e-6):
    rng = np.random.default_rng(seed)
    time = INTERVAL * np.arange(int(round(length / INTERVAL)))
    final, start = offset * GAIN, before * GAIN
    wave = final + (start - final) * np.exp(-time / TAU) + rng.normal(0.0, NOISE, len(time))
    return procedure.Capture(mode, INTERVAL, tuple(float(value) for value in wave))


# ----------------------------------------------------------------------------
# Read-back of each half
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mode", ["01", "10"])
@pytest.mark.parametrize("sign", [1, -1])
def test_one_millivolt_on_the_right_half_with_its_sign(mode, sign):
    # 30 uV of residual offset in the other half, and a step from the
    # opposite sign, so settling pulls the read the wrong way
    injected = sign * 1e-3
    captures = [synthetic(mode, injected, before=-injected, seed=3), synthetic(OTHER[mode], 30e-6, seed=4)]
    found = procedure.residual_offsets(captures)
    assert abs(found[HALF[mode]] - injected) < 0.1e-3
    assert abs(found[HALF[OTHER[mode]]] - 30e-6) < 0.1e-3


def test_offset_in_a1_is_not_read_as_a2s():
    found = procedure.residual_offsets([synthetic("01", 1e-3, seed=5), synthetic("10", 0.0, seed=6)])
    assert abs(found["A1"] - 1e-3) < 0.1e-3
    assert abs(found["A2"]) < 0.1e-3


@pytest.mark.parametrize("first, second", [(0.6e-3, -0.3e-3), (-0.3e-3, 0.6e-3)])
@pytest.mark.parametrize("reverse", [False, True])
def test_unequal_halves_in_both_orders(first, second, reverse):
    captures = [synthetic("01", first, seed=7), synthetic("10", second, seed=8)]
    found = procedure.residual_offsets(captures[::-1] if reverse else captures)
    assert abs(found["A1"] - first) < 0.03e-3
    assert abs(found["A2"] - second) < 0.03e-3


def test_a_factor_of_two_in_the_gain_would_show():
    # the reads are held to 10 %, and the stretch's mean is exactly 21.42 mV
    found = procedure.half_offset(procedure.Capture("01", 0.5e-6, tuple([0.0] * 16 + [0.02142] * 8)))
    assert found == ("A1", pytest.approx(1e-3, rel=1e-12))


def test_files_read_back_with_their_sign():
    found = procedure.residual_offsets([procedure.read_capture(CASES / name) for name in ("a1_plus.txt", "a2_minus.txt")])
    assert found["A1"] == pytest.approx(1e-3, rel=1e-9)
    assert found["A2"] == pytest.approx(-1e-3, rel=1e-9)


def test_a_capture_survives_its_file(tmp_path):
    capture = synthetic("10", -0.4e-3, seed=9)
    procedure.write_capture(tmp_path / "capture.txt", capture)
    again = procedure.read_capture(tmp_path / "capture.txt")
    assert again.mode == "10" and again.interval == INTERVAL
    assert procedure.half_offset(again)[1] == pytest.approx(procedure.half_offset(capture)[1], abs=1e-9)


# ----------------------------------------------------------------------------
# Missing and garbled captures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("missing_mode.txt", "no mode line"),
    ("wrong_mode.txt",   "not a held mode"),
    ("too_short.txt",    "too short"),
    ("non_numeric.txt",  "not a number"),
    ("nan.txt",          "is nan"),
    ("saturated.txt",    "saturated"),
])
def test_a_garbled_file_fails(name, message):
    with pytest.raises(procedure.CaptureError, match=message):
        procedure.residual_offsets([procedure.read_capture(CASES / name), procedure.read_capture(CASES / "a2_minus.txt")])


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(procedure.CaptureError, match="no such capture"):
        procedure.read_capture(tmp_path / "absent.txt")


def test_a_missing_mode_fails():
    with pytest.raises(procedure.CaptureError, match="no capture in mode 10"):
        procedure.residual_offsets([synthetic("01", 0.0)])
    with pytest.raises(procedure.CaptureError, match="two captures in mode 01"):
        procedure.residual_offsets([synthetic("01", 0.0), synthetic("01", 0.0), synthetic("10", 0.0)])


@pytest.mark.parametrize("capture, message", [
    (procedure.Capture("11", INTERVAL, (0.0,) * 300),                   "not a held mode"),
    (procedure.Capture("01", 0.0, (0.0,) * 300),                        "not a positive number"),
    (procedure.Capture("01", 1e-6, (0.0,) * 300),                       "points in the stretch"),
    (procedure.Capture("01", INTERVAL, (0.0,) * 200 + (math.inf,) * 100), "is inf"),
    (procedure.Capture("01", INTERVAL, (0.0,) * 239),                   "too short"),
    (procedure.Capture("01", INTERVAL, (0.0,) * 299 + ("0.1",)),        "not a number"),
    (procedure.Capture("10", INTERVAL, (0.0,) * 299 + (-0.51,)),        "saturated"),
    (None,                                                            "no capture"),
])
def test_a_garbled_record_fails(capture, message):
    with pytest.raises(procedure.CaptureError, match=message):
        procedure.half_offset(capture)


def test_the_command_line_fails_on_a_garbled_capture(capsys):
    assert procedure.main([str(CASES / "a1_plus.txt"), str(CASES / "nan.txt")]) == 1
    assert procedure.main([str(CASES / "a1_plus.txt"), str(CASES / "a2_minus.txt")]) == 0
    assert "offset_a1_uv = 1000.0000" in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Droop read-out
# ----------------------------------------------------------------------------
# A steady droop at the input, seen as a ramp of the output through the
# noise gain typed in above.

def ramp(mode, rate, start, level=0.0, seed=11, length=14e-6, noise=NOISE):
    rng = np.random.default_rng(seed)
    time = start + INTERVAL * np.arange(int(round(length / INTERVAL)))
    wave = (level + rate * time) * GAIN + rng.normal(0.0, noise, len(time))
    return procedure.Capture(mode, INTERVAL, tuple(float(value) for value in wave), start)


def droop_files(*names):
    return [procedure.read_capture(CASES / f"droop_{name}.txt") for name in names]


def test_droop_files_read_back_on_each_half_with_its_sign():
    found = procedure.droop_rates(droop_files("a1_first", "a1_second", "a2_first", "a2_second"))
    assert found["A1"] == pytest.approx(1.0, rel=1e-9)
    assert found["A2"] == pytest.approx(-2.0, rel=1e-9)


@pytest.mark.parametrize("a1_rate, a2_rate", [(0.5, -1.5), (-1.5, 0.5), (-0.2, -0.9), (0.9, 0.2)])
def test_droop_of_both_signs_on_the_right_half(a1_rate, a2_rate):
    # 200 us apart, noise-free so that the rates hold to 1e-9 of the larger
    captures = [ramp("01", a1_rate, 100e-6, 30e-6, noise=0.0), ramp("01", a1_rate, 300e-6, 30e-6, noise=0.0),
                ramp("10", a2_rate, 400e-6, -20e-6, noise=0.0), ramp("10", a2_rate, 600e-6, -20e-6, noise=0.0)]
    found = procedure.droop_rates(captures)
    assert found["A1"] == pytest.approx(a1_rate, abs=1e-9)
    assert found["A2"] == pytest.approx(a2_rate, abs=1e-9)


def test_halves_interleaved_and_unequal_intervals():
    # A2's pair is taken between A1's, and 1 ms against 0.25 ms
    captures = [ramp("01", 0.4, 0.0, noise=0.0), ramp("10", -0.8, 100e-6, noise=0.0),
                ramp("10", -0.8, 350e-6, noise=0.0), ramp("01", 0.4, 1e-3, noise=0.0)]
    found = procedure.droop_rates(captures)
    assert found == {"A1": pytest.approx(0.4, rel=1e-9), "A2": pytest.approx(-0.8, rel=1e-9)}


def test_a_droop_read_from_noisy_captures():
    # 1 mV over 1 ms at the input against 11 uV rms a read
    captures = [ramp("01", 1.0, 0.0, seed=21), ramp("01", 1.0, 1e-3, seed=22),
                ramp("10", -1.0, 2e-3, seed=23), ramp("10", -1.0, 3e-3, seed=24)]
    found = procedure.droop_rates(captures)
    assert found["A1"] == pytest.approx(1.0, rel=0.05)
    assert found["A2"] == pytest.approx(-1.0, rel=0.05)


def test_the_interval_is_the_tester_time_between_the_captures():
    # a factor of 1e6 (us taken as s) or of 2 in the interval would show
    captures = [procedure.Capture("01", 0.5e-6, (0.0,) * 24, 0.0), procedure.Capture("01", 0.5e-6, (0.02142,) * 24, 1e-3),
                procedure.Capture("10", 0.5e-6, (0.0,) * 24, 2e-3), procedure.Capture("10", 0.5e-6, (0.02142,) * 24, 2.5e-3)]
    found = procedure.droop_rates(captures)
    assert found == {"A1": pytest.approx(1.0, rel=1e-12), "A2": pytest.approx(2.0, rel=1e-12)}


def test_a_droop_capture_survives_its_file(tmp_path):
    capture = ramp("10", -0.3, 123.456e-6)
    procedure.write_capture(tmp_path / "capture.txt", capture)
    again = procedure.read_capture(tmp_path / "capture.txt")
    assert again.start == pytest.approx(capture.start, rel=1e-12)
    assert again.samples == pytest.approx(capture.samples, abs=1e-9)


@pytest.mark.parametrize("names, message", [
    (("a1_first", "a1_second", "a2_first"),                           "1 captures in mode 10"),
    (("a1_first", "a2_first", "a2_second"),                           "1 captures in mode 01"),
    (("a1_first", "a1_second", "a1_second", "a2_first", "a2_second"), "out of order"),
    (("a1_first", "a1_second", "a2_first", "no_start"),               "start time None"),
    (("a1_first", "a1_second", "a2_first", "a2_early"),               "out of order in time"),
    (("a1_second", "a1_first", "a2_first", "a2_second"),              "out of order in time"),
])
def test_a_bad_set_of_droop_files_fails(names, message):
    with pytest.raises(procedure.CaptureError, match=message):
        procedure.droop_rates(droop_files(*names))


@pytest.mark.parametrize("bad, message", [
    (procedure.Capture("01", INTERVAL, (0.0,) * 239, 300e-6),               "too short"),
    (procedure.Capture("01", INTERVAL, (0.0,) * 299 + (0.6,), 300e-6),      "saturated"),
    (procedure.Capture("01", INTERVAL, (0.0,) * 299 + (math.nan,), 300e-6), "is nan"),
    (procedure.Capture("11", INTERVAL, (0.0,) * 300, 300e-6),               "not a held mode"),
    (procedure.Capture("01", INTERVAL, (0.0,) * 300, -1.0),                 "is not a time"),
    (procedure.Capture("01", INTERVAL, (0.0,) * 300, math.inf),             "is not a time"),
    (None,                                                                "no capture"),
])
def test_a_bad_droop_capture_fails(bad, message):
    good = [ramp("01", 0.1, 0.0), ramp("10", 0.1, 400e-6), ramp("10", 0.1, 600e-6)]
    with pytest.raises(procedure.CaptureError, match=message):
        procedure.droop_rates(good[:1] + [bad] + good[1:])


def test_the_command_line_reads_a_droop(capsys):
    paths = [str(CASES / f"droop_{name}.txt") for name in ("a1_first", "a1_second", "a2_first", "a2_second")]
    assert procedure.main(paths, droop=True) == 0
    out = capsys.readouterr().out
    assert "droop_a1_uv_per_ms = 1000.0000" in out and "droop_a2_uv_per_ms = -2000.0000" in out
    assert procedure.main(paths[:3] + [str(CASES / "droop_no_start.txt")], droop=True) == 1


# ----------------------------------------------------------------------------
# The bench's netlist edit
# ----------------------------------------------------------------------------

def flat(name):
    return netlist.flatten(netlist.read_file(CASES / name), "core")


@pytest.mark.parametrize("half", [1, 2])
def test_only_the_named_halfs_inputs_move(half):
    reference, core = flat("small_core.spice"), flat("small_core.spice")
    before = {part.name: list(part.nodes) for part in core.elements}
    tester.move_inputs(core, reference, half)
    moved = {part.name for part in core.elements if part.nodes != before[part.name]}
    # only the n-side S_in of the half, never its p-side S_in or an S_sh
    assert moved == {f"xin_n{half}_n", f"xin_n{half}_p"}
    for part in core.elements:
        if part.name in moved:
            assert sorted(part.nodes[0:3:2]) == sorted([f"gn{half}", f"sum_n_inj{half}"])
            assert part.nodes[1] == before[part.name][1]


def test_fingers_of_the_extraction_move_together():
    core = flat("small_core_fingers.spice")
    tester.move_inputs(core, flat("small_core.spice"), 1)
    moved = sorted(part.name for part in core.elements if "sum_n_inj1" in part.nodes)
    assert moved == ["xin_n1_n_a", "xin_n1_n_b", "xin_n1_p_a", "xin_n1_p_b"]


def test_inputs_that_cannot_be_found_fail():
    with pytest.raises(netlist.NetlistError, match="S_in1"):
        tester.move_inputs(flat("small_core_no_input.spice"), flat("small_core.spice"), 1)


def test_the_edit_is_made_once():
    core, reference = flat("small_core.spice"), flat("small_core.spice")
    tester.move_inputs(core, reference, 2)
    with pytest.raises(netlist.NetlistError, match="already has a net sum_n_inj2"):
        tester.move_inputs(core, reference, 2)


def test_the_schematic_core_takes_both_sources():
    text = tester.injected_core(netlist.read_file(ROOT / "ip/core.spice"), {1: "dc 0", 2: "dc 0"})
    lines = text.split("\n")
    assert "vinj1 sum_n sum_n_inj1 dc 0" in lines and "vinj2 sum_n sum_n_inj2 dc 0" in lines
    for half in (1, 2):
        moved = [line.split()[0] for line in lines if f"sum_n_inj{half}" in line.split()[1:4:2]]
        assert moved == [f"xsw_xin_n{half}_n", f"xsw_xin_n{half}_p"]


# ----------------------------------------------------------------------------
# The bench's schedule, captures and figures
# ----------------------------------------------------------------------------

def test_captures_sit_inside_their_held_windows():
    schedule = tester.Schedule()
    starts = schedule.starts
    # A1 auto-zeroes past one settled edge before mode 01 holds it
    burst_end = tester.FIRST + 3 * tester.BURST
    assert schedule.held_a1 == pytest.approx(burst_end + 2 * tester.THALF)
    assert [time for time in schedule.edges if burst_end < time < schedule.held_a1] == \
        [pytest.approx(burst_end + tester.THALF)]
    assert starts[0] > schedule.held_a1 and starts[3] + tester.CAPTURE <= schedule.mode_change
    assert starts[4] > schedule.held_a2 and starts[7] + tester.CAPTURE <= schedule.stop
    # two rising edges after the mode change, then the boundary
    level = len([time for time in schedule.edges if time < schedule.mode_change]) % 2
    rising = 0
    for time in [time for time in schedule.edges if schedule.mode_change < time < schedule.held_a2]:
        level ^= 1
        rising += level
    assert rising == 2


def test_a_cut_capture_reads_its_level():
    time = np.linspace(0.0, 30e-6, 3001)
    vod = np.where(time < 10e-6, 0.0, 0.02142)
    capture = tester.cut(time, vod, 10e-6, "10")
    assert procedure.half_offset(capture) == ("A2", pytest.approx(1e-3, rel=1e-9))
    with pytest.raises(tester.whole.BenchError, match="outside the transient"):
        tester.cut(time, vod, 20e-6, "10")


def reads(a1_plus=1e-3, a1_minus=-1e-3, a2_plus=1e-3, a2_minus=-1e-3, a1_cross=0.0, a2_cross=0.0):
    return {"a1_baseline": 0.0, "a1_cross": a1_cross, "a1_plus": a1_plus, "a1_minus": a1_minus,
            "a2_baseline": 0.0, "a2_cross": a2_cross, "a2_plus": a2_plus, "a2_minus": a2_minus}


def test_error_is_the_worst_of_both_halves_in_both_orders():
    assert tester.figures(reads(a1_plus=1.05e-3, a2_minus=-0.92e-3))["error_pct"] == pytest.approx(8.0)
    assert tester.figures(reads(a1_plus=0.92e-3, a2_minus=-1.05e-3))["error_pct"] == pytest.approx(8.0)


def test_a_swapped_sign_or_a_factor_of_two_fails():
    assert tester.figures(reads(a2_plus=-1e-3))["error_pct"] == pytest.approx(200.0)
    assert tester.figures(reads(a1_minus=-2e-3))["error_pct"] == pytest.approx(100.0)


def test_a_leak_shows_in_the_cross_read():
    found = tester.figures(reads(a2_cross=0.3e-3))
    assert found["leak_a1_into_a2_pct"] == pytest.approx(30.0)
    assert found["leak_a2_into_a1_pct"] == 0.0


# ----------------------------------------------------------------------------
# Captures inside their held window
# ----------------------------------------------------------------------------

def test_capture_in_its_held_window_passes():
    tester.held(np.zeros(50), "01", 1.8, "a1_plus")
    tester.held(np.full(50, 1.8), "10", 1.8, "a2_plus")


@pytest.mark.parametrize("mode, levels", [
    ("01", np.full(50, 1.8)),
    ("10", np.zeros(50)),
    ("01", np.concatenate([np.zeros(40), np.full(10, 1.8)])),
    ("10", np.array([])),
])
def test_capture_outside_its_held_window_fails(mode, levels):
    with pytest.raises(tester.whole.BenchError):
        tester.held(levels, mode, 1.8, "slipped")


# ----------------------------------------------------------------------------
# Planted fault on the droop read-out
# ----------------------------------------------------------------------------

def test_planted_interval_fault_applies_and_shows(tmp_path):
    fault = ROOT / "tests/faults/droop_interval_unit.patch"
    assert fault.read_text().lower().startswith("deliberate test bug")
    (tmp_path / "tester").mkdir()
    shutil.copyfile(ROOT / "tester/procedure.py", tmp_path / "tester/procedure.py")
    done = subprocess.run(["patch", "-p1", "-s", "-i", str(fault)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spec = importlib.util.spec_from_file_location("procedure_fault", tmp_path / "tester/procedure.py")
    planted = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(planted)
    captures = [planted.read_capture(CASES / f"droop_{name}.txt") for name in ("a1_first", "a1_second", "a2_first", "a2_second")]
    found = planted.droop_rates(captures)
    assert found["A1"] == pytest.approx(1e-3, rel=1e-9) and found["A2"] == pytest.approx(-2e-3, rel=1e-9)
