#!/usr/bin/env python3
"""Output periods of a drawn 2/3 cell that do not hold R input cycles, over every count table of a run."""
import glob
import os
import re
import sys

import numpy as np

from div_range_count import input_phase
from lock_settle import read_table, rising_edges, run_context

COLUMNS = ("time", "clk", "out")
NAME = re.compile(r"count_r([23])_(\d{4})mhz\.txt$")
START_CYCLES = 8                # cell start-up, not counted
LEAST_CYCLES = 40
TOLERANCE_CYCLES = 0.05
FREQUENCY_TOLERANCE = 0.02


def table_counts(time, clk, out, ratio, vdd, start_cycles=START_CYCLES):
    """Input cycles in each output period after start_cycles, and the periods that must fit there.

    The input threshold is the clock's own mid-level, so a differential clock (about 0 V) and a
    CMOS clock (about vdd/2) are both read; the output is CMOS and is read at vdd/2.
    """
    middle = (np.max(clk) + np.min(clk)) / 2
    inputs = rising_edges(time, clk, middle)
    if len(inputs) < start_cycles + LEAST_CYCLES:
        raise ValueError(f"only {len(inputs)} input cycles, need {start_cycles + LEAST_CYCLES}")
    start = inputs[start_cycles]
    outputs = rising_edges(time, out, vdd / 2)
    outputs = outputs[(outputs >= start) & (outputs < inputs[-1])]
    counts = np.diff(input_phase(inputs, outputs)) if len(outputs) > 1 else np.empty(0)
    expected = (len(inputs) - 1 - start_cycles) // ratio - 2
    frequency = (len(inputs) - 1) / (inputs[-1] - inputs[0])
    return counts, expected, frequency


def table_errors(counts, expected, ratio, tolerance=TOLERANCE_CYCLES):
    """Periods off ratio by more than tolerance, plus periods missing from the expected number."""
    wrong = int(np.count_nonzero(np.abs(np.asarray(counts) - ratio) > tolerance))
    return wrong + max(0, expected - len(counts))


def run_figures(folder, vdd):
    """Errors summed over the run's tables, and one summary line for each table."""
    paths = sorted(glob.glob(os.path.join(folder, "count_r*mhz.txt")))
    named = [(path, NAME.search(os.path.basename(path))) for path in paths]
    if not named:
        raise ValueError(f"{folder}: no count_rR_FFFFmhz.txt table")
    unnamed = [path for path, match in named if match is None]
    if unnamed:
        raise ValueError(f"unreadable table name: {', '.join(unnamed)}")
    ratios = {int(match.group(1)) for _, match in named}
    frequencies = {int(match.group(2)) for _, match in named}
    if ratios != {2, 3} or len(frequencies) < 2:
        raise ValueError(f"{folder}: need both ratios at two frequencies at least, got {sorted(ratios)} at {sorted(frequencies)} MHz")
    total, lines = 0, []
    for path, match in named:
        ratio, nominal = int(match.group(1)), float(match.group(2)) * 1e6
        data = read_table(path, COLUMNS)
        counts, expected, frequency = table_counts(data[:, 0], data[:, 1], data[:, 2], ratio, vdd)
        if abs(frequency / nominal - 1) > FREQUENCY_TOLERANCE:
            raise ValueError(f"{path}: input runs at {frequency / 1e6:.1f} MHz, not {nominal / 1e6:.0f}")
        errors = table_errors(counts, expected, ratio)
        total += errors
        span = f"{np.min(counts):.2f} to {np.max(counts):.2f}" if len(counts) else "none"
        lines.append(f"table {os.path.basename(path)}: ratio {ratio} at {frequency / 1e6:.1f} MHz, "
                     f"{len(counts)} periods of {span} cycles ({expected} expected), {errors} errors")
    return total, lines


def main(argv=None):
    folder, vdd = run_context(argv)
    try:
        total, lines = run_figures(folder, vdd)
    except ValueError as error:
        raise SystemExit(f"cell_count: {error}")
    print(f"run: {os.path.abspath(folder)}")
    for line in lines:
        print(line)
    print(f"errors = {total}")


if __name__ == "__main__":
    main()
