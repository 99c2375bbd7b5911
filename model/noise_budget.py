#!/usr/bin/env python3
import argparse
import math
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
from loop import LoopParameters, bandwidth, closed_loop, controller_trims, open_loop  # noqa: E402
from params import int_slope, prop_slope, read_params  # noqa: E402

BOLTZMANN = 1.380649e-23
BAND_HZ = (10e3, 40e6)
PLOT_HZ = (1e3, 100e6)
DIVIDE = {"high": 32, "low": 16}
SOURCES = ("osc", "pump", "res", "ref", "div")

# ISF RUN
STEPS_PER_CYCLE = 200
SETTLE_CYCLES = 24
KICKS_PER_NODE = 12
KICK_SPACING = 7.618            # cycles; the golden fraction spreads each node's kicks over the cycle
KICK_WIDTH_S = 5e-12
KICK_CHARGE_C = {"a_p": 15e-15, "b_p": 5e-15}
FIT_BEFORE, FIT_SKIP, FIT_AFTER = 4, 3, 4
ISF_ORDER = 4
MAX_PHASE_GAP = 0.3 * 2 * math.pi

# PUSH RUN
PUSH_STEPS_PER_CYCLE = 50
PUSH_SEGMENTS_S = (50e-9, 40e-9, 60e-9)   # settling, tail step, reference step on top of it
PUSH_WINDOW_S = 8e-9
TAIL_STEP_V = 5e-3              # applied as gm times this into each active tail's drain
REFERENCE_STEP_A = 20e-6        # drawn from the reference of the vp varactors

# DEVICE AND EDGE NOISE
BIAS_POINTS = 16
STAGE_CAP_F = 10e-15            # switching node assumed for the kT/C edge estimate
NGSPICE_TIMEOUT_S = 600
TANK_PORTS = ("a_p", "a_n", "b_p", "b_n")
OPPOSITE = {"a_p": "a_n", "a_n": "a_p", "b_p": "b_n", "b_n": "b_p"}


class BudgetError(RuntimeError):
    pass


# LOCK POINT
@dataclass(frozen=True)
class LockPoint:
    mode: str
    n: int
    code: int
    vi: float
    kvi: float
    target_hz: float
    loop: LoopParameters


def lock_point(params, mode, n):
    """Code the band search settles on (nearest at vi = vcm), vi at N f_ref, and the loop there."""
    target = n * params["fref_hz"]
    vcm = params["vcm_v"]
    candidates = []
    for (tuned_mode, code), points in params["tune"].items():
        if tuned_mode != mode:
            continue
        vi, frequency = (np.array(column) for column in zip(*points))
        if np.any(np.diff(frequency) <= 0):
            raise BudgetError(f"tune {mode} {code}: frequency does not rise with vi")
        candidates.append((abs(np.interp(vcm, vi, frequency) - target), code, vi, frequency))
    if not candidates:
        raise BudgetError(f"no tuning curve for the {mode} mode")
    _, code, vi, frequency = min(candidates, key=lambda item: item[0])
    if not frequency[0] <= target <= frequency[-1]:
        raise BudgetError(f"{mode} mode: {target / 1e9:.4f} GHz is outside code {code}'s tuning range")

    vi_lock = float(np.interp(target, frequency, vi))
    segment = min(max(np.searchsorted(vi, vi_lock) - 1, 0), len(vi) - 2)
    kvi = float((frequency[segment + 1] - frequency[segment]) / (vi[segment + 1] - vi[segment]))
    # The pumps enter as their measured charge slopes near the static error, cp_prop's
    # at the controller's trim of the mode.
    try:
        ip, ii = prop_slope(params, controller_trims()[mode]), int_slope(params)
    except ValueError as error:
        raise BudgetError(f"{mode} mode: {error}") from None
    loop = LoopParameters(n=n, kvp=params["kvp_hz_per_v"][mode], kvi=kvi, ip=ip, ii=ii,
                          r=params["r_ohm"], c2=params["c2_f"], c_int=params["cint_f"], f_ref=params["fref_hz"])
    return LockPoint(mode, n, code, vi_lock, kvi, target, loop)


# NETLIST
@dataclass(frozen=True)
class Device:
    name: str
    nodes: tuple
    model: str
    params: str


def read_subckt(text, name):
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    body, inside = [], False
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            break
        elif inside:
            body.append(line)
    if not inside:
        raise BudgetError(f"subckt {name} not found in the netlist")
    devices = []
    for line in body:
        words = line.split()
        models = [k for k, word in enumerate(words) if word.lower().startswith("sky130_fd_pr__")]
        if not words[0].lower().startswith("x") or not models:
            continue
        k = models[0]
        devices.append(Device(words[0], tuple(word.lower() for word in words[1:k]),
                              words[k].lower(), " ".join(words[k + 1:])))
    return devices


def _unique(devices, what, **conditions):
    found = [device for device in devices
             if "fet" in device.model and len(device.nodes) == 4
             and all(condition(device) for condition in conditions.values())]
    if len(found) != 1:
        raise BudgetError(f"vco_core: expected one {what}, found {len(found)}")
    return found[0]


def core_roles(devices):
    """Noise-carrying core devices by their connections: pairs, coupling pairs and tails."""
    roles = {
        "pmos": _unique(devices, "PMOS pair device on a_p",
                        d=lambda x: x.nodes[:2] == ("a_p", "a_n"), kind=lambda x: "pfet" in x.model),
        "nmos": _unique(devices, "NMOS pair device on b_p",
                        d=lambda x: x.nodes[:2] == ("b_p", "b_n"), kind=lambda x: "nfet" in x.model),
        "straight": _unique(devices, "straight coupling device",
                            d=lambda x: x.nodes[:2] == ("b_p", "a_p"), kind=lambda x: "nfet" in x.model),
        "crossed": _unique(devices, "crossed coupling device",
                           d=lambda x: x.nodes[:2] == ("b_n", "a_p"), kind=lambda x: "nfet" in x.model),
    }
    for pair in ("nmos", "straight", "crossed"):
        tail_node = roles[pair].nodes[2]
        roles[f"tail_{pair}"] = _unique(devices, f"tail under {tail_node}",
                                        d=lambda x, node=tail_node: x.nodes[0] == node,
                                        kind=lambda x: "nfet" in x.model)
    return roles


