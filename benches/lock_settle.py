#!/usr/bin/env python3
"""Phase error at the PFD inputs over the lock run, its settling tail, and how far vi came back."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
from loop import controller_trims  # noqa: E402

PERIOD = 1 / 150e6
RUN_COLUMNS = ("time", "ref", "fb", "vi", "vp", "tank", "lo", "supply")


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


def lock_value(points, target):
    """vi where the carrier reaches target, from the two readings that bracket it, and the slope there.

    Outside the readings the nearest pair is extrapolated, and the third value returned is True.
    """
    points = sorted((float(vi), float(frequency)) for vi, frequency in points)
    if len(points) < 2 or not np.all(np.isfinite(points)):
        raise ValueError("need at least two finite (vi, frequency) readings")
    volts, hertz = np.array(points).T
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(hertz) <= 0):
        raise ValueError("the readings must rise in frequency with vi, at distinct vi")
    index = int(np.clip(np.searchsorted(hertz, target) - 1, 0, len(points) - 2))
    slope = (hertz[index + 1] - hertz[index]) / (volts[index + 1] - volts[index])
    outside = not hertz[0] <= target <= hertz[-1]
    return float(volts[index] + (target - hertz[index]) / slope), float(slope), outside


def tail_fit(times, errors, taus=np.geomspace(10e-9, 20e-6, 240), refinements=60):
    """Fit errors = final + amplitude exp(-(t - t0) / tau); returns tau, final and the rms residual.

    tau is searched on a log grid and refined by golden section, with final and amplitude
    solved by least squares at each tau.
    """
    times, errors = np.asarray(times, float), np.asarray(errors, float)
    if len(times) < 8 or len(times) != len(errors) or not np.all(np.isfinite(errors)):
        raise ValueError(f"need at least eight finite errors to fit a tail, got {len(times)}")
    offset = times - times[0]

    def solve(tau):
        basis = np.column_stack([np.ones_like(offset), np.exp(-offset / tau)])
        coefficients, *_ = np.linalg.lstsq(basis, errors, rcond=None)
        return float(np.sum((basis @ coefficients - errors) ** 2)), coefficients

    residuals = [solve(tau)[0] for tau in taus]
    best = int(np.argmin(residuals))
    low, high = np.log(taus[max(best - 1, 0)]), np.log(taus[min(best + 1, len(taus) - 1)])
    ratio = (np.sqrt(5) - 1) / 2
    for _ in range(refinements):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if solve(np.exp(left))[0] < solve(np.exp(right))[0]:
            high = right
        else:
            low = left
    tau = float(np.exp((low + high) / 2))
    residual, (final, _) = solve(tau)
    return tau, float(final), float(np.sqrt(residual / len(errors)))


def run_context(argv):
    """The run folder (argument or $SIGNOFF_DIR) and the corner's supply."""
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("no run folder")
    supply = os.environ.get("SIGNOFF_VDD")
    if not supply:
        raise SystemExit("no supply: SIGNOFF_VDD is not set, so the edge thresholds are unknown")
    return folder, float(supply)


def read_table(path, names):
    """A wrdata table with a header line, one column for each of names."""
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or len(data) < 1000:
        raise ValueError(f"{path}: expected {', '.join(names)}, got {data.shape}")
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise ValueError(f"{path}: non-finite values or time not increasing")
    return data


def read_records(path, names):
    """Rows of a table that the deck echoes, keyed by its header; the column name stays text."""
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or tuple(lines[0]) != tuple(names):
        raise ValueError(f"{path}: expected the header {' '.join(names)}")
    records = []
    for fields in lines[1:]:
        if len(fields) != len(names):
            raise ValueError(f"{path}: a row with {len(fields)} fields, not {len(names)}")
        record = {key: (value if key == "name" else float(value)) for key, value in zip(names, fields)}
        if not all(np.isfinite(value) for key, value in record.items() if key != "name"):
            raise ValueError(f"{path}: non-finite value in {fields}")
        records.append(record)
    if not records:
        raise ValueError(f"{path}: no rows")
    return records


