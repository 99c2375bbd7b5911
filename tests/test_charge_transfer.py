import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import charge_transfer as ct  # noqa: E402

PERIOD = ct.PERIOD
LEVELS = np.arange(-30, 51, 5) * 1e-12


def linear_table(static=12e-12, slope_p=800e-6, slope_i=200e-6, offset_p=-3e-15, levels=LEVELS):
    return [(e, offset_p + slope_p * (e - static), slope_i * (e - static)) for e in levels]


# DIV SOURCE
def test_div_edges_hold_each_level_for_its_cycles():
    edges = ct.div_edges([-10e-12, 20e-12], 100e-9, cycles=3, lead=2)
    assert len(edges) == 2 + 2 * 3
    assert edges[:2] == pytest.approx([100e-9 - 2 * PERIOD - 10e-12, 100e-9 - PERIOD - 10e-12])
    assert edges[2:5] == pytest.approx([100e-9 + k * PERIOD - 10e-12 for k in range(3)])
    assert edges[5:] == pytest.approx([100e-9 + k * PERIOD + 20e-12 for k in range(3, 6)])


def test_pulse_train_crosses_half_way_lag_before_each_edge():
    edges = np.array([10e-9, 10e-9 + PERIOD + 25e-12])
    points = ct.pulse_train(edges, 50e-12, 40e-12)
    t, v = np.array(points).T
    rises = t[1:][(v[:-1] == 0) & (v[1:] == 1)]
    assert rises - 25e-12 == pytest.approx(edges - 40e-12, abs=1e-15)
    assert np.interp(edges[0] - 40e-12, t, v) == pytest.approx(0.5)
    with pytest.raises(ct.TransferError):
        ct.pulse_train(np.array([10e-9, 10e-9 + 10e-12]), 50e-12, 40e-12)


# STATIC ERROR AND SLOPES
def test_linear_table_gives_its_slopes_and_zero_crossing():
    result = ct.summary(linear_table())
    assert result["static_error_s"] == pytest.approx(12e-12)
    assert result["slope_p"] == pytest.approx(800e-6)
    assert result["slope_i"] == pytest.approx(200e-6)
    assert result["prop_charge_c"] == pytest.approx(-3e-15)


def test_crossing_between_levels_and_negative_static_error():
    result = ct.summary(linear_table(static=-7.5e-12, slope_p=250e-6, slope_i=60e-6))
    assert result["static_error_s"] == pytest.approx(-7.5e-12)
    assert result["slope_p"] == pytest.approx(250e-6)
    assert result["slope_i"] == pytest.approx(60e-6)


@pytest.mark.parametrize("below, above", [(600e-6, 1000e-6), (1000e-6, 600e-6)])
def test_a_kink_at_the_static_error_averages_both_sides(below, above):
    errors = np.arange(-20, 21, 5) * 1e-12
    charges = np.where(errors < 0, below * errors, above * errors)
    assert ct.charge_slope(errors, charges, 0.0) == pytest.approx(800e-6)
    # a point beyond the span does not count
    errors = np.append(errors, 40e-12)
    charges = np.append(charges, 1.0)
    assert ct.charge_slope(errors, charges, 0.0) == pytest.approx(800e-6)


def test_too_few_levels_near_the_static_error_fail():
    sparse = np.arange(-45, 61, 15) * 1e-12
    with pytest.raises(ct.TransferError, match="on each side"):
        ct.summary(linear_table(static=5e-12, levels=sparse))
    # a static error near the end of the range leaves one side short
    with pytest.raises(ct.TransferError, match="on each side"):
        ct.summary(linear_table(static=47e-12))


def test_no_or_several_sign_changes_fail():
    with pytest.raises(ct.NoBalance, match="one sign"):
        ct.summary(linear_table(static=200e-12))
    table = linear_table()
    table[2] = (table[2][0], table[2][1], 1e-15)
    with pytest.raises(ct.TransferError, match="3 times"):
        ct.summary(table)


# WHOLE READING FROM A WAVEFORM FILE
def square(time, edges, edge=50e-12):
    """1.8 V clock rising through 0.9 V at each of edges and falling half a period later."""
    volts = np.zeros_like(time)
    for rise in edges:
        up = np.clip((time - rise) / edge + 0.5, 0, 1)
        down = np.clip((time - rise - PERIOD / 2) / edge + 0.5, 0, 1)
        volts += 1.8 * (up - down)
    return volts


def waveform_file(path, slope_p, slope_i, static):
    """REF edges every period, DIV through three levels, each pump a 200 ps current pulse
    after the REF edge whose charge follows the error."""
    levels = [-10e-12, 5e-12, 20e-12]
    first = 10e-9
    ref_edges = first + np.arange(-1, 3 * len(levels)) * PERIOD
    div = ct.div_edges(levels, first, cycles=3, lead=1)
    time = np.arange(0, ref_edges[-1] + PERIOD, 1e-12)
    currents = []
    for slope in (slope_p, slope_i):
        current = np.zeros_like(time)
        for ref, fb in zip(ref_edges, div):
            pulse = (time >= ref + 300e-12) & (time < ref + 500e-12)
            current[pulse] = slope * (fb - ref - static) / 200e-12
        currents.append(current)
    data = np.column_stack([time, square(time, ref_edges), square(time, div), *currents,
                            np.zeros_like(time), np.zeros_like(time)])
    np.savetxt(path, data, header="time v(ref) v(fb) i(vvp) i(vvi) v(up) v(dn)", comments="")
    return first


