#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT / "model"))
from lock_settle import read_table, rising_edges, run_context  # noqa: E402
from loop import controller_trims  # noqa: E402
from noise_budget import lock_point  # noqa: E402
import params  # noqa: E402

trapezoid = getattr(np, "trapezoid", None) or np.trapz

FREF = 150e6
PERIOD = 1 / FREF
PARAMS = ROOT / "model" / "params_ss.txt"
MODES = {1: "high", 0: "low"}
DIVIDE = {"high": 32, "low": 16}
VI_TOLERANCE = 2e-6             # V, the deck echoes vi to six decimals
# vi may move at most 0.03 mV over the four-cycle ripple window, which is 0.18 fC a
# cycle into C_I, or about 0.9 ps from the zero-charge offset at the cp_int slope near lock.
VI_DRIFT_MAX = 0.03e-3


# LOCK POINTS
def lock_points(path):
    """Code, vi, Kvp, local Kvi and cp_prop trim of each mode at its lock point.

    The code is the one the band search settles on with vi at vcm, and vi is where that
    code's fitted curve reaches N f_ref."""
    values = params.read_params(path)
    trims = controller_trims()
    points = {}
    for name, divide in DIVIDE.items():
        try:
            point = lock_point(values, name, divide)
        except RuntimeError as error:
            raise ValueError(f"{path}: {error}") from None
        points[name] = dict(code=point.code, vi=point.vi, kvp=point.loop.kvp, kvi=point.kvi, trim=trims[name])
    return points


def deck_words(path):
    """vi, trim1 and trim0 of the high and then the low mode, as the deck reads them."""
    points = lock_points(path)
    words = []
    for name in ("high", "low"):
        point = points[name]
        words += [f"{point['vi']:.6f}", str(point["trim"] >> 1), str(point["trim"] & 1)]
    return " ".join(words)


def check_corner(path, corner):
    """The fitted file must come from the corner that the bench runs at."""
    generator, fitted, commit = params.fitted_run(path)
    if fitted != corner:
        raise ValueError(f"{path} was fitted at {fitted} ({generator}, commit {commit}), and this run is at {corner}")
    return f"{generator} at {fitted} (commit {commit})"


# TABLES AND WAVEFORMS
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


def window_fit(time, volts, start, stop, frequency_hz=FREF, points=4000, orders=20):
    """Least-squares fit over a whole number of cycles of frequency_hz / 2: offset, slope
    and the harmonics of frequency_hz / 2. Returns the slope (V/s) and the complex
    amplitudes (peak) at frequency_hz and at half of it.

    clk_ctl toggles on every other REF edge, so alternate cycles differ, and the half-rate
    terms keep that alternation out of the slope and the fundamental. The slope in turn
    absorbs a drift that would otherwise leak into both."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"window {start:.4g} to {stop:.4g} s is not inside the run")
    base = frequency_hz / 2
    cycles = (stop - start) * base
    if abs(cycles - round(cycles)) > 1e-3 or round(cycles) < 1:
        raise ValueError(f"window holds {2 * cycles:.4f} cycles, not a whole even number")
    grid = start + (stop - start) * (np.arange(points) + 0.5) / points
    columns = [np.ones(points), grid - (start + stop) / 2]
    for order in range(1, orders + 1):
        angle = 2 * np.pi * order * base * grid
        columns += [np.cos(angle), np.sin(angle)]
    fit = np.linalg.lstsq(np.column_stack(columns), np.interp(grid, time, volts), rcond=None)[0]
    return float(fit[1]), complex(fit[4], -fit[5]), complex(fit[2], -fit[3])


def harmonic(time, volts, start, stop, frequency_hz=FREF):
    return window_fit(time, volts, start, stop, frequency_hz)[1]


def half_harmonic(time, volts, start, stop, frequency_hz=FREF):
    return window_fit(time, volts, start, stop, frequency_hz)[2]


def drift(time, volts, start, stop):
    """Change of the fitted straight line over the window (V)."""
    return window_fit(time, volts, start, stop)[0] * (stop - start)


def spur_dbc(kvp, kvi, vp1, vi1, fref=FREF):
    """Reference sideband of the FM that the ripple puts on the oscillator."""
    deviation = abs(kvp * vp1 + kvi * vi1)
    if deviation == 0:
        raise ValueError("no ripple")
    return 20 * np.log10(deviation / (2 * fref))


def lock_ripple(data, vdd, start, stop):
    """Ripple at f_ref and f_ref / 2 on vp and vi, vi drift, the cp_int charge per cycle and the mean DIV-minus-REF offset over the window."""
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
    vi_slope, vi1, vi_half = window_fit(time, vi, start, stop)
    _, vp1, vp_half = window_fit(time, vp, start, stop)
    return dict(vp1=vp1, vi1=vi1, vp_half=vp_half, vi_half=vi_half, vi_drift=vi_slope * (stop - start),
                charge=float(charge), offset=float(np.mean(offsets)))


def run_seconds(path):
    """ngspice's elapsed time at the end of the deck (rusage totalcputime)."""
    with open(path, errors="replace") as handle:
        found = re.findall(r"^Total elapsed time \(seconds\) = *(\S+)", handle.read(), re.M)
    if len(found) != 1:
        raise ValueError(f"{path}: expected one elapsed time, found {len(found)}")
    return float(found[0])