RUNS_COLUMNS = ("name", "mode", "code", "trim", "vi_lock_v", "vi_set_v", "vi_measured_v", "f_start_hz", "f_start_tank_hz",
                "ref_buffer_s", "div_next_s", "ref_start_s", "close_s")
READINGS_COLUMNS = ("name", "mode", "stage", "end_s", "code", "vi_set_v", "vi_v", "f_fb_hz", "f_tank_hz")
VI_TOLERANCE = 5e-3
WINDOW = 100e-12
LOCK_CYCLES = 64


def loop_run(folder, name):
    found = [row for row in read_records(os.path.join(folder, "loop_runs.txt"), RUNS_COLUMNS) if row["name"] == name]
    if len(found) != 1:
        raise ValueError(f"loop_runs.txt: expected one run named {name}, found {len(found)}")
    run = found[0]
    if abs(run["vi_measured_v"] - run["vi_set_v"]) > VI_TOLERANCE:
        raise ValueError(f"{name} started with vi at {run['vi_measured_v']:.4f} V, set to {run['vi_set_v']:.4f} V")
    return run


def run_readings(folder, name):
    """The calibration and start readings that a run made, in order."""
    found = [row for row in read_records(os.path.join(folder, "loop_readings.txt"), READINGS_COLUMNS)
             if row["name"] == name]
    if not found:
        raise ValueError(f"loop_readings.txt: no reading of {name}")
    return found


def readings(rows, code, spacing=10e-3):
    """(vi, fb frequency) of the readings on code, leaving out any within spacing of an earlier one."""
    kept = []
    for row in rows:
        if int(row["code"]) == int(code) and all(abs(row["vi_v"] - other) >= spacing for other, _ in kept):
            kept.append((row["vi_v"], row["f_fb_hz"]))
    return kept


def search_code(rows, target):
    """Band code that the controller's search gives on the bench's own search readings.

    rows are the stage-0 readings in order. Each is counted as the controller counts a
    128-cycle window (nearest whole count of 128 f / target). The path must be the rule's:
    code 4, then 2 or 6, then one step, then the nearer of the third step's code and its
    neighbour, a tie keeping the third step's code.
    """
    expected, best = 4, None
    for step, row in enumerate(rows):
        code = int(row["code"])
        if code != expected:
            raise ValueError(f"search reading {step + 1} is on code {code}, the rule gives {expected}")
        count = int(np.floor(128 * row["f_fb_hz"] / target + 0.5))
        fast, distance = count > 128, abs(count - 128)
        if step == 0:
            expected = 6 if fast else 2
        elif step == 1:
            expected = code + 1 if fast else code - 1
        elif step == 2:
            best = (code, distance)
            expected = (code + 1 if code != 7 else code) if fast else code - 1
        else:
            if len(rows) != 4:
                raise ValueError(f"{len(rows)} search readings, the rule takes 4")
            return best[0] if distance >= best[1] else code
    raise ValueError(f"{len(rows)} search readings, the rule takes 4")


def search_path(rows):
    """The codes that the search read, as one decimal number (4, 2, 1, 0 gives 4210)."""
    return int("".join(str(int(row["code"])) for row in rows))


def check_settings(run, rows, mode, target):
    """The run's code must be the search rule's, and its cp_prop trim the controller's for the mode."""
    code = search_code(rows, target)
    if int(run["code"]) != code:
        raise ValueError(f"{run['name']} ran code {int(run['code'])}, the search rule gives {code}")
    trim = controller_trims()["high" if mode == 1 else "low"]
    if int(run["trim"]) != trim:
        raise ValueError(f"{run['name']} ran cp_prop at trim {int(run['trim'])}, the controller sets {trim}")
    return code, trim


def two_cycle_blocks(time, vi, vp, fb_edges, start, divide, period=PERIOD):
    """Mean vi and vp over successive two-cycle blocks from start, with the carrier from the fb edges."""
    rows = []
    begin = start
    while begin + 2 * period <= time[-1]:
        inside = (time >= begin) & (time < begin + 2 * period)
        edges = fb_edges[(fb_edges >= begin) & (fb_edges < begin + 3 * period)]
        if len(edges) >= 3 and np.any(inside):
            rows.append((begin + period, vi[inside].mean(), vp[inside].mean(), 2 * divide / (edges[2] - edges[0])))
        begin += 2 * period
    return np.array(rows).reshape(-1, 4)


