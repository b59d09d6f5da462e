# ============================================================================
# test_netlist.py  flat copies and devices found by model and nets
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests"))

import loops     # noqa: E402
import netlist   # noqa: E402
import standin   # noqa: E402
import whole     # noqa: E402

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# A pair with a CM loop one level down, a gate and its dummy beside it.
SMALL = f"""
* small hierarchy
.subckt loop vdd vss out
xsteer_1  out    control  steer_1  vss  {NFET} w=2 l=1
xsteer_2  out    control  steer_2  vss  {NFET} w=2 l=1
rdeg_1    steer_1  vss  10k
rdeg_2    steer_2  vss  10k
xdiode    control  control  vss  vss  {NFET} w=2 l=1
.ends loop

.subckt half vdd vss in out
xinput    out  in  tail  vdd  {PFET} w=4 l=1
xtail     tail  vss  vdd  vdd  {PFET}
+         w=4 l=2
xcm       vdd vss out  loop
cwire     out  vss  5f  $ wire
.ends half

.subckt top vdd vss a b on
xh1  vdd vss a y1  half
xh2  vdd vss b y2  half
xgate_n   y1  on  y2  vss  {NFET} w=1 l=0.15
xgate_d   y1  on  y1  vss  {NFET} w=0.5 l=0.15
.ends top
"""

# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------


def test_flat_names_as_the_extraction_gives_them():
    flat = netlist.flatten(SMALL, "top")
    names = {part.name: part.nodes for part in flat.elements}
    assert flat.ports == ["vdd", "vss", "a", "b", "on"]
    assert names["xh1_xcm_xsteer_1"] == ["y1", "xh1_xcm_control", "xh1_xcm_steer_1", "vss"]
    assert names["xh2_xtail"] == ["xh2_tail", "vss", "vdd", "vdd"]
    assert names["rxh1_xcm_rdeg_2"] == ["xh1_xcm_steer_2", "vss"]
    assert names["cxh2_cwire"] == ["y2", "vss"]
    assert names["xgate_n"] == ["y1", "on", "y2", "vss"]
    assert len(flat.elements) == 2 * 8 + 2


def test_flat_copy_reads_back():
    flat = netlist.flatten(SMALL, "top")
    again = netlist.flatten(flat.text(), "top")
    assert [part.text() for part in again.elements] == [part.text() for part in flat.elements]


def test_schematic_core_flattens_with_the_extraction_names():
    core = netlist.flatten(netlist.read_file(ROOT / "ip/core.spice"), "core")
    nets = {node for part in core.elements for node in part.nodes}
    assert {"xa1_fold_p", "xa2_xcm_control", "xsw_on1_true", "hp2", "gn1"} <= nets
    assert not any("." in node or "/" in node for node in nets)


# ----------------------------------------------------------------------------
# Finding devices
# ----------------------------------------------------------------------------


def test_find_by_model_and_nets():
    flat = netlist.flatten(SMALL, "top")
    sinks = flat.find("steering sinks", "nfet_01v8", {"xh1_xcm_control"}, [{"y1"}], 2)
    assert sorted(part.name for part in sinks) == ["xh1_xcm_xsteer_1", "xh1_xcm_xsteer_2"]
    # the dummy has both ends on y1, so only the gate is found
    gate = flat.find("gate", "nfet_01v8", {"on"}, [{"y1"}, {"y2"}], 1)
    assert [part.name for part in gate] == ["xgate_n"]


def test_find_either_order_of_drain_and_source():
    swapped = SMALL.replace("xgate_n   y1  on  y2", "xgate_n   y2  on  y1")
    flat = netlist.flatten(swapped, "top")
    assert [part.name for part in flat.find("gate", "nfet_01v8", {"on"}, [{"y1"}, {"y2"}], 1)] == ["xgate_n"]


def test_model_must_match_whole():
    flat = netlist.flatten(SMALL, "top")
    assert flat.select("pfet_01v8_lvt", {"xh1_in"}) == []
    assert len(flat.select("pfet_01v8", {"a"})) == 1


def test_missing_device_fails():
    flat = netlist.flatten(SMALL, "top")
    with pytest.raises(netlist.NetlistError, match="0 steering sinks"):
        flat.find("steering sinks", "nfet_01v8", {"xh3_xcm_control"}, [{"y3"}], 2)


