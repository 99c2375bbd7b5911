#!/usr/bin/env python3
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from fe_widths import BenchError, read_waves as read_columns  # noqa: E402

PERIOD = 1 / 150e6
START_S = 3 * PERIOD
PULSE_AT_S = 1e-9
WIDTHS_PS = (40, 60, 80, 100, 120, 150, 200, 300, 400)
LONG_PS = 2000
COLUMNS = ("time", "v(up)", "v(dn)", "v(upb)", "v(dnb)", "i(vvp)", "i(vvi)")
# run file, cp_prop trim, cp_int output voltage
RUNS = (("pump_width_1.txt", "10", "0p5"), ("pump_width_2.txt", "01", "0p9"), ("pump_width_3.txt", "10", "1p3"))



def plan(widths=WIDTHS_PS):
    """Pulse of each reference cycle from START_S: up pulses, one empty cycle, down pulses,
    then one long pulse of each for the steady current."""
    return [("up", w) for w in widths] + [None] + [("dn", w) for w in widths] + [("up", LONG_PS), ("dn", LONG_PS)]


def charge(time, current):
    return np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])


def width(time, volts, start, stop, level):
    inside = (time >= start) & (time < stop)
    high = volts[inside] >= level
    t = time[inside]
    rise = np.flatnonzero(~high[:-1] & high[1:])
    fall = np.flatnonzero(high[:-1] & ~high[1:])
    if len(rise) == 0 and len(fall) == 0 and not high.any():
        return 0.0
    if len(rise) != 1 or len(fall) != 1 or fall[0] < rise[0]:
        raise BenchError(f"no single pulse between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    v = volts[inside]

    def at(k):
        return t[k] + (level - v[k]) * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    return float(at(fall[0]) - at(rise[0]))


def measure(waves, vdd, pulses=None):
    """Per pump: the width at vdd/2, net charge less the empty cycle's, and steady current of
    every up and down pulse. Charge is read over the whole cycle that holds the pulse."""
    pulses = pulses or plan()
    time = waves["time"]
    if time[-1] < START_S + len(pulses) * PERIOD - PERIOD / 2:
        raise BenchError("the run ends before the last pulse")
    charges = {"prop": charge(time, waves["i(vvp)"]), "int": charge(time, waves["i(vvi)"])}

    def cycle(k):
        return START_S + k * PERIOD + PULSE_AT_S - 0.5e-9, START_S + (k + 1) * PERIOD + PULSE_AT_S - 0.5e-9
    empty = pulses.index(None)
    base = {pump: np.diff(np.interp(cycle(empty), time, q))[0] for pump, q in charges.items()}
    result = {pump: {"up": [], "dn": []} for pump in charges}
    steady = {pump: {} for pump in charges}
    for k, item in enumerate(pulses):
        if item is None:
            continue
        side, nominal = item
        start, stop = cycle(k)
        measured = width(time, waves[f"v({side})"], start, stop, vdd / 2)
        peak = float(waves[f"v({side})"][(time >= start) & (time < stop)].max())
        for pump, q in charges.items():
            if nominal == LONG_PS:
                middle = START_S + k * PERIOD + PULSE_AT_S + nominal * 1e-12 / 2
                current = waves["i(vvp)" if pump == "prop" else "i(vvi)"]
                steady[pump][side] = abs(float(np.mean(current[(time > middle - 200e-12) & (time < middle + 200e-12)])))
            else:
                net = np.diff(np.interp((start, stop), time, q))[0] - base[pump]
                result[pump][side].append((measured, abs(float(net)), peak))
    return result, steady


def slopes(points, current):
    """Incremental slope dQ/dw between neighbouring widths, over the steady current. A runt
    that never reaches vdd/2 has no width, so no slope is taken to it."""
    w, q = np.array(points)[:, :2].T
    full = w > 0
    if full.sum() < 2 or np.any(np.diff(w[full]) <= 0):
        raise BenchError("pulse widths do not grow with the drive")
    ratio = np.full(len(w) - 1, np.nan)
    pairs = full[:-1] & full[1:]
    ratio[pairs] = np.diff(q)[pairs] / np.diff(w)[pairs] / current
    return ratio


def figures(result, steady, cases):
    out = []
    for pump, tag in cases:
        for side in ("up", "dn"):
            current = steady[pump][side]
            name = f"{pump}_{tag}_{side}"
            out.append((f"{name}_steady_ua", current * 1e6))
            points = result[pump][side]
            for (w, q, peak), nominal in zip(points, WIDTHS_PS):
                out += [(f"{name}_w{nominal}_width_ps", w * 1e12), (f"{name}_w{nominal}_charge_fc", q * 1e15),
                        (f"{name}_w{nominal}_peak_v", peak)]
            ratio = slopes(points, current)
            for r, nominal in zip(ratio, WIDTHS_PS[1:]):
                if np.isfinite(r):
                    out.append((f"{name}_w{nominal}_slope_ratio", r))
            out.append((f"{name}_slope_ratio_most", float(np.nanmax(ratio))))
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        out = []
        for path, trim, vi in RUNS:
            result, steady = measure(read_columns(os.path.join(folder, path), COLUMNS), vdd)
            cases = [("prop", f"trim{trim}")] + [("int", f"vi{vi}")]
            if path == "pump_width_3.txt":
                cases = cases[1:]
            out += figures(result, steady, cases)
        for name, value in out:
            print(f"{name} = {value:.4g}")
    except (BenchError, KeyError, ValueError) as error:
        print(f"pump_width: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
