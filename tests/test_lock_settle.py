import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import lock_settle as ls  # noqa: E402

PERIOD = 1 / 150e6


def square(time, delay, vdd=1.8):
    phase = ((time - delay) / PERIOD) % 1.0
    return np.where(phase < 0.5, vdd, 0.0)


def test_edges_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 0.0, 1.8, 1.8])
    assert ls.rising_edges(t, v, 0.9) == pytest.approx([1.5])


def test_known_offset_and_its_sign():
    t = np.arange(0, 200e-9, 1e-12)
    ref = square(t, 1e-9)
    late = square(t, 1.3e-9)
    early = square(t, 0.75e-9)
    _, e_late = ls.phase_errors(ls.rising_edges(t, ref, 0.9), ls.rising_edges(t, late, 0.9), PERIOD)
    _, e_early = ls.phase_errors(ls.rising_edges(t, ref, 0.9), ls.rising_edges(t, early, 0.9), PERIOD)
    assert e_late == pytest.approx(np.full(len(e_late), 300e-12), abs=2e-12)
    assert e_early == pytest.approx(np.full(len(e_early), -250e-12), abs=2e-12)
    assert ls.settled(e_late) == pytest.approx(300e-12, abs=2e-12)


def test_settled_takes_the_worst_of_the_last_cycles_in_either_order():
    errors = np.concatenate([np.full(20, 1e-9), np.array([10, -40, 20, 5, 0, -5, 3, 1, 2, -1]) * 1e-12])
    assert ls.settled(errors) == pytest.approx(40e-12)
    flipped = errors.copy()
    flipped[-10:] = flipped[-10:][::-1]
    assert ls.settled(flipped) == pytest.approx(40e-12)


def test_settled_refuses_too_few_edges():
    with pytest.raises(ValueError):
        ls.settled(np.zeros(5))


def test_a_missing_divider_gives_no_pairs():
    t = np.arange(0, 100e-9, 1e-12)
    ref_edges = ls.rising_edges(t, square(t, 1e-9), 0.9)
    _, errors = ls.phase_errors(ref_edges, np.empty(0), PERIOD)
    assert len(errors) == 0
    with pytest.raises(ValueError):
        ls.settled(errors)


def test_lock_value_interpolates_the_bracketing_pair_in_any_order():
    # 400 MHz/V below 1.0 V and 200 MHz/V above it
    points = [(0.9, 4.76e9), (1.0, 4.80e9), (1.2, 4.84e9)]
    for order in (points, points[::-1], [points[2], points[0], points[1]]):
        vi, slope, outside = ls.lock_value(order, 4.78e9)
        assert vi == pytest.approx(0.95)
        assert slope == pytest.approx(400e6)
        assert not outside
    vi, slope, _ = ls.lock_value(points, 4.82e9)
    assert vi == pytest.approx(1.1)
    assert slope == pytest.approx(200e6)


def test_lock_value_flags_an_extrapolation():
    vi, slope, outside = ls.lock_value([(0.9, 4.76e9), (1.0, 4.80e9)], 4.72e9)
    assert vi == pytest.approx(0.8)
    assert outside


def test_lock_value_refuses_a_falling_or_short_curve():
    with pytest.raises(ValueError):
        ls.lock_value([(0.9, 4.80e9), (1.0, 4.76e9)], 4.78e9)
    with pytest.raises(ValueError):
        ls.lock_value([(0.9, 4.80e9)], 4.78e9)
    with pytest.raises(ValueError):
        ls.lock_value([(0.9, 4.76e9), (np.nan, 4.80e9)], 4.78e9)


@pytest.mark.parametrize("amplitude, final", [(60e-12, 4e-12), (-60e-12, -7e-12), (30e-12, -3e-12)])
def test_tail_fit_finds_the_time_constant_and_the_final_error(amplitude, final):
    times = 0.8e-6 + np.arange(75) * PERIOD
    errors = final + amplitude * np.exp(-(times - times[0]) / 180e-9)
    tau, found, rms = ls.tail_fit(times, errors)
    assert tau == pytest.approx(180e-9, rel=0.01)
    assert found == pytest.approx(final, abs=0.1e-12)
    assert rms < 0.05e-12