def test_wrong_count_fails():
    flat = netlist.flatten(SMALL, "top")
    with pytest.raises(netlist.NetlistError, match="2 steering sinks where the circuit has 4"):
        flat.find("steering sinks", "nfet_01v8", {"xh1_xcm_control"}, [{"y1"}], 4)


def test_fingers_match_the_reference_width():
    reference = netlist.flatten(SMALL, "top")
    fingers = SMALL.replace(f"xinput    out  in  tail  vdd  {PFET} w=4 l=1",
                            f"xinput_a  out  in  tail  vdd  {PFET} w=2 l=1\nxinput_b  tail  in  out  vdd  {PFET} w=2u l=1")
    flat = netlist.flatten(fingers, "top")
    found = flat.find("input device", "pfet_01v8", {"a"}, (), 1, reference)
    assert sorted(part.name for part in found) == ["xh1_xinput_a", "xh1_xinput_b"]


def test_width_short_of_the_reference_fails():
    reference = netlist.flatten(SMALL, "top")
    short = netlist.flatten(SMALL.replace(f"{PFET} w=4 l=1", f"{PFET} w=3 l=1"), "top")
    with pytest.raises(netlist.NetlistError, match="3 um in all where the schematic has 4 um"):
        short.find("input device", "pfet_01v8", {"a"}, (), 1, reference)


def test_reference_with_another_count_fails():
    reference = netlist.flatten(SMALL, "top")
    with pytest.raises(netlist.NetlistError, match="the schematic of top holds 2"):
        reference.find("steering sinks", "nfet_01v8", {"xh1_xcm_control"}, [{"y1"}], 3, reference)


def test_moved_gates_leave_the_rest():
    flat = netlist.flatten(SMALL, "top")
    sinks = flat.find("steering sinks", "nfet_01v8", {"xh1_xcm_control"}, [{"y1"}], 2)
    flat.move_gates(sinks, "xh1_xcm_control_gate")
    gates = {part.name: part.nodes[1] for part in flat.mosfets()}
    assert gates["xh1_xcm_xsteer_1"] == gates["xh1_xcm_xsteer_2"] == "xh1_xcm_control_gate"
    assert gates["xh1_xcm_xdiode"] == "xh1_xcm_control"
    assert gates["xh2_xcm_xsteer_1"] == "xh2_xcm_control"
    with pytest.raises(netlist.NetlistError, match="already has a net"):
        flat.move_gates(sinks, "y1")


