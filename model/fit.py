import math

import numpy as np


def _series(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise ValueError("time and value must be one-dimensional and of equal length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time must rise strictly")
    return t, v


# EDGES
def crossings(t, v, level=0.0, direction=1):
    """Times where v passes level, by linear interpolation: direction 1 rising, -1 falling, 0 both."""
    if direction not in (-1, 0, 1):
        raise ValueError(f"direction must be -1, 0 or 1, got {direction!r}")
    t, v = _series(t, v)
    above = v > level
    rising = ~above[:-1] & above[1:]
    falling = above[:-1] & ~above[1:]
    chosen = {1: rising, -1: falling, 0: rising | falling}[direction]
    index = np.flatnonzero(chosen)
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def window_frequency(edges, start, stop, least=8):
    """Mean frequency of the rising edges inside [start, stop), from the first and last of them."""
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges < stop)]
    if len(inside) < least:
        raise ValueError(f"{len(inside)} edges between {start:.4g} and {stop:.4g} s, need {least}")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def settled_frequency(t, v, windows, tolerance=5e-4, least_swing=0.2):
    """Frequency in each of two or more successive windows of a differential tank voltage.

    Returns the last window's frequency and the largest relative step between neighbouring
    windows. Raises when the swing in a window is below least_swing (peak to peak, V) or the
    step exceeds tolerance, so that an unsettled or dead oscillator is never read as a frequency.
    """
    t, v = _series(t, v)
    if len(windows) < 2:
        raise ValueError("need two or more windows to show settling")
    edges = crossings(t, v, 0.0, 1)
    readings = []
    for start, stop in windows:
        part = v[(t >= start) & (t < stop)]
        if len(part) == 0 or np.ptp(part) < least_swing:
            raise ValueError(f"no oscillation between {start:.4g} and {stop:.4g} s")
        readings.append(window_frequency(edges, start, stop))
    steps = [abs(b - a) / a for a, b in zip(readings, readings[1:])]
    worst = max(steps)
    if worst > tolerance:
        raise ValueError(f"frequency still moving: windows differ by {worst:.2e}, allowed {tolerance:.1e}")
    return readings[-1], worst


# TUNING RAMP
def cycle_frequencies(t, v, least_swing=0.2):
    """Midpoint time and frequency of every whole cycle between rising zero crossings."""
    t, v = _series(t, v)
    if np.ptp(v) < least_swing:
        raise ValueError("no oscillation in the record")
    edges = crossings(t, v, 0.0, 1)
    if len(edges) < 3:
        raise ValueError(f"only {len(edges)} rising crossings in the record")
    return (edges[1:] + edges[:-1]) / 2, 1 / np.diff(edges)


def lowpass(t, v, tau):
    """First-order lag of v with time constant tau, exact for a straight line between samples."""
    t, v = _series(t, v)
    if not math.isfinite(tau) or tau < 0:
        raise ValueError(f"time constant must be finite and not negative, got {tau!r}")
    if tau == 0:
        return v.copy()
    out = np.empty_like(v)
    out[0] = v[0]
    dt = np.diff(t)
    decay = np.exp(-dt / tau)
    slope = np.diff(v) / dt
    # y' = (v - y) / tau with v linear over the step
    for index in range(len(dt)):
        lagging = v[index] - slope[index] * tau
        out[index + 1] = (v[index + 1] - slope[index] * tau) + (out[index] - lagging) * decay[index]
    return out


def ramp_points(vi, f, grid, half_width=0.025, least=20):
    """(vi, f) at each grid voltage from a straight-line fit to the cycles within half_width of it.

    vi and f are one segment's cycles; a grid voltage with fewer than least cycles around it
    raises, so that a ramp that does not cover its range is never read as a curve.
    """
    vi = np.asarray(vi, dtype=float)
    f = np.asarray(f, dtype=float)
    if vi.shape != f.shape or vi.ndim != 1 or not (np.all(np.isfinite(vi)) and np.all(np.isfinite(f))):
        raise ValueError("ramp cycles must be finite arrays of equal length")
    points = []
    for volts in grid:
        near = np.abs(vi - volts) <= half_width
        if near.sum() < least:
            raise ValueError(f"{int(near.sum())} cycles within {half_width} V of {volts:.3f} V, need {least}")
        slope, value = np.polyfit(vi[near] - volts, f[near], 1)
        points.append((float(volts), float(value)))
    return points


