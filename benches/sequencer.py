# ============================================================================
# sequencer.py  cocotb bench and power-up reset test of the sequencer
# ============================================================================

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "sequencer"
SOURCES = [ROOT / "rtl" / "sequencer.sv", ROOT / "rtl" / "sim" / "sky130_fd_sc_hd__dlygate4sd3_1.v"]
PRINTED_FAILURES = 100


class BenchError(RuntimeError):
    pass


def require_tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed")
    return path


# ----------------------------------------------------------------------------
# Reset test in Icarus
# ----------------------------------------------------------------------------

def reset_test(folder):
    """Outputs left unknown after reset from power-up, over all four modes."""
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tb_power_up.vvp"
    built = subprocess.run([require_tool("iverilog"), "-g2012", "-Wall", "-o", str(image), "-s", "tb_power_up",
                            *map(str, SOURCES), str(BENCH / "tb_power_up.sv")],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError(f"reset test does not compile:\n{built.stdout}{built.stderr}")

    ran = subprocess.run([require_tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log = ran.stdout + ran.stderr
    (folder / "tb_power_up.log").write_text(log)
    found = re.findall(r"^unknown_outputs = (\d+)$", log, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"reset test printed no count (code {ran.returncode}):\n{log[-2000:]}")
    count = int(found[0])

    # The test stops with an error exactly when it counts an unknown output.
    if (count == 0) != (ran.returncode == 0):
        raise BenchError(f"reset test counted {count} but ended with code {ran.returncode}:\n{log[-2000:]}")
    return count


# ----------------------------------------------------------------------------
# cocotb bench
# ----------------------------------------------------------------------------

def cocotb_bench(folder):
    """Failures of the cocotb bench against the model, each with its case."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise BenchError(f"cocotb is not installed: {error}") from None
    require_tool("iverilog")

    folder.mkdir(parents=True, exist_ok=True)
    summary_path = folder / "summary.json"
    if summary_path.exists():
        summary_path.unlink()
    # The runner passes this interpreter's sys.path to the simulator's Python.
    if str(BENCH) not in sys.path:
        sys.path.insert(0, str(BENCH))

    # Under pytest the runner turns a failing cocotb test into an exit, which
    # would lose the count; the count is judged here instead.
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    runner = get_runner("icarus")
    try:
        runner.build(sources=SOURCES, hdl_toplevel="sequencer", build_dir=folder, always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
        runner.test(test_module="sequencer_cocotb", hdl_toplevel="sequencer", build_dir=folder, test_dir=folder,
                    extra_env={"SEQUENCER_SUMMARY": str(summary_path)},
                    results_xml=str(folder / "results.xml"), log_file=folder / "test.log")
    except (Exception, SystemExit) as error:
        raise BenchError(f"cocotb run failed: {error}, see {folder}") from None

    if not summary_path.is_file():
        raise BenchError(f"cocotb bench wrote no summary, see {folder / 'test.log'}")
    try:
        summary = json.loads(summary_path.read_text())
        failures = summary["failures"]
        complete = summary["complete"] is True and summary["cases"] > 0
    except (ValueError, KeyError, TypeError) as error:
        raise BenchError(f"cocotb summary is unreadable: {error}") from None
    if not complete:
        raise BenchError("cocotb summary is incomplete")
    return summary


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def main():
    started = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "sequencer")).resolve()
    try:
        unknown = reset_test(folder / "reset")
        summary = cocotb_bench(folder / "cocotb")
    except BenchError as error:
        print(f"sequencer: {error}", file=sys.stderr)
        return 1

    failures = summary["failures"]
    for failure in failures[:PRINTED_FAILURES]:
        print(f"FAIL [{failure['case']}] {failure['time_ps'] / 1000:.3f} ns, {failure['check']}: {failure['message']}")
    if len(failures) > PRINTED_FAILURES:
        print(f"... {len(failures) - PRINTED_FAILURES} more failures in {folder / 'cocotb' / 'summary.json'}")

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    print(f"cases = {summary['cases']}")
    print(f"failures = {len(failures)}")
    print(f"unknown_outputs = {unknown}")
    print(f"sequencer_cpu_s = {used.ru_utime + used.ru_stime + own.ru_utime + own.ru_stime:.1f}")
    print(f"sequencer_wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
