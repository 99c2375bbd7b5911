import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
spec = importlib.util.spec_from_file_location("noise_budget", ROOT / "model" / "noise_budget.py")
nb = importlib.util.module_from_spec(spec)
spec.loader.exec_module(nb)

NOMINAL = ROOT / "tests" / "cases" / "model_params_nominal.txt"
BOLTZMANN_T = 1.380649e-23 * 300.0


def type1_lock(n=32, kvp=150e6, ip=320e-6, r=10e3):
    loop = nb.LoopParameters(n=n, kvp=kvp, kvi=0.0, ip=ip, ii=0.0, r=r, c2=0.0, c_int=20e-12,
                             f_ref=150e6, delay=False)
    return nb.LockPoint("high", n, 0, 0.9, 0.0, n * 150e6, loop)


# INTEGRATION
def test_white_phase_floor_integrates_to_closed_form():
    floor = 1e-15                                    # rad^2/Hz, one-sided
    f = np.logspace(3, 8, 4001)
    f = np.unique(np.r_[f, nb.BAND_HZ[0], nb.BAND_HZ[1]])
    jitter = nb.integrated_jitter_s(f, np.full_like(f, floor), 4.8e9)
    expected = math.sqrt(floor * (40e6 - 10e3)) / (2 * math.pi * 4.8e9)
    assert jitter == pytest.approx(expected, rel=1e-6)
    assert jitter * 1e12 == pytest.approx(0.00663, abs=1e-5)


def test_band_not_covered_fails():
    f = np.logspace(5, 7, 100)
    with pytest.raises(nb.BudgetError):
        nb.integrated_jitter_s(f, np.ones_like(f), 4.8e9)


# LOOP SHAPING
def test_oscillator_noise_high_passed_by_known_loop():
    lock = type1_lock()
    corner_hz = lock.loop.kvp * lock.loop.ip * lock.loop.r / lock.loop.n / (2 * math.pi)
    a = 1e3                                          # S_phi = a / f^2, rad^2 Hz
    f = np.logspace(math.log10(nb.BAND_HZ[0]), math.log10(nb.BAND_HZ[1]), 20001)
    shaped = a / f ** 2 * nb.shaping(lock, f)["vco"]
    variance = a / corner_hz * (math.atan(f[-1] / corner_hz) - math.atan(f[0] / corner_hz))
    expected = math.sqrt(variance) / (2 * math.pi * 4.8e9)
    assert nb.integrated_jitter_s(f, shaped, 4.8e9) == pytest.approx(expected, rel=1e-4)


def test_unlocked_loop_passes_oscillator_noise_whole():
    # a / f^2 integrated from 10 kHz to 40 MHz with no loop: sqrt(a (1/f1 - 1/f2)) / (2 pi f0)
    a = 1e3
    f = np.logspace(math.log10(nb.BAND_HZ[0]), math.log10(nb.BAND_HZ[1]), 20001)
    shape = nb.unlocked_shaping(f)
    expected = math.sqrt(a * (1 / f[0] - 1 / f[-1])) / (2 * math.pi * 4.8e9)
    assert nb.integrated_jitter_s(f, a / f ** 2 * shape["vco"], 4.8e9) == pytest.approx(expected, rel=1e-4)
    locked = nb.integrated_jitter_s(f, a / f ** 2 * nb.shaping(type1_lock(), f)["vco"], 4.8e9)
    assert expected > 10 * locked
    assert not np.any(shape["prop_current"]) and not np.any(shape["int_current"]) and not np.any(shape["ref"])


def test_pump_current_in_band_is_divided_by_detector_gain():
    lock = type1_lock()
    transfer = nb.shaping(lock, np.array([1e3]))["prop_current"][0]
    assert transfer == pytest.approx((2 * math.pi * lock.n / lock.loop.ip) ** 2, rel=1e-3)


def test_reference_noise_is_multiplied_by_n_in_band():
    lock = type1_lock(n=16)
    assert nb.shaping(lock, np.array([1e3]))["ref"][0] == pytest.approx(16 ** 2, rel=1e-3)


