#!/usr/bin/env python3
"""Mode purity and carrier settling after start-up, tail headroom, and the divider count with the tail off."""
import os
import sys

import numpy as np

from lock_settle import rising_edges as edge_times
from lock_settle import run_context

CASES = {1: ("high", 4.8), 0: ("low", 2.4)}
WINDOW = (50e-9, 80e-9)
STEP = 4e-12
START_VPPD = 0.1

SETTLE_BAND = 0.003      # carrier within 0.3% of its settled frequency
TRACK_SPAN = 5e-9        # carrier frequency counted over the last 5 ns at each edge
SETTLED_SPAN = 20e-9     # settled frequency: the last 20 ns of the run
DRIFT_GAP = 30e-9        # the same count 30 ns earlier
DRIFT_LIMIT = 0.0005     # must agree within a sixth of the band, or the run is too short


def read_columns(path, columns):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns or len(data) < 100:
        raise ValueError(f"{path}: expected {columns} columns of wrdata, got {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: non-finite values or time running backwards")
    return data


def spectrum(time, volts, window=WINDOW, step=STEP):
    """Hann-windowed amplitude spectrum of volts, resampled on a uniform grid."""
    if time[0] > window[0] or time[-1] < window[1]:
        raise ValueError(f"the run covers {time[0]:.3g} to {time[-1]:.3g} s, not the window {window}")
    grid = np.arange(window[0], window[1], step)
    samples = np.interp(grid, time, volts)
    samples = samples - samples.mean()
    taper = np.hanning(len(grid))
    amplitude = 2 * np.abs(np.fft.rfft(samples * taper)) / taper.sum()
    return np.fft.rfftfreq(len(grid), step), amplitude


def band_peak(freq, amplitude, low, high, exclude=()):
    """Largest line between low and high, away from the excluded frequencies."""
    mask = (freq >= low) & (freq <= high)
    bin_width = freq[1] - freq[0]
    for centre in exclude:
        mask &= np.abs(freq - centre) > 3 * bin_width
    if not mask.any():
        raise ValueError(f"no bin between {low} and {high} Hz")
    index = np.flatnonzero(mask)[np.argmax(amplitude[mask])]
    return freq[index], amplitude[index]


def purity(freq, amplitude, wanted_ghz):
    """Carrier of the selected mode, and the unselected mode's level in dBc.

    The carrier is looked for within 15% of the wanted frequency, and the
    unselected mode where it can sit in each state, outside that band: the
    in-phase mode and the secondary's third mode from 1 GHz up to the
    carrier band in the high state, the antiphase mode from 3.2 to 6.5 GHz
    in the low state, away from the carrier's harmonics. It is compared
    with the carrier, so a start in the wrong mode reads as a large
    positive figure.
    """
    low, high = 0.85 * wanted_ghz * 1e9, 1.15 * wanted_ghz * 1e9
    carrier = band_peak(freq, amplitude, low, high)
    harmonics = [k * carrier[0] for k in (2, 3)]
    if wanted_ghz > 3:
        other = band_peak(freq, amplitude, 1.0e9, low, exclude=harmonics)
    else:
        other = band_peak(freq, amplitude, 3.2e9, 6.5e9, exclude=harmonics)
    return carrier, other, 20 * np.log10(other[1] / carrier[1])


def rising_edges(time, volts, threshold):
    """Number of rising crossings of threshold."""
    return len(edge_times(time, volts, threshold))


