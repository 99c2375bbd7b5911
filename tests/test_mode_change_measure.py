import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import mode_change_measure as mc  # noqa: E402

RUN = np.arange(0, 141e-9, 4e-12)
WRITE = 60e-9
FREQ = {"high": 5.0e9, "low": 2.4e9}     # on bins of both windows, the high mode clear of twice the low one


def write_run(folder, levels=None, stop=RUN[-1], write=WRITE, before=0.8, hold=0.0, new_freq=None):
    """One file a direction: the first mode at before volts, then the new mode and the old one's rest.

    levels maps the first mode (0 low, 1 high) to the new and old mode amplitudes after the write.
    The tail bias steps from 0.80 to 0.70 V at the write, and hold_b stays at hold.
    """
    levels = levels or {0: (1.0, 1e-2), 1: (0.5, 1e-3)}
    new_freq = new_freq or FREQ
    time = RUN[RUN <= stop]
    for first in (0, 1):
        _, old, new = mc.DIRECTIONS[first]
        after = time >= write + 50e-12
        volts = np.where(after, 0.0, before * np.sin(2 * np.pi * FREQ[old] * time))
        new_level, old_level = levels[first]
        volts += after * (new_level * np.sin(2 * np.pi * new_freq[new] * time + 0.4)
                          + old_level * np.sin(2 * np.pi * FREQ[old] * time + 1.1))
        mode = 1.8 * np.clip((time - write) / 100e-12, 0, 1)
        if first:
            mode = 1.8 - mode
        bias = np.where(after, 0.70, 0.80)
        np.savetxt(folder / f"mode_change_from_m{first}.txt",
                   np.column_stack([time, volts, time, mode, time, bias, time, np.full_like(time, hold)]))
    (folder / "run.log").write_text("Total analysis time (seconds) = 70.5\nTotal analysis time (seconds) = 72\n")


def figures(capsys, folder):
    assert mc.main([str(folder)]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    return {name: float(value) for name, value in lines}


@pytest.mark.parametrize("worse_first", [0, 1])
def test_both_directions_read_in_dbv_and_the_worst_is_kept(tmp_path, capsys, worse_first):
    levels = {worse_first: (1.0, 1e-2), 1 - worse_first: (0.5, 1e-4)}
    write_run(tmp_path, levels)
    values = figures(capsys, tmp_path)
    worse = mc.DIRECTIONS[worse_first][0]
    better = mc.DIRECTIONS[1 - worse_first][0]
    assert values[f"{worse}_new_dbv"] == pytest.approx(0.0, abs=0.1)
    assert values[f"{worse}_old_dbv"] == pytest.approx(-40.0, abs=0.1)
    assert values[f"{better}_new_dbv"] == pytest.approx(-6.02, abs=0.1)
    assert values[f"{better}_old_dbv"] == pytest.approx(-80.0, abs=0.1)
    assert values[f"{worse}_old_bound_dbv"] == values[f"{worse}_old_dbv"]
    assert values[f"{worse}_suppression_db"] == pytest.approx(40.0, abs=0.1)
    assert values[f"{better}_suppression_db"] == pytest.approx(73.98, abs=0.1)
    assert values["worst_suppression_db"] == values[f"{worse}_suppression_db"]
    assert values["analysis_cpu_s"] == pytest.approx(142.5)


def test_lines_sit_at_their_modes(tmp_path, capsys):
    write_run(tmp_path)
    values = figures(capsys, tmp_path)
    assert values["low_to_high_new_ghz"] == pytest.approx(5.0, abs=0.02)
    assert values["low_to_high_old_ghz"] == pytest.approx(2.4, abs=0.02)
    assert values["high_to_low_new_ghz"] == pytest.approx(2.4, abs=0.02)
    assert values["high_to_low_old_ghz"] == pytest.approx(5.0, abs=0.02)
    assert values["low_to_high_before_ghz"] == pytest.approx(2.4, abs=0.03)
    assert values["high_to_low_before_dbv"] == pytest.approx(20 * np.log10(0.8), abs=0.1)


def test_a_harmonic_of_the_low_carrier_bounds_the_old_mode():
    time = RUN
    mode = 1.8 * (time < 60e-9)
    after = time >= 60e-9
    volts = np.where(after, 0.0, 0.8 * np.sin(2 * np.pi * 5.0e9 * time))
    volts += after * (np.sin(2 * np.pi * 2.4e9 * time) + 1e-3 * np.sin(2 * np.pi * 4.8e9 * time)
                      + 1e-5 * np.sin(2 * np.pi * 5.0e9 * time))
    name, values = mc.read_direction(time, volts, mode, np.zeros_like(time), np.zeros_like(time), 1.8, 1)
    assert name == "high_to_low"
    assert values["old_ghz"] == pytest.approx(5.0, abs=0.02)
    assert values["old_dbv"] == pytest.approx(-100, abs=0.5)
    assert values["old_bound_ghz"] == pytest.approx(4.8, abs=0.02)
    assert values["old_bound_dbv"] == pytest.approx(-60, abs=0.1)
    assert values["suppression_db"] == pytest.approx(60, abs=0.1)


def test_read_window_follows_the_write(tmp_path, capsys):
    write_run(tmp_path, write=55e-9)
    values = figures(capsys, tmp_path)
    for name in ("low_to_high", "high_to_low"):
        assert values[f"{name}_write_ns"] == pytest.approx(55.05, abs=0.01)
        assert values[f"{name}_read_start_ns"] == pytest.approx(105.05, abs=0.01)
        assert values[f"{name}_read_end_ns"] == pytest.approx(135.05, abs=0.01)


def test_read_window_past_the_run_fails(tmp_path):
    write_run(tmp_path, stop=135e-9)
    with pytest.raises(ValueError, match="read window"):
        mc.main([str(tmp_path)])


def test_missing_waveform_or_cpu_line_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "mode_change_from_m1.txt")
    with pytest.raises(OSError):
        mc.main([str(tmp_path)])
    write_run(tmp_path)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 70.5\n")
    with pytest.raises(ValueError):
        mc.main([str(tmp_path)])


