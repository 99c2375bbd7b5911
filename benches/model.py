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
sys.path.insert(1, str(ROOT / "benches"))
import charge_transfer  # noqa: E402
import div_range_count  # noqa: E402
import fit  # noqa: E402
import loop  # noqa: E402
import params  # noqa: E402

_spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(logic)

FREF = 150e6
VP_SHIFT = 0.1                  # half span of the Kvp reading
CHANNELS = {"high": ((32, 4.80e9), (31, 4.65e9)), "low": ((16, 2.40e9),)}
START_CODE = 4                  # the controller's code in START
EDGE = 20e-12                   # code and vp steps

# Time steps keep 50 a cycle up to 5.33 and 2.67 GHz.
STEP = {"high": 3.75e-12, "low": 7.5e-12}

# TUNING RAMP
# One transient a mode: vi ramps over 0.5 to 1.3 V at vp = vcm, alternately up and
# down, and the code steps after each ramp. The carrier follows vi about 1 ns late
# (0.8 to 1.1 ns at the three corners, read from both directions of one code), so
# vi is delayed by RAMP_LAG before the curves are read. vi_shift's follower sinks
# only a few uA, so a ramp down faster than about 20 mV/ns leaves vi_shift behind.
RAMP_RANGE = (0.5, 1.3)
TUNE_GRID = tuple(round(0.5 + 0.05 * index, 3) for index in range(17))
RAMP_LAG = 1e-9
RAMP_START = {"high": 12e-9, "low": 20e-9}
RAMP_HOLD = 12e-9               # a bank's switch nodes recharge through their bias resistors after a code step
RAMP_TIME = 40e-9
RAMP_SKIP = 0.5e-9              # cycles read from this after each ramp starts
RAMP_END = 0.5e-9               # and to this before the next code
RAMP_WIDTH = 0.08               # half span of the cycles fitted at each vi
RAMP_LEAST = 5

# GAIN RUNS
# Per mode: the first channel's anchor with vp at vcm, then vp 0.1 V either side; in
# the high mode the same steps at the N = 31 anchor follow in the same transient.
GAIN_SETTLE = {"high": ((12e-9, 21e-9), (21e-9, 30e-9)), "low": ((20e-9, 30e-9), (30e-9, 40e-9))}
# The varactor gates follow a vp step with a time constant near 15 ns, so each
# level is held GAIN_STEP and its settled frequency extrapolated by an exponential.
GAIN_STEP = 20e-9
GAIN_SKIP = 2e-9
GAIN_GROUP = 4                  # cycles a frequency reading
GAIN_TAUS = tuple(index * 1e-9 for index in range(3, 61))
SWITCH_WAIT = 18e-9             # after the code step to the next channel
SETTLE_TOLERANCE = 5e-4
# Where the bias cell gives 15 or 41 uA (the crossings) the swing after the start settles
# with 20 to 50 ns, so the carrier still creeps through the vp steps. The run is then
# repeated once, with the hold and the code step's wait lengthened by the creep's own
# decay, read from the first run, until the window step would be a quarter of the tolerance.
HOLD_LIMIT = 300e-9
HOLD_TAUS = tuple(index * 1e-9 for index in range(2, 201))
HOLD_MARGIN = 4

