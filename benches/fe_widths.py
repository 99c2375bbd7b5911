#!/usr/bin/env python3
import os
import sys

import numpy as np

PERIOD = 1 / 150e6
FIRST_S = 1e-9 + 10 * PERIOD
LEVELS_PS = tuple(range(-40, 45, 5))
COLUMNS = ("time", "v(ref)", "v(fb)", "v(up)", "v(dn)", "v(upb)", "v(dnb)")


class BenchError(Exception):
    pass


def read_waves(path, columns=COLUMNS):
    """wrdata output with vector names: time and the named vectors, in that order."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    if header != list(columns) or data.shape[1] != len(columns) or len(data) < 100:
        raise BenchError(f"{path}: expected columns {' '.join(columns)} and at least 100 rows")
    return {name: data[:, index] for index, name in enumerate(columns)}


def crossings(time, volts, level, rising=True):
    sign = 1 if rising else -1
    above = sign * (volts - level) >= 0
    index = np.flatnonzero(~above[:-1] & above[1:])
    return time[index] + (level - volts[index]) * (time[index + 1] - time[index]) / (volts[index + 1] - volts[index])


def pulse(time, volts, start, stop, level, high):
    """Width at level of the first pulse that starts in [start, stop), and its extreme
    (the peak of a high-going pulse, the trough of a low-going one)."""
    leading = crossings(time, volts, level, rising=high)
    trailing = crossings(time, volts, level, rising=not high)
    leading = leading[(leading >= start) & (leading < stop)]
    if len(leading) == 0:
        raise BenchError(f"no pulse between {start * 1e9:.2f} and {stop * 1e9:.2f} ns")
    trailing = trailing[trailing > leading[0]]
    if len(trailing) == 0:
        raise BenchError(f"the pulse at {leading[0] * 1e9:.2f} ns does not end")
    inside = (time >= leading[0]) & (time <= trailing[0])
    extreme = volts[inside].max() if high else volts[inside].min()
    return float(trailing[0] - leading[0]), float(extreme)


def measure(waves, vdd, first=FIRST_S, levels=LEVELS_PS):
    """Offset, widths and pulse extremes in the second cycle of each level."""
    time = waves["time"]
    half = vdd / 2
    ref_edges = crossings(time, waves["v(ref)"], half)
    fb_edges = crossings(time, waves["v(fb)"], half)
    rows = []
    for index, level in enumerate(levels):
        nominal = first + (2 * index + 1) * PERIOD
        near = ref_edges[np.abs(ref_edges - nominal) < PERIOD / 2]
        if len(near) != 1:
            raise BenchError(f"level {level} ps: {len(near)} REF edges near {nominal * 1e9:.2f} ns")
        ref = near[0]
        fb = fb_edges[np.abs(fb_edges - ref) < PERIOD / 4]
        if len(fb) != 1:
            raise BenchError(f"level {level} ps: no single DIV edge within a quarter period of REF")
        start, stop = min(ref, fb[0]) - 0.2e-9, ref + PERIOD / 2
        row = dict(level=level, offset=float(fb[0] - ref))
        for name, high in (("up", True), ("dn", True), ("upb", False), ("dnb", False)):
            row[name], row[name + "_extreme"] = pulse(time, waves[f"v({name})"], start, stop, half, high)
        rows.append(row)
    return rows


def slope(rows, span_ps):
    near = [row for row in rows if abs(row["level"]) <= span_ps]
    if len(near) < 3:
        raise BenchError(f"fewer than three levels within {span_ps} ps")
    offsets = np.array([row["offset"] for row in near])
    difference = np.array([row["up"] - row["dn"] for row in near])
    return float(np.polyfit(offsets, difference, 1)[0])


def label(level):
    return ("m" if level < 0 else "p") + str(abs(level))


def figures(rows, vdd):
    out = []
    for row in rows:
        tag = label(row["level"])
        out += [(f"offset_{tag}_ps", row["offset"] * 1e12), (f"up_width_{tag}_ps", row["up"] * 1e12),
                (f"dn_width_{tag}_ps", row["dn"] * 1e12), (f"up_minus_dn_{tag}_ps", (row["up"] - row["dn"]) * 1e12),
                (f"up_peak_{tag}_v", row["up_extreme"]), (f"dn_peak_{tag}_v", row["dn_extreme"])]
    out += [("up_minus_dn_slope_20ps", slope(rows, 20)), ("up_minus_dn_slope_40ps", slope(rows, 40)),
            ("up_peak_least_v", min(row["up_extreme"] for row in rows)),
            ("dn_peak_least_v", min(row["dn_extreme"] for row in rows)),
            ("upb_trough_most_v", max(row["upb_extreme"] for row in rows)),
            ("dnb_trough_most_v", max(row["dnb_extreme"] for row in rows))]
    # a pulse is full swing when it comes within 10% of the far rail
    full = [row["up_extreme"] >= 0.9 * vdd and row["dn_extreme"] >= 0.9 * vdd and
            row["upb_extreme"] <= 0.1 * vdd and row["dnb_extreme"] <= 0.1 * vdd for row in rows]
    out.append(("full_swing_levels", float(sum(full))))
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        rows = measure(read_waves(os.path.join(folder, "fe_widths.txt")), vdd)
        for name, value in figures(rows, vdd):
            print(f"{name} = {value:.4g}")
    except (BenchError, KeyError, ValueError) as error:
        print(f"fe_widths: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
