#!/usr/bin/env python3
"""Count, correction, power and output swing over ten reference cycles from lock."""
import os
import sys

import numpy as np

from lock_settle import phase_errors, read_table, rising_edges, run_context

trapezoid = getattr(np, "trapezoid", None) or np.trapz

MODES = {1: ("high", 32), 0: ("low", 16)}
PERIOD = 1 / 150e6
PUMPS_AT = 60e-9
CYCLES = 10


def read_run(path):
    return read_table(path, ("time", "ref", "fb", "tank", "lo", "supply"))


def counts_between(edges, crossings):
    """Oscillator cycles between consecutive divider edges."""
    return np.diff(np.searchsorted(crossings, edges))


def correction(errors):
    """Share of the first error removed by the last, in percent; its sign shows the direction."""
    if len(errors) < 2 or errors[0] == 0:
        raise ValueError("need a nonzero first error and a later one")
    return 100 * (1 - errors[-1] / errors[0])


def measure(data, divide, vdd):
    time, ref, div, tank, lo, supply = data.T
    window = time >= PUMPS_AT
    ref_edges = rising_edges(time[window], ref[window], vdd / 2)
    div_edges = rising_edges(time[window], div[window], vdd / 2)
    ref_times, errors = phase_errors(ref_edges, div_edges, PERIOD)
    if len(errors) < CYCLES + 1:
        raise ValueError(f"only {len(errors)} compared edges after the pumps start")
    errors = errors[:CYCLES + 1]
    end = ref_times[CYCLES]

    crossings = rising_edges(time, tank, 0.0)
    counts = counts_between(div_edges[div_edges <= end + PERIOD / 2], crossings)
    if len(counts) < CYCLES:
        raise ValueError(f"only {len(counts)} divider periods in the ten cycles")
    span = (time >= ref_times[0]) & (time <= end)
    return {
        "count_error": int(np.max(np.abs(counts[:CYCLES] - divide))),
        "correction_pct": correction(errors),
        "first_error_ps": errors[0] * 1e12,
        "last_error_ps": errors[-1] * 1e12,
        "power_mw": float(trapezoid(supply[span], time[span]) / (end - ref_times[0]) * vdd * 1e3),
        "swing_vppd": float(lo[span].max() - lo[span].min()),
    }


def main(argv=None):
    folder, vdd = run_context(argv)
    for mode, (name, divide) in MODES.items():
        result = measure(read_run(os.path.join(folder, f"cycles_run_m{mode}.txt")), divide, vdd)
        print(f"{name}_count_error = {result['count_error']}")
        print(f"{name}_correction_pct = {result['correction_pct']:.2f}")
        print(f"{name}_first_error_ps = {result['first_error_ps']:.2f}")
        print(f"{name}_last_error_ps = {result['last_error_ps']:.2f}")
        print(f"{name}_power_mw = {result['power_mw']:.3f}")
        print(f"{name}_swing_vppd = {result['swing_vppd']:.4f}")
        if mode == 1:
            print(f"power_mw = {result['power_mw']:.3f}")
            print(f"swing_vppd = {result['swing_vppd']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