def test_garbled_waveform_fails(tmp_path):
    write_run(tmp_path)
    np.savetxt(tmp_path / "mode_change_from_m0.txt", np.ones((500, 7)))
    with pytest.raises(ValueError):
        mc.main([str(tmp_path)])


def test_a_missing_or_repeated_write_fails(tmp_path):
    time = RUN
    volts = np.sin(2 * np.pi * 2.4e9 * time)
    flat = np.zeros_like(time)
    with pytest.raises(ValueError, match="mode write"):
        mc.read_direction(time, volts, flat, flat, flat, 1.8, 0)
    twice = 1.8 * (((time > 60e-9) & (time < 80e-9)) | (time > 100e-9))
    with pytest.raises(ValueError, match="mode write"):
        mc.read_direction(time, volts, twice.astype(float), flat, flat, 1.8, 0)
    with pytest.raises(ValueError, match="mode write"):
        mc.read_direction(time, volts, 1.8 * (time > 60e-9), flat, flat, 1.8, 1)


def test_a_write_inside_the_enable_hold_fails(tmp_path):
    write_run(tmp_path, hold=1.0)
    with pytest.raises(ValueError, match="enable hold"):
        mc.main([str(tmp_path)])


def test_tail_bias_around_the_write(tmp_path, capsys):
    write_run(tmp_path)
    values = figures(capsys, tmp_path)
    assert values["high_to_low_tail_bias_before_v"] == pytest.approx(0.80, abs=1e-3)
    assert values["high_to_low_tail_bias_read_v"] == pytest.approx(0.70, abs=1e-3)


@pytest.mark.parametrize("levels, new_freq, established", [
    ({0: (1.0, 1e-2), 1: (0.5, 1e-3)}, FREQ, (1, 1)),
    ({0: (1.0, 1e-2), 1: (0.5, 1e-3)}, {"high": 5.0e9, "low": 2.9e9}, (1, 0)),
    ({0: (1e-3, 1e-4), 1: (0.5, 1e-3)}, FREQ, (0, 1)),
])
def test_a_new_mode_outside_its_band_or_without_swing_is_not_established(tmp_path, capsys, levels, new_freq,
                                                                          established):
    write_run(tmp_path, levels, new_freq=new_freq)
    values = figures(capsys, tmp_path)
    assert (values["low_to_high_established"], values["high_to_low_established"]) == established
    if established[1] == 0:
        assert values["high_to_low_strongest_ghz"] == pytest.approx(2.9, abs=0.02)
        assert values["high_to_low_strongest_dbv"] == pytest.approx(-6.02, abs=0.1)


def test_a_silent_tank_at_the_write_fails(tmp_path):
    write_run(tmp_path, before=0.0)
    with pytest.raises(ValueError, match="not running"):
        mc.main([str(tmp_path)])
