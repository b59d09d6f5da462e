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


# ----------------------------------------------------------------------------
# Hold-node diffusion
# ----------------------------------------------------------------------------
# Both hold nodes of a half must leak alike, so the switch and dummy
# diffusions on them, and the capacitors, must be identical.

def diffusion(path, node):
    """Sorted (model, w, l, area, perimeter) of every device terminal on a node."""
    found = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        values = dict(word.split("=", 1) for word in words if "=" in word)
        plain = [word for word in words if "=" not in word]
        model = plain[-1]
        if "fet" in model:
            drain, source = plain[1], plain[3]
            if drain == node:
                found.append((model, values["w"], values["l"], values["ad"], values["pd"]))
            if source == node:
                found.append((model, values["w"], values["l"], values["as"], values["ps"]))
        elif "cap_mim" in model and node in plain[1:3]:
            found.append((model, values["w"], values["l"], plain.index(node), ""))
    return sorted(found)


@pytest.mark.parametrize("half", ["1", "2"])
def test_hold_nodes_alike(half):
    for netlist in ("ip/switches.spice", "ip/core.spice"):
        positive = diffusion(ROOT / netlist, f"hp{half}")
        negative = diffusion(ROOT / netlist, f"hn{half}")
        assert positive, f"nothing on hp{half} in {netlist}"
        assert positive == negative, netlist


def test_hold_node_difference_caught(tmp_path):
    netlist = tmp_path / "switches.spice"
    text = (ROOT / "ip/switches.spice").read_text()
    line = next(line for line in text.splitlines() if line.startswith("xfb_n1_n_dummy_b"))
    netlist.write_text(text.replace(line, line.replace("w=0.42", "w=0.84")))
    assert diffusion(netlist, "hp1") != diffusion(netlist, "hn1")
