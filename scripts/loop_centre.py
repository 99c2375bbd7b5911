#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import fit, loop, params  # noqa: E402

CHANNELS = (("high", 32), ("high", 31), ("low", 16))
TRIM = loop.controller_trims()
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)$", re.M)

# CELL CHANGE
# cp_prop at 2'b10 and vp = 0.9 V, tt_27c_1v80: 322.6 uA before the trim steps changed,
# which the ss and ff blocks below were measured on, and 242.5 uA after (cp_current).
IP_CHANGE = 242.5 / 322.6

# CORNER BLOCKS
# ss and ff values of the model bench on the earlier oscillator (doc/model_fit.md), with Ip
# at 2'b10 of the earlier cell. The tt file's tuning curves give Kvi at every corner.
CORNER_BLOCKS = {
    "ss_125c_1v71": dict(r=15.69e3, c2=1.708e-12, c_int=23.49e-12, ip=255.3e-6, ii=62.2e-6,
                         kvp={"high": 214.7e6, "low": 66.9e6}),
    "ff_m40c_1v89": dict(r=11.09e3, c2=1.311e-12, c_int=18.62e-12, ip=410.1e-6, ii=56.8e-6,
                         kvp={"high": 211.4e6, "low": 68.0e6}),
}

# CROSSINGS
# Each takes the gains of the signoff corner with the same devices, and scales R, C2', C_I and
# Ip by the cp_current ratio to that corner and Ii by the bias_start ratio.
CROSSINGS = {
    "ss_m40c_1v71": "ss_125c_1v71",
    "ss_125c_1v71_rclow": "ss_125c_1v71",
    "ff_125c_1v71": "ff_m40c_1v89",
    "ff_m40c_1v89_rchigh": "ff_m40c_1v89",
}


def read_figures(path, names):
    found = dict((name, float(value)) for name, value in FIGURE.findall(Path(path).read_text()))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"{path}: no figure {', '.join(missing)}")
    return found


def pump_figures(folder, corner):
    names = ["filter_r_kohm", "filter_c2_pf", "filter_ci_pf", "cpp_up_ua_code2", "cpp_dn_ua_code2"]
    found = read_figures(Path(folder) / "spec" / "cp_current" / corner / "run.log", names)
    return dict(r=found["filter_r_kohm"], c2=found["filter_c2_pf"], c_int=found["filter_ci_pf"],
                ip=(found["cpp_up_ua_code2"] + found["cpp_dn_ua_code2"]) / 2)


def bias_figure(folder, corner):
    return read_figures(Path(folder) / "spec" / "bias_start" / corner / "run.log", ["ib_cpi_ua"])["ib_cpi_ua"]


def corner_points(values, blocks, mode, n):
    """Loop parameters at every serving code; blocks replace the tt file's R, C, pumps and Kvp.

    The pumps enter as the tt file's charge slopes. At another corner each slope is scaled
    by that corner's DC current over tt's (cp_prop at 2'b10, cp_int at 0.9 V), which takes
    the slope over DC current as it is at tt, because no transfer run was made there.
    """
    ii_tt = fit.pump_current(values["ii"], 0.9)
    ip_tt = fit.pump_current(params.prop_table(values, 2), 0.9)
    points = []
    for code, vi, p in loop.serving_points(values, mode, n, trim=TRIM[mode]):
        if blocks is not None:
            p = p.replace(r=blocks["r"], c2=blocks["c2"], c_int=blocks["c_int"],
                          ip=p.ip * blocks["ip"] * IP_CHANGE / ip_tt,
                          ii=p.ii * blocks["ii"] / ii_tt, kvp=blocks["kvp"][mode])
        points.append((code, p))
    return points


def crossing_blocks(base, pumps, bias, crossing, corner):
    scale = {key: pumps[crossing][key] / pumps[corner][key] for key in ("r", "c2", "c_int", "ip")}
    return dict(r=base["r"] * scale["r"], c2=base["c2"] * scale["c2"], c_int=base["c_int"] * scale["c_int"],
                ip=base["ip"] * scale["ip"], ii=base["ii"] * bias[crossing] / bias[corner], kvp=base["kvp"])


def summary(points):
    bandwidths = [loop.bandwidth(p) / 1e6 for _, p in points]
    margins = [loop.phase_margin(p) for _, p in points]
    return min(bandwidths), max(bandwidths), min(margins)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Loop bandwidth and margin at the controller's trims.")
    parser.add_argument("--params", default=str(ROOT / "model" / "params_tt.txt"))
    parser.add_argument("--runs", default=str(ROOT / "build" / "sim"),
                        help="folder of cp_current.CORNER and bias_start.CORNER runs")
    args = parser.parse_args(argv)

    values = params.read_params(args.params)
    tt = "tt_27c_1v80"
    corners = [tt, *CORNER_BLOCKS, *CROSSINGS]
    pumps = {corner: pump_figures(Path(args.runs) / f"cp_current.{corner}", corner) for corner in corners}
    bias = {corner: bias_figure(Path(args.runs) / f"bias_start.{corner}", corner) for corner in corners}

    blocks = dict(CORNER_BLOCKS)
    for crossing, corner in CROSSINGS.items():
        blocks[crossing] = crossing_blocks(CORNER_BLOCKS[corner], pumps, bias, crossing, corner)

    for corner in corners:
        for mode, n in CHANNELS:
            low, high, margin = summary(corner_points(values, blocks.get(corner), mode, n))
            label = f"{corner}_{mode}_n{n}"
            print(f"{label}_bw_min_mhz = {low:.3f}")
            print(f"{label}_bw_max_mhz = {high:.3f}")
            print(f"{label}_pm_min_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
