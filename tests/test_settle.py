import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import settle  # noqa: E402

PERIOD = 1 / 150e6


def decaying_step(count=60, tau=20):
    k = np.arange(count)
    return 300e-12 * np.exp(-k / tau) * np.cos(k / 8)


def write_table(path, rows, header="ref_edge_s div_minus_ref_s"):
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in rows:
            handle.write(" ".join(str(value) for value in row) + "\n")


# MODEL ERROR
def test_identical_responses_agree_exactly():
    run = decaying_step()
    assert settle.model_error_pct(run.copy(), run) == 0.0


def test_error_is_relative_to_the_run():
    run = decaying_step()
    assert settle.model_error_pct(1.5 * run, run) == pytest.approx(50.0)
    assert settle.model_error_pct(run, 1.5 * run) == pytest.approx(100 / 3)
    assert settle.model_error_pct(-run, run) == pytest.approx(200.0)


def test_edges_pair_by_index_from_the_step():
    run = decaying_step()
    longer = np.concatenate([run, np.full(30, 1e-9)])
    assert settle.model_error_pct(longer, run) == 0.0
    fast = decaying_step(tau=4)
    late_by_one = np.concatenate([[300e-12], fast])
    assert settle.model_error_pct(late_by_one, fast) > 20


def test_a_short_or_broken_model_fails():
    run = decaying_step()
    with pytest.raises(settle.BenchError):
        settle.model_error_pct(run[:-1], run)
    broken = run.copy()
    broken[5] = np.nan
    with pytest.raises(settle.BenchError):
        settle.model_error_pct(broken, run)
    with pytest.raises(settle.BenchError):
        settle.model_error_pct(run, np.zeros(len(run)))


# STEP TABLE
def test_step_table_reads_back(tmp_path):
    path = tmp_path / "step.txt"
    errors = decaying_step()
    write_table(path, zip(1e-9 + PERIOD * np.arange(len(errors)), errors))
    data = settle.read_step_table(str(path))
    assert data[:, 1] == pytest.approx(errors)
    assert data[0, 1] == pytest.approx(300e-12)


@pytest.mark.parametrize("case", ["missing", "header", "garbled", "column", "order", "nan", "short"])
def test_a_missing_or_garbled_step_table_fails(tmp_path, case):
    path = tmp_path / "step.txt"
    times = 1e-9 + PERIOD * np.arange(20)
    rows = [[t, 1e-12] for t in times]
    header = "ref_edge_s div_minus_ref_s"
    if case == "header":
        header = "time error"
    elif case == "garbled":
        rows[7] = [times[7], "x12"]
    elif case == "column":
        rows[7] = [times[7]]
    elif case == "order":
        rows[7], rows[8] = rows[8], rows[7]
    elif case == "nan":
        rows[7] = [times[7], "nan"]
    elif case == "short":
        rows = rows[:3]
    if case != "missing":
        write_table(path, rows, header)
    with pytest.raises(settle.BenchError):
        settle.read_step_table(str(path))


# FIT MEASUREMENTS
def sine_crossings(frequency_of_time, stop, step):
    time = np.arange(0, stop, step)
    phase = np.cumsum(frequency_of_time(time)) * step
    return time, np.sin(2 * np.pi * phase)


def test_frequency_of_a_steady_carrier():
    time, tank = sine_crossings(lambda t: np.full_like(t, 4.8e9), 30e-9, 1e-12)
    limit, remainder = settle.frequency(time, tank, 15e-9)
    assert limit == pytest.approx(4.8e9, rel=1e-5)
    assert abs(remainder) < 0.1e6


@pytest.mark.parametrize("sign", [1, -1])
def test_frequency_takes_the_limit_of_a_settling_carrier(sign):
    settling = lambda t: 4.8e9 + sign * 20e6 * np.exp(-t / 7e-9)  # noqa: E731
    time, tank = sine_crossings(settling, 28e-9, 1e-12)
    limit, remainder = settle.frequency(time, tank, 13e-9)
    assert limit == pytest.approx(4.8e9, abs=0.3e6)
    assert sign * remainder < 0


def test_frequency_of_a_slowly_drifting_carrier_stays_near_the_data():
    # 2.4685 GHz drifting up by 1 MHz over 13 ns, as the low mode at ff_m40c_1v89 did
    drifting = lambda t: 2.4685e9 + 1e6 * t / 13e-9  # noqa: E731
    time, tank = sine_crossings(drifting, 26e-9, 2e-12)
    limit, remainder = settle.frequency(time, tank, 5e-9)
    assert 2.4700e9 < limit < 2.4800e9
    assert 0 < remainder < 10e6


