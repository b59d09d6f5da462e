# ============================================================================
# test_sequencer_model.py  sequencer model and trace checks on known traces
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "sequencer"))

from sequencer_checks import (TraceError, check_all, check_changeovers, check_frozen,  # noqa: E402
                              check_modes, compare_with_model, normalise_trace)
from sequencer_model import (CHAIN, FREEZE, HALF_PS, HOLD_A1, HOLD_A2, NORMAL, OUTPUTS, SWITCHES,  # noqa: E402
                             SequencerModel, expected_edges)

H = HALF_PS
RELEASE = 3 * H + H // 2
START = 3 * H


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def stimulus(mode=NORMAL, edges=14, extra=()):
    """Reset until 3.5 half-periods, then a steady clock."""
    events = [(0, "rst_n", 0), (0, "mode", mode), (0, "clk", 0)]
    events += [(k * H, "clk", k % 2) for k in range(1, edges + 1)]
    events += [(RELEASE, "rst_n", 1), *extra]
    return sorted(events, key=lambda event: event[0])


def run_model(events, mode=NORMAL):
    model = SequencerModel(mode)
    for event in events[3:]:
        model.apply(*event)
    return model


def initial_trace():
    values = dict(zip(SWITCHES, CHAIN[0]), online=0)
    return [(1000, name, values[name]) for name in OUTPUTS]


def trace_of(phases):
    """A clean trace with the model's edges for a list of boundaries."""
    edges = expected_edges(phases)
    return initial_trace() + sorted(((time, name, value) for name in OUTPUTS for time, value in edges[name]),
                                    key=lambda edge: edge[0])


def moved(trace, name, old_time, new_time):
    """The trace with one edge moved."""
    return [(new_time if (time, edge) == (old_time, name) else time, edge, value) for time, edge, value in trace]


def kinds(failures):
    return sorted({failure.check for failure in failures})


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def test_first_boundary_after_release():
    # release at 3.5 H, synchroniser edges at 5 H and 7 H, first boundary at 8 H
    model = run_model(stimulus(edges=12))
    assert model.phases == [(8 * H, 1), (10 * H, 0), (11 * H, 1), (12 * H, 0)]


def test_first_auto_zero_of_each_half_spans_a_whole_period():
    # A2 auto-zeroes through reset; A1's first auto-zero from 8 H lets the
    # settled edge at 9 H pass, and later ones are half-periods
    model = run_model(stimulus(edges=12))
    assert model.primed == {1: True, 2: True}
    assert [time for time, _ in model.phases][1:] == [10 * H, 11 * H, 12 * H]


def test_switch_order_one_tap_apart():
    edges = expected_edges([(0, 1), (H, 0)])
    toward_a2 = sorted((time, name) for name in SWITCHES for time, _ in edges[name] if time < H)
    assert toward_a2 == [(1500, "az2"), (3000, "sh2"), (4500, "on2"), (6000, "on1"), (7500, "sh1"), (9000, "az1")]
    toward_a1 = sorted((time - H, name) for name in SWITCHES for time, _ in edges[name] if time > H)
    assert toward_a1 == [(1500, "az1"), (3000, "sh1"), (4500, "on1"), (6000, "on2"), (7500, "sh2"), (9000, "az2")]
    assert edges["online"] == [(9000, 1), (H + 9000, 0)]
    assert edges["az2"] == [(1500, 0), (H + 9000, 1)]


def test_phase_waits_for_the_line():
    for offset, boundaries in ((16_400, 1), (16_600, 2)):
        model = SequencerModel(NORMAL)
        model.reset_sync = 1
        model.apply(1000, "rst_n", 1)
        model.apply(H, "clk", 1)
        model.apply(H + offset, "clk", 0)
        assert len(model.phases) == boundaries, offset


def test_hold_a1_waits_a_whole_period_of_auto_zero():
    # A1 auto-zeroes from 8 H and lets the settled edge at 9 H pass
    model = run_model(stimulus(mode=HOLD_A1, edges=14), mode=HOLD_A1)
    assert model.phases == [(8 * H, 1), (10 * H, 0)]
    assert model.zeroed == {1: True, 2: True}


