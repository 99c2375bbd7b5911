import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = ROOT / "tests" / "cases" / "model_params_nominal.txt"
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import params  # noqa: E402

spec = importlib.util.spec_from_file_location("drift", ROOT / "scripts" / "drift.py")
drift = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drift)

spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

SCALE = 1.005

HELD = """\
cold_lock = 1
cold_lock_us = 14.46
band_before = 1
vi_before_v = 0.76540
lock_before = 1
band_after = 1
vi_after_v = 1.11469
vi_low_v = 0.76540
vi_high_v = 1.11469
lock_after = 1
lol = 0
unlocked_ns = 0.0
range_left_ns = -1.0
state = 6
assertion_failures = 0
done
"""


# KNOWN ANSWER
# The high mode's tuning 0.5% faster at every code: the loop keeps its code and moves vi to
# where the faster curve gives 4.80 GHz, and back again in the other order.
@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("drift")
    faster = folder / "faster.txt"
    logic.write_case_params(NOMINAL, {"high": SCALE, "low": 1.0}, faster)
    binary = drift.compile_testbench(folder)
    runs = {order: drift.drift(first, after, "high32", folder, binary)
            for order, (first, after) in {"up": (NOMINAL, faster), "down": (faster, NOMINAL)}.items()}
    runs["ramp"] = drift.drift(NOMINAL, faster, "high32", folder, binary, steps=16, interval_ns=500)
    return runs


def lock_vi(band, scale):
    curve = params.read_params(NOMINAL)["tune"][("high", band)]
    return fit.lock_vi([(vi, f * scale) for vi, f in curve], 4.80e9)


@pytest.mark.parametrize("order, before, after", [("up", 1.0, SCALE), ("down", SCALE, 1.0)])
def test_vi_moves_to_the_new_lock_point(runs, order, before, after):
    values = runs[order]
    band = int(values["band_before"])
    expected = lock_vi(band, after) - lock_vi(band, before)
    assert abs(expected) > 0.03
    assert values["vi_after_v"] - values["vi_before_v"] == pytest.approx(expected, rel=0.15)
    judged = drift.verdict(values)
    assert judged["relocked"] and judged["band_kept"] and judged["in_range"]
    assert values["assertion_failures"] == 0


def test_a_ramp_ends_where_the_step_does_and_keeps_lock(runs):
    assert runs["ramp"]["vi_after_v"] == pytest.approx(runs["up"]["vi_after_v"], abs=2e-3)
    assert drift.verdict(runs["ramp"])["held"]


def test_a_ramp_past_the_range_reads_where_vi_left_it(tmp_path, capsys):
    much_faster = tmp_path / "much_faster.txt"
    logic.write_case_params(NOMINAL, {"high": 1.06, "low": 1.0}, much_faster)
    binary = drift.compile_testbench(tmp_path)
    steps, interval_ns = 60, 200
    values = drift.drift(NOMINAL, much_faster, "high32", tmp_path, binary, steps=steps, interval_ns=interval_ns)
    band = int(values["band_before"])
    # vi reaches 0.5 V where the faster curve gives 4.80 GHz there
    bottom = fit.frequency_at(params.read_params(NOMINAL)["tune"][("high", band)], 0.5)
    crossing = (4.80e9 / bottom - 1) / 0.06
    assert 0.1 < crossing < 0.9
    assert not drift.verdict(values)["in_range"]
    assert values["range_left_ns"] / (steps * interval_ns) == pytest.approx(crossing, abs=0.06)