# CYCLOSTATIONARY SUMS
def test_stationary_white_source_matches_hajimiri_formula():
    q_max, current_psd, offset = 1e-12, 1e-22, 1e6
    x = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    h = np.cos(x) / q_max
    white, flicker = nb.device_coefficients(h, np.full_like(x, current_psd), np.zeros((64, 3)))
    single_sideband = nb.phase_from_coefficient(white, offset) / 2
    gamma_rms_squared = 0.5
    expected = gamma_rms_squared / q_max ** 2 * current_psd / (2 * (2 * math.pi * offset) ** 2)
    assert single_sideband == pytest.approx(expected, rel=1e-9)
    assert np.all(flicker == 0)


def test_flicker_upconverts_through_the_isf_average_only():
    x = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    flicker = np.full((64, 2), 4e-20)
    _, odd = nb.device_coefficients(np.cos(x), np.zeros(64), flicker)
    _, offset = nb.device_coefficients(0.5 + np.cos(x), np.zeros(64), flicker)
    assert np.allclose(odd, 0, atol=1e-30)
    assert offset == pytest.approx([0.25 * 4e-20] * 2, rel=1e-9)


def test_modulated_flicker_weighs_amplitude_not_power():
    x = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    on = (np.cos(x) > 0).astype(float)               # source on for half the cycle
    _, term = nb.device_coefficients(np.ones(64), np.zeros(64), (4e-20 * on)[:, None])
    assert term[0] == pytest.approx(4e-20 / 4, rel=1e-9)


def test_pump_duty_gates_white_and_squares_flicker():
    table_f = np.logspace(3, 10, 71)
    off = (table_f, np.full_like(table_f, 1e-30))
    white, corner = 1e-22, 1e7
    on = (table_f, white * (1 + corner / table_f))
    f = np.array([1e4, 1e6, 1e8])
    duty = 0.015
    result = nb.pump_current_noise(f, off, on, duty)
    expected = duty * white + duty ** 2 * white * corner / f
    assert result == pytest.approx(expected, rel=2e-2)


def test_folded_white_noise_gives_sampled_variance():
    fs = 150e6
    table_f = np.logspace(3, math.log10(10.5 * fs), 400)
    psd = np.full_like(table_f, 1e-16)
    f = np.array([1e5, 1e6, 3e7])
    expected = 2 * (1e-16 * 10.5 * fs) / fs
    assert nb.folded(f, table_f, psd, fs) == pytest.approx(expected, rel=0.1)


# IMPULSE SENSITIVITY OF A SINUSOIDAL OSCILLATOR
def van_der_pol_run(expected_hz, frequency=1e9, capacitance=1e-12, amplitude=1.0):
    period = 1 / expected_hz
    inductance = 1 / ((2 * math.pi * frequency) ** 2 * capacitance)
    gain = 0.1 * 2 * math.pi * frequency * capacitance
    cubic = 4 * gain / (3 * amplitude ** 2)
    dt = period / nb.STEPS_PER_CYCLE
    t_settle = nb.SETTLE_CYCLES * period
    kicks = nb.kick_schedule(t_settle, period)
    kick_steps = {int(round(centre / dt)): node for centre, node in kicks}
    kicks = [(step * dt, node) for step, node in kick_steps.items()]
    stop = kicks[-1][0] + (nb.FIT_SKIP + nb.FIT_AFTER + 3) * period
    steps = int(stop / dt)

    def derivative(state):
        v, i = state
        return np.array([(-i + gain * v - cubic * v ** 3) / capacitance, v / inductance])

    state = np.array([0.0, -amplitude * capacitance * 2 * math.pi * frequency])
    voltage = np.empty(steps + 1)
    voltage[0] = state[0]
    for k in range(steps):
        if k in kick_steps:
            state[0] += nb.KICK_CHARGE_C[kick_steps[k]] / capacitance
        k1 = derivative(state)
        k2 = derivative(state + dt / 2 * k1)
        k3 = derivative(state + dt / 2 * k2)
        k4 = derivative(state + dt * k3)
        state = state + dt / 6 * (k1 + 2 * k2 + 2 * k3 + k4)
        voltage[k + 1] = state[0]
    t = np.arange(steps + 1) * dt
    wave = {"a_p": voltage / 2, "a_n": -voltage / 2}
    return nb.analyse_isf(t, wave, kicks, t_settle, period), capacitance * amplitude