@pytest.mark.parametrize("sign", [1, -1])
def test_a_carrier_still_far_from_its_limit_fails(sign):
    settling = lambda t: 2.4e9 + sign * 300e6 * np.exp(-t / 15e-9)  # noqa: E731
    time, tank = sine_crossings(settling, 28e-9, 2e-12)
    with pytest.raises(settle.BenchError, match="still"):
        settle.frequency(time, tank, 5e-9)


def test_no_oscillation_fails():
    time = np.arange(0, 30e-9, 4e-12)
    with pytest.raises(settle.BenchError):
        settle.frequency(time, 1e-3 * np.ones_like(time), 15e-9)


def edge_wave(time, edges, width, high=1.8):
    wave = np.zeros_like(time)
    for edge in edges:
        wave += high * ((time >= edge) & (time < edge + width))
    return wave


def test_divider_delay_traces_each_stage():
    step = 0.5e-12
    time = np.arange(0, 20e-9, step)
    tank_period = 1 / 4.8e9
    tank = np.sin(2 * np.pi * time / tank_period)
    clock = 0.5 * np.sin(2 * np.pi * (time - 20e-12) / tank_period)
    starts = tank_period * np.arange(10, 90, 32)
    toggle = 1.8 - 0.4 * edge_wave(time, starts + 20e-12 + 45e-12, 2 * tank_period, 1.0)
    output = edge_wave(time, starts + 20e-12 + 45e-12 + 130e-12, 2 * tank_period)
    fb = edge_wave(time, starts + 20e-12 + 45e-12 + 130e-12 + 125e-12, 2 * tank_period)
    delay = settle.divider_delay(time, tank, clock, toggle, output, fb, 1e-9, 1.8)
    assert delay == pytest.approx(320e-12, abs=1e-12)


def test_reset_overlap_takes_the_shorter_pulse_in_either_order():
    time = np.arange(0, 60e-9, 1e-12)
    edges = 1e-9 + PERIOD * np.arange(8)
    narrow = edge_wave(time, edges, 100e-12)
    wide = edge_wave(time, edges, 130e-12)
    assert settle.reset_overlap(time, narrow, wide, 1.8, 0) == pytest.approx(100e-12, abs=1e-12)
    assert settle.reset_overlap(time, wide, narrow, 1.8, 0) == pytest.approx(100e-12, abs=1e-12)
    with pytest.raises(settle.BenchError):
        settle.reset_overlap(time, np.zeros_like(time), wide, 1.8, 0)


# BAND SEARCH
class FakeOscillator(settle.Oscillator):
    def __init__(self, mode, table):
        super().__init__(mode, {})
        self.table = table
        self.vcm = 0.9

    def run(self, code, vi, vp, searching=False, keep=False, measure=False):
        self.runs += 1
        return {"frequency": self.table[code], "vcm_v": 0.9}, None


@pytest.mark.parametrize("table, code", [
    ([5.17, 5.08, 4.99, 4.90, 4.81, 4.73, 4.65, 4.57], 4),
    ([5.17, 5.08, 4.99, 4.90, 4.79, 4.73, 4.65, 4.57], 4),
    ([5.17, 5.08, 4.99, 4.85, 4.76, 4.68, 4.61, 4.53], 4),
    ([5.17, 5.08, 4.99, 4.84, 4.74, 4.68, 4.61, 4.53], 3),
    ([5.60, 5.50, 5.40, 5.30, 5.20, 5.10, 5.00, 4.90], 7),
    ([4.70, 4.60, 4.50, 4.40, 4.30, 4.20, 4.10, 4.00], 0),
])
def test_search_finds_the_nearest_code(table, code):
    osc = FakeOscillator("high", [f * 1e9 for f in table])
    osc.search()
    assert osc.code == code
    assert osc.runs <= settle.SEARCH_RUNS


# DECKS
def test_render_refuses_an_unfilled_placeholder():
    with pytest.raises(settle.BenchError):
        settle.render("settle_pumps.sp", {"header": "h.spice", "netlist": "n.spice"})


