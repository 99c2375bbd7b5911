#!/usr/bin/env python3
import glob
import os
import re
import resource
import subprocess
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
sys.path.insert(0, BENCHES)
sys.path.insert(0, os.path.join(ROOT, "model"))
from lock_settle import phase_errors, rising_edges, settled, tail_fit  # noqa: E402
from charge_transfer import (TransferError, cycle_charges, excess_charge, staircase, transfer_table,  # noqa: E402
                             up_down_current, zero_crossing)
from loop import controller_trims  # noqa: E402
from params import write_params  # noqa: E402

FREF = 150e6
PERIOD = 1 / FREF
STEP_S = 300e-12
SMALL_STEP_S = 20e-12
PUMPS_AT = 2e-9
LEAD_CYCLES = 32                # pump enable to the small step
SMALL_CYCLES = 24               # small step to the large one
SETTLE_CYCLES = 48              # after the large step
BEFORE_LIMIT_S = 2e-12
WINDOW_S = 100e-12
KVP_STEP_V = 0.1
# phase errors of the transfer run, ps, and reference cycles spent at each
TRANSFER_LEVELS_PS = (0, -160, -80, -40, -20, -10, 10, 20, 40, 80, 160, 320)
TRANSFER_CYCLES = 2
TRANSFER_LEAD = 9

# n, mode bit, time step, length of a fit run and of the Kvp run that also times the
# divider, and the Kvi and bank step that guess the next vi and code of the search
MODES = {
    "high": dict(n=32, high=1, step=4e-12, length=16e-9, delay_length=20e-9, kvi_guess=350e6, bank_step=0.017),
    "low": dict(n=16, high=0, step=8e-12, length=20e-9, delay_length=26e-9, kvi_guess=130e6, bank_step=0.0125),
}
KICK_S = 1.04e-9
FIT_FROM = 5e-9
FREQUENCY_TAUS = np.geomspace(1e-9, 1e-6, 120)
SEARCH_RUNS = 8
VI_RUNS = 5
VI_RANGE = (0.3, 1.5)
VI_BRACKET = 0.08


class BenchError(Exception):
    pass


# DECKS
def render(template, values):
    with open(os.path.join(BENCHES, template)) as handle:
        text = handle.read()
    for key, value in values.items():
        text = text.replace(f"@{key}@", value if isinstance(value, str) else f"{value:.12g}")
    left = sorted(set(re.findall(r"@(\w+)@", text)))
    if left:
        raise BenchError(f"{template}: no value for {', '.join(left)}")
    return text


ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                        r"no such command|is not a valid|undefined parameter|unable to open|"
                        r"too (few|many) parameters for subcircuit", re.I)


