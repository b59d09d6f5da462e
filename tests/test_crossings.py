# ============================================================================
# test_crossings.py  crossing list, generated configuration and run tables
# ============================================================================

import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import crossings  # noqa: E402

HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def test_forty_crossings_with_their_own_names():
    points = crossings.crossings()
    assert len(points) == 40 == len({point["name"] for point in points})
    assert crossings.crossing_name("sf", 1.71, -20, "high") == "sf_1v71_m20c_high"
    assert {(point["vdd"], point["temp"]) for point in points} == {(1.71, -20), (1.71, 85), (1.89, -20), (1.89, 85)}


def test_generated_configuration_holds_each_row_at_each_crossing():
    text = crossings.configuration(crossings.load(crossings.CONFIG))
    settings = tomllib.loads(text)
    assert settings["name"] == "moipong_crossings"
    assert settings.get("cell", []) == crossings.load(crossings.CONFIG).get("cell", [])
    assert len(settings["corner"]) == 40
    assert [bench["name"] for bench in settings["bench"]] == ["pingpong", "loops", "startup"]
    rows = {row["name"]: row for row in settings["spec"]}
    assert len(rows) == 9 * 40
    gain = rows["gain_error_fs_1v89_85c_low"]
    assert gain["max"] == 0.5 and gain["corners"] == ["fs_1v89_85c_low"] and "min" not in gain
    assert rows["stability_differential_tt_1v71_m20c_low"]["min"] == 60
    assert rows["stability_autozero_ss_1v71_m20c_high"]["min"] == 45
    # saturation on the loops bench's own margin against 30 mV, never 0
    saturation = rows["saturation_ff_1v89_85c_low"]
    assert (saturation["min"], saturation["figure"]) == (30, "loops.saturation_margin_mv")
    assert all(row["min"] == 30 for name, row in rows.items() if name.startswith("saturation_"))
    assert rows["startup_sf_1v71_85c_high"]["max"] == 50
    unity = rows["autozero_unity_ff_1v89_m20c_high"]
    assert (unity["min"], unity["max"], unity["figure"]) == (0.04, 0.06, "loops.loop_az_mhz")
    kick = rows["handover_kick_ss_1v71_85c_high"]
    assert (kick["max"], kick["figure"]) == (10, "pingpong.handover_kick_uv")


def test_missing_row_fails():
    settings = crossings.load(crossings.CONFIG)
    settings["spec"] = [row for row in settings["spec"] if row["name"] != "startup"]
    with pytest.raises(crossings.CrossingsError, match="startup"):
        crossings.configuration(settings)


def test_table_read(tmp_path):
    path = tmp_path / "table.md"
    path.write_text(HEAD + "| gain_error_tt_1v71_m20c_low | at most 0.5 | 0.61 | % | tt_1v71_m20c_low | 0.61 | 0.61 | missed on the schematic |\n"
                    "| startup_tt_1v71_m20c_low | at most 50 |  | us |  |  |  | not measured |\n")
    found = crossings.read_table(path)
    assert found["gain_error_tt_1v71_m20c_low"] == {"limit": "at most 0.5", "value": 0.61, "where": "tt_1v71_m20c_low", "status": "missed"}
    assert found["startup_tt_1v71_m20c_low"]["value"] is None
    assert found["startup_tt_1v71_m20c_low"]["status"] == "not measured"


@pytest.mark.parametrize("garbled", ["| gain_error | at most 0.5 | 0.61 |\n",
                                     "| a | at most 0.5 | 0.61 | % | x | 0.61 | 0.61 | judged |\n",
                                     "| a | at most 0.5 | many | % | x | 0.61 | 0.61 | met |\n"])
def test_garbled_table_fails(tmp_path, garbled):
    path = tmp_path / "table.md"
    path.write_text(HEAD + garbled)
    with pytest.raises((crossings.CrossingsError, ValueError)):
        crossings.read_table(path)


def test_failed_runs_are_told_from_figures():
    log = ("loops tt_1v71_m20c_low: pm_diff_deg=86.8, saturation_margin_mv=12.5\n"
           "loops ss_1v71_m20c_high: the command of bench loops exited with 1: Error: no DC point\n")
    assert crossings.failures(log, "loops") == {"ss_1v71_m20c_high": "the command of bench loops exited with 1: Error: no DC point"}


def test_figures_cut_short_are_still_figures():
    log = "pingpong ff_1v89_85c_low: gain_vv=19.88, handover_kick_uv=0.85837 and 6 more\n"
    assert crossings.failures(log, "pingpong") == {}


def write_tables(out, where=lambda name: name):
    rows = {bench: [] for bench in crossings.BENCHES}
    owner = {"gain_error": "pingpong", "startup": "startup"}
    for name, _ in crossings.ROWS:
        for point in crossings.crossings():
            rows[owner.get(name, "loops")].append(
                f"| {name}_{point['name']} | at least 0 | 1.5 | x | {where(point['name'])} | 1.5 | 1.5 | met on the schematic |")
    for bench, lines in rows.items():
        (out / bench / "spec").mkdir(parents=True)
        (out / bench / "spec" / "table.md").write_text(HEAD + "\n".join(lines) + "\n")


def test_results_gather_every_crossing(tmp_path):
    write_tables(tmp_path)
    found = crossings.results(tmp_path)
    assert len(found) == 40
    assert found["fs_1v89_85c_high"]["startup"]["value"] == 1.5


def test_row_judged_at_another_crossing_fails(tmp_path):
    write_tables(tmp_path, where=lambda name: "tt_1v71_m20c_low")
    with pytest.raises(crossings.CrossingsError, match="was judged at"):
        crossings.results(tmp_path)
