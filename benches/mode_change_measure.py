#!/usr/bin/env python3
import os
import sys

import numpy as np

from enable_settle import analysis_seconds
from lock_settle import rising_edges
from lock_settle import run_context
from startup_spectrum import START_VPPD, band_peak, purity, read_columns, spectrum, window_swing

# first mode in the file name: (direction, first mode, new mode)
DIRECTIONS = {0: ("low_to_high", "low", "high"), 1: ("high_to_low", "high", "low")}
WANTED_GHZ = {"high": 4.8, "low": 2.4}
CARRIER_RANGE = 0.15     # the start-up bench's carrier search

# The start-up bench's reading leaves out the carrier's harmonics, and the old high mode can sit
# within a few bins of twice the low carrier. The bound reads the same bands with the harmonics
# kept, so it holds the old mode wherever it sits, and the suppression is taken from it.
OLD_BANDS = {"high": (1.0e9, 0.85 * 4.8e9), "low": (3.2e9, 6.5e9)}
READ_DELAY = 50e-9       # read window, from the write
READ_SPAN = 30e-9
BEFORE_SPAN = 20e-9      # first mode, read just ahead of the write
HOLD_LIMIT = 0.1         # hold_b at the write, fraction of vdd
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


def read_direction(time, volts, mode, bias, hold, vdd, first_high):
    """Levels of both modes after the write, of the first mode just before it, and the tail bias."""
    name, first, new = DIRECTIONS[int(first_high)]
    written = write_time(time, mode, vdd, rising=not first_high)
    held = np.interp(written, time, hold)
    if held > HOLD_LIMIT * vdd:
        raise ValueError(f"{name}: hold_b is {held:.3f} V at the write, which falls inside the enable hold")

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
    bound = band_peak(freq, amplitude, *OLD_BANDS[new])
    first_swing, last_swing = window_swing(time, volts, window=window)
    reading = (time >= window[0]) & (time <= window[1])
    ahead = (time >= written - BEFORE_SPAN) & (time <= written)

    # Established: the strongest line of both modes' bands is the new carrier, clear of the
    # edges of its search band, and the tank swings.
    strongest = band_peak(freq, amplitude, OLD_BANDS["high"][0], OLD_BANDS["low"][1])
    margin = 2 * (freq[1] - freq[0])
    wanted = WANTED_GHZ[new] * 1e9
    inside = (1 - CARRIER_RANGE) * wanted + margin < strongest[0] < (1 + CARRIER_RANGE) * wanted - margin
    established = inside and np.ptp(volts[reading]) >= START_VPPD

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
        "old_bound_ghz": bound[0] / 1e9,
        "old_bound_dbv": line_dbv(bound[1]),
        "suppression_db": line_dbv(carrier[1]) - line_dbv(bound[1]),
        "strongest_ghz": strongest[0] / 1e9,
        "strongest_dbv": line_dbv(strongest[1]),
        "established": int(established),
        "new_vppd": np.ptp(volts[reading]),
        "swing_change_pct": 100 * (last_swing / first_swing - 1),
        "tail_bias_before_v": bias[ahead].mean(),
        "tail_bias_read_v": bias[reading].mean(),
    }


def main(argv=None):
    folder, vdd = run_context(argv)

    suppression = []
    for first_high in (0, 1):
        data = read_columns(os.path.join(folder, f"mode_change_from_m{first_high}.txt"), 8)
        name, figures = read_direction(data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], vdd,
                                       first_high)
        for key, value in figures.items():
            print(f"{name}_{key} = {value:.4f}")
        suppression.append(figures["suppression_db"])

    print(f"worst_suppression_db = {min(suppression):.4f}")
    print(f"analysis_cpu_s = {analysis_seconds(os.path.join(folder, 'run.log'), RUNS):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