def ngspice(name, text, expect=()):
    """Run one deck in the run folder; returns its echoed figures. Any ngspice error stops the bench."""
    deck = f"{name}.sp"
    with open(deck, "w") as handle:
        handle.write(text)
    with open(f"{name}.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", deck], stdout=log, stderr=subprocess.STDOUT)
    with open(f"{name}.log") as log:
        lines = log.read().splitlines()
    errors = [line for line in lines if ERROR_LINE.search(line)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): {'; '.join(errors[:3])}")
    figures = {}
    for line in lines:
        match = re.match(r"^(\w+) = ([-+.\deE]+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [key for key in expect if key not in figures]
    if missing:
        raise BenchError(f"{name}: no {', '.join(missing)} in the log")
    return figures


def read_columns(path, columns, rows=2):
    """A wrdata table with its header line; every value finite, the first column rising."""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if data.shape[1] != columns or len(data) < rows:
        raise BenchError(f"{path}: expected {columns} columns and {rows} rows, got {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: non-finite values or the first column not rising")
    return data


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# OSCILLATOR FIT
def frequency(time, tank, start, group=4):
    """Carrier frequency after start, extrapolated to its settled value, and how far it
    still had to move after the last group of cycles.

    The varactor bias settles over tens of nanoseconds after the tank starts, so the
    frequency of each group of cycles is fitted with an exponential and its limit taken.
    A time constant longer than twice the record cannot be told from a linear drift, and
    its limit would be an extrapolation far past the data, so the grid stops there."""
    edges = rising_edges(time, tank, 0.0)
    edges = edges[edges >= start]
    count = (len(edges) - 1) // group
    if count < 8:
        raise BenchError(f"only {len(edges)} tank cycles after {start * 1e9:.1f} ns: no oscillation")
    first, last = edges[:count * group:group], edges[group:count * group + 1:group]
    readings = group / (last - first)
    middle = (first + last) / 2
    taus = FREQUENCY_TAUS[FREQUENCY_TAUS <= 2 * (middle[-1] - middle[0])]
    _, limit, _ = tail_fit(middle, readings, taus=taus)
    if abs(limit - readings[-1]) > 0.005 * readings[-1]:
        raise BenchError(f"the carrier is still {(limit - readings[-1]) / 1e6:+.1f} MHz from its fitted limit")
    return limit, limit - readings[-1]


def last_before(later, earlier):
    """For each time in later, the latest time in earlier before it."""
    index = np.searchsorted(earlier, later) - 1
    if np.any(index < 0):
        raise BenchError("an edge has no earlier edge in the stage before it")
    return earlier[index]


def divider_delay(time, tank, clock, toggle, output, fb, start, vdd):
    """fb edge less the tank edge that started it, traced back one stage at a time:
    fb rises on the first cell's output, which rises when its T latch falls, which
    follows the buffered clock, which follows the tank."""
    keep = time >= start
    time, tank, clock, toggle, output, fb = (column[keep] for column in (time, tank, clock, toggle, output, fb))
    middle = (toggle.max() + toggle.min()) / 2
    fb_edges = rising_edges(time, fb, vdd / 2)[1:]
    if len(fb_edges) < 1:
        raise BenchError("no fb edge in the window")
    stage = last_before(fb_edges, rising_edges(time, output, vdd / 2))
    stage = last_before(stage, rising_edges(time, -toggle, -middle))
    stage = last_before(stage, rising_edges(time, clock, 0.0))
    stage = last_before(stage, rising_edges(time, tank, 0.0))
    return float(np.mean(fb_edges - stage))


def swing_time(time, tank, kick, share=0.9):
    """Time from the kick until the tank's cycle peaks reach share of their final value."""
    keep = time >= kick
    time, tank = time[keep], tank[keep]
    peaks = np.flatnonzero((tank[1:-1] > tank[:-2]) & (tank[1:-1] >= tank[2:])) + 1
    peaks = peaks[tank[peaks] > 0]
    final = np.median(tank[peaks][-20:])
    reached = peaks[tank[peaks] >= share * final]
    if len(reached) == 0:
        raise BenchError("the tank swing never settles")
    return float(time[reached[0]] - kick)


class Oscillator:
    def __init__(self, mode, context):
        self.mode = mode
        self.setting = MODES[mode]
        self.context = context
        self.target = self.setting["n"] * FREF
        self.runs = 0
        self.drift = 0.0

    def run(self, code, vi, vp, searching=False, keep=False, measure=False):
        """One transistor run with vi and vp held."""
        self.runs += 1
        name = f"fit_{self.mode}_{self.runs}"
        # the divider needs two fb edges after the first quarter of the run, so the Kvp run
        # is longer, and its frequency is read over the same length as every other run
        length = self.setting["length"]
        stop = self.setting["delay_length"] if keep else length
        bits = [(code >> bit) & 1 for bit in range(3)]
        text = render("settle_fit.sp", dict(self.context, high=self.setting["high"], b0=bits[0], b1=bits[1],
                                            b2=bits[2], vi=vi, vp=vp, measure=int(measure),
                                            step=self.setting["step"], stop=stop, out=f"{name}.txt"))
        figures = ngspice(name, text, expect=("vcm_v", "cvp_f", "cvi_f") if measure else ("vcm_v",))
        data = read_columns(f"{name}.txt", 6, rows=1000)
        same = data[:, 0] <= length
        figures["frequency"], remainder = frequency(data[same, 0], data[same, 1], FIT_FROM)
        if not searching:
            self.drift = max(self.drift, abs(remainder))
        print(f"# {self.mode} code {code} vi {vi:.4f} V vp {vp:.4f} V: {figures['frequency'] / 1e9:.6f} GHz, "
              f"{remainder / 1e6:+.3f} MHz beyond the last reading")
        return figures, data if keep else None

    def search(self):
        """Bank code nearest the channel with vi and vp at vcm, as the band search finds it."""
        measured = {}
        held = {}
        code = 4
        self.vcm = 0.9
        for _ in range(SEARCH_RUNS):
            figures = self.run(code, self.vcm, self.vcm, searching=True)[0]
            measured[code] = figures["frequency"]
            held[code] = self.vcm
            self.vcm = figures["vcm_v"]
            fast = [c for c in measured if measured[c] >= self.target]
            slow = [c for c in measured if measured[c] < self.target]
            if fast and slow and min(slow) == max(fast) + 1:
                pair = (max(fast), min(slow))
                self.code = min(pair, key=lambda c: abs(measured[c] - self.target))
                break
            if not slow and 7 in measured or not fast and 0 in measured:
                self.code = 7 if not slow else 0
                break
            codes = sorted(measured)
            nearest = min(measured, key=lambda c: abs(measured[c] - self.target))
            if len(codes) > 1:
                step = (measured[codes[0]] - measured[codes[-1]]) / (codes[-1] - codes[0])
                # well inside half a step, no neighbour can be nearer
                if abs(measured[nearest] - self.target) < 0.3 * step:
                    self.code = nearest
                    break
            else:
                step = self.setting["bank_step"] * self.target
            guess = int(round(nearest + (measured[nearest] - self.target) / max(step, 1e6)))
            low = max(fast) + 1 if fast else 0
            high = min(slow) - 1 if slow else 7
            code = int(np.clip(guess, low, high))
        else:
            raise BenchError(f"{self.mode}: no bank code found in {SEARCH_RUNS} runs")
        # the first run held vi and vp at 0.9 V before vcm was known, so it only guides the next step
        self.guide = (held[self.code], measured[self.code])
        self.points = [self.guide] if abs(held[self.code] - self.vcm) < 1e-4 else []

    def tune(self):
        """A few vi points around the lock value on that code; vi0 and Kvi from the pair that brackets it."""
        vi_guide, f_guide = self.guide
        vi_first = float(np.clip(vi_guide + (self.target - f_guide) / self.setting["kvi_guess"], *VI_RANGE))
        self.points.append((vi_first, self.run(self.code, vi_first, self.vcm)[0]["frequency"]))
        for _ in range(VI_RUNS):
            points = sorted(self.points)
            volts, hertz = np.array(points).T
            if np.any(np.diff(hertz) <= 0):
                raise BenchError(f"{self.mode}: frequency does not rise with vi: {points}")
            inside = np.flatnonzero((hertz[:-1] <= self.target) & (hertz[1:] >= self.target))
            if len(inside) and volts[inside[0] + 1] - volts[inside[0]] <= VI_BRACKET:
                break

            # next point just beyond the secant estimate, on the far side from the nearest reading
            readings = self.points if len(self.points) > 1 else self.points + [self.guide]
            (v_near, f_near), (v_other, f_other) = sorted(readings, key=lambda p: abs(p[1] - self.target))[:2]
            estimate = v_near + (self.target - f_near) * (v_near - v_other) / (f_near - f_other)
            side = 1.0 if estimate >= v_near else -1.0
            vi_next = float(np.clip(estimate + side * np.clip(abs(estimate - v_near), 0.01, 0.03), *VI_RANGE))
            if min(abs(vi_next - v) for v, _ in self.points) < 0.005:
                if len(inside):
                    break
                raise BenchError(f"{self.mode}: vi search stalled at {vi_next:.4f} V")
            self.points.append((vi_next, self.run(self.code, vi_next, self.vcm)[0]["frequency"]))
        else:
            raise BenchError(f"{self.mode}: lock value not bracketed within {VI_RUNS} more runs")
        k = inside[0]
        self.kvi = (hertz[k + 1] - hertz[k]) / (volts[k + 1] - volts[k])
        self.vi0 = volts[k] + (self.target - hertz[k]) / self.kvi
        self.bracket = (volts[k], volts[k + 1])

    def gain_and_delay(self):
        """Kvp from a vp step at the bracket point nearest lock, divider delay and swing time from the same runs."""
        vi = min(self.bracket, key=lambda v: abs(v - self.vi0))
        base = dict(self.points)[vi]
        figures, data = self.run(self.code, vi, self.vcm + KVP_STEP_V, keep=True, measure=True)
        self.kvp = (figures["frequency"] - base) / KVP_STEP_V
        self.cvp = figures["cvp_f"]
        self.cvi = figures["cvi_f"]
        time = data[:, 0]
        self.div_delay = divider_delay(*data.T, time[-1] / 4, self.context["vdd"])
        self.startup = swing_time(time, data[:, 1], KICK_S)

    def fit(self):
        self.search()
        self.tune()
        self.gain_and_delay()
        return self


# SETTLING RUN
def place_divider(osc, context, name):
    """Short pass with the pumps off: the phase offset that lines DIV up with REF, and the
    time of the first REF edge after PUMPS_AT."""
    values = settle_values(osc, context, phase0=0.0, pumps_on=0, stop=PUMPS_AT + 1.5 * PERIOD, name=name)
    ngspice(name, render("settle_loop.sp", values))
    data = read_columns(f"{name}.txt", 8, rows=100)
    time, ref, fb = data[:, 0], data[:, 1], data[:, 2]
    vdd = context["vdd"]
    ref_edges = rising_edges(time, ref, vdd / 2)
    fb_edges = rising_edges(time, fb, vdd / 2)
    if not len(fb_edges) or not np.any(ref_edges >= PUMPS_AT):
        raise BenchError(f"{name}: no REF or DIV edge to place")
    ref_edge = ref_edges[ref_edges >= PUMPS_AT][0]
    fb_edge = fb_edges[np.argmin(np.abs(fb_edges - ref_edge))]
    n = osc.setting["n"]
    return float(-((osc.target * (ref_edge - fb_edge)) % n)), ref_edge


def settle_values(osc, context, phase0, pumps_on, stop, name, vi_start=None, small_at=1.0, step_at=1.0,
                  small_s=0.0, step_s=0.0):
    trim = osc.trim
    return dict(header=context["header"], netlist=context["netlist"], root=context["root"],
                n=osc.setting["n"], f0=osc.target, kvp=osc.kvp, kvi=osc.kvi, vi0=osc.vi0, vp0=osc.vcm,
                vi_start=osc.vi0 if vi_start is None else vi_start,
                cvp=osc.cvp, cvi=osc.cvi, div_delay=osc.div_delay, phase0=phase0, pumps_at=PUMPS_AT,
                pumps_on=pumps_on, trim0=trim & 1, trim1=trim >> 1, small_at=small_at, small_s=small_s,
                step_at=step_at, step_s=step_s, step="1p", stop=stop, tmax=context["tmax"], out=f"{name}.txt")


def level(errors):
    """Mean of the last two compared edges, one even and one odd, because the tspc_div2
    on REF moves alternate edges by about 2 ps."""
    errors = np.asarray(errors, float)
    if len(errors) < 2 or not np.all(np.isfinite(errors[-2:])):
        raise BenchError(f"{len(errors)} compared edges before a step, need two")
    return float(errors[-2:].mean())


def split_at_steps(ref_times, errors, small_at, step_at, small_s=SMALL_STEP_S, step_s=STEP_S):
    """The compared edges before the small step, between the steps and after the large one,
    each step checked against the jump it makes in DIV - REF."""
    ref_times, errors = np.asarray(ref_times, float), np.asarray(errors, float)
    windows = [ref_times < small_at, (ref_times >= small_at) & (ref_times < step_at), ref_times >= step_at]
    lead, small, large = ((ref_times[keep], errors[keep]) for keep in windows)
    if len(small[1]) < SMALL_CYCLES - 2 or len(large[1]) < SETTLE_CYCLES - 2:
        raise BenchError(f"only {len(small[1])} and {len(large[1])} compared edges after the steps")
    for before, after, size in ((lead[1], small[1], small_s), (small[1], large[1], step_s)):
        jump = after[0] - level(before)
        if abs(jump - size) > max(0.2 * size, 5e-12):
            raise BenchError(f"a step moves DIV by {jump * 1e12:.1f} ps, not {size * 1e12:.0f} ps")
    return lead, small, large


def settling_run(osc, context, lock):
    """The loop starts at its lock state from the transfer run with the pumps enabled at
    PUMPS_AT. DIV steps SMALL_STEP_S late after LEAD_CYCLES and STEP_S late SMALL_CYCLES
    later, each a quarter period before a REF edge."""
    mode = osc.mode
    small_edge = osc.first_edge + LEAD_CYCLES * PERIOD
    step_edge = small_edge + SMALL_CYCLES * PERIOD
    small_at, step_at = small_edge - PERIOD / 4, step_edge - PERIOD / 4
    name = f"settle_{mode}"
    values = settle_values(osc, context, phase0=osc.phase0 - osc.target * lock["error"], pumps_on=1,
                           stop=step_edge + (SETTLE_CYCLES - 0.5) * PERIOD, name=name, vi_start=lock["vi"],
                           small_at=small_at, step_at=step_at, small_s=SMALL_STEP_S, step_s=STEP_S)
    ngspice(name, render("settle_loop.sp", values))
    data = read_columns(f"{name}.txt", 8, rows=1000)
    time, ref, fb, vi, vp, up, down, vcm = data.T
    vdd = context["vdd"]
    ref_times, errors = phase_errors(rising_edges(time, ref, vdd / 2), rising_edges(time, fb, vdd / 2), PERIOD)
    lead, small, large = split_at_steps(ref_times, errors, small_at, step_at)
    overlap = reset_overlap(time, up, down, vdd, time[-1] - 5 * PERIOD)
    for label, (times, window) in (("small", small), ("large", large)):
        np.savetxt(f"{name}_{label}_phase.txt", np.column_stack([times, window]), header="ref_edge_s div_minus_ref_s")
    late = time > time[-1] - 10 * PERIOD
    return dict(lead=lead, small=small, large=large, ref_times=large[0], errors=large[1],
                small_before=level(lead[1]) - lock["error"], before=level(small[1]) - lock["error"],
                overlap=overlap, vi_end=float(vi[late].mean()), vcm=float(vcm[late].mean()))


def check_start(mode, distance, limit=BEFORE_LIMIT_S):
    """A small step taken before the loop has settled would be judged against the wrong start."""
    if not np.isfinite(distance) or abs(distance) > limit:
        raise BenchError(f"{mode}: the loop was {distance * 1e12:+.2f} ps from its static error when the "
                         f"small step came, more than {limit * 1e12:.0f} ps")


def step_figures(times, errors, start):
    """Time from the first edge after a step to the first crossing of start, the level
    the loop held before the step, and the largest excursion beyond it after that crossing.
    The crossing time is interpolated between edges. Without a crossing both are None."""
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if len(errors) < 4 or len(times) != len(errors) or not np.all(np.isfinite(errors)):
        raise BenchError(f"{len(errors)} finite edges after the step, need at least four")
    offset = errors - start
    if offset[0] <= 0:
        raise BenchError(f"the first edge after the step is {offset[0] * 1e12:.1f} ps from the level before it")
    crossed = np.flatnonzero(offset <= 0)
    if not len(crossed):
        return None, None
    k = crossed[0]
    crossing = times[k - 1] + (times[k] - times[k - 1]) * offset[k - 1] / (offset[k - 1] - offset[k])
    return float(crossing - times[0]), float(offset[k:].min())


def reset_overlap(time, up, down, vdd, start):
    """Mean width of the shorter of UP and DN over the pulses after start."""
    widths = []
    for signal in (up, down):
        rise = rising_edges(time, signal, vdd / 2)
        fall = rising_edges(time, -signal, -vdd / 2)
        rise = rise[rise >= start]
        pulses = [fall[fall > edge][0] - edge for edge in rise if np.any(fall > edge)]
        if not pulses:
            raise BenchError("no UP or DN pulse at the end of the settling run")
        widths.append(np.mean(pulses))
    return float(min(widths))


def lock_state(osc, table, r_ohm, span_s=20e-12):
    """From the transfer table: the static phase error at which cp_int nets no charge,
    cp_prop's net charge there, the vi that then holds the fitted oscillator on the channel
    with vp off its rest level, and each pump's charge slope near that error (A)."""
    errors, charge_p, charge_i = np.array(table).T
    error = zero_crossing(list(zip(errors, charge_i)))
    prop = float(np.interp(error, errors, charge_p))
    near = np.abs(errors - error) <= span_s
    if near.sum() < 2:
        raise BenchError(f"fewer than two transfer levels within {span_s * 1e12:.0f} ps of the static error")
    slope_p = np.polyfit(errors[near], charge_p[near], 1)[0]
    slope_i = np.polyfit(errors[near], charge_i[near], 1)[0]
    return dict(error=error, prop_charge=prop, vi=osc.vi0 - osc.kvp / osc.kvi * prop * FREF * r_ohm,
                slope=float(slope_i), slope_p=float(slope_p))


def transfer(osc, context, vp, vi):
    """The front end and both pumps with vp and vi held, DIV stepped through TRANSFER_LEVELS_PS."""
    name = f"transfer_{osc.mode}"
    # the reference buffer's coupling capacitor is still settling over the first cycles
    first_edge = osc.first_edge + TRANSFER_LEAD * PERIOD
    late = staircase(TRANSFER_LEVELS_PS, first_edge, cycles=TRANSFER_CYCLES)
    stop = first_edge + (len(TRANSFER_LEVELS_PS) * TRANSFER_CYCLES - 0.5) * PERIOD + 0.2e-9
    values = dict(header=context["header"], netlist=context["netlist"], root=context["root"],
                  n=osc.setting["n"], f0=osc.target, phase0=osc.phase0, div_delay=osc.div_delay, vp=vp, vi=vi,
                  trim0=osc.trim & 1, trim1=osc.trim >> 1,
                  late=" ".join(f"{t:.6e} {level:.6g}" for t, level in late), step="1p", stop=stop,
                  tmax=context["tmax"], out=f"{name}.txt")
    ngspice(name, render("settle_transfer.sp", values))
    data = read_columns(f"{name}.txt", 7, rows=1000)
    time, ref, fb, current_p, current_i = data[:, :5].T
    charge_p = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current_p[1:] + current_p[:-1]) / 2)])
    charge_i = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current_i[1:] + current_i[:-1]) / 2)])
    rows = cycle_charges(time, ref, fb, charge_p, charge_i, context["vdd"], first_edge - PERIOD / 4)
    # both periods of a level are kept, one even and one odd, because clk_ctl makes them differ
    return transfer_table(rows, cycles=TRANSFER_CYCLES, settled_from=0)