@pytest.fixture(scope="module")
def sinusoid():
    result, q_max = van_der_pol_run(1e9)
    if max(nb.largest_gap(result["isf"][node][2]) for node in ("a_p", "b_p")) >= nb.MAX_PHASE_GAP:
        result, q_max = van_der_pol_run(result["frequency"])
    return result, q_max


def test_isf_of_sinusoid_is_cosine_over_q_max(sinusoid):
    result, q_max = sinusoid
    assert result["frequency"] == pytest.approx(1e9, rel=0.02)
    x = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    for node in ("a_p", "b_p"):
        coefficients = result["isf"][node][0]
        h = nb.fourier_eval(coefficients, x)
        fundamental = 2 * np.mean(h * np.exp(-1j * x))
        assert abs(fundamental) * q_max == pytest.approx(1.0, rel=0.05)
        assert np.angle(fundamental) == pytest.approx(0.0, abs=0.05)
        assert abs(np.mean(h)) * q_max < 0.05


def test_kicks_cover_the_cycle(sinusoid):
    result, _ = sinusoid
    for node in ("a_p", "b_p"):
        assert nb.largest_gap(result["isf"][node][2]) < nb.MAX_PHASE_GAP


def test_phase_step_sign_and_size_from_shifted_crossings():
    period = 1e-9
    crossings = np.arange(40) * period
    kick = 20.25 * period
    shifted = crossings.copy()
    shifted[crossings > kick] -= 0.01 * period       # later edges come early: phase advanced
    phases, steps = nb.phase_steps(shifted, [kick])
    assert phases[0] == pytest.approx(0.25 * 2 * math.pi, abs=1e-6)
    assert steps[0] == pytest.approx(0.01 * 2 * math.pi, rel=1e-6)


def test_phase_steps_needs_crossings_on_both_sides():
    crossings = np.arange(10) * 1e-9
    with pytest.raises(nb.BudgetError):
        nb.phase_steps(crossings, [8.5e-9])


def test_largest_gap_either_order():
    assert nb.largest_gap([0.1, 3.0, 5.0]) == pytest.approx(2.9)
    assert nb.largest_gap([5.0, 3.0, 0.1]) == pytest.approx(2.9)


# LOCK POINT
def test_lock_point_from_nominal_file():
    params = nb.read_params(NOMINAL)
    lock = nb.lock_point(params, "high", 32)
    assert lock.target_hz == pytest.approx(4.8e9)
    points = dict(params["tune"][("high", lock.code)])
    vi = sorted(points)
    assert np.interp(lock.vi, vi, [points[v] for v in vi]) == pytest.approx(4.8e9, rel=1e-9)
    assert lock.loop.kvp == pytest.approx(210e6)
    assert lock.loop.ip == pytest.approx(256e-6)   # slope_p at the controller's high-mode trim 2'b01
    assert lock.loop.ii == pytest.approx(75e-6)
    assert lock.loop.n == 32


def test_lock_point_without_the_trim_fails():
    params = nb.read_params(NOMINAL)
    del params["slope_p"][1]
    with pytest.raises(nb.BudgetError, match="slope_p at trim 1"):
        nb.lock_point(params, "high", 32)


