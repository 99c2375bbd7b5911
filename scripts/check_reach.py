#!/usr/bin/env python3
import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import fit, params  # noqa: E402

RTL = ROOT / "rtl" / "spectrumpair_ctrl.sv"
DEFAULT_FILES = (ROOT / "model" / "params_tt.txt", ROOT / "model" / "params_ss.txt")

WINDOW = 128                    # counts at N f_ref
VI_RANGE = (0.5, 1.3)           # cp_int's working range (V)
N_REGISTER = (16, 63)
END_CODES = (0, 7)


# REACH AT THE END CODES
def end_reach(values):
    """{(mode, code): figures} at codes 0 and 7: the frequency at vcm and how far vi moves it.

    A count is the frequency over N f_ref in units of 1/128. An end code that counts c at vcm
    is pulled onto the channel only if c * f(vi) / f(vcm) reaches 128 within the vi range, so
    the reach in counts is 128 (f(vcm) / f(0.5) - 1) downward and 128 (1 - f(vcm) / f(1.3)) upward.
    """
    vcm = values["vcm_v"]
    if not VI_RANGE[0] < vcm < VI_RANGE[1]:
        raise ValueError(f"vcm {vcm:.3f} V lies outside vi {VI_RANGE[0]} to {VI_RANGE[1]} V")
    reach = {}
    for mode in params.MODES:
        for code in END_CODES:
            points = values["tune"][(mode, code)]
            centre = fit.frequency_at(points, vcm)
            bottom = fit.frequency_at(points, VI_RANGE[0])
            top = fit.frequency_at(points, VI_RANGE[1])
            reach[(mode, code)] = dict(
                f_vcm=centre,
                down_pct=100 * (bottom / centre - 1),
                up_pct=100 * (top / centre - 1),
                down_counts=WINDOW * (centre / bottom - 1),
                up_counts=WINDOW * (1 - centre / top))
    return reach


def pull_in(reaches, mode):
    """Least reach that matters to CHECK over every file: code 7 pulled down, code 0 pulled up.

    Returns (counts, corner, code, direction)."""
    candidates = []
    for corner, reach in reaches:
        candidates.append((reach[(mode, 7)]["down_counts"], corner, 7, "down"))
        candidates.append((reach[(mode, 0)]["up_counts"], corner, 0, "up"))
    if not candidates:
        raise ValueError("no parameter files")
    return min(candidates, key=lambda item: item[0])


def tolerance(counts):
    """Largest end-code tolerance that the reach covers.

    A count of 128 + T can come from a frequency of up to 128 + T + 1 counts, because the
    window may start anywhere in a clk_cnt period, so T + 1 must lie within the reach."""
    if counts < 1:
        raise ValueError(f"the integral path reaches only {counts:.2f} counts, less than one")
    return math.floor(counts - 1)


# N THAT A MODE CAN REACH
def n_range(values, mode):
    """N whose channel lies within the mode's band over every code and the vi range."""
    codes = [code for m, code in values["tune"] if m == mode]
    if not codes:
        raise ValueError(f"no tuning curves for mode {mode}")
    lowest = min(fit.frequency_at(values["tune"][(mode, code)], VI_RANGE[0]) for code in codes)
    highest = max(fit.frequency_at(values["tune"][(mode, code)], VI_RANGE[1]) for code in codes)
    return math.ceil(lowest / values["fref_hz"]), math.floor(highest / values["fref_hz"])


def n_union(ranges):
    """N that some file's band reaches, clipped to the register's range."""
    if not ranges:
        raise ValueError("no parameter files")
    low = max(min(low for low, _ in ranges), N_REGISTER[0])
    high = min(max(high for _, high in ranges), N_REGISTER[1])
    if low > high:
        raise ValueError(f"no N from {N_REGISTER[0]} to {N_REGISTER[1]} is reached")
    return low, high


# RTL VALUES
def rtl_values(path=RTL):
    text = Path(path).read_text()
    found = {}
    for name in ("TOLERANCE_HIGH", "TOLERANCE_LOW", "N_HIGH_MIN", "N_HIGH_MAX", "N_LOW_MIN", "N_LOW_MAX"):
        match = re.search(rf"localparam\s+logic\s*\[[^\]]+\]\s*{name}\s*=\s*\d+'d(\d+)", text)
        if not match:
            raise ValueError(f"{path}: no localparam {name}")
        found[name] = int(match.group(1))
    return found


def revision():
    result = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT, capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 and result.stdout.strip() else "no git revision"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Reach of the integral path at codes 0 and 7, and the N "
                                                 "that each mode reaches, from fitted parameter files.")
    parser.add_argument("files", nargs="*", default=[str(path) for path in DEFAULT_FILES])
    args = parser.parse_args(argv)

    try:
        runs, reaches, ranges = [], [], {mode: [] for mode in params.MODES}
        for path in args.files:
            generator, corner, commit = params.fitted_run(path)
            values = params.read_params(path)
            runs.append(f"{path}: {generator} at {corner}, commit {commit}")
            reaches.append((corner, end_reach(values)))
            for mode in params.MODES:
                ranges[mode].append(n_range(values, mode))
        summary = {mode: (pull_in(reaches, mode), n_union(ranges[mode])) for mode in params.MODES}
        tolerances = {mode: tolerance(summary[mode][0][0]) for mode in params.MODES}
        rtl = rtl_values()
    except (OSError, ValueError) as error:
        print(f"check_reach: {error}", file=sys.stderr)
        return 1

    print(f"run: scripts/check_reach.py at commit {revision()}")
    for line in runs:
        print(f"file {line}")

    print()
    print("| Corner | Mode | Code | f at vcm (GHz) | vi to 0.5 V (%) | vi to 1.3 V (%) "
          "| Counts down | Counts up |")
    print("|---|---|---|---|---|---|---|---|")
    for corner, reach in reaches:
        for mode in params.MODES:
            for code in END_CODES:
                r = reach[(mode, code)]
                print(f"| {corner} | {mode} | {code} | {r['f_vcm'] / 1e9:.4f} | {r['down_pct']:+.2f} "
                      f"| {r['up_pct']:+.2f} | {r['down_counts']:.2f} | {r['up_counts']:.2f} |")

    print()
    for mode in params.MODES:
        (counts, corner, code, direction), (low, high) = summary[mode]
        name = mode.upper()
        print(f"{mode}_pull_in_counts = {counts:.2f}  (code {code} {direction}, {corner})")
        print(f"{mode}_tolerance = {tolerances[mode]}  (rtl TOLERANCE_{name} = {rtl[f'TOLERANCE_{name}']})")
        print(f"{mode}_n_range = {low} to {high}  (rtl N_{name}_MIN to N_{name}_MAX = "
              f"{rtl[f'N_{name}_MIN']} to {rtl[f'N_{name}_MAX']})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
