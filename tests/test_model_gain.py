import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

F0 = 4.80e9
KVP = 200e6
ANCHORS = {("high", 32): (2, 0.8), ("high", 31): (3, 0.9), ("low", 16): (1, 0.85)}


def tank(frequency, stop, per_cycle=40):
    """Differential tank voltage of a carrier whose frequency follows frequency(t)."""
    t = np.arange(0.0, stop, 1 / (per_cycle * F0))
    phase = np.concatenate([[0.0], np.cumsum(frequency(t[1:]) * np.diff(t))])
    return t, 0.6 * np.sin(2 * np.pi * phase)


def stepped(hold, tau, creep=0.0, creep_tau=50e-9, readings=None):
    """Carrier that creeps by creep (relative) with creep_tau from the start, with vp steps
    at the readings' times reaching KVP times the shift with tau."""
    def frequency(t):
        f = F0 * (1 - creep * np.exp(-t / creep_tau))
        level, start_level, previous = np.zeros_like(t), 0.0, None
        for _, shift, (start, _) in readings:
            if previous is not None:
                start_level = previous(start)
            target = KVP * shift

            def previous(time, target=target, begin=start_level, start=start):
                return target + (begin - target) * (np.exp(-(time - start) / tau) if tau else 0.0)
            level = np.where(t >= start, previous(t), level)
        return f + level
    return frequency


def run(hold=None, tau=12e-9, creep=0.0, creep_tau=50e-9):
    _, stop, windows, readings = model_bench.gain_schedule("high", ANCHORS, hold)
    readings_32 = [reading for reading in readings if reading[0] == 32]
    t, v = tank(stepped(hold, tau, creep, creep_tau, readings_32), readings_32[-1][2][1])
    return t, v, windows, readings_32


# SCHEDULE
def test_schedule_keeps_the_corners_timing():
    _, stop, windows, readings = model_bench.gain_schedule("high", ANCHORS)
    assert windows == model_bench.GAIN_SETTLE["high"]
    assert readings[0][2][0] == pytest.approx(30e-9)
    assert readings[2][2][0] == pytest.approx(30e-9 + 2 * model_bench.GAIN_STEP + model_bench.SWITCH_WAIT)


def test_a_longer_hold_moves_the_windows_and_stretches_the_code_step_wait():
    _, _, windows, readings = model_bench.gain_schedule("high", ANCHORS, 90e-9)
    assert windows[-1] == pytest.approx((81e-9, 90e-9))
    assert readings[0][2][0] == pytest.approx(90e-9)
    assert readings[2][2][0] - readings[1][2][1] == pytest.approx(3 * model_bench.SWITCH_WAIT)


# READING
@pytest.mark.parametrize("tau", [0.0, 6e-9, 12e-9])
def test_kvp_known_answer(tau):
    t, v, windows, readings = run(tau=tau)
    _, read, taus = model_bench.read_gain_run(t, v, windows, readings)
    kvp = (read[(32, model_bench.VP_SHIFT)] - read[(32, -model_bench.VP_SHIFT)]) / (2 * model_bench.VP_SHIFT)
    assert kvp == pytest.approx(KVP, rel=0.01)
    assert max(taus) == pytest.approx(max(tau, 3e-9), abs=1.5e-9)


def test_a_creeping_carrier_is_refused_at_the_corners_hold():
    t, v, windows, readings = run(creep=0.01, creep_tau=50e-9)
    with pytest.raises(ValueError, match="still moving"):
        model_bench.read_gain_run(t, v, windows, readings)


def test_the_repeat_waits_for_the_creep_and_then_reads_kvp():
    t, v, windows, readings = run(creep=0.01, creep_tau=50e-9)
    hold = model_bench.longer_hold(t, v, windows, 30e-9)
    # window steps of 9 ns decay with 50 ns: the step at 30 ns over a quarter of the tolerance
    moved = 0.01 * np.exp(-25.5e-9 / 50e-9) * (1 - np.exp(-9e-9 / 50e-9))
    expected = 30e-9 + 50e-9 * np.log(moved * model_bench.HOLD_MARGIN / model_bench.SETTLE_TOLERANCE)
    assert hold == pytest.approx(expected, abs=12e-9)
    t, v, windows, readings = run(hold=hold, creep=0.01, creep_tau=50e-9)
    _, read, _ = model_bench.read_gain_run(t, v, windows, readings)
    kvp = (read[(32, model_bench.VP_SHIFT)] - read[(32, -model_bench.VP_SHIFT)]) / (2 * model_bench.VP_SHIFT)
    assert kvp == pytest.approx(KVP, rel=0.03)


def test_the_repeat_hold_is_bounded():
    t, v, windows, readings = run(creep=0.5, creep_tau=80e-9)
    assert model_bench.longer_hold(t, v, windows, 30e-9) == pytest.approx(model_bench.HOLD_LIMIT)


def test_a_level_that_keeps_moving_is_refused():
    times = np.linspace(32e-9, 50e-9, 12)
    with pytest.raises(ValueError, match="no settling"):
        model_bench.level_limit(times, F0 * (1 + 2e-3 * (times - 30e-9) / 20e-9), 30e-9)


def test_a_flat_level_is_read_at_its_end():
    times = np.linspace(32e-9, 50e-9, 12)
    values = F0 * (1 + 1e-4 * (times - 30e-9) / 20e-9)
    limit, tau = model_bench.level_limit(times, values, 30e-9)
    assert tau == 0.0
    assert limit == pytest.approx(np.mean(values[-3:]))


def test_a_dead_tank_fails():
    t, v, windows, readings = run()
    with pytest.raises(ValueError, match="no oscillation"):
        model_bench.read_gain_run(t, v * 0.01, windows, readings)


def test_a_record_that_ends_early_fails():
    t, v, windows, readings = run()
    short = t < readings[-1][2][0] + 3e-9
    with pytest.raises(ValueError, match="readings of the level"):
        model_bench.read_gain_run(t[short], v[short], windows, readings)
