import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop", ROOT / "model" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def type1(**changes):
    values = dict(n=32, kvp=150e6, kvi=0.0, ip=320e-6, ii=0.0, r=10e3, c2=0.0,
                  c_int=20e-12, f_ref=150e6, delay=False)
    values.update(changes)
    return loop.LoopParameters(**values)


# CLOSED FORM, TYPE 1
def test_type1_crossover_and_bandwidth():
    p = type1()
    k = p.kvp * p.ip * p.r / p.n          # T = k / s, rad/s
    assert loop.crossover(p) == pytest.approx(k / (2 * math.pi), rel=1e-6)
    assert loop.bandwidth(p) == pytest.approx(k / (2 * math.pi), rel=1e-6)
    assert loop.phase_margin(p) == pytest.approx(90.0, abs=1e-6)


def test_type1_delay_takes_phase_only():
    p = type1(delay=True)
    fc = loop.crossover(p)
    k = p.kvp * p.ip * p.r / p.n
    assert fc == pytest.approx(k / (2 * math.pi), rel=1e-6)
    expected = 90 - math.degrees(2 * math.pi * fc / (2 * p.f_ref))
    assert loop.phase_margin(p) == pytest.approx(expected, abs=1e-6)


def test_halving_ip_halves_type1_crossover():
    p = type1()
    assert loop.crossover(p.replace(ip=p.ip / 2)) == pytest.approx(loop.crossover(p) / 2, rel=1e-6)


def test_halving_n_doubles_type1_crossover():
    p = type1()
    assert loop.crossover(p.replace(n=16)) == pytest.approx(2 * loop.crossover(p), rel=1e-6)


def test_halving_ip_in_dual_path_loop():
    p = loop.MODES["high"]
    ratio = loop.crossover(p.replace(ip=p.ip / 2)) / loop.crossover(p)
    assert 0.45 < ratio < 0.6


def test_ripple_pole_lowers_margin():
    p = type1()
    with_pole = p.replace(c2=1.45e-12)
    fp = 1 / (2 * math.pi * p.r * with_pole.c2)
    fc = loop.crossover(with_pole)
    assert loop.phase_margin(with_pole) == pytest.approx(90 - math.degrees(math.atan(fc / fp)), abs=1e-6)


# PROJECT NUMBERS
@pytest.mark.parametrize("mode", ["high", "low"])
def test_both_modes_match_the_plan(mode):
    p = loop.MODES[mode]
    assert loop.crossover(p) / 1e6 == pytest.approx(2.4, rel=0.03)
    assert loop.bandwidth(p) / 1e6 == pytest.approx(3.6, rel=0.03)
    assert loop.phase_margin(p) == pytest.approx(68, abs=1.5)


def test_bandwidth_is_above_crossover():
    p = loop.MODES["high"]
    assert loop.bandwidth(p) > 1.3 * loop.crossover(p)


# TIME DOMAIN
def test_type1_phase_step_decays_exponentially():
    p = type1()
    k = p.kvp * p.ip * p.r / p.n
    t = np.linspace(0, 1e-6, 2001)
    error = loop.phase_step_error(p, 300e-12, t)
    np.testing.assert_allclose(error, 300e-12 * np.exp(-k * t), rtol=1e-6, atol=1e-16)


def test_type1_frequency_step_sign_and_final_value():
    p = type1()
    k = p.kvp * p.ip * p.r / p.n
    t = np.linspace(0, 1e-6, 2001)
    step_hz = 18e6
    error = loop.frequency_step_error(p, step_hz, t)
    final = -step_hz / (p.n * p.f_ref * k)
    np.testing.assert_allclose(error, final * (1 - np.exp(-k * t)), rtol=1e-6, atol=1e-16)
    assert error[-1] < 0


def test_dual_path_removes_frequency_step():
    p = loop.MODES["high"]
    t = np.linspace(0, 4e-6, 40001)
    error = loop.frequency_step_error(p, 18e6, t)
    assert np.min(error) < -100e-12
    assert abs(error[-1]) < 2e-12


def test_settling_time():
    t = np.linspace(0, 1, 11)
    error = np.array([5, -4, 3, -2, 1, 0.5, 0.2, 0.1, 0, 0, 0])
    assert loop.settling_time(t, error, 0.6) == pytest.approx(0.5)
    assert loop.settling_time(t, -error, 0.6) == pytest.approx(0.5)
    assert loop.settling_time(t, error, 10) == 0.0
    with pytest.raises(ArithmeticError):
        loop.settling_time(t, np.ones(11), 0.5)