def test_lock_point_takes_nearest_code_in_either_order():
    params = nb.read_params(NOMINAL)
    near = [(0.5, 4.70e9), (0.9, 4.79e9), (1.3, 4.90e9)]
    far = [(0.5, 4.60e9), (0.9, 4.70e9), (1.3, 4.85e9)]
    for order in ((near, far), (far, near)):
        params["tune"] = {("high", 1): order[0], ("high", 2): order[1],
                          ("low", 0): [(0.5, 2.3e9), (1.3, 2.5e9)]}
        lock = nb.lock_point(params, "high", 32)
        assert lock.code == (1 if order[0] is near else 2)
        assert lock.kvi == pytest.approx((4.90e9 - 4.79e9) / 0.4)


def test_lock_point_out_of_range_fails():
    params = nb.read_params(NOMINAL)
    params["tune"] = {("high", 0): [(0.5, 5.0e9), (1.3, 5.2e9)]}
    with pytest.raises(nb.BudgetError):
        nb.lock_point(params, "high", 32)


# NETLIST
CORE = """.subckt vco_core a_p a_n b_p b_n sec_p sec_n vp vi band0 band1 band2 mode en ibias vdd vss
XM1 a_p a_n vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=130 nf=26
XM2 a_n a_p vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=130 nf=26
XM3 b_p b_n tail_n vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=28 nf=7
XM5 b_p a_p tail_s vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=70 nf=14
XM7 b_n a_p tail_x vss sky130_fd_pr__nfet_01v8_lvt l=0.15 w=70 nf=14
XM9 tail_n bias_n vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=72 nf=36
XM10 tail_s bias_s vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=240
+ nf=120
XM11 tail_x bias_x vss vss sky130_fd_pr__nfet_01v8 l=0.25 w=240 nf=120
XC1 a_p gate1 sky130_fd_pr__cap_mim_m3_1 W=16 L=16
XM41 vp gate1 vp vss sky130_fd_pr__nfet_01v8 L=0.5 W=33.3 nf=6
XR1 ref gate1 vss sky130_fd_pr__res_high_po_0p35 L=14
.ends
"""


def test_core_roles_by_connection():
    devices = nb.read_subckt(CORE, "vco_core")
    roles = nb.core_roles(devices)
    assert roles["pmos"].name == "XM1"
    assert roles["tail_straight"].name == "XM10"
    assert "nf=120" in roles["tail_straight"].params
    gates = nb.varactor_gates(devices)
    assert gates == [("gate1", "a_p", "vp", "ref", 33.3)]


def test_missing_core_device_fails():
    devices = nb.read_subckt(CORE.replace("XM9 tail_n", "XM9 other"), "vco_core")
    with pytest.raises(nb.BudgetError):
        nb.core_roles(devices)


def test_missing_subckt_fails():
    with pytest.raises(nb.BudgetError):
        nb.read_subckt(CORE, "nokit_core")


# PUSH RUN
def test_probes_go_inside_vco_core_only():
    text = CORE + ".subckt other a b\nR1 a b 1k\n.ends\n"
    probed = nb.probed_netlist(text, ["ipush tail_n 0 1u"])
    devices = nb.read_subckt(probed, "vco_core")
    assert probed.index("ipush tail_n") < probed.index(".subckt other")
    assert probed.count("ipush") == 1
    assert len(devices) == len(nb.read_subckt(CORE, "vco_core"))


def test_probes_without_vco_core_fail():
    with pytest.raises(nb.BudgetError):
        nb.probed_netlist(CORE.replace("vco_core", "nokit_core"), ["ipush tail_n 0 1u"])


def test_segment_pulse_spans_its_segments():
    ends = nb.push_times()
    for first, last in ((2, 3), (3, 3)):
        words = nb.segment_pulse("ipush", "tail_n", first, last, 1e-4).split("(")[1].rstrip(")").split()
        times = [float(w) for w in words[0::2]]
        levels = [float(w) for w in words[1::2]]
        assert times[1] == pytest.approx(ends[first - 2]) and times[3] == pytest.approx(ends[last - 1])
        assert levels == [0, 0, 1e-4, 1e-4, 0]


