# ============================================================================
# run.py  OpenROAD flow of the phase sequencer, with routed timing
# ============================================================================

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
LIBERTY = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"

# Must match SLOW_LIB_FILES and FAST_LIB_FILES in flow/config.mk.
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
TAP_CELLS = 66


class FlowError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def require_tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} is not installed")
    return path


def require_file(path):
    if not path.is_file():
        raise FlowError(f"missing flow output {path}")
    return path


def run_logged(command, log_path, environment=None):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        tail = "".join(log_path.read_text(errors="replace").splitlines(True)[-30:])
        raise FlowError(f"{command[0]} failed with code {result.returncode}, see {log_path}\n{tail}")
    return log_path.read_text(errors="replace")


def figure(text, name):
    """The one value printed as 'name = number' in a log."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{name} printed {len(found)} times")
    try:
        return float(found[0])
    except ValueError:
        raise FlowError(f"{name} is not a number: {found[0]}") from None


def route_violations(log_text):
    """Violations left by the detailed router at its last iteration."""
    if "Complete detail routing" not in log_text:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)", log_text)
    if not counts:
        raise FlowError("detailed routing log reports no violation count")
    return int(counts[-1])


# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the OpenROAD flow")
    for tool in ("make", "yosys", "openroad"):
        require_tool(tool)

    # Every run starts from an empty work folder, so nothing stale is judged.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    log_dir = work / "logs" / "sky130hd" / "sequencer" / "base"
    results = work / "results" / "sky130hd" / "sequencer" / "base"

    # The final report step is the last one needed, and it writes the SPEF.
    # The merged GDS of the finish step is left out.
    run_logged(["make", "-C", flow_home,
                f"DESIGN_CONFIG={FLOW / 'config.mk'}",
                f"WORK_HOME={work}",
                f"PROJECT_ROOT={ROOT}",
                "NUM_CORES=2",
                str(log_dir / "6_report.log")],
               work / "make.log")

    netlist = require_file(results / "6_final.v").read_text()
    taps = len(re.findall(r"^\s*sky130_fd_sc_hd__dlygate4sd3_1\s+\\tap_line\[\d+\]\.stage\s", netlist, re.MULTILINE))
    if taps != TAP_CELLS:
        raise FlowError(f"routed netlist holds {taps} tap cells, not {TAP_CELLS}")

    violations = route_violations(require_file(log_dir / "5_2_route.log").read_text(errors="replace"))
    return results, taps, violations


def corner_timing(results, corner, work):
    environment = dict(os.environ,
                       TIMING_ODB=str(require_file(results / "6_final.odb")),
                       TIMING_SPEF=str(require_file(results / "6_final.spef")),
                       TIMING_SDC=str(require_file(FLOW / "sequencer.sdc")),
                       TIMING_LIBERTY=str(require_file(LIBERTY / CORNERS[corner])))
    text = run_logged(["openroad", "-exit", "-no_init", str(FLOW / "report.tcl")],
                      work / f"timing_{corner}.log", environment)
    return {name: figure(text, name)
            for name in ("setup_slack_ns", "hold_slack_ns", "tap_delay_min_ns", "line_delay_max_ns")}


def main():
    started = time.monotonic()
    run_folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work = run_folder.resolve() / "orfs"

    try:
        results, taps, violations = run_flow(work)
        timing = {corner: corner_timing(results, corner, work) for corner in CORNERS}
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"tap_cells = {taps}")
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        print(f"setup_slack_{corner}_ns = {timing[corner]['setup_slack_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {timing[corner]['hold_slack_ns']:.4f}")
    print(f"tap_delay_min_fast_ns = {timing['fast']['tap_delay_min_ns']:.4f}")
    print(f"line_delay_max_slow_ns = {timing['slow']['line_delay_max_ns']:.4f}")
    print(f"flow_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    print(f"flow_wall_s = {time.monotonic() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
