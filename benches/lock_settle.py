#!/usr/bin/env python3
"""Phase error at the PFD inputs over the lock run, and how far vi came back."""
import os
import sys

import numpy as np


def rising_edges(time, volts, threshold):
    """Times where volts rises through threshold, by linear interpolation."""
    above = volts > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - volts[index]) / (volts[index + 1] - volts[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def phase_errors(ref_edges, div_edges, period):
    """DIV minus REF for each REF edge that has a DIV edge within half a period."""
    if len(div_edges) == 0:
        return np.empty(0), np.empty(0)
    nearest = np.searchsorted(div_edges, ref_edges)
    pairs = []
    for ref, position in zip(ref_edges, nearest):
        candidates = div_edges[max(position - 1, 0):position + 1]
        div = candidates[np.argmin(np.abs(candidates - ref))]
        if abs(div - ref) < period / 2:
            pairs.append((ref, div - ref))
    pairs = np.array(pairs).reshape(-1, 2)
    return pairs[:, 0], pairs[:, 1]


def settled(errors, cycles=10):
    """Largest |REF - DIV| over the last cycles."""
    if len(errors) < cycles:
        raise ValueError(f"only {len(errors)} compared edges, need {cycles}")
    return float(np.max(np.abs(errors[-cycles:])))


def run_context(argv):
    """The run folder (argument or $SIGNOFF_DIR) and the corner's supply."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("no run folder")
    return folder, float(os.environ.get("SIGNOFF_VDD", "1.8"))


def read_table(path, names):
    """A wrdata table with a header line, one column for each of names."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or len(data) < 1000:
        raise ValueError(f"{path}: expected {', '.join(names)}, got {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: non-finite values or time not increasing")
    return data


def read_run(path):
    return read_table(path, ("time", "ref", "fb", "vi", "vp"))


PUMPS_AT = 60e-9


def main(argv=None):
    folder, vdd = run_context(argv)
    period = 1 / 150e6

    cal = np.loadtxt(os.path.join(folder, "lock_cal.txt"), ndmin=1)
    if cal.shape != (5,) or not np.all(np.isfinite(cal)):
        raise SystemExit("lock_cal.txt: expected five finite values")
    f_low, f_high, vi_lock, vi_start, _ = cal
    data = read_run(os.path.join(folder, "lock_run.txt"))
    time, ref, div, vi, vp = data.T

    ref_times, errors = phase_errors(rising_edges(time, ref, vdd / 2), rising_edges(time, div, vdd / 2), period)
    late = time > time[-1] - 10 * period
    vi_end = float(vi[late].mean())
    returned = 100 * (vi_end - vi_start) / (vi_lock - vi_start)

    print(f"kvi_mhz_per_v = {(f_high - f_low) / 0.2 / 1e6:.2f}")
    print(f"vi_lock_v = {vi_lock:.4f}")
    print(f"vi_start_v = {vi_start:.4f}")
    print(f"vi_end_v = {vi_end:.4f}")
    print(f"vi_return_pct = {returned:.2f}")
    pumped = errors[ref_times >= PUMPS_AT]
    if len(pumped) == 0:
        raise SystemExit("no compared edge after the pumps start")
    print(f"first_error_ps = {pumped[0] * 1e12:.2f}")
    print(f"settled_ps = {settled(errors) * 1e12:.2f}")
    np.savetxt(os.path.join(folder, "lock_phase.txt"), np.column_stack([ref_times, errors]),
               header="ref_edge_s div_minus_ref_s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
