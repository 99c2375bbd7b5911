import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import spur_measure as sm  # noqa: E402

PERIOD = 1 / 150e6


def test_frequency_of_a_sine():
    time = np.arange(0, 21e-9, 4e-12)
    volts = 0.6 * np.sin(2 * np.pi * 4.8e9 * time + 0.3)
    assert sm.frequency(time, volts) == pytest.approx(4.8e9, rel=1e-5)


def test_frequency_needs_cycles_after_the_start():
    time = np.arange(0, 21e-9, 4e-12)
    volts = np.where(time < 10e-9, np.sin(2 * np.pi * 4.8e9 * time), 0.2)
    with pytest.raises(ValueError, match="cycles"):
        sm.frequency(time, volts)


def test_harmonic_amplitude_and_phase_with_a_drift():
    time = np.arange(0, 40e-9, 10e-12)
    start, stop = 10e-9, 10e-9 + 4 * PERIOD
    volts = 0.9 + 2e-3 * np.cos(2 * np.pi * 150e6 * time + 0.7) + 5e3 * time + 0.5e-3 * np.cos(2 * np.pi * 300e6 * time)
    value = sm.harmonic(time, volts, start, stop)
    assert abs(value) == pytest.approx(2e-3, rel=0.005)
    assert np.angle(value) == pytest.approx(0.7, abs=0.01)


def test_harmonic_refuses_part_cycles_and_outside_windows():
    time = np.arange(0, 40e-9, 10e-12)
    volts = np.cos(2 * np.pi * 150e6 * time)
    with pytest.raises(ValueError, match="whole"):
        sm.harmonic(time, volts, 10e-9, 10e-9 + 3.5 * PERIOD)
    with pytest.raises(ValueError, match="inside"):
        sm.harmonic(time, volts, 30e-9, 30e-9 + 4 * PERIOD)


def test_spur_of_a_known_deviation():
    # 200 MHz/V on 1 mV peak is 200 kHz peak deviation, a sideband of 200 kHz / 300 MHz
    assert sm.spur_dbc(200e6, 300e6, 1e-3, 0.0) == pytest.approx(20 * np.log10(200e3 / 300e6), abs=0.01)
    assert sm.spur_dbc(200e6, 300e6, 1e-3, 0.0) == pytest.approx(-63.52, abs=0.01)


def test_spur_adds_the_paths_as_phasors():
    in_phase = sm.spur_dbc(200e6, 300e6, 1e-3, 0.5e-3)
    quadrature = sm.spur_dbc(200e6, 300e6, 1e-3, 0.5e-3j)
    antiphase = sm.spur_dbc(200e6, 300e6, 1e-3, -0.5e-3)
    assert in_phase == pytest.approx(20 * np.log10(350e3 / 300e6), abs=0.01)
    assert quadrature == pytest.approx(20 * np.log10(np.hypot(200e3, 150e3) / 300e6), abs=0.01)
    assert antiphase == pytest.approx(20 * np.log10(50e3 / 300e6), abs=0.01)
    with pytest.raises(ValueError):
        sm.spur_dbc(200e6, 300e6, 0.0, 0.0)


def test_gains_in_either_row_order():
    runs = [(0.8, 0.0, 4.76e9), (1.0, 0.0, 4.82e9), (0.9, -0.05, 4.785e9), (0.9, 0.05, 4.805e9)]
    kvp, kvi, f_lock = sm.gains(runs)
    assert kvp == pytest.approx(200e6)
    assert kvi == pytest.approx(300e6)
    assert f_lock == pytest.approx(4.795e9)
    assert sm.gains(runs[::-1])[:2] == pytest.approx((kvp, kvi))


def test_gains_refuse_a_missing_run():
    with pytest.raises(ValueError):
        sm.gains([(0.8, 0.0, 4.76e9), (0.9, -0.05, 4.785e9), (0.9, 0.05, 4.805e9)])


