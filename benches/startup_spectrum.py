#!/usr/bin/env python3
"""Mode purity after start-up, tail headroom, and the divider count with the tail off."""
import os
import sys

import numpy as np

from enable_settle import analysis_seconds
from lock_settle import read_records
from lock_settle import rising_edges as edge_times
from lock_settle import run_context

CASES = {1: ("high", 4.8), 0: ("low", 2.4)}
WINDOW = (50e-9, 80e-9)
STEP = 4e-12
START_VPPD = 0.1
SWING_SPAN = 10e-9       # swing compared over the first and last 10 ns of the window
SWING_LIMIT = 0.05
OP_COLUMNS = ("vds_n", "vdsat_n", "id_n", "vds_s", "vdsat_s", "id_s", "vds_x", "vdsat_x", "id_x", "ib",
              "vgs_p", "vgs_n")
STEERING = 10            # the selected coupling tail carries at least ten times the other
RUNS = 5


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


def window_swing(time, volts, window=WINDOW, span=SWING_SPAN):
    """Peak-to-peak swing over the first and the last span of the window."""
    early = (time >= window[0]) & (time <= window[0] + span)
    late = (time >= window[1] - span) & (time <= window[1])
    if not early.any() or not late.any():
        raise ValueError("the run does not cover the purity window")
    return np.ptp(volts[early]), np.ptp(volts[late])


def headroom(path, mode):
    """Tail saturation margins, pair VGS and bias current from the deck's operating-point table.

    VDS, VDSAT and the pair VGS are in volts, the currents in amperes. The
    coupling tail that mode selects (the straight pair's in the high mode,
    the crossed pair's in the low mode) is the active one, and must carry
    STEERING times the other's current.
    """
    rows = read_records(path, OP_COLUMNS)
    if len(rows) != 1:
        raise ValueError(f"{path}: expected one operating point, got {len(rows)}")
    op = rows[0]
    on, off = ("s", "x") if mode else ("x", "s")
    if op[f"id_{on}"] < STEERING * abs(op[f"id_{off}"]):
        raise ValueError(f"{path}: coupling tail currents {op['id_s']:.3g} and {op['id_x']:.3g} A "
                         f"do not follow the mode")
    return {"tail_n_vds_v": op["vds_n"], "tail_n_vdsat_v": op["vdsat_n"],
            "tail_n_margin_mv": 1e3 * (op["vds_n"] - op["vdsat_n"]), "tail_n_ma": 1e3 * op["id_n"],
            "coupling_tail_vds_v": op[f"vds_{on}"], "coupling_tail_vdsat_v": op[f"vdsat_{on}"],
            "coupling_tail_margin_mv": 1e3 * (op[f"vds_{on}"] - op[f"vdsat_{on}"]),
            "coupling_tail_ma": 1e3 * op[f"id_{on}"], "bias_ua": 1e6 * op["ib"],
            "pmos_vgs_v": op["vgs_p"], "nmos_vgs_v": op["vgs_n"]}


def main(argv=None):
    folder, vdd = run_context(argv)

    margins = []
    for mode, (name, _) in CASES.items():
        for key, value in headroom(os.path.join(folder, f"startup_op_m{mode}.txt"), mode).items():
            print(f"{name}_{key} = {value:.4f}")
            if key.endswith("_margin_mv"):
                margins.append(value)
    print(f"tail_margin_mv = {min(margins):.4f}")

    worst = {}
    for mode, (name, wanted_ghz) in CASES.items():
        for code in (0, 7):
            data = read_columns(os.path.join(folder, f"startup_m{mode}_c{1 if code else 0}.txt"), 4)
            time, volts, current = data[:, 0], data[:, 1], data[:, 3]
            late = (time >= WINDOW[0]) & (time <= WINDOW[1])
            swing = volts[late].max() - volts[late].min()
            if swing < START_VPPD:
                raise SystemExit(f"{name} mode at code {code}: tank swing {swing:.3f} Vppd, no oscillation")
            first, last = window_swing(time, volts)
            if abs(last / first - 1) > SWING_LIMIT:
                raise SystemExit(f"{name} mode at code {code}: swing moves from {first:.3f} to {last:.3f} Vppd "
                                 f"across the purity window, not settled")
            freq, amplitude = spectrum(time, volts)
            carrier, other, dbc = purity(freq, amplitude, wanted_ghz)
            tag = f"{name}_c{code}"
            print(f"{tag}_ghz = {carrier[0] / 1e9:.4f}")
            print(f"{tag}_vppd = {swing:.4f}")
            print(f"{tag}_swing_change_pct = {100 * (last / first - 1):.2f}")
            print(f"{tag}_unwanted_ghz = {other[0] / 1e9:.4f}")
            print(f"{tag}_unwanted_dbc = {dbc:.2f}")
            print(f"{tag}_current_ma = {current[late].mean() * 1e3:.4f}")
            worst[name] = max(worst.get(name, -np.inf), dbc)
    print(f"high_unwanted_dbc = {worst['high']:.2f}")
    print(f"low_unwanted_dbc = {worst['low']:.2f}")

    silent = read_columns(os.path.join(folder, "startup_silent.txt"), 2)
    settled = silent[:, 0] >= 0.2e-6
    if silent[-1, 0] < 1.1e-6:
        raise SystemExit("the tail-off run stopped early")
    print(f"tail_off_count = {rising_edges(silent[settled, 0], silent[settled, 1], vdd / 2)}")
    print(f"analysis_cpu_s = {analysis_seconds(os.path.join(folder, 'run.log'), RUNS):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
