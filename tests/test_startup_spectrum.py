import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import startup_spectrum as ss  # noqa: E402

TIME = np.arange(0, 82e-9, 2e-12)
RUN = np.arange(0, 200e-9, 4e-12)


def tones(*pairs):
    return sum(a * np.sin(2 * np.pi * f * TIME + 0.3) for f, a in pairs)


def settling_carrier(f_settled, offset, tau, time=RUN):
    """Carrier whose frequency is f_settled (1 + offset exp(-t / tau))."""
    return np.sin(2 * np.pi * f_settled * (time + offset * tau * (1 - np.exp(-time / tau))))


def test_amplitude_and_frequency_of_a_known_tone():
    freq, amp = ss.spectrum(TIME, tones((4.75e9, 0.8)))
    f, a = ss.band_peak(freq, amp, 4e9, 5.5e9)
    assert f == pytest.approx(4.75e9, abs=40e6)
    assert a == pytest.approx(0.8, rel=0.2)


def test_unselected_mode_in_dbc_of_the_carrier():
    freq, amp = ss.spectrum(TIME, tones((4.8e9, 1.0), (2.2e9, 0.01)))
    carrier, other, dbc = ss.purity(freq, amp, 4.8)
    assert carrier[0] == pytest.approx(4.8e9, abs=40e6)
    assert other[0] == pytest.approx(2.2e9, abs=40e6)
    assert dbc == pytest.approx(-40, abs=1.5)


def test_wrong_mode_start_reads_positive():
    freq, amp = ss.spectrum(TIME, tones((2.3e9, 1.0), (4.7e9, 0.05)))
    _, _, dbc = ss.purity(freq, amp, 4.8)
    assert dbc == pytest.approx(26, abs=1.5)


def test_third_mode_just_below_the_carrier_band_counts_as_unwanted():
    freq, amp = ss.spectrum(TIME, tones((3.93e9, 1.0), (4.3e9, 0.02)))
    carrier, other, dbc = ss.purity(freq, amp, 4.8)
    assert carrier[0] == pytest.approx(4.3e9, abs=40e6)
    assert other[0] == pytest.approx(3.93e9, abs=40e6)
    assert dbc == pytest.approx(34, abs=1.5)


def test_harmonic_of_the_low_carrier_is_not_the_other_mode():
    freq, amp = ss.spectrum(TIME, tones((2.4e9, 1.0), (4.8e9, 0.1), (4.3e9, 0.001)))
    carrier, other, dbc = ss.purity(freq, amp, 2.4)
    assert other[0] == pytest.approx(4.3e9, abs=40e6)
    assert dbc == pytest.approx(-60, abs=2)


def test_rising_edges_counts_each_edge_once():
    t = np.linspace(0, 1e-6, 100001)
    square = 0.9 * (1 + np.sign(np.sin(2 * np.pi * 10e6 * t)))
    assert ss.rising_edges(t, square, 0.9) == 10
    assert ss.rising_edges(t, np.zeros_like(t), 0.9) == 0


def test_spectrum_refuses_a_short_run():
    with pytest.raises(ValueError):
        ss.spectrum(TIME[TIME < 60e-9], tones((4.8e9, 1.0))[TIME < 60e-9])


def test_read_columns_refuses_garbled_files(tmp_path):
    path = tmp_path / "bad.txt"
    np.savetxt(path, np.ones((200, 3)))
    with pytest.raises(ValueError):
        ss.read_columns(path, 4)
    data = np.column_stack([TIME[:200], np.ones(200), TIME[:200], np.ones(200)])
    data[10, 1] = np.nan
    np.savetxt(path, data)
    with pytest.raises(ValueError):
        ss.read_columns(path, 4)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_settling_time_of_an_exponential_approach_from_either_side(offset):
    tau = 30e-9
    final, settle, drift = ss.settling(RUN, settling_carrier(4.8e9, offset, tau))
    # 0.3% is reached at tau ln(0.05 / 0.003); the 5 ns count lags by about half its span
    assert settle == pytest.approx(tau * np.log(0.05 / 0.003) + 2.5e-9, abs=3e-9)
    assert final == pytest.approx(4.8e9, rel=2e-4)
    assert abs(drift) < ss.DRIFT_LIMIT


def test_settling_of_a_carrier_that_starts_settled():
    final, settle, drift = ss.settling(RUN, settling_carrier(2.4e9, 0.0, 30e-9))
    assert settle < 6e-9
    assert final == pytest.approx(2.4e9, rel=1e-4)