def mode_roles(mode):
    coupling = "straight" if mode == "high" else "crossed"
    return ["pmos", "nmos", coupling, "tail_nmos", f"tail_{coupling}"]


def varactor_gates(devices):
    """Tuning varactors: (gate node, tank node, control node, reference node, width)."""
    caps = [d for d in devices if "cap_mim" in d.model]
    resistors = [d for d in devices if "res_" in d.model]
    gates = []
    for device in devices:
        if "nfet" not in device.model or device.nodes[0] != device.nodes[2]:
            continue
        gate, control = device.nodes[1], device.nodes[0]
        tanks = [node for cap in caps if gate in cap.nodes[:2]
                 for node in cap.nodes[:2] if node in TANK_PORTS]
        if not tanks:
            continue
        references = [node for res in resistors if gate in res.nodes[:2]
                      for node in res.nodes[:2] if node != gate]
        width = re.search(r"\bw\s*=\s*([0-9.eE+-]+)", device.params, re.I)
        if len(tanks) != 1 or len(references) != 1 or not width:
            raise BudgetError(f"varactor {device.name}: cannot read its tank, reference or width")
        gates.append((gate, tanks[0], control, references[0], float(width.group(1))))
    if not any(control == "vp" for _, _, control, _, _ in gates):
        raise BudgetError("no varactor on vp in vco_core")
    return gates


def core_node(node, ports=None):
    """Deck name of a vco_core node; ports maps the control ports to the deck's nets."""
    if node in TANK_PORTS or node in ("vdd", "vss"):
        return node
    if node in ("vp", "vi"):
        if ports is None:
            raise BudgetError(f"{node} has no net in this deck")
        return ports[node]
    return f"xvco.xcore.{node}"


ISF_PORTS = {"vp": "vcm", "vi": "vi"}
OSC_PORTS = {"vp": "vp", "vi": "vi"}