# MODEL
def read_step_table(path, rows=10):
    """step_tb's output: a header line, then ref_edge_s and div_minus_ref_s on each line."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BenchError(f"{path}: {error}") from None
    if not lines or lines[0] != ["ref_edge_s", "div_minus_ref_s"]:
        raise BenchError(f"{path}: no ref_edge_s div_minus_ref_s header")
    try:
        data = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise BenchError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 or len(data) < rows:
        raise BenchError(f"{path}: expected two columns and at least {rows} rows")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise BenchError(f"{path}: non-finite values or edges not in order")
    return data


def model_error_pct(model, run):
    """100 |e_model - e_run| / |e_run| over the run's edges from the step, paired by index."""
    model, run = np.asarray(model, float), np.asarray(run, float)
    if len(run) < 2 or not np.all(np.isfinite(run)):
        raise BenchError("the run has too few edges")
    if len(model) < len(run) or not np.all(np.isfinite(model[:len(run)])):
        raise BenchError(f"the model gives {len(model)} edges for the run's {len(run)}")
    norm = np.sqrt(np.sum(run ** 2))
    if norm == 0:
        raise BenchError("the run's error is zero throughout")
    return float(100 * np.sqrt(np.sum((model[:len(run)] - run) ** 2)) / norm)


STATIC_LINE = re.compile(r"static error (-?[\d.]+) ps")