def write_folder(folder, vp1=(1e-3, 0.4), vi1=(0.1e-3, -1.0), kvp=200e6, kvi=300e6):
    """Oscillator runs and lock runs of both modes with known gains and ripple."""
    with open(os.path.join(folder, "spur_osc.txt"), "w") as handle:
        handle.write("run mode vi_v dvp_v\n")
        for mode, base in ((1, 4.8e9), (0, 2.4e9)):
            gain_p, gain_i = kvp / (2 - mode), kvi / (2 - mode)
            settings = [(0.8, 0.0), (1.0, 0.0), (0.9, -0.05), (0.9, 0.05)]
            for run, (vi, dvp) in enumerate(settings, start=1):
                f = base + gain_i * (vi - 0.9) + gain_p * dvp
                time = np.arange(0, 21e-9, 2e-12)
                np.savetxt(os.path.join(folder, f"spur_osc_{mode}{run}"),
                           np.column_stack([time, 0.5 * np.sin(2 * np.pi * f * time)]), header="time vd", comments="")
                handle.write(f"{run} {mode} {vi} {dvp}\n")
    with open(os.path.join(folder, "spur_lock.txt"), "w") as handle:
        handle.write("mode vi_v start_s stop_s\n")
        for mode in (1, 0):
            time = np.arange(0, 1e-9 + 23.5 * PERIOD, 5e-12)
            edges = 1e-9 + np.arange(23) * PERIOD
            phase = ((time - 1e-9) / PERIOD) % 1.0
            ref = np.where((time >= 1e-9) & (phase < 0.5), 1.71, 0.0)
            fb = np.where((time >= 1e-9 + 12e-12) & (((time - 1e-9 - 12e-12) / PERIOD) % 1.0 < 0.5), 1.71, 0.0)
            omega = 2 * np.pi / PERIOD
            vp = 0.93 + vp1[0] * np.cos(omega * time + vp1[1])
            vi = 0.9 + vi1[0] * np.cos(omega * time + vi1[1]) + 1e3 * time
            current = np.zeros_like(time)
            np.savetxt(os.path.join(folder, f"spur_lock_{mode}"), np.column_stack([time, ref, fb, current, vp, vi]),
                       header="time v(ref) v(fb) i(vmeas) v(vp) v(vi)", comments="")
            start = 1e-9 + (19 - 0.75) * PERIOD
            handle.write(f"{mode} 0.9 {start} {start + 4 * PERIOD}\n")
        assert len(edges) == 23


def test_known_spur_in_each_mode(tmp_path):
    write_folder(tmp_path)
    results = sm.measure(str(tmp_path), 1.71)
    high, low = results["high"], results["low"]
    assert high["kvp"] == pytest.approx(200e6, rel=0.01)
    assert low["kvi"] == pytest.approx(150e6, rel=0.01)
    deviation = abs(200e6 * 1e-3 * np.exp(0.4j) + 300e6 * 0.1e-3 * np.exp(-1.0j))
    assert high["spur"] == pytest.approx(20 * np.log10(deviation / 300e6), abs=0.05)
    assert low["spur"] == pytest.approx(20 * np.log10(deviation / 2 / 300e6), abs=0.05)
    assert high["offset"] == pytest.approx(12e-12, abs=1e-12)


def test_main_prints_both_rows(tmp_path, capsys):
    write_folder(tmp_path)
    sm.main([str(tmp_path)])
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(out["high_spur_dbc"]) - float(out["low_spur_dbc"]) == pytest.approx(6.02, abs=0.05)


def test_missing_oscillator_run_fails(tmp_path):
    write_folder(tmp_path)
    os.remove(tmp_path / "spur_osc_03")
    with pytest.raises(OSError):
        sm.measure(str(tmp_path), 1.71)


def test_garbled_tables_fail(tmp_path):
    write_folder(tmp_path)
    (tmp_path / "spur_lock.txt").write_text("mode vi_v start_s stop_s\n1 0.9 oops 1e-7\n")
    with pytest.raises(ValueError):
        sm.measure(str(tmp_path), 1.71)
    (tmp_path / "spur_osc.txt").write_text("run mode vi\n1 1 0.8\n")
    with pytest.raises(ValueError, match="header"):
        sm.measure(str(tmp_path), 1.71)


def test_a_silent_oscillator_fails(tmp_path):
    write_folder(tmp_path)
    time = np.arange(0, 21e-9, 2e-12)
    np.savetxt(tmp_path / "spur_osc_11", np.column_stack([time, np.full_like(time, 0.1)]), header="time vd", comments="")
    with pytest.raises(ValueError, match="cycles"):
        sm.measure(str(tmp_path), 1.71)