# BAD INPUT
def test_missing_parameter_raises():
    values = dict(n=32, kvp=150e6, kvi=300e6, ip=320e-6, ii=60e-6, r=10e3, c2=1.45e-12,
                  c_int=20e-12, f_ref=150e6)
    loop.LoopParameters.from_dict(values)
    del values["c_int"]
    with pytest.raises(KeyError):
        loop.LoopParameters.from_dict(values)


def test_unknown_parameter_raises():
    values = dict(n=32, kvp=150e6, kvi=300e6, ip=320e-6, ii=60e-6, r=10e3, c2=1.45e-12,
                  c_int=20e-12, f_ref=150e6, kv=1.0)
    with pytest.raises(KeyError):
        loop.LoopParameters.from_dict(values)


@pytest.mark.parametrize("change, error", [
    (dict(n="32"), TypeError),
    (dict(r=None), TypeError),
    (dict(ip=float("nan")), ValueError),
    (dict(kvp=-150e6), ValueError),
    (dict(n=31.5), ValueError),
    (dict(f_ref=0.0), ValueError),
    (dict(kvi=300e6, ii=60e-6, c_int=0.0), ValueError),
    (dict(delay="yes"), TypeError),
])
def test_garbled_parameter_raises(change, error):
    with pytest.raises(error):
        type1(**change)


