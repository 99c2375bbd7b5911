import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("loop_centre", ROOT / "scripts" / "loop_centre.py")
centre = importlib.util.module_from_spec(spec)
spec.loader.exec_module(centre)
loop = centre.loop


def write_run(folder, bench, corner, text):
    path = folder / f"{bench}.{corner}" / "spec" / bench / corner / "run.log"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return folder / f"{bench}.{corner}"


def test_pump_figures_take_the_mean_of_up_and_down(tmp_path):
    run = write_run(tmp_path, "cp_current", "tt", "filter_r_kohm = 10.0\nfilter_c2_pf = 1.1\n"
                    "filter_ci_pf = 20.0\ncpp_up_ua_code2 = 250.0\ncpp_dn_ua_code2 = 230.0\n")
    assert centre.pump_figures(run, "tt") == dict(r=10.0, c2=1.1, c_int=20.0, ip=240.0)


def test_missing_or_garbled_figure_fails(tmp_path):
    run = write_run(tmp_path, "cp_current", "tt", "filter_r_kohm = 10.0\ncpp_up_ua_code2 = oops\n")
    with pytest.raises(ValueError):
        centre.pump_figures(run, "tt")
    with pytest.raises(FileNotFoundError):
        centre.bias_figure(tmp_path / "bias_start.ss", "ss")


def test_crossing_scales_each_block_by_its_own_ratio():
    base = dict(r=15e3, c2=1.7e-12, c_int=23e-12, ip=250e-6, ii=60e-6, kvp={"high": 200e6, "low": 70e6})
    pumps = {"ss": dict(r=12.0, c2=1.2, c_int=22.0, ip=190.0),
             "cold": dict(r=11.0, c2=1.2, c_int=22.0, ip=200.0)}
    bias = {"ss": 26.5, "cold": 15.1}
    blocks = centre.crossing_blocks(base, pumps, bias, "cold", "ss")
    assert blocks["r"] == pytest.approx(15e3 * 11 / 12)
    assert blocks["c2"] == pytest.approx(1.7e-12)
    assert blocks["ip"] == pytest.approx(250e-6 * 200 / 190)
    assert blocks["ii"] == pytest.approx(60e-6 * 15.1 / 26.5)
    assert blocks["kvp"] == base["kvp"]


@pytest.mark.parametrize("order", [1, -1])
def test_summary_spans_the_codes_in_either_order(order):
    slow = loop.MODES["high"].replace(ip=200e-6)
    fast = loop.MODES["high"].replace(ip=400e-6)
    low, high, margin = centre.summary([(0, slow), (1, fast)][::order])
    assert low == pytest.approx(loop.bandwidth(slow) / 1e6)
    assert high == pytest.approx(loop.bandwidth(fast) / 1e6)
    assert high > 1.5 * low
    assert margin == pytest.approx(min(loop.phase_margin(slow), loop.phase_margin(fast)))


def test_corner_points_scale_the_slopes_by_the_corner_currents(tmp_path):
    from model import params
    values = params.read_params(ROOT / "tests" / "cases" / "model_params_nominal.txt")
    tt = centre.corner_points(values, None, "high", 32)
    assert [p.ip for _, p in tt] == pytest.approx([256e-6] * len(tt))   # slope_p at 2'b01
    assert [p.ii for _, p in tt] == pytest.approx([75e-6] * len(tt))
    blocks = dict(r=12e3, c2=1.6e-12, c_int=22e-12, ip=480e-6 / centre.IP_CHANGE, ii=30e-6,
                  kvp={"high": 200e6, "low": 70e6})
    scaled = centre.corner_points(values, blocks, "high", 32)
    # 480 uA against the file's 320 uA at 2'b10, 30 uA against its 60 uA at 0.9 V
    assert [p.ip for _, p in scaled] == pytest.approx([256e-6 * 1.5] * len(tt))
    assert [p.ii for _, p in scaled] == pytest.approx([75e-6 * 0.5] * len(tt))
    del values["ip"][2]
    with pytest.raises(ValueError, match="trim 2"):
        centre.corner_points(values, blocks, "high", 32)
