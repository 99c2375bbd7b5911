#!/usr/bin/env python3
import os
import sys

import numpy as np

from enable_settle import analysis_seconds
from lock_settle import rising_edges
from lock_settle import run_context
from startup_spectrum import START_VPPD, purity, read_columns, spectrum, window_swing

# first mode in the file name: (direction, first mode, new mode)
DIRECTIONS = {0: ("low_to_high", "low", "high"), 1: ("high_to_low", "high", "low")}
WANTED_GHZ = {"high": 4.8, "low": 2.4}
READ_DELAY = 50e-9       # read window, from the write
READ_SPAN = 30e-9
BEFORE_SPAN = 20e-9      # first mode, read just ahead of the write
RUNS = 2


def write_time(time, mode, vdd, rising):
    """The one crossing of the mode bit through vdd/2, in the expected direction."""
    up = rising_edges(time, mode, vdd / 2)
    down = rising_edges(time, -mode, -vdd / 2)
    wanted, other = (up, down) if rising else (down, up)
    if len(wanted) != 1 or len(other) != 0:
        raise ValueError(f"expected one {'rising' if rising else 'falling'} mode write, "
                         f"found {len(up)} rising and {len(down)} falling")
    return wanted[0]


def line_dbv(amplitude):
    return 20 * np.log10(amplitude)


def read_direction(time, volts, mode, vdd, first_high):
    """Levels of both modes after the write, and of the first mode just before it."""
    name, first, new = DIRECTIONS[int(first_high)]
    written = write_time(time, mode, vdd, rising=not first_high)

    before = (written - BEFORE_SPAN, written)
    if before[0] < time[0]:
        raise ValueError(f"{name}: the write at {written * 1e9:.1f} ns leaves no {BEFORE_SPAN * 1e9:.0f} ns "
                         f"of the first mode")
    late = (time >= written - BEFORE_SPAN / 2) & (time <= written)
    swing = np.ptp(volts[late])
    if swing < START_VPPD:
        raise ValueError(f"{name}: tank swing {swing:.3f} Vppd before the write, the {first} mode is not running")
    freq, amplitude = spectrum(time, volts, window=before)
    running, _, dbc = purity(freq, amplitude, WANTED_GHZ[first])
    if dbc >= 0:
        raise ValueError(f"{name}: the {first} mode is not the one running before the write")

    window = (written + READ_DELAY, written + READ_DELAY + READ_SPAN)
    if window[1] > time[-1]:
        raise ValueError(f"{name}: the read window ends at {window[1] * 1e9:.1f} ns, "
                         f"after the run's end at {time[-1] * 1e9:.1f} ns")
    freq, amplitude = spectrum(time, volts, window=window)
    carrier, old, _ = purity(freq, amplitude, WANTED_GHZ[new])
    first_swing, last_swing = window_swing(time, volts, window=window)

    return name, {
        "write_ns": written * 1e9,
        "read_start_ns": window[0] * 1e9,
        "read_end_ns": window[1] * 1e9,
        "before_ghz": running[0] / 1e9,
        "before_dbv": line_dbv(running[1]),
        "new_ghz": carrier[0] / 1e9,
        "new_dbv": line_dbv(carrier[1]),
        "old_ghz": old[0] / 1e9,
        "old_dbv": line_dbv(old[1]),
        "suppression_db": line_dbv(carrier[1]) - line_dbv(old[1]),
        "swing_change_pct": 100 * (last_swing / first_swing - 1),
    }


def main(argv=None):
    folder, vdd = run_context(argv)

    suppression = []
    for first_high in (0, 1):
        data = read_columns(os.path.join(folder, f"mode_change_from_m{first_high}.txt"), 4)
        name, figures = read_direction(data[:, 0], data[:, 1], data[:, 3], vdd, first_high)
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.4f}")
        suppression.append(figures["suppression_db"])

    print(f"worst_suppression_db = {min(suppression):.4f}")
    print(f"analysis_cpu_s = {analysis_seconds(os.path.join(folder, 'run.log'), RUNS):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
