#!/usr/bin/env python3
import importlib.util
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

# This file is benches/model.py, so it would shadow the model package: import the
# model's modules from their own folder instead.
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import loop  # noqa: E402
import params  # noqa: E402

_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

FREF = 150e6
VI_POINTS = (0.5, 0.7, 0.9, 1.1, 1.3)
VI_LOCAL = 0.05                 # half span of the local Kvi reading
VP_SHIFT = 0.1                  # half span of the Kvp reading
CHANNELS = {"high": ((32, 4.80e9), (31, 4.65e9)), "low": ((16, 2.40e9),)}
TRIM = {"high": 0, "low": 0}    # the controller's TRIM_HIGH and TRIM_LOW
START_CODE = 4                  # the controller's code in START

# Time steps keep 50 a cycle up to 5.33 and 2.67 GHz. The frequency is read in two
# windows after the kick at 1 ns, and the later one is kept. The low mode's swing
# settles more slowly, so its windows sit later.
STEP = {"high": 3.75e-12, "low": 7.5e-12}
WINDOWS = {"high": ((12e-9, 20e-9), (20e-9, 28e-9)), "low": ((20e-9, 30e-9), (30e-9, 40e-9))}

# At ff_m40c_1v89 the swing and vcm settle with a time constant near 15 ns, so a run whose
# windows still differ is repeated once with later windows.
LONG_WINDOWS = {"high": ((30e-9, 40e-9), (40e-9, 50e-9)), "low": ((40e-9, 50e-9), (50e-9, 60e-9))}
SETTLE_TOLERANCE = 5e-4
STARTUP_STOP = 80e-9
PFD_STOP = 24.5e-9
PFD_SPREAD = 15e-12
PFD_READ = 16e-9                # after clk_ctl has cleared the window latch once

REDUCED_DIVIDER = """\
* div_buffer with its own next stage, the CML cell, and that cell's load: the
* first TSPC cell's clock gates (12 um at L = 0.15) and wires. The TSPC chain
* sits behind the CMOS converter and does not load the tank.
xbuf a_p a_n ck_p ck_n ib_divbuf vdd 0 div_buffer
xcell0 ck_p ck_n 0 mod_out prog clk1 ib_cmldiv vdd 0 cml_div23
cwck_p ck_p 0 5f
cwck_n ck_n 0 5f
cwclk1 clk1 0 4f
ctspc_clk clk1 0 20f
cwmod mod_out 0 4f
.save v(a_p) v(a_n) v(vcm)"""

FULL_DIVIDER = """\
* whole divider, with the PFD input and the counter's divide-by-2 on fb
xdiv a_p a_n fb prog prog prog prog prog ext ib_divbuf ib_cmldiv vdd 0 divider
cpfd fb 0 5f
cwire_fb fb 0 10f
xcnt fb cnt en vdd 0 tspc_div2
.save v(a_p) v(a_n) v(vcm) v(fb) v(xdiv.xcore.ck_p) v(xdiv.xcore.ck_n)
+ v(xdiv.xcore.xcell0.tp) v(xdiv.xcore.xcell0.tn) v(xdiv.xcore.clk1)"""

FULL_COLUMNS = ("v(a_p)-v(a_n) v(vcm) v(fb) v(xdiv.xcore.ck_p)-v(xdiv.xcore.ck_n) "
                "v(xdiv.xcore.xcell0.tp)-v(xdiv.xcore.xcell0.tn) v(xdiv.xcore.clk1)")


FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.M)


class BenchError(Exception):
    pass


class StillMoving(BenchError):
    pass


