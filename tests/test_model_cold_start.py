import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = ROOT / "tests" / "cases" / "model_params_nominal.txt"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

LOCKED = """\
result 5 pass lock = 1
lock_us = 14.4267
band = 3
fail_reason = 0
state = 6
assertion_failures = 0
misses = 0
sim_us = 14.667
done
"""


# COLD START RUNS
@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    return dict(model_bench.cold_start(tmp_path_factory.mktemp("cold_start"), NOMINAL))


@pytest.mark.parametrize("label", ["high", "low", "high31"])
def test_nominal_cold_start_locks(nominal, label):
    assert 10.0 < nominal[f"{label}_lock_us"] < 20.0
    assert 0 <= nominal[f"{label}_lock_band"] <= 7
    assert nominal[f"{label}_lock_fail_reason"] == 0


def test_short_tuning_reads_the_limit(tmp_path):
    scaled = tmp_path / "scaled.txt"
    model_bench.logic.write_case_params(NOMINAL, {"high": 0.8, "low": 0.8}, scaled)
    figures = dict(model_bench.cold_start(tmp_path, scaled))
    assert figures["high_lock_us"] == 30.0
    assert figures["high_lock_fail_reason"] != 0


def test_missing_params_fails(tmp_path):
    with pytest.raises(model_bench.BenchError, match="vvp exited"):
        model_bench.cold_start(tmp_path, tmp_path / "absent.txt")


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(model_bench.BenchError, match="iverilog not found"):
        model_bench.cold_start(tmp_path, NOMINAL)


# TESTBENCH OUTPUT
def test_a_run_without_lock_reads_the_limit():
    output = LOCKED.replace("misses = 0", "misses = 1").replace("lock_us = 14.4267\n", "").replace(
        "fail_reason = 0", "fail_reason = 5")
    assert model_bench.cold_start_figures("low", output) == [
        ("low_lock_us", 30.0), ("low_lock_band", 3.0), ("low_lock_fail_reason", 5.0)]


def test_figures_of_a_locked_run():
    assert model_bench.cold_start_figures("high31", LOCKED.replace("band = 3", "band = 4")) == [
        ("high31_lock_us", 14.4267), ("high31_lock_band", 4.0), ("high31_lock_fail_reason", 0.0)]


@pytest.mark.parametrize("edit, message", [
    (("lock_us = 14.4267\n", ""), "no lock_us"),
    (("band = 3\n", ""), "no band"),
    (("band = 3", "band = x"), "no band"),
    (("fail_reason = 0\n", ""), "no fail_reason"),
    (("assertion_failures = 0", "assertion_failures = 2"), "2 assertion failures"),
    (("misses = 0\n", ""), "no single misses"),
    (("done\n", ""), "did not finish"),
])
def test_bad_output_fails(edit, message):
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.cold_start_figures("high", LOCKED.replace(*edit))