def tail_lock_point(blocks, vcm, vi_calibrated, kvi, target):
    """Lock value of vi from the pumped tail, without the calibration's pumps-off assumption.

    In lock cp_prop's net charge holds vp at vcm + dvp. Near lock vp - vcm - dvp follows the
    integral path's rate, tau_z dvi/dt, so dvp is the intercept of vp - vcm on dvi/dt. The
    carrier is f_cal(vi) + Kvp (vp - vcm), which gives Kvp on the same blocks. The lock value
    is then vi_cal - Kvp dvp / Kvi.
    """
    times, vi, vp, carrier = np.asarray(blocks, float).T
    if len(times) < 8 or not np.all(np.isfinite(blocks)):
        raise ValueError(f"need at least eight finite tail blocks, got {len(times)}")
    rate = np.gradient(vi, times)
    if np.ptp(rate) <= 0 or np.ptp(vp) <= 0:
        raise ValueError("vi's rate or vp does not move over the tail, so the lock point is not defined")
    (dvp, tau_z), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(rate), rate]), vp - vcm, rcond=None)
    residual = carrier - target - kvi * (vi - vi_calibrated)
    (_, kvp), *_ = np.linalg.lstsq(np.column_stack([np.ones_like(vp), vp - vcm]), residual, rcond=None)
    if not (kvp > 0 and tau_z > 0):
        raise ValueError(f"tail gives Kvp {kvp / 1e6:.1f} MHz/V and tau_z {tau_z * 1e9:.1f} ns, both must be positive")
    return float(vi_calibrated - kvp * dvp / kvi), float(dvp), float(kvp), float(tau_z)


def return_share(start, end, lock):
    """Share of the distance from start to lock that vi covered by the end, in percent."""
    if abs(lock - start) < 1e-3:
        raise ValueError(f"vi started {abs(lock - start) * 1e3:.2f} mV from its lock value, too close to share")
    return 100 * (end - start) / (lock - start)


def in_window_tail(errors, window=WINDOW):
    """Compared cycles at the end of the record whose |DIV - REF| stays inside the lock window."""
    inside = np.abs(np.asarray(errors, float)) < window
    if inside.all():
        return len(inside)
    return int(len(inside) - 1 - np.flatnonzero(~inside)[-1])


