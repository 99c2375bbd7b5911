import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import cycles_measure as cm  # noqa: E402

PERIOD = 1 / 150e6
CLOSE = 60e-9


def synthetic(errors, divide=32, extra=0, vdd=1.8, current=8e-3):
    """REF, DIV a given error behind each REF edge, and a tank of divide (+ extra) cycles a DIV period."""
    time = np.arange(0, 160e-9, 2e-12)
    # REF rises a quarter period into each cycle, so no edge sits on the close time
    ref_rise = PERIOD / 4 + np.arange(24) * PERIOD
    ref = np.where(((time - PERIOD / 4) / PERIOD) % 1.0 < 0.5, vdd, 0.0)
    first = int(np.searchsorted(ref_rise, CLOSE))
    offsets = np.full(len(ref_rise), errors[0])
    offsets[first:first + len(errors)] = errors
    offsets[first + len(errors):] = errors[-1]
    div_rise = ref_rise + offsets
    index = np.clip(np.searchsorted(div_rise, time, side="right") - 1, 0, len(div_rise) - 2)
    fraction = (time - div_rise[index]) / (div_rise[index + 1] - div_rise[index])
    div = np.where((fraction >= 0) & (fraction < 0.5), vdd, 0.0)
    # a quarter tank cycle keeps its crossings off the DIV edges
    phase = (divide + extra) * (index + fraction)
    tank = np.sin(2 * np.pi * phase + np.pi / 2 + 0.3)
    zeros = np.zeros_like(time)
    return np.column_stack([time, ref, div, zeros, zeros, tank, 0.5 * tank, np.full_like(time, current)])


def ramp(first, last):
    return np.linspace(first, last, 11)


def test_a_loop_removing_30_percent_with_a_still_twin():
    result = cm.measure(synthetic(ramp(200e-12, 140e-12)), synthetic(np.full(11, 200e-12)), 32, CLOSE, 1.8, 0.0)
    assert result["count_error"] == 0
    assert result["first_error_ps"] == pytest.approx(200, abs=1)
    assert result["correction_pct"] == pytest.approx(30, abs=1)
    assert result["raw_correction_pct"] == pytest.approx(30, abs=1)
    assert result["twin_drift_ps"] == pytest.approx(0, abs=1)
    assert result["power_mw"] == pytest.approx(8e-3 * 1.8 * 1e3, rel=1e-3)
    assert result["swing_vppd"] == pytest.approx(1.0, abs=0.01)


def test_a_loop_adding_30_percent_reads_negative():
    result = cm.measure(synthetic(ramp(200e-12, 260e-12)), synthetic(np.full(11, 200e-12)), 32, CLOSE, 1.8, 0.0)
    assert result["correction_pct"] == pytest.approx(-30, abs=1)


def test_a_drifting_twin_is_taken_out_in_both_directions():
    # the start drifts 100 ps later in ten cycles; the loop still takes 60 ps off that
    removing = cm.measure(synthetic(ramp(200e-12, 240e-12)), synthetic(ramp(200e-12, 300e-12)), 32, CLOSE, 1.8, 0.0)
    assert removing["twin_drift_ps"] == pytest.approx(100, abs=1)
    assert removing["raw_correction_pct"] == pytest.approx(-20, abs=1)
    assert removing["correction_pct"] == pytest.approx(30, abs=1)
    # drifting 100 ps earlier, a loop that adds 60 ps reads -30%, although the raw error falls
    adding = cm.measure(synthetic(ramp(200e-12, 160e-12)), synthetic(ramp(200e-12, 100e-12)), 32, CLOSE, 1.8, 0.0)
    assert adding["raw_correction_pct"] == pytest.approx(20, abs=1)
    assert adding["correction_pct"] == pytest.approx(-30, abs=1)


def test_an_early_start_keeps_the_sign():
    result = cm.measure(synthetic(ramp(-200e-12, -140e-12)), synthetic(ramp(-200e-12, -180e-12)), 16, CLOSE, 1.8, 0.0)
    assert result["correction_pct"] == pytest.approx(20, abs=1)


def test_a_wrong_ratio_shows_as_a_count_error():
    errors = np.full(11, 200e-12)
    assert cm.measure(synthetic(errors, extra=1), synthetic(errors), 32, CLOSE, 1.8, 0.0)["count_error"] == 1
    assert cm.measure(synthetic(errors, divide=16), synthetic(errors), 32, CLOSE, 1.8, 0.0)["count_error"] == 16


def test_correction_refuses_a_zero_start_a_short_record_or_a_false_twin():
    with pytest.raises(ValueError):
        cm.correction(np.zeros(11), np.zeros(11))
    with pytest.raises(ValueError):
        cm.correction(np.full(5, 1e-10), np.full(5, 1e-10))
    with pytest.raises(ValueError):
        cm.correction(np.full(11, 200e-12), np.full(11, 150e-12))


def test_a_twin_whose_vi_moves_fails():
    errors = np.full(11, 200e-12)
    twin = synthetic(errors)
    assert cm.measure(synthetic(errors), twin, 32, CLOSE, 1.8, 0.004)["twin_vi_miss_mv"] == pytest.approx(4)
    twin[:, 3] = np.where(twin[:, 0] > CLOSE + 30e-9, 0.006, 0.0)
    with pytest.raises(ValueError):
        cm.measure(synthetic(errors), twin, 32, CLOSE, 1.8, 0.0)
    twin[:, 3] = -twin[:, 3]
    with pytest.raises(ValueError):
        cm.measure(synthetic(errors), twin, 32, CLOSE, 1.8, 0.0)


def test_read_run_refuses_garbled_files(tmp_path):
    path = tmp_path / "run.txt"
    np.savetxt(path, np.ones((2000, 6)), header="a b c d e f")
    with pytest.raises(ValueError):
        cm.read_run(path)


def test_counts_between_holds_divider_edges_beside_a_tank_crossing():
    crossings = np.arange(200) * 208e-12
    edges = np.array([10, 42, 74, 106]) * 208e-12 + np.array([2e-12, -2e-12, 2e-12, -2e-12])
    assert list(cm.counts_between(edges, crossings)) == [32, 32, 32]
    assert list(cm.counts_between(edges + np.array([0, 0, 208e-12, 208e-12]), crossings)) == [32, 33, 32]
    with pytest.raises(ValueError):
        cm.counts_between(np.array([-1e-9, 1e-9]), crossings)
