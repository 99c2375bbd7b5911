import math

import numpy as np
import pytest

from model import fit


def sine(frequency, stop, step=2e-12, amplitude=1.0, phase=0.0):
    t = np.arange(0, stop, step)
    return t, amplitude * np.sin(2 * np.pi * frequency * t + phase)


# EDGES
def test_crossings_interpolate_and_keep_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([-1.0, 1.0, 3.0, 1.0, -1.0])
    assert fit.crossings(t, v, 0.0, 1) == pytest.approx([0.5])
    assert fit.crossings(t, v, 0.0, -1) == pytest.approx([3.5])
    assert fit.crossings(t, v, 2.0, 0) == pytest.approx([1.5, 2.5])


def test_rising_and_falling_edges_are_half_a_period_apart():
    t, v = sine(1e9, 10e-9)
    rising = fit.crossings(t, v, 0.0, 1)
    falling = fit.crossings(t, v, 0.0, -1)
    assert falling[0] - rising[0] == pytest.approx(0.5e-9, abs=1e-14)


def test_window_frequency_known_answer():
    t, v = sine(4.8e9, 40e-9, step=4e-12)
    edges = fit.crossings(t, v)
    assert fit.window_frequency(edges, 10e-9, 30e-9) == pytest.approx(4.8e9, rel=1e-6)
    with pytest.raises(ValueError):
        fit.window_frequency(edges, 10e-9, 10.5e-9)


def test_settled_frequency_reads_the_last_window():
    t, v = sine(2.4e9, 32e-9, step=7.5e-12, amplitude=0.8)
    frequency, step = fit.settled_frequency(t, v, ((14e-9, 23e-9), (23e-9, 32e-9)))
    assert frequency == pytest.approx(2.4e9, rel=1e-6)
    assert step < 1e-6


@pytest.mark.parametrize("drift", [+1, -1])
def test_settled_frequency_refuses_a_drift_either_way(drift):
    t = np.arange(0, 32e-9, 4e-12)
    # 0.5% per 10 ns, rising or falling
    frequency = 4.8e9 * (1 + drift * 5e-3 * t / 10e-9)
    v = np.sin(2 * np.pi * np.cumsum(frequency) * 4e-12)
    with pytest.raises(ValueError, match="still moving"):
        fit.settled_frequency(t, v, ((14e-9, 23e-9), (23e-9, 32e-9)))


def test_settled_frequency_refuses_a_dead_tank():
    t, v = sine(4.8e9, 32e-9, step=4e-12, amplitude=0.05)
    with pytest.raises(ValueError, match="no oscillation"):
        fit.settled_frequency(t, v, ((14e-9, 23e-9), (23e-9, 32e-9)))


@pytest.mark.parametrize("bad", [
    (np.array([0.0, 1.0, 1.0]), np.array([0.0, 1.0, 2.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 2.0])),
    (np.array([0.0, 1.0]), np.array([0.0, 1.0, 2.0])),
])
def test_garbled_waveforms_fail(bad):
    with pytest.raises(ValueError):
        fit.crossings(*bad)


def test_causal_chain_finds_the_edge_that_caused_the_output():
    period = 200e-12
    tank = np.arange(0, 40) * period / 2            # both directions
    clock = tank + 30e-12
    latch = clock[::2] + 50e-12                      # toggles on every other clock crossing
    out = latch[::2] + 120e-12
    last = out[5] + 60e-12
    assert fit.causal_delay([tank, clock, latch, out], last) == pytest.approx(260e-12)
    assert fit.causal_chain([tank, clock], clock[7] + 1e-12) == pytest.approx([tank[7], clock[7], clock[7] + 1e-12])


def test_causal_chain_refuses_a_stage_slower_than_its_input_spacing():
    tank = np.arange(0, 40) * 100e-12
    clock = tank + 95e-12
    with pytest.raises(ValueError, match="too near"):
        fit.causal_delay([tank], clock[10])
    with pytest.raises(ValueError):
        fit.causal_delay([tank], -1.0)


def test_startup_time_of_a_linear_build_up():
    t = np.arange(0, 80e-9, 4e-12)
    envelope = np.clip((t - 1e-9) / 20e-9, 0, 1)
    v = envelope * np.sin(2 * np.pi * 4.8e9 * t)
    time, settled = fit.startup_time(t, v, 1e-9)
    assert time == pytest.approx(18e-9, abs=0.25e-9)
    assert settled == pytest.approx(1.0, rel=1e-3)
    with pytest.raises(ValueError):
        fit.startup_time(t, np.zeros_like(t), 1e-9)


def test_pulse_overlap_either_order():
    t = np.arange(0, 10e-9, 1e-12)
    up = np.where((t > 1e-9) & (t < 1.3e-9), 1.8, 0.0)
    down = np.where((t > 1.2e-9) & (t < 1.32e-9), 1.8, 0.0)
    assert fit.pulse_overlap(t, up, down, 0.9) == pytest.approx([100e-12], abs=2e-12)
    assert fit.pulse_overlap(t, down, up, 0.9) == pytest.approx([100e-12], abs=2e-12)
    assert len(fit.pulse_overlap(t, up, np.zeros_like(t), 0.9)) == 0


# TUNING TABLE
def linear_code(f0, slope, points=(0.5, 0.7, 0.9, 1.1, 1.3)):
    return [(vi, f0 + slope * (vi - 0.9)) for vi in points]


def table(centres, slope=300e6):
    return {("high", code): linear_code(f, slope) for code, f in enumerate(centres)}