def main(argv=None):
    folder, vdd = run_context(argv)
    target = 32 * 150e6
    start = loop_run(folder, "lock_run")
    calibration = run_readings(folder, "lock_run")
    search = [row for row in calibration if int(row["stage"]) == 0]
    code, trim = check_settings(start, search, 1, target)
    data = read_table(os.path.join(folder, "lock_run.txt"), RUN_COLUMNS)
    time, ref, div, vi, vp = data[:, 0], data[:, 1], data[:, 2], data[:, 3], data[:, 4]

    # CALIBRATED LOCK VALUE FROM EVERY READING ON THE CODE
    vi_calibrated, slope, outside = lock_value(readings(calibration, start["code"]), target)
    vi_start = start["vi_measured_v"]

    # LOCK VALUE FROM THE PUMPED TAIL
    # vp sits at vcm through R while the pumps are off, so the cycles before CLOSE give vcm.
    before = (time < start["close_s"]) & (time >= start["close_s"] - 5 * PERIOD)
    vcm = float(vp[before].mean())
    div_edges = rising_edges(time, div, vdd / 2)
    tail_from = start["close_s"] + (time[-1] - start["close_s"]) / 2
    blocks = two_cycle_blocks(time, vi, vp, div_edges, tail_from, 32)
    vi_lock, vp_shift, kvp, tau_z = tail_lock_point(blocks, vcm, vi_calibrated, slope, target)

    # PHASE ERROR AND VI
    ref_times, errors = phase_errors(rising_edges(time, ref, vdd / 2), rising_edges(time, div, vdd / 2), PERIOD)
    pumped = ref_times >= start["close_s"]
    if np.count_nonzero(pumped) < 20:
        raise SystemExit("fewer than 20 compared edges after the pumps start")
    vi_end = float(vi[time > time[-1] - 10 * PERIOD].mean())
    # The smaller share is the figure, so a tail without a working integral path cannot
    # raise it (a dead cp_int leaves vp shifted and puts the tail's lock value at the start).
    shares = {}
    for label, lock in (("tail", vi_lock), ("calibrated", vi_calibrated)):
        try:
            shares[label] = return_share(vi_start, vi_end, lock)
        except ValueError as error:
            print(f"vi_return from the {label} lock value: {error}")
    if not shares:
        raise SystemExit("neither lock value lies far enough from the start to give a return")
    returned = min(shares.values())
    tail_cycles = in_window_tail(errors[pumped])

    # SETTLING TAIL: the second half of the pumped record
    tail_start = start["close_s"] + (time[-1] - start["close_s"]) / 2
    tail = ref_times >= tail_start
    tau, final, rms = tail_fit(ref_times[tail], errors[tail])

    # CALIBRATION BESIDE THE FIRST REFERENCE CYCLES
    print("calibration readings: stage, code, vi (V), fb (GHz), tank (GHz)")
    for row in calibration:
        print(f"  {int(row['stage'])} {int(row['code'])} {row['vi_v']:.4f} {row['f_fb_hz'] / 1e9:.5f} {row['f_tank_hz'] / 1e9:.5f}")
    print("first reference cycles after CLOSE: REF edge (ns), DIV - REF (ps), fb over two periods (GHz)")
    for edge, error in list(zip(ref_times[pumped], errors[pumped]))[:6]:
        index = int(np.argmin(np.abs(div_edges - edge - error)))
        later = div_edges[index:index + 3]
        carrier = 2 * 32 / (later[2] - later[0]) / 1e9 if len(later) == 3 else float("nan")
        print(f"  {edge * 1e9:.2f} {error * 1e12:.1f} {carrier:.5f}")
    print(f"the lock run {'had' if tail_cycles >= LOCK_CYCLES else 'had not'} settled: "
          f"{tail_cycles} compared cycles inside 100 ps at the end")

    print(f"band_code = {code}")
    print(f"search_path = {search_path(search)}")
    print(f"cp_prop_trim = {trim}")
    print(f"vi_lock_deck_v = {start['vi_lock_v']:.4f}")
    print(f"vi_lock_calibrated_v = {vi_calibrated:.4f}")
    print(f"vcm_v = {vcm:.4f}")
    print(f"lock_vp_shift_mv = {vp_shift * 1e3:.2f}")
    print(f"kvp_tail_mhz_per_v = {kvp / 1e6:.1f}")
    print(f"tau_z_ns = {tau_z * 1e9:.1f}")
    print(f"vi_lock_v = {vi_lock:.4f}")
    print(f"vi_lock_extrapolated = {int(outside)}")
    print(f"kvi_mhz_per_v = {slope / 1e6:.1f}")
    print(f"vi_start_v = {vi_start:.4f}")
    print(f"vi_start_miss_mv = {(vi_start - start['vi_set_v']) * 1e3:.2f}")
    print(f"vi_offset_mv = {(vi_start - vi_lock) * 1e3:.1f}")
    print(f"start_frequency_error_mhz = {(start['f_start_hz'] - target) / 1e6:.2f}")
    print(f"vi_end_v = {vi_end:.4f}")
    for label, share in shares.items():
        print(f"vi_return_{label}_pct = {share:.2f}")
    print(f"vi_return_pct = {returned:.2f}")
    print(f"first_error_ps = {errors[pumped][0] * 1e12:.2f}")
    print(f"settled_ps = {settled(errors) * 1e12:.2f}")
    print(f"settled_cycles = {tail_cycles}")
    print(f"settled = {int(tail_cycles >= LOCK_CYCLES)}")
    print(f"tail_tau_ns = {tau * 1e9:.1f}")
    print(f"converged_error_ps = {final * 1e12:.2f}")
    print(f"tail_fit_rms_ps = {rms * 1e12:.2f}")
    np.savetxt(os.path.join(folder, "lock_phase.txt"), np.column_stack([ref_times[pumped], errors[pumped]]),
               header="ref_edge_s div_minus_ref_s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