@pytest.mark.parametrize("slope_p, slope_i", [(800e-6, 200e-6), (-400e-6, 100e-6)])
def test_read_run_known_answer(tmp_path, slope_p, slope_i):
    path = tmp_path / "run.txt"
    first = waveform_file(path, slope_p, slope_i, 2e-12)
    table = ct.read_run(path, 1.8, first - PERIOD / 4)
    assert [row[0] for row in table] == pytest.approx([-10e-12, 5e-12, 20e-12], abs=0.2e-12)
    assert [row[1] for row in table] == pytest.approx([slope_p * (e - 2e-12) for e in (-10e-12, 5e-12, 20e-12)],
                                                      rel=0.02)
    assert [row[2] for row in table] == pytest.approx([slope_i * (e - 2e-12) for e in (-10e-12, 5e-12, 20e-12)],
                                                      rel=0.02)


@pytest.mark.parametrize("case", ["missing", "words", "columns", "time", "short"])
def test_a_missing_or_garbled_file_fails(tmp_path, case):
    path = tmp_path / "run.txt"
    first = waveform_file(path, 800e-6, 200e-6, 0.0)
    lines = path.read_text().splitlines()
    if case == "missing":
        path = tmp_path / "absent.txt"
    elif case == "words":
        lines[500] = "0.5 ref fb"
    elif case == "columns":
        lines = [" ".join(line.split()[:5]) for line in lines]
    elif case == "time":
        lines[600], lines[601] = lines[601], lines[600]
    else:
        lines = lines[:50]
    if case != "missing":
        path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ct.TransferError):
        ct.read_run(path, 1.8, first - PERIOD / 4)


def test_levels_that_do_not_fill_their_cycles_fail():
    rows = [(0, 0, 0), (20e-12, 2e-15, 1e-15), (22e-12, 4e-15, 3e-15), (0, 0, 0)]
    with pytest.raises(ct.TransferError, match="whole number"):
        ct.transfer_table(rows, cycles=3)
    rows = rows[:3] + [(0, 0, 0), (21e-12, 1e-15, 1e-15), (21e-12, 1e-15, 1e-15)]
    with pytest.raises(ct.TransferError, match="same phase error"):
        ct.transfer_table(rows, cycles=3)



def test_settled_from_zero_keeps_every_period_of_a_level():
    rows = [(20e-12, 2e-15, 1e-15), (22e-12, 4e-15, 3e-15), (-10e-12, -1e-15, -2e-15), (-12e-12, -3e-15, -4e-15)]
    every = ct.transfer_table(rows, cycles=2, settled_from=0)
    last = ct.transfer_table(rows, cycles=2)
    assert every[1] == pytest.approx((21e-12, 3e-15, 2e-15))
    assert last[1] == pytest.approx((22e-12, 4e-15, 3e-15))


# CHARGE THE MODEL MISSES
def test_nominal_charge_follows_the_later_edge():
    assert ct.nominal_charge(50e-12, 100e-12, 300e-6, 320e-6) == pytest.approx(13e-15)
    assert ct.nominal_charge(-50e-12, 100e-12, 300e-6, 320e-6) == pytest.approx(-18e-15)


def test_excess_charge_is_measured_less_nominal():
    ip = [(0.8, 300e-6, 320e-6), (1.0, 320e-6, 300e-6)]
    ii = [(0.5, 60e-6, 60e-6), (1.3, 62e-6, 58e-6)]
    table = [(50e-12, 40e-15, 5e-15)]
    qp, qi = ct.excess_charge(table, 100e-12, ip, ii, 0.9, 0.9)
    # 310 uA both ways at vp 0.9 V, 61 and 59 uA at vi 0.9 V
    assert qp[0] == (50e-12, pytest.approx(40e-15 - 310e-6 * 50e-12))
    assert qi[0] == (50e-12, pytest.approx(5e-15 - (61e-6 * 150e-12 - 59e-6 * 100e-12)))


def test_mean_table_averages_row_by_row():
    first = [(-10e-12, -2e-15), (10e-12, 4e-15)]
    second = [(-12e-12, -4e-15), (12e-12, 2e-15)]
    assert ct.mean_table([first, second]) == [(pytest.approx(-11e-12), pytest.approx(-3e-15)),
                                              (pytest.approx(11e-12), pytest.approx(3e-15))]
    assert ct.mean_table([second, first]) == ct.mean_table([first, second])


@pytest.mark.parametrize("tables", [[], [[(0.0, 1e-15)], [(0.0, 1e-15), (5e-12, 2e-15)]],
                                    [[(0.0, 1e-15)], [(10e-12, 1e-15)]]])
def test_mean_table_refuses_tables_that_differ(tables):
    with pytest.raises(ct.TransferError):
        ct.mean_table(tables)
