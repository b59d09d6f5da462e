# ============================================================================
# test_cpu_table.py  bench times from a sign-off run's folders
# ============================================================================

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import cpu_table  # noqa: E402


def run_folder(top, parts, start, stop):
    folder = top.joinpath(*parts)
    folder.mkdir(parents=True)
    for name, when in (("run.sp", start), ("run.log", stop)):
        path = folder / name
        path.write_text("x")
        os.utime(path, (when, when))
    (folder / "cosim1").symlink_to(top / "report.json")
    return folder


def test_spans_summed_per_bench_and_fault(tmp_path):
    top = tmp_path / "moipong"
    top.mkdir()
    (top / "report.json").write_text("{}")
    os.utime(top / "report.json", (0, 0))
    run_folder(top, ("spec", "offset", "tt_sample_1"), 1000, 1010)
    run_folder(top, ("spec", "offset", "tt_sample_2"), 1000, 1030)
    run_folder(top, ("faults", "fault_logic", "run", "spec", "sequencer", "tt"), 2000, 2012)
    text = cpu_table.table([top])
    assert "| moipong | offset | 2 | 0.7 min | 30 s |" in text
    assert "| fault fault_logic | sequencer | 1 | 0.2 min | 12 s |" in text


def test_a_run_without_its_report_fails(tmp_path):
    with pytest.raises(cpu_table.TableError, match="no report.json"):
        cpu_table.runs(tmp_path)