def test_window_frequency_of_known_sine():
    f0 = 4.8e9
    t = np.arange(0, 40e-9, 1 / f0 / 50)
    crossings = nb.rising_crossings(t, np.sin(2 * math.pi * f0 * t))
    assert nb.window_frequency(crossings, 30e-9) == pytest.approx(f0, rel=1e-4)
    with pytest.raises(nb.BudgetError):
        nb.window_frequency(crossings, 30e-9, width=0.5e-9)


def test_step_responses_remove_linear_drift():
    rate, tail, reference = 0.05e15, -18e6, -3e6          # drift in Hz/s
    _, first, second = (rate * length for length in nb.PUSH_SEGMENTS_S)
    settled = 4.8e9
    readings = [settled - rate * nb.PUSH_WINDOW_S, settled, settled + first + tail,
                settled + first + second + tail + reference]
    assert nb.step_responses(readings) == pytest.approx((tail, reference, first), abs=1.0)
    swapped = readings[:2] + [settled + first + reference, settled + first + second + reference + tail]
    assert nb.step_responses(swapped) == pytest.approx((reference, tail, first), abs=1.0)


def test_push_ratio_and_sign():
    assert nb.push_ratio(-20.9e6, -12.5e6, "tail") == pytest.approx(1.672, rel=1e-3)
    assert nb.push_ratio(-12.5e6, -20.9e6, "tail") == pytest.approx(0.598, rel=1e-3)
    for measured, predicted in ((20.9e6, -12.5e6), (-20.9e6, 0.0), (float("nan"), 1.0)):
        with pytest.raises(nb.BudgetError):
            nb.push_ratio(measured, predicted, "tail")


def test_direct_tail_weights_follow_gm():
    class FakeCorner:
        roles = nb.core_roles(nb.read_subckt(CORE, "vco_core"))
    devices = {"tail_nmos": {"gm": np.full(16, 10e-3)}, "tail_straight": {"gm": np.full(16, 30e-3)}}
    lock = type1_lock()
    weights = nb.direct_tail_weights(FakeCorner, lock, devices, -2.0e9)      # Hz/A
    assert weights == pytest.approx({"xvco.xcore.bias_n": -20e6, "xvco.xcore.bias_s": -60e6})
    shift = sum(weights.values()) * nb.TAIL_STEP_V
    assert shift == pytest.approx(-2.0e9 * 40e-3 * nb.TAIL_STEP_V)


# FILES AND ENVIRONMENT
def test_garbled_spectrum_fails(tmp_path):
    path = tmp_path / "fm.txt"
    path.write_text("frequency onoise_spectrum\n1e3 2e-9\n1e4 nan\n")
    with pytest.raises(nb.BudgetError):
        nb.read_spectrum(path)
    path.write_text("frequency onoise_spectrum\n1e3 2e-9\n1e4 not-a-number\n")
    with pytest.raises(ValueError):
        nb.read_spectrum(path)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(nb.BudgetError):
        nb.read_spectrum(tmp_path / "absent.txt")


def test_spectrum_outside_range_fails():
    with pytest.raises(nb.BudgetError):
        nb.interp_loglog([1e2], np.array([1e3, 1e9]), np.array([1.0, 1.0]))


def test_unfilled_deck_fails():
    with pytest.raises(nb.BudgetError):
        nb.fill("noise_loop.sp", {"header": "h"})


def test_failed_simulation_is_caught(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(nb.BudgetError):
        nb.ngspice("* empty\n.end\n", "empty.sp", tmp_path)


def test_main_fails_without_params(tmp_path, capsys):
    assert nb.main(["--params", str(tmp_path / "absent.txt"), "--out", str(tmp_path)]) == 1


def test_main_fails_on_garbled_params(tmp_path):
    path = tmp_path / "model_params.txt"
    path.write_text(NOMINAL.read_text().replace("r_ohm 10e3", "r_ohm ten"))
    assert nb.main(["--params", str(path), "--out", str(tmp_path)]) == 1


def test_main_fails_outside_signoff(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert nb.main(["--params", str(NOMINAL), "--out", str(tmp_path)]) == 1
