# ============================================================================
# test_sequencer.py  Icarus benches of the phase sequencer
# ============================================================================

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "rtl" / "sequencer.sv"
CELL = ROOT / "rtl" / "sim" / "sky130_fd_sc_hd__dlygate4sd3_1.v"
BENCHES = ROOT / "tests" / "sequencer"
CHECKER = BENCHES / "sequencer_checker.sv"

SCENARIOS = ["normal", "hold", "freeze", "reset"]


# ----------------------------------------------------------------------------
# Build and run
# ----------------------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed, so the sequencer benches cannot run"
    return path


def simulate(folder, scenario, design=DESIGN, cell=CELL):
    """Compile one bench with Icarus and run it; return (exit code, log)."""
    bench = BENCHES / f"tb_{scenario}.sv"
    image = folder / f"tb_{scenario}.vvp"
    built = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), "-s", f"tb_{scenario}",
                            str(design), str(cell), str(CHECKER), str(bench)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        return built.returncode, built.stdout + built.stderr
    ran = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=folder)
    return ran.returncode, ran.stdout + ran.stderr


def passed(code, log):
    lines = [line.strip() for line in log.splitlines()]
    return code == 0 and "failures = 0" in lines and "PASS" in lines


def mutate(folder, source, old, new, name):
    """Copy a source with one deliberate change, which must apply."""
    text = source.read_text()
    assert text.count(old) == 1, f"mutant {name} no longer applies to {source.name}"
    target = folder / f"{name}{source.suffix}"
    banner = f"// Deliberate test bug '{name}', written by tests/test_sequencer.py into a copy of {source.name}.\n"
    target.write_text(banner + text.replace(old, new))
    return target


# ----------------------------------------------------------------------------
# The design passes every scenario
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("scenario", SCENARIOS)
def test_scenario_passes(tmp_path, scenario):
    code, log = simulate(tmp_path, scenario)
    assert passed(code, log), log[-3000:]
    assert "FAIL" not in log


# ----------------------------------------------------------------------------
# The benches catch deliberate design slips
# ----------------------------------------------------------------------------

MUTANTS = {
    "zero_delay_cell": ("cell", "parameter real DELAY = 0.25;", "parameter real DELAY = 0.0;", "normal"),
    "swapped_taps": ("design", "assign sh2    = !(tap[1] | tap[4]);\n    assign on2    =   tap[2] | tap[3];",
                     "assign sh2    = !(tap[2] | tap[4]);\n    assign on2    =   tap[1] | tap[3];", "normal"),
    "no_guard": ("design", "assign unsettled = (tap[TAPS-1] != phase) || (guard != phase);",
                 "assign unsettled = (tap[TAPS-1] != phase);", "reset"),
    "no_flag": ("design", "HOLD_A1: hold = phase ? !spanned : zeroed1;", "HOLD_A1: hold = !phase;", "hold"),
    "no_wait": ("design", "HOLD_A1: hold = phase ? !spanned : zeroed1;", "HOLD_A1: hold = phase ? 1'b0 : zeroed1;",
                "hold"),
    "half_period_flag": ("design", "if (advance &&  phase) zeroed1_next = spanned;",
                         "if (advance &&  phase) zeroed1_next = 1'b1;", "hold"),
    "no_first_wait": ("design", "default: hold = first_wait;", "default: hold = 1'b0;", "normal"),
    "async_phase_reset": ("design", "    always_ff @(posedge clk)\n        if (phase_fall)",
                          "    always_ff @(posedge clk or negedge rst_n)\n        if (!rst_n)\n"
                          "            phase_rise <= 1'b0;\n        else if (phase_fall)", "reset"),
}


@pytest.mark.parametrize("name", sorted(MUTANTS))
def test_mutant_caught(tmp_path, name):
    part, old, new, scenario = MUTANTS[name]
    if part == "cell":
        code, log = simulate(tmp_path, scenario, cell=mutate(tmp_path, CELL, old, new, name))
    else:
        code, log = simulate(tmp_path, scenario, design=mutate(tmp_path, DESIGN, old, new, name))
    assert code != 0, log[-3000:]
    assert "FAIL" in log and "PASS" not in log


def test_missing_bench_fails(tmp_path):
    code, log = simulate(tmp_path, "absent")
    assert code != 0
    assert not passed(code, log)
