#!/usr/bin/env python3
"""Dual-path charge-pump loop: open loop, crossover, bandwidth, margin and step responses."""

import argparse
import math
import re
import sys
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np
from scipy import optimize, signal

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fit  # noqa: E402
import params  # noqa: E402


@dataclass(frozen=True)
class LoopParameters:
    n: int                  # feedback divide ratio
    kvp: float              # proportional oscillator gain, Hz/V
    kvi: float              # integral oscillator gain, Hz/V
    ip: float               # proportional pump current, A
    ii: float               # integral pump current, A
    r: float                # loop filter resistor, ohm
    c2: float               # ripple capacitance on vp, varactors included, F
    c_int: float            # integral capacitor, F
    f_ref: float            # comparison frequency, Hz
    delay: bool = True      # half-period sampling delay of the PFD

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if field.name == "delay":
                if not isinstance(value, bool):
                    raise TypeError("delay must be a bool")
                continue
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TypeError(f"{field.name} must be a number, got {value!r}")
            if not math.isfinite(value):
                raise ValueError(f"{field.name} must be finite, got {value!r}")
        if self.n < 1 or int(self.n) != self.n:
            raise ValueError(f"n must be a positive integer, got {self.n!r}")
        for name in ("kvp", "ip", "r", "f_ref"):
            if getattr(self, name) <= 0:
                raise ValueError(f"{name} must be positive")
        for name in ("kvi", "ii", "c2"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} must not be negative")
        if self.kvi * self.ii > 0 and self.c_int <= 0:
            raise ValueError("c_int must be positive when the integral path is on")

    @classmethod
    def from_dict(cls, values):
        names = {field.name for field in fields(cls)}
        unknown = set(values) - names
        if unknown:
            raise KeyError(f"unknown loop parameters: {sorted(unknown)}")
        missing = {name for name in names if name != "delay"} - set(values)
        if missing:
            raise KeyError(f"missing loop parameters: {sorted(missing)}")
        return cls(**values)

    def replace(self, **changes):
        values = {field.name: getattr(self, field.name) for field in fields(self)}
        values.update(changes)
        return LoopParameters(**values)


# MODES
COMMON = dict(ip=320e-6, ii=60e-6, r=10e3, c2=1.1e-12 + 0.35e-12, c_int=20e-12, f_ref=150e6)
MODES = {
    "high": LoopParameters(n=32, kvp=150e6, kvi=300e6, **COMMON),
    "low": LoopParameters(n=16, kvp=75e6, kvi=150e6, **COMMON),
}


# OPEN AND CLOSED LOOP
def open_loop(p, f):
    """Open-loop gain T at frequency f (Hz), complex."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    proportional = p.kvp * p.ip * p.r / (1 + s * p.r * p.c2)
    integral = p.kvi * p.ii / (s * p.c_int) if p.kvi * p.ii > 0 else 0
    delay = np.exp(-s / (2 * p.f_ref)) if p.delay else 1
    return (proportional + integral) * delay / (p.n * s)


def closed_loop(p, f):
    """Output phase over reference phase, N T / (1 + T)."""
    t = open_loop(p, f)
    return p.n * t / (1 + t)


def _bracket_root(function, low, high, points=400):
    grid = np.logspace(math.log10(low), math.log10(high), points)
    values = np.array([function(x) for x in grid])
    sign_change = np.nonzero(np.diff(np.sign(values)) != 0)[0]
    if len(sign_change) == 0:
        raise ArithmeticError("no crossing between {:g} and {:g} Hz".format(low, high))
    k = sign_change[0]
    return optimize.brentq(function, grid[k], grid[k + 1], xtol=1e-6, rtol=1e-12)


def crossover(p):
    """Unity-gain frequency of T, Hz."""
    return _bracket_root(lambda f: abs(open_loop(p, f)) - 1, 1e2, p.f_ref)


def phase_margin(p):
    """180 degrees plus the phase of T at the crossover."""
    phase = np.degrees(np.angle(open_loop(p, crossover(p))))
    return 180 + (phase if phase <= 0 else phase - 360)


def bandwidth(p):
    """Closed-loop -3 dB frequency of N T / (1 + T), relative to its value N at DC, Hz."""
    target = p.n / math.sqrt(2)
    upper = p.f_ref / 2
    return _bracket_root(lambda f: target - abs(closed_loop(p, f)), 1e2, upper, points=800)


def peaking_db(p):
    f = np.logspace(2, math.log10(p.f_ref / 2), 2000)
    return 20 * math.log10(np.max(np.abs(closed_loop(p, f))) / p.n)


# FITTED VALUES
def controller_trims(path=Path(__file__).resolve().parents[1] / "rtl" / "spectrumpair_ctrl.sv"):
    """cp_prop trim of each mode, as the controller's TRIM_HIGH and TRIM_LOW set it."""
    text = Path(path).read_text()
    trims = {}
    for mode in ("high", "low"):
        match = re.search(rf"TRIM_{mode.upper()}\s*=\s*2'b([01]{{2}})", text)
        if not match:
            raise ValueError(f"{path}: no TRIM_{mode.upper()}")
        trims[mode] = int(match.group(1), 2)
    return trims


