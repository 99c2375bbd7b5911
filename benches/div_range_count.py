"""Divider output periods that do not hold exactly N input cycles."""
import numpy as np

from lock_settle import rising_edges

N = 32
COLUMNS = ("time", "drive", "fb")
SKIP_S = 4e-9                   # divider start-up after the drive is applied
LEAST_PERIODS = 12
TOLERANCE_CYCLES = 0.05


def input_phase(inputs, times):
    """Input cycles elapsed at each of times, interpolated between the input's rising edges."""
    index = np.searchsorted(inputs, times) - 1
    if np.any(index < 0) or np.any(index >= len(inputs) - 1):
        raise ValueError("an fb edge lies outside the input's edges")
    return index + (times - inputs[index]) / (inputs[index + 1] - inputs[index])


def period_counts(time, drive, fb, threshold, skip_s=SKIP_S):
    """Input cycles, with their fraction, between successive fb rising edges after skip_s.

    An fb edge that lands within a few picoseconds of an input edge must not flip the
    count by one, so each edge is placed by its phase within the input cycle.
    """
    inputs = rising_edges(time, drive, 0.0)
    if len(inputs) < 2 * N:
        raise ValueError(f"only {len(inputs)} input cycles in the run")
    outputs = rising_edges(time, fb, threshold)
    outputs = outputs[(outputs > skip_s) & (outputs < inputs[-1])]
    return np.diff(input_phase(inputs, outputs))


def count_errors(counts, n=N, least=LEAST_PERIODS, tolerance=TOLERANCE_CYCLES):
    """Periods more than tolerance input cycles away from n."""
    if len(counts) < least:
        raise ValueError(f"only {len(counts)} divider periods, need {least}")
    return int(np.count_nonzero(np.abs(np.asarray(counts) - n) > tolerance))


def figures(data, vdd):
    """Printed figures of a table of time, drive and fb."""
    data = np.asarray(data, dtype=float)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) or not np.all(np.isfinite(data)):
        raise ValueError(f"divider table must hold {len(COLUMNS)} finite columns")
    counts = period_counts(data[:, 0], data[:, 1], data[:, 2], vdd / 2)
    return dict(periods=len(counts), errors=count_errors(counts),
                shortest_period_cycles=float(np.min(counts)), longest_period_cycles=float(np.max(counts)))
