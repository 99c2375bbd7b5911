import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pump_width as pw  # noqa: E402

VDD = 1.8
STEP = 1e-12
RAMP = 20e-12
CURRENTS = {"prop": (240e-6, 230e-6), "int": (60e-6, 58e-6)}  # up, down


def trapezoid(time, start, stop):
    return np.clip((time - start) / RAMP + 0.5, 0, 1) - np.clip((time - stop) / RAMP + 0.5, 0, 1)


def waves(extra_charge=0.0, boost_from_ps=None):
    """Each pulse delivers its pump's current for its width at vdd/2, plus extra_charge as a
    short spike. With boost_from_ps the current doubles for pulses at least that wide."""
    plan = pw.plan()
    time = np.arange(0, pw.START_S + (len(plan) + 0.5) * pw.PERIOD, STEP)
    columns = {name: np.zeros_like(time) for name in pw.COLUMNS[1:]}
    columns["v(upb)"][:] = VDD
    columns["v(dnb)"][:] = VDD
    for k, item in enumerate(plan):
        if item is None:
            continue
        side, width = item
        start = pw.START_S + k * pw.PERIOD + pw.PULSE_AT_S
        shape = trapezoid(time, start, start + width * 1e-12)
        columns[f"v({side})"] += VDD * shape
        columns[f"v({side}b)"] -= VDD * shape
        scale = 2.0 if boost_from_ps and boost_from_ps <= width < pw.LONG_PS else 1.0
        sign = 1.0 if side == "up" else -1.0
        spike = trapezoid(time, start + 0.3e-9, start + 0.3e-9 + 10e-12) / 10e-12
        for pump, column in (("prop", "i(vvp)"), ("int", "i(vvi)")):
            current = CURRENTS[pump][0 if side == "up" else 1]
            columns[column] += sign * (scale * current * shape + extra_charge * spike)
    return {"time": time, **columns}


def figures(**kwargs):
    result, steady = pw.measure(waves(**kwargs), VDD)
    return dict(pw.figures(result, steady, [("prop", "trim10"), ("int", "vi0p9")]))


def test_charge_is_current_times_width():
    out = figures()
    assert out["prop_trim10_up_steady_ua"] == pytest.approx(240, rel=1e-3)
    assert out["int_vi0p9_dn_steady_ua"] == pytest.approx(58, rel=1e-3)
    assert out["prop_trim10_up_w100_width_ps"] == pytest.approx(100, abs=0.1)
    assert out["prop_trim10_up_w100_charge_fc"] == pytest.approx(24.0, rel=2e-3)
    assert out["int_vi0p9_dn_w400_charge_fc"] == pytest.approx(23.2, rel=2e-3)
    assert out["prop_trim10_dn_w200_slope_ratio"] == pytest.approx(1.0, abs=0.01)
    assert out["int_vi0p9_up_slope_ratio_most"] == pytest.approx(1.0, abs=0.01)


def test_fixed_charge_leaves_the_slope():
    out = figures(extra_charge=3e-15)
    assert out["prop_trim10_up_w100_charge_fc"] == pytest.approx(27.0, rel=2e-3)
    assert out["prop_trim10_up_w300_slope_ratio"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("boost", [60, 300])
def test_most_picks_the_steepest_step(boost):
    out = figures(boost_from_ps=boost)
    assert out[f"prop_trim10_up_w{boost}_slope_ratio"] > 2.5
    assert out["prop_trim10_up_slope_ratio_most"] == pytest.approx(out[f"prop_trim10_up_w{boost}_slope_ratio"])


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert pw.main() == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "pump_width_1.txt"
    path.write_text("time v(up) v(dn)\n0 0 0\n")
    with pytest.raises(pw.BenchError):
        pw.read_columns(str(path), pw.COLUMNS)


def test_short_run_fails():
    data = waves()
    keep = data["time"] < pw.START_S + 10 * pw.PERIOD
    with pytest.raises(pw.BenchError):
        pw.measure({name: column[keep] for name, column in data.items()}, VDD)


def test_runt_has_no_width_or_slope():
    data = waves()
    plan = pw.plan()
    first = plan.index(("up", pw.WIDTHS_PS[0]))
    start = pw.START_S + first * pw.PERIOD + pw.PULSE_AT_S - 0.5e-9
    inside = (data["time"] >= start) & (data["time"] < start + pw.PERIOD)
    data["v(up)"][inside] *= 0.3
    result, steady = pw.measure(data, VDD)
    out = dict(pw.figures(result, steady, [("prop", "trim10")]))
    assert out["prop_trim10_up_w40_width_ps"] == 0
    assert out["prop_trim10_up_w40_peak_v"] == pytest.approx(0.3 * VDD, rel=1e-3)
    assert "prop_trim10_up_w60_slope_ratio" not in out
    assert out["prop_trim10_up_w80_slope_ratio"] == pytest.approx(1.0, abs=0.01)
