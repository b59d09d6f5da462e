# ============================================================================
# test_sizing.py  netlists hold the sizes the scripts compute
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))

import check  # noqa: E402
import gmid   # noqa: E402


def test_tables_built():
    for device, plan in gmid.DEVICES.items():
        for length in plan["lengths"]:
            gmid.Table(device, length)


def test_every_netlist_sized():
    assert check.main() == 0


def test_lookup_known_point():
    table = gmid.Table("nfet_01v8", 1)
    point = table.at_gm_id(12)
    assert 0.6 < point["vgs"] < 0.9
    assert table.at_vgs(point["vgs"])["gm_id"] == pytest.approx(12, rel=0.02)


def test_moved_size_caught(tmp_path, monkeypatch):
    source = (ROOT / "ip/feedback.spice").read_text()
    moved = tmp_path / "ip"
    moved.mkdir()
    (moved / "feedback.spice").write_text(source.replace("xrf_p7   fp6    fp7    vss  sky130_fd_pr__res_high_po  w=1  l=60.31",
                                                         "xrf_p7   fp6    fp7    vss  sky130_fd_pr__res_high_po  w=1  l=30.31"))
    monkeypatch.setattr(check, "ROOT", tmp_path)
    module = check.scripts.__globals__["importlib"].import_module("feedback")
    problems = check.compare("ip/feedback.spice", module)
    assert any("xrf_p7 l=30.31" in line for line in problems)


def test_missing_junction_caught(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text("xm1 d g s b sky130_fd_pr__nfet_01v8 w=2 l=1\n")
    (model, values), = check.devices(netlist).values()
    assert "as" not in values