def test_tail_fit_keeps_its_answer_under_a_small_ripple():
    times = 0.8e-6 + np.arange(75) * PERIOD
    ripple = 0.5e-12 * np.where(np.arange(75) % 2, 1, -1)
    errors = 5e-12 + 40e-12 * np.exp(-(times - times[0]) / 250e-9) + ripple
    tau, found, rms = ls.tail_fit(times, errors)
    assert tau == pytest.approx(250e-9, rel=0.1)
    assert found == pytest.approx(5e-12, abs=1e-12)
    assert rms == pytest.approx(0.5e-12, rel=0.1)


def test_tail_fit_refuses_too_few_or_bad_errors():
    with pytest.raises(ValueError):
        ls.tail_fit(np.arange(5) * PERIOD, np.zeros(5))
    errors = np.zeros(20)
    errors[3] = np.inf
    with pytest.raises(ValueError):
        ls.tail_fit(np.arange(20) * PERIOD, errors)


def test_read_table_refuses_garbled_files(tmp_path):
    path = tmp_path / "run.txt"
    np.savetxt(path, np.ones((2000, 4)), header="t a b c")
    with pytest.raises(ValueError):
        ls.read_table(path, ls.RUN_COLUMNS)
    rows = np.column_stack([np.arange(2000) * 1e-12, np.ones((2000, 7))])
    rows[100, 2] = np.inf
    np.savetxt(path, rows, header=" ".join(ls.RUN_COLUMNS))
    with pytest.raises(ValueError):
        ls.read_table(path, ls.RUN_COLUMNS)


ROW = "lock_run 1 3 1 0.825 0.765 0.766 4.777e9 4.7772e9 2.1e-10 5.1e-7 5.08e-7 5.2e-7"
READINGS = """name mode stage end_s code vi_set_v vi_v f_fb_hz f_tank_hz
lock_run 1 0 5.15e-8 4 0.86 0.8598 4.70e9 4.70e9
lock_run 1 0 8.4e-8 3 0.86 0.8601 4.83e9 4.83e9
lock_run 1 1 1.2e-7 3 0.703 0.7031 4.75e9 4.75e9
lock_run 1 1 1.6e-7 3 0.82 0.8199 4.795e9 4.795e9
lock_run 1 2 2.0e-7 3 0.765 0.766 4.777e9 4.7772e9
other 1 1 1.6e-7 3 0.9 0.9 4.9e9 4.9e9
"""


def test_read_records_keys_rows_by_header_and_refuses_damage(tmp_path):
    path = tmp_path / "loop_runs.txt"
    header = " ".join(ls.RUNS_COLUMNS)
    path.write_text(f"{header}\n{ROW}\n")
    (record,) = ls.read_records(path, ls.RUNS_COLUMNS)
    assert record["name"] == "lock_run"
    assert record["code"] == 3
    assert record["f_start_hz"] == pytest.approx(4.777e9)
    path.write_text(f"{header}\nlock_run 1 3 0.85\n")
    with pytest.raises(ValueError):
        ls.read_records(path, ls.RUNS_COLUMNS)
    path.write_text(f"{header}\n{ROW.replace('4.777e9', 'nan')}\n")
    with pytest.raises(ValueError):
        ls.read_records(path, ls.RUNS_COLUMNS)
    path.write_text("name mode\nlock_run 1\n")
    with pytest.raises(ValueError):
        ls.read_records(path, ls.RUNS_COLUMNS)
    path.write_text(f"{header}\n")
    with pytest.raises(ValueError):
        ls.read_records(path, ls.RUNS_COLUMNS)


def test_a_start_away_from_its_set_vi_fails(tmp_path):
    header = " ".join(ls.RUNS_COLUMNS)
    (tmp_path / "loop_runs.txt").write_text(f"{header}\n{ROW}\n")
    assert ls.loop_run(tmp_path, "lock_run")["vi_measured_v"] == pytest.approx(0.766)
    for measured in ("0.7712", "0.7588"):
        (tmp_path / "loop_runs.txt").write_text(f"{header}\n{ROW.replace(' 0.766 ', f' {measured} ')}\n")
        with pytest.raises(ValueError):
            ls.loop_run(tmp_path, "lock_run")
    with pytest.raises(ValueError):
        ls.loop_run(tmp_path, "cycles_run_m1")


