#!/usr/bin/env python3
import importlib.util
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(model_bench)
fit = model_bench.fit

CODE = 3
POINTS = (0.6, 0.9, 1.2)
STOP = 150e-9
# The frequency creeps for about 60 ns after the kick; the last two 40 ns windows
# must agree within 30 ppm.
WINDOWS = ((70e-9, 110e-9), (110e-9, 150e-9))
TOLERANCE = 3e-5
LIMIT = 2e-3


def settled_points(runner, mode):
    readings = {}
    for vi in POINTS:
        name = f"settled_{mode}_{vi:.1f}".replace(".", "p")
        data = model_bench.oscillator_run(runner, name, mode, model_bench.held(CODE, vi), STOP)
        try:
            readings[vi], _ = fit.settled_frequency(data[:, 0], data[:, 1], WINDOWS, TOLERANCE)
        except ValueError as error:
            raise model_bench.BenchError(f"{name}: {error}") from None
    return readings


def main():
    directory = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (directory and header and netlist):
        print("tune check: SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set", file=sys.stderr)
        return 2
    runner = model_bench.Runner(directory, header, netlist)
    print(f"run: {model_bench.run_label().replace('model.py', 'tune_check.py')}")
    try:
        tune, _, _ = model_bench.measure_tuning(runner)
        worst = 0.0
        for mode in ("high", "low"):
            settled = settled_points(runner, mode)
            for vi, frequency in settled.items():
                ramp = fit.frequency_at(tune[(mode, CODE)], vi)
                error = (ramp - frequency) / frequency
                worst = max(worst, abs(error))
                tag = f"{mode}_code{CODE}_vi{vi:.1f}".replace(".", "p")
                print(f"{tag}_settled_ghz = {frequency / 1e9:.6f}")
                print(f"{tag}_ramp_ghz = {ramp / 1e9:.6f}")
                print(f"{tag}_error_pct = {100 * error:.4f}")
    except (model_bench.BenchError, ValueError) as error:
        print(f"tune check: {error}", file=sys.stderr)
        return 1
    print(f"worst_error_pct = {100 * worst:.4f}")
    for stage, seconds in runner.cpu.items():
        print(f"cpu_{stage}_s = {seconds:.1f}")
    return 0 if worst <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
