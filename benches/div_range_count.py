#!/usr/bin/env python3
"""Divider output periods that do not hold exactly N input cycles."""
import os
import sys

import numpy as np

from lock_settle import read_table, rising_edges, run_context

N = 32
COLUMNS = ("time", "drive", "fb")
SKIP_S = 4e-9                   # divider start-up after the drive is applied
LEAST_PERIODS = 12


def period_counts(time, drive, fb, threshold, skip_s=SKIP_S):
    """Input rising edges between each pair of successive fb rising edges after skip_s."""
    inputs = rising_edges(time, drive, 0.0)
    outputs = rising_edges(time, fb, threshold)
    outputs = outputs[outputs > skip_s]
    if len(inputs) < 2 * N:
        raise ValueError(f"only {len(inputs)} input cycles in the run")
    return np.diff(np.searchsorted(inputs, outputs))


def count_errors(counts, n=N, least=LEAST_PERIODS):
    if len(counts) < least:
        raise ValueError(f"only {len(counts)} divider periods, need {least}")
    return int(np.count_nonzero(np.asarray(counts) != n))


def main(argv=None):
    folder, vdd = run_context(argv)
    data = read_table(os.path.join(folder, "div_range.txt"), COLUMNS)
    counts = period_counts(data[:, 0], data[:, 1], data[:, 2], vdd / 2)
    print(f"periods = {len(counts)}")
    print(f"errors = {count_errors(counts)}")
    print(f"shortest_period_cycles = {int(np.min(counts))}")
    print(f"longest_period_cycles = {int(np.max(counts))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
