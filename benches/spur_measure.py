#!/usr/bin/env python3
import os
import sys

import numpy as np

from lock_settle import read_table, rising_edges, run_context

trapezoid = getattr(np, "trapezoid", None) or np.trapz

FREF = 150e6
PERIOD = 1 / FREF
MODES = {1: "high", 0: "low"}
COUNT_FROM = 10e-9  # s, oscillator settled after the kick


def read_rows(path, header):
    """A table that the deck echoes: a fixed header line and numeric rows."""
    with open(path) as handle:
        found = handle.readline().split()
        if found != header:
            raise ValueError(f"{path}: header {found}, expected {header}")
        rows = [line.split() for line in handle if line.strip()]
    try:
        table = np.array(rows, dtype=float).reshape(-1, len(header))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if len(table) == 0 or not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: no rows, or a value that is not finite")
    return table


def frequency(time, volts, start=COUNT_FROM):
    """Mean frequency from the rising zero crossings after start."""
    crossings = rising_edges(time, volts, 0.0)
    crossings = crossings[crossings >= start]
    if len(crossings) < 10:
        raise ValueError(f"only {len(crossings)} oscillator cycles after {start:.3g} s")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def gains(runs):
    """Kvi from the two runs at vp = vcm, Kvp from the two at the same vi with
    vp either side of vcm. runs holds (vi, dvp, frequency) rows of one mode."""
    runs = np.asarray(runs, dtype=float)
    centred = runs[runs[:, 1] == 0]
    if len(centred) != 2 or centred[0, 0] == centred[1, 0]:
        raise ValueError("need two runs at vp = vcm and different vi")
    kvi = (centred[1, 2] - centred[0, 2]) / (centred[1, 0] - centred[0, 0])
    moved = runs[runs[:, 1] != 0]
    if len(moved) != 2 or moved[0, 0] != moved[1, 0] or moved[0, 1] == moved[1, 1]:
        raise ValueError("need two runs at one vi with vp on either side")
    kvp = (moved[1, 2] - moved[0, 2]) / (moved[1, 1] - moved[0, 1])
    return float(kvp), float(kvi), float(moved[:, 2].mean())


def harmonic(time, volts, start, stop, frequency_hz=FREF, points=4000, orders=10):
    """Complex amplitude (peak) of the component at frequency_hz over the window,
    fitted together with a straight line and the next harmonics, so that a drift
    does not leak into it."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is not inside the run")
    cycles = (stop - start) * frequency_hz
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise ValueError(f"window holds {cycles:.4f} cycles, not a whole number")
    grid = start + (stop - start) * (np.arange(points) + 0.5) / points
    columns = [np.ones(points), grid - (start + stop) / 2]
    for order in range(1, orders + 1):
        angle = 2 * np.pi * order * frequency_hz * grid
        columns += [np.cos(angle), np.sin(angle)]
    fit = np.linalg.lstsq(np.column_stack(columns), np.interp(grid, time, volts), rcond=None)[0]
    return complex(fit[2], -fit[3])


def spur_dbc(kvp, kvi, vp1, vi1, fref=FREF):
    """Reference sideband of the FM that the ripple puts on the oscillator."""
    deviation = abs(kvp * vp1 + kvi * vi1)
    if deviation == 0:
        raise ValueError("no ripple")
    return 20 * np.log10(deviation / (2 * fref))


def lock_ripple(data, vdd, start, stop):
    """Vp1 and Vi1, the cp_int charge per cycle and the mean DIV-minus-REF offset over the window."""
    time, ref, fb, current, vp, vi = data.T
    ref_edges = rising_edges(time, ref, vdd / 2)
    fb_edges = rising_edges(time, fb, vdd / 2)
    inside = ref_edges[(ref_edges > start) & (ref_edges < stop)]
    cycles = round((stop - start) / PERIOD)
    if len(inside) != cycles or len(fb_edges) == 0:
        raise ValueError(f"window {start:.4g} s holds {len(inside)} REF edges, expected {cycles}")
    offsets = [fb_edges[np.argmin(np.abs(fb_edges - edge))] - edge for edge in inside]
    if max(abs(offset) for offset in offsets) > PERIOD / 4:
        raise ValueError("no DIV edge near a REF edge")
    span = (time > start) & (time < stop)
    window_time = np.concatenate([[start], time[span], [stop]])
    charge = trapezoid(np.interp(window_time, time, current), window_time) / cycles
    return (harmonic(time, vp, start, stop), harmonic(time, vi, start, stop), float(charge), float(np.mean(offsets)))


def measure(folder, vdd):
    """Gains, ripple and spur of each mode."""
    osc = read_rows(os.path.join(folder, "spur_osc.txt"), ["run", "mode", "vi_v", "dvp_v"])
    lock = read_rows(os.path.join(folder, "spur_lock.txt"), ["mode", "vi_v", "start_s", "stop_s"])
    results = {}
    for mode, name in MODES.items():
        runs = []
        for run, row_mode, vi, dvp in osc[osc[:, 1] == mode]:
            path = os.path.join(folder, f"spur_osc_{mode}{int(run)}")
            time, volts = read_table(path, ("time", "vd")).T
            runs.append((vi, round(dvp, 6), frequency(time, volts)))
        kvp, kvi, f_lock = gains(runs)
        rows = lock[lock[:, 0] == mode]
        if len(rows) != 1:
            raise ValueError(f"{name} mode has {len(rows)} lock windows, expected 1")
        _, vi_lock, start, stop = rows[0]
        data = read_table(os.path.join(folder, f"spur_lock_{mode}"), ("time", "ref", "fb", "current", "vp", "vi"))
        vp1, vi1, charge, offset = lock_ripple(data, vdd, start, stop)
        results[name] = {
            "kvp": kvp, "kvi": kvi, "f_lock": f_lock, "vi_lock": vi_lock, "vp1": vp1, "vi1": vi1,
            "charge": charge, "offset": offset, "spur": spur_dbc(kvp, kvi, vp1, vi1)}
    return results


def main(argv=None):
    folder, vdd = run_context(argv)
    for name, result in measure(folder, vdd).items():
        print(f"{name}_kvp_mhz_per_v = {result['kvp'] / 1e6:.1f}")
        print(f"{name}_kvi_mhz_per_v = {result['kvi'] / 1e6:.1f}")
        print(f"{name}_vi_lock_v = {result['vi_lock']:.3f}")
        print(f"{name}_lock_frequency_ghz = {result['f_lock'] / 1e9:.4f}")
        print(f"{name}_offset_ps = {result['offset'] * 1e12:.2f}")
        print(f"{name}_residual_charge_fc = {result['charge'] * 1e15:.3f}")
        print(f"{name}_vp1_mv = {abs(result['vp1']) * 1e3:.3f}")
        print(f"{name}_vi1_mv = {abs(result['vi1']) * 1e3:.4f}")
        print(f"{name}_spur_dbc = {result['spur']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