def ramp_mismatch(first, second):
    """Largest relative difference of two curves read over the same grid."""
    if len(first) != len(second) or not first:
        raise ValueError("curves must be read over the same grid")
    worst = 0.0
    for (va, fa), (vb, fb) in zip(first, second):
        if abs(va - vb) > 1e-9:
            raise ValueError("curves must be read over the same grid")
        worst = max(worst, abs(fa - fb) / fb)
    return worst


def settling_limit(times, values, start, taus):
    """Limit c of c - a exp(-(t - start) / tau) fitted to values, with tau the best of taus.

    Raises when the best tau is the longest one tried, because the record is then too short
    to show where the values settle.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape or times.ndim != 1 or len(times) < 4:
        raise ValueError("settling fit needs four or more readings")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise ValueError("settling fit needs finite readings")
    best = None
    for tau in taus:
        basis = np.column_stack([np.ones_like(times), -np.exp(-(times - start) / tau)])
        solution, _, _, _ = np.linalg.lstsq(basis, values, rcond=None)
        residual = float(np.sum((basis @ solution - values) ** 2))
        if best is None or residual < best[0]:
            best = (residual, float(solution[0]), tau)
    if best[2] >= max(taus):
        raise ValueError(f"no settling within {max(taus):.3g} s in the record")
    return best[1], best[2]


def causal_chain(stages, last_edge, share=0.8):
    """Edge times, source first, of the chain of stages that led to last_edge.

    stages lists edge-time arrays from the source to the stage before the last. Each step
    takes the latest edge of the previous stage before the current one, which is the cause
    only if that stage's delay is shorter than the spacing of its input edges, so a stage
    whose delay exceeds share of its median input spacing is refused.
    """
    times = [float(last_edge)]
    for edges in reversed(stages):
        edges = np.asarray(edges, dtype=float)
        earlier = edges[edges < times[0]]
        if len(earlier) == 0:
            raise ValueError("no earlier edge in a stage of the chain")
        if len(edges) < 3:
            raise ValueError("a stage of the chain has fewer than three edges")
        delay = times[0] - earlier[-1]
        if delay > share * np.median(np.diff(edges)):
            raise ValueError(f"a stage delay of {delay:.3g} s is too near its input edge spacing")
        times.insert(0, float(earlier[-1]))
    return times


def causal_delay(stages, last_edge, share=0.8):
    times = causal_chain(stages, last_edge, share)
    return times[-1] - times[0]


def startup_time(t, v, start, share=0.9, tail_cycles=20):
    """Time from start until the cycle peak of |v| first reaches share of its settled value."""
    t, v = _series(t, v)
    edges = crossings(t, v, 0.0, 0)
    edges = edges[edges > start]
    if len(edges) < tail_cycles + 4:
        raise ValueError(f"only {len(edges)} zero crossings after the start, the oscillator did not start")
    peaks = []
    for a, b in zip(edges, edges[1:]):
        part = np.abs(v[(t >= a) & (t < b)])
        peaks.append(part.max() if len(part) else 0.0)
    peaks = np.array(peaks)
    settled = float(np.median(peaks[-tail_cycles:]))
    if settled <= 0:
        raise ValueError("no settled swing")
    reached = np.flatnonzero(peaks >= share * settled)
    return float(edges[reached[0]] - start), settled


def pulse_overlap(t, up, down, level):
    """Durations for which up and down are both above level, one per overlap (s)."""
    t, up = _series(t, up)
    _, down = _series(t, down)
    both = (up > level) & (down > level)
    if not np.any(both):
        return np.empty(0)
    start_edges = crossings(t, np.minimum(up, down), level, 1)
    stop_edges = crossings(t, np.minimum(up, down), level, -1)
    widths = []
    for start in start_edges:
        later = stop_edges[stop_edges > start]
        if len(later):
            widths.append(later[0] - start)
    return np.array(widths)


# TUNING TABLE
def curve(points):
    """Sorted (vi, f) arrays of one code, rising in vi, with f rising too."""
    points = sorted((float(vi), float(f)) for vi, f in points)
    if len(points) < 2 or not np.all(np.isfinite(points)):
        raise ValueError("a tuning curve needs at least two finite points")
    vi, f = np.array(points).T
    if np.any(np.diff(vi) <= 0):
        raise ValueError("repeated vi in a tuning curve")
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequency must rise with vi on every code")
    return vi, f


def band_limits(tune, mode):
    """Lowest and highest frequency of a mode over every code and vi point."""
    frequencies = [f for (m, _), points in tune.items() if m == mode for _, f in points]
    if not frequencies:
        raise ValueError(f"no tuning points for mode {mode}")
    return min(frequencies), max(frequencies)


def code_ranges(tune, mode, codes=range(8)):
    ranges = {}
    for code in codes:
        if (mode, code) not in tune:
            raise ValueError(f"missing tuning curve {mode} {code}")
        _, f = curve(tune[(mode, code)])
        ranges[code] = (float(f[0]), float(f[-1]))
    return ranges


def smallest_overlap(tune, mode, codes=range(8)):
    """Smallest overlap of neighbouring codes' ranges (Hz, negative for a gap) and the pair."""
    ranges = code_ranges(tune, mode, codes)
    codes = sorted(ranges)
    worst = None
    for a, b in zip(codes, codes[1:]):
        (low_a, high_a), (low_b, high_b) = ranges[a], ranges[b]
        overlap = min(high_a, high_b) - max(low_a, low_b)
        if worst is None or overlap < worst[0]:
            worst = (overlap, (a, b))
    if worst is None:
        raise ValueError("need two or more codes for an overlap")
    return worst