def test_hold_a2_after_reset_goes_online_at_once():
    # A2 has auto-zeroed through the settled edges under reset
    model = run_model(stimulus(mode=HOLD_A2, edges=14), mode=HOLD_A2)
    assert model.phases == [(8 * H, 1)]


def test_one_clock_runt_cannot_end_a_held_auto_zero():
    # clock high from 16.6 ns after the boundary at 8 H to its fall at 12 H
    events = [event for event in stimulus(mode=HOLD_A1, edges=14) if not (event[1] == "clk" and 8 < event[0] / H < 11)]
    events = sorted(events + [(8 * H + 16_600, "clk", 1)], key=lambda event: event[0])
    model = run_model(events, mode=HOLD_A1)
    assert model.phases == [(8 * H, 1), (12 * H, 0)]


def test_normal_half_periods_leave_no_flag():
    model = run_model(stimulus(edges=14))
    assert model.zeroed == {1: False, 2: False}


def test_freeze_takes_no_boundary():
    model = run_model(stimulus(mode=FREEZE, edges=14), mode=FREEZE)
    assert model.phases == []


def test_reset_runt_restarts_the_synchroniser():
    # a 1 ns reset 5 ns into the boundary at 10 H: rising edges at 11 H and
    # 13 H release it again, so the next boundary is at 14 H, and A1's
    # first auto-zero after that reset spans 14 H to 16 H
    events = stimulus(edges=18, extra=[(10 * H + 5_000, "rst_n", 0), (10 * H + 6_000, "rst_n", 1)])
    model = run_model(events)
    assert [(time // H, phase) for time, phase in model.phases] == [(8, 1), (10, 0), (14, 1), (16, 0), (17, 1), (18, 0)]


def test_reset_under_a2_returns_a1_online():
    # reset 5 ns into the boundary toward A2 at 11 H: A1 back online at 12 H
    events = stimulus(edges=18, extra=[(11 * H + 5_000, "rst_n", 0), (11 * H + 6_000, "rst_n", 1)])
    model = run_model(events)
    assert [(time // H, phase) for time, phase in model.phases] == [(8, 1), (10, 0), (11, 1), (12, 0), (16, 1), (18, 0)]


def test_model_rejects_bad_input():
    model = SequencerModel()
    with pytest.raises(ValueError):
        model.apply(10, "enable", 1)
    model.apply(100, "clk", 1)
    with pytest.raises(ValueError):
        model.apply(50, "clk", 0)


# ----------------------------------------------------------------------------
# Checks on a clean run
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mode", [NORMAL, HOLD_A1, HOLD_A2, FREEZE])
def test_clean_run_passes_every_check(mode):
    events = stimulus(mode=mode, edges=14)
    model = run_model(events, mode=mode)
    trace = trace_of(model.phases)
    assert check_all(trace, events, expected_edges(model.phases), START) == []


# ----------------------------------------------------------------------------
# Runts, gaps and order
# ----------------------------------------------------------------------------

def test_runt_found_and_long_pulse_not():
    base = trace_of([(8 * H, 1)])
    for width, found in ((1000, True), (1600, False)):
        trace = base + [(10 * H, "sh1", 1), (10 * H + width, "sh1", 0)]
        failures, _, _ = check_changeovers(normalise_trace(trace), START)
        assert ("runt" in kinds(failures)) == found, width


def test_swapped_order_found():
    trace = trace_of([(8 * H, 1)])
    trace = moved(moved(trace, "sh2", 8 * H + 3000, 8 * H + 4500), "on2", 8 * H + 4500, 8 * H + 3000)
    failures, _, _ = check_changeovers(normalise_trace(trace), START)
    assert kinds(failures) == ["order"]


@pytest.mark.parametrize("order", [(700, 1600), (1600, 700)])
def test_short_gap_found_in_either_change_over(order):
    trace = trace_of([(8 * H, 1), (9 * H, 0)])
    first, second = order
    trace = moved(trace, "az2", 8 * H + 1500, 8 * H + 3000 - first)
    trace = moved(trace, "az1", 9 * H + 1500, 9 * H + 3000 - second)
    failures, _, _ = check_changeovers(normalise_trace(trace), START)
    gaps = [failure for failure in failures if failure.check == "gap"]
    assert len(gaps) == 1
    assert "0.700 ns" in gaps[0].message


def test_unknown_output_found():
    trace = trace_of([(8 * H, 1)]) + [(10 * H, "online", "x")]
    failures, _, _ = check_changeovers(normalise_trace(trace), START)
    assert "unknown" in kinds(failures)


def test_edge_without_a_clock_edge_found():
    events = stimulus(edges=10)
    base = trace_of([(8 * H, 1)])
    for offset, found in ((9_000, False), (20_000, True)):
        trace = moved(base, "az1", 8 * H + 9000, 8 * H + offset)
        failures = check_frozen(normalise_trace(trace), events, START)
        assert bool(failures) == found, offset


# ----------------------------------------------------------------------------
# Held half and its auto-zero
# ----------------------------------------------------------------------------

def held_failures(phases, mode=HOLD_A1, edges=14):
    events = stimulus(mode=mode, edges=edges)
    trace = normalise_trace(trace_of(phases))
    _, starts, positions = check_changeovers(trace, START)
    return check_modes(trace, events, START, starts, positions)


def test_held_half_never_zeroed_found():
    failures = held_failures([])
    assert failures and all("before a full auto-zero" in failure.message for failure in failures)


def test_held_half_after_full_auto_zero_passes():
    assert held_failures([(8 * H, 1), (9 * H, 0)]) == []


def test_held_half_latest_auto_zero_must_be_full():
    # a short auto-zero of A1, 20 ns, then a full one: held correctly
    short_then_full = [(8 * H, 1), (8 * H + 20_000, 0), (9 * H, 1), (10 * H, 0)]
    assert held_failures(short_then_full) == []
    # a full auto-zero, then a short one just before the hold
    full_then_short = [(8 * H, 1), (9 * H, 0), (10 * H, 1), (10 * H + 20_000, 0)]
    failures = held_failures(full_then_short)
    assert failures and all("before a full auto-zero" in failure.message for failure in failures)


def test_wrong_half_held_found():
    # the edge at 9 H may pass while A1 auto-zeroes, the one at 10 H not
    failures = held_failures([(8 * H, 1)])
    wrong = [failure.time for failure in failures if "A2 held online in mode for A1" in failure.message]
    assert wrong and wrong[0] == 10 * H


def test_held_half_waits_one_settled_edge_only():
    assert held_failures([(8 * H, 1), (10 * H, 0)]) == []
    failures = held_failures([(8 * H, 1), (11 * H, 0)])
    assert [failure.time for failure in failures] == [10 * H]


def test_first_auto_zero_cut_short_found():
    failures = held_failures([(8 * H, 1), (9 * H, 0), (10 * H, 1)], mode=NORMAL, edges=10)
    assert [(failure.time, failure.check) for failure in failures] == [(9 * H, "first")]


def test_first_auto_zero_waits_one_settled_edge_only():
    assert held_failures([(8 * H, 1), (10 * H, 0), (11 * H, 1), (12 * H, 0)], mode=NORMAL, edges=12) == []
    failures = held_failures([(8 * H, 1), (11 * H, 0), (12 * H, 1)], mode=NORMAL, edges=12)
    assert [(failure.time, failure.check) for failure in failures] == [(10 * H, "hold")]


def test_boundary_in_freeze_found():
    failures = held_failures([(8 * H, 1)], mode=FREEZE)
    assert [failure.message for failure in failures] == ["boundary taken in mode 11"]


# ----------------------------------------------------------------------------
# Against the model
# ----------------------------------------------------------------------------

def test_edge_off_the_model_found():
    phases = [(8 * H, 1), (9 * H, 0)]
    trace = moved(trace_of(phases), "on1", 8 * H + 6000, 8 * H + 7000)
    failures = compare_with_model(normalise_trace(trace), expected_edges(phases), START)
    assert len(failures) == 2
    assert kinds(failures) == ["model"]


def test_missing_boundary_found():
    failures = compare_with_model(normalise_trace(trace_of([(8 * H, 1)])),
                                  expected_edges([(8 * H, 1), (9 * H, 0)]), START)
    assert len(failures) == 7


# ----------------------------------------------------------------------------
# Garbled or missing input
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("trace", [
    [],
    [(1000, "on1")],
    [(1000, "enable", 1)],
    [(1000, "on1", "2")],
    [(1.5, "on1", 1)],
    [(-1, "on1", 1)],
])
def test_garbled_trace_fails(trace):
    events = stimulus(edges=10)
    with pytest.raises(TraceError):
        check_all(trace, events, expected_edges([]), START)


def test_stimulus_without_clock_fails():
    trace = trace_of([])
    with pytest.raises(TraceError):
        check_all(trace, [(0, "rst_n", 0)], expected_edges([]), START)


# ----------------------------------------------------------------------------
# The command bench on copies of the project
# ----------------------------------------------------------------------------

ROOT = Path(__file__).resolve().parent.parent


def project_copy(folder):
    shutil.copytree(ROOT / "rtl", folder / "rtl")
    shutil.copytree(ROOT / "benches" / "sequencer", folder / "benches" / "sequencer",
                    ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "benches" / "sequencer.py", folder / "benches" / "sequencer.py")
    shutil.copytree(ROOT / "tests" / "faults", folder / "tests" / "faults")
    return folder


def run_bench(folder):
    return subprocess.run([sys.executable, "benches/sequencer.py"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder / "run")))


def figures(stdout):
    return {line.split(" = ")[0]: float(line.split(" = ")[1])
            for line in stdout.splitlines() if not line.startswith("FAIL") and " = " in line}


def test_bench_fails_without_figures_on_a_compile_error(tmp_path):
    folder = project_copy(tmp_path)
    design = folder / "rtl" / "sequencer.sv"
    design.write_text(design.read_text().replace("endmodule", ""))
    result = run_bench(folder)
    assert result.returncode != 0
    assert figures(result.stdout) == {}


def test_bench_counts_the_planted_fault(tmp_path):
    folder = project_copy(tmp_path)
    patch = folder / "tests" / "faults" / "hold_without_auto_zero.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, check=True, capture_output=True)
    result = run_bench(folder)
    assert result.returncode == 0, result.stderr[-2000:]
    found = figures(result.stdout)
    assert found["failures"] > 0
    assert found["unknown_outputs"] == 0
    assert "FAIL [mode 01 held through a reset]" in result.stdout
    assert "A1 held online before a full auto-zero" in result.stdout


def test_reset_test_counts_outputs_left_unknown(tmp_path):
    # Phase registers written as XOR keep the power-up X through reset, so
    # all seven outputs of each of the four sequencers stay unknown.
    folder = project_copy(tmp_path)
    design = folder / "rtl" / "sequencer.sv"
    text = design.read_text()
    for edge, other in (("posedge", "phase_fall"), ("negedge", "phase_rise")):
        register = "phase_rise" if edge == "posedge" else "phase_fall"
        old = (f"    always_ff @({edge} clk)\n        if ({other})\n            {register} <= !phase_next;\n"
               f"        else\n            {register} <= phase_next;")
        assert text.count(old) == 1
        text = text.replace(old, f"    always_ff @({edge} clk)\n        {register} <= {other} ^ phase_next;")
    design.write_text("// Deliberate test bug: phase registers that keep an unknown power-up state.\n" + text)
    result = run_bench(folder)
    assert result.returncode == 0, result.stderr[-2000:]
    assert figures(result.stdout)["unknown_outputs"] == 28
