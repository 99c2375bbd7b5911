import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import div_range_count as dr  # noqa: E402

F_IN = 5.5e9
VDD = 1.8


def divider_run(pattern, step_s=3.6e-12, start_s=2e-9, shifts=None, edge_s=20e-12):
    """Sine input and an fb square whose high and low halves take pattern[k] input cycles together.

    The fb edges are ramps of edge_s, so their crossings interpolate exactly; shifts[k]
    moves the k-th rising edge by that many seconds without moving the others.
    """
    periods = np.asarray(pattern, dtype=float)
    stop = start_s + periods.sum() / F_IN + 1e-9
    time = np.arange(0, stop, step_s)
    drive = 0.6 * np.sin(2 * np.pi * F_IN * time)
    shifts = np.zeros(len(periods)) if shifts is None else np.asarray(shifts, dtype=float)
    corners_t, corners_v = [0.0], [0.0]
    edge = start_s + 0.3 / F_IN
    for cycles, shift in zip(periods, shifts):
        rise = edge + shift
        fall = edge + cycles / F_IN / 2
        corners_t += [rise - edge_s / 2, rise + edge_s / 2, fall - edge_s / 2, fall + edge_s / 2]
        corners_v += [0.0, VDD, VDD, 0.0]
        edge += cycles / F_IN
    fb = np.interp(time, corners_t, corners_v)
    return time, drive, fb


def test_exact_division_has_no_errors():
    time, drive, fb = divider_run([32] * 20)
    counts = dr.period_counts(time, drive, fb, VDD / 2)
    assert len(counts) >= 17
    assert np.allclose(counts, 32, atol=1e-3)
    assert dr.count_errors(counts) == 0


def test_swallowed_and_extra_cycles_are_each_an_error():
    time, drive, fb = divider_run([32] * 8 + [31] + [32] * 5 + [33] + [32] * 5)
    assert dr.count_errors(dr.period_counts(time, drive, fb, VDD / 2)) == 2


def test_divide_by_16_reads_as_every_period_wrong():
    time, drive, fb = divider_run([16] * 40)
    counts = dr.period_counts(time, drive, fb, VDD / 2)
    assert np.allclose(counts, 16, atol=1e-3)
    assert dr.count_errors(counts) == len(counts)


def test_edges_straddling_an_input_edge_are_not_miscounted():
    # fb sits on an input edge and alternates 3 ps either side of it, as at ss_125c_1v71
    offset = -0.3 / F_IN
    shifts = [offset + (3e-12 if k % 2 else -3e-12) for k in range(20)]
    time, drive, fb = divider_run([32] * 20, shifts=shifts)
    counts = dr.period_counts(time, drive, fb, VDD / 2)
    assert np.all(np.abs(counts - 32) < 0.04)
    assert dr.count_errors(counts) == 0


def test_part_cycle_step_is_an_error_but_jitter_is_not():
    shifts = [0.0] * 10 + [0.2 / F_IN] * 10
    time, drive, fb = divider_run([32] * 20, shifts=shifts)
    assert dr.count_errors(dr.period_counts(time, drive, fb, VDD / 2)) == 1
    shifts = [0.0] * 10 + [0.02 / F_IN] * 10
    time, drive, fb = divider_run([32] * 20, shifts=shifts)
    assert dr.count_errors(dr.period_counts(time, drive, fb, VDD / 2)) == 0


def test_start_up_periods_before_the_skip_are_not_counted():
    time, drive, fb = divider_run([5, 7] + [32] * 18, start_s=0.5e-9)
    counts = dr.period_counts(time, drive, fb, VDD / 2, skip_s=2.5e-9)
    assert dr.count_errors(counts) == 0


def test_too_few_periods_fail():
    time, drive, fb = divider_run([32] * 6)
    with pytest.raises(ValueError):
        dr.count_errors(dr.period_counts(time, drive, fb, VDD / 2))


def test_silent_input_fails():
    time, _, fb = divider_run([32] * 20)
    with pytest.raises(ValueError):
        dr.period_counts(time, np.zeros_like(time), fb, VDD / 2)


def test_garbled_table_fails():
    time, drive, fb = divider_run([32] * 20)
    table = np.column_stack([time, drive, fb])
    table[5, 1] = np.nan
    with pytest.raises(ValueError):
        dr.figures(table, VDD)
    with pytest.raises(ValueError):
        dr.figures(table[:, :2], VDD)


def test_whole_run_from_a_table():
    time, drive, fb = divider_run([32] * 10 + [30] + [32] * 9)
    result = dr.figures(np.column_stack([time, drive, fb]), VDD)
    assert result["errors"] == 1
    assert result["shortest_period_cycles"] == pytest.approx(30.0, abs=1e-3)
    assert result["longest_period_cycles"] == pytest.approx(32.0, abs=1e-3)