STARTUP_STOP = 50e-9
PFD_STOP = 22.5e-9
PFD_SPREAD = 15e-12
PFD_READ = 16e-9                # after clk_ctl has cleared the window latch once
PFD_TRIALS = 6                  # bisection of 30 to 270 ps on each side, to 3.75 ps
DIVIDER_MARGIN = 1.05           # divider driven this far above the search's highest frequency
DIVIDER_PERIODS = 13
DIVIDER_SHARE = 0.9             # the converter takes 158 ps against 196 ps between latch edges at ss_125c_1v71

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
.save v(a_p) v(a_n) v(vcm) v(vi)"""

RAMP_COLUMNS = "v(a_p)-v(a_n) v(vcm) v(vi) v(a_p)"
DIVIDER_COLUMNS = ("v(in_p)-v(in_n) v(fb) v(xdiv.xcore.ck_p)-v(xdiv.xcore.ck_n) "
                   "v(xdiv.xcore.xcell0.tp)-v(xdiv.xcore.xcell0.tn) v(xdiv.xcore.clk1)")


TRIM = loop.controller_trims()
TRIMS = sorted(set(TRIM.values()))

# TRANSFER RUNS
# One a trim, vp and vi held at vcm. DIV is a square wave with 50 ps edges through the
# divider model's 2 kohm, whose rising edges are placed against the REF edge at the PFD
# pin that the PFD run measured, 5 ps apart from -30 to +50 ps. The fb node adds
# about 50 ps to the source's edge.
TRANSFER_LEVELS = tuple((-30 + 5 * index) * 1e-12 for index in range(17))
TRANSFER_EDGE = 50e-12
TRANSFER_LAG = 50e-12
TRANSFER_STEP = "1p"
TRANSFER_TMAX = "20p"
REF_START = 1e-9                # first REF edge of the source in model_pfd.sp and charge_transfer.sp

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", re.M)


class BenchError(Exception):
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


# SOURCES
def step_points(steps):
    """pwl points of a value held between steps: steps is [(time, value)], first at 0."""
    points = [(0.0, steps[0][1])]
    for (time, value), (_, old) in zip(steps[1:], steps):
        points += [(time, old), (time + EDGE, value)]
    return points


def pwl(points, scale=None):
    last = points[-1]
    text = " ".join(f"{time:.6g} " + (f"{{vdd*{value}}}" if scale else f"{value:.6g}")
                    for time, value in points + [(max(last[0], 0.0) + 1.0, last[1])])
    return f"pwl({text})"


def sources(codes, vi, vp):
    """Deck fill for the band bits (codes: [(time, code)] held) and vi and vp ([(time, volts)] as lines)."""
    bands = [f"vband{bit} band{bit} 0 " + pwl(step_points([(time, (code >> bit) & 1) for time, code in codes]), True)
             for bit in range(3)]
    tuning = [f"vvi vi 0 {pwl(vi)}", f"vvp vp vcm {pwl(vp)}"]
    return dict(bands="\n".join(bands), tuning="\n".join(tuning))


def run_block(name, settings, step, stop, columns):
    lines = [f"alterparam {key} = {value}" for key, value in settings.items()]
    lines += ["reset", f"tran {step:.4g} {stop:.9g} 0 {step:.4g}", f"wrdata {name} {columns}"]
    return "\n".join(lines)


def oscillator_run(runner, name, mode, fill, stop, settings=None, divider=REDUCED_DIVIDER,
                   columns="v(a_p)-v(a_n) v(vcm)"):
    """One oscillator transient in a deck of its own, so that no run starts from another's state."""
    settings = dict(dict(high=1 if mode == "high" else 0, rest=0, kick=1, kick_at="1n"), **(settings or {}))
    block = run_block(f"{name}.txt", settings, STEP[mode], stop, columns)
    deck = runner.deck("model_osc.sp", name, divider=divider, runs=block, **fill)
    runner.run(deck, [f"{name}.txt"])
    return runner.table(f"{name}.txt", stop)


def held(code, vi, vp=0.0):
    return sources([(0.0, code)], [(0.0, vi)], [(0.0, vp)])


def check_mode(name, mode, frequency):
    if (mode == "high") != (frequency > 3.5e9):
        raise BenchError(f"{name}: {frequency / 1e9:.4f} GHz is the wrong mode")


# TUNING
def ramp_schedule(mode):
    """(code, code step, ramp start, ramp end, vi from, vi to) of each segment of one mode's ramp."""
    low, high = RAMP_RANGE
    time, segments = RAMP_START[mode] - RAMP_HOLD, []
    for index, code in enumerate(range(8)):
        start, end = (low, high) if index % 2 == 0 else (high, low)
        segments.append((code, time, time + RAMP_HOLD, time + RAMP_HOLD + RAMP_TIME, start, end))
        time += RAMP_HOLD + RAMP_TIME
    return segments


def ramp_sources(segments):
    codes = [(0.0, segments[0][0])] + [(segment[1], segment[0]) for segment in segments[1:]]
    vi = [(0.0, segments[0][4])]
    for _, _, start, end, first, last in segments:
        vi += [(start, first), (end, last)]
    return sources(codes, vi, [(0.0, 0.0)])


def read_ramp(data, segments, name, lag=RAMP_LAG):
    """Tuning curves of every code, the mean vcm over the ramps and the cycles for search_drive."""
    t, tank, vcm, vi, a_p = data.T
    try:
        mid, frequency = fit.cycle_frequencies(t, tank)
        vi_mid = np.interp(mid, t, fit.lowpass(t, vi, lag))
    except ValueError as error:
        raise BenchError(f"{name}: {error}") from None
    curves = {}
    for code, _, start, end, _, _ in segments:
        chosen = (mid >= start + RAMP_SKIP) & (mid < end - RAMP_END)
        try:
            curves[code] = fit.ramp_points(vi_mid[chosen], frequency[chosen], TUNE_GRID, RAMP_WIDTH, RAMP_LEAST)
        except ValueError as error:
            raise BenchError(f"{name}, code {code}: {error}") from None
    ramping = np.zeros(len(t), dtype=bool)
    for _, _, start, end, _, _ in segments:
        ramping |= (t >= start) & (t < end)
    return curves, float(np.mean(vcm[ramping])), (t, a_p, vi_mid, mid)


def search_drive(ramp, segment, vcm):
    """Swing and mid level of tank A at code 0 with vi near vcm, as the band search runs it."""
    t, a_p, vi_mid, mid = ramp
    _, _, start, end, _, _ = segment
    near = (mid >= start + RAMP_SKIP) & (mid < end - RAMP_END) & (np.abs(vi_mid - vcm) < 0.04)
    if near.sum() < 10:
        raise BenchError("search drive: too few code 0 cycles near vcm")
    window = (t >= mid[near][0]) & (t <= mid[near][-1])
    high, low = float(np.max(a_p[window])), float(np.min(a_p[window]))
    return (high - low) / 2, (high + low) / 2