# RUNNING NGSPICE
class Runner:
    def __init__(self, directory, header, netlist):
        self.directory = Path(directory)
        self.fill = {"header": header, "netlist": netlist, "root": str(ROOT)}
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        self.cpu = {}

    def deck(self, template, name, **fill):
        text = (ROOT / "benches" / template).read_text()
        for key, value in dict(self.fill, **fill).items():
            text = text.replace(f"@{key}@", value)
        leftover = re.findall(r"@\w+@", text)
        if leftover:
            raise BenchError(f"{template}: unfilled {leftover}")
        path = self.directory / f"{name}.sp"
        path.write_text(text)
        return path

    def run(self, deck, outputs):
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        self._run(deck, outputs)
        self.cpu[deck.stem] = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    def _run(self, deck, outputs):
        for output in outputs:
            (self.directory / output).unlink(missing_ok=True)
        log = deck.with_suffix(".log")
        with open(log, "w") as handle:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.directory,
                                    stdout=handle, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        trouble = [line for line in text.splitlines()
                   if re.search(r"\berror\b|timestep too small|singular matrix|aborted", line, re.I)]
        if result.returncode != 0 or trouble:
            raise BenchError(f"{deck.name}: ngspice exit {result.returncode}; "
                             + ("; ".join(trouble[:3]) or "see its log"))
        missing = [output for output in outputs if not (self.directory / output).is_file()]
        if missing:
            raise BenchError(f"{deck.name}: no output {missing[:3]}")

    def table(self, name, stop=None):
        data = np.loadtxt(self.directory / name, skiprows=1, ndmin=2)
        if len(data) < 2:
            raise BenchError(f"{name}: no data")
        if stop is not None and data[-1, 0] < stop * (1 - 1e-6):
            raise BenchError(f"{name}: ends at {data[-1, 0]:.4g} s, before {stop:.4g} s")
        return data


def settings_for(mode, code, vi, vp_shift=0.0, rest=0, kick=1.0):
    return dict(high=1 if mode == "high" else 0, b0=code & 1, b1=(code >> 1) & 1, b2=(code >> 2) & 1,
                vi_set=f"{vi:.6g}", vp_shift=f"{vp_shift:.6g}", rest=rest, kick=f"{kick:g}",
                kick_at="3n" if rest else "1n")


def run_block(name, settings, step, stop, columns):
    lines = [f"alterparam {key} = {value}" for key, value in settings.items()]
    lines += ["reset", f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              f"wrdata {name} {columns}", "destroy all"]
    return "\n".join(lines)


def oscillator_runs(runner, label, runs, divider=REDUCED_DIVIDER, columns="v(a_p)-v(a_n) v(vcm)"):
    """runs: {name: (mode, settings, stop)}; returns {name: data}."""
    blocks = [run_block(f"{name}.txt", settings, STEP[mode], stop, columns)
              for name, (mode, settings, stop) in runs.items()]
    deck = runner.deck("model_osc.sp", label, divider=divider, runs="\n\n".join(blocks))
    runner.run(deck, [f"{name}.txt" for name in runs])
    return {name: runner.table(f"{name}.txt", stop) for name, (_, _, stop) in runs.items()}


def settled(data, name, mode, windows=None):
    try:
        frequency, step = fit.settled_frequency(data[:, 0], data[:, 1], windows or WINDOWS[mode], SETTLE_TOLERANCE)
    except ValueError as error:
        kind = StillMoving if "still moving" in str(error) else BenchError
        raise kind(f"{name}: {error}") from None
    if (mode == "high") != (frequency > 3.5e9):
        raise BenchError(f"{name}: {frequency / 1e9:.4f} GHz is the wrong mode")
    return frequency, step


def read_frequencies(runner, label, runs):
    """Settled frequency and window step of every run, the data of the first pass, and how many
    runs were repeated with LONG_WINDOWS."""
    data = oscillator_runs(runner, label, runs)
    readings, moving = {}, {}
    for name, (mode, settings, _) in runs.items():
        try:
            readings[name] = settled(data[name], name, mode)
        except StillMoving:
            moving[name] = (mode, settings, LONG_WINDOWS[mode][-1][1])
    if moving:
        longer = oscillator_runs(runner, f"{label}_long", moving)
        for name, (mode, _, _) in moving.items():
            readings[name] = settled(longer[name], name, mode, LONG_WINDOWS[mode])
    return readings, data, len(moving)


# MEASUREMENTS
def measure_tuning(runner):
    runs = {f"tune_{mode}_{code}_{index}": (mode, settings_for(mode, code, vi), WINDOWS[mode][-1][1])
            for mode in ("high", "low") for code in range(8) for index, vi in enumerate(VI_POINTS)}
    readings, data, repeated = read_frequencies(runner, "model_tune", runs)
    tune = {}
    for name, (mode, settings, _) in runs.items():
        code = settings["b0"] + 2 * settings["b1"] + 4 * settings["b2"]
        tune.setdefault((mode, code), []).append((float(settings["vi_set"]), readings[name][0]))
    worst = max(step for _, step in readings.values())
    vcm = float(np.mean([np.mean(data[name][:, 2]) for name in runs]))
    return tune, worst, vcm, repeated


