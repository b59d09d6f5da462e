# ============================================================================
# test_montecarlo.py  mismatch statistics on known samples and broken runs
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import montecarlo  # noqa: E402

PLAN = {"corner": "tt", "samples": 3, "at": "vcm=0.5", "folder": "tt_vcm_0.5_sample_{n}",
        "figures": ["vos_a1_uv", "vos_a2_uv"]}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------


def test_known_answer():
    found = montecarlo.summary([1.0, 2.0, 3.0, 6.0])
    # sample sigma: squares about 3 are 4 + 1 + 0 + 9 = 14, over 3
    assert found["mean"] == pytest.approx(3.0)
    assert found["sigma"] == pytest.approx(math.sqrt(14 / 3))
    assert found["bound"] == pytest.approx(3.0 + 3 * math.sqrt(14 / 3))
    assert found["worst"] == 6.0
    assert found["count"] == 4


def test_negative_mean_counts_by_magnitude():
    found = montecarlo.summary([-10.0, -12.0, -14.0])
    assert found["mean"] == pytest.approx(-12.0)
    assert found["bound"] == pytest.approx(12.0 + 3 * 2.0)
    assert found["worst"] == -14.0


def test_worst_in_either_order():
    assert montecarlo.summary([-5.0, 4.0, 1.0])["worst"] == -5.0
    assert montecarlo.summary([1.0, 4.0, -5.0])["worst"] == -5.0
    assert montecarlo.summary([5.0, -4.0])["worst"] == 5.0
    assert montecarlo.summary([-4.0, 5.0])["worst"] == 5.0


def test_one_sample_fails():
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.summary([3.0])


def test_not_a_number_fails():
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.summary([1.0, float("nan"), 2.0])


# ----------------------------------------------------------------------------
# Run logs
# ----------------------------------------------------------------------------


def write_runs(out, logs):
    for n, text in enumerate(logs, 1):
        folder = out / "offset" / "spec" / "offset" / f"tt_vcm_0.5_sample_{n}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(text)


def test_collect_reads_the_last_value(tmp_path):
    write_runs(tmp_path, [f"vos_a1_uv = {a}\nvos_a2_uv = 0.5\nvos_a2_uv = {b}\n" for a, b in ((1, 2), (3, -4), (5, 6))])
    found = montecarlo.collect("offset", PLAN, tmp_path)
    assert found == {"vos_a1_uv": [1.0, 3.0, 5.0], "vos_a2_uv": [2.0, -4.0, 6.0]}


def test_missing_sample_fails(tmp_path):
    write_runs(tmp_path, ["vos_a1_uv = 1\nvos_a2_uv = 2\n"] * 2)
    with pytest.raises(montecarlo.MonteCarloError, match="sample 3 of 3"):
        montecarlo.collect("offset", PLAN, tmp_path)


def test_extra_sample_fails(tmp_path):
    write_runs(tmp_path, ["vos_a1_uv = 1\nvos_a2_uv = 2\n"] * 4)
    with pytest.raises(montecarlo.MonteCarloError, match="more samples"):
        montecarlo.collect("offset", PLAN, tmp_path)


@pytest.mark.parametrize("garbled", ["vos_a1_uv = 1\n", "vos_a1_uv = 1\nvos_a2_uv = oops\n", ""])
def test_garbled_log_fails(tmp_path, garbled):
    write_runs(tmp_path, ["vos_a1_uv = 1\nvos_a2_uv = 2\n", garbled, "vos_a1_uv = 1\nvos_a2_uv = 2\n"])
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.collect("offset", PLAN, tmp_path)


def test_unknown_netlist_fails(tmp_path):
    (tmp_path / "source.txt").write_text("date = 2026-12-23\ncommit = abc\n")
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.provenance(tmp_path)


# ----------------------------------------------------------------------------
# Offset drift
# ----------------------------------------------------------------------------

DRIFT_PLAN = {"bench": "offset", "corner": "tt", "samples": 3, "at": ["vcm=0.5", "temp=-20,85"],
              "temps": (-20.0, 85.0), "folder": "tt_temp_{temp:.1f}_vcm_0.5_sample_{n}",
              "figures": ["vos_a1_uv", "vos_a2_uv"]}


