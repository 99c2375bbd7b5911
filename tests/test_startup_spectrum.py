import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import startup_spectrum as ss  # noqa: E402

TIME = np.arange(0, 82e-9, 2e-12)
RUN = np.arange(0, 81e-9, 4e-12)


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


OP_HEADER = " ".join(ss.OP_COLUMNS)


def op_line(vds_n=0.24, vds_s=0.23, vds_x=0.23, id_s=2.0e-3, id_x=1e-9):
    return f"{vds_n} 0.18 1.0e-3 {vds_s} 0.18 {id_s} {vds_x} 0.18 {id_x} 25e-6 0.72 0.73"


def write_run(folder, tight_mode=1, growth=(0.0, 0.0), unwanted=(1e-4, 1e-4)):
    """Start-up files for both modes at both codes.

    The mode named tight_mode has the smaller margin on its active coupling
    tail (20 mV against 50 mV); growth is the relative rise of the swing over
    the run for codes 0 and 7, and unwanted the other mode's amplitude.
    """
    rng = np.random.default_rng(3)
    for mode in (0, 1):
        tight = 0.2 if mode == tight_mode else 0.23
        line = op_line(vds_s=tight, id_s=2e-3, id_x=1e-9) if mode else op_line(vds_x=tight, id_s=1e-9, id_x=2e-3)
        (folder / f"startup_op_m{mode}.txt").write_text(f"{OP_HEADER}\n{line}\n")
    for mode, wanted, other in ((1, 4.8e9, 2.2e9), (0, 2.4e9, 4.9e9)):
        for code in (0, 1):
            envelope = 1 + growth[code] * RUN / RUN[-1]
            volts = envelope * np.sin(2 * np.pi * wanted * RUN) + unwanted[code] * np.sin(2 * np.pi * other * RUN)
            volts += 1e-6 * rng.standard_normal(len(RUN))
            current = np.full(len(RUN), 10e-3)
            np.savetxt(folder / f"startup_m{mode}_c{code}.txt", np.column_stack([RUN, volts, RUN, current]))
    silent = np.arange(0, 1.2e-6, 1e-9)
    np.savetxt(folder / "startup_silent.txt", np.column_stack([silent, np.zeros_like(silent)]))
    (folder / "run.log").write_text("".join(f"Total analysis time (seconds) = {value}\n"
                                            for value in (60, 61, 30, 31, 100.5)))


def figures(capsys, folder):
    assert ss.main([str(folder)]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    return {name: float(value) for name, value in lines}


@pytest.mark.parametrize("worse_code", [0, 1])
def test_worst_purity_over_codes_in_either_order(tmp_path, capsys, worse_code):
    levels = [1e-4, 1e-4]
    levels[worse_code] = 1e-3
    write_run(tmp_path, unwanted=tuple(levels))
    values = figures(capsys, tmp_path)
    worse, better = (f"high_c{7 if worse_code else 0}", f"high_c{0 if worse_code else 7}")
    assert values[f"{worse}_unwanted_dbc"] == pytest.approx(-60, abs=1.5)
    assert values[f"{better}_unwanted_dbc"] == pytest.approx(-80, abs=1.5)
    assert values["high_unwanted_dbc"] == values[f"{worse}_unwanted_dbc"]
    assert values["low_unwanted_dbc"] == pytest.approx(values["high_unwanted_dbc"], abs=1.5)
    assert values["tail_off_count"] == 0
    assert values["analysis_cpu_s"] == pytest.approx(282.5)


@pytest.mark.parametrize("tight_mode", [0, 1])
def test_smallest_tail_margin_over_modes_in_either_order(tmp_path, capsys, tight_mode):
    write_run(tmp_path, tight_mode=tight_mode)
    values = figures(capsys, tmp_path)
    tight, loose = ("high", "low") if tight_mode else ("low", "high")
    assert values[f"{tight}_coupling_tail_margin_mv"] == pytest.approx(20)
    assert values[f"{loose}_coupling_tail_margin_mv"] == pytest.approx(50)
    assert values[f"{tight}_coupling_tail_vds_v"] == pytest.approx(0.2)
    assert values["high_tail_n_margin_mv"] == pytest.approx(60)
    assert values["tail_margin_mv"] == pytest.approx(20)
    assert values["high_pmos_vgs_v"] == pytest.approx(0.72)
    assert values["low_bias_ua"] == pytest.approx(25)


def test_the_coupling_tail_of_the_other_mode_is_not_read(tmp_path, capsys):
    write_run(tmp_path)
    line = op_line(vds_s=0.2, vds_x=0.05, id_s=2e-3, id_x=1e-9)
    (tmp_path / "startup_op_m1.txt").write_text(f"{OP_HEADER}\n{line}\n")
    values = figures(capsys, tmp_path)
    assert values["high_coupling_tail_margin_mv"] == pytest.approx(20)


def test_coupling_tails_that_ignore_the_mode_fail(tmp_path):
    write_run(tmp_path)
    line = op_line(id_s=1e-9, id_x=2e-3)
    (tmp_path / "startup_op_m1.txt").write_text(f"{OP_HEADER}\n{line}\n")
    with pytest.raises(ValueError, match="follow the mode"):
        ss.main([str(tmp_path)])


def test_headroom_refuses_a_garbled_table(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text(f"{OP_HEADER}\n2.4e-01 1.8e-01 2.3e-01\n")
    with pytest.raises(ValueError):
        ss.headroom(path, 1)
    path.write_text(f"{OP_HEADER}\n{op_line().replace('0.72', 'nan')}\n")
    with pytest.raises(ValueError):
        ss.headroom(path, 1)
    path.write_text(f"{OP_HEADER}\n{op_line().replace('0.72', 'vgs')}\n")
    with pytest.raises(ValueError):
        ss.headroom(path, 1)
    path.write_text(f"{op_line()}\n")
    with pytest.raises(ValueError):
        ss.headroom(path, 1)


@pytest.mark.parametrize("growth", [(0.3, 0.0), (0.0, -0.3)])
def test_a_swing_still_moving_in_the_window_fails(tmp_path, growth):
    write_run(tmp_path, growth=growth)
    with pytest.raises(SystemExit, match="not settled"):
        ss.main([str(tmp_path)])


def test_a_small_swing_change_passes(tmp_path, capsys):
    write_run(tmp_path, growth=(0.02, -0.02))
    values = figures(capsys, tmp_path)
    assert abs(values["high_c0_swing_change_pct"]) < 2


def test_a_missing_case_or_cpu_line_fails(tmp_path):
    write_run(tmp_path)
    os.remove(tmp_path / "startup_m0_c1.txt")
    with pytest.raises(OSError):
        ss.main([str(tmp_path)])
    write_run(tmp_path)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 60\n")
    with pytest.raises(ValueError):
        ss.main([str(tmp_path)])