def test_readings_keep_the_run_and_code_and_drop_a_repeat(tmp_path):
    (tmp_path / "loop_readings.txt").write_text(READINGS)
    rows = ls.run_readings(tmp_path, "lock_run")
    assert len(rows) == 5
    assert [vi for vi, _ in ls.readings(rows, 3)] == [0.8601, 0.7031, 0.8199, 0.766]
    assert [vi for vi, _ in ls.readings(rows, 4)] == [0.8598]
    vi, slope, outside = ls.lock_value(ls.readings(rows, 3), 4.8e9)
    assert 0.8199 < vi < 0.8601
    assert slope == pytest.approx((4.83e9 - 4.795e9) / (0.8601 - 0.8199))
    assert not outside
    with pytest.raises(ValueError):
        ls.run_readings(tmp_path, "cycles_cal_m0")


def test_in_window_tail_counts_back_from_the_end():
    errors = np.array([300, 150, 90, 120, 60, 40, -30, 20, 10]) * 1e-12
    assert ls.in_window_tail(errors) == 5
    assert ls.in_window_tail(-errors) == 5
    assert ls.in_window_tail(errors[::-1]) == 0
    assert ls.in_window_tail(np.full(70, 99e-12)) == 70
    assert ls.in_window_tail(np.append(np.full(70, 20e-12), 101e-12)) == 0


def test_run_context_fails_without_the_supply(monkeypatch, tmp_path):
    monkeypatch.delenv("SIGNOFF_VDD")
    with pytest.raises(SystemExit):
        ls.run_context([str(tmp_path)])
    monkeypatch.setenv("SIGNOFF_VDD", "1.71")
    assert ls.run_context([str(tmp_path)]) == (str(tmp_path), 1.71)


TARGET = 32 * 150e6


def search_rows(path):
    """(code, count) pairs as stage-0 readings, with the frequency that gives each count."""
    return [{"name": "lock_run", "stage": 0, "code": code, "f_fb_hz": count * TARGET / 128} for code, count in path]


def test_search_follows_the_rule_to_the_nearer_neighbour():
    # slow at 4, 2 and 1, then 129 counts on code 0 is nearer than 126 on code 1
    assert ls.search_code(search_rows([(4, 110), (2, 120), (1, 126), (0, 129)]), TARGET) == 0
    # fast at 4 and 6, slow at 7: the neighbour is 6 again
    assert ls.search_code(search_rows([(4, 140), (6, 131), (7, 125), (6, 131)]), TARGET) == 7
    assert ls.search_path(search_rows([(4, 110), (2, 120), (1, 126), (0, 129)])) == 4210


def test_search_tie_keeps_the_third_code_and_a_nearer_fourth_wins():
    assert ls.search_code(search_rows([(4, 110), (2, 120), (1, 126), (0, 130)]), TARGET) == 1
    assert ls.search_code(search_rows([(4, 110), (2, 120), (1, 126), (0, 127)]), TARGET) == 0
    assert ls.search_code(search_rows([(4, 110), (2, 120), (1, 127), (0, 130)]), TARGET) == 1


def test_search_at_the_top_code_stays_there():
    assert ls.search_code(search_rows([(4, 140), (6, 135), (7, 131), (7, 131)]), TARGET) == 7


def test_search_refuses_a_path_off_the_rule_or_too_short():
    with pytest.raises(ValueError):
        ls.search_code(search_rows([(4, 110), (6, 120), (5, 126), (4, 129)]), TARGET)
    with pytest.raises(ValueError):
        ls.search_code(search_rows([(4, 110), (2, 120), (1, 126)]), TARGET)
    with pytest.raises(ValueError):
        ls.search_code(search_rows([(4, 110), (2, 120), (1, 126), (0, 129), (0, 128)]), TARGET)