def count_frequency(edges, start, stop):
    """Cycles between the first and last edge inside [start, stop], over their spacing."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < 3:
        raise ValueError(f"fewer than three carrier edges between {start:.3g} and {stop:.3g} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def settling(time, volts, band=SETTLE_BAND, span=TRACK_SPAN):
    """Settled carrier frequency, the time after which it stays within band of it, and the late drift.

    The settled frequency is counted over the last SETTLED_SPAN of the run.
    The carrier is tracked at every rising zero crossing over the preceding
    span, and the settling time is the last crossing at which it lies
    outside the band. Before the tank swings, crossings are noise and read
    as outside. The drift compares the settled count with the same count
    DRIFT_GAP earlier.
    """
    end = time[-1]
    if end < SETTLED_SPAN + DRIFT_GAP + span:
        raise ValueError(f"the run ends at {end:.3g} s, too short to show a settled carrier")
    edges = edge_times(time, volts, 0.0)
    final = count_frequency(edges, end - SETTLED_SPAN, end)
    earlier = count_frequency(edges, end - SETTLED_SPAN - DRIFT_GAP, end - DRIFT_GAP)
    drift = earlier / final - 1

    tracked = edges[edges >= edges[0] + span]
    first = np.searchsorted(edges, tracked - span)
    last = np.searchsorted(edges, tracked)
    cycles = last - first
    track = np.zeros(len(tracked))
    counted = cycles > 0
    track[counted] = cycles[counted] / (tracked[counted] - edges[first[counted]])
    outside = np.abs(track / final - 1) > band
    settle = tracked[np.flatnonzero(outside)[-1]] if outside.any() else tracked[0]
    return final, settle, drift


def headroom(path):
    """Tail saturation margins (VDS - VDSAT) and pair VGS from the deck's operating-point line.

    The line holds VDS and VDSAT of the NMOS-pair tail, the same of the
    coupling tail that is on, then |VGS| of the PMOS pair and VGS of the
    NMOS pair, all in volts.
    """
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != 6:
        raise ValueError(f"{path}: expected six operating-point values, got {len(fields)}")
    vds_n, vdsat_n, vds_c, vdsat_c, vgs_p, vgs_n = (float(field) for field in fields)
    if not np.all(np.isfinite([vds_n, vdsat_n, vds_c, vdsat_c, vgs_p, vgs_n])):
        raise ValueError(f"{path}: non-finite operating-point values")
    return {"tail_n_margin_mv": 1e3 * (vds_n - vdsat_n), "coupling_tail_margin_mv": 1e3 * (vds_c - vdsat_c),
            "pmos_vgs_v": vgs_p, "nmos_vgs_v": vgs_n}


def main(argv=None):
    folder, vdd = run_context(argv)

    margins = []
    for mode, (name, _) in CASES.items():
        for key, value in headroom(os.path.join(folder, f"startup_op_m{mode}.txt")).items():
            print(f"{name}_{key} = {value:.4f}")
            if key.endswith("_margin_mv"):
                margins.append(value)
    print(f"tail_margin_mv = {min(margins):.4f}")

    worst = {}
    slowest = {}
    for mode, (name, wanted_ghz) in CASES.items():
        for code in (0, 7):
            data = read_columns(os.path.join(folder, f"startup_m{mode}_c{1 if code else 0}.txt"), 4)
            time, volts, current = data[:, 0], data[:, 1], data[:, 3]
            late = (time >= WINDOW[0]) & (time <= WINDOW[1])
            swing = volts[late].max() - volts[late].min()
            if swing < START_VPPD:
                raise SystemExit(f"{name} mode at code {code}: tank swing {swing:.3f} Vppd, no oscillation")
            freq, amplitude = spectrum(time, volts)
            carrier, other, dbc = purity(freq, amplitude, wanted_ghz)
            final, settle, drift = settling(time, volts)
            if abs(drift) > DRIFT_LIMIT:
                raise SystemExit(f"{name} mode at code {code}: carrier still drifts {drift:.2%} "
                                 f"over the last {DRIFT_GAP * 1e9:.0f} ns, not settled")
            tag = f"{name}_c{code}"
            print(f"{tag}_ghz = {carrier[0] / 1e9:.4f}")
            print(f"{tag}_vppd = {swing:.4f}")
            print(f"{tag}_unwanted_ghz = {other[0] / 1e9:.4f}")
            print(f"{tag}_unwanted_dbc = {dbc:.2f}")
            print(f"{tag}_current_ma = {current[late].mean() * 1e3:.4f}")
            print(f"{tag}_settled_ghz = {final / 1e9:.5f}")
            print(f"{tag}_drift_pct = {drift * 100:.4f}")
            print(f"{tag}_settle_ns = {settle * 1e9:.1f}")
            worst[name] = max(worst.get(name, -np.inf), dbc)
            slowest[name] = max(slowest.get(name, 0.0), settle)
    print(f"high_unwanted_dbc = {worst['high']:.2f}")
    print(f"low_unwanted_dbc = {worst['low']:.2f}")
    print(f"high_settle_ns = {slowest['high'] * 1e9:.1f}")
    print(f"low_settle_ns = {slowest['low'] * 1e9:.1f}")

    silent = read_columns(os.path.join(folder, "startup_silent.txt"), 2)
    settled = silent[:, 0] >= 0.2e-6
    if silent[-1, 0] < 1.1e-6:
        raise SystemExit("the tail-off run stopped early")
    print(f"tail_off_count = {rising_edges(silent[settled, 0], silent[settled, 1], vdd / 2)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