def run_step_tb(path, osc, step_s, count, out):
    """step_tb from lock on the file at path; DIV - REF per edge from the step and the model's static error."""
    if os.path.exists(out):
        os.remove(out)
    tstop_ns = (osc.startup + (count + 3) * PERIOD) * 1e9 + 50
    command = ["vvp", "-n", "step_tb.vvp", f"+params={path}", f"+mode={osc.mode}", f"+n={osc.setting['n']}",
               f"+code={osc.code}", f"+trim={osc.trim}", f"+step_ps={step_s * 1e12:.0f}", f"+tstop_ns={tstop_ns:.0f}",
               f"+out={out}"]
    simulated = subprocess.run(command, capture_output=True, text=True)
    log = simulated.stdout + simulated.stderr
    if simulated.returncode != 0:
        raise BenchError(f"step_tb ({osc.mode}) failed: {log.strip()[-400:]}")
    found = STATIC_LINE.search(log)
    if not found:
        raise BenchError(f"step_tb ({osc.mode}) printed no static error")
    static = float(found.group(1)) * 1e-12
    data = read_step_table(out)
    if len(data) < count:
        raise BenchError(f"step_tb ({osc.mode}) gives {len(data)} edges for the run's {count}")
    if abs(data[0, 1] - static - step_s) > max(0.1 * step_s, 2e-12):
        raise BenchError(f"step_tb ({osc.mode}) starts {(data[0, 1] - static) * 1e12:.1f} ps from its static "
                         f"error, not at the {step_s * 1e12:.0f} ps step")
    return data[:count, 0] - data[0, 0], data[:count, 1], static