def write_drift(out, cold, hot, temps=(-20.0, 85.0)):
    for temp, offsets in zip(temps, (cold, hot)):
        for n, (a1, a2) in enumerate(offsets, 1):
            folder = out / "drift" / "spec" / "offset" / f"tt_temp_{temp:.1f}_vcm_0.5_sample_{n}"
            folder.mkdir(parents=True)
            (folder / "run.log").write_text(f"vos_a1_uv = {a1}\nvos_a2_uv = {a2}\n")


def test_drift_known_answer(tmp_path):
    # 105 C between the two runs of each sample
    write_drift(tmp_path, [(1.0, 0.0), (2.0, 5.0), (3.0, -1.0)], [(11.5, 21.0), (-19.0, 5.0), (3.0, -11.5)])
    found = montecarlo.drift(DRIFT_PLAN, tmp_path)
    assert found["drift_a1_uv_per_c"] == pytest.approx([0.1, -0.2, 0.0])
    assert found["drift_a2_uv_per_c"] == pytest.approx([0.2, 0.0, -0.1])


@pytest.mark.parametrize("order", [1, -1])
def test_drift_worst_either_order(tmp_path, order):
    cold = [(0.0, 0.0), (0.0, 0.0), (0.0, 0.0)]
    hot = [(10.5, 0.0), (-31.5, 0.0), (0.0, 0.0)][::order]
    write_drift(tmp_path, cold, hot)
    found = montecarlo.summary(montecarlo.drift(DRIFT_PLAN, tmp_path)["drift_a1_uv_per_c"])
    assert found["worst"] == pytest.approx(-0.3)


def test_drift_missing_temperature_fails(tmp_path):
    write_drift(tmp_path, [(1.0, 0.0)] * 3, [(1.0, 0.0)] * 3, temps=(-20.0, 27.0))
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.drift(DRIFT_PLAN, tmp_path)


def test_drift_garbled_or_short_fails(tmp_path):
    write_drift(tmp_path, [(1.0, 0.0)] * 3, [(1.0, 0.0)] * 2)
    with pytest.raises(montecarlo.MonteCarloError, match="sample 3 of 3"):
        montecarlo.drift(DRIFT_PLAN, tmp_path)
    log = tmp_path / "drift" / "spec" / "offset" / "tt_temp_-20.0_vcm_0.5_sample_2" / "run.log"
    log.write_text("vos_a1_uv = 1.0\nvos_a2_uv = x\n")
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.drift(DRIFT_PLAN, tmp_path)


def test_drift_command_sweeps_temperature():
    words = montecarlo.command("drift", montecarlo.PLAN["drift"])
    assert words[:4] == ["signoff", "sim", "signoff/moipong.toml", "offset"]
    assert " ".join(words).count("--at") == 2 and "temp=-20,85" in words
    assert words[-1] == "build/montecarlo/drift"


# ----------------------------------------------------------------------------
# Smoke run
# ----------------------------------------------------------------------------

def test_smoke_run_cuts_every_plan_and_stays_out_of_the_documents():
    chosen = montecarlo.setup({"MONTECARLO_SAMPLES": "2"})
    assert {name: plan["samples"] for name, plan in chosen["plan"].items()} == {"offset": 2, "droop": 2, "drift": 2}
    assert montecarlo.PLAN["offset"]["samples"] == 200
    assert chosen["out"] == montecarlo.ROOT / "build/montecarlo_smoke"
    for path in (chosen["table"], chosen["plot"]):
        assert chosen["out"] in path.parents and montecarlo.ROOT / "doc" not in path.parents
    words = montecarlo.command("drift", chosen["plan"]["drift"], chosen["out"], schematic=True)
    assert words[words.index("--samples") + 1] == "2" and "--schematic" in words
    assert words[-1] == "build/montecarlo_smoke/drift"


def test_full_run_by_default():
    chosen = montecarlo.setup({})
    assert chosen["plan"] is montecarlo.PLAN and chosen["table"] == montecarlo.TABLE and not chosen["schematic"]
    assert "--schematic" not in montecarlo.command("offset", chosen["plan"]["offset"])


@pytest.mark.parametrize("environ", [{"MONTECARLO_SAMPLES": "1"}, {"MONTECARLO_SAMPLES": "two"},
                                     {"MONTECARLO_SAMPLES": "-3"}, {"MONTECARLO_SCHEMATIC": "yes"}])
def test_bad_smoke_settings_fail(environ):
    with pytest.raises(montecarlo.MonteCarloError):
        montecarlo.setup(environ)