def nearest_point(tune, mode, target):
    """(code, vi) of the measured point nearest target, for a channel that no code reaches."""
    candidates = [(abs(f - target), code, vi) for (m, code), points in tune.items() if m == mode
                  for vi, f in points]
    _, code, vi = min(candidates)
    return code, vi


def lock_runs(tune, vcm):
    """Runs at vi_lock +- VI_LOCAL for every code that serves a channel, and at vp = vcm +- VP_SHIFT
    on the serving code whose lock vi lies nearest vcm, which the band search picks.

    Every serving code of a channel locks at the same frequency with the same vp varactor bias,
    so Kvp is read once a channel and shared by its codes. A channel that no code reaches gets
    its Kvp at the nearest measured point, so that the parameter file can still be written,
    and is reported as a failure.
    """
    runs, points, anchors, failures = {}, {}, {}, []
    for mode, channels in CHANNELS.items():
        stop = WINDOWS[mode][-1][1]
        for n, target in channels:
            codes = fit.serving_codes(tune, mode, target)
            for code in codes:
                vi = fit.lock_vi(tune[(mode, code)], target)
                low, high = max(vi - VI_LOCAL, VI_POINTS[0]), min(vi + VI_LOCAL, VI_POINTS[-1])
                key = f"{mode}_n{n}_c{code}"
                points[key] = (mode, n, code, vi, low, high)
                runs[f"lock_{key}_vilow"] = (mode, settings_for(mode, code, low), stop)
                runs[f"lock_{key}_vihigh"] = (mode, settings_for(mode, code, high), stop)
            if codes:
                anchor = min(((code, points[f"{mode}_n{n}_c{code}"][3]) for code in codes),
                             key=lambda pair: abs(pair[1] - vcm))
            else:
                failures.append(f"no {mode} code reaches {target / 1e9:.3f} GHz (N = {n})")
                anchor = nearest_point(tune, mode, target)
            anchors[(mode, n)] = anchor
            runs[f"kvp_{mode}_n{n}_low"] = (mode, settings_for(mode, anchor[0], anchor[1], -VP_SHIFT), stop)
            runs[f"kvp_{mode}_n{n}_high"] = (mode, settings_for(mode, anchor[0], anchor[1], VP_SHIFT), stop)
    return runs, points, anchors, failures


def measure_lock_points(runner, tune, vcm):
    """Lock points of the serving codes, Kvp and its point for every channel, the tuning table
    with the local points added, and the channels that no code reaches."""
    runs, points, anchors, failures = lock_runs(tune, vcm)
    readings, _, _ = read_frequencies(runner, "model_lock", runs)
    reading = {name: frequency for name, (frequency, _) in readings.items()}
    kvp = {(mode, n): dict(code=code, vi=vi, kvp=fit.gain(reading[f"kvp_{mode}_n{n}_low"],
                                                         reading[f"kvp_{mode}_n{n}_high"], 2 * VP_SHIFT))
           for (mode, n), (code, vi) in anchors.items()}
    merged = {key: list(value) for key, value in tune.items()}
    results = {}
    for key, (mode, n, code, vi, low, high) in points.items():
        kvi = fit.gain(reading[f"lock_{key}_vilow"], reading[f"lock_{key}_vihigh"], high - low)
        results[key] = dict(mode=mode, n=n, code=code, vi=vi, kvi=kvi, kvp=kvp[(mode, n)]["kvp"])
        for volts, name in ((low, "vilow"), (high, "vihigh")):
            known = [v for v, _ in merged[(mode, code)]]
            if min(abs(volts - v) for v in known) > 5e-3:
                merged[(mode, code)].append((volts, reading[f"lock_{key}_{name}"]))
    return results, kvp, merged, failures