def test_lock_vi_and_local_slope_known_answer():
    points = linear_code(4.8e9, 300e6)
    assert fit.lock_vi(points, 4.83e9) == pytest.approx(1.0)
    assert fit.local_slope(points, 1.0) == pytest.approx(300e6)
    assert fit.average_slope(points) == pytest.approx(300e6)
    assert fit.frequency_at(points, 0.6) == pytest.approx(4.71e9)
    bent = [(0.5, 4.6e9), (0.7, 4.64e9), (0.9, 4.74e9), (1.3, 4.80e9)]
    assert fit.local_slope(bent, 0.8) == pytest.approx(500e6)
    assert fit.local_slope(bent, 0.6) == pytest.approx(200e6)


def test_lock_vi_refuses_out_of_range_and_falling_curves():
    points = linear_code(4.8e9, 300e6)
    with pytest.raises(ValueError, match="outside"):
        fit.lock_vi(points, 5.0e9)
    with pytest.raises(ValueError, match="rise"):
        fit.lock_vi([(vi, -f) for vi, f in points], -4.8e9)
    with pytest.raises(ValueError):
        fit.lock_vi(points[:1], 4.8e9)


def test_band_limits_and_overlap():
    tune = table([5.00e9, 4.90e9, 4.80e9])
    assert fit.band_limits(tune, "high") == (pytest.approx(4.68e9), pytest.approx(5.12e9))
    overlap, pair = fit.smallest_overlap(tune, "high", codes=range(3))
    assert overlap == pytest.approx(140e6)
    assert pair == (0, 1)


@pytest.mark.parametrize("centres, expected, pair", [
    ([5.00e9, 4.90e9, 4.70e9], 40e6, (1, 2)),
    ([5.10e9, 4.90e9, 4.80e9], 40e6, (0, 1)),
    ([5.10e9, 4.80e9, 4.70e9], -60e6, (0, 1)),
    ([5.00e9, 4.90e9, 4.60e9], -60e6, (1, 2)),
])
def test_smallest_overlap_picks_the_worst_pair_in_either_place(centres, expected, pair):
    overlap, found = fit.smallest_overlap(table(centres), "high", codes=range(3))
    assert overlap == pytest.approx(expected)
    assert found == pair


def test_overlap_fails_on_a_missing_code():
    tune = table([5.00e9, 4.90e9, 4.80e9])
    del tune[("high", 1)]
    with pytest.raises(ValueError, match="missing"):
        fit.smallest_overlap(tune, "high", codes=range(3))


def test_serving_codes():
    tune = table([5.00e9, 4.90e9, 4.80e9, 4.70e9])
    assert fit.serving_codes(tune, "high", 4.80e9) == [1, 2, 3]
    assert fit.serving_codes(tune, "high", 5.10e9) == [0]
    assert fit.serving_codes(tune, "high", 5.5e9) == []


def test_gain_sign_and_span():
    assert fit.gain(4.78e9, 4.82e9, 0.2) == pytest.approx(200e6)
    assert fit.gain(4.82e9, 4.78e9, 0.2) == pytest.approx(-200e6)
    with pytest.raises(ValueError):
        fit.gain(4.78e9, float("nan"), 0.2)


# PUMPS AND FILTER
def test_pump_table_and_current():
    volts = np.array([1.3, 0.5, 0.9])
    table_rows = fit.pump_table(volts, [300e-6, 320e-6, 310e-6], [-330e-6, -310e-6, -320e-6])
    assert table_rows[0] == (0.5, 320e-6, 310e-6)
    assert fit.pump_current(table_rows, 0.7) == pytest.approx(315e-6)
    with pytest.raises(ValueError):
        fit.pump_current(table_rows, 1.4)


@pytest.mark.parametrize("up, down", [
    ([-300e-6, -320e-6], [330e-6, 310e-6]),       # swapped
    ([300e-6, 0.0], [-330e-6, -310e-6]),          # dead point
    ([300e-6, float("nan")], [-330e-6, -310e-6]),
    ([300e-6], [-330e-6, -310e-6]),
])
def test_pump_table_refuses_bad_sweeps(up, down):
    with pytest.raises(ValueError):
        fit.pump_table([0.5, 1.3], up, down)


def test_node_from_impedance_known_answer():
    r, c, f = 10e3, 1.45e-12, 10e6
    z = 1 / (1 / r + 2j * math.pi * f * c)
    resistance, capacitance = fit.node_from_impedance(f, z)
    assert resistance == pytest.approx(r, rel=1e-9)
    assert capacitance == pytest.approx(c, rel=1e-9)
    with pytest.raises(ValueError):
        fit.node_from_impedance(f, 1 / (1 / r - 1j))
    with pytest.raises(ValueError):
        fit.node_from_impedance(f, complex("nan"))


# SETTLING LIMIT
def test_settling_limit_known_answer_both_signs():
    t = np.linspace(2e-9, 26e-9, 40)
    taus = [k * 1e-9 for k in range(3, 61)]
    for sign in (1, -1):
        values = 4.8e9 - sign * 20e6 * np.exp(-t / 15e-9)
        limit, tau = fit.settling_limit(t, values, 0.0, taus)
        assert limit == pytest.approx(4.8e9, rel=1e-7)
        assert tau == pytest.approx(15e-9)


def test_settling_limit_refuses_a_short_record_and_garbage():
    t = np.linspace(2e-9, 26e-9, 40)
    taus = [k * 1e-9 for k in range(3, 61)]
    with pytest.raises(ValueError):
        fit.settling_limit(t, 4.8e9 - 20e6 * np.exp(-t / 500e-9), 0.0, taus)
    with pytest.raises(ValueError):
        fit.settling_limit(t[:3], t[:3], 0.0, taus)
    bad = 4.8e9 - 20e6 * np.exp(-t / 15e-9)
    bad[4] = np.nan
    with pytest.raises(ValueError):
        fit.settling_limit(t, bad, 0.0, taus)