def test_ngspice_errors_stop_the_bench(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    good = "* good deck\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet x = v(a)\necho x_v = $&x\n.endc\n.end\n"
    assert settle.ngspice("good", good, expect=("x_v",))["x_v"] == pytest.approx(1.0)
    with pytest.raises(settle.BenchError):
        settle.ngspice("quiet", good, expect=("y_v",))
    broken = "* broken deck\nv1 a 0 1\nm1 a a 0 0 nomodel\n.control\nop\n.endc\n.end\n"
    with pytest.raises(settle.BenchError):
        settle.ngspice("broken", broken)


class FakeTuning(settle.Oscillator):
    def __init__(self, mode, curve, vcm=0.9):
        super().__init__(mode, {})
        self.curve = curve
        self.vcm = vcm
        self.code = 2

    def run(self, code, vi, vp, searching=False, keep=False, measure=False):
        self.runs += 1
        return {"frequency": self.curve(vi), "vcm_v": self.vcm}, None


@pytest.mark.parametrize("lock, slope", [(0.88, 370e6), (0.95, 370e6), (0.70, 250e6), (1.38, 120e6)])
def test_tune_brackets_the_lock_value(lock, slope):
    curve = lambda vi: 4.8e9 + slope * (vi - lock) + 0.3 * slope * (vi - lock) ** 2  # noqa: E731
    osc = FakeTuning("high", curve)
    osc.guide = (osc.vcm, curve(osc.vcm))
    osc.points = [osc.guide]
    osc.tune()
    assert osc.vi0 == pytest.approx(lock, abs=2e-3)
    assert osc.kvi == pytest.approx(slope, rel=0.05)
    low, high = osc.bracket
    assert low <= lock <= high and high - low <= settle.VI_BRACKET


def test_tune_fails_when_the_frequency_falls_with_vi():
    curve = lambda vi: 4.8e9 - 300e6 * (vi - 0.88)  # noqa: E731
    osc = FakeTuning("high", curve)
    osc.guide = (osc.vcm, curve(osc.vcm))
    osc.points = [osc.guide]
    with pytest.raises(settle.BenchError):
        osc.tune()


def test_a_missing_step_bench_fails_loudly(tmp_path, monkeypatch):
    monkeypatch.setattr(settle, "ROOT", str(tmp_path))
    with pytest.raises(settle.BenchError, match="step_tb"):
        settle.model_step({}, {}, {})


# TRANSFER RUN
def square(time, first_edge, edge=50e-12):
    """Clock crossing vdd/2 upwards at first_edge + k PERIOD, 1.8 V swing."""
    phase = (time - first_edge + PERIOD / 4) % PERIOD - PERIOD / 4
    return 1.8 * np.clip(np.minimum(phase, PERIOD / 2 - phase) / edge + 0.5, 0, 1)


def test_staircase_changes_level_a_quarter_period_before_a_ref_edge():
    points = settle.staircase([0, 20, -10], 10e-9, cycles=3)
    change = 10e-9 + 3 * PERIOD - PERIOD / 4
    assert points[0] == (0.0, 0)
    assert points[1] == (pytest.approx(change), 0)
    assert points[2] == (pytest.approx(change + 100e-12), 20)
    assert points[3] == (pytest.approx(change + 3 * PERIOD), 20)
    assert points[4] == (pytest.approx(change + 3 * PERIOD + 100e-12), -10)


@pytest.mark.parametrize("late", [30e-12, -45e-12])
def test_cycle_charges_known_answer(late):
    time = np.arange(0, 6 * PERIOD, 1e-12)
    ref = square(time, 1e-9)
    fb = square(time, 1e-9 + late)
    # one packet of each pump per period, 300 ps after the REF edge
    packets = np.floor((time - 1e-9 - 300e-12) / PERIOD) + 1
    charges = settle.cycle_charges(time, ref, fb, 12e-15 * packets, -3e-15 * packets, 1.8, 1e-9 + PERIOD / 2)
    assert len(charges) == 5
    assert charges[:, 0] == pytest.approx(np.full(5, late), abs=0.2e-12)
    assert charges[:, 1] == pytest.approx(np.full(5, 12e-15))
    assert charges[:, 2] == pytest.approx(np.full(5, -3e-15))


def test_cycle_charges_without_div_fails():
    time = np.arange(0, 4 * PERIOD, 1e-12)
    with pytest.raises(settle.TransferError):
        settle.cycle_charges(time, square(time, 1e-9), np.zeros_like(time), time, time, 1.8, 0)


def test_transfer_table_averages_the_periods_of_each_level():
    rows = [(20e-12, 2e-15, 1e-15), (22e-12, 4e-15, 3e-15), (-10e-12, -1e-15, -2e-15), (-12e-12, -3e-15, -4e-15)]
    table = settle.transfer_table(rows, cycles=2, settled_from=0)
    assert table[0] == pytest.approx((-11e-12, -2e-15, -3e-15))
    assert table[1] == pytest.approx((21e-12, 3e-15, 2e-15))


@pytest.mark.parametrize("case", ["spread", "partial", "repeated"])
def test_bad_transfer_table_fails(case):
    rows = [(20e-12, 2e-15, 1e-15), (22e-12, 4e-15, 3e-15), (-10e-12, -1e-15, -2e-15), (-12e-12, -3e-15, -4e-15)]
    if case == "spread":
        rows[1] = (30e-12, 4e-15, 3e-15)
    elif case == "partial":
        rows = rows[:3]
    else:
        rows[2], rows[3] = rows[0], rows[1]
    with pytest.raises(settle.TransferError):
        settle.transfer_table(rows, cycles=2, settled_from=0)


def test_zero_crossing_known_answer_and_failures():
    assert settle.zero_crossing([(-20e-12, -3e-15), (0, -1e-15), (20e-12, 1e-15)]) == pytest.approx(10e-12)
    assert settle.zero_crossing([(-20e-12, 3e-15), (20e-12, -1e-15)]) == pytest.approx(10e-12)
    with pytest.raises(settle.TransferError):
        settle.zero_crossing([(-20e-12, 1e-15), (20e-12, 3e-15)])
    with pytest.raises(settle.TransferError):
        settle.zero_crossing([(-20e-12, -1e-15), (0, 1e-15), (20e-12, -1e-15)])


def test_lock_state_known_answer():
    errors = np.arange(-40e-12, 41e-12, 10e-12)
    table = [(e, 400e-6 * (e - 30e-12), 80e-6 * (e - 10e-12)) for e in errors]
    osc = type("Osc", (), dict(vi0=0.9, kvp=200e6, kvi=400e6))()
    lock = settle.lock_state(osc, table, 13e3)
    assert lock["error"] == pytest.approx(10e-12)
    assert lock["prop_charge"] == pytest.approx(-8e-15)
    # vp sits 15.6 mV low, so vi must rise by half of that
    assert lock["vi"] == pytest.approx(0.9 + 0.5 * 8e-15 * 150e6 * 13e3)
    assert lock["slope"] == pytest.approx(80e-6)
    assert lock["slope_p"] == pytest.approx(400e-6)


# STEPS IN ONE RUN
def three_windows(lead=1e-12, small=20e-12, large=300e-12, counts=(40, 32, 48)):
    total = sum(counts)
    times = 10e-9 + PERIOD * np.arange(total)
    errors = np.full(total, lead)
    errors[counts[0]:] += small * np.exp(-np.arange(total - counts[0]) / 5)
    errors[counts[0] + counts[1]:] += large * np.exp(-np.arange(counts[2]) / 8)
    small_at = times[counts[0]] - PERIOD / 4
    step_at = times[counts[0] + counts[1]] - PERIOD / 4
    return times, errors, small_at, step_at


def test_split_at_steps_known_answer():
    times, errors, small_at, step_at = three_windows()
    lead, small, large = settle.split_at_steps(times, errors, small_at, step_at)
    assert [len(window[1]) for window in (lead, small, large)] == [40, 32, 48]
    assert small[1][0] == pytest.approx(21e-12)
    assert large[0][0] == pytest.approx(times[72])
    assert large[1][0] == pytest.approx(301e-12, abs=0.05e-12)


@pytest.mark.parametrize("sizes", [(300e-12, 20e-12), (40e-12, 300e-12), (20e-12, 150e-12), (-20e-12, 300e-12)])
def test_split_at_steps_refuses_a_wrong_or_swapped_step(sizes):
    times, errors, small_at, step_at = three_windows(small=sizes[0], large=sizes[1])
    with pytest.raises(settle.BenchError):
        settle.split_at_steps(times, errors, small_at, step_at)


def test_split_at_steps_refuses_a_short_run():
    times, errors, small_at, step_at = three_windows(counts=(40, 32, 20))
    with pytest.raises(settle.BenchError):
        settle.split_at_steps(times, errors, small_at, step_at)


def test_level_averages_an_even_and_an_odd_edge():
    assert settle.level([5e-12, -3e-12, -1e-12]) == pytest.approx(-2e-12)
    with pytest.raises(settle.BenchError):
        settle.level([1e-12])
    with pytest.raises(settle.BenchError):
        settle.level([1e-12, np.nan])


@pytest.mark.parametrize("distance", [1.9e-12, -1.9e-12, 0.0])
def test_a_settled_start_passes(distance):
    settle.check_start("high", distance)


@pytest.mark.parametrize("distance", [2.1e-12, -2.1e-12, np.nan])
def test_an_unsettled_start_fails(distance):
    with pytest.raises(settle.BenchError, match="small step"):
        settle.check_start("low", distance)


def test_step_figures_known_answer():
    times = PERIOD * np.arange(8)
    start = -1.5e-12
    offsets = np.array([20, 10, -5, -8, -3, 0, -1, 0]) * 1e-12
    crossing, overshoot = settle.step_figures(times + 3e-9, start + offsets, start)
    assert crossing == pytest.approx(PERIOD * (1 + 10 / 15))
    assert overshoot == pytest.approx(-8e-12)


def test_step_figures_take_the_largest_overshoot_in_either_order():
    times = PERIOD * np.arange(8)
    early = np.array([20, 6, -9, -4, -2, -1, 0, 0]) * 1e-12
    late = np.array([20, 6, -4, -2, -9, -1, 0, 0]) * 1e-12
    assert settle.step_figures(times, early, 0.0)[1] == pytest.approx(-9e-12)
    assert settle.step_figures(times, late, 0.0)[1] == pytest.approx(-9e-12)


def test_step_figures_without_a_crossing():
    times = PERIOD * np.arange(8)
    assert settle.step_figures(times, 20e-12 * np.exp(-np.arange(8) / 3), 0.0) == (None, None)


@pytest.mark.parametrize("case", ["sign", "nan", "short", "lengths"])
def test_step_figures_refuse_bad_input(case):
    times = PERIOD * np.arange(8)
    errors = np.array([20, 10, -5, -8, -3, 0, -1, 0]) * 1e-12
    if case == "sign":
        errors = -errors
    elif case == "nan":
        errors[3] = np.nan
    elif case == "short":
        times, errors = times[:3], errors[:3]
    else:
        times = times[:-1]
    with pytest.raises(settle.BenchError):
        settle.step_figures(times, errors, 0.0)


def test_step_tb_without_a_static_error_line_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    done = type("Done", (), dict(returncode=0, stdout="step_tb: high mode\n", stderr=""))()
    monkeypatch.setattr(settle.subprocess, "run", lambda *args, **kwargs: done)
    osc = type("Osc", (), dict(mode="high", setting=dict(n=32), code=2, trim=1, startup=20e-9))()
    with pytest.raises(settle.BenchError, match="static error"):
        settle.run_step_tb("params.txt", osc, 20e-12, 30, "out.txt")


def test_step_tb_output_must_start_at_the_step(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    osc = type("Osc", (), dict(mode="high", setting=dict(n=32), code=2, trim=1, startup=20e-9))()
    times = 1e-9 + PERIOD * np.arange(40)
    response = 20e-12 * np.exp(-np.arange(40) / 5)

    def fake_step_tb(errors):
        def run(command, **kwargs):
            write_table(tmp_path / "out.txt", zip(times, errors))
            return type("Done", (), dict(returncode=0, stdout="static error -1.50 ps, step 20.0 ps\n", stderr=""))()
        return run

    monkeypatch.setattr(settle.subprocess, "run", fake_step_tb(-1.5e-12 + response))
    model_times, model, static = settle.run_step_tb("params.txt", osc, 20e-12, 30, "out.txt")
    assert static == pytest.approx(-1.5e-12)
    assert len(model) == 30 and model_times[0] == 0.0
    monkeypatch.setattr(settle.subprocess, "run", fake_step_tb(-1.5e-12 - response))
    with pytest.raises(settle.BenchError, match="starts"):
        settle.run_step_tb("params.txt", osc, 20e-12, 30, "out.txt")


@pytest.mark.parametrize("amplitude", [1.8e-12, -1.8e-12])
def test_alternation_known_answer(amplitude):
    k = np.arange(24)
    errors = -2e-12 + 20e-12 * np.exp(-k / 2) + amplitude * (-1.0) ** k
    assert settle.alternation(errors) == pytest.approx(amplitude, abs=0.01e-12)
    assert settle.alternation(np.full(24, 3e-12)) == 0.0


@pytest.mark.parametrize("errors", [np.zeros(8), np.array([0.0] * 12 + [np.nan] * 2)])
def test_alternation_refuses_short_or_broken_input(errors):
    with pytest.raises(settle.BenchError):
        settle.alternation(errors)
