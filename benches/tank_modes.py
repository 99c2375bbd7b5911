#!/usr/bin/env python3
"""Start-up conductance of every tank mode from the tank bench's impedances."""
import glob
import os
import re
import sys

import numpy as np

STATES = {1: ("high", 4.8, -1), 0: ("low", 2.4, 1)}


def read_drive(path):
    """One drive's wrdata file: frequency with v(a_p) and v(b_p) as complex."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6 or len(data) < 10:
        raise ValueError(f"{path}: expected 6 columns of wrdata, got {data.shape}")
    freq = data[:, 0]
    if not np.array_equal(freq, data[:, 3]) or np.any(np.diff(freq) <= 0):
        raise ValueError(f"{path}: frequency columns differ or are not increasing")
    volts = np.stack([data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5]], axis=1)
    if not np.all(np.isfinite(volts)):
        raise ValueError(f"{path}: non-finite voltage")
    return freq, volts


def zmatrix(path_a, path_b):
    """Odd-mode impedance matrix of tanks A and B from the two drives."""
    freq_a, drive_a = read_drive(path_a)
    freq_b, drive_b = read_drive(path_b)
    if not np.array_equal(freq_a, freq_b):
        raise ValueError("the two drives were swept at different frequencies")
    z = np.empty((len(freq_a), 2, 2), complex)
    z[:, :, 0] = drive_a
    z[:, :, 1] = drive_b
    return freq_a, z


def active_matrix(gm_p, gm_n, gm_c, sign):
    """Negative conductances of the pairs per side: PMOS on A, NMOS on B.

    The coupling pair injects sign * gm_c * v_A into tank B (sign +1 for the
    crossed pair, -1 for the straight pair).
    """
    return np.array([[gm_p, 0.0], [sign * gm_c, gm_n]])


def passive_part(z, active):
    """Take the pairs' small-signal transconductance out of a biased Z."""
    return np.linalg.inv(np.linalg.inv(z) + active)


def eigen_tracks(z, gain):
    """Both eigenvalues of Z G along frequency, paired by continuity."""
    tracks = np.empty((len(z), 2), complex)
    tracks[0] = np.linalg.eigvals(z[0] @ gain)
    for index in range(1, len(z)):
        values = np.linalg.eigvals(z[index] @ gain)
        keep = abs(values[0] - tracks[index - 1, 0]) + abs(values[1] - tracks[index - 1, 1])
        swap = abs(values[1] - tracks[index - 1, 0]) + abs(values[0] - tracks[index - 1, 1])
        tracks[index] = values if keep <= swap else values[::-1]
    return tracks


def thresholds(freq, z, gain):
    """Modes as (frequency, scale) where gain times scale just starts them.

    A mode starts where an eigenvalue of Z G crosses the positive real axis,
    and its threshold scale is the inverse of that eigenvalue.
    """
    modes = []
    for lam in eigen_tracks(z, gain).T:
        for index in range(len(freq) - 1):
            a, b = lam[index], lam[index + 1]
            if np.sign(a.imag) != np.sign(b.imag):
                t = a.imag / (a.imag - b.imag)
                real = a.real + t * (b.real - a.real)
                if real > 0:
                    modes.append((freq[index] + t * (freq[index + 1] - freq[index]), 1.0 / real))
    return sorted(modes)


def loop_gains(freq, z_biased, gm, sign):
    """Small-signal loop gain of every mode at the bias point's gm."""
    active = active_matrix(*gm, sign)
    z = passive_part(z_biased, active)
    return [(f, 1.0 / scale) for f, scale in thresholds(freq, z, active)]


def split_wanted(modes, wanted_ghz):
    """The mode nearest the carrier, within 25%, and all others.

    A tank whose modes have all moved away from the carrier has no wanted mode
    (None), so its every mode counts as unwanted.
    """
    if not modes:
        raise ValueError("no mode starts in the sweep")
    wanted = min(modes, key=lambda mode: abs(mode[0] / 1e9 - wanted_ghz))
    if abs(wanted[0] / 1e9 / wanted_ghz - 1) > 0.25:
        return None, list(modes)
    return wanted, [mode for mode in modes if mode is not wanted]


