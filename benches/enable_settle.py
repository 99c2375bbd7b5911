#!/usr/bin/env python3
"""Carrier settling after the oscillator is enabled from rest, in each mode at the start code."""
import os
import re
import sys

import numpy as np

from lock_settle import rising_edges
from lock_settle import run_context

MODES = {1: ("high", 4.8e9), 0: ("low", 2.4e9)}
BAND = 0.003             # settled: within 0.3% of the final frequency
WINDOW = 5e-9            # frequency counted over 5 ns centred on each edge
FINAL_SPAN = 50e-9       # final frequency: the last 50 ns of the run
DRIFT_LIMIT = 0.0005     # halves of the final span must agree within a sixth of the band
START_VPPD = 0.1
MODE_RANGE = 0.15        # carrier within 15% of the mode's nominal frequency
STEPS_PER_CYCLE = 50
CPU_LINE = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)\s*$")


class NotStarted(Exception):
    pass


class NotSettled(Exception):
    pass


def read_run(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or len(data) < 1000:
        raise ValueError(f"{path}: expected two columns of wrdata, got {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: non-finite values or time not increasing")
    return data[:, 0], data[:, 1]


def count_frequency(edges, start, stop):
    """Cycles between the first and last edge inside [start, stop], over their spacing."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise NotStarted(f"fewer than three carrier edges between {start * 1e9:.1f} and {stop * 1e9:.1f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def track(edges, window=WINDOW):
    """Frequency over a window centred on each edge, for the edges whose window lies inside the record.

    A window holding fewer than three edges reads as zero.
    """
    centres = edges[(edges - window / 2 >= edges[0]) & (edges + window / 2 <= edges[-1])]
    first = np.searchsorted(edges, centres - window / 2)
    last = np.searchsorted(edges, centres + window / 2, side="right") - 1
    cycles = last - first
    frequency = np.zeros(len(centres))
    counted = cycles >= 2
    frequency[counted] = cycles[counted] / (edges[last[counted]] - edges[first[counted]])
    return centres, frequency


def settling(time, volts, band=BAND):
    """Final frequency, settling time and drift of the tank's differential voltage.

    The final frequency is the cycle count over the last FINAL_SPAN. The
    settling time is the centre of the last window whose frequency lies
    outside the band around it; with none outside, it is the first window's
    centre. Raises NotStarted without a swing in the final span, and
    NotSettled when the carrier leaves the band inside it or its two halves
    differ by more than DRIFT_LIMIT.
    """
    end = time[-1]
    if end - time[0] < FINAL_SPAN + 2 * WINDOW:
        raise ValueError(f"the run covers {(end - time[0]) * 1e9:.1f} ns, too short for a final span")
    late = time >= end - FINAL_SPAN
    swing = volts[late].max() - volts[late].min()
    if swing < START_VPPD:
        raise NotStarted(f"tank swing {swing:.3f} Vppd over the last {FINAL_SPAN * 1e9:.0f} ns")

    edges = rising_edges(time, volts, 0.0)
    final = count_frequency(edges, end - FINAL_SPAN, end)
    middle = end - FINAL_SPAN / 2
    drift = count_frequency(edges, middle, end) / count_frequency(edges, end - FINAL_SPAN, middle) - 1

    centres, frequency = track(edges)
    outside = np.abs(frequency / final - 1) > band
    settle = centres[np.flatnonzero(outside)[-1]] if outside.any() else centres[0]
    if settle > end - FINAL_SPAN:
        raise NotSettled(f"carrier leaves the {band:.1%} band at {settle * 1e9:.1f} ns, inside the final span")
    if abs(drift) > DRIFT_LIMIT:
        raise NotSettled(f"carrier drifts {drift:.3%} between the halves of the final span")
    return final, settle, drift, swing


def analysis_seconds(path, runs):
    """Sum of the deck's 'Total analysis time' lines, one after each of its runs."""
    with open(path) as handle:
        found = [float(match.group(1)) for match in map(CPU_LINE.match, handle) if match]
    if len(found) != runs:
        raise ValueError(f"{path}: expected {runs} analysis times, found {len(found)}")
    return sum(found)


def main(argv=None):
    folder, _ = run_context(argv)
    for mode, (name, nominal) in MODES.items():
        time, volts = read_run(os.path.join(folder, f"enable_m{mode}.txt"))
        try:
            final, settle, drift, swing = settling(time, volts)
        except NotStarted as error:
            raise SystemExit(f"{name} mode: the oscillator does not start ({error})")
        except NotSettled as error:
            raise SystemExit(f"{name} mode: no settled stretch ({error})")
        if abs(final / nominal - 1) > MODE_RANGE:
            raise SystemExit(f"{name} mode: carrier settles at {final / 1e9:.3f} GHz, outside its mode")
        steps = 1 / (final * np.median(np.diff(time)))
        if steps < STEPS_PER_CYCLE * 0.99:
            raise SystemExit(f"{name} mode: {steps:.1f} time steps a cycle at {final / 1e9:.3f} GHz, "
                             f"fewer than {STEPS_PER_CYCLE}")
        print(f"{name}_settled_ghz = {final / 1e9:.5f}")
        print(f"{name}_drift_pct = {drift * 100:.4f}")
        print(f"{name}_vppd = {swing:.4f}")
        print(f"{name}_steps_per_cycle = {steps:.1f}")
        print(f"{name}_settle_ns = {settle * 1e9:.1f}")
    print(f"analysis_cpu_s = {analysis_seconds(os.path.join(folder, 'run.log'), len(MODES)):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
