#!/usr/bin/env python3
import os
import re
import sys

import numpy as np

from lock_settle import read_table, rising_edges, run_context

PERIOD = 1 / 150e6
VI_POINTS = (0.5, 0.9, 1.3)
BLOCKS = (3, 5)  # fewest and most blocks at one vi
EARLY_BLOCKS = 2  # measured before vp settles
PARTNER_SPACING = 3e-12  # s, to an early block for the local slope
SETTLED_SPACING = 1e-12  # s, to a settled block
NOMINAL_II = 60e-6  # A, to quote charge as time


def read_run(path):
    return read_table(path, ("time", "ref", "fb", "current", "vi"))


def read_blocks(path):
    """Measurement windows written by the deck: vi, start and stop of each block."""
    with open(path) as handle:
        header = handle.readline().split()
        if header != ["vi_v", "start_s", "stop_s"]:
            raise ValueError(f"{path}: unexpected header {header}")
        rows = [line.split() for line in handle if line.strip()]
    try:
        blocks = np.array(rows, dtype=float).reshape(-1, 3)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if len(blocks) == 0 or not np.all(np.isfinite(blocks)) or np.any(blocks[:, 2] <= blocks[:, 1]):
        raise ValueError(f"{path}: no blocks, or a window that does not move forward")
    return blocks


def block_point(time, ref, fb, current, vdd, start, stop):
    """Mean offset (DIV minus REF) over the REF edges inside the window, and the
    net charge into vi per reference cycle."""
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is not inside the run")
    ref_edges = rising_edges(time, ref, vdd / 2)
    fb_edges = rising_edges(time, fb, vdd / 2)
    inside = ref_edges[(ref_edges > start) & (ref_edges < stop)]
    cycles = round((stop - start) / PERIOD)
    if cycles < 1 or len(inside) != cycles:
        raise ValueError(f"window {start:.4g} s holds {len(inside)} REF edges, expected {cycles}")
    if len(fb_edges) == 0:
        raise ValueError("no DIV edge")
    offsets = []
    for edge in inside:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        if abs(nearest - edge) > PERIOD / 4:
            raise ValueError(f"no DIV edge within a quarter period of REF at {edge:.4g} s")
        offsets.append(nearest - edge)

    # Trapezoidal integration rings the held source's current by several uA from
    # one step to the next, so the window edges interpolate the running charge,
    # not the current, to stay with the deck's figure.
    running = np.concatenate([[0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)])
    charge = np.interp(stop, time, running) - np.interp(start, time, running)
    return float(np.mean(offsets)), float(charge / cycles)


def zero_offset(offsets, charges, reach=5e-12, early=EARLY_BLOCKS):
    """Offset at zero charge from the last block, which the search places near
    zero and settles longest. The slope is taken to the settled block of least
    charge at least SETTLED_SPACING away, else fitted to the settled blocks if
    they span that much, else taken to the early block of least charge at least
    PARTNER_SPACING away, else fitted to all blocks."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if len(offsets) < 2 or np.ptp(offsets) == 0:
        raise ValueError("need two or more blocks at different offsets")
    distance = np.abs(offsets[:-1] - offsets[-1])
    index = np.arange(len(offsets) - 1)
    settled = index[index >= early]
    settled_apart = settled[distance[settled] >= SETTLED_SPACING]
    early_apart = np.flatnonzero((index < early) & (distance >= PARTNER_SPACING))

    def secant(apart):
        partner = apart[np.argmin(np.abs(charges[apart]))]
        return (charges[-1] - charges[partner]) / (offsets[-1] - offsets[partner])

    # A last block between two settled blocks under 2 ps apart is less than
    # SETTLED_SPACING from both, so the line through all settled blocks is used.
    slope = 0.0
    if len(settled_apart):
        slope = secant(settled_apart)
    elif len(settled) and np.ptp(offsets[early:]) >= SETTLED_SPACING:
        slope = np.polyfit(offsets[early:], charges[early:], 1)[0]
    elif len(early_apart):
        slope = secant(early_apart)
    if slope <= 0:
        slope = np.polyfit(offsets, charges, 1)[0]
    if slope <= 0:
        raise ValueError("charge does not rise with DIV lag: check the pump or the edge polarity")
    zero = offsets[-1] - charges[-1] / slope
    if abs(zero - offsets[-1]) > reach:
        raise ValueError(f"the last block is {abs(zero - offsets[-1]) * 1e12:.1f} ps from zero charge: the search did not converge")
    return float(zero), float(slope)


def worst(values):
    """Largest magnitude among signed values."""
    values = np.asarray(values, dtype=float)
    if len(values) == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite offsets")
    return float(np.max(np.abs(values)))


def ref_drift(time, ref, vdd, stop):
    """Change of the REF period at the PFD input over the last two cycles before stop."""
    edges = rising_edges(time, ref, vdd / 2)
    edges = edges[edges < stop]
    if len(edges) < 3:
        raise ValueError("fewer than three REF edges")
    return float((edges[-1] - edges[-3]) / 2 - PERIOD)


def run_seconds(path):
    """ngspice's elapsed time at the end of the deck (rusage totalcputime), which
    equals the CPU time of a single-threaded run that has a core of its own."""
    with open(path) as handle:
        found = re.findall(r"^Total elapsed time \(seconds\) = *(\S+)", handle.read(), re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one elapsed time, found {len(found)}")
    return float(found[0])


def figure_name(vi):
    return f"{vi:.1f}".replace(".", "p")


def measure(folder, vdd):
    """Signed zero-charge offset, charge slope, REF drift and the step from the
    last block to the zero, for each vi point."""
    blocks = read_blocks(os.path.join(folder, "pump_blocks.txt"))
    results = {}
    for index, vi in enumerate(VI_POINTS, start=1):
        time, ref, fb, current, held = read_run(os.path.join(folder, f"pump_run{index}")).T
        if abs(held.mean() - vi) > 5e-3 or np.ptp(held) > 5e-3:
            raise ValueError(f"pump_run{index}: vi is not held at {vi} V")
        mine = blocks[np.abs(blocks[:, 0] - vi) < 5e-3]
        if not BLOCKS[0] <= len(mine) <= BLOCKS[1]:
            raise ValueError(f"vi = {vi} V has {len(mine)} blocks, expected {BLOCKS[0]} to {BLOCKS[1]}")
        points = [block_point(time, ref, fb, current, vdd, start, stop) for _, start, stop in mine]
        offset, slope = zero_offset(*zip(*points))
        results[vi] = (offset, slope, ref_drift(time, ref, vdd, mine[-1, 2]), offset - points[-1][0])
    if len(blocks) != sum(1 for vi in blocks[:, 0] if min(abs(vi - point) for point in VI_POINTS) < 5e-3):
        raise ValueError("a block at a vi that is not one of the points")
    return results


def main(argv=None):
    folder, vdd = run_context(argv)
    results = measure(folder, vdd)
    seconds = run_seconds(os.path.join(folder, "run.log"))
    for vi, (offset, slope, drift, step) in results.items():
        name = figure_name(vi)
        print(f"offset_{name}v_ps = {offset * 1e12:.2f}")
        print(f"extrapolated_{name}v_ps = {step * 1e12:.2f}")
        print(f"charge_slope_{name}v_ii = {slope / NOMINAL_II:.2f}")
        print(f"ref_drift_{name}v_ps = {drift * 1e12:.3f}")
    print(f"phase_error_ps = {worst([result[0] for result in results.values()]) * 1e12:.2f}")
    print(f"run_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
