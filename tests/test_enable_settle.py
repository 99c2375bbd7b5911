import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import enable_settle as es  # noqa: E402

RUN = np.arange(0, 300e-9, 4e-12)


def exponential_settle(offset, tau, band=0.003):
    """Time at which f (1 + offset exp(-t / tau)) enters the band around its mean over the last 50 ns."""
    late = RUN[RUN >= RUN[-1] - 50e-9]
    residue = offset * np.exp(-late / tau).mean()
    return tau * np.log(abs(offset) / (band + abs(residue)))


def carrier(frequency, offset=0.0, tau=30e-9, start=0.0, time=RUN):
    """Tone from start on whose frequency is frequency (1 + offset exp(-t / tau)); silent before."""
    volts = 0.5 * np.sin(2 * np.pi * frequency * (time + offset * tau * (1 - np.exp(-time / tau))) + 0.3)
    return np.where(time >= start, volts, 0.0)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_settling_time_of_an_exponential_approach_from_either_side(offset):
    tau = 30e-9
    final, settle, drift, swing = es.settling(RUN, carrier(4.8e9, offset, tau))
    assert settle == pytest.approx(exponential_settle(offset, tau), abs=0.3e-9)
    assert final == pytest.approx(4.8e9, rel=1e-4)
    assert abs(drift) < 1e-4
    assert swing == pytest.approx(1.0, rel=0.01)


def test_a_late_start_on_frequency_settles_when_the_tank_starts():
    _, settle, _, _ = es.settling(RUN, carrier(2.4e9, start=40e-9))
    assert settle == pytest.approx(40e-9 + es.WINDOW / 2, abs=1e-9)


def test_a_frequency_step_is_settled_from_the_step():
    time = RUN
    phase = np.where(time < 120e-9, 4.9e9 * time, 4.9e9 * 120e-9 + 4.8e9 * (time - 120e-9))
    _, settle, _, _ = es.settling(time, np.sin(2 * np.pi * phase))
    # the last window outside holds 0.3% / 2.08% of its span before the step
    assert settle == pytest.approx(120e-9 + es.WINDOW * (0.5 - 0.003 / (0.1 / 4.8)), abs=0.3e-9)


def test_a_carrier_still_drifting_is_not_settled():
    rate = 0.002 / 50e-9
    volts = np.sin(2 * np.pi * 4.8e9 * (RUN + rate * RUN ** 2 / 2))
    with pytest.raises(es.NotSettled, match="drifts"):
        es.settling(RUN, volts)


def test_a_step_inside_the_final_span_is_not_settled():
    phase = np.where(RUN < 280e-9, 4.8e9 * RUN, 4.8e9 * 280e-9 + 4.9e9 * (RUN - 280e-9))
    with pytest.raises(es.NotSettled, match="leaves"):
        es.settling(RUN, np.sin(2 * np.pi * phase))


def test_a_silent_or_tiny_tank_has_not_started():
    with pytest.raises(es.NotStarted):
        es.settling(RUN, np.zeros_like(RUN))
    with pytest.raises(es.NotStarted):
        es.settling(RUN, 0.01 * carrier(4.8e9))


def test_a_short_run_is_refused():
    short = RUN < 50e-9
    with pytest.raises(ValueError):
        es.settling(RUN[short], carrier(4.8e9, time=RUN[short]))


def write_run(folder, high=(4.6e9, 0.05, 20e-9), low=(2.3e9, -0.05, 40e-9), seconds=(90.5, 40.25)):
    for mode, (frequency, offset, tau) in ((1, high), (0, low)):
        np.savetxt(folder / f"enable_m{mode}.txt", np.column_stack([RUN, carrier(frequency, offset, tau)]))
    lines = ["Doing analysis at TEMP = 27.000000"]
    lines += [f"Total analysis time (seconds) = {value}" for value in seconds]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def figures(capsys, folder):
    assert es.main([str(folder)]) == 0
    lines = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    return {name: float(value) for name, value in lines}


@pytest.mark.parametrize("slow", ["high", "low"])
def test_each_mode_keeps_its_own_figures(tmp_path, capsys, slow):
    taus = {"high": 20e-9, "low": 20e-9}
    taus[slow] = 40e-9
    write_run(tmp_path, high=(4.6e9, 0.05, taus["high"]), low=(2.3e9, -0.05, taus["low"]))
    values = figures(capsys, tmp_path)
    fast = "low" if slow == "high" else "high"
    assert values[f"{slow}_settle_ns"] == pytest.approx(exponential_settle(0.05, 40e-9) * 1e9, abs=0.5)
    assert values[f"{fast}_settle_ns"] == pytest.approx(exponential_settle(0.05, 20e-9) * 1e9, abs=0.5)
    assert values["high_settled_ghz"] == pytest.approx(4.6, rel=1e-4)
    assert values["low_settled_ghz"] == pytest.approx(2.3, rel=1e-4)
    assert values["analysis_cpu_s"] == pytest.approx(130.8, abs=0.1)


def test_a_dead_oscillator_fails_with_its_own_message(tmp_path):
    write_run(tmp_path)
    np.savetxt(tmp_path / "enable_m0.txt", np.column_stack([RUN, 1e-3 * np.ones_like(RUN)]))
    with pytest.raises(SystemExit, match="low mode: the oscillator does not start"):
        es.main([str(tmp_path)])


def test_an_unsettled_run_fails_with_its_own_message(tmp_path):
    write_run(tmp_path, high=(4.6e9, 0.05, 150e-9))
    with pytest.raises(SystemExit, match="high mode: no settled stretch"):
        es.main([str(tmp_path)])


def test_a_carrier_in_the_other_mode_fails(tmp_path):
    write_run(tmp_path, high=(2.4e9, 0.05, 20e-9))
    with pytest.raises(SystemExit, match="outside its mode"):
        es.main([str(tmp_path)])


def test_missing_or_garbled_inputs_fail(tmp_path):
    write_run(tmp_path)
    (tmp_path / "run.log").write_text("Total analysis time (seconds) = 90.5\n")
    with pytest.raises(ValueError):
        es.main([str(tmp_path)])
    write_run(tmp_path)
    np.savetxt(tmp_path / "enable_m1.txt", np.column_stack([RUN, RUN, RUN]))
    with pytest.raises(ValueError):
        es.main([str(tmp_path)])
    write_run(tmp_path)
    os.remove(tmp_path / "enable_m0.txt")
    with pytest.raises(OSError):
        es.main([str(tmp_path)])


def test_a_time_step_too_coarse_for_the_carrier_fails(tmp_path):
    write_run(tmp_path)
    coarse = np.arange(0, 300e-9, 5e-12)
    np.savetxt(tmp_path / "enable_m1.txt", np.column_stack([coarse, carrier(4.6e9, time=coarse)]))
    with pytest.raises(SystemExit, match="time steps a cycle"):
        es.main([str(tmp_path)])
