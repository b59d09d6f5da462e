# ============================================================================
# sequencer_cocotb.py  cocotb bench of the sequencer against its model
# ============================================================================

import json
import os

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Edge, Timer

from sequencer_cases import build_schedule
from sequencer_checks import check_all
from sequencer_model import LINE_PS, OUTPUTS, expected_edges


async def record(signal, name, trace):
    while True:
        await Edge(signal)
        trace.append((int(get_sim_time("ps")), name, str(signal.value)))


def case_of(cases, time):
    name = cases[0][0]
    for case_name, start in cases:
        if start > time:
            break
        name = case_name
    return name


@cocotb.test()
async def sequencer_bench(dut):
    schedule = build_schedule()
    # power-up levels first, so that outputs which never move still count
    trace = [(0, name, str(getattr(dut, name).value)) for name in OUTPUTS]
    for name in OUTPUTS:
        cocotb.start_soon(record(getattr(dut, name), name, trace))

    # drive every input event at its time
    now = 0
    for time, signal, value in schedule.events:
        if time > now:
            await Timer(time - now, "ps")
            now = time
        getattr(dut, signal).value = value
    await Timer(2 * LINE_PS, "ps")

    # Checks start once the power-up reset has resolved the phase.
    start = schedule.cases[0][1]
    failures = check_all(trace, schedule.events, expected_edges(schedule.model.phases), start)
    summary = {
        "complete": True,
        "cases":    len(schedule.cases) - 1,
        "edges":    len(trace),
        "failures": [{"case": case_of(schedule.cases, failure.time), "time_ps": failure.time,
                      "check": failure.check, "message": failure.message} for failure in failures],
    }
    with open(os.environ["SEQUENCER_SUMMARY"], "w") as handle:
        json.dump(summary, handle, indent=1)
    assert not failures, f"{len(failures)} sequencer check failures"
