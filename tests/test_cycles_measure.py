import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cycles_measure as cm  # noqa: E402

PERIOD = 1 / 150e6


def synthetic(divide=32, first=50e-12, last=20e-12, vdd=1.8, current=8e-3, skip=0):
    """REF and DIV squares, an oscillator of divide cycles per DIV period, a decaying offset."""
    time = np.arange(0, 140e-9, 2e-12)
    # REF rises at a quarter period past each cycle start, so no edge sits on 60 ns
    shifted = time - PERIOD / 4
    ref_phase = (shifted / PERIOD) % 1.0
    ref = np.where(ref_phase < 0.5, vdd, 0.0)
    # DIV lags REF by an offset that falls linearly from first to last over ten cycles
    cycle = np.floor(shifted / PERIOD)
    offset = first + (last - first) * np.clip((cycle - 9) / 10, 0, 1)
    div_phase = ((shifted - offset) / PERIOD) % 1.0
    div = np.where(div_phase < 0.5, vdd, 0.0)
    tank_cycles = divide if not skip else divide + skip
    # a quarter cycle of tank phase keeps its crossings off the DIV edges
    tank = np.sin(2 * np.pi * tank_cycles * (shifted - offset) / PERIOD + np.pi / 2 + 0.3)
    lo = 0.5 * tank
    supply = np.full_like(time, current)
    return np.column_stack([time, ref, div, tank, lo, supply])


def test_locked_loop_reads_the_right_count_and_correction():
    result = cm.measure(synthetic(), 32, 1.8)
    assert result["count_error"] == 0
    assert result["first_error_ps"] == pytest.approx(50, abs=2)
    assert result["last_error_ps"] == pytest.approx(20, abs=2)
    assert result["correction_pct"] == pytest.approx(60, abs=1)
    assert result["power_mw"] == pytest.approx(8e-3 * 1.8 * 1e3, rel=1e-3)
    assert result["swing_vppd"] == pytest.approx(1.0, abs=0.01)


def test_a_wrong_ratio_shows_as_a_count_error():
    result = cm.measure(synthetic(divide=32, skip=1), 32, 1.8)
    assert result["count_error"] == 1
    assert cm.measure(synthetic(divide=16), 32, 1.8)["count_error"] == 16


def test_a_growing_error_reads_as_a_negative_correction():
    result = cm.measure(synthetic(first=20e-12, last=50e-12), 32, 1.8)
    assert result["correction_pct"] == pytest.approx(-150, abs=2)


def test_correction_refuses_a_zero_start():
    with pytest.raises(ValueError):
        cm.correction(np.array([0.0, 1e-12]))


def test_read_run_refuses_garbled_files(tmp_path):
    path = tmp_path / "run.txt"
    np.savetxt(path, np.ones((2000, 5)), header="a b c d e")
    with pytest.raises(ValueError):
        cm.read_run(path)
