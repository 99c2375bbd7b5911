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

TESTBENCH = ROOT / "benches" / "drift_tb.sv"
CHANNELS = {"high32": (1, 32), "high31": (1, 31), "low16": (0, 16)}
VI_RANGE = (0.5, 1.3)
FIGURE = re.compile(r"^([a-z_]+) = ([-+]?[0-9.]+)$")
COLD = ("cold_lock_us", "band_before", "vi_before_v", "lock_before")
AFTER = ("band_after", "vi_after_v", "vi_low_v", "vi_high_v", "lock_after", "lol", "unlocked_ns", "state",
         "assertion_failures")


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


def drift(first, after, channel, folder, binary):
    high, n = CHANNELS[channel]
    result = run(["vvp", "-n", binary, f"+params={Path(first).resolve()}", f"+after={Path(after).resolve()}",
                  f"+ndiv={n}", f"+high={high}"], folder)
    name = f"{Path(first).stem}_to_{Path(after).stem}_{channel}"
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
    args = parser.parse_args(argv)

    try:
        first_corner, first_commit = corner_of(args.first)
        after_corner, after_commit = corner_of(args.after)
        if first_corner == after_corner:
            raise DriftError(f"both files are fitted at {first_corner}")
        folder = Path(args.out)
        folder.mkdir(parents=True, exist_ok=True)
        binary = compile_testbench(folder)
        print(f"run: scripts/drift.py, {first_corner} (commit {first_commit}) to {after_corner} "
              f"(commit {after_commit})", flush=True)
        misses = 0
        for channel in args.channels:
            values = drift(args.first, args.after, channel, folder, binary)
            judged = verdict(values)
            for name, value in values.items():
                print(f"{channel}_{name} = {value:g}")
            for name, value in judged.items():
                print(f"{channel}_{name} = {int(value)}")
            misses += not (judged["relocked"] and judged["in_range"] and judged["band_kept"])
    except DriftError as error:
        print(f"drift: {error}", file=sys.stderr)
        return 2
    print(f"misses = {misses}")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