def measure_tuning(runner):
    tune, figures, drive = {}, {}, None
    vcm_values = []
    for mode in ("high", "low"):
        segments = ramp_schedule(mode)
        name = f"model_ramp_{mode}"
        data = oscillator_run(runner, name, mode, ramp_sources(segments), segments[-1][3], columns=RAMP_COLUMNS)
        curves, vcm, ramp = read_ramp(data, segments, name)
        for code, points in curves.items():
            check_mode(f"{name}, code {code}", mode, points[0][1])
            tune[(mode, code)] = points
        vcm_values.append(vcm)
        if mode == "high":
            drive = (segments[0], ramp)
    vcm = float(np.mean(vcm_values))
    swing, level = search_drive(drive[1], drive[0], vcm)
    figures.update(search_swing_v=swing, search_mid_v=level)
    return tune, vcm, figures


def lock_points(curves, vcm):
    """Lock point of every code that serves a channel, and the channel's anchor: the serving
    code whose lock vi lies nearest vcm, which the band search picks, where Kvp is read.

    Every serving code of a channel locks at the same frequency with the same vp varactor
    bias, so Kvp is read once a channel and shared by its codes. A channel that no code
    reaches is reported as a failure and anchored at the measured point nearest to it, so
    that the parameter file can still be written.
    """
    points, anchors, failures = {}, {}, []
    for mode, channels in CHANNELS.items():
        for n, target in channels:
            codes = fit.serving_codes(curves, mode, target)
            for code in codes:
                vi = fit.lock_vi(curves[(mode, code)], target)
                points[f"{mode}_n{n}_c{code}"] = dict(mode=mode, n=n, code=code, vi=vi,
                                                      kvi=fit.local_slope(curves[(mode, code)], vi))
            if codes:
                anchor = min(((code, points[f"{mode}_n{n}_c{code}"]["vi"]) for code in codes),
                             key=lambda pair: abs(pair[1] - vcm))
            else:
                failures.append(f"no {mode} code reaches {target / 1e9:.3f} GHz (N = {n})")
                _, code, vi = min((abs(f - target), code, vi) for (m, code), curve in curves.items()
                                  if m == mode for vi, f in curve)
                anchor = (code, vi)
            anchors[(mode, n)] = anchor
    return points, anchors, failures


def gain_schedule(mode, anchors, hold=None):
    """Sources, stop, the vp = vcm windows and the (channel, vp shift, read window) readings.
    hold is the time of the first vp step; a longer one stretches the code step's wait alike."""
    channels = [n for n, _ in CHANNELS[mode]]
    first = GAIN_SETTLE[mode][-1][1]
    time = first if hold is None else hold
    windows = GAIN_SETTLE[mode] if time == first else tuple((start + time - first, stop + time - first)
                                                            for start, stop in GAIN_SETTLE[mode])
    code, vi = anchors[(mode, channels[0])]
    codes, vis, vps = [(0.0, code)], [(0.0, vi)], [(0.0, 0.0)]
    readings = []
    for index, n in enumerate(channels):
        if index:
            code, vi = anchors[(mode, n)]
            codes.append((time, code))
            vis += [(time, vis[-1][1]), (time + EDGE, vi)]
            time += SWITCH_WAIT * windows[-1][1] / first
        for shift in (-VP_SHIFT, VP_SHIFT):
            vps += [(time, vps[-1][1]), (time + EDGE, shift)]
            readings.append((n, shift, (time, time + GAIN_STEP)))
            time += GAIN_STEP
    return sources(codes, vis, vps), time, windows, readings


