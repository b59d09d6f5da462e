# ============================================================================
# test_core_hold.py  hold-pair steps from the core bench's waveforms
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import core_hold_post  # noqa: E402

VDD = 1.8


def waveforms(step_a1, step_a2, hold_a1=20e-6, hold_a2=2e-6):
    """az falls at each half's hold; its pair moves by a known step after it."""
    time = np.linspace(0, 30e-6, 30001)
    table = {"time": time}
    for half, hold, step in (("1", hold_a1, step_a1), ("2", hold_a2, step_a2)):
        table[f"v(az{half})"] = np.where(time < hold, VDD, 0.0)
        table[f"hold_a{half}"] = 3e-3 + np.where(time > hold + 5e-9, step, 0.0)
    return table


def test_known_steps():
    found = core_hold_post.figures(waveforms(4e-6, -7e-6))
    assert found["hold_step_a1_uv"] == pytest.approx(4.0, abs=0.01)
    assert found["hold_step_a2_uv"] == pytest.approx(-7.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(4e-6, -9e-6), (-9e-6, 4e-6)])
def test_worst_half_either_order(first, second):
    assert core_hold_post.figures(waveforms(first, second))["hold_step_uv"] == pytest.approx(9.0, abs=0.01)


def test_step_taken_at_each_halfs_own_hold():
    table = waveforms(5e-6, 0.0)
    table["v(az2)"] = np.where(table["time"] < 25e-6, VDD, 0.0)
    assert core_hold_post.figures(table)["hold_step_a1_uv"] == pytest.approx(5.0, abs=0.01)


def test_no_hold_refused():
    table = waveforms(1e-6, 1e-6)
    table["v(az1)"] = np.full_like(table["time"], VDD)
    with pytest.raises(ValueError):
        core_hold_post.figures(table)


def test_hold_too_late_refused():
    with pytest.raises(ValueError):
        core_hold_post.figures(waveforms(1e-6, 1e-6, hold_a1=29e-6))


def test_garbled_file_fails(tmp_path, capsys, monkeypatch):
    (tmp_path / "core_hold.txt").write_text("time v(az1)\n0 1.8\nnonsense\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert core_hold_post.main() == 1
    assert "Error" in capsys.readouterr().out