def test_drift_sign_of_a_carrier_still_rising():
    time = RUN
    rate = 0.006 / 200e-9
    volts = np.sin(2 * np.pi * 4.8e9 * (time + rate * time ** 2 / 2))
    _, settle, drift = ss.settling(time, volts)
    assert drift == pytest.approx(-rate * ss.DRIFT_GAP, rel=0.1)
    assert abs(drift) > ss.DRIFT_LIMIT
    # the band around the frequency of the last 20 ns is entered 0.3% / rate before their middle
    assert settle == pytest.approx(190e-9 - 0.003 / rate + 2.5e-9, abs=3e-9)


def test_settling_refuses_a_silent_or_short_run():
    with pytest.raises(ValueError):
        ss.settling(RUN, np.zeros_like(RUN))
    with pytest.raises(ValueError):
        ss.settling(RUN[RUN < 50e-9], settling_carrier(4.8e9, 0.0, 30e-9, RUN[RUN < 50e-9]))


def write_run(folder, slow_code, taus=(15e-9, 30e-9), tight_mode=1):
    """Start-up files for both modes; the code named slow_code settles with the longer time constant.

    The mode named tight_mode has the smaller coupling-tail margin (20 mV against 50 mV).
    """
    rng = np.random.default_rng(3)
    for mode in (0, 1):
        vds_c = 0.2 if mode == tight_mode else 0.23
        (folder / f"startup_op_m{mode}.txt").write_text(f"2.4e-01 1.8e-01 {vds_c} 1.8e-01 7.2e-01 7.3e-01\n")
    for mode, wanted, other in ((1, 4.8e9, 2.2e9), (0, 2.4e9, 4.9e9)):
        for code in (0, 1):
            tau = taus[1] if code == slow_code else taus[0]
            volts = settling_carrier(wanted, 0.05, tau) + 1e-4 * np.sin(2 * np.pi * other * RUN)
            volts += 1e-6 * rng.standard_normal(len(RUN))
            current = np.full(len(RUN), 10e-3)
            np.savetxt(folder / f"startup_m{mode}_c{code}.txt", np.column_stack([RUN, volts, RUN, current]))
    silent = np.arange(0, 1.2e-6, 1e-9)
    np.savetxt(folder / "startup_silent.txt", np.column_stack([silent, np.zeros_like(silent)]))


def figures(capsys, folder):
    assert ss.main([str(folder)]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    return {name: float(value) for name, value in lines}


@pytest.mark.parametrize("slow_code", [0, 1])
def test_worst_settling_over_codes_in_either_order(tmp_path, capsys, slow_code):
    write_run(tmp_path, slow_code)
    values = figures(capsys, tmp_path)
    slow, fast = (f"high_c{7 if slow_code else 0}", f"high_c{0 if slow_code else 7}")
    assert values[f"{slow}_settle_ns"] == pytest.approx(30 * np.log(0.05 / 0.003) + 2.5, abs=3)
    assert values[f"{fast}_settle_ns"] == pytest.approx(15 * np.log(0.05 / 0.003) + 2.5, abs=3)
    assert values["high_settle_ns"] == values[f"{slow}_settle_ns"]
    assert values["low_settle_ns"] == pytest.approx(values["high_settle_ns"], abs=3)
    assert values["high_unwanted_dbc"] == pytest.approx(-80, abs=3)
    assert values["tail_off_count"] == 0


@pytest.mark.parametrize("tight_mode", [0, 1])
def test_smallest_tail_margin_over_modes_in_either_order(tmp_path, capsys, tight_mode):
    write_run(tmp_path, 0, tight_mode=tight_mode)
    values = figures(capsys, tmp_path)
    tight, loose = ("high", "low") if tight_mode else ("low", "high")
    assert values[f"{tight}_coupling_tail_margin_mv"] == pytest.approx(20)
    assert values[f"{loose}_coupling_tail_margin_mv"] == pytest.approx(50)
    assert values["high_tail_n_margin_mv"] == pytest.approx(60)
    assert values["tail_margin_mv"] == pytest.approx(20)
    assert values["high_pmos_vgs_v"] == pytest.approx(0.72)


def test_headroom_refuses_a_garbled_line(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("2.4e-01 1.8e-01 2.3e-01\n")
    with pytest.raises(ValueError):
        ss.headroom(path)
    path.write_text("2.4e-01 1.8e-01 2.3e-01 1.8e-01 nan 7.3e-01\n")
    with pytest.raises(ValueError):
        ss.headroom(path)
    path.write_text("2.4e-01 1.8e-01 2.3e-01 1.8e-01 vgs 7.3e-01\n")
    with pytest.raises(ValueError):
        ss.headroom(path)


def test_a_run_still_drifting_fails(tmp_path):
    write_run(tmp_path, 0, taus=(15e-9, 120e-9))
    with pytest.raises(SystemExit):
        ss.main([str(tmp_path)])


def test_a_missing_case_fails(tmp_path):
    write_run(tmp_path, 0)
    os.remove(tmp_path / "startup_m0_c1.txt")
    with pytest.raises(OSError):
        ss.main([str(tmp_path)])