def measure_startup(runner, vcm):
    """Start-up from rest at the START code with vi at its preset, both modes."""
    startup = {f"start_{mode}": (mode, settings_for(mode, START_CODE, vcm, rest=1, kick=1e-3), STARTUP_STOP)
               for mode in ("high", "low")}
    data = oscillator_runs(runner, "model_start", startup)
    figures = {}
    for name, (mode, _, _) in startup.items():
        try:
            time, _ = fit.startup_time(data[name][:, 0], data[name][:, 1], 1e-9)
        except ValueError as error:
            raise BenchError(f"{name}: {error}") from None
        figures[f"{mode}_startup_s"] = time
        edges = fit.crossings(data[name][:, 0], data[name][:, 1])
        figures[f"{mode}_startup_end_hz"] = fit.window_frequency(edges, STARTUP_STOP - 9e-9, STARTUP_STOP)
    return figures


def measure_divider(runner, tune, kvp):
    """The whole divider on the tank at the Kvp point of each mode's first channel."""
    divider = {}
    for mode, channels in CHANNELS.items():
        point = kvp[(mode, channels[0][0])]
        divider[f"div_{mode}"] = (mode, settings_for(mode, point["code"], point["vi"]), LONG_WINDOWS[mode][-1][1])
    data = oscillator_runs(runner, "model_divider", divider, FULL_DIVIDER, FULL_COLUMNS)
    figures = {}
    for name, (mode, settings, _) in divider.items():
        t, tank, _, fb, clock, latch, converter = data[name].T
        frequency, _ = settled(data[name], name, mode, LONG_WINDOWS[mode])
        n = CHANNELS[mode][0][0]
        fb_edges = fit.crossings(t, fb, runner.vdd / 2, 1)
        fb_edges = fb_edges[fb_edges > LONG_WINDOWS[mode][0][0]]
        if len(fb_edges) < 2:
            raise BenchError(f"{name}: {len(fb_edges)} fb edges in the settled part")
        cycles = np.diff(fb_edges) * frequency
        if np.max(np.abs(cycles - n)) > 0.05:
            raise BenchError(f"{name}: fb period is {cycles} tank cycles, not {n}")
        chain = [fit.crossings(t, tank, 0.0, 0), fit.crossings(t, clock, 0.0, 0),
                 fit.crossings(t, latch, 0.0, 0), fit.crossings(t, converter, runner.vdd / 2, 1)]
        try:
            delays = [fit.causal_delay(chain, edge) for edge in fb_edges]
        except ValueError as error:
            raise BenchError(f"{name}: {error}") from None
        figures[f"{mode}_div_delay_s"] = float(np.mean(delays))
        code = settings["b0"] + 2 * settings["b1"] + 4 * settings["b2"]
        expected = fit.frequency_at(tune[(mode, code)], float(settings["vi_set"]))
        figures[f"{mode}_divider_load_ppm"] = (frequency - expected) / expected * 1e6
    return figures


def measure_pumps(runner):
    deck = runner.deck("model_pumps.sp", "model_pumps")
    outputs = ["ip_up.txt", "ip_dn.txt", "ii_up.txt", "ii_dn.txt", "z_vp.txt", "z_vi.txt"]
    runner.run(deck, outputs)
    tables = {}
    for label in ("ip", "ii"):
        up = runner.table(f"{label}_up.txt")
        down = runner.table(f"{label}_dn.txt")
        if not np.allclose(up[:, 0], down[:, 0]):
            raise BenchError(f"{label}: up and down sweeps differ in voltage")
        try:
            tables[label] = fit.pump_table(up[:, 0], up[:, 1], down[:, 1], least=5)
        except ValueError as error:
            raise BenchError(f"{label}: {error}") from None

    def impedance(name, frequency):
        data = runner.table(name)
        if not data[0, 0] <= frequency <= data[-1, 0]:
            raise BenchError(f"{name}: {frequency:g} Hz outside the sweep")
        log_f = np.log10(data[:, 0])
        z = np.interp(np.log10(frequency), log_f, data[:, 1]) + 1j * np.interp(np.log10(frequency), log_f, data[:, 2])
        return fit.node_from_impedance(frequency, z)

    # R from the real part at 1 kHz; C2' at 10 MHz, near the ripple pole, where it acts
    r, _ = impedance("z_vp.txt", 1e3)
    _, c2 = impedance("z_vp.txt", 10e6)
    _, c_int = impedance("z_vi.txt", 1e6)
    return tables, dict(r_ohm=r, c2_f=c2, cint_f=c_int)