# RAMP FILES
def test_blend_is_linear_in_every_value(tmp_path):
    faster = tmp_path / "faster.txt"
    logic.write_case_params(NOMINAL, {"high": 1.02, "low": 0.98}, faster)
    values, tune, ip, ii, _ = drift.blend(NOMINAL, faster, 0.25)
    nominal = params.read_params(NOMINAL)
    for (mode, code), points in tune.items():
        scale = 1 + 0.25 * (0.02 if mode == "high" else -0.02)
        for (vi, f), (vi_nominal, f_nominal) in zip(points, nominal["tune"][(mode, code)]):
            assert vi == vi_nominal
            assert f == pytest.approx(f_nominal * scale, rel=1e-9)
    assert values["vcm_v"] == pytest.approx(nominal["vcm_v"])
    assert np.allclose(ii, nominal["ii"], rtol=1e-12, atol=0)


def test_blend_moves_a_scalar_from_the_first_file(tmp_path):
    other = tmp_path / "other.txt"
    other.write_text(NOMINAL.read_text().replace("\nvcm_v ", "\nvcm_v 1.0 #"))
    low = params.read_params(NOMINAL)["vcm_v"]
    for share in (0.25, 0.75):
        values = drift.blend(NOMINAL, other, share)[0]
        assert values["vcm_v"] == pytest.approx(low + share * (1.0 - low))


def test_blend_refuses_files_with_other_codes(tmp_path):
    other = tmp_path / "other.txt"
    other.write_text("\n".join(line for line in NOMINAL.read_text().splitlines()
                               if not line.startswith("tune high 7 ")) + "\n")
    with pytest.raises((drift.DriftError, ValueError)):
        drift.blend(NOMINAL, other, 0.5)


def test_a_ramp_without_an_interval_is_refused(tmp_path, capsys):
    assert drift.main([str(NOMINAL), str(NOMINAL), "--steps", "4", "--interval-ns", "0", "--out", str(tmp_path)]) == 2
    assert "--interval-ns" in capsys.readouterr().err


# OUTPUT
def test_figures_read_a_finished_run():
    values = drift.figures(HELD)
    assert values["vi_after_v"] == pytest.approx(1.11469)
    assert drift.verdict(values) == dict(cold=True, held=True, relocked=True, in_range=True, band_kept=True)


def test_a_vi_past_the_range_is_judged_out():
    values = drift.figures(HELD.replace("vi_after_v = 1.11469", "vi_after_v = 1.34"))
    assert not drift.verdict(values)["in_range"]
    values = drift.figures(HELD.replace("vi_after_v = 1.11469", "vi_after_v = 0.46"))
    assert not drift.verdict(values)["in_range"]


def test_a_lost_lock_is_not_held():
    values = drift.figures(HELD.replace("lol = 0", "lol = 1"))
    assert not drift.verdict(values)["held"] and drift.verdict(values)["relocked"]


def test_an_unfinished_run_fails():
    with pytest.raises(drift.DriftError, match="did not finish"):
        drift.figures(HELD.replace("done\n", ""))


def test_a_missing_figure_fails():
    with pytest.raises(drift.DriftError, match="vi_after_v"):
        drift.figures(HELD.replace("vi_after_v = 1.11469\n", ""))


def test_a_garbled_figure_fails():
    with pytest.raises(drift.DriftError, match="vi_after_v"):
        drift.figures(HELD.replace("vi_after_v = 1.11469", "vi_after_v = x"))


# INPUT FILES
def test_a_file_without_its_generator_is_refused():
    with pytest.raises(drift.DriftError, match="names no generator"):
        drift.corner_of(NOMINAL)


def test_a_missing_file_fails(tmp_path):
    with pytest.raises(drift.DriftError):
        drift.corner_of(tmp_path / "absent.txt")


def test_the_same_corner_twice_is_refused(tmp_path, capsys):
    fitted = tmp_path / "fitted.txt"
    text = NOMINAL.read_text().split("\n", 1)[1]
    fitted.write_text("# generated by benches/model.py at ss_m40c_1v71 (commit 0000000); do not edit\n" + text)
    assert drift.main([str(fitted), str(fitted), "--out", str(tmp_path)]) == 2
    assert "both files are fitted at ss_m40c_1v71" in capsys.readouterr().err
