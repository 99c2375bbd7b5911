#!/usr/bin/env python3
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Loaded by path: benches/model.py would shadow the model folder on sys.path.
_spec = importlib.util.spec_from_file_location("model_params_file", ROOT / "model" / "params.py")
params = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(params)

CASES = ROOT / "tests" / "cases" / "logic"
PARAMETERS = "model/params_tt.txt"
CASE_TB = ROOT / "benches" / "logic_tb.sv"
RESET_TB = ROOT / "benches" / "logic_reset_tb.sv"

REGISTERS = {"CTRL": 0, "NDIV": 1, "STATUS": 2, "BAND": 3}
STATES = {"OFF": 0, "BIAS": 1, "PRESET": 2, "START": 3, "SEARCH": 4, "CHECK": 5, "TRACK": 6, "CAL_FAIL": 7}
REASONS = {"none": 0, "no_oscillation": 1, "wrong_mode": 2, "too_fast": 3, "too_slow": 4,
           "no_lock": 5, "n_refused": 6, "n_unreachable": 7}
FLAGS = ("lock", "lol", "cal_done", "cal_fail")
ASSERTIONS = ("mode", "ratio", "window")
TANK_MODES = {"low": 0, "high": 1, "none": 2}


class CaseError(ValueError):
    pass


# CASE FILES
def _integer(word, where, low, high):
    try:
        value = int(word, 0)
    except ValueError:
        raise CaseError(f"{where}: not an integer: {word!r}") from None
    if not low <= value <= high:
        raise CaseError(f"{where}: {value} is outside {low} to {high}")
    return value


def _nanoseconds(word, where, high_us=200.0):
    try:
        value = float(word)
    except ValueError:
        raise CaseError(f"{where}: not a time in us: {word!r}") from None
    if not 0 < value <= high_us:
        raise CaseError(f"{where}: time {value} us is outside 0 to {high_us:g} us")
    return round(value * 1000)


def _named(word, names, where):
    if word in names:
        return names[word]
    if word.isdigit() and int(word) in names.values():
        return int(word)
    raise CaseError(f"{where}: expected one of {', '.join(names)}, not {word!r}")