def measure_pfd(runner):
    """Reset overlap at zero offset, and the offset at which the lock window trips on either side."""
    deck = runner.deck("model_pfd.sp", "model_pfd")
    trials = [f"pfd_{sign}_{trial}.txt" for sign in (1, -1) for trial in range(1, 6)]
    runner.run(deck, ["pfd_zero.txt"] + trials)
    half = runner.vdd / 2

    def read(name):
        t, ref, fb, up, down, window = runner.table(name, PFD_STOP).T
        late = t >= PFD_READ
        ref_edges = fit.crossings(t[late], ref[late], half)
        fb_edges = fit.crossings(t[late], fb[late], half)
        if len(ref_edges) < 1 or len(fb_edges) != len(ref_edges):
            raise BenchError(f"{name}: {len(ref_edges)} REF and {len(fb_edges)} DIV edges")
        return t, up, down, float(np.mean(fb_edges - ref_edges)), bool(np.max(window[late]) > half)

    t, up, down, offset, raised = read("pfd_zero.txt")
    if raised:
        raise BenchError(f"lock window raised at {offset * 1e12:.1f} ps")
    # The overlap still moves by about 5 ps a cycle at ss_125c_1v71, while the pumps behind
    # the PFD settle, so the last three cycles are averaged and their spread is printed.
    widths = fit.pulse_overlap(t, up, down, half)[-3:]
    if len(widths) < 3 or np.ptp(widths) > PFD_SPREAD:
        raise BenchError(f"PFD overlap not steady over the last cycles: {widths}")

    edges = {}
    for sign, side in ((1, "late"), (-1, "early")):
        readings = [read(f"pfd_{sign}_{trial}.txt")[3:] for trial in range(1, 6)]
        inside = [abs(x) for x, flag in readings if not flag] + [abs(offset)]
        outside = [abs(x) for x, flag in readings if flag]
        if not outside:
            raise BenchError(f"lock window never raised with DIV {side}")
        if max(inside) >= min(outside):
            raise BenchError(f"lock window with DIV {side} raised at {min(outside) * 1e12:.1f} ps "
                             f"but not at {max(inside) * 1e12:.1f} ps")
        edges[side] = (max(inside) + min(outside)) / 2
    return float(np.mean(widths)), float(np.ptp(widths)), edges


# FITTED FILE AND LOOP FIGURES
def loop_figures(values, lock):
    """Print bandwidth, margin and crossover at the lock point of every serving code."""
    figures = []
    for key, entry in sorted(lock.items(), key=lambda item: (item[1]["mode"], -item[1]["n"], item[1]["code"])):
        mode, n, code = entry["mode"], entry["n"], entry["code"]
        vi, p = loop.lock_point(values, mode, n, code, kvp=entry["kvp"], trim=TRIM[mode])
        figures.append((f"{mode}_n{n}_code{code}_vi_v", vi))
        figures.append((f"{mode}_n{n}_code{code}_kvp_mhz_per_v", p.kvp / 1e6))
        figures.append((f"{mode}_n{n}_code{code}_kvi_mhz_per_v", p.kvi / 1e6))
        figures.append((f"{mode}_n{n}_code{code}_kvi_over_average",
                        p.kvi / fit.average_slope(values["tune"][(mode, code)])))
        figures.append((f"{mode}_fc_mhz", loop.crossover(p) / 1e6))
        figures.append((f"{mode}_bw_mhz", loop.bandwidth(p) / 1e6))
        figures.append((f"{mode}_pm_deg", loop.phase_margin(p)))
    return figures


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# LOGIC MODEL AND NOISE BUDGET
COLD_STARTS = (("high", "high", 32), ("low", "low", 16), ("high31", "high", 31))
COLD_START_CASE = """\
write NDIV {n}
mark
write CTRL {ctrl}
until lock 1 30
expect lock 1
"""
COLD_START_LINES = ("band", "fail_reason", "state", "assertion_failures")