# MEASUREMENT
def measure(folder, vdd, params_path, corner):
    """Lock point, ripple and spur of each mode, and the fitted run that gave the gains."""
    source = check_corner(params_path, corner)
    points = lock_points(params_path)
    lock = read_rows(os.path.join(folder, "spur_lock.txt"), ["mode", "trim", "vi_v", "start_s", "stop_s"])
    results = {}
    for mode, name in MODES.items():
        rows = lock[lock[:, 0] == mode]
        if len(rows) != 1:
            raise ValueError(f"{name} mode has {len(rows)} lock windows, expected 1")
        _, trim, vi_start, start, stop = rows[0]
        point = points[name]
        if trim != point["trim"] or abs(vi_start - point["vi"]) > VI_TOLERANCE:
            raise ValueError(f"{name} mode ran at trim {trim:g} and vi {vi_start:.6f} V, "
                             f"not at trim {point['trim']} and vi {point['vi']:.6f} V of {params_path}")
        data = read_table(os.path.join(folder, f"spur_lock_{mode}"), ("time", "ref", "fb", "current", "vp", "vi"))
        ripple = lock_ripple(data, vdd, start, stop)
        if abs(ripple["vi_drift"]) > VI_DRIFT_MAX:
            raise ValueError(f"{name} mode: vi moves {ripple['vi_drift'] * 1e3:+.3f} mV over the ripple window, "
                             f"more than {VI_DRIFT_MAX * 1e3:.2f} mV, so the loop is not in lock there")
        results[name] = dict(point, **ripple, spur=spur_dbc(point["kvp"], point["kvi"], ripple["vp1"], ripple["vi1"]),
                             half_spur=spur_dbc(point["kvp"], point["kvi"], ripple["vp_half"], ripple["vi_half"], FREF / 2))
    return results, source


def revision():
    found = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return found.stdout.strip() if found.returncode == 0 and found.stdout.strip() else "no git revision"


def lock_include(path):
    """The deck's lock points as an ngspice .control block, for benches/spur_lock_ss.inc.

    The deck cannot run this script itself, because ngspice lowercases the values of set,
    and with them any path that it would pass to the shell."""
    generator, corner, commit = params.fitted_run(path)
    return ("* Generated by benches/spur_measure.py --write-lock from model/params_ss.txt "
            f"({generator} at {corner}, commit {commit}); make model-fit writes it again.\n"
            "* vi, trim1 and trim0 of the high and then the low mode\n"
            f".control\nset lock = ( {deck_words(path)} )\n.endc\n")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--write-lock"]:
        if len(argv) != 3:
            print("spur: --write-lock takes the parameter file and the include to write", file=sys.stderr)
            return 2
        try:
            text = lock_include(argv[1])
        except (OSError, ValueError) as error:
            print(f"spur: {error}", file=sys.stderr)
            return 1
        with open(argv[2], "w") as handle:
            handle.write(text)
        return 0

    folder, vdd = run_context(argv)
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise SystemExit("no corner: SIGNOFF_CORNER is not set")
    try:
        results, source = measure(folder, vdd, PARAMS, corner)
        seconds = run_seconds(os.path.join(folder, "run.log"))
    except (OSError, ValueError) as error:
        print(f"spur: {error}", file=sys.stderr)
        return 1

    print(f"run: benches/spur.sp at {corner} (commit {revision()}), gains from "
          f"{PARAMS.relative_to(ROOT)} by {source}")
    for name, result in results.items():
        print(f"{name}_code = {result['code']}")
        print(f"{name}_trim = {result['trim']}")
        print(f"{name}_kvp_mhz_per_v = {result['kvp'] / 1e6:.1f}")
        print(f"{name}_kvi_mhz_per_v = {result['kvi'] / 1e6:.1f}")
        print(f"{name}_vi_lock_v = {result['vi']:.4f}")
        print(f"{name}_offset_ps = {result['offset'] * 1e12:.2f}")
        print(f"{name}_residual_charge_fc = {result['charge'] * 1e15:.3f}")
        print(f"{name}_vi_drift_mv = {result['vi_drift'] * 1e3:.4f}")
        print(f"{name}_vp1_mv = {abs(result['vp1']) * 1e3:.3f}")
        print(f"{name}_vi1_mv = {abs(result['vi1']) * 1e3:.4f}")
        print(f"{name}_spur_dbc = {result['spur']:.1f}")
        print(f"{name}_half_rate_spur_dbc = {result['half_spur']:.1f}")
    print(f"run_s = {seconds:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