def serving_codes(tune, mode, target):
    """Codes whose range over the measured vi holds target."""
    ranges = code_ranges(tune, mode, sorted(code for m, code in tune if m == mode))
    return [code for code, (low, high) in sorted(ranges.items()) if low <= target <= high]


def lock_vi(points, target):
    """vi at which one code's curve reaches target, by linear interpolation."""
    vi, f = curve(points)
    if not f[0] <= target <= f[-1]:
        raise ValueError(f"{target:.6g} Hz lies outside the code's range {f[0]:.6g} to {f[-1]:.6g} Hz")
    return float(np.interp(target, f, vi))


def frequency_at(points, vi_value):
    vi, f = curve(points)
    if not vi[0] <= vi_value <= vi[-1]:
        raise ValueError(f"vi {vi_value:.4g} V outside the measured {vi[0]:.4g} to {vi[-1]:.4g} V")
    return float(np.interp(vi_value, vi, f))


def local_slope(points, vi_value):
    """Slope of the segment of a curve that holds vi_value (Hz/V)."""
    vi, f = curve(points)
    if not vi[0] <= vi_value <= vi[-1]:
        raise ValueError(f"vi {vi_value:.4g} V outside the measured {vi[0]:.4g} to {vi[-1]:.4g} V")
    index = int(np.clip(np.searchsorted(vi, vi_value) - 1, 0, len(vi) - 2))
    return float((f[index + 1] - f[index]) / (vi[index + 1] - vi[index]))


def average_slope(points):
    vi, f = curve(points)
    return float((f[-1] - f[0]) / (vi[-1] - vi[0]))


def gain(low, high, span):
    """Gain from two readings span volts apart; both orders give the same sign only if the readings do."""
    if not (math.isfinite(low) and math.isfinite(high)) or span <= 0:
        raise ValueError("gain needs two finite readings and a positive span")
    return (high - low) / span


# PUMPS AND FILTER
def pump_table(volts, up, down, least=2):
    """Rows (v, i_up, i_dn) of a pump sweep as magnitudes in A.

    up and down are the currents into the output node, so up must be positive and down
    negative at every point; a swapped or dead pump is refused.
    """
    volts, up, down = (np.asarray(x, dtype=float) for x in (volts, up, down))
    if not (volts.shape == up.shape == down.shape) or volts.ndim != 1 or len(volts) < least:
        raise ValueError(f"a pump sweep needs {least} or more points of equal length")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise ValueError("a pump sweep holds a value that is not finite")
    if np.min(up) <= 0 or np.max(down) >= 0:
        raise ValueError("up must push current into the output and down pull it out at every point")
    return [(float(v), float(a), float(-b)) for v, a, b in sorted(zip(volts, up, down))]


def pump_current(table, volts):
    """Mean of up and down current at volts, interpolated in the table."""
    v = np.array([row[0] for row in table])
    if not v[0] <= volts <= v[-1]:
        raise ValueError(f"{volts:.4g} V outside the pump table {v[0]:.4g} to {v[-1]:.4g} V")
    up = np.interp(volts, v, [row[1] for row in table])
    down = np.interp(volts, v, [row[2] for row in table])
    return float((up + down) / 2)


def node_from_impedance(frequency, z):
    """Shunt resistance and capacitance of a node from its complex impedance at one frequency."""
    if not (frequency > 0 and np.isfinite(z) and abs(z) > 0):
        raise ValueError("impedance needs a positive frequency and a finite non-zero value")
    y = 1 / complex(z)
    if y.imag <= 0:
        raise ValueError("node is not capacitive at this frequency")
    resistance = math.inf if y.real <= 0 else 1 / y.real
    return resistance, y.imag / (2 * math.pi * frequency)
