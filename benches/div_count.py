#!/usr/bin/env python3
"""Divider periods off N for each run of the div_tank and div_margin decks, and the least swing that counts."""
import glob
import os
import re
import sys

import numpy as np

from div_range_count import input_phase
from lock_settle import read_table, rising_edges, run_context

COLUMNS = ("time", "drive", "fb")
DIVIDE = {"low": 16, "high": 32}
TOLERANCE_CYCLES = 0.05
SKIP_TANK_S = 40e-9             # oscillator build-up after the kick at 10 ns
SKIP_DRIVE_S = 12e-9            # two fb periods of divider start-up after the drive is applied
LEAST_EXPECTED = 6
NAME = re.compile(r"divcount_(low|high)_(c\d|a\d+\.\d+)\.txt$")


def period_errors(time, drive, fb, threshold, n, skip_s):
    """Periods more than the tolerance off n, plus periods missing after skip_s; and the input frequency."""
    inputs = rising_edges(time, drive, 0.0)
    inputs_after = inputs[inputs > skip_s]
    if len(inputs_after) < 2 * n:
        raise ValueError(f"only {len(inputs_after)} input cycles after {skip_s * 1e9:g} ns")
    cycle = np.mean(np.diff(inputs_after))
    expected = int((inputs[-1] - skip_s) / (n * cycle)) - 1
    if expected < LEAST_EXPECTED:
        raise ValueError(f"room for only {expected} divider periods, need {LEAST_EXPECTED}")
    outputs = rising_edges(time, fb, threshold)
    outputs = outputs[(outputs > skip_s) & (outputs < inputs[-1])]
    counts = np.diff(input_phase(inputs, outputs)) if len(outputs) > 1 else np.empty(0)
    wrong = int(np.count_nonzero(np.abs(counts - n) > TOLERANCE_CYCLES))
    return wrong + max(0, expected - len(counts)), len(counts), 1 / cycle


def least_swing(errors_by_swing):
    """Smallest swing from which every larger swing of the sweep counts exactly."""
    swings = sorted(errors_by_swing)
    if errors_by_swing[swings[-1]] != 0:
        raise ValueError(f"no swing of the sweep counts exactly, up to {swings[-1]} V")
    least = swings[-1]
    for swing in reversed(swings):
        if errors_by_swing[swing] != 0:
            break
        least = swing
    return least


def main(argv=None):
    folder, vdd = run_context(argv)
    paths = sorted(glob.glob(os.path.join(folder, "divcount_*.txt")))
    if not paths:
        raise ValueError(f"{folder}: no divcount_*.txt tables")
    sweeps = {}
    for path in paths:
        match = NAME.search(path)
        if not match:
            raise ValueError(f"{path}: unexpected table name")
        band, label = match.groups()
        data = read_table(path, COLUMNS)
        sweep = label.startswith("a")
        skip = SKIP_DRIVE_S if sweep else SKIP_TANK_S
        errors, periods, frequency = period_errors(data[:, 0], data[:, 1], data[:, 2], vdd / 2, DIVIDE[band], skip)
        if sweep:
            swing = float(label[1:])
            sweeps.setdefault(band, {})[swing] = errors
            print(f"{band}_errors_{round(swing * 1000)}mv = {errors}")
        else:
            print(f"{band}_{label}_ghz = {frequency / 1e9:.4f}")
            print(f"{band}_{label}_periods = {periods}")
            print(f"{band}_{label}_errors = {errors}")
    for band, errors_by_swing in sorted(sweeps.items()):
        print(f"{band}_least_swing_v = {least_swing(errors_by_swing):g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