def lock_point(values, mode, n, code, kvp=None, trim=None):
    """Lock vi and loop parameters of one code from a fitted parameter set.

    Kvi is the slope of the tuning segment that holds the lock vi. Ip and Ii are the pumps'
    measured charge slopes near the static error, cp_prop's at trim (the controller's trim
    of the mode by default), because the loop in lock runs on those and not on the DC
    currents. kvp overrides the file's per-mode value.
    """
    trim = controller_trims()[mode] if trim is None else trim
    if trim not in (0, 1, 2, 3):
        raise ValueError(f"trim must be 0 to 3, got {trim!r}")
    f_ref = values["fref_hz"]
    vi = fit.lock_vi(values["tune"][(mode, code)], n * f_ref)
    return vi, LoopParameters(
        n=n,
        kvp=float(values["kvp_hz_per_v"][mode] if kvp is None else kvp),
        kvi=fit.local_slope(values["tune"][(mode, code)], vi),
        ip=params.prop_slope(values, trim),
        ii=params.int_slope(values),
        r=values["r_ohm"], c2=values["c2_f"], c_int=values["cint_f"], f_ref=f_ref)


def dc_currents(values, trim, vi):
    """Mean of up and down of cp_prop at vcm and trim, and of cp_int at vi (A)."""
    return (fit.pump_current(params.prop_table(values, trim), values["vcm_v"]),
            fit.pump_current(values["ii"], vi))


def serving_points(values, mode, n, trim=None):
    """(code, vi, LoopParameters) at the lock point of every code that reaches N f_ref."""
    codes = fit.serving_codes(values["tune"], mode, n * values["fref_hz"])
    if not codes:
        raise ValueError(f"no {mode} code reaches N = {n}")
    return [(code, *lock_point(values, mode, n, code, trim=trim)) for code in codes]


# TIME DOMAIN
def _rational_loop(p, pade_order=6):
    """Numerator and denominator of T(s) in s, with the delay as a Pade approximant."""
    k_prop = p.kvp * p.ip * p.r
    k_int = p.kvi * p.ii / p.c_int if p.kvi * p.ii > 0 else 0.0
    pole = [p.r * p.c2, 1.0] if p.c2 > 0 else [1.0]

    # Without the integral path the common factor s is cancelled, so the
    # error system has no pole-zero pair at the origin.
    if k_int > 0:
        num = np.polyadd([k_prop, 0.0], np.polymul([k_int], pole))
        den = np.polymul([p.n, 0.0, 0.0], pole)
    else:
        num = np.array([k_prop])
        den = np.polymul([p.n, 0.0], pole)

    if p.delay:
        delay_num, delay_den = _pade(1 / (2 * p.f_ref), pade_order)
        num = np.polymul(num, delay_num)
        den = np.polymul(den, delay_den)
    return num, den


def _pade(delay, order):
    coefficients = [math.factorial(2 * order - k) * math.factorial(order)
                    / (math.factorial(2 * order) * math.factorial(k) * math.factorial(order - k))
                    for k in range(order + 1)]
    num = np.array([c * (-delay) ** k for k, c in enumerate(coefficients)])[::-1]
    den = np.array([c * delay ** k for k, c in enumerate(coefficients)])[::-1]
    return num, den


def _error_system(p, extra_integrators):
    """1 / (1 + T), times 1/s^extra_integrators, as an LTI system."""
    num, den = _rational_loop(p)
    error_num = den
    error_den = np.polyadd(den, num)
    for _ in range(extra_integrators):
        error_den = np.polymul(error_den, [1.0, 0.0])
    return signal.lti(error_num, error_den)


def phase_step_error(p, step_s, t):
    """PFD edge error (DIV minus REF, s) after DIV is put step_s late at t = 0."""
    _, response = signal.step(_error_system(p, 0), T=np.asarray(t, dtype=float))
    return step_s * response


def frequency_step_error(p, step_hz, t):
    """PFD edge error (DIV minus REF, s) after the oscillator is put step_hz fast at t = 0.

    A faster oscillator moves DIV earlier, so a positive step gives a negative error.
    """
    ramp = step_hz / (p.n * p.f_ref)
    _, response = signal.step(_error_system(p, 1), T=np.asarray(t, dtype=float))
    return -ramp * response


