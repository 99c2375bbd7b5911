#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import params  # noqa: E402
import numpy as np  # noqa: E402

TESTBENCH = ROOT / "benches" / "drift_tb.sv"
CHANNELS = {"high32": (1, 32), "high31": (1, 31), "low16": (0, 16)}
VI_RANGE = (0.5, 1.3)
FIGURE = re.compile(r"^([a-z_]+) = ([-+]?[0-9.]+)$")
COLD = ("cold_lock_us", "band_before", "vi_before_v", "lock_before")
AFTER = ("band_after", "vi_after_v", "vi_low_v", "vi_high_v", "lock_after", "lol", "unlocked_ns", "range_left_ns",
         "state", "assertion_failures")


class DriftError(Exception):
    pass


def run(command, folder):
    return subprocess.run([str(part) for part in command], cwd=folder, capture_output=True, text=True)


def corner_of(path):
    """Corner that a fitted file's first line names; a file that names none is refused."""
    try:
        params.read_params(path)
        _, corner, commit = params.fitted_run(path)
    except (OSError, ValueError) as error:
        raise DriftError(str(error)) from None
    return corner, commit


def compile_testbench(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise DriftError(f"{tool} not found")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + sorted((ROOT / "model").glob("*.sv")) + [TESTBENCH]
    binary = Path(folder).resolve() / "drift_tb.vvp"
    result = run(["iverilog", "-g2012", "-s", "drift_tb", "-o", binary] + sources, folder)
    if result.returncode != 0:
        raise DriftError(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return binary


def figures(output, where="drift_tb"):
    """Figures of one run. A run that did not finish, or lacks a figure, raises."""
    lines = output.splitlines()
    if "done" not in lines:
        raise DriftError(f"{where}: the testbench did not finish")
    values = {}
    for line in lines:
        match = FIGURE.match(line)
        if match:
            values[match.group(1)] = float(match.group(2))
    if "cold_lock" not in values:
        raise DriftError(f"{where}: no cold_lock line")
    needed = COLD + AFTER if values["cold_lock"] == 1 else ()
    missing = [name for name in needed if name not in values]
    if missing:
        raise DriftError(f"{where}: no {', '.join(missing)} line")
    return values


def verdict(values):
    """held: locked at the end with no loss of lock on the way; in_range: vi ends inside VI_RANGE."""
    if values["cold_lock"] != 1:
        return dict(cold=False, held=False, relocked=False, in_range=False, band_kept=False)
    return dict(cold=True,
                held=values["lock_after"] == 1 and values["lol"] == 0,
                relocked=values["lock_after"] == 1,
                in_range=VI_RANGE[0] <= values["vi_after_v"] <= VI_RANGE[1],
                band_kept=values["band_after"] == values["band_before"])


# RAMP
def blend(first, after, share):
    """Parameters a share of the way from the first file to the other, each table on the
    first file's points, as the drift would pass through them if every value moved in line."""
    def mix(a, b):
        return (1 - share) * a + share * b

    def on_points(rows, other):
        other = sorted(other)
        return [(row[0],) + tuple(mix(value, np.interp(row[0], [r[0] for r in other], [r[i] for r in other]))
                                  for i, value in enumerate(row[1:], 1)) for row in rows]

    a, b = params.read_params(first), params.read_params(after)
    values = {name: mix(a[name], b[name]) for name in params.SCALARS}
    values.update({name: {mode: mix(a[name][mode], b[name][mode]) for mode in params.MODES}
                   for name in params.MODE_VALUES})
    missing = [trim for trim in a["ip"] if trim not in b["ip"]]
    if missing or set(a["tune"]) != set(b["tune"]):
        raise DriftError(f"{first} and {after} hold different pump trims or tuning codes")
    tune = {key: on_points(points, b["tune"][key]) for key, points in a["tune"].items()}
    ip = {trim: on_points(rows, b["ip"][trim]) for trim, rows in a["ip"].items()}
    ii = on_points(a["ii"], b["ii"])
    slopes = {}
    if a["slope_p"] and set(a["slope_p"]) == set(b["slope_p"]):
        slopes["slope_p"] = {trim: mix(a["slope_p"][trim], b["slope_p"][trim]) for trim in a["slope_p"]}
    for key in ("slope_i", "static_error_s"):
        if a[key] is not None and b[key] is not None:
            slopes[key] = mix(a[key], b[key])
    return values, tune, ip, ii, slopes


def write_ramp(first, after, steps, path):
    """Files path_01.txt to path_K.txt, K = steps, the last at the other file's values."""
    stem = str(path)[:-len(".txt")]
    for step in range(1, steps + 1):
        values, tune, ip, ii, slopes = blend(first, after, step / steps)
        params.write_params(f"{stem}_{step:02d}.txt", values, tune, ip, ii,
                            f"scripts/drift.py, {step} of {steps} from {Path(first).name} to {Path(after).name}",
                            slopes=slopes)


def drift(first, after, channel, folder, binary, steps=1, interval_ns=0):
    high, n = CHANNELS[channel]
    name = f"{Path(first).stem}_to_{Path(after).stem}_{channel}" + (f"_ramp{steps}" if steps > 1 else "")
    if steps > 1:
        ramp = Path(folder).resolve() / f"{Path(first).stem}_to_{Path(after).stem}.txt"
        write_ramp(first, after, steps, ramp)
        after = ramp
    result = run(["vvp", "-n", binary, f"+params={Path(first).resolve()}", f"+after={Path(after).resolve()}",
                  f"+ndiv={n}", f"+high={high}", f"+steps={steps}", f"+interval_ns={interval_ns}"], folder)
    (Path(folder) / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise DriftError(f"{name}: vvp exited with {result.returncode}:\n{result.stderr}")
    return figures(result.stdout, name)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("first", help="fitted file of the cold start")
    parser.add_argument("after", help="fitted file that the loop is carried over to")
    parser.add_argument("--channels", nargs="+", default=list(CHANNELS), choices=list(CHANNELS))
    parser.add_argument("--out", default=str(ROOT / "build" / "drift"))
    parser.add_argument("--steps", type=int, default=1, help="files that the loop passes through, 1 for a step")
    parser.add_argument("--interval-ns", type=int, default=500, help="between those files")
    args = parser.parse_args(argv)

    try:
        if not 1 <= args.steps <= 99 or (args.steps > 1 and args.interval_ns <= 0):
            raise DriftError("--steps must be 1 to 99, and a ramp needs a positive --interval-ns")
        first_corner, first_commit = corner_of(args.first)
        after_corner, after_commit = corner_of(args.after)
        if first_corner == after_corner:
            raise DriftError(f"both files are fitted at {first_corner}")
        folder = Path(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        binary = compile_testbench(folder)
        how = f"in {args.steps} steps {args.interval_ns} ns apart" if args.steps > 1 else "in one step"
        print(f"run: scripts/drift.py, {first_corner} (commit {first_commit}) to {after_corner} "
              f"(commit {after_commit}) {how}", flush=True)
        misses = 0
        for channel in args.channels:
            values = drift(args.first, args.after, channel, folder, binary, args.steps, args.interval_ns)
            judged = verdict(values)
            for name, value in values.items():
                print(f"{channel}_{name} = {value:g}")
            for name, value in judged.items():
                print(f"{channel}_{name} = {int(value)}")
            # Share of the ramp at which vi first left its working range, -1 if it never did.
            if args.steps > 1 and values.get("cold_lock") == 1:
                left = values["range_left_ns"]
                print(f"{channel}_range_left_share = {left / (args.steps * args.interval_ns) if left >= 0 else -1:g}")
            misses += not (judged["relocked"] and judged["in_range"] and judged["band_kept"])
    except DriftError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 2
    print(f"misses = {misses}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
