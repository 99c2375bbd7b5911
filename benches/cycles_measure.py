#!/usr/bin/env python3
"""Count, the loop's own correction, power and output swing over ten reference cycles from lock."""
import os
import sys

import numpy as np

from div_range_count import input_phase
from lock_settle import (RUN_COLUMNS, VI_TOLERANCE, check_settings, loop_run, phase_errors, read_table,
                         rising_edges, run_context, run_readings, search_path)

trapezoid = getattr(np, "trapezoid", None) or np.trapz

MODES = {1: ("high", 32), 0: ("low", 16)}
PERIOD = 1 / 150e6
CYCLES = 10


def read_run(path):
    return read_table(path, RUN_COLUMNS)


def counts_between(edges, crossings):
    """Oscillator cycles between consecutive divider edges, to the nearest whole cycle.

    Each divider edge is placed by its phase within the oscillator cycle, because the
    divider's delay alternates by a few ps and an edge next to a tank crossing would
    otherwise read one cycle short and the next one long.
    """
    return np.rint(np.diff(input_phase(crossings, edges))).astype(int)


def ten_cycles(data, close, vdd):
    """REF edge times and DIV - REF errors of the first eleven compared edges after close."""
    time, ref, div = data[:, 0], data[:, 1], data[:, 2]
    window = time >= close
    ref_edges = rising_edges(time[window], ref[window], vdd / 2)
    div_edges = rising_edges(time[window], div[window], vdd / 2)
    ref_times, errors = phase_errors(ref_edges, div_edges, PERIOD)
    if len(errors) < CYCLES + 1:
        raise ValueError(f"only {len(errors)} compared edges after the pumps start")
    return ref_times[:CYCLES + 1], errors[:CYCLES + 1], div_edges


def correction(errors, twin):
    """Share of the first error that the loop removed in ten cycles, in percent, and the twin's drift.

    The twin starts identically with the pumps off, so its change is the drift that the start
    carries. The loop's own correction is what the pumped run gained on it, against the first
    error; a loop that pushes the error the wrong way reads negative.
    """
    errors, twin = np.asarray(errors, float), np.asarray(twin, float)
    if len(errors) != CYCLES + 1 or len(twin) != CYCLES + 1:
        raise ValueError(f"need {CYCLES + 1} errors from each run")
    if errors[0] == 0:
        raise ValueError("the first error is zero, so no share can be taken")
    if abs(twin[0] - errors[0]) > 0.05 * abs(errors[0]) + 1e-12:
        raise ValueError(f"the twin starts at {twin[0] * 1e12:.1f} ps, not at {errors[0] * 1e12:.1f} ps")
    return 100 * (twin[-1] - errors[-1]) / errors[0], twin[-1] - twin[0]


def held(data, start, end, vi_start, tolerance=VI_TOLERANCE):
    """Largest departure of vi from its start value between start and end; over tolerance fails."""
    span = (data[:, 0] >= start) & (data[:, 0] <= end)
    if not span.any():
        raise ValueError("no samples of vi in the ten cycles")
    miss = float(np.max(np.abs(data[span, 3] - vi_start)))
    if miss > tolerance:
        raise ValueError(f"vi of the twin moves {miss * 1e3:.1f} mV from its start value, more than {tolerance * 1e3:.0f} mV")
    return miss


def measure(data, twin_data, divide, close, vdd, vi_start):
    time, lo, supply, tank = data[:, 0], data[:, 6], data[:, 7], data[:, 5]
    ref_times, errors, div_edges = ten_cycles(data, close, vdd)
    twin_times, twin, _ = ten_cycles(twin_data, close, vdd)
    twin_vi_miss = held(twin_data, close, twin_times[-1], vi_start)
    own, drift = correction(errors, twin)
    end = ref_times[CYCLES]

    crossings = rising_edges(time, tank, 0.0)
    counts = counts_between(div_edges[div_edges <= end + PERIOD / 2], crossings)
    if len(counts) < CYCLES:
        raise ValueError(f"only {len(counts)} divider periods in the ten cycles")
    span = (time >= ref_times[0]) & (time <= end)
    return {
        "count_error": int(np.max(np.abs(counts[:CYCLES] - divide))),
        "correction_pct": own,
        "raw_correction_pct": 100 * (1 - errors[-1] / errors[0]),
        "twin_drift_ps": drift * 1e12,
        "twin_vi_miss_mv": twin_vi_miss * 1e3,
        "first_error_ps": errors[0] * 1e12,
        "last_error_ps": errors[-1] * 1e12,
        "twin_last_error_ps": twin[-1] * 1e12,
        "power_mw": float(trapezoid(supply[span], time[span]) / (end - ref_times[0]) * vdd * 1e3),
        "swing_vppd": float(lo[span].max() - lo[span].min()),
    }


def main(argv=None):
    folder, vdd = run_context(argv)
    for mode, (name, divide) in MODES.items():
        start = loop_run(folder, f"cycles_run_m{mode}")
        twin_start = loop_run(folder, f"cycles_twin_m{mode}")
        if start["close_s"] != twin_start["close_s"] or start["vi_measured_v"] != twin_start["vi_measured_v"]:
            raise ValueError(f"the {name}-mode run and its twin do not start alike")
        result = measure(read_run(os.path.join(folder, f"cycles_run_m{mode}.txt")),
                         read_run(os.path.join(folder, f"cycles_twin_m{mode}.txt")), divide, start["close_s"], vdd,
                         twin_start["vi_measured_v"])
        search = [row for row in run_readings(folder, f"cycles_cal_m{mode}") if int(row["stage"]) == 0]
        code, trim = check_settings(start, search, mode, divide * 150e6)
        if int(twin_start["code"]) != code or int(twin_start["trim"]) != trim:
            raise ValueError(f"the {name}-mode twin runs code {int(twin_start['code'])} at trim {int(twin_start['trim'])}")
        print(f"{name}_band_code = {code}")
        print(f"{name}_search_path = {search_path(search)}")
        print(f"{name}_cp_prop_trim = {trim}")
        print(f"{name}_vi_lock_v = {start['vi_lock_v']:.4f}")
        print(f"{name}_vi_start_v = {start['vi_measured_v']:.4f}")
        print(f"{name}_start_frequency_error_mhz = {(start['f_start_hz'] - divide * 150e6) / 1e6:.2f}")
        for key, value in result.items():
            print(f"{name}_{key} = {value:.{0 if key == 'count_error' else 3}f}")
        if mode == 1:
            print(f"power_mw = {result['power_mw']:.3f}")
            print(f"swing_vppd = {result['swing_vppd']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
