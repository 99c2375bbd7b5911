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


def test_read_run_refuses_garbled_files(tmp_path):
    path = tmp_path / "run.txt"
    np.savetxt(path, np.ones((2000, 4)), header="t a b c")
    with pytest.raises(ValueError):
        ls.read_run(path)
    rows = np.column_stack([np.arange(2000) * 1e-12, np.ones((2000, 4))])
    rows[100, 2] = np.inf
    np.savetxt(path, rows, header="t a b c d")
    with pytest.raises(ValueError):
        ls.read_run(path)