def alone_gains(freq, z_biased, gm, sign):
    """Loop gains with the coupling pair taken out: the secondary alone."""
    z = passive_part(z_biased, active_matrix(*gm, sign))
    return [(f, 1.0 / scale) for f, scale in thresholds(freq, z, active_matrix(gm[0], gm[1], 0.0, sign))]


def analyse_case(folder, mode, code, quality):
    """Wanted and unwanted loop gains of one state, code and coil Q."""
    name, wanted_ghz, sign = STATES[mode]
    stem = f"m{mode}_c{1 if code else 0}_q{quality}"
    freq, z = zmatrix(os.path.join(folder, f"tank_a_{stem}.txt"),
                      os.path.join(folder, f"tank_b_{stem}.txt"))
    values = np.loadtxt(os.path.join(folder, f"tank_gm_{stem}.txt"), ndmin=1)
    if values.shape != (4,) or min(values[:2]) <= 0:
        raise ValueError(f"tank_gm_{stem}.txt: expected four gm values, PMOS and NMOS above zero")
    gm = (values[0], values[1], values[2] if mode else values[3])
    coupled = split_wanted(loop_gains(freq, z, gm, sign), wanted_ghz)
    alone = split_wanted(alone_gains(freq, z, gm, sign), wanted_ghz)
    return name, coupled, alone


def ratio(wanted, others):
    """Threshold of the easiest unwanted mode over the wanted one's.

    With no wanted mode the wanted threshold is infinite, so the ratio is 0.
    """
    if wanted is None:
        return 0.0
    return min(wanted[1] / gain for _, gain in others) if others else float("inf")


def report(folder):
    worst = {"ratio": float("inf"), "wanted": float("inf"), "unwanted": 0.0, "alone": float("inf")}
    for quality in (10, 12):
        for mode in (1, 0):
            for code in (0, 7):
                name, (wanted, others), (alone, alone_others) = analyse_case(folder, mode, code, quality)
                tag = f"{name}_c{code}_q{quality}"
                unwanted = max((gain for _, gain in others), default=0.0)
                wanted_gain = wanted[1] if wanted else 0.0
                if wanted:
                    print(f"{tag}_ghz = {wanted[0] / 1e9:.4f}")
                else:
                    print(f"{name} state, code {code}, coil Q {quality}: no mode within 25% of the carrier")
                print(f"{tag}_wanted_found = {1 if wanted else 0}")
                print(f"{tag}_gain = {wanted_gain:.4f}")
                print(f"{tag}_unwanted_gain = {unwanted:.4f}")
                print(f"{tag}_ratio = {ratio(wanted, others):.4f}")
                print(f"{tag}_alone_ratio = {ratio(alone, alone_others):.4f}")
                for number, (freq, gain) in enumerate(others, 1):
                    print(f"{tag}_mode{number}_ghz = {freq / 1e9:.4f}")
                    print(f"{tag}_mode{number}_gain = {gain:.4f}")
                worst["ratio"] = min(worst["ratio"], ratio(wanted, others))
                worst["wanted"] = min(worst["wanted"], wanted_gain)
                worst["unwanted"] = max(worst["unwanted"], unwanted)
                worst["alone"] = min(worst["alone"], ratio(alone, alone_others))
    print(f"ratio_min = {worst['ratio']:.4f}")
    print(f"wanted_gain_min = {worst['wanted']:.4f}")
    print(f"unwanted_gain_max = {worst['unwanted']:.4f}")
    print(f"alone_ratio_min = {worst['alone']:.4f}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder or not glob.glob(os.path.join(folder, "tank_a_*.txt")):
        raise SystemExit(f"no tank bench output in {folder!r}")
    report(folder)
    return 0


if __name__ == "__main__":
    sys.exit(main())