def alternation(errors, count=10):
    """Amplitude a of the a (-1)^k part of the last count edges, k counted from the first
    edge, as the tspc_div2 load on REF moves alternate REF edges."""
    errors = np.asarray(errors, float)
    if len(errors) < count or count < 2 or count % 2 or not np.all(np.isfinite(errors)):
        raise BenchError(f"{len(errors)} finite edges, need at least {count} to read the alternation")
    signs = (-1.0) ** np.arange(len(errors))
    tail = errors[-count:]
    return float(np.mean(signs[-count:] * (tail - tail.mean())))


def model_step(oscillators, pumps, results):
    testbench = os.path.join(ROOT, "benches", "step_tb.sv")
    if not os.path.isfile(testbench):
        raise BenchError("benches/step_tb.sv is missing, so the model step cannot run")
    sources = [*sorted(glob.glob(os.path.join(ROOT, "rtl", "*.sv"))),
               *sorted(glob.glob(os.path.join(ROOT, "model", "*.sv"))), testbench]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", "step_tb.vvp", "-s", "step_tb", *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise BenchError(f"iverilog failed: {compiled.stderr.strip()[:400]}")
    tune = {(osc.mode, osc.code): sorted(osc.points) for osc in oscillators.values()}
    figures = {}
    for mode, osc in oscillators.items():
        run = results[mode]
        values = dict(fref_hz=FREF, vcm_v=pumps["vcm_v"], r_ohm=pumps["r_ohm"],
                      c2_f=pumps["c2_f"] + osc.cvp, cint_f=pumps["cint_f"] + osc.cvi,
                      pfd_reset_s=run["overlap"], div_delay_s=osc.div_delay,
                      window_late_s=WINDOW_S, window_early_s=WINDOW_S,
                      kvp_hz_per_v={m: o.kvp for m, o in oscillators.items()},
                      startup_s={m: o.startup for m, o in oscillators.items()})
        path = f"model_params_{mode}.txt"
        write_params(path, values, tune, pumps["ip"], pumps["ii"], "benches/settle.py", all_codes=False,
                     charge=dict(qp=run["charge"]["qp"], qi=run["charge"]["qi"]),
                     slopes=dict(slope_p=run["slope_p"], slope_i=run["slope_i"], static_error_s=run["static_error"]))

        # 300 PS STEP
        count = len(run["errors"])
        _, model, _ = run_step_tb(path, osc, STEP_S, count, f"model_step_{mode}.txt")
        figures[mode] = model_error_pct(model, run["errors"])
        # the same with each response less its own mean over the last ten edges, for reading only
        shifted = model - model[-10:].mean()
        figures[f"{mode}_without_offsets"] = model_error_pct(shifted, run["errors"] - run["errors"][-10:].mean())

        # 20 PS STEP
        times, errors = run["small"]
        model_times, model, static = run_step_tb(path, osc, SMALL_STEP_S, len(errors), f"model_small_{mode}.txt")
        figures[f"{mode}_small"] = model_error_pct(model, errors)
        # the run less its alternate-edge part, which the model's ideal reference does not have, for reading only
        swing = alternation(errors)
        figures[f"{mode}_alternation"] = swing
        figures[f"{mode}_small_without_alternation"] = model_error_pct(
            model, errors - swing * (-1.0) ** np.arange(len(errors)))
        figures[f"{mode}_small_model_step"] = step_figures(model_times, model, static)
    return figures


