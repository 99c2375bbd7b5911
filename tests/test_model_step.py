import importlib.util
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from model import fit, params

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = ROOT / "tests" / "cases" / "model_params_nominal.txt"
STEP_S = 20e-12
TSTOP_NS = 1500
WHOLE_LIMIT_PCT = 12.0          # nominal reads 11.5%
TAIL_LIMIT_PCT = 10.0           # nominal reads 2.6%
TAIL_FROM_S = 150e-9

spec = importlib.util.spec_from_file_location("loop", ROOT / "model" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)

CHANNELS = {"high": (32, 3), "low": (16, 3)}


@pytest.fixture(scope="module")
def step_tb(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    folder = tmp_path_factory.mktemp("step_tb")
    sources = [*sorted(str(p) for p in (ROOT / "rtl").glob("*.sv")),
               *sorted(str(p) for p in (ROOT / "model").glob("*.sv")), str(ROOT / "benches" / "step_tb.sv")]
    binary = folder / "step_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "step_tb", *sources],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return binary


def run_step(binary, params_path, mode, step_s=STEP_S, tstop_ns=TSTOP_NS, extra=(), channel=None):
    n, code = channel or CHANNELS[mode]
    out = Path(binary).parent / f"step_{mode}_{abs(hash((str(params_path), step_s)))}.txt"
    command = ["vvp", "-n", str(binary), f"+params={params_path}", f"+mode={mode}", f"+n={n}", f"+code={code}",
               f"+step_ps={step_s * 1e12:g}", f"+tstop_ns={tstop_ns}", f"+out={out}", *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    return result, out


def read_errors(path):
    lines = Path(path).read_text().splitlines()
    assert lines[0].split() == ["ref_edge_s", "div_minus_ref_s"]
    data = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    return data[:, 0] - data[0, 0], data[:, 1]


def loop_parameters(mode):
    """loop.py's parameters at the lock point of the nominal file, Kvi as the local slope there."""
    values = params.read_params(NOMINAL)
    n, code = CHANNELS[mode]
    points = values["tune"][(mode, code)]
    target = n * values["fref_hz"]
    for (v0, f0), (v1, f1) in zip(points, points[1:]):
        if f0 <= target <= f1:
            kvi = (f1 - f0) / (v1 - v0)
            vi = v0 + (target - f0) / kvi
            break
    else:
        raise AssertionError("the nominal curve does not reach the channel")

    # step_tb runs cp_prop at trim 2'b10, and the loop runs on the charge slopes
    return loop.LoopParameters(n=n, kvp=values["kvp_hz_per_v"][mode], kvi=kvi,
                               ip=params.prop_slope(values, 2), ii=params.int_slope(values),
                               r=values["r_ohm"], c2=values["c2_f"], c_int=values["cint_f"], f_ref=values["fref_hz"])


def error_pct(model, reference, mask=None):
    mask = np.ones(len(reference), bool) if mask is None else mask
    return 100 * np.sqrt(np.sum((model[mask] - reference[mask]) ** 2)) / np.sqrt(np.sum(reference[mask] ** 2))


def agreement(binary, params_path, mode, step_s=STEP_S):
    result, out = run_step(binary, params_path, mode, step_s)
    assert result.returncode == 0, result.stdout + result.stderr
    t, model = read_errors(out)
    reference = loop.phase_step_error(loop_parameters(mode), STEP_S, t)
    return t, model, reference


# AGREEMENT WITH LOOP.PY
@pytest.mark.parametrize("mode", ["high", "low"])
def test_step_agrees_with_loop_model(step_tb, mode):
    t, model, reference = agreement(step_tb, NOMINAL, mode)
    assert t[-1] > 1.4e-6
    assert model[0] == pytest.approx(STEP_S, abs=0.05e-12)
    assert error_pct(model, reference) < WHOLE_LIMIT_PCT
    assert error_pct(model, reference, t > TAIL_FROM_S) < TAIL_LIMIT_PCT

    # the proportional path's first corrections, the undershoot of the integral path, and its decay
    at = {round(time * 1e9): k for k, time in enumerate(t)}
    assert model[at[7]] == pytest.approx(18.70e-12, abs=0.1e-12)
    assert model[at[67]] == pytest.approx(reference[at[67]], abs=0.8e-12)
    for ns in (133, 267, 533, 1000):
        assert model[at[ns]] < 0
        assert model[at[ns]] == pytest.approx(reference[at[ns]], rel=0.25)


@pytest.mark.parametrize("mode", ["high", "low"])
def test_first_correction_known_answer(step_tb, mode):
    # One UP pulse of net width e0 gives vp a step of Ip e0 / C2 that decays with R C2, and vi a
    # step of Ii e0 / C_I. Both act from the charge's centre to the oscillator edge that makes
    # the next DIV edge, one period less the divider delay later.
    values = params.read_params(NOMINAL)
    p = loop_parameters(mode)
    tau = p.r * p.c2
    t1 = 1 / p.f_ref - values["div_delay_s"] - STEP_S / 2
    cycles = (p.kvp * p.ip * STEP_S / p.c2 * tau * (1 - np.exp(-t1 / tau)) + p.kvi * p.ii * STEP_S / p.c_int * t1)
    expected = STEP_S - cycles / (p.n * p.f_ref)
    t, model, reference = agreement(step_tb, NOMINAL, mode)
    assert STEP_S - expected == pytest.approx(1.296e-12, abs=0.01e-12)
    assert model[1] == pytest.approx(expected, abs=10e-15)


def scaled_file(tmp_path, name, edit):
    text = NOMINAL.read_text()
    path = tmp_path / f"{name}.txt"
    path.write_text("\n".join(edit(line) for line in text.splitlines()) + "\n")
    return path


def scale_words(line, key, factor, columns):
    words = line.split()
    if words and words[0] == key:
        for column in columns:
            words[column] = f"{float(words[column]) * factor:.9g}"
        return " ".join(words)
    return line


# A FACTOR OF 2 OR A SIGN IS CAUGHT
@pytest.mark.parametrize("name, edit", [
    ("kvp_double", lambda line: scale_words(line, "kvp_hz_per_v", 2, [2])),
    ("kvp_half", lambda line: scale_words(line, "kvp_hz_per_v", 0.5, [2])),
    ("slope_i_double", lambda line: scale_words(line, "slope_i", 2, [1])),
    ("slope_i_half", lambda line: scale_words(line, "slope_i", 0.5, [1])),
    ("slope_p_double", lambda line: scale_words(line, "slope_p", 2, [2])),
    ("r_double", lambda line: scale_words(line, "r_ohm", 2, [1])),
    ("cint_double", lambda line: scale_words(line, "cint_f", 2, [1])),
])
def test_factor_two_fails_the_tolerance(step_tb, tmp_path, name, edit):
    t, model, reference = agreement(step_tb, scaled_file(tmp_path, name, edit), "high")
    assert (error_pct(model, reference) > WHOLE_LIMIT_PCT
            or error_pct(model, reference, t > TAIL_FROM_S) > TAIL_LIMIT_PCT)


def test_swapped_step_sign_fails(step_tb):
    t, model, reference = agreement(step_tb, NOMINAL, "high", step_s=-STEP_S)
    assert model[0] == pytest.approx(-STEP_S, abs=0.05e-12)
    assert error_pct(model, reference) > 150


# BAD INPUT
def test_missing_params_fails(step_tb, tmp_path):
    result, out = run_step(step_tb, tmp_path / "absent.txt", "high")
    assert result.returncode != 0
    assert "cannot open" in result.stdout + result.stderr


def test_garbled_params_fails(step_tb, tmp_path):
    path = scaled_file(tmp_path, "garbled", lambda line: "r_ohm ten" if line.startswith("r_ohm") else line)
    result, out = run_step(step_tb, path, "high")
    assert result.returncode != 0
    assert "unknown line" in result.stdout + result.stderr


@pytest.mark.parametrize("key", ["window_late_s", "window_early_s"])
def test_missing_key_fails(step_tb, tmp_path, key):
    path = scaled_file(tmp_path, f"no_{key}", lambda line: "" if line.startswith(key) else line)
    result, out = run_step(step_tb, path, "high")
    assert result.returncode != 0
    assert "missing" in result.stdout + result.stderr


# CHARGE TABLES
def with_tables(tmp_path, name, qp=(), qi=(), edit=lambda line: line):
    path = scaled_file(tmp_path, name, edit)
    rows = [f"qp 2 {error:g} {charge:g}" for error, charge in qp] + [f"qi {error:g} {charge:g}" for error, charge in qi]
    path.write_text(path.read_text() + "\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("charge, expected_ps", [(0.6e-15, -10.0), (1.2e-15, -20.0), (-0.6e-15, 10.0)])
def test_integral_excess_sets_the_static_error(step_tb, tmp_path, charge, expected_ps):
    # cp_int nets Ii e plus the constant excess, so lock sits at e = -charge / Ii (60 uA).
    # vp relaxes toward vcm before the first comparison, which moves the first edge by 0.4 ps at 10 ps.
    # cp_prop's slope of 1.25 times its current slows the integral tail, so the run is 6 us long.
    path = with_tables(tmp_path, f"qi_{charge:g}", qi=[(-1e-9, charge), (1e-9, charge)])
    result, out = run_step(step_tb, path, "high", step_s=300e-12, tstop_ns=6000)
    assert result.returncode == 0, result.stdout + result.stderr
    t, model = read_errors(out)
    assert model[0] == pytest.approx(300e-12 + expected_ps * 1e-12, abs=1e-12)
    assert model[-1] == pytest.approx(expected_ps * 1e-12, abs=0.5e-12)


def test_proportional_excess_acts_as_pump_gain(step_tb, tmp_path):
    # An excess of half of Ip times the error behaves as an Ip 1.5 times larger. The qp
    # table replaces the slope, and in the larger file the slope equals the current.
    gain = with_tables(tmp_path, "qp_gain", qp=[(-1e-9, -160e-6 * 1e-9), (1e-9, 160e-6 * 1e-9)])

    def larger_pump(line):
        line = scale_words(line, "ip", 1.5, [3, 4])
        return "slope_p 2 480e-6" if line.startswith("slope_p 2") else line

    larger = scaled_file(tmp_path, "ip_larger", larger_pump)
    runs = {}
    for name, path in (("gain", gain), ("larger", larger), ("nominal", NOMINAL)):
        result, out = run_step(step_tb, path, "high", step_s=300e-12, tstop_ns=600)
        assert result.returncode == 0, result.stdout + result.stderr
        runs[name] = read_errors(out)[1]
    count = min(len(run) for run in runs.values())
    assert error_pct(runs["gain"][:count], runs["larger"][:count]) < 3.0
    assert error_pct(runs["nominal"][:count], runs["larger"][:count]) > 10.0


def test_garbled_charge_table_fails(step_tb, tmp_path):
    path = with_tables(tmp_path, "qi_garbled", qi=[(-1e-9, 0)])
    path.write_text(path.read_text() + "qi 1e-9\n")
    result, out = run_step(step_tb, path, "high")
    assert result.returncode != 0
    assert "unknown line" in result.stdout + result.stderr


# LOCK AT THE TRANSISTORS' STATIC ERROR
# The model bench writes qp and qi from its transfer runs. The model must then lock where
# cp_int's measured charge crosses zero, within 0.5 ps of the file's static_error_s.
LOCK_TOLERANCE_S = 0.5e-12

model_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(model_spec)
model_spec.loader.exec_module(model_bench)


def settled_error(binary, path, mode="high", channel=None, trim=None):
    extra = [f"+trim={trim}"] if trim is not None else []
    result, out = run_step(binary, path, mode, step_s=300e-12, tstop_ns=6000, extra=extra, channel=channel)
    assert f"code {(channel or CHANNELS[mode])[1]}," in result.stdout
    assert result.returncode == 0, result.stdout + result.stderr
    t, model = read_errors(out)
    assert t[-1] > 5.9e-6
    # settled: the last 40 comparisons agree within 0.1 ps
    assert np.ptp(model[-40:]) < 0.1e-12
    return float(np.mean(model[-40:]))


@pytest.mark.parametrize("static_s", [12e-12, -8e-12])
def test_model_locks_at_the_static_error_of_its_charge_tables(step_tb, tmp_path, static_s):
    values = params.read_params(NOMINAL)
    pumps = dict(ip=values["ip"], ii=values["ii"])
    levels = np.arange(-30, 51, 5) * 1e-12
    table = [(e, -2e-15 + 1.3 * 320e-6 * (e - static_s), 1.3 * 60e-6 * (e - static_s)) for e in levels]
    transfer = {trim: dict(table=table) for trim in (1, 2)}
    tables = model_bench.charge_tables(pumps, transfer, values["pfd_reset_s"], values["vcm_v"])
    rows = [f"qp {trim} {error:g} {charge:g}" for trim, rows in tables["qp"].items() for error, charge in rows]
    rows += [f"qi {error:g} {charge:g}" for error, charge in tables["qi"]]
    rows.append(f"static_error_s {static_s:g}")
    text = "\n".join(line for line in NOMINAL.read_text().splitlines() if not line.startswith("static_error_s"))
    path = tmp_path / f"tables_{static_s:g}.txt"
    path.write_text(text + "\n" + "\n".join(rows) + "\n")

    error = settled_error(step_tb, path)
    assert error == pytest.approx(params.read_params(path)["static_error_s"], abs=LOCK_TOLERANCE_S)
    # without the tables the same pumps lock near zero
    assert abs(settled_error(step_tb, NOMINAL)) < 1e-12


@pytest.mark.parametrize("name", ["params_tt.txt", "params_ss.txt"])
def test_fitted_model_locks_at_its_static_error(step_tb, name):
    path = ROOT / "model" / name
    values = params.read_params(path)
    assert values["charge"]["qi"] and all(values["charge"]["qp"].get(trim) for trim in values["slope_p"])
    # the high channel at the code whose lock vi lies nearest vcm, at the controller's trim
    target = 32 * values["fref_hz"]
    codes = fit.serving_codes(values["tune"], "high", target)
    code = min(codes, key=lambda code: abs(fit.lock_vi(values["tune"][("high", code)], target) - values["vcm_v"]))
    trim = loop.controller_trims()["high"]
    error = settled_error(step_tb, path, channel=(32, code), trim=trim)
    assert error == pytest.approx(values["static_error_s"], abs=LOCK_TOLERANCE_S)


# TRIM IN USE
def test_trim_one_corrects_less_than_trim_two(step_tb):
    # the nominal file's trim-1 table and slope are 0.64 of trim 2's, so only the vp part of the first correction shrinks
    corrections = {}
    for trim in (1, 2):
        result, out = run_step(step_tb, NOMINAL, "high", extra=(f"+trim={trim}",))
        assert result.returncode == 0, result.stdout + result.stderr
        assert f"trim {trim}" in result.stdout
        corrections[trim] = STEP_S - read_errors(out)[1][1]
    assert 0 < corrections[1] < corrections[2]


def test_trim_reads_its_own_table(step_tb, tmp_path):
    # a file whose trim-1 lines copy trim 2's gives the trim-2 response at trim 1
    lines = NOMINAL.read_text().splitlines()
    copied = [line for line in lines if not line.startswith(("ip 1 ", "slope_p 1 "))]
    copied += [line.replace("ip 2 ", "ip 1 ", 1) for line in lines if line.startswith("ip 2 ")]
    copied += [line.replace("slope_p 2 ", "slope_p 1 ", 1) for line in lines if line.startswith("slope_p 2 ")]
    path = tmp_path / "trim_copy.txt"
    path.write_text("\n".join(copied) + "\n")
    result, out = run_step(step_tb, path, "high", extra=("+trim=1",))
    assert result.returncode == 0, result.stdout + result.stderr
    nominal_result, nominal_out = run_step(step_tb, NOMINAL, "high", extra=("+trim=2",))
    assert nominal_result.returncode == 0
    trimmed, nominal = read_errors(out)[1], read_errors(nominal_out)[1]
    assert np.max(np.abs(trimmed - nominal)) < 0.02e-12


def test_trim_outside_its_range_fails(step_tb):
    result, out = run_step(step_tb, NOMINAL, "high", extra=("+trim=4",))
    assert result.returncode != 0
    assert "trim" in result.stdout + result.stderr
