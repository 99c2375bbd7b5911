import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import fe_widths as fw  # noqa: E402

VDD = 1.8
STEP = 2e-12
OVERLAP = 150e-12
DELAY = 200e-12
RAMP = 20e-12


def trapezoid(time, start, stop, height=VDD):
    """High between start and stop at half height, with linear ramps."""
    rise = np.clip((time - start) / RAMP + 0.5, 0, 1)
    fall = np.clip((time - stop) / RAMP + 0.5, 0, 1)
    return height * (rise - fall)


def waves(gain=1.0, swap=False, peaks=None):
    """REF every period; DIV lags by each level's offset (gain times the level). UP runs from
    REF, DN from DIV, both end OVERLAP after the later edge."""
    time = np.arange(0, fw.FIRST_S + (2 * len(fw.LEVELS_PS) + 0.5) * fw.PERIOD, STEP)
    columns = {name: np.zeros_like(time) for name in fw.COLUMNS[1:]}
    columns["v(upb)"][:] = VDD
    columns["v(dnb)"][:] = VDD
    for index, level in enumerate(fw.LEVELS_PS):
        for cycle in (0, 1):
            ref = fw.FIRST_S + (2 * index + cycle) * fw.PERIOD
            fb = ref + gain * level * 1e-12
            end = max(ref, fb) + DELAY + OVERLAP
            up_start, dn_start = (fb, ref) if swap else (ref, fb)
            height = peaks[index] if peaks is not None else VDD
            columns["v(ref)"] += trapezoid(time, ref, ref + fw.PERIOD / 2)
            columns["v(fb)"] += trapezoid(time, fb, fb + 0.5e-9)
            columns["v(up)"] += trapezoid(time, up_start + DELAY, end, height)
            columns["v(dn)"] += trapezoid(time, dn_start + DELAY, end)
            columns["v(upb)"] -= trapezoid(time, up_start + DELAY, end)
            columns["v(dnb)"] -= trapezoid(time, dn_start + DELAY, end)
    return {"time": time, **columns}


def as_dict(**kwargs):
    return dict(fw.figures(fw.measure(waves(**kwargs), VDD), VDD))


def test_widths_follow_the_offset():
    out = as_dict()
    assert out["offset_p40_ps"] == pytest.approx(40, abs=0.1)
    assert out["up_width_p40_ps"] == pytest.approx(190, abs=0.2)
    assert out["dn_width_p40_ps"] == pytest.approx(150, abs=0.2)
    assert out["up_width_m20_ps"] == pytest.approx(150, abs=0.2)
    assert out["dn_width_m20_ps"] == pytest.approx(170, abs=0.2)
    assert out["up_minus_dn_slope_20ps"] == pytest.approx(1.0, abs=0.01)
    assert out["up_minus_dn_slope_40ps"] == pytest.approx(1.0, abs=0.01)
    assert out["full_swing_levels"] == len(fw.LEVELS_PS)


def test_swapped_edges_change_the_sign():
    assert as_dict(swap=True)["up_minus_dn_slope_20ps"] == pytest.approx(-1.0, abs=0.01)


def test_slope_is_against_the_measured_offset():
    out = as_dict(gain=2.0)
    assert out["offset_p20_ps"] == pytest.approx(40, abs=0.1)
    assert out["up_minus_dn_slope_20ps"] == pytest.approx(1.0, abs=0.01)


@pytest.mark.parametrize("low_at", [0, -1])
def test_least_peak_and_runts(low_at):
    peaks = [VDD] * len(fw.LEVELS_PS)
    peaks[low_at] = 1.3
    out = as_dict(peaks=peaks)
    assert out["up_peak_least_v"] == pytest.approx(1.3, abs=1e-6)
    assert out["full_swing_levels"] == len(fw.LEVELS_PS) - 1


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert fw.main() == 1


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "fe_widths.txt"
    path.write_text("time v(ref) v(fb)\n0 0 0\n")
    with pytest.raises(fw.BenchError):
        fw.read_waves(str(path))


def test_missing_pulse_fails():
    data = waves()
    data["v(dn)"][:] = 0
    with pytest.raises(fw.BenchError):
        fw.measure(data, VDD)