# PUMPS AND FILTER
def pump_table(label):
    up = read_columns(f"pumps_{label}_up.txt", 2, rows=5)
    down = read_columns(f"pumps_{label}_dn.txt", 2, rows=5)
    if up.shape != down.shape or not np.allclose(up[:, 0], down[:, 0]) or np.any(up[:, 1] <= 0) \
            or np.any(down[:, 1] <= 0):
        raise BenchError(f"{label}: up and down sweeps disagree or a current is not positive")
    return [(float(v), float(i_up), float(i_down)) for v, i_up, i_down in zip(up[:, 0], up[:, 1], down[:, 1])]


def pumps_and_filter(context):
    """Filter values, the cp_int table and a cp_prop table for every trim, keyed by trim."""
    figures = ngspice("pumps", render("settle_pumps.sp", dict(context, out="pumps")),
                      expect=("vcm_v", "r_ohm", "vcm_ohm", "c2_f", "cint_f"))
    return dict(figures, ii=pump_table("ii"), ip={trim: pump_table(f"ip{trim}") for trim in range(4)})


def print_tail(mode, run):
    errors, times = run["errors"], run["ref_times"]
    tail = times >= times[0] + (times[-1] - times[0]) / 2
    tau, final, rms = tail_fit(times[tail], errors[tail])
    last, before = np.abs(errors[-10:]).mean(), np.abs(errors[-20:-10]).mean()
    state = "still falling" if last < 0.9 * before else "no longer falling"
    print(f"# {mode}: mean |error| {before * 1e12:.1f} ps, then {last * 1e12:.1f} ps over the last "
          f"ten cycles ({state})")
    # a tail that is already flat drives the fitted time constant to an end of its search range
    if 11e-9 < tau < 19e-6:
        print(f"{mode}_tail_tau_ns = {tau * 1e9:.1f}")
        print(f"{mode}_converged_error_ps = {final * 1e12:.2f}")
        print(f"# {mode}: second half of the record decays with {tau * 1e9:.0f} ns toward "
              f"{final * 1e12:.1f} ps ({rms * 1e12:.1f} ps rms about the fit)")
    else:
        spread = np.ptp(errors[tail])
        print(f"{mode}_tail_spread_ps = {spread * 1e12:.2f}")
        print(f"# {mode}: no decaying tail in the second half of the record, which stays within "
              f"{spread * 1e12:.1f} ps about {errors[tail].mean() * 1e12:.1f} ps")