# COMMAND LINE
def test_command_line_prints_every_figure():
    result = subprocess.run([sys.executable, str(ROOT / "model" / "loop.py")],
                            capture_output=True, text=True, check=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    for mode in ("high", "low"):
        for name in ("fc_mhz", "bw_mhz", "pm_deg"):
            assert math.isfinite(float(figures[f"{mode}_{name}"]))
    assert float(figures["high_bw_mhz"]) == pytest.approx(
        loop.bandwidth(loop.MODES["high"]) / 1e6, rel=1e-3)


# LOCK RUN CASES
def test_window_peak_takes_the_largest_either_way():
    t = np.linspace(0, 1e-6, 1001)
    error = np.zeros_like(t)
    error[-30] = 40e-12
    error[-20] = -60e-12
    assert loop.window_peak(t, error, 1e-6, 150e6) == pytest.approx(60e-12)
    assert loop.window_peak(t, -error, 1e-6, 150e6) == pytest.approx(60e-12)
    error[-500] = 1e-9
    assert loop.window_peak(t, error, 1e-6, 150e6) == pytest.approx(60e-12)
    with pytest.raises(ArithmeticError):
        loop.window_peak(t, error, 2e-6, 150e6)


def test_dead_integral_pump_leaves_type1_error():
    p = loop.MODES["high"]
    cases = loop.lock_run_cases(p)
    k = p.kvp * p.ip * p.r / p.n
    expected = p.kvi * 0.06 / (p.n * p.f_ref * k)
    assert cases["dead_plus"][1.0e-6] == pytest.approx(expected, rel=0.01)
    assert cases["dead_minus"][1.0e-6] == pytest.approx(expected, rel=0.01)
    assert cases["step"][1.0e-6] < cases["step"][0.5e-6] < 30e-12


# FITTED VALUES
def planned_values(slope=300e6, ip=320e-6, kvp=150e6):
    """The planned loop as a parameter set: DC tables at trims 1 and 2, and slopes equal to
    the planned currents at both trims, so either trim gives the planned loop."""
    tune = {(mode, code): [(vi, scale * (4.80e9 + (3 - code) * 100e6 + slope * (vi - 0.9)))
                           for vi in (0.5, 0.7, 0.9, 1.1, 1.3)]
            for mode, scale in (("high", 1.0), ("low", 0.5)) for code in range(8)}
    return dict(fref_hz=150e6, vcm_v=0.9, r_ohm=10e3, c2_f=1.45e-12, cint_f=20e-12,
                kvp_hz_per_v={"high": kvp, "low": kvp / 2}, tune=tune,
                ip={1: [(0.5, 200e-6, 200e-6), (1.3, 200e-6, 200e-6)], 2: [(0.5, ip, ip), (1.3, ip, ip)]},
                ii=[(0.5, 60e-6, 60e-6), (1.3, 60e-6, 60e-6)],
                slope_p={1: ip, 2: ip}, slope_i=60e-6, static_error_s=None)


def test_lock_point_reproduces_the_planned_loop():
    vi, p = loop.lock_point(planned_values(), "high", 32, 3)
    assert vi == pytest.approx(0.9)
    assert p.kvi == pytest.approx(300e6)
    assert p.ip == pytest.approx(320e-6)
    assert loop.bandwidth(p) == pytest.approx(loop.bandwidth(loop.MODES["high"]), rel=1e-6)
    assert loop.phase_margin(p) == pytest.approx(loop.phase_margin(loop.MODES["high"]), abs=1e-6)


def test_lock_point_uses_the_local_slope_and_the_lock_vi():
    values = planned_values()
    values["tune"][("high", 2)] = [(0.5, 4.70e9), (0.7, 4.74e9), (0.9, 4.78e9), (1.1, 4.86e9), (1.3, 4.90e9)]
    vi, p = loop.lock_point(values, "high", 32, 2)
    assert vi == pytest.approx(0.95)
    assert p.kvi == pytest.approx(400e6)


def test_lock_point_takes_the_charge_slopes_not_the_currents():
    values = planned_values()
    values["slope_p"] = {1: 700e-6, 2: 1100e-6}
    values["slope_i"] = 210e-6
    for trim, slope in ((1, 700e-6), (2, 1100e-6)):
        _, p = loop.lock_point(values, "high", 32, 3, trim=trim)
        assert p.ip == pytest.approx(slope)
        assert p.ii == pytest.approx(210e-6)
    # the controller's trims by default: 2'b01 in the high mode, 2'b10 in the low mode
    assert loop.lock_point(values, "high", 32, 3)[1].ip == pytest.approx(700e-6)
    assert loop.lock_point(values, "low", 16, 3)[1].ip == pytest.approx(1100e-6)
    assert loop.dc_currents(values, 1, 0.9) == (pytest.approx(200e-6), pytest.approx(60e-6))


def test_a_trim_or_slope_missing_from_the_file_fails():
    values = planned_values()
    with pytest.raises(ValueError, match="slope_p at trim 3"):
        loop.lock_point(values, "high", 32, 3, trim=3)
    with pytest.raises(ValueError, match="ip lines at trim 0"):
        loop.dc_currents(values, 0, 0.9)
    values["slope_i"] = None
    with pytest.raises(ValueError, match="slope_i"):
        loop.lock_point(values, "high", 32, 3)


def test_kvp_override_and_bad_trim():
    _, p = loop.lock_point(planned_values(), "high", 32, 3, kvp=210e6)
    assert p.kvp == pytest.approx(210e6)
    with pytest.raises(ValueError):
        loop.lock_point(planned_values(), "high", 32, 3, trim=4)


def test_serving_points_lists_every_code_that_reaches_the_channel():
    codes = [code for code, _, _ in loop.serving_points(planned_values(), "high", 32)]
    assert codes == [2, 3, 4]
    values = planned_values()
    values["tune"] = {key: [(vi, f + 2e9) for vi, f in points] for key, points in values["tune"].items()}
    with pytest.raises(ValueError):
        loop.serving_points(values, "high", 32)


def test_command_line_reads_a_parameter_file(tmp_path):
    from model import params
    values = planned_values()
    scalars = {name: values.get(name, 1e-10) for name in params.SCALARS}
    path = tmp_path / "model_params.txt"
    params.write_params(path, dict(scalars, kvp_hz_per_v=values["kvp_hz_per_v"],
                                   startup_s={"high": 2e-8, "low": 2e-8}),
                        values["tune"], values["ip"], values["ii"], "test",
                        slopes=dict(slope_p=values["slope_p"], slope_i=values["slope_i"]))
    result = subprocess.run([sys.executable, str(ROOT / "model" / "loop.py"), "--params", str(path)],
                            capture_output=True, text=True, check=True)
    lines = result.stdout.splitlines()
    for mode, count in (("high", 3 + 2), ("low", 3)):
        bandwidths = [float(line.split(" = ")[1]) for line in lines if line.startswith(f"{mode}_bw_mhz")]
        assert len(bandwidths) == count
        assert bandwidths[0] == pytest.approx(loop.bandwidth(loop.MODES[mode]) / 1e6, rel=1e-3)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(path.read_text().replace("r_ohm", "r_kohm"))
    assert subprocess.run([sys.executable, str(ROOT / "model" / "loop.py"), "--params", str(garbled)],
                          capture_output=True).returncode != 0


# CONTROLLER TRIMS
def test_controller_trims_read_both_modes_and_refuse_a_missing_one(tmp_path):
    rtl = tmp_path / "ctrl.sv"
    rtl.write_text("parameter logic [1:0] TRIM_HIGH = 2'b01,\n  parameter logic [1:0] TRIM_LOW  = 2'b10\n")
    assert loop.controller_trims(rtl) == {"high": 1, "low": 2}
    rtl.write_text("parameter logic [1:0] TRIM_HIGH = 2'b11,\n  parameter logic [1:0] TRIM_LOW  = 2'b00\n")
    assert loop.controller_trims(rtl) == {"high": 3, "low": 0}
    rtl.write_text("parameter logic [1:0] TRIM_HIGH = 2'b01\n")
    with pytest.raises(ValueError):
        loop.controller_trims(rtl)
