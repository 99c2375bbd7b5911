import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import div_count as dc  # noqa: E402

VDD = 1.8


def divider_run(f_in, pattern, step_s=4e-12, start_s=5e-9, edge_s=20e-12):
    """Sine input and an fb square with ramped edges, one period of pattern[k] input cycles each."""
    periods = np.asarray(pattern, dtype=float)
    stop = start_s + periods.sum() / f_in + 1e-9
    time = np.arange(0, stop, step_s)
    drive = 0.5 * np.sin(2 * np.pi * f_in * time)
    corners_t, corners_v = [0.0], [0.0]
    edge = start_s + 0.4 / f_in
    for cycles in periods:
        fall = edge + 2 / f_in
        corners_t += [edge - edge_s / 2, edge + edge_s / 2, fall - edge_s / 2, fall + edge_s / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
        edge += cycles / f_in
    return time, drive, np.interp(time, corners_t, corners_v)


def write(folder, name, run):
    table = np.column_stack(run)
    np.savetxt(folder / name, table, header="time v(a_p)-v(a_n) v(fb)", comments="")


def test_exact_division_at_both_ratios():
    for f_in, n in ((2.4e9, 16), (5.1e9, 32)):
        errors, periods, frequency = dc.period_errors(*divider_run(f_in, [n] * 12), VDD / 2, n, 4e-9)
        assert errors == 0
        assert periods >= 10
        assert frequency == pytest.approx(f_in, rel=1e-3)


def test_a_swallowed_cycle_is_an_error_and_the_wrong_ratio_is_every_period():
    errors, _, _ = dc.period_errors(*divider_run(2.4e9, [16] * 6 + [15] + [16] * 6), VDD / 2, 16, 4e-9)
    assert errors == 1
    errors, periods, _ = dc.period_errors(*divider_run(5.1e9, [16] * 24), VDD / 2, 32, 4e-9)
    assert errors == periods


def test_a_divider_that_stands_still_counts_every_expected_period_as_missing():
    time, drive, fb = divider_run(2.4e9, [16] * 12)
    errors, periods, _ = dc.period_errors(time, drive, np.zeros_like(fb), VDD / 2, 16, 4e-9)
    assert periods == 0
    assert errors >= 9


def test_silent_or_short_input_fails():
    time, drive, fb = divider_run(2.4e9, [16] * 12)
    with pytest.raises(ValueError):
        dc.period_errors(time, np.zeros_like(drive), fb, VDD / 2, 16, 4e-9)
    time, drive, fb = divider_run(2.4e9, [16] * 4)
    with pytest.raises(ValueError):
        dc.period_errors(time, drive, fb, VDD / 2, 16, 4e-9)


def test_least_swing_takes_the_unbroken_run_from_the_top():
    assert dc.least_swing({0.03: 5, 0.05: 0, 0.07: 0, 0.1: 0}) == 0.05
    assert dc.least_swing({0.1: 0, 0.07: 0, 0.05: 3, 0.03: 0}) == 0.07
    assert dc.least_swing({0.03: 0, 0.05: 0}) == 0.03
    with pytest.raises(ValueError):
        dc.least_swing({0.03: 0, 0.6: 2})


def test_whole_run_from_tables(tmp_path, capsys):
    write(tmp_path, "divcount_low_c0.txt", divider_run(2.4e9, [16] * 20, start_s=40e-9))
    write(tmp_path, "divcount_high_a0.05.txt", divider_run(5.5e9, [31, 33] * 6))
    write(tmp_path, "divcount_high_a0.10.txt", divider_run(5.5e9, [32] * 12))
    assert dc.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "low_c0_errors = 0" in out
    assert "low_c0_ghz = 2.4000" in out
    assert "high_errors_50mv = 9" in out
    assert "high_errors_100mv = 0" in out
    assert "high_least_swing_v = 0.1" in out


def test_missing_garbled_or_misnamed_tables_fail(tmp_path):
    with pytest.raises(ValueError):
        dc.main([str(tmp_path)])
    (tmp_path / "divcount_low_c0.txt").write_text("time v(a_p)-v(a_n) v(fb)\n0 0.1\n1e-12 nan 0.2\n")
    with pytest.raises(ValueError):
        dc.main([str(tmp_path)])
    os.remove(tmp_path / "divcount_low_c0.txt")
    write(tmp_path, "divcount_mid_c0.txt", divider_run(2.4e9, [16] * 12))
    with pytest.raises(ValueError):
        dc.main([str(tmp_path)])