def test_settings_check_code_and_the_controller_trim():
    rows = search_rows([(4, 110), (2, 120), (1, 126), (0, 129)])
    assert ls.check_settings({"name": "lock_run", "code": 0, "trim": 1}, rows, 1, TARGET) == (0, 1)
    with pytest.raises(ValueError):
        ls.check_settings({"name": "lock_run", "code": 1, "trim": 1}, rows, 1, TARGET)
    with pytest.raises(ValueError):
        ls.check_settings({"name": "lock_run", "code": 0, "trim": 2}, rows, 1, TARGET)
    low = [dict(row, f_fb_hz=row["f_fb_hz"] / 2) for row in rows]
    assert ls.check_settings({"name": "cycles_run_m0", "code": 0, "trim": 2}, low, 0, TARGET / 2) == (0, 2)


def tail_blocks(vi_lock, vp_shift, kvp, kvi=360e6, vcm=0.9, tau=0.7e-6, tau_z=1.4e-6, offset=-0.015):
    times = np.arange(0.4e-6, 0.8e-6, 2 * PERIOD)
    vi = vi_lock + offset * np.exp(-times / tau)
    rate = -offset / tau * np.exp(-times / tau)
    vp = vcm + vp_shift + tau_z * rate
    vi_calibrated = vi_lock + kvp * vp_shift / kvi
    carrier = TARGET + kvi * (vi - vi_calibrated) + kvp * (vp - vcm)
    return np.column_stack([times, vi, vp, carrier]), vcm, vi_calibrated, kvi


@pytest.mark.parametrize("shift", [-0.014, 0.009])
def test_tail_lock_point_recovers_vp_shift_kvp_and_the_lock_value(shift):
    blocks, vcm, calibrated, kvi = tail_blocks(0.995, shift, 230e6)
    vi_lock, vp_shift, kvp, tau_z = ls.tail_lock_point(blocks, vcm, calibrated, kvi, TARGET)
    assert vi_lock == pytest.approx(0.995, abs=2e-4)
    assert vp_shift == pytest.approx(shift, abs=2e-4)
    assert kvp == pytest.approx(230e6, rel=0.02)
    assert tau_z == pytest.approx(1.4e-6, rel=0.05)


def test_tail_lock_point_refuses_a_dead_or_garbled_tail():
    blocks, vcm, calibrated, kvi = tail_blocks(0.995, -0.014, 230e6)
    still = blocks.copy()
    still[:, 1] = 0.99
    still[:, 2] = vcm
    with pytest.raises(ValueError):
        ls.tail_lock_point(still, vcm, calibrated, kvi, TARGET)
    broken = blocks.copy()
    broken[3, 2] = np.nan
    with pytest.raises(ValueError):
        ls.tail_lock_point(broken, vcm, calibrated, kvi, TARGET)
    with pytest.raises(ValueError):
        ls.tail_lock_point(blocks[:5], vcm, calibrated, kvi, TARGET)
    wrong_way = blocks.copy()
    wrong_way[:, 3] = TARGET + kvi * (blocks[:, 1] - calibrated) - 230e6 * (blocks[:, 2] - vcm)
    with pytest.raises(ValueError):
        ls.tail_lock_point(wrong_way, vcm, calibrated, kvi, TARGET)


def test_two_cycle_blocks_read_means_and_the_carrier():
    t = np.arange(0, 40 * PERIOD, 5e-12)
    vi = 0.9 + 1e4 * t
    vp = np.full_like(t, 0.88)
    edges = np.arange(0.5 * PERIOD, 40 * PERIOD, PERIOD * 1.001)
    blocks = ls.two_cycle_blocks(t, vi, vp, edges, 0.0, 32)
    assert len(blocks) == 19
    assert blocks[0, 1] == pytest.approx(0.9 + 1e4 * PERIOD, abs=1e-6)
    assert blocks[0, 2] == pytest.approx(0.88)
    assert blocks[0, 3] == pytest.approx(32 / (PERIOD * 1.001), rel=1e-6)


def test_return_share_is_signed_and_refuses_a_start_at_lock():
    assert ls.return_share(0.79, 0.84, 0.85) == pytest.approx(100 * 0.05 / 0.06)
    assert ls.return_share(0.91, 0.86, 0.85) == pytest.approx(100 * 0.05 / 0.06)
    assert ls.return_share(0.79, 0.78, 0.85) < 0
    with pytest.raises(ValueError):
        ls.return_share(0.7169, 0.7232, 0.7171)