def parse_case(text, where="case"):
    """Parameter file, tuning scale per mode and the testbench operations of one case file."""
    params_path = PARAMETERS
    scale = {"high": 1.0, "low": 1.0}
    ops = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        at = f"{where}:{number}"
        verb, args = words[0], words[1:]

        def need(count):
            if len(args) != count:
                raise CaseError(f"{at}: {verb} takes {count} argument(s), got {len(args)}: {line.strip()!r}")

        if verb == "params":
            need(1)
            params_path = args[0]
        elif verb == "tune_scale":
            if len(args) not in (1, 2) or (len(args) == 2 and args[0] not in scale):
                raise CaseError(f"{at}: tune_scale takes [high|low] FACTOR: {line.strip()!r}")
            try:
                factor = float(args[-1])
            except ValueError:
                raise CaseError(f"{at}: not a factor: {args[-1]!r}") from None
            if not 0.5 < factor < 2.0:
                raise CaseError(f"{at}: tune_scale {factor} is outside 0.5 to 2")
            for mode in ([args[0]] if len(args) == 2 else scale):
                scale[mode] *= factor
        elif verb == "write":
            need(2)
            address = REGISTERS[args[0]] if args[0] in REGISTERS else _integer(args[0], at, 0, 15)
            ops.append((number, "write", "-", address, _integer(args[1], at, 0, 255)))
        elif verb == "run":
            need(1)
            ops.append((number, "run", "-", _nanoseconds(args[0], at), 0))
        elif verb == "mark":
            need(0)
            ops.append((number, "mark", "-", 0, 0))
        elif verb == "until":
            need(3)
            if args[0] in ("lock", "lol"):
                value = _integer(args[1], at, 0, 1)
            elif args[0] == "state":
                value = _named(args[1], STATES, at)
            else:
                raise CaseError(f"{at}: until takes lock, lol or state, not {args[0]!r}")
            ops.append((number, "until", args[0], value, _nanoseconds(args[2], at)))
        elif verb == "expect" and args[:1] == ["band"]:
            # any of the listed codes, as a mask
            if len(args) < 2:
                raise CaseError(f"{at}: expect band takes one or more codes: {line.strip()!r}")
            codes = {_integer(word, at, 0, 7) for word in args[1:]}
            ops.append((number, "expect", "band_in", sum(1 << code for code in codes), 0))
        elif verb == "expect" and args[:1] == ["lo_ratio"]:
            # N and a tolerance in percent, carried in hundredths
            if len(args) != 3:
                raise CaseError(f"{at}: expect lo_ratio takes N and PERCENT: {line.strip()!r}")
            try:
                percent = float(args[2])
            except ValueError:
                raise CaseError(f"{at}: not a percentage: {args[2]!r}") from None
            if not 0 < percent <= 20:
                raise CaseError(f"{at}: tolerance {percent}% is outside 0 to 20%")
            ops.append((number, "expect", "lo_ratio", _integer(args[1], at, 16, 63), round(percent * 100)))
        elif verb == "expect":
            need(2)
            what = args[0]
            if what in FLAGS:
                value = _integer(args[1], at, 0, 1)
            elif what == "state":
                value = _named(args[1], STATES, at)
            elif what == "reason":
                value = _named(args[1], REASONS, at)
            elif what == "ndiv":
                value = _integer(args[1], at, 0, 63)
            elif what == "cnt_edges":
                value = _integer(args[1], at, 0, 255)
            elif what == "check_count":
                value = _integer(args[1], at, 0, 1023)
            elif what == "built_mode":
                value = _named(args[1], TANK_MODES, at)
            elif what == "lock_within":
                what, value = "lock_within_ns", _nanoseconds(args[1], at)
            else:
                raise CaseError(f"{at}: unknown expectation {what!r}")
            ops.append((number, "expect", what, value, 0))
        elif verb == "ref":
            if args[:1] in (["stop"], ["start"]):
                need(1)
                ops.append((number, "ref", args[0], 0, 0))
            elif args[:1] == ["skew"]:
                need(2)
                ops.append((number, "ref", "skew", _integer(args[1], at, -3000, 3000), 0))
            else:
                raise CaseError(f"{at}: ref takes stop, start or skew PS: {line.strip()!r}")
        elif verb == "tank":
            if args in (["silent"], ["release"]):
                ops.append((number, "tank", args[0], 0, 0))
            elif len(args) == 2 and args[0] == "mode" and args[1] in ("high", "low"):
                ops.append((number, "tank", "mode", int(args[1] == "high"), 0))
            elif len(args) == 3 and args[0] == "switch" and args[1] in ("high", "low"):
                ops.append((number, "tank", "switch", int(args[1] == "high"), _integer(args[2], at, 16, 63)))
            else:
                raise CaseError(f"{at}: tank takes silent, release, mode high|low or switch high|low N: "
                                f"{line.strip()!r}")
        elif verb == "assertion":
            need(1)
            if args[0] not in ASSERTIONS:
                raise CaseError(f"{at}: unknown assertion {args[0]!r}")
            ops.append((number, "assertion", args[0], 0, 0))
        else:
            raise CaseError(f"{at}: unknown command {verb!r}")
    if not any(op[1] == "expect" for op in ops):
        raise CaseError(f"{where}: no expectation")
    return params_path, scale, ops


def write_ops(ops, path):
    Path(path).write_text("".join(f"{line} {verb} {what} {a} {b}\n" for line, verb, what, a, b in ops))


def write_case_params(source, scale, path):
    """The parameter file of a case, with its tuning curves scaled by mode."""
    values = params.read_params(source)
    tune = {(mode, code): [(vi, f * scale[mode]) for vi, f in points]
            for (mode, code), points in values["tune"].items()}
    label = ", ".join(f"{mode} tuning x {factor:g}" for mode, factor in scale.items() if factor != 1.0)
    slopes = {key: values[key] for key in ("slope_p", "slope_i", "static_error_s")}
    params.write_params(path, values, tune, values["ip"], values["ii"],
                        f"benches/logic.py from {source}" + (f" ({label})" if label else ""),
                        charge=values["charge"], slopes=slopes)


# TESTBENCH OUTPUT
RESULT = re.compile(r"^result (\d+) (pass|fail) (.*)$")
COUNT = re.compile(r"^(misses|unknown_outputs) = (\d+)$")


