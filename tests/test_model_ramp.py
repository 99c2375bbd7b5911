import importlib.util
from pathlib import Path

import numpy as np
import pytest

from model import fit

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)


def tuning(code, vi):
    """A made-up bank: 4.9 GHz at code 0 and 0.9 V, 80 MHz a code, 300 MHz/V and a bend."""
    return 4.9e9 - 80e6 * code + 300e6 * (vi - 0.9) - 100e6 * (vi - 0.9) ** 2


def ramp_record(lag_s, step_s=3.75e-12, amplitude=0.6):
    """Tank, vcm, vi and a_p of the high mode's ramp schedule, with the frequency following vi
    through a first-order lag."""
    segments = model_bench.ramp_schedule("high")
    t = np.arange(0, segments[-1][3], step_s)
    sources = model_bench.ramp_sources(segments)["tuning"].splitlines()[0]
    values = [float(x) for x in sources[sources.index("(") + 1:sources.index(")")].split()]
    times, volts = np.array(values[0::2]), np.array(values[1::2])
    vi = np.interp(t, times, volts)
    code = np.zeros(len(t), dtype=int)
    for segment in segments[1:]:
        code[t >= segment[1]] = segment[0]
    lagged = fit.lowpass(t, vi, lag_s)
    phase = np.concatenate([[0.0], np.cumsum(tuning(code, lagged)[:-1] * np.diff(t))])
    tank = amplitude * np.sin(2 * np.pi * phase)
    return np.column_stack([t, np.full(len(t), 0.9), vi, 1.0 + tank / 2]), segments, tank


# CYCLES AND LAG
def test_cycle_frequencies_known_answer():
    t = np.arange(0, 20e-9, 3.75e-12)
    mid, frequency = fit.cycle_frequencies(t, 0.5 * np.sin(2 * np.pi * 4.8e9 * t))
    assert frequency == pytest.approx(4.8e9, rel=1e-5)
    assert np.all(np.diff(mid) > 0)
    with pytest.raises(ValueError):
        fit.cycle_frequencies(t, 1e-3 * np.sin(2 * np.pi * 4.8e9 * t))


def test_lowpass_lags_a_ramp_by_its_time_constant():
    t = np.linspace(0, 20e-9, 2001)
    out = fit.lowpass(t, 0.02e9 * t, 1e-9)
    assert out[-1] == pytest.approx(0.02e9 * (20e-9 - 1e-9), rel=1e-6)
    assert fit.lowpass(t, 0.02e9 * t, 0.0)[-1] == pytest.approx(0.4)
    with pytest.raises(ValueError):
        fit.lowpass(t, t, -1e-9)


def test_ramp_points_fit_a_line_and_refuse_a_short_ramp():
    vi = np.linspace(0.5, 1.3, 801)
    points = fit.ramp_points(vi, 1e9 + 2e8 * vi, (0.6, 1.0))
    assert points[0] == pytest.approx((0.6, 1.12e9))
    assert points[1] == pytest.approx((1.0, 1.2e9))
    with pytest.raises(ValueError):
        fit.ramp_points(vi[:100], 1e9 + 2e8 * vi[:100], (1.2,))
    with pytest.raises(ValueError):
        fit.ramp_points(vi, np.full(5, 1e9), (0.6,))


def test_ramp_mismatch_in_both_orders():
    a = [(0.6, 1.0e9), (0.9, 1.1e9)]
    b = [(0.6, 1.001e9), (0.9, 1.1e9)]
    assert fit.ramp_mismatch(a, b) == pytest.approx(1e-3 / 1.001, rel=1e-6)
    assert fit.ramp_mismatch(b, a) == pytest.approx(1e-3, rel=1e-6)
    with pytest.raises(ValueError):
        fit.ramp_mismatch(a, [(0.7, 1.0e9), (0.9, 1.1e9)])


# RAMP READING OF THE BENCH
def test_read_ramp_reads_every_code_with_the_lag_taken_out():
    columns, segments, tank = ramp_record(model_bench.RAMP_LAG)
    data = np.column_stack([columns[:, 0], tank, columns[:, 1], columns[:, 2], columns[:, 3]])
    curves, vcm, _ = model_bench.read_ramp(data, segments, "synthetic")
    assert vcm == pytest.approx(0.9)
    assert sorted(curves) == list(range(8))
    for code in (0, 3, 4, 7):
        assert [vi for vi, _ in curves[code]] == list(model_bench.TUNE_GRID)
        for vi, frequency in curves[code]:
            assert frequency == pytest.approx(tuning(code, vi), rel=2e-4)


def test_read_ramp_without_the_lag_misses_in_both_directions():
    columns, segments, tank = ramp_record(model_bench.RAMP_LAG)
    data = np.column_stack([columns[:, 0], tank, columns[:, 1], columns[:, 2], columns[:, 3]])
    curves, _, _ = model_bench.read_ramp(data, segments, "synthetic", lag=0.0)
    up = dict(curves[2])[0.9] / tuning(2, 0.9) - 1
    down = dict(curves[3])[0.9] / tuning(3, 0.9) - 1
    assert up < -5e-4
    assert down > 5e-4


def test_read_ramp_refuses_a_dead_tank():
    columns, segments, tank = ramp_record(1e-9)
    data = np.column_stack([columns[:, 0], 1e-3 * tank, columns[:, 1], columns[:, 2], columns[:, 3]])
    with pytest.raises(model_bench.BenchError):
        model_bench.read_ramp(data, segments, "synthetic")


def test_worst_bandwidth_picks_the_value_nearest_a_limit_in_both_orders():
    assert model_bench.worst_bandwidth([3.5, 5.8]) == 5.8
    assert model_bench.worst_bandwidth([5.8, 3.5]) == 5.8
    assert model_bench.worst_bandwidth([2.1, 5.5]) == 2.1
    assert model_bench.worst_bandwidth([5.5, 2.1]) == 2.1
