import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import tank_modes  # noqa: E402

FREQ = np.linspace(1e9, 8e9, 7001)


def parallel_rlc(r, l, c):
    w = 2 * np.pi * FREQ
    return 1.0 / (1.0 / r + 1.0 / (1j * w * l) + 1j * w * c)


def diagonal_tanks():
    """Tank A at 2.4 GHz with 500 ohm, tank B at 4.8 GHz with 300 ohm, uncoupled."""
    l_a, l_b = 2e-9, 1e-9
    c_a = 1 / ((2 * np.pi * 2.4e9) ** 2 * l_a)
    c_b = 1 / ((2 * np.pi * 4.8e9) ** 2 * l_b)
    z = np.zeros((len(FREQ), 2, 2), complex)
    z[:, 0, 0] = parallel_rlc(500.0, l_a, c_a)
    z[:, 1, 1] = parallel_rlc(300.0, l_b, c_b)
    return z


def coupled_tanks():
    """Two equal tanks joined by a series inductor: in-phase and antiphase modes."""
    w = 2 * np.pi * FREQ
    y = np.zeros((len(FREQ), 2, 2), complex)
    for node in range(2):
        y[:, node, node] = 1 / 400.0 + 1 / (1j * w * 3e-9) + 1j * w * 1.2e-12
    y_link = 1 / (1j * w * 4e-9)
    y[:, 0, 0] += y_link
    y[:, 1, 1] += y_link
    y[:, 0, 1] -= y_link
    y[:, 1, 0] -= y_link
    return np.linalg.inv(y)


def test_uncoupled_tanks_give_gm_times_r():
    z = diagonal_tanks()
    modes = tank_modes.thresholds(FREQ, z, tank_modes.active_matrix(4e-3, 10e-3, 0.0, 1))
    assert len(modes) == 2
    (f_a, s_a), (f_b, s_b) = modes
    assert f_a == pytest.approx(2.4e9, rel=2e-3)
    assert f_b == pytest.approx(4.8e9, rel=2e-3)
    assert 1 / s_a == pytest.approx(4e-3 * 500.0, rel=1e-2)
    assert 1 / s_b == pytest.approx(10e-3 * 300.0, rel=1e-2)


def test_passive_part_undoes_the_bias():
    z = coupled_tanks()
    active = tank_modes.active_matrix(5e-3, 4e-3, 6e-3, -1)
    biased = np.linalg.inv(np.linalg.inv(z) - active)
    assert np.allclose(tank_modes.passive_part(biased, active), z)


def test_coupling_sign_selects_the_mode():
    z = coupled_tanks()
    gm = (3e-3, 3e-3, 3e-3)
    biased = {sign: np.linalg.inv(np.linalg.inv(z) - tank_modes.active_matrix(*gm, sign)) for sign in (1, -1)}
    crossed = tank_modes.loop_gains(FREQ, biased[1], gm, 1)
    straight = tank_modes.loop_gains(FREQ, biased[-1], gm, -1)
    low_crossed, high_crossed = crossed
    low_straight, high_straight = straight
    assert low_crossed[0] < high_crossed[0]
    assert low_crossed[1] > low_straight[1]
    assert high_straight[1] > high_crossed[1]


def test_split_wanted_takes_the_nearest_mode_in_either_order():
    modes = [(2.3e9, 3.0), (4.6e9, 0.4)]
    for order in (modes, modes[::-1]):
        wanted, others = tank_modes.split_wanted(order, 4.8)
        assert wanted == (4.6e9, 0.4)
        assert others == [(2.3e9, 3.0)]
    assert tank_modes.ratio((4.6e9, 3.0), [(2.3e9, 0.5), (3.1e9, 0.75)]) == pytest.approx(4.0)
    assert tank_modes.ratio((4.6e9, 3.0), [(3.1e9, 0.75), (2.3e9, 0.5)]) == pytest.approx(4.0)


def test_split_wanted_finds_no_wanted_mode_when_every_mode_moved():
    for modes in ([(3.2e9, 2.0), (5.4e9, 0.6)], [(5.4e9, 0.6), (3.2e9, 2.0)]):
        wanted, others = tank_modes.split_wanted(modes, 2.4)
        assert wanted is None
        assert sorted(others) == [(3.2e9, 2.0), (5.4e9, 0.6)]
        assert tank_modes.ratio(wanted, others) == 0.0
    wanted, _ = tank_modes.split_wanted([(2.95e9, 2.0)], 2.4)
    assert wanted == (2.95e9, 2.0)
    wanted, _ = tank_modes.split_wanted([(3.05e9, 2.0)], 2.4)
    assert wanted is None
    with pytest.raises(ValueError):
        tank_modes.split_wanted([], 2.4)


def write_drive(path, rows):
    np.savetxt(path, rows)


def test_read_drive_refuses_garbled_input(tmp_path):
    good = np.column_stack([FREQ[:20], np.ones(20), np.zeros(20), FREQ[:20], np.ones(20), np.zeros(20)])
    write_drive(tmp_path / "good.txt", good)
    freq, volts = tank_modes.read_drive(tmp_path / "good.txt")
    assert volts.shape == (20, 2)
    write_drive(tmp_path / "short.txt", good[:, :4])
    with pytest.raises(ValueError):
        tank_modes.read_drive(tmp_path / "short.txt")
    bad = good.copy()
    bad[5, 1] = np.nan
    write_drive(tmp_path / "nan.txt", bad)
    with pytest.raises(ValueError):
        tank_modes.read_drive(tmp_path / "nan.txt")
    with pytest.raises(OSError):
        tank_modes.read_drive(tmp_path / "missing.txt")


def test_main_fails_without_bench_output(tmp_path):
    with pytest.raises(SystemExit):
        tank_modes.main([str(tmp_path)])
