import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import startup_spectrum as ss  # noqa: E402

TIME = np.arange(0, 82e-9, 2e-12)


def tones(*pairs):
    return sum(a * np.sin(2 * np.pi * f * TIME + 0.3) for f, a in pairs)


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
