import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cell_count as cc  # noqa: E402

VDD = 1.8


def cell_run(f_in, pattern, differential=True, step_cycles=0.02, edge_s=10e-12, lead_cycles=10.3):
    """Clock and a CMOS output whose k-th period holds pattern[k] input cycles."""
    periods = np.asarray(pattern, dtype=float)
    cycles = lead_cycles + periods[:-1].sum() + 0.5 if len(periods) else lead_cycles + 40
    time = np.arange(0, cycles / f_in, step_cycles / f_in)
    wave = np.sin(2 * np.pi * f_in * time)
    clk = 0.3 * wave if differential else VDD / 2 * (1 + wave)
    if len(periods) == 0:
        return time, clk, np.zeros_like(time)
    corners_t, corners_v = [0.0], [0.0]
    edge = lead_cycles / f_in
    for count in periods:
        fall = edge + count / f_in / 2
        corners_t += [edge - edge_s / 2, edge + edge_s / 2, fall - edge_s / 2, fall + edge_s / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
        edge += count / f_in
    return time, clk, np.interp(time, corners_t, corners_v)


def write(folder, name, run):
    np.savetxt(folder / name, np.column_stack(run), header="time clk out", comments="")


def good_run(folder):
    for f_mhz in (2300, 5500):
        for ratio in (2, 3):
            write(folder, f"count_r{ratio}_{f_mhz:04d}mhz.txt", cell_run(f_mhz * 1e6, [ratio] * 24))


# ONE TABLE
def test_exact_division_counts_no_error_at_both_ratios():
    for ratio in (2, 3):
        counts, expected, frequency = cc.table_counts(*cell_run(5.5e9, [ratio] * 24), ratio, VDD)
        assert cc.table_errors(counts, expected, ratio) == 0
        assert len(counts) >= expected > 15
        assert frequency == pytest.approx(5.5e9, rel=1e-3)


def test_cmos_clock_is_read_at_its_own_middle():
    counts, expected, _ = cc.table_counts(*cell_run(700e6, [3] * 20, differential=False), 3, VDD)
    assert cc.table_errors(counts, expected, 3) == 0
    assert np.allclose(counts, 3, atol=0.01)


def test_one_short_period_is_one_error():
    pattern = [3] * 10 + [2] + [3] * 13
    counts, expected, _ = cc.table_counts(*cell_run(2.3e9, pattern), 3, VDD)
    assert cc.table_errors(counts, expected, 3) == 1


def test_other_ratio_counts_every_period():
    counts, expected, _ = cc.table_counts(*cell_run(2.3e9, [2] * 36), 3, VDD)
    assert cc.table_errors(counts, expected, 3) >= len(counts) > 20


def test_dead_output_counts_every_expected_period():
    run = cell_run(2.3e9, [3] * 24)
    counts, expected, _ = cc.table_counts(run[0], run[1], np.zeros_like(run[0]), 3, VDD)
    assert len(counts) == 0
    assert cc.table_errors(counts, expected, 3) == expected > 15


def test_short_run_fails():
    with pytest.raises(ValueError, match="input cycles"):
        cc.table_counts(*cell_run(2.3e9, [3] * 8), 3, VDD)


# RUN FOLDER
def test_run_sums_errors_over_tables(tmp_path):
    good_run(tmp_path)
    total, lines = cc.run_figures(str(tmp_path), VDD)
    assert total == 0 and len(lines) == 4
    write(tmp_path, "count_r3_5500mhz.txt", cell_run(5.5e9, [3] * 10 + [4] + [3] * 13))
    write(tmp_path, "count_r2_2300mhz.txt", cell_run(2.3e9, [2] * 10 + [1, 1] + [2] * 13))
    total, _ = cc.run_figures(str(tmp_path), VDD)
    assert total == 3


def test_clock_at_half_its_named_frequency_fails(tmp_path):
    good_run(tmp_path)
    write(tmp_path, "count_r2_2300mhz.txt", cell_run(1.15e9, [2] * 24))
    with pytest.raises(ValueError, match="not 2300"):
        cc.run_figures(str(tmp_path), VDD)


def test_run_needs_both_ratios(tmp_path):
    for f_mhz in (2300, 5500):
        write(tmp_path, f"count_r3_{f_mhz:04d}mhz.txt", cell_run(f_mhz * 1e6, [3] * 24))
    with pytest.raises(ValueError, match="both ratios"):
        cc.run_figures(str(tmp_path), VDD)


def test_empty_folder_and_garbled_table_fail(tmp_path):
    with pytest.raises(ValueError, match="no count"):
        cc.run_figures(str(tmp_path), VDD)
    good_run(tmp_path)
    (tmp_path / "count_r2_5500mhz.txt").write_text("time clk out\n0 0\n1 nan 2\n")
    with pytest.raises(ValueError):
        cc.run_figures(str(tmp_path), VDD)


def test_main_prints_errors_and_needs_the_supply(tmp_path, monkeypatch, capsys):
    good_run(tmp_path)
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    cc.main([str(tmp_path)])
    out = capsys.readouterr().out
    assert "errors = 0" in out and out.count("table count_r") == 4
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(SystemExit):
        cc.main([str(tmp_path)])