def settling_time(t, error_s, tolerance_s):
    """Last time at which |error| exceeds tolerance, or 0 when it never does."""
    t = np.asarray(t)
    outside = np.nonzero(np.abs(np.asarray(error_s)) > tolerance_s)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] == len(t) - 1:
        raise ArithmeticError("error has not settled by the end of the time axis")
    return float(t[outside[-1] + 1])


def window_peak(t, error_s, stop_s, f_ref, cycles=10):
    """Largest |error| over the last cycles reference periods before stop_s."""
    t = np.asarray(t)
    inside = (t > stop_s - cycles / f_ref) & (t <= stop_s)
    if not np.any(inside) or t[-1] < stop_s:
        raise ArithmeticError("time axis does not reach {:g} s".format(stop_s))
    return float(np.max(np.abs(np.asarray(error_s)[inside])))


def lock_run_cases(p, step_s=300e-12, vi_offset_v=0.06, stops_s=(0.5e-6, 0.7e-6, 1.0e-6)):
    """Window peaks of the lock run cases: phase step, with vi off by either sign, and a dead cp_int."""
    t = np.linspace(0, max(stops_s) * 1.01, 200001)
    phase = phase_step_error(p, step_s, t)
    dead = p.replace(ii=0.0)
    cases = {"step": phase}
    for sign, label in ((1, "plus"), (-1, "minus")):
        step_hz = p.kvi * sign * vi_offset_v
        cases[f"vi_{label}"] = phase + frequency_step_error(p, step_hz, t)
        cases[f"dead_{label}"] = phase_step_error(dead, step_s, t) + frequency_step_error(dead, step_hz, t)
    return {name: {stop: window_peak(t, error, stop, p.f_ref) for stop in stops_s}
            for name, error in cases.items()}


def vi_start_table(p, offsets_v=(0.0, 0.01, 0.02, 0.04, 0.06), stops_s=(0.5e-6, 0.6e-6, 0.7e-6, 1.0e-6),
                   step_s=300e-12):
    """Window peak after a phase step, for each vi start error, at the worse of its two signs."""
    t = np.linspace(0, max(stops_s) * 1.01, 200001)
    phase = phase_step_error(p, step_s, t)
    table = {}
    for offset in offsets_v:
        ramp = frequency_step_error(p, p.kvi * offset, t)
        table[offset] = {stop: max(window_peak(t, phase + ramp, stop, p.f_ref),
                                   window_peak(t, phase - ramp, stop, p.f_ref))
                         for stop in stops_s}
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description="Dual-path loop numbers for both modes.")
    parser.add_argument("--settling", action="store_true",
                        help="also print the model's lock run figures (300 ps step, vi 60 mV off)")
    parser.add_argument("--params", help="fitted parameter file: print every serving code's lock point "
                                         "with the file's per-mode Kvp, in place of the planned values")
    parser.add_argument("--trim", type=int, help="cp_prop trim code with --params, in place of the controller's")
    args = parser.parse_args(argv)

    if args.params:
        values = params.read_params(args.params)
        for mode, n in (("high", 32), ("high", 31), ("low", 16)):
            for code, vi, p in serving_points(values, mode, n, args.trim):
                print(f"{mode}_n{n}_code{code}_vi_v = {vi:.4f}")
                print(f"{mode}_fc_mhz = {crossover(p) / 1e6:.4f}")
                print(f"{mode}_bw_mhz = {bandwidth(p) / 1e6:.4f}")
                print(f"{mode}_pm_deg = {phase_margin(p):.3f}")
        return 0

    for mode, p in MODES.items():
        print(f"{mode}_fc_mhz = {crossover(p) / 1e6:.4f}")
        print(f"{mode}_bw_mhz = {bandwidth(p) / 1e6:.4f}")
        print(f"{mode}_pm_deg = {phase_margin(p):.3f}")
        if not args.settling:
            continue

        t = np.linspace(0, 3e-6, 30001)
        phase = phase_step_error(p, 300e-12, t)
        for tolerance in (100, 10):
            print(f"{mode}_step_settle_{tolerance}ps_us = "
                  f"{settling_time(t, phase, tolerance * 1e-12) * 1e6:.4f}")
        for name, peaks in lock_run_cases(p).items():
            for stop, peak in peaks.items():
                label = f"{stop * 1e6:.1f}".replace(".", "p")
                print(f"{mode}_{name}_{label}us_ps = {peak * 1e12:.2f}")
        for offset, peaks in vi_start_table(p).items():
            for stop, peak in peaks.items():
                label = f"{stop * 1e6:.1f}".replace(".", "p")
                print(f"{mode}_vi_within_{offset * 1e3:.0f}mv_{label}us_ps = {peak * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