def cold_start_figures(label, output):
    """Lock time, band and fail reason of one cold start from logic_tb's output."""
    try:
        misses, _ = logic.parse_case_output(output, f"cold start {label}")
    except RuntimeError as error:
        raise BenchError(str(error)) from None
    lines = {name: float(value) for name, value in FIGURE.findall(output)}
    missing = [name for name in COLD_START_LINES if name not in lines]
    if missing:
        raise BenchError(f"cold start {label}: no {', '.join(missing)} line")
    if misses:
        raise BenchError(f"cold start {label}: no lock within 30 us (state {lines['state']:.0f}, "
                         f"fail reason {lines['fail_reason']:.0f})")
    if "lock_us" not in lines:
        raise BenchError(f"cold start {label}: no lock_us line")
    if lines["assertion_failures"] != 0:
        raise BenchError(f"cold start {label}: {lines['assertion_failures']:.0f} assertion failures")
    return [(f"{label}_lock_us", lines["lock_us"]), (f"{label}_lock_band", lines["band"]),
            (f"{label}_lock_fail_reason", lines["fail_reason"])]


def cold_start(directory, params_path):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"cold start: {tool} not found")
    figures = []
    try:
        binary = logic.compile_case_runner(directory)
        for label, mode, n in COLD_STARTS:
            text = COLD_START_CASE.format(n=n, ctrl=3 if mode == "high" else 1)
            ops = logic.parse_case(text, f"cold start {label}")[2]
            output = logic.run_case(binary, params_path, ops, directory, f"cold_start_{label}")
            figures += cold_start_figures(label, output)
    except RuntimeError as error:
        raise BenchError(str(error)) from None
    return figures


def noise_budget(directory, params_path):
    script = ROOT / "model" / "noise_budget.py"
    if not script.is_file():
        raise BenchError("model/noise_budget.py is missing")
    out = Path(directory) / "noise"
    out.mkdir(exist_ok=True)
    result = subprocess.run([sys.executable, str(script), "--params", str(params_path), "--out", str(out)],
                            capture_output=True, text=True, cwd=ROOT)
    (Path(directory) / "noise_budget.log").write_text(result.stdout + result.stderr)
    figures = [(name, float(value)) for name, value in FIGURE.findall(result.stdout)]
    if result.returncode != 0:
        raise BenchError(f"noise budget exit {result.returncode}, see noise_budget.log")
    names = {name for name, _ in figures}
    if not {"high_jitter_ps", "low_jitter_ps"} <= names:
        raise BenchError("noise budget printed no high_jitter_ps or low_jitter_ps")
    return figures


# PARAMETER SOURCES
# The deck in this run's folder behind each key of model_params.txt
PARAMETER_RUNS = {
    "fref_hz": "reference of every deck",
    "vcm_v": "model_tune, mean tank common mode over every code and vi",
    "r_ohm": "model_pumps, real part of the vp node impedance at 1 kHz",
    "c2_f": "model_pumps, vp node capacitance at 10 MHz",
    "cint_f": "model_pumps, vi node capacitance at 1 MHz",
    "pfd_reset_s": "model_pfd, UP and DN overlap at zero offset",
    "div_delay_s": "model_divider, oscillator edge to fb edge in the high mode",
    "window_s": "model_pfd, mean offset at which the window trips on either side",
    "kvp_hz_per_v": "model_lock, vp stepped 0.1 V either way at the lock code",
    "startup_s": "model_start, enable from rest at code 4 to full swing",
    "ip": "model_pumps, cp_prop up and down current against output voltage",
    "ii": "model_pumps, cp_int up and down current against output voltage",
    "tune": "model_tune, settled frequency at every code and vi point, with model_lock's points merged",
}


def run_label():
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    return f"benches/model.py at {corner} (commit {logic.revision()})"