def level_limit(times, values, step):
    """Settled frequency of one vp level and its time constant. A level that moved less than
    the tolerance over its whole record settled within GAIN_SKIP, and has no exponential
    left to fit, so its last quarter is taken with a time constant of 0."""
    try:
        return fit.settling_limit(times, values, step, GAIN_TAUS)
    except ValueError:
        if len(values) < 4 or np.ptp(values) > SETTLE_TOLERANCE * np.mean(values):
            raise
        return float(np.mean(values[-max(2, len(values) // 4):])), 0.0


def read_gain_run(t, tank, windows, readings):
    """Carrier at vp = vcm, each level's settled frequency and the time constants."""
    frequency, _ = fit.settled_frequency(t, tank, windows, SETTLE_TOLERANCE)
    edges = fit.crossings(t, tank)
    read, taus = {}, []
    for n, shift, (step, end) in readings:
        chosen = edges[(edges >= step + GAIN_SKIP) & (edges < end)]
        groups = chosen[::GAIN_GROUP]
        if len(groups) < 5:
            raise ValueError(f"{len(groups)} readings of the level at {step * 1e9:.1f} ns")
        limit, tau = level_limit((groups[1:] + groups[:-1]) / 2, GAIN_GROUP / np.diff(groups), step)
        read[(n, shift)] = limit
        taus.append(tau)
    return frequency, read, taus


def longer_hold(t, tank, windows, hold):
    """Hold for the repeat: the creep's decay fitted from the first window to the first vp step,
    and the time it needs to bring the last window step to a quarter of the tolerance; at least
    twice the hold, at most HOLD_LIMIT."""
    edges = fit.crossings(t, tank)
    chosen = edges[(edges >= windows[0][0]) & (edges < hold)]
    groups = chosen[::GAIN_GROUP]
    try:
        _, tau = fit.settling_limit((groups[1:] + groups[:-1]) / 2, GAIN_GROUP / np.diff(groups), windows[0][0],
                                    HOLD_TAUS)
        steps = [fit.window_frequency(edges, start, stop) for start, stop in windows[-2:]]
        moved = abs(steps[1] - steps[0]) / steps[0]
        extra = tau * np.log(max(moved * HOLD_MARGIN / SETTLE_TOLERANCE, 1.0))
    except ValueError:
        extra = HOLD_LIMIT
    return float(min(HOLD_LIMIT, hold + max(hold, np.ceil(extra / 5e-9) * 5e-9)))


def measure_gains(runner, tune, anchors):
    """Kvp of every channel, read at the serving code whose lock vi lies nearest vcm."""
    kvp, figures = {}, {}
    for mode, channels in CHANNELS.items():
        hold, name = GAIN_SETTLE[mode][-1][1], f"model_gain_{mode}"
        while True:
            fill, stop, windows, readings = gain_schedule(mode, anchors, hold)
            data = oscillator_run(runner, name, mode, fill, stop)
            t, tank = data[:, 0], data[:, 1]
            try:
                frequency, read, taus = read_gain_run(t, tank, windows, readings)
                break
            except ValueError as error:
                if hold != GAIN_SETTLE[mode][-1][1]:
                    raise BenchError(f"{name}: {error}") from None
                hold = longer_hold(t, tank, windows, hold)
                print(f"model bench: {name}: {error}; repeated with the vp steps from {hold * 1e9:.0f} ns",
                      file=sys.stderr)
                name = f"model_gain_{mode}_long"
        check_mode(name, mode, frequency)
        figures[f"{mode}_kvp_tau_ns"] = max(taus) * 1e9
        figures[f"{mode}_kvp_hold_ns"] = hold * 1e9
        for n, _ in channels:
            kvp[(mode, n)] = dict(code=anchors[(mode, n)][0], vi=anchors[(mode, n)][1],
                                  kvp=fit.gain(read[(n, -VP_SHIFT)], read[(n, VP_SHIFT)], 2 * VP_SHIFT))
    return kvp, figures


def measure_startup(runner, vcm):
    """Start-up from rest at the START code with vi at its preset, both modes."""
    figures = {}
    for mode in ("high", "low"):
        name = f"model_start_{mode}"
        data = oscillator_run(runner, name, mode, held(START_CODE, vcm), STARTUP_STOP,
                              settings=dict(rest=1, kick="1e-3", kick_at="3n"))
        try:
            time, _ = fit.startup_time(data[:, 0], data[:, 1], 1e-9)
            edges = fit.crossings(data[:, 0], data[:, 1])
            figures[f"{mode}_startup_end_hz"] = fit.window_frequency(edges, STARTUP_STOP - 9e-9, STARTUP_STOP)
        except ValueError as error:
            raise BenchError(f"{name}: {error}") from None
        figures[f"{mode}_startup_s"] = time
    return figures


def measure_divider_range(runner, search_hz, swing, level):
    """The whole divider, N = 32, driven at DIVIDER_MARGIN times the search's highest frequency
    with the tank's swing and mid level there: periods that miss 32 input cycles, and the delay
    from an input edge to the fb edge it causes."""
    drive = DIVIDER_MARGIN * search_hz
    step = 1 / (50 * drive)
    stop = div_range_count.SKIP_S + (DIVIDER_PERIODS + 1) * div_range_count.N / drive
    block = "\n".join([f"alterparam fin = {drive:.6g}", f"alterparam vamp = {swing:.6g}",
                       f"alterparam vmid = {level:.6g}", "reset",
                       f"tran {step:.4g} {stop:.9g} 0 {step:.4g}", f"wrdata div_range.txt {DIVIDER_COLUMNS}"])
    deck = runner.deck("model_divider.sp", "model_divider", runs=block)
    runner.run(deck, ["div_range.txt"])
    data = runner.table("div_range.txt", stop)
    t, drive_v, fb, clock, latch, converter = data.T
    try:
        counted = div_range_count.figures(data[:, :3], runner.vdd)
        fb_edges = fit.crossings(t, fb, runner.vdd / 2, 1)
        fb_edges = fb_edges[fb_edges > div_range_count.SKIP_S]
        chain = [fit.crossings(t, drive_v, 0.0, 0), fit.crossings(t, clock, 0.0, 0),
                 fit.crossings(t, latch, 0.0, 0), fit.crossings(t, converter, runner.vdd / 2, 1)]
        delay = float(np.mean([fit.causal_delay(chain, edge, DIVIDER_SHARE) for edge in fb_edges]))
    except ValueError as error:
        raise BenchError(f"model_divider: {error}") from None
    return dict(divider_drive_ghz=drive / 1e9, divider_delay_ps=delay * 1e12,
                **{f"divider_range_{name}": value for name, value in counted.items()})


def prop_sweeps(trims):
    lines = []
    for trim in trims:
        for pulse, label in ((("1", "0"), "up"), (("0", "1"), "dn")):
            lines += [f"alterparam trim0 = {trim & 1}", f"alterparam trim1 = {trim >> 1}",
                      f"alterparam pu = {pulse[0]}", f"alterparam pd = {pulse[1]}", "reset",
                      "dc vvp 0.5 1.3 0.2", f"wrdata ip_{label}_trim{trim}.txt i(vvp)", "destroy all"]
    # cp_int's sweeps follow at 2'b10, as before the trims were swept
    return "\n".join(lines + ["alterparam trim0 = 0", "alterparam trim1 = 1"])


def pump_table(runner, label):
    """label names the output files with {side} for up and dn."""
    up = runner.table(label.format(side="up") + ".txt")
    down = runner.table(label.format(side="dn") + ".txt")
    if not np.allclose(up[:, 0], down[:, 0]):
        raise BenchError(f"{label}: up and down sweeps differ in voltage")
    try:
        return fit.pump_table(up[:, 0], up[:, 1], down[:, 1], least=5)
    except ValueError as error:
        raise BenchError(f"{label}: {error}") from None


def measure_pumps(runner):
    deck = runner.deck("model_pumps.sp", "model_pumps", prop_sweeps=prop_sweeps(TRIMS))
    outputs = [f"ip_{side}_trim{trim}.txt" for trim in TRIMS for side in ("up", "dn")]
    runner.run(deck, outputs + ["ii_up.txt", "ii_dn.txt", "z_vp.txt", "z_vi.txt"])
    tables = dict(ip={trim: pump_table(runner, "ip_{side}_trim" + str(trim)) for trim in TRIMS},
                  ii=pump_table(runner, "ii_{side}"))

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
    numbers = [str(trial) for trial in range(1, PFD_TRIALS + 1)]
    deck = runner.deck("model_pfd.sp", "model_pfd", trials=" ".join(numbers))
    trials = [f"pfd_{sign}_{trial}.txt" for sign in (1, -1) for trial in numbers]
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
    ref_pin = ref_pin_delay(runner.table("pfd_zero.txt", PFD_STOP), half)
    if raised:
        raise BenchError(f"lock window raised at {offset * 1e12:.1f} ps")
    # The overlap still moves by about 5 ps a cycle at ss_125c_1v71, while the pumps behind
    # the PFD settle, so the last three cycles are averaged and their spread is printed.
    widths = fit.pulse_overlap(t, up, down, half)[-3:]
    if len(widths) < 3 or np.ptp(widths) > PFD_SPREAD:
        raise BenchError(f"PFD overlap not steady over the last cycles: {widths}")

    edges = {}
    for sign, side in ((1, "late"), (-1, "early")):
        readings = [read(f"pfd_{sign}_{trial}.txt")[3:] for trial in range(1, PFD_TRIALS + 1)]
        inside = [abs(x) for x, flag in readings if not flag] + [abs(offset)]
        outside = [abs(x) for x, flag in readings if flag]
        if not outside:
            raise BenchError(f"lock window never raised with DIV {side}")
        if max(inside) >= min(outside):
            raise BenchError(f"lock window with DIV {side} raised at {min(outside) * 1e12:.1f} ps "
                             f"but not at {max(inside) * 1e12:.1f} ps")
        edges[side] = (max(inside) + min(outside)) / 2
    return float(np.mean(widths)), float(np.ptp(widths)), edges, ref_pin


def ref_pin_delay(data, half):
    """REF at the PFD pin after the source's edge, modulo one period, from PFD_READ on."""
    t, ref = data[:, 0], data[:, 1]
    late = t >= PFD_READ
    edges = fit.crossings(t[late], ref[late], half)
    if len(edges) < 1:
        raise BenchError("model_pfd: no REF edge at the PFD pin")
    return float(np.mean((edges - REF_START) % (1 / FREF)))


def window_asymmetry_pct(late, early):
    """Difference of the two window edges over their mean, in percent."""
    if not (late > 0 and early > 0 and np.isfinite(late) and np.isfinite(early)):
        raise BenchError(f"window edges {late * 1e12:g} and {early * 1e12:g} ps are not both positive")
    return 100 * abs(late - early) / ((late + early) / 2)


def transfer_div(first_edge):
    edges = charge_transfer.div_edges(TRANSFER_LEVELS, first_edge)
    points = charge_transfer.pulse_train(edges, TRANSFER_EDGE, TRANSFER_LAG)
    text = " ".join(f"{time:.6e} {{vdd*{level:g}}}" for time, level in points)
    return f"vdiv div_source 0 pwl({text})\nrdiv div_source fb 2k"


def measure_transfer(runner, vcm, ref_pin):
    """Charge per comparison against DIV minus REF at each controller trim, from the front end
    and both pumps on transistors: static error, cp_prop's charge there and both slopes."""
    first_edge = REF_START + charge_transfer.LEAD * charge_transfer.PERIOD + ref_pin
    stop = first_edge + (len(TRANSFER_LEVELS) * charge_transfer.CYCLES - 0.5) * charge_transfer.PERIOD + 0.2e-9
    results = {}
    for trim in TRIMS:
        name = f"model_transfer_trim{trim}"
        deck = runner.deck("charge_transfer.sp", name, trim0=str(trim & 1), trim1=str(trim >> 1),
                           vp=f"{vcm:.6g}", vi=f"{vcm:.6g}", div=transfer_div(first_edge), step=TRANSFER_STEP,
                           stop=f"{stop:.9g}", tmax=TRANSFER_TMAX, out=f"{name}.txt")
        runner.run(deck, [f"{name}.txt"])
        try:
            table = charge_transfer.read_run(runner.directory / f"{name}.txt", runner.vdd,
                                             first_edge - charge_transfer.PERIOD / 4)
            try:
                results[trim] = dict(charge_transfer.summary(table), table=table)
            except charge_transfer.NoBalance as error:
                results[trim] = None
                print(f"model bench: {name}: cp_int does not balance, {error}; the file takes the DC "
                      "currents at vcm as its slopes, and no static error or charge_slope_ratio is printed",
                      file=sys.stderr)
        except charge_transfer.TransferError as error:
            raise BenchError(f"{name}: {error}") from None
    return results


def slope_figures(pumps, transfer, vcm):
    """Slopes and their ratios to the DC current at the held outputs, the worst ratio, and the
    values for the parameter file. cp_int is read in every run: the file takes the mean and
    the ratio the larger.

    A run in which cp_int never balances (None, a pump far off as in the cp_int_sink_one_unit
    fault) is a measured miss rather than a failed run. The file then takes the DC currents
    at vcm as its slopes, so the cold starts still judge the model, and the static error and
    charge_slope_ratio are left out, so their row fails as not measured."""
    figures = []
    ii = fit.pump_current(pumps["ii"], vcm)
    ip = {trim: fit.pump_current(pumps["ip"][trim], vcm) for trim in transfer}
    ratios = []
    for trim, result in sorted(transfer.items()):
        figures.append((f"ip_trim{trim}_ua", ip[trim] * 1e6))
        if result is None:
            continue
        ratios.append(result["slope_p"] / ip[trim])
        figures += [(f"slope_prop_trim{trim}_ua", result["slope_p"] * 1e6),
                    (f"slope_ratio_prop_trim{trim}", result["slope_p"] / ip[trim]),
                    (f"slope_int_trim{trim}_ua", result["slope_i"] * 1e6),
                    (f"static_error_trim{trim}_ps", result["static_error_s"] * 1e12),
                    (f"prop_charge_trim{trim}_fc", result["prop_charge_c"] * 1e15)]
    figures.append(("ii_vcm_ua", ii * 1e6))
    if any(result is None for result in transfer.values()):
        return figures, dict(slope_p=ip, slope_i=ii), False
    slope_i = float(np.mean([result["slope_i"] for result in transfer.values()]))
    ratio_i = max(result["slope_i"] for result in transfer.values()) / ii
    static = float(np.mean([result["static_error_s"] for result in transfer.values()]))
    figures += [("slope_int_ua", slope_i * 1e6), ("slope_ratio_int", ratio_i), ("static_error_ps", static * 1e12),
                ("charge_slope_ratio", max(ratios + [ratio_i]))]
    slopes = dict(slope_p={trim: result["slope_p"] for trim, result in transfer.items()}, slope_i=slope_i,
                  static_error_s=static)
    return figures, slopes, True


def charge_tables(pumps, transfer, overlap, vcm):
    """qp at each trim and qi for the parameter file: each transfer run's charge less what the
    model's PFD (overlap) and pump tables give at vcm, where the runs held vp and vi. cp_int
    is read in every run, and qi is their mean level by level."""
    qp, qi = {}, []
    for trim, result in sorted(transfer.items()):
        qp[trim], qi_run = charge_transfer.excess_charge(result["table"], overlap, pumps["ip"][trim],
                                                         pumps["ii"], vcm, vcm)
        qi.append(qi_run)
    try:
        return dict(qp=qp, qi=charge_transfer.mean_table(qi))
    except charge_transfer.TransferError as error:
        raise BenchError(f"charge tables: {error}") from None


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
        figures.append((f"{mode}_n{n}_code{code}_fc_mhz", loop.crossover(p) / 1e6))
        figures.append((f"{mode}_n{n}_code{code}_bw_mhz", loop.bandwidth(p) / 1e6))
        figures.append((f"{mode}_n{n}_code{code}_pm_deg", loop.phase_margin(p)))
    return figures


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# LOGIC MODEL AND NOISE BUDGET
NOISE_CORNER = "tt_27c_1v80"
COLD_STARTS = (("high", "high", 32), ("low", "low", 16), ("high31", "high", 31))
COLD_START_LIMIT_US = 30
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
    if lines["assertion_failures"] != 0:
        raise BenchError(f"cold start {label}: {lines['assertion_failures']:.0f} assertion failures")
    # A cold start that never locks is a measured miss, not a failed run: its lock
    # time is printed as the run's limit, which the row then judges.
    if misses:
        print(f"model bench: cold start {label}: no lock within {COLD_START_LIMIT_US} us (state "
              f"{lines['state']:.0f}, fail reason {lines['fail_reason']:.0f}), lock time printed as "
              f"{COLD_START_LIMIT_US} us", file=sys.stderr)
        return [(f"{label}_lock_us", float(COLD_START_LIMIT_US)), (f"{label}_lock_band", lines["band"]),
                (f"{label}_lock_fail_reason", lines["fail_reason"])]
    if "lock_us" not in lines:
        raise BenchError(f"cold start {label}: no lock_us line")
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


def noise_budget(directory, params_path, locked=True):
    script = ROOT / "model" / "noise_budget.py"
    if not script.is_file():
        raise BenchError("model/noise_budget.py is missing")
    out = Path(directory) / "noise"
    out.mkdir(exist_ok=True)
    command = [sys.executable, str(script), "--params", str(params_path), "--out", str(out)]
    if not locked:
        command.append("--no-lock")
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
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
    "vcm_v": "model_ramp_high and model_ramp_low, mean tank common mode over the ramps",
    "r_ohm": "model_pumps, real part of the vp node impedance at 1 kHz",
    "c2_f": "model_pumps, vp node capacitance at 10 MHz",
    "cint_f": "model_pumps, vi node capacitance at 1 MHz",
    "pfd_reset_s": "model_pfd, UP and DN overlap at zero offset",
    "div_delay_s": "model_divider, input edge to fb edge at 1.05 times the search's highest frequency",
    "window_late_s": "model_pfd, midpoint of the bisection's last offsets either side of the trip with DIV after REF",
    "window_early_s": "model_pfd, the same with DIV before REF",
    "kvp_hz_per_v": "model_gain_high and model_gain_low, vp stepped 0.1 V either way at the first channel's code, settled values extrapolated",
    "startup_s": "model_start_high and model_start_low, enable from rest at code 4 to full swing",
    "ip": "model_pumps, cp_prop up and down current against output voltage at each controller trim",
    "ii": "model_pumps, cp_int up and down current against output voltage",
    "slope_p": "model_transfer_trimN, cp_prop's charge per comparison against DIV minus REF, "
               "least-squares slope within 20 ps of the static error",
    "slope_i": "model_transfer_trimN, the same for cp_int, mean over the runs",
    "static_error_s": "model_transfer_trimN, DIV minus REF at which cp_int nets no charge, mean over the runs",
    "qp": "model_transfer_trimN, cp_prop's charge per comparison at each level less the ip table's at vcm "
          "over the UP or DN width plus pfd_reset_s",
    "qi": "model_transfer_trimN, the same for cp_int against the ii table at vcm, mean over the runs",
    "tune": "model_ramp_high and model_ramp_low, vi ramped at every code, read cycle by cycle with vi delayed by the carrier's lag",
}


UNBALANCED_RUN = "model_pumps, the DC current at vcm, because cp_int did not balance in the transfer runs"


def run_label():
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    return f"benches/model.py at {corner} (commit {logic.revision()})"


def worst_bandwidth(values):
    """The bandwidth nearest either limit of 2 to 6 MHz, by ratio."""
    return min(values, key=lambda bw: min(bw / 2.0, 6.0 / bw))


# BENCH
def main():
    directory = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    if not (directory and header and netlist and corner):
        print("model bench: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_CORNER must be set",
              file=sys.stderr)
        return 2
    runner = Runner(directory, header, netlist)
    failures = []
    label = run_label()
    print(f"run: {label}", flush=True)

    # TUNING AND BAND ROWS
    try:
        tune, vcm, ramp = measure_tuning(runner)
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
    search_hz = fit.frequency_at(tune[("high", 0)], vcm)
    emit("search_max_ghz", search_hz / 1e9)
    emit("search_swing_v", ramp["search_swing_v"])
    emit("vcm_v", vcm)

    # OTHER BLOCKS
    try:
        lock, anchors, missing = lock_points(tune, vcm)
        failures += missing
        kvp, extra = measure_gains(runner, tune, anchors)
        extra.update(measure_startup(runner, vcm))
        divider = measure_divider_range(runner, search_hz, ramp["search_swing_v"], ramp["search_mid_v"])
        pumps, filter_values = measure_pumps(runner)
        reset_overlap, reset_spread, window_edges, ref_pin = measure_pfd(runner)
    except (BenchError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    # A transfer run without a static error in its range (a pump far off balance) leaves
    # the file without slopes. The loop rows and the cold starts then fail on their own.
    pump_figures = [(f"ip_trim{trim}_ua", fit.pump_current(pumps["ip"][trim], vcm) * 1e6) for trim in TRIMS]
    slopes, charge, runs, balanced = {}, {}, PARAMETER_RUNS, False
    try:
        transfer = measure_transfer(runner, vcm, ref_pin)
        pump_figures, slopes, balanced = slope_figures(pumps, transfer, vcm)
        if balanced:
            charge = charge_tables(pumps, transfer, reset_overlap, vcm)
        else:
            runs = dict(PARAMETER_RUNS, slope_p=UNBALANCED_RUN, slope_i=UNBALANCED_RUN)
    except (BenchError, ValueError) as error:
        failures.append(str(error))
    for entry in lock.values():
        entry["kvp"] = kvp[(entry["mode"], entry["n"])]["kvp"]
    for name, value in divider.items():
        emit(name, value)

    # PARAMETER FILE
    values = dict(fref_hz=FREF, vcm_v=vcm, pfd_reset_s=reset_overlap, div_delay_s=divider["divider_delay_ps"] * 1e-12,
                  window_late_s=window_edges["late"], window_early_s=window_edges["early"],
                  kvp_hz_per_v={mode: kvp[(mode, CHANNELS[mode][0][0])]["kvp"] for mode in CHANNELS},
                  startup_s={mode: extra[f"{mode}_startup_s"] for mode in CHANNELS}, **filter_values)
    params_path = Path(directory) / "model_params.txt"
    params.write_params(params_path, values, tune, pumps["ip"], pumps["ii"], label, runs=runs, slopes=slopes,
                        charge=charge)
    values = params.read_params(params_path)

    # BLOCK FIGURES
    emit("r_kohm", values["r_ohm"] / 1e3)
    emit("c2_pf", values["c2_f"] * 1e12)
    emit("cint_pf", values["cint_f"] * 1e12)
    for name, value in pump_figures:
        emit(name, value)
    emit("ref_pin_ps", ref_pin * 1e12)
    emit("pfd_reset_ps", reset_overlap * 1e12)
    emit("pfd_reset_spread_ps", reset_spread * 1e12)
    for side, edge in window_edges.items():
        emit(f"window_{side}_ps", edge * 1e12)
    emit("window_asymmetry_pct", window_asymmetry_pct(window_edges["late"], window_edges["early"]))
    for (mode, n), point in kvp.items():
        emit(f"{mode}_n{n}_kvp_mhz_per_v", point["kvp"] / 1e6)
        emit(f"{mode}_n{n}_kvp_code", point["code"])
    for mode in ("high", "low"):
        emit(f"{mode}_startup_ns", extra[f"{mode}_startup_s"] * 1e9)
        emit(f"{mode}_startup_end_ghz", extra[f"{mode}_startup_end_hz"] / 1e9)
        emit(f"{mode}_kvp_tau_ns", extra[f"{mode}_kvp_tau_ns"])
        emit(f"{mode}_kvp_hold_ns", extra[f"{mode}_kvp_hold_ns"])

    # LOOP AT EVERY SERVING CODE
    try:
        figures = loop_figures(values, lock)
        for name, value in figures:
            emit(name, value)
        for mode in CHANNELS:
            emit(f"{mode}_bw_mhz", worst_bandwidth([v for k, v in figures if k.startswith(mode) and k.endswith("_bw_mhz")]))
            emit(f"{mode}_pm_deg", min(v for k, v in figures if k.startswith(mode) and k.endswith("_pm_deg")))
    except (ArithmeticError, ValueError) as error:
        failures.append(f"loop figures: {error}")

    # COLD START AND JITTER
    # The jitter rows hold at tt_27c_1v80 only, where the noise budget runs. Its loop
    # figures repeat the bench's under their row names, so they are not passed on.
    own = {"high_bw_mhz", "low_bw_mhz", "high_pm_deg", "low_pm_deg", "high_fc_mhz", "low_fc_mhz"}
    steps = [cold_start] + ([noise_budget] if corner == NOISE_CORNER else [])
    if corner != NOISE_CORNER:
        print(f"model bench: noise budget not run at {corner}, the jitter rows hold at {NOISE_CORNER}")
    # Pumps that never balance leave the loop without a lock point, and the budget says so.
    for step in steps:
        try:
            figures = (noise_budget(directory, params_path, locked=balanced) if step is noise_budget
                       else step(directory, params_path))
            for name, value in figures:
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