def parse_case_output(text, where="logic_tb"):
    """Misses of one case run and its result lines; an unfinished run raises."""
    lines = text.splitlines()
    if "done" not in lines:
        raise RuntimeError(f"{where}: the testbench did not finish")
    misses = [int(m.group(2)) for m in map(COUNT.match, lines) if m and m.group(1) == "misses"]
    if len(misses) != 1:
        raise RuntimeError(f"{where}: no single misses line")
    results = [m.groups() for m in map(RESULT.match, lines) if m]
    failed = sum(1 for _, verdict, _ in results if verdict == "fail")
    if failed > misses[0]:
        raise RuntimeError(f"{where}: {failed} failed results but misses = {misses[0]}")
    return misses[0], results


def parse_reset_output(text):
    counts = [int(m.group(2)) for m in map(COUNT.match, text.splitlines()) if m and m.group(1) == "unknown_outputs"]
    if len(counts) != 1:
        raise RuntimeError("logic_reset_tb: no single unknown_outputs line")
    return counts[0]


# RUN
def _run(command, folder):
    return subprocess.run(command, cwd=folder, capture_output=True, text=True)


def _compile(top, sources, output, folder):
    result = _run(["iverilog", "-g2012", "-o", str(output), "-s", top] + [str(s) for s in sources], folder)
    if result.returncode != 0:
        raise RuntimeError(f"iverilog {top} failed:\n{result.stdout}{result.stderr}")


def revision():
    commit = _run(["git", "describe", "--always", "--dirty"], ROOT)
    return commit.stdout.strip() if commit.returncode == 0 and commit.stdout.strip() else "no git revision"


def rtl_sources():
    rtl = sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise RuntimeError("no sources in rtl/")
    return rtl


def compile_case_runner(folder):
    """logic_tb on the controller and the models, compiled into folder."""
    models = sorted((ROOT / "model").glob("*.sv"))
    if not models:
        raise RuntimeError("no sources in model/")
    if not CASE_TB.is_file():
        raise RuntimeError(f"missing {CASE_TB.relative_to(ROOT)}")
    binary = Path(folder).resolve() / "logic_tb.vvp"
    _compile("logic_tb", rtl_sources() + models + [CASE_TB], binary, folder)
    return binary


def run_case(binary, params_path, ops, folder, name):
    """Output of logic_tb on one list of operations; a simulator that exits early raises."""
    folder = Path(folder).resolve()
    ops_path = folder / f"{name}.ops"
    write_ops(ops, ops_path)
    result = _run(["vvp", "-n", str(Path(binary).resolve()), f"+params={Path(params_path).resolve()}",
                   f"+ops={ops_path}"], folder)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"case {name}: vvp exited with {result.returncode}:\n{result.stderr}")
    return result.stdout


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"logic: {tool} not found", file=sys.stderr)
            return 2
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    case_paths = [Path(a) for a in argv] if argv else sorted(CASES.glob("*.case"))
    if not case_paths:
        print(f"logic: no case files in {CASES}", file=sys.stderr)
        return 2

    print(f"run: benches/logic.py at commit {revision()}, in {folder}; default parameters {PARAMETERS}")

    try:
        # parse everything first, so a garbled case stops the bench before any run
        cases = []
        for path in case_paths:
            label = path.resolve().relative_to(ROOT) if path.resolve().is_relative_to(ROOT) else path
            cases.append((path.stem,) + parse_case(path.read_text(), str(label)))

        if not RESET_TB.is_file():
            raise RuntimeError(f"missing {RESET_TB.relative_to(ROOT)}")
        binary = compile_case_runner(folder)
        _compile("logic_reset_tb", rtl_sources() + [RESET_TB], folder / "logic_reset_tb.vvp", folder)

        failures = 0
        for name, params_path, scale, ops in cases:
            case_params = folder / f"{name}.params.txt"
            write_case_params(ROOT / params_path, scale, case_params)
            output = run_case(binary, case_params, ops, folder, name)
            misses, results = parse_case_output(output, f"case {name}")
            failures += misses
            print(f"case {name}: {'pass' if misses == 0 else f'{misses} missed'}")
            for line, verdict, text in results:
                if verdict == "fail":
                    print(f"  line {line}: {text}")

        # The reset testbench stops through $fatal when an output stays unknown, so its
        # count is read whatever its exit code.
        result = _run(["vvp", "-n", "logic_reset_tb.vvp"], folder)
        (folder / "logic_reset_tb.log").write_text(result.stdout + result.stderr)
        unknown = parse_reset_output(result.stdout)
    except (CaseError, RuntimeError, ValueError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
