# ============================================================================
# test_datasheet_table.py  datasheet results tables from sign-off tables
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import datasheet_table  # noqa: E402

NOISE    = "Input-referred white noise at 100 kHz, online path without feedback resistors (estimate from .noise)"
FEEDBACK = "Feedback resistor noise, input-referred at 100 kHz (estimate from .noise), reported separately"

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write(folder, feedback):
    """A table whose no-limit row shows tt, and the figures behind it."""
    (folder / "table.md").write_text(
        HEAD + f"| {NOISE} | at most 30 | 26.681 | nV/rtHz | ff_hot | 24.1 | 26.681 | met |\n"
        f"| {FEEDBACK} | no limit | {feedback[0][0]} | nV/rtHz | tt | 0 | 0 | measured (stretch) |\n")
    lines = ["row,where,value,unit,netlist", "noise,tt,24.1,nV/rtHz,layout", "noise,ff_hot,26.681,nV/rtHz,layout"]
    lines += [f"feedback_noise,{where},{value},nV/rtHz,layout" for value, where in feedback]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    return folder / "table.md"


def cells(text, name):
    line = next(line for line in text.splitlines() if line.startswith(name + " "))
    return line.split()


@pytest.mark.parametrize("order", [1, -1])
def test_no_limit_row_shows_its_greatest_either_order(tmp_path, order):
    figures = [(26.4, "tt"), (31.1, "ss_hot"), (27.0, "ff_hot")][::order]
    text = datasheet_table.results("signoff/moipong.toml", write(tmp_path, figures))
    row = cells(text, "feedback_noise")
    assert row[1] == "31.1" and "ss_hot" in row
    # a row with a limit keeps the sign-off command's worst
    assert cells(text, "noise")[1] == "26.681"


@pytest.mark.parametrize("order", [1, -1])
def test_no_limit_row_shows_its_largest_magnitude_with_sign_and_corner(tmp_path, order):
    # the tt figure first, as the sign-off command shows it
    figures = [(26.4, "tt")] + [(-33.5, "ss_cold"), (31.1, "ss_hot")][::order]
    text = datasheet_table.results("signoff/moipong.toml", write(tmp_path, figures))
    row = cells(text, "feedback_noise")
    assert row[1] == "-33.5" and "ss_cold" in row and "tt" not in row


def test_no_limit_row_without_figures_fails(tmp_path):
    path = write(tmp_path, [(26.4, "tt")])
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nnoise,tt,24.1,nV/rtHz,layout\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.results("signoff/moipong.toml", path)


def test_values_missing_or_garbled(tmp_path):
    path = write(tmp_path, [(26.4, "tt")])
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nfeedback_noise,tt,26.4x,nV/rtHz,layout\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.results("signoff/moipong.toml", path)
    (tmp_path / "values.csv").unlink()
    with pytest.raises(OSError):
        datasheet_table.results("signoff/moipong.toml", path)