# DECKS
def fill(template, values):
    text = (ROOT / "benches" / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise BudgetError(f"{template}: unfilled {sorted(set(left))}")
    return text


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
FAILURE = re.compile(r"^\s*error\b|aborted|singular matrix|timestep too small|no such vector"
                     r"|not available or has zero length", re.I | re.M)


def ngspice(deck, name, out):
    (out / ".spiceinit").write_text(SPICEINIT)
    (out / name).write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=out, capture_output=True, text=True,
                                timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError:
        raise BudgetError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BudgetError(f"{name}: ngspice timed out after {NGSPICE_TIMEOUT_S} s") from None
    log = result.stdout + result.stderr
    (out / (Path(name).stem + ".log")).write_text(log)
    failure = FAILURE.search(log)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit {result.returncode}"
        raise BudgetError(f"{name}: ngspice failed ({reason}); see its log in {out}")
    return log


def read_table(path, columns=None):
    """A wrdata file with a header line: returns {name: array}."""
    path = Path(path)
    if not path.is_file():
        raise BudgetError(f"{path.name} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0 or data.shape[1] < len(names):
        raise BudgetError(f"{path.name} is empty or short")
    table = {name: data[:, k] for k, name in enumerate(names)}
    if columns and any(name not in table for name in columns):
        raise BudgetError(f"{path.name} lacks {[c for c in columns if c not in table]}")
    return table


def read_spectrum(path):
    table = read_table(path, ["frequency", "onoise_spectrum"])
    frequency, density = table["frequency"], table["onoise_spectrum"]
    if np.any(~np.isfinite(density)) or np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise BudgetError(f"{Path(path).name}: bad noise spectrum")
    return frequency, density ** 2


def interp_loglog(f, table_f, table_s):
    f = np.asarray(f, dtype=float)
    if np.min(f) < table_f[0] * 0.999 or np.max(f) > table_f[-1] * 1.001:
        raise BudgetError("frequency outside the simulated noise range")
    floor = np.maximum(table_s, 1e-300)
    return np.exp(np.interp(np.log(f), np.log(table_f), np.log(floor)))


def logged_value(log, name):
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log, re.M)
    if not found:
        raise BudgetError(f"{name} is missing from the ngspice log")
    return float(found[-1])


# IMPULSE SENSITIVITY
def rising_crossings(t, v, level=0.0):
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def phase_steps(crossings, kick_times, before=FIT_BEFORE, skip=FIT_SKIP, after=FIT_AFTER):
    """Cycle phase of each kick (rad after the rising crossing) and the phase step it left (rad).

    The crossing times around each kick are fitted with a quadratic drift and a step, so a
    slow frequency drift of the oscillator does not read as a phase step.
    """
    crossings = np.asarray(crossings, dtype=float)
    phases, steps = [], []
    for kick in kick_times:
        last = int(np.searchsorted(crossings, kick)) - 1
        index = np.r_[last - before + 1:last + 1, last + 1 + skip:last + 1 + skip + after]
        if last - before + 1 < 0 or index[-1] >= len(crossings):
            raise BudgetError(f"kick at {kick * 1e9:.3f} ns has too few crossings around it")
        j = (index - last).astype(float)
        basis = np.column_stack([np.ones_like(j), j, j ** 2, (j > 0).astype(float)])
        (start, period, curve, shift), *_ = np.linalg.lstsq(basis, crossings[index], rcond=None)
        if period <= 0:
            raise BudgetError("crossing fit gives no period")
        phases.append((2 * math.pi * (kick - start) / period) % (2 * math.pi))
        steps.append(-2 * math.pi * shift / period)
    return np.array(phases), np.array(steps)


def fourier_fit(x, y, order=ISF_ORDER):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 2 * order + 2:
        raise BudgetError(f"{len(x)} kicks cannot fit an ISF of order {order}")
    basis = fourier_basis(x, order)
    coefficients, *_ = np.linalg.lstsq(basis, y, rcond=None)
    residual = float(np.sqrt(np.mean((basis @ coefficients - y) ** 2)))
    return coefficients, residual


def fourier_basis(x, order):
    x = np.asarray(x, dtype=float)
    columns = [np.ones_like(x)]
    for k in range(1, order + 1):
        columns += [np.cos(k * x), np.sin(k * x)]
    return np.column_stack(columns)


def fourier_eval(coefficients, x):
    order = (len(coefficients) - 1) // 2
    return fourier_basis(np.atleast_1d(x), order) @ coefficients


def kick_schedule(t_settle, period):
    """Kick centre times and nodes: KICKS_PER_NODE on a_p, then as many on b_p."""
    return [(t_settle + k * KICK_SPACING * period, "a_p" if k < KICKS_PER_NODE else "b_p")
            for k in range(2 * KICKS_PER_NODE)]


def pwl(kicks, node):
    points = ["0 0"]
    for centre, kick_node in kicks:
        if kick_node != node:
            continue
        current = KICK_CHARGE_C[node] / KICK_WIDTH_S
        start = centre - KICK_WIDTH_S / 2
        points += [f"{start - 1e-12:.6e} 0", f"{start:.6e} {current:.6e}",
                   f"{start + KICK_WIDTH_S:.6e} {current:.6e}", f"{start + KICK_WIDTH_S + 1e-12:.6e} 0"]
    return " ".join(points)


# CYCLOSTATIONARY SUMS
def device_coefficients(h, white, flicker):
    """One device's phase noise over the cycle: h (rad/C) and its noise at the bias points.

    white: A^2/Hz at each point; flicker: A^2/Hz at each point and frequency (points x freqs).
    Returns the white coefficient (rad^2/s^2/Hz) and the flicker term at each frequency. The
    white part adds in power over the cycle; the flicker part is one slow process modulated
    by the bias, so its amplitude is averaged first.
    """
    h = np.asarray(h, dtype=float)
    white_coefficient = float(np.mean(h ** 2 * np.asarray(white, dtype=float)))
    amplitude = np.sqrt(np.maximum(np.asarray(flicker, dtype=float), 0.0))
    flicker_term = np.mean(h[:, None] * amplitude, axis=0) ** 2
    return white_coefficient, flicker_term


def phase_from_coefficient(coefficient, f):
    """One-sided phase PSD (rad^2/Hz) of a phase-rate noise of one-sided PSD coefficient."""
    return coefficient / (2 * math.pi * np.asarray(f, dtype=float)) ** 2


def integrated_jitter_s(f, s_phi, carrier_hz, band=BAND_HZ):
    f, s_phi = np.asarray(f, dtype=float), np.asarray(s_phi, dtype=float)
    if f[0] > band[0] * 1.0001 or f[-1] < band[1] * 0.9999:
        raise BudgetError("spectrum does not cover the integration band")
    inside = (f >= band[0] * 0.9999) & (f <= band[1] * 1.0001)
    variance = np.trapezoid(s_phi[inside], f[inside])
    return math.sqrt(variance) / (2 * math.pi * carrier_hz)


def folded(f, table_f, table_s, f_sample):
    """One-sided PSD of a noise read once per period, folded into 0 .. f_sample / 2."""
    f = np.asarray(f, dtype=float)
    total = interp_loglog(f, table_f, table_s)
    k = 1
    while k * f_sample + np.max(f) <= table_f[-1]:
        total = total + interp_loglog(k * f_sample - f, table_f, table_s)
        total = total + interp_loglog(k * f_sample + f, table_f, table_s)
        k += 1
    return total


def pump_current_noise(f, off, on, duty):
    """Pump output noise in lock, where both switches conduct for the reset overlap only.

    The white part of the extra noise with the switches on is gated with the duty cycle d.
    Flicker is slow against the overlap, so it adds a charge i_n t_on every cycle and
    enters with d squared.
    """
    off_f, off_s = off
    on_f, on_s = on
    excess = np.maximum(on_s - interp_loglog(on_f, off_f, off_s), 0.0)
    white = float(interp_loglog([1e9], on_f, np.maximum(excess, 1e-300))[0])
    flicker = np.maximum(excess - white, 0.0)
    return (interp_loglog(f, off_f, off_s) + duty * white
            + duty ** 2 * interp_loglog(f, on_f, np.maximum(flicker, 1e-300)))


# LOOP SHAPING
def shaping(lock, f):
    """Output phase per source, as power transfers (all rad^2 out per unit in)."""
    p = lock.loop
    s = 2j * math.pi * np.asarray(f, dtype=float)
    error = 1 / (1 + open_loop(p, f))
    z_prop = p.r / (1 + s * p.r * p.c2)
    return {
        "vco": np.abs(error) ** 2,
        "ref": np.abs(closed_loop(p, f)) ** 2,
        "prop_current": np.abs(2 * math.pi * p.kvp * z_prop / s * error) ** 2,
        "int_current": np.abs(2 * math.pi * p.kvi / (s * p.c_int) / s * error) ** 2,
    }


def unlocked_shaping(f):
    """Transfers of a loop that cannot lock: the oscillator's own phase noise reaches the output whole."""
    ones, zeros = np.ones_like(np.asarray(f, dtype=float)), np.zeros_like(np.asarray(f, dtype=float))
    return {"vco": ones, "ref": zeros, "prop_current": zeros, "int_current": zeros}


# RUNS
class Corner:
    def __init__(self, out):
        self.out = Path(out)
        self.out.mkdir(parents=True, exist_ok=True)
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15
        except KeyError as missing:
            raise BudgetError(f"{missing.args[0]} is not set; run under signoff") from None
        except ValueError as bad:
            raise BudgetError(f"bad corner environment: {bad}") from None
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise BudgetError(f"{path} does not exist")
        netlist_text = Path(self.netlist).read_text()
        for cell in ("vco_core", "bias", "cml_out", "div_buffer", "cml_div23", "tspc_div23",
                     "tspc_div2", "cp_prop", "cp_int", "loop_filter", "ref_buffer", "pfd"):
            if not re.search(rf"^\s*\.subckt\s+{cell}\b", netlist_text, re.I | re.M):
                raise BudgetError(f"cell {cell} is not in {self.netlist}")
        devices = read_subckt(netlist_text, "vco_core")
        self.roles = core_roles(devices)
        self.gates = varactor_gates(devices)
        gate_nodes = {gate[0] for gate in self.gates}
        self.varactors = {device.nodes[1]: device for device in devices
                          if "nfet" in device.model and device.nodes[0] == device.nodes[2]
                          and device.nodes[1] in gate_nodes}

    def common(self):
        return {"header": self.header, "netlist": self.netlist, "root": ROOT}


def code_bits(code):
    return {"b0": code & 1, "b1": (code >> 1) & 1, "b2": (code >> 2) & 1}


def run_isf(corner, lock):
    """Kick transient: node ISFs (rad/C), one settled cycle of every core node, divider slews.

    A short run without kicks first measures the oscillator's frequency, so the kicks step
    through the cycle as planned. Where they still bunch, the run is repeated once at the
    frequency the kick run measured.
    """
    frequency = _isf_attempt(corner, lock, lock.target_hz, kicks=False)["frequency"]
    for _ in range(2):
        result = _isf_attempt(corner, lock, frequency)
        if all(largest_gap(result["isf"][node][2]) < MAX_PHASE_GAP for node in ("a_p", "b_p")):
            return result
        frequency = result["frequency"]
    raise BudgetError(f"{lock.mode} mode: the kicks do not cover the cycle")


def largest_gap(phases):
    ordered = np.sort(np.asarray(phases, dtype=float) % (2 * math.pi))
    gaps = np.diff(np.r_[ordered, ordered[0] + 2 * math.pi])
    return float(np.max(gaps))


def _isf_attempt(corner, lock, expected_hz, kicks=True):
    period = 1 / expected_hz
    step = period / STEPS_PER_CYCLE
    t_settle = SETTLE_CYCLES * period
    schedule = kick_schedule(t_settle, period)
    if kicks:
        stop = schedule[-1][0] + (FIT_SKIP + FIT_AFTER + 3) * period
    else:
        stop = t_settle + 10 * period
        schedule = [(stop, "a_p"), (stop, "b_p")]
    internal = sorted({core_node(node) for role in mode_roles(lock.mode)
                       for node in corner.roles[role].nodes} - set(TANK_PORTS) - {"vdd", "vss"})
    tuning = sorted({core_node(node, ISF_PORTS) for gate in corner.gates for node in (gate[0], gate[2])})
    nodes = list(TANK_PORTS) + internal + tuning + ["ck_p", "ck_n", "clk1"]
    values = dict(corner.common(), high=int(lock.mode == "high"), vi=f"{lock.vi:.6f}",
                  step=f"{step:.6e}", stop=f"{stop:.6e}", start=f"{t_settle - 6 * period:.6e}",
                  kicks_a=pwl(schedule, "a_p") if kicks else "0 0",
                  kicks_b=pwl(schedule, "b_p") if kicks else "0 0",
                  nodes=" ".join(f"v({node})" for node in nodes), **code_bits(lock.code))
    ngspice(fill("noise_isf.sp", values), f"noise_isf_{lock.mode}.sp", corner.out)
    table = read_table(corner.out / "isf_nodes.txt", ["time"] + [f"v({node})" for node in nodes])
    wave = {node: table[f"v({node})"] for node in nodes}
    if not kicks:
        crossings = rising_crossings(table["time"], wave["a_p"] - wave["a_n"])
        if len(crossings) < 8:
            raise BudgetError(f"{lock.mode} mode: the oscillator did not start")
        return {"frequency": 7 / (crossings[-1] - crossings[-8])}
    result = analyse_isf(table["time"], wave, schedule, t_settle, period)
    ck = wave["ck_p"] - wave["ck_n"]
    result["slews"] = {"ck": edge_slew(table["time"], ck, 0.0),
                       "clk1": edge_slew(table["time"], wave["clk1"], corner.vdd / 2)}
    return result


def analyse_isf(t, wave, kicks, t_settle, period):
    crossings = rising_crossings(t, wave["a_p"] - wave["a_n"])
    settled = crossings[(crossings > t_settle - 5 * period) & (crossings < kicks[0][0])]
    if len(settled) < 3:
        raise BudgetError("the oscillator has no settled cycle before the first kick")
    cycle_start, cycle_stop = settled[-2], settled[-1]

    isf = {}
    for node in ("a_p", "b_p"):
        times = [centre for centre, kick_node in kicks if kick_node == node]
        phases, steps = phase_steps(crossings, times)
        coefficients, residual = fourier_fit(phases, steps / KICK_CHARGE_C[node])
        isf[node] = (coefficients, residual, phases, steps / KICK_CHARGE_C[node])

    x = np.linspace(0, 2 * math.pi, 256, endpoint=False)
    cycle_t = cycle_start + x / (2 * math.pi) * (cycle_stop - cycle_start)
    cycle = {node: np.interp(cycle_t, t, wave[node]) for node in wave}
    return {"isf": isf, "x": x, "cycle": cycle, "frequency": 1 / (cycle_stop - cycle_start)}


def edge_slew(t, v, level):
    index = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    if len(index) == 0:
        raise BudgetError("no edge to read a slew rate from")
    return float(np.median((v[index + 1] - v[index]) / (t[index + 1] - t[index])))


def node_isf(isf_run):
    """h(x) in rad/C for every tank node; the n side is the p side half a cycle later."""
    coefficients = {node: isf_run["isf"][node][0] for node in ("a_p", "b_p")}
    return {
        "a_p": lambda x: fourier_eval(coefficients["a_p"], x),
        "a_n": lambda x: fourier_eval(coefficients["a_p"], np.asarray(x) + math.pi),
        "b_p": lambda x: fourier_eval(coefficients["b_p"], x),
        "b_n": lambda x: fourier_eval(coefficients["b_p"], np.asarray(x) + math.pi),
    }


def run_devices(corner, lock, isf_run):
    """.noise of each core device held at BIAS_POINTS points of the settled cycle."""
    x = isf_run["x"]
    points = np.arange(BIAS_POINTS) * len(x) // BIAS_POINTS
    lines, currents, runs = [], [], []
    for role in mode_roles(lock.mode):
        device = corner.roles[role]
        for m, index in enumerate(points):
            tag = f"{role}_{m}"
            terminals = []
            for terminal, node in zip("dgsb", device.nodes):
                mapped = core_node(node)
                if mapped == "vdd":
                    level = corner.vdd
                elif mapped == "vss":
                    level = 0.0
                else:
                    level = float(isf_run["cycle"][mapped][index])
                step = " + gate_step" if terminal == "g" and role.startswith("tail") else ""
                lines.append(f"v{terminal}_{tag} {terminal}n_{tag} 0 dc {{{level:.6f}{step}}}")
                terminals.append(f"{terminal}n_{tag}")
            lines.append(f"vsense_{tag} {terminals[0]} dd_{tag} 0")
            lines.append(f"hsense_{tag} out_{tag} 0 vsense_{tag} 1")
            lines.append(f"x{tag} dd_{tag} {' '.join(terminals[1:])} {device.model} {device.params}")
            currents.append(f"print i(vsense_{tag})")
            runs += [f"noise v(out_{tag}) vac dec 5 1k 10g", "setplot noise1",
                     f"wrdata device_{tag}.txt onoise_spectrum", "destroy all"]
    deck = fill("noise_devices.sp", dict(corner.common(), devices="\n".join(lines),
                                         currents="\n".join(currents), noise_runs="\n".join(runs)))
    log = ngspice(deck, f"noise_devices_{lock.mode}.sp", corner.out)
    base, _, stepped = log.partition("OP STEP")
    if not stepped:
        raise BudgetError("device deck did not reach its second operating point")

    results = {}
    for role in mode_roles(lock.mode):
        drain, white, flicker, gm = [], [], [], []
        for m in range(BIAS_POINTS):
            tag = f"{role}_{m}"
            current = abs(logged_value(base, f"i(vsense_{tag})"))
            drain.append(current)
            gm.append((abs(logged_value(stepped, f"i(vsense_{tag})")) - current) / 1e-3)
            frequency, density = read_spectrum(corner.out / f"device_{tag}.txt")
            floor = float(interp_loglog([1e9], frequency, density)[0])
            white.append(floor)
            flicker.append(np.maximum(density - floor, 0.0))
        results[role] = {"x": x[points], "drain": np.array(drain), "white": np.array(white),
                         "flicker": np.array(flicker), "gm": np.array(gm), "frequency": frequency}
    return results


def device_phase_noise(lock, corner, isf_run, devices, f):
    """Core devices through the node ISFs: S_phi(f) one-sided, the tail gate weights, the
    tails' flicker part of S_phi and the sum over the tails of their cycle-mean flicker
    amplitude squared (A^2/Hz)."""
    h = node_isf(isf_run)
    half = BIAS_POINTS // 2
    total = np.zeros_like(f)
    tail_flicker = np.zeros_like(f)
    tail_amplitude = np.zeros_like(f)
    tail_weights = {}
    for role in mode_roles(lock.mode):
        data = devices[role]
        x = data["x"]
        if role.startswith("tail"):
            pair = role[len("tail_"):]
            pair_data = devices[pair]
            node = corner.roles[pair].nodes[0]
            own, partner = pair_data["drain"], np.roll(pair_data["drain"], -half)
            share = own / np.maximum(own + partner, 1e-30)
            injection = share * h[node](x) + (1 - share) * h[OPPOSITE[node]](x)
            copies = 1
            gate = core_node(corner.roles[role].nodes[1])
            tail_weights[gate] = tail_weights.get(gate, 0.0) \
                - float(np.mean(injection * data["gm"])) / (2 * math.pi)
        else:
            injection = h[corner.roles[role].nodes[0]](x)
            copies = 2
        white, flicker = device_coefficients(injection, data["white"], data["flicker"])
        flicker_f = interp_loglog(f, data["frequency"], np.maximum(flicker, 1e-300))
        total = total + copies * phase_from_coefficient(white + flicker_f, f)
        if role.startswith("tail"):
            tail_flicker = tail_flicker + phase_from_coefficient(flicker_f, f)
            mean_amplitude = np.mean(np.sqrt(np.maximum(data["flicker"], 0.0)), axis=0) ** 2
            tail_amplitude = tail_amplitude + interp_loglog(f, data["frequency"],
                                                            np.maximum(mean_amplitude, 1e-300))
    return total, tail_weights, tail_flicker, tail_amplitude


def run_varactors(corner, isf_run):
    """dC/dV of every tuning varactor over its gate range, with its control at its cycle mean."""
    lines, writes = [], []
    for number, (gate, _, control, _, _) in enumerate(corner.gates):
        device = corner.varactors[gate]
        level = float(np.mean(isf_run["cycle"][core_node(control, ISF_PORTS)]))
        body = "0" if device.nodes[3] == "vss" else device.nodes[3]
        lines += [f"vcontrol_{number} control_{number} 0 dc {level:.6f}",
                  f"xvar_{number} control_{number} gate control_{number} {body} "
                  f"{device.model} {device.params}",
                  f".save @m.xvar_{number}.m{device.model}[cgg]"]
        writes.append(f"wrdata varactor_{number}.txt @m.xvar_{number}.m{device.model}[cgg]")
    values = dict(corner.common(), devices="\n".join(lines), writes="\n".join(writes),
                  start="-1.5", stop=f"{corner.vdd + 2.0:.3f}", step="0.01")
    ngspice(fill("noise_varactor.sp", values), "noise_varactor.sp", corner.out)
    slopes = {}
    for number, (gate, *_rest) in enumerate(corner.gates):
        path = corner.out / f"varactor_{number}.txt"
        if not path.is_file():
            raise BudgetError(f"{path.name} was not written")
        data = np.loadtxt(path, skiprows=1, ndmin=2)
        if data.shape[0] < 10 or data.shape[1] < 2 or np.any(~np.isfinite(data)):
            raise BudgetError(f"{path.name}: bad C-V sweep")
        slopes[gate] = (data[:, 0], np.gradient(data[:, 1], data[:, 0]))
    return slopes


def gate_sensitivities(corner, lock, isf_run, slopes):
    """Frequency per volt on every varactor gate (Hz/V) and the gains they predict.

    A gate moved by dV changes its varactor's charge by C'(V) dV at every point of the
    cycle, which the tank node sees through the coupling capacitor. The shapes come from
    the ISF and the C-V slope; each family (vp, vi) is then scaled to its fitted gain.
    """
    h = node_isf(isf_run)
    x = isf_run["x"]
    raw = {}
    for gate, tank, *_ in corner.gates:
        voltage = isf_run["cycle"][core_node(gate, ISF_PORTS)]
        slope_v, slope_c = slopes[gate]
        if voltage.min() < slope_v[0] or voltage.max() > slope_v[-1]:
            raise BudgetError(f"{gate} swings outside the C-V sweep")
        derivative = np.interp(voltage, slope_v, slope_c)
        swing = np.gradient(voltage, x[1] - x[0])
        raw[gate] = -isf_run["frequency"] * float(np.mean(h[tank](x) * derivative * swing))

    families = {"vp": [g for g, _, control, _, _ in corner.gates if control == "vp"],
                "vi": [g for g, _, control, _, _ in corner.gates if control != "vp"]}
    fitted = {"vp": lock.loop.kvp, "vi": lock.kvi}
    predicted, weights = {}, {}
    for family, gates in families.items():
        predicted[family] = -sum(raw[gate] for gate in gates)
        if not gates or predicted[family] <= 0:
            raise BudgetError(f"the {family} varactors predict no tuning gain")
        scale = fitted[family] / predicted[family]
        for gate in gates:
            weights[core_node(gate)] = raw[gate] * scale
    for gate, _, control, _, _ in corner.gates:
        if control not in ("vp", "vi"):
            node = core_node(control)
            weights[node] = weights.get(node, 0.0) - weights[core_node(gate)]
    return weights, predicted


def probed_netlist(text, lines):
    """The netlist with extra lines placed inside vco_core, for probes on its internal nodes."""
    start = re.search(r"^\s*\.subckt\s+vco_core\b", text, re.I | re.M)
    end = re.compile(r"^\s*\.ends\b", re.I | re.M).search(text, start.end()) if start else None
    if not end:
        raise BudgetError("vco_core has no .subckt ... .ends block in the netlist")
    return text[:end.start()] + "\n".join(lines) + "\n" + text[end.start():]


def push_times():
    """Ends of the three segments: settling, tail step, tail and reference steps."""
    return list(np.cumsum(PUSH_SEGMENTS_S))


def segment_pulse(name, node, first, last, current):
    """A current drawn from node during segments first..last (1 is the settling), with 1 ns ramps."""
    ends = push_times()
    on, off = ends[first - 2], ends[last - 1]
    return (f"{name} {node} 0 pwl(0 0 {on:.6e} 0 {on + 1e-9:.6e} {current:.6e} "
            f"{off:.6e} {current:.6e} {off + 1e-9:.6e} 0)")


def window_frequency(crossings, stop, width=PUSH_WINDOW_S):
    inside = crossings[(crossings > stop - width) & (crossings <= stop)]
    if len(inside) < 4:
        raise BudgetError(f"too few cycles in the window ending at {stop * 1e9:.1f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def window_mean(t, v, stop, width=PUSH_WINDOW_S):
    inside = (t > stop - width) & (t <= stop)
    if np.count_nonzero(inside) < 4:
        raise BudgetError(f"too few points in the window ending at {stop * 1e9:.1f} ns")
    return float(np.mean(v[inside]))


def step_responses(values):
    """Tail and reference step responses from readings in the window before the last one
    of the settling segment and in the last window of each segment.

    The oscillator still drifts slowly while its varactor gates settle. The drift over
    the last two windows of the settling segment is extended linearly and removed.
    Returns both responses and the drift removed from the tail step.
    """
    early, settled, tail, reference = values
    rate = (settled - early) / PUSH_WINDOW_S
    tail_drift, reference_drift = (rate * length for length in PUSH_SEGMENTS_S[1:])
    return tail - settled - tail_drift, reference - tail - reference_drift, tail_drift


def push_ratio(measured, predicted, what):
    if predicted == 0 or not math.isfinite(measured) or measured / predicted <= 0:
        raise BudgetError(f"{what}: the direct step ({measured / 1e6:.3f} MHz) and the "
                          f"weights ({predicted / 1e6:.3f} MHz) disagree in sign")
    return measured / predicted


def run_push(corner, lock, devices, gate_weights, tail_weights):
    """Carrier shift for a tail current step and a reference step, against the weights.

    A tail gate step of TAIL_STEP_V is applied as its gm times that step drawn from each
    active tail's drain, which gives the carrier shift per ampere of tail current. A current
    step is drawn from the reference of the vp varactors, and its shift is compared with the
    one the gate weights predict.
    """
    tails = [role for role in mode_roles(lock.mode) if role.startswith("tail")]
    reference = next(ref for _, _, control, ref, _ in corner.gates if control == "vp")
    probes = []
    for role in tails:
        current = float(np.mean(devices[role]["gm"])) * TAIL_STEP_V
        probes.append(segment_pulse(f"ipush_{role}", corner.roles[role].nodes[0], 2, 3, current))
    probes.append(segment_pulse("ipush_reference", reference, 3, 3, REFERENCE_STEP_A))
    probed = corner.out / "probed_netlist.spice"
    probed.write_text(probed_netlist(Path(corner.netlist).read_text(), probes))

    references = sorted({ref for *_, ref, _ in corner.gates})
    nodes = ["a_p", "a_n"] + [core_node(ref) for ref in references]
    step = 1 / lock.target_hz / PUSH_STEPS_PER_CYCLE
    ends = push_times()
    values = dict(corner.common(), probed=probed.resolve(), high=int(lock.mode == "high"), vi=f"{lock.vi:.6f}",
                  step=f"{step:.6e}", stop=f"{ends[-1]:.6e}",
                  nodes=" ".join(f"v({node})" for node in nodes), **code_bits(lock.code))
    ngspice(fill("noise_push.sp", values), f"noise_push_{lock.mode}.sp", corner.out)
    table = read_table(corner.out / "push_nodes.txt", ["time"] + [f"v({node})" for node in nodes])
    t = table["time"]
    crossings = rising_crossings(t, table["v(a_p)"] - table["v(a_n)"])
    stops = [ends[0] - PUSH_WINDOW_S] + ends
    tail_hz, reference_hz, drift_hz = step_responses([window_frequency(crossings, stop) for stop in stops])

    shift = {ref: step_responses([window_mean(t, table[f"v({core_node(ref)})"], stop) for stop in stops])[1]
             for ref in references}
    predicted_reference = sum(gate_weights[core_node(gate)] * shift[ref]
                              for gate, _, _, ref, _ in corner.gates)
    predicted_tail = sum(tail_weights.values()) * TAIL_STEP_V
    injected = sum(float(np.mean(devices[role]["gm"])) * TAIL_STEP_V for role in tails)
    return {
        "tail_hz_per_a": tail_hz / injected,
        "tail": tail_hz / predicted_tail if predicted_tail else math.inf,
        "reference": push_ratio(reference_hz, predicted_reference, "reference step"),
        "tail_hz": tail_hz, "reference_hz": reference_hz, "drift_hz": drift_hz,
        "reference_shift_v": shift[reference],
    }


def direct_tail_weights(corner, lock, devices, hz_per_a):
    """Tail gate weights (Hz/V) from the measured push: each gate's mean gm times the shift
    per ampere of tail current."""
    weights = {}
    for role in mode_roles(lock.mode):
        if role.startswith("tail"):
            gate = core_node(corner.roles[role].nodes[1])
            weights[gate] = weights.get(gate, 0.0) + hz_per_a * float(np.mean(devices[role]["gm"]))
    return weights


def run_oscillator(corner, lock, weights, frequency_hz, params):
    """Control-node noise as FM at the operating point, and the passive tank's two-port."""
    terms = [f"{weight * 1e-6:.6e}*v({node})" for node, weight in sorted(weights.items())]
    readout = "bfm fm 0 v = " + "\n+ + ".join(" + ".join(terms[k:k + 4]) for k in range(0, len(terms), 4))
    runs = ["noise v(fm) vac dec 10 1k 1g", "setplot noise1", "wrdata fm.txt onoise_spectrum", "destroy all"]
    values = dict(corner.common(), high=int(lock.mode == "high"), vi=f"{lock.vi:.6f}",
                  vp=f"{params['vcm_v']:.6f}", f0=f"{frequency_hz:.6e}", readouts=readout,
                  noise_runs="\n".join(runs), **code_bits(lock.code))
    ngspice(fill("noise_osc.sp", values), f"noise_osc_{lock.mode}.sp", corner.out)

    frequency, density = read_spectrum(corner.out / "fm.txt")
    spectrum = (frequency, density * 1e12)  # MHz^2/Hz to Hz^2/Hz

    z = np.zeros((2, 2), dtype=complex)
    for column, port in enumerate(("a", "b")):
        path = corner.out / f"tank_port_{port}.txt"
        if not path.is_file():
            raise BudgetError(f"{path.name} was not written")
        row = np.loadtxt(path, skiprows=1, ndmin=2)
        if row.shape != (1, 5):
            raise BudgetError(f"{path.name}: expected one frequency and two complex voltages")
        z[0, column] = complex(row[0, 1], row[0, 2])
        z[1, column] = complex(row[0, 3], row[0, 4])
    return spectrum, z


def run_loop(corner, lock, params):
    values = dict(corner.common(), vp=f"{params['vcm_v']:.6f}", vi=f"{lock.vi:.6f}",
                  fref=f"{params['fref_hz']:.6e}", ref_node="xref.mid", ref_edge="fall",
                  upper=f"{corner.vdd / 2 + 0.05:.4f}", lower=f"{corner.vdd / 2 - 0.05:.4f}")
    log = ngspice(fill("noise_loop.sp", values), f"noise_loop_{lock.mode}.sp", corner.out)
    spectra = {name: read_spectrum(corner.out / f"loop_{name}.txt")
               for name in ("filter", "ref", "prop_off", "int_off", "prop_on", "int_on")}
    return spectra, abs(logged_value(log, "ref_slew"))


def budget_mode(corner, params, mode, locked=True):
    lock = lock_point(params, mode, DIVIDE[mode])
    f = np.logspace(math.log10(PLOT_HZ[0]), math.log10(PLOT_HZ[1]), 801)
    f = np.unique(np.r_[f, BAND_HZ[0], BAND_HZ[1]])

    isf_run = run_isf(corner, lock)
    devices = run_devices(corner, lock, isf_run)
    s_devices, tail_weights, tail_flicker, tail_amplitude = device_phase_noise(lock, corner, isf_run,
                                                                               devices, f)

    slopes = run_varactors(corner, isf_run)
    weights, predicted = gate_sensitivities(corner, lock, isf_run, slopes)

    # The kicks see only the first cycles after each step and miss the slow part of the
    # tail's effect. The tail path takes its measured push instead, and the gate weights
    # are scaled to the reference push.
    push = run_push(corner, lock, devices, weights, tail_weights)
    weights = {node: weight * push["reference"] for node, weight in weights.items()}
    for node, weight in direct_tail_weights(corner, lock, devices, push["tail_hz_per_a"]).items():
        weights[node] = weights.get(node, 0.0) + weight
    s_devices = s_devices - tail_flicker + push["tail_hz_per_a"] ** 2 * tail_amplitude / f ** 2
    fm, z = run_oscillator(corner, lock, weights, isf_run["frequency"], params)
    h = node_isf(isf_run)
    x = isf_run["x"]
    port = np.vstack([h["a_p"](x) - h["a_n"](x), h["b_p"](x) - h["b_n"](x)])
    conductance = 4 * BOLTZMANN * corner.temp_k * np.real(np.linalg.inv(z))
    tank_coefficient = float(np.mean(np.einsum("ix,ij,jx->x", port, conductance, port)))
    s_tank = phase_from_coefficient(tank_coefficient, f)

    # With no lock point the oscillator runs free and no other source reaches the output.
    shape = shaping(lock, f) if locked else unlocked_shaping(f)
    carrier = lock.target_hz
    s_fm = interp_loglog(f, *fm) / f ** 2
    s_vco = s_devices + s_tank + s_fm

    loop_spectra, ref_slew = run_loop(corner, lock, params)
    duty = params["pfd_reset_s"] * params["fref_hz"]
    pump = {name: pump_current_noise(f, loop_spectra[f"{name}_off"], loop_spectra[f"{name}_on"], duty)
            for name in ("prop", "int")}
    filter_current = interp_loglog(f, *loop_spectra["filter"])

    f_ref = params["fref_hz"]
    below = f < f_ref / 2
    ref_timing = np.zeros_like(f)
    ref_timing[below] = folded(f[below], *loop_spectra["ref"], f_ref) / ref_slew ** 2
    edge_variance = BOLTZMANN * corner.temp_k / STAGE_CAP_F * (
        2 / isf_run["slews"]["ck"] ** 2 + 2 / isf_run["slews"]["clk1"] ** 2 + 2 / ref_slew ** 2)
    div_timing = np.where(below, 2 * edge_variance / f_ref, 0.0)

    timing_to_phase = (2 * math.pi * f_ref) ** 2
    closed = {
        "osc": s_vco * shape["vco"],
        "pump": pump["prop"] * shape["prop_current"] + pump["int"] * shape["int_current"],
        "res": filter_current * shape["prop_current"],
        "ref": ref_timing * timing_to_phase * shape["ref"],
        "div": div_timing * timing_to_phase * shape["ref"],
    }
    total = sum(closed.values())
    jitter = {name: integrated_jitter_s(f, spectrum, carrier) for name, spectrum in closed.items()}
    total_jitter = integrated_jitter_s(f, total, carrier)
    residuals = {node: isf_run["isf"][node][1] / np.max(np.abs(isf_run["isf"][node][0]))
                 for node in ("a_p", "b_p")}

    figures = {
        "jitter_ps": total_jitter * 1e12,
        **{f"share_{name}_pct": 100 * (jitter[name] / total_jitter) ** 2 for name in SOURCES},
        **{f"{name}_jitter_ps": jitter[name] * 1e12 for name in SOURCES},
        "osc_l1m_dbc": 10 * math.log10(float(np.interp(1e6, f, s_vco)) / 2),
        **{f"osc_{name}_l1m_dbc": 10 * math.log10(float(np.interp(1e6, f, part)) / 2)
           for name, part in (("devices", s_devices), ("tank", s_tank), ("fm", s_fm))},
        "noise_osc_ghz": isf_run["frequency"] / 1e9,
        "noise_code": lock.code,
        "noise_vi_v": lock.vi,
        "noise_bw_mhz": bandwidth(lock.loop) / 1e6,
        "isf_fit_residual_pct": 100 * max(residuals.values()),
        "kvp_from_isf_mhz_per_v": predicted["vp"] / 1e6,
        "kvi_from_isf_mhz_per_v": predicted["vi"] / 1e6,
        "tail_push_mhz": push["tail_hz"] / 1e6,
        "tail_push_mhz_per_ma": push["tail_hz_per_a"] / 1e9,
        "tail_push_ratio": push["tail"],
        "reference_push_mhz": push["reference_hz"] / 1e6,
        "reference_push_mv": push["reference_shift_v"] * 1e3,
        "reference_push_ratio": push["reference"],
        "push_drift_mhz": push["drift_hz"] / 1e6,
    }
    details = {"f": f, "closed": closed, "total": total, "s_vco": s_vco,
               "parts": {"devices": s_devices, "tank": s_tank, "fm": s_fm}}
    return figures, details


def write_spectra(path, details):
    f = details["f"]
    columns = {"f_hz": f, "total": details["total"], **details["closed"],
               "free_osc": details["s_vco"], **{f"free_{k}": v for k, v in details["parts"].items()}}
    header = " ".join(columns)
    body = np.column_stack([np.asarray(v, dtype=float) for v in columns.values()])
    with open(path, "w") as handle:
        handle.write("# generated by model/noise_budget.py; one-sided phase noise S_phi in rad^2/Hz\n")
        handle.write(header + "\n")
        np.savetxt(handle, body, fmt="%.6e")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Integrated jitter estimate of both modes at one corner.")
    parser.add_argument("--params", required=True, help="fitted model_params.txt")
    parser.add_argument("--out", required=True, help="folder for decks, logs and spectra")
    parser.add_argument("--modes", default="high,low", help="comma-separated modes to run")
    parser.add_argument("--no-lock", action="store_true",
                        help="the fitted pumps never balance, so the loop has no lock point")
    args = parser.parse_args(argv)

    try:
        params = read_params(args.params)
        corner = Corner(args.out)
        modes = [mode for mode in args.modes.split(",") if mode]
        if not modes or any(mode not in DIVIDE for mode in modes):
            raise BudgetError(f"unknown mode list {args.modes!r}")
        print("note: jitter and phase noise are estimates from the impulse sensitivity and .noise; "
              "ngspice devices are silent in transient")
        if args.no_lock:
            print("note: cp_int never nets zero charge in the fitted transfer runs, so the loop has no lock "
                  "point and the jitter is the free-running oscillator's")
        for mode in modes:
            figures, details = budget_mode(corner, params, mode, locked=not args.no_lock)
            write_spectra(Path(args.out) / f"noise_spectra_{mode}.txt", details)
            for name, value in figures.items():
                print(f"{mode}_{name} = {value:.6g}")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"noise_cpu_s = {cpu.ru_utime + cpu.ru_stime:.1f}")
    except (BudgetError, ArithmeticError, KeyError, ValueError, OSError, np.linalg.LinAlgError) as error:
        print(f"noise_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
