import importlib.util
from pathlib import Path

import pytest

from model import params

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("check_reach", ROOT / "scripts" / "check_reach.py")
reach = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reach)

SCALARS = dict(fref_hz=150e6, vcm_v=0.9, r_ohm=1e4, c2_f=1.45e-12, cint_f=20e-12,
               pfd_reset_s=100e-12, div_delay_s=150e-12, window_late_s=100e-12, window_early_s=100e-12)


# Every code steps 2.5%. Below and above vcm the curves bend differently, so a swapped
# direction gives other figures: code 7 moves -2.4% and +3.6%, code 0 -4.0% and +2.8%.
def write_file(path, corner, scale=1.0, low_code7_down=0.016):
    values = dict(SCALARS, kvp_hz_per_v={"high": 2.1e8, "low": 7e7}, startup_s={"high": 3e-8, "low": 3e-8})
    tune = {}
    for mode, top in (("high", 4.95e9), ("low", 2.48e9)):
        for code in range(8):
            centre = top * scale * 0.975 ** code
            down = {0: 0.04, 7: low_code7_down if mode == "low" else 0.024}.get(code, 0.03)
            up = {0: 0.028, 7: 0.036}.get(code, 0.03)
            tune[(mode, code)] = [(0.5, centre * (1 - down)), (0.9, centre), (1.3, centre * (1 + up))]
    params.write_params(path, values, tune, {2: [(0.9, 240e-6, 240e-6)]}, [(0.9, 58e-6, 58e-6)],
                        f"benches/model.py at {corner} (commit 0123abc)")
    return path


def test_reach_in_percent_and_counts(tmp_path):
    values = params.read_params(write_file(tmp_path / "tt.txt", "tt_27c_1v80"))
    figures = reach.end_reach(values)
    high7, high0 = figures[("high", 7)], figures[("high", 0)]
    assert high7["f_vcm"] == pytest.approx(4.95e9 * 0.975 ** 7)
    assert high7["down_pct"] == pytest.approx(-2.4)
    assert high7["up_pct"] == pytest.approx(3.6)
    assert high7["down_counts"] == pytest.approx(128 * (1 / 0.976 - 1))
    assert high0["up_counts"] == pytest.approx(128 * (1 - 1 / 1.028))
    assert figures[("low", 7)]["down_counts"] == pytest.approx(128 * (1 / 0.984 - 1))


def test_pull_in_takes_code7_down_and_code0_up(tmp_path):
    values = params.read_params(write_file(tmp_path / "tt.txt", "tt_27c_1v80"))
    counts, corner, code, direction = reach.pull_in([("tt", reach.end_reach(values))], "high")
    assert counts == pytest.approx(3.147, abs=1e-3)
    assert (corner, code, direction) == ("tt", 7, "down")
    assert reach.tolerance(counts) == 2


@pytest.mark.parametrize("order", [1, -1])
def test_pull_in_picks_the_worst_file_in_either_order(tmp_path, order):
    wide = params.read_params(write_file(tmp_path / "a.txt", "ff_m40c_1v89", low_code7_down=0.03))
    narrow = params.read_params(write_file(tmp_path / "b.txt", "ss_125c_1v71", low_code7_down=0.012))
    files = [("ff", reach.end_reach(wide)), ("ss", reach.end_reach(narrow))][::order]
    counts, corner, code, _ = reach.pull_in(files, "low")
    assert (corner, code) == ("ss", 7)
    assert counts == pytest.approx(128 * (1 / 0.988 - 1))
    assert reach.tolerance(counts) == 0


@pytest.mark.parametrize("counts, expected", [(1.0, 0), (2.26, 1), (3.13, 2), (4.0, 3)])
def test_tolerance_keeps_one_count_for_the_reading(counts, expected):
    assert reach.tolerance(counts) == expected


def test_reach_under_one_count_fails():
    with pytest.raises(ValueError, match="less than one"):
        reach.tolerance(0.8)


@pytest.mark.parametrize("order", [1, -1])
def test_n_range_is_the_union_clipped_to_the_register(tmp_path, order):
    slow = params.read_params(write_file(tmp_path / "ss.txt", "ss_125c_1v71", scale=0.96))
    fast = params.read_params(write_file(tmp_path / "ff.txt", "ff_m40c_1v89", scale=1.05))
    # low mode: 2.48 GHz x 0.96 x 0.975^7 x 0.984 = 1.96 GHz up to 2.48 x 1.05 x 1.028 = 2.68 GHz
    assert reach.n_range(slow, "low") == (14, 16)
    assert reach.n_range(fast, "low") == (15, 17)
    ranges = [reach.n_range(slow, "low"), reach.n_range(fast, "low")][::order]
    assert reach.n_union(ranges) == (16, 17)
    assert reach.n_union([reach.n_range(slow, "high"), reach.n_range(fast, "high")][::order]) == (26, 35)


def test_vcm_outside_the_vi_range_fails(tmp_path):
    values = params.read_params(write_file(tmp_path / "tt.txt", "tt_27c_1v80"))
    values["vcm_v"] = 1.4
    with pytest.raises(ValueError, match="outside vi"):
        reach.end_reach(values)


def test_rtl_values_are_read():
    rtl = reach.rtl_values()
    assert set(rtl) == {"TOLERANCE_HIGH", "TOLERANCE_LOW", "N_HIGH_MIN", "N_HIGH_MAX", "N_LOW_MIN", "N_LOW_MAX"}
    assert 0 <= rtl["TOLERANCE_LOW"] <= rtl["TOLERANCE_HIGH"] <= 3


def test_rtl_tolerance_within_the_committed_fits():
    files = [("tt", reach.end_reach(params.read_params(ROOT / "model" / "params_tt.txt"))),
             ("ss", reach.end_reach(params.read_params(ROOT / "model" / "params_ss.txt")))]
    rtl = reach.rtl_values()
    for mode in params.MODES:
        assert rtl[f"TOLERANCE_{mode.upper()}"] <= reach.tolerance(reach.pull_in(files, mode)[0])


def test_main_prints_the_table(tmp_path, capsys):
    paths = [write_file(tmp_path / "tt.txt", "tt_27c_1v80"), write_file(tmp_path / "ss.txt", "ss_125c_1v71")]
    assert reach.main([str(path) for path in paths]) == 0
    out = capsys.readouterr().out
    assert "| tt_27c_1v80 | high | 7 | 4.1461 | -2.40 | +3.60 | 3.15 | 4.45 |" in out
    assert "| ss_125c_1v71 | low | 0 |" in out
    assert "high_tolerance = 2" in out
    assert "low_pull_in_counts = 2.08  (code 7 down, tt_27c_1v80)" in out


def test_missing_or_garbled_file_fails(tmp_path, capsys):
    assert reach.main([str(tmp_path / "absent.txt")]) != 0
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("fref_hz 150e6\n")
    assert reach.main([str(garbled)]) != 0
    unnamed = tmp_path / "unnamed.txt"
    unnamed.write_text(write_file(tmp_path / "tt.txt", "tt").read_text().split("\n", 1)[1])
    assert reach.main([str(unnamed)]) != 0
    assert "check_reach:" in capsys.readouterr().err