def print_step_figures(label, figures):
    crossing, overshoot = figures
    if crossing is None:
        print(f"# {label}: no crossing of the level before the step within the window")
        return
    print(f"{label}_crossing_ns = {crossing * 1e9:.1f}")
    print(f"{label}_overshoot_ps = {overshoot * 1e12:.2f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    supply = os.environ.get("SIGNOFF_VDD")
    if not (folder and header and netlist and supply):
        raise SystemExit("settle: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    trims = controller_trims()
    os.chdir(folder)
    vdd = float(supply)
    context = dict(header=header, netlist=netlist, root=ROOT, vdd=vdd, tmax="20p")
    stages = dict(fit=0.0, pumps=0.0, transfer=0.0, settle=0.0, model=0.0)
    current = ["fit", cpu_seconds()]

    def stage(name):
        now = cpu_seconds()
        stages[current[0]] += now - current[1]
        current[:] = [name, now]

    try:
        # FIT
        oscillators = {}
        results = {}
        for mode in MODES:
            osc = Oscillator(mode, context).fit()
            osc.trim = trims[mode]
            oscillators[mode] = osc
            print(f"{mode}_code = {osc.code}")
            print(f"{mode}_trim = {osc.trim}")
            print(f"{mode}_vi0_v = {osc.vi0:.4f}")
            print(f"{mode}_kvi_mhz_per_v = {osc.kvi / 1e6:.1f}")
            print(f"{mode}_kvp_mhz_per_v = {osc.kvp / 1e6:.1f}")
            print(f"{mode}_div_delay_ps = {osc.div_delay * 1e12:.1f}")
            print(f"{mode}_fit_drift_mhz = {osc.drift / 1e6:.3f}")
            print(f"{mode}_fit_runs = {osc.runs}")
        stage("pumps")
        pumps = pumps_and_filter(context)
        for mode, osc in oscillators.items():
            # TRANSFER AND LOCK STATE
            stage("transfer")
            osc.phase0, osc.first_edge = place_divider(osc, context, f"place_{mode}")
            table = transfer(osc, context, osc.vcm, osc.vi0)
            lock = lock_state(osc, table, pumps["r_ohm"])
            ip_up = up_down_current(pumps["ip"][osc.trim], osc.vcm)[0]
            ii_up = up_down_current(pumps["ii"], osc.vi0)[0]
            print(f"{mode}_static_error_ps = {lock['error'] * 1e12:.2f}")
            print(f"{mode}_prop_charge_fc = {lock['prop_charge'] * 1e15:.2f}")
            print(f"{mode}_charge_gain = {lock['slope'] / ii_up:.3f}")
            print(f"{mode}_prop_charge_gain = {lock['slope_p'] / ip_up:.3f}")
            print(f"{mode}_prop_ua = {ip_up * 1e6:.1f}")
            print(f"{mode}_vi_start_v = {lock['vi']:.4f}")

            # SETTLING RUN
            stage("settle")
            run = settling_run(osc, context, lock)
            qp, qi = excess_charge(table, run["overlap"], pumps["ip"][osc.trim], pumps["ii"], osc.vcm, osc.vi0)
            run.update(transfer=table, charge=dict(qp={osc.trim: qp}, qi=qi), static_error=lock["error"],
                       slope_p={osc.trim: lock["slope_p"]}, slope_i=lock["slope"])
            results[mode] = run
            errors = run["errors"]
            print(f"{mode}_small_before_step_ps = {run['small_before'] * 1e12:.2f}")
            check_start(mode, run["small_before"])
            print(f"{mode}_before_step_ps = {run['before'] * 1e12:.2f}")
            print(f"{mode}_initial_ps = {errors[0] * 1e12:.1f}")
            print(f"{mode}_settled_ps = {settled(errors) * 1e12:.2f}")
            print(f"{mode}_reset_overlap_ps = {run['overlap'] * 1e12:.1f}")
            print(f"{mode}_vi_end_from_vi0_mv = {(run['vi_end'] - osc.vi0) * 1e3:.2f}")
            print_step_figures(f"{mode}_small", step_figures(*run["small"], level(run["lead"][1])))
            print_tail(mode, run)

        print(f"r_with_vcm_kohm = {pumps['r_ohm'] / 1e3:.3f}")
        print(f"vcm_source_kohm = {pumps['vcm_ohm'] / 1e3:.3f}")
        print(f"c2_pf = {pumps['c2_f'] * 1e12:.4f}")
        print(f"cint_pf = {pumps['cint_f'] * 1e12:.3f}")

        # MODEL
        stage("model")
        figures = model_step(oscillators, pumps, results)
        for mode in oscillators:
            print(f"{mode}_model_error_pct = {figures[mode]:.2f}")
            print(f"{mode}_model_error_without_offsets_pct = {figures[mode + '_without_offsets']:.2f}")
            print(f"{mode}_small_step_error_pct = {figures[mode + '_small']:.2f}")
            print(f"{mode}_ref_alternation_ps = {figures[mode + '_alternation'] * 1e12:.2f}")
            print(f"{mode}_small_step_error_without_alternation_pct = "
                  f"{figures[mode + '_small_without_alternation']:.2f}")
            print_step_figures(f"{mode}_small_model", figures[mode + "_small_model_step"])
    except (BenchError, TransferError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    finally:
        stage("model")
        for name, seconds in stages.items():
            print(f"{name}_cpu_s = {seconds:.1f}")
        print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