# BENCH
def main():
    directory = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (directory and header and netlist):
        print("model bench: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    runner = Runner(directory, header, netlist)
    failures = []

    # TUNING AND BAND ROWS
    try:
        tune, settle_step, vcm, repeated = measure_tuning(runner)
    except (BenchError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    for mode in ("high", "low"):
        low, high = fit.band_limits(tune, mode)
        emit(f"{mode}_min_ghz", low / 1e9)
        emit(f"{mode}_max_ghz", high / 1e9)
        overlap, pair = fit.smallest_overlap(tune, mode)
        emit(f"{mode}_overlap_mhz", overlap / 1e6)
        emit(f"{mode}_overlap_codes", 10 * pair[0] + pair[1])
    emit("search_max_ghz", max(fit.frequency_at(tune[(mode, 0)], vcm) for mode in ("high", "low")) / 1e9)
    emit("settle_step_ppm", settle_step * 1e6)
    emit("settle_repeated_runs", repeated)
    emit("vcm_v", vcm)

    # OTHER BLOCKS
    try:
        lock, kvp, merged, missing = measure_lock_points(runner, tune, vcm)
        failures += missing
        extra = measure_startup(runner, vcm)
        extra.update(measure_divider(runner, merged, kvp))
        pumps, filter_values = measure_pumps(runner)
        reset_overlap, reset_spread, window_edges = measure_pfd(runner)
    except (BenchError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    # PARAMETER FILE
    values = dict(fref_hz=FREF, vcm_v=vcm, pfd_reset_s=reset_overlap, div_delay_s=extra["high_div_delay_s"],
                  window_s=float(np.mean(list(window_edges.values()))),
                  kvp_hz_per_v={mode: kvp[(mode, CHANNELS[mode][0][0])]["kvp"] for mode in CHANNELS},
                  startup_s={mode: extra[f"{mode}_startup_s"] for mode in CHANNELS}, **filter_values)
    params_path = Path(directory) / "model_params.txt"
    params.write_params(params_path, values, merged, pumps["ip"], pumps["ii"], run_label(), runs=PARAMETER_RUNS)
    values = params.read_params(params_path)

    # BLOCK FIGURES
    emit("r_kohm", values["r_ohm"] / 1e3)
    emit("c2_pf", values["c2_f"] * 1e12)
    emit("cint_pf", values["cint_f"] * 1e12)
    emit("ip_vcm_ua", fit.pump_current(values["ip"], vcm) * 1e6)
    emit("ii_vcm_ua", fit.pump_current(values["ii"], vcm) * 1e6)
    emit("pfd_reset_ps", reset_overlap * 1e12)
    emit("pfd_reset_spread_ps", reset_spread * 1e12)
    for side, edge in window_edges.items():
        emit(f"window_{side}_ps", edge * 1e12)
    for (mode, n), point in kvp.items():
        emit(f"{mode}_n{n}_kvp_mhz_per_v", point["kvp"] / 1e6)
        emit(f"{mode}_n{n}_kvp_code", point["code"])
    for mode in ("high", "low"):
        emit(f"{mode}_startup_ns", extra[f"{mode}_startup_s"] * 1e9)
        emit(f"{mode}_startup_end_ghz", extra[f"{mode}_startup_end_hz"] / 1e9)
        emit(f"{mode}_div_delay_ps", extra[f"{mode}_div_delay_s"] * 1e12)
        emit(f"{mode}_divider_load_ppm", extra[f"{mode}_divider_load_ppm"])

    # LOOP AT EVERY SERVING CODE
    try:
        for name, value in loop_figures(values, lock):
            emit(name, value)
    except (ArithmeticError, ValueError) as error:
        failures.append(f"loop figures: {error}")

    # COLD START AND JITTER
    # The noise budget repeats some loop figures under the bench's own row names; only
    # the bench's values of those are printed, so each row is judged once a code.
    own = {"high_bw_mhz", "low_bw_mhz", "high_pm_deg", "low_pm_deg", "high_fc_mhz", "low_fc_mhz"}
    for step in (cold_start, noise_budget):
        try:
            for name, value in step(directory, params_path):
                if step is noise_budget and name in own:
                    print(f"model bench: noise budget's {name} = {value:.6g} not passed on", file=sys.stderr)
                    continue
                emit(name, value)
        except (BenchError, OSError, ValueError) as error:
            failures.append(str(error))

    for stage, seconds in runner.cpu.items():
        emit(f"cpu_{stage}_s", seconds)
    emit("cpu_s", resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
         + resource.getrusage(resource.RUSAGE_SELF).ru_utime)
    for failure in failures:
        print(f"model bench: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