# ----------------------------------------------------------------------------
# Garbled netlists
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("garbled, message", [
    (SMALL.replace(".ends half", ""), "inside .subckt half"),
    (SMALL + "\n.subckt open a b\nr1 a b 1k\n", "has no .ends"),
    (SMALL.replace("xcm       vdd vss out  loop", "xcm       vdd vss  loop"), "gives 2 nodes to loop"),
    (SMALL.replace(f"xdiode    control  control  vss  vss  {NFET}", "xdiode    control  control  vss  vss  nokit_fet"),
     "neither defined here nor a kit device"),
    (SMALL.replace("rdeg_1    steer_1  vss  10k", "rdeg_1    steer_1"), "missing a node"),
    (SMALL.replace("rdeg_1    steer_1  vss  10k", "qbad      c b e  npn"), "does not handle"),
    ("+ w=1\n" + SMALL, "continuation with nothing before it"),
])
def test_garbled_netlist_fails(garbled, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.flatten(garbled, "top")


def test_missing_top_fails():
    with pytest.raises(netlist.NetlistError, match="no .subckt core"):
        netlist.flatten(SMALL, "core")


def test_unreadable_size_fails():
    flat = netlist.flatten(SMALL.replace("w=4 l=1", "w={wide} l=1"), "top")
    with pytest.raises(netlist.NetlistError, match="not understood"):
        flat.find("input device", "pfet_01v8", {"a"}, (), 1, netlist.flatten(SMALL, "top"))


# ----------------------------------------------------------------------------
# The benches' selections on the schematic and the stand-in
# ----------------------------------------------------------------------------


def cells_with(core_text):
    """A cells netlist as the sign-off run gives it, with this core."""
    others = "\n".join((ROOT / f"ip/{name}.spice").read_text() for name in ("output_stage", "cm_output", "bias", "feedback"))
    return core_text + "\n" + others


def nets_of(probed):
    return {figure: sorted(tuple(part.nodes) for part in parts) for figure, parts in probed.found.items()}


def test_bench_finds_the_same_devices_on_the_stand_in():
    schematic = whole.probed_core(cells_with(netlist.read_file(ROOT / "ip/core.spice")), loops.READINGS)
    stand_in = whole.probed_core(cells_with(standin.standin().text()), loops.READINGS)
    assert all(part.name[1:].isdigit() for parts in stand_in.found.values() for part in parts)
    # every other device of the stand-in has drain and source swapped
    assert {figure: sorted(tuple(sorted(nodes[::2])) for nodes in found) for figure, found in nets_of(schematic).items()} == \
           {figure: sorted(tuple(sorted(nodes[::2])) for nodes in found) for figure, found in nets_of(stand_in).items()}
    assert [len(parts) for parts in schematic.found.values()] == [2, 2, 2, 2]
    for probed in (schematic, stand_in):
        gates = {part.nodes[1] for part in probed.flat.mosfets()}
        assert {"hp2_gate", "hn2_gate", "xa1_xcm_control_gate", "xa2_xcm_control_gate"} <= gates
        assert "vaz_hp2 hp2_gate hp2 dc 0" in probed.text


def test_saturation_leaves_out_every_switch_device():
    for core in (netlist.read_file(ROOT / "ip/core.spice"), standin.standin().text()):
        cells = cells_with(core)
        probed = whole.probed_core(cells, loops.READINGS)
        devices = loops.mosfets(cells, probed)
        inside = [nodes for _, label, nodes in devices if label.startswith("xdut.xcore.")]
        # 2 x 69 transconductor devices; the 132 switch devices are left out
        assert len(inside) == len(probed.flat.mosfets()) - 132 == 138
        assert not any(nodes[1].startswith(("on", "sh", "az", "xsw_")) for nodes in inside)
        assert any(label.startswith("xdut.xout.") for _, label, _ in devices)


def test_drive_nets_found_without_their_names():
    core = netlist.flatten(netlist.read_file(ROOT / "ip/core.spice"), "core")
    nets = loops.drive_nets(core)
    assert nets == {f"{start}{suffix}" for phase in loops.PHASES
                    for start, suffix in ((phase, ""), (f"xsw_{phase}", "_mid"), (f"xsw_{phase}", "_true"), (f"xsw_{phase}", "_bar"))}
    # a layout fault may leave a drive net with Magic's own name
    for part in core.elements:
        part.nodes = ["a_100_200#" if node == "xsw_on1_true" else node for node in part.nodes]
    renamed = loops.switch_devices(core)
    assert len(renamed) == 132
    assert "a_100_200#" in loops.drive_nets(core)


def test_switch_rule_leaves_an_analog_gate_out():
    # an inverter on a phase port is a driver; a sink on an analog bias is not
    flat = netlist.flatten(f"""
.subckt part vdd vss on1 bias out
xa_n  mid  on1   vss  vss  {NFET} w=1 l=0.15
xa_p  mid  on1   vdd  vdd  {PFET} w=2 l=0.15
xgate out  mid   bias vss  {NFET} w=1 l=0.15
xsink out  bias  vss  vss  {NFET} w=1 l=4
.ends part
""", "part")
    assert sorted(part.name for part in loops.switch_devices(flat)) == ["xa_n", "xa_p", "xgate"]


def test_raw_offset_sits_on_each_halfs_n_side_gates():
    import residual
    for core in (netlist.read_file(ROOT / "ip/core.spice"), standin.standin().text()):
        text = residual.raw_core(cells_with(core), 2.5e-3)
        lines = text.split("\n")
        assert "vraw1 gn1_raw gn1 dc 0.0025" in lines and "vraw2 gn2_raw gn2 dc 0.0025" in lines
        for half in (1, 2):
            gated = [line.split() for line in lines if line.startswith("x") and line.split()[2] == f"gn{half}_raw"]
            assert len(gated) == 5
            assert all(f"xa{half}_fold_p" in words[1:4:2] for words in gated)
    top = residual.raw_top()
    assert ".subckt moipong_raw " in top and " core_raw\n" in top
