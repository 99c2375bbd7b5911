import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pump_offset as po  # noqa: E402

PERIOD = 1 / 150e6
STEP = 5e-12
REF_AT = 1e-9
CYCLES = 12
GAIN = 180e-6  # net charge per second of DIV lag, three times Ii


def ramp_edges(time, edges, high=PERIOD / 2, vdd=1.8, rise=100e-12):
    """Pulses that rise through vdd/2 at each edge and fall high seconds later."""
    volts = np.zeros_like(time)
    for edge in edges:
        volts += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - high) / rise + 0.5, 0, 1)
    return vdd * volts


def write_point(folder, index, vi, zero, offsets, sign=1.0, cycles=CYCLES):
    """One vi run: DIV follows REF by offsets[k] in cycle k, and each cycle
    delivers GAIN * (offset - zero) into vi as a 30 ps wide pulse after the edges."""
    time = np.arange(0, REF_AT + (cycles + 0.5) * PERIOD, STEP)
    ref_edges = REF_AT + np.arange(cycles) * PERIOD
    fb_edges = ref_edges + offsets
    current = np.zeros_like(time)
    for edge, offset in zip(ref_edges, offsets):
        width = 30e-12
        shape = np.exp(-0.5 * ((time - edge - 400e-12) / width) ** 2) / (width * np.sqrt(2 * np.pi))
        current += sign * GAIN * (offset - zero) * shape
    # a ringing term that integrates to zero over every cycle
    current += 2e-6 * np.sin(2 * np.pi * time / PERIOD * 3)
    # DIV is a short pulse, as from the divider, so its falling edges are far from REF's
    data = np.column_stack([time, ramp_edges(time, ref_edges), ramp_edges(time, fb_edges, high=0.5e-9), current, np.full_like(time, vi)])
    np.savetxt(os.path.join(folder, f"pump_run{index}"), data, header="time v(ref) v(fb) i(vhold) v(vi)", comments="")


def write_case(folder, zeros, steps=(-12e-12, 9e-12, 2.5e-12), sign=1.0):
    """Three vi points, each with three blocks of three cycles (one to settle,
    two measured) at the given steps from that point's zero."""
    rows = []
    cycles = max(CYCLES, 3 * len(steps) + 3)
    for index, (vi, zero) in enumerate(zip(po.VI_POINTS, zeros), start=1):
        offsets = np.full(cycles, zero + steps[0])
        for block, step in enumerate(steps):
            offset = zero + step
            first = 3 + 3 * block
            offsets[first - 1:first + 2] = offset
            rows.append((vi, REF_AT + (first - 0.75) * PERIOD, REF_AT + (first + 2 - 0.75) * PERIOD))
        write_point(folder, index, vi, zero, offsets, sign, cycles)
    with open(os.path.join(folder, "pump_blocks.txt"), "w") as handle:
        handle.write("vi_v start_s stop_s\n")
        for row in rows:
            handle.write("%g %g %g\n" % row)
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write("q_block             =  1.2e-16 from=  1e-08 to=  2e-08\nTotal elapsed time (seconds) = 18.346 \n")


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def test_known_zero_at_each_vi(tmp_path):
    write_case(tmp_path, (12e-12, -7e-12, 3e-12))
    results = po.measure(str(tmp_path), 1.8)
    assert [results[vi][0] for vi in po.VI_POINTS] == pytest.approx([12e-12, -7e-12, 3e-12], abs=0.3e-12)
    assert results[0.9][1] == pytest.approx(GAIN, rel=0.02)


def test_worst_magnitude_in_either_order(tmp_path, capsys):
    write_case(tmp_path, (-30e-12, 5e-12, 20e-12))
    po.main([str(tmp_path)])
    first = figures(capsys)
    write_case(tmp_path, (20e-12, 5e-12, -30e-12))
    po.main([str(tmp_path)])
    last = figures(capsys)
    assert first["phase_error_ps"] == pytest.approx(30, abs=0.3)
    assert last["phase_error_ps"] == pytest.approx(30, abs=0.3)
    assert first["offset_0p5v_ps"] == pytest.approx(-30, abs=0.3)
    assert last["offset_1p3v_ps"] == pytest.approx(-30, abs=0.3)
    assert first["charge_slope_0p9v_ii"] == pytest.approx(3.0, rel=0.02)
    assert first["run_s"] == pytest.approx(18.3)
    assert first["extrapolated_0p9v_ps"] == pytest.approx(-2.5, abs=0.1)
    assert po.worst([-30e-12, 10e-12]) == po.worst([10e-12, -30e-12]) == pytest.approx(30e-12)


def test_zero_outside_the_blocks_is_extrapolated(tmp_path):
    write_case(tmp_path, (-10e-12, 15e-12, 24e-12), steps=(5e-12, 12e-12, 4e-12))
    results = po.measure(str(tmp_path), 1.8)
    assert results[0.5][0] == pytest.approx(-10e-12, abs=0.3e-12)
    assert results[1.3][0] == pytest.approx(24e-12, abs=0.3e-12)


def test_four_and_five_blocks_are_read_and_six_refused(tmp_path):
    write_case(tmp_path, (30e-12, 10e-12, 2e-12), steps=(-25e-12, -15e-12, 6e-12, 1e-12, -0.5e-12))
    results = po.measure(str(tmp_path), 1.8)
    assert [results[vi][0] for vi in po.VI_POINTS] == pytest.approx([30e-12, 10e-12, 2e-12], abs=0.3e-12)
    write_case(tmp_path, (30e-12, 10e-12, 2e-12), steps=(-25e-12, -15e-12, 6e-12, 1e-12))
    assert po.measure(str(tmp_path), 1.8)[0.5][0] == pytest.approx(30e-12, abs=0.3e-12)
    write_case(tmp_path, (30e-12, 10e-12, 2e-12), steps=(-25e-12, -15e-12, 6e-12, 3e-12, 1e-12, 0.5e-12))
    with pytest.raises(ValueError, match="blocks"):
        po.measure(str(tmp_path), 1.8)


def test_zero_offset_anchors_on_the_last_block():
    # the first two blocks are off the line by a settling error
    offsets = np.array([-20e-12, 10e-12, 4e-12])
    charges = np.array([-2.2e-15, 1.1e-15, 0.2e-15])
    offset, slope = po.zero_offset(offsets, charges)
    assert slope == pytest.approx(0.15e-3, rel=1e-6)
    assert offset == pytest.approx(2.6667e-12, abs=0.001e-12)
    # a partner closer than 3 ps is skipped, and a falling local slope falls back to the fit
    assert po.zero_offset([-20e-12, 5e-12, 4e-12], [-2.2e-15, 0.3e-15, 0.2e-15])[1] == pytest.approx(1e-4)
    assert po.zero_offset([-20e-12, 8e-12, 4e-12], [-2.2e-15, 0.1e-15, 0.2e-15])[1] == pytest.approx(np.polyfit([-20, 8, 4], [-2.2e-3, 0.1e-3, 0.2e-3], 1)[0])


def test_zero_offset_prefers_a_settled_partner():
    # blocks 1 and 2 read 0.5 fC high, blocks 3 to 5 lie on a line of 0.2 fC/ps through 3 ps
    line = lambda x: 0.2e-3 * (x - 3e-12)
    offsets = np.array([-5e-12, 9e-12, 6e-12, 1.5e-12, 3.5e-12])
    charges = np.array([line(x) for x in offsets]) + np.array([0.5e-15, 0.5e-15, 0, 0, 0])
    offset, slope = po.zero_offset(offsets, charges)
    assert slope == pytest.approx(0.2e-3, rel=1e-6)
    assert offset == pytest.approx(3e-12, abs=0.001e-12)
    # the settled partner of least charge, whichever comes first
    swapped = po.zero_offset(offsets[[0, 1, 3, 2, 4]], charges[[0, 1, 3, 2, 4]])
    assert swapped == pytest.approx((offset, slope))
    # a settled block under 1 ps away is skipped for an early one 3 ps or more away
    offset, slope = po.zero_offset([-5e-12, 9e-12, 4e-12, 3.5e-12], [charges[0], charges[1], line(4e-12), line(3.5e-12)])
    assert slope == pytest.approx((line(3.5e-12) - charges[0]) / 8.5e-12, rel=1e-6)


def test_zero_offset_refuses_a_search_that_did_not_converge():
    with pytest.raises(ValueError, match="converge"):
        po.zero_offset([0.0, 10e-12, 20e-12], [1e-15, 2e-15, 3e-15])


def test_charge_falling_with_lag_is_refused(tmp_path):
    write_case(tmp_path, (5e-12, 5e-12, 5e-12), sign=-1.0)
    with pytest.raises(ValueError, match="does not rise"):
        po.measure(str(tmp_path), 1.8)


def test_missing_run_fails(tmp_path):
    write_case(tmp_path, (5e-12, 5e-12, 5e-12))
    os.remove(tmp_path / "pump_run2")
    with pytest.raises(OSError):
        po.measure(str(tmp_path), 1.8)


def test_garbled_blocks_fail(tmp_path):
    write_case(tmp_path, (5e-12, 5e-12, 5e-12))
    with open(tmp_path / "pump_blocks.txt", "a") as handle:
        handle.write("0.9 oops 1e-7\n")
    with pytest.raises(ValueError):
        po.measure(str(tmp_path), 1.8)
    (tmp_path / "pump_blocks.txt").write_text("vi start stop\n0.5 1e-8 2e-8\n")
    with pytest.raises(ValueError, match="header"):
        po.measure(str(tmp_path), 1.8)


def test_a_missing_block_fails(tmp_path):
    write_case(tmp_path, (5e-12, 5e-12, 5e-12))
    lines = (tmp_path / "pump_blocks.txt").read_text().splitlines()
    (tmp_path / "pump_blocks.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="blocks"):
        po.measure(str(tmp_path), 1.8)


def test_nan_in_a_run_fails(tmp_path):
    write_case(tmp_path, (5e-12, 5e-12, 5e-12))
    path = tmp_path / "pump_run1"
    lines = path.read_text().splitlines()
    lines[500] = "nan nan nan nan nan"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        po.measure(str(tmp_path), 1.8)


def test_vi_not_held_fails(tmp_path):
    write_case(tmp_path, (5e-12, 5e-12, 5e-12))
    path = tmp_path / "pump_run3"
    data = np.loadtxt(path, skiprows=1)
    data[:, 4] = np.linspace(1.2, 1.4, len(data))
    np.savetxt(path, data, header="time v(ref) v(fb) i(vhold) v(vi)", comments="")
    with pytest.raises(ValueError, match="not held"):
        po.measure(str(tmp_path), 1.8)


def test_window_with_the_wrong_edge_count_fails(tmp_path):
    write_case(tmp_path, (5e-12, 5e-12, 5e-12))
    time, ref, fb, current, _ = np.loadtxt(tmp_path / "pump_run1", skiprows=1).T
    with pytest.raises(ValueError, match="REF edges"):
        po.block_point(time, ref, fb, current, 1.8, 20e-9, 20e-9 + 2.4 * PERIOD)
    with pytest.raises(ValueError, match="DIV edge"):
        po.block_point(time, ref, np.zeros_like(fb), current, 1.8, 20e-9, 20e-9 + 2 * PERIOD)


def test_run_time_is_read_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Total analysis time (seconds) = 3.5\nTotal elapsed time (seconds) = 21.07 \n")
    assert po.run_seconds(log) == pytest.approx(21.07)
    log.write_text("Total analysis time (seconds) = 3.5\n")
    with pytest.raises(ValueError, match="elapsed"):
        po.run_seconds(log)
    log.write_text("Total elapsed time (seconds) = 21.07\nTotal elapsed time (seconds) = 9.1\n")
    with pytest.raises(ValueError, match="elapsed"):
        po.run_seconds(log)
    log.write_text("Total elapsed time (seconds) = n/a\n")
    with pytest.raises(ValueError):
        po.run_seconds(log)


def test_missing_run_log_fails(tmp_path):
    write_case(tmp_path, (5e-12, 5e-12, 5e-12))
    os.remove(tmp_path / "run.log")
    with pytest.raises(OSError):
        po.main([str(tmp_path)])


def test_ringing_current_keeps_the_block_charge():
    # 3 uA plus 7 uA of ringing that changes sign at every step, with the
    # window edges halfway through 100 ps steps
    edges = 1e-9 + np.arange(4) * PERIOD
    fine = np.concatenate([edge + np.arange(-200e-12, 200e-12, 2e-12) for edge in edges])
    time = np.union1d(np.arange(0, 4 * PERIOD, 100e-12), fine)
    current = np.full_like(time, 3e-6) + 7e-6 * (-1.0) ** np.arange(len(time))
    ref = ramp_edges(time, edges, rise=40e-12)
    fb = ramp_edges(time, edges + 5e-12, high=0.5e-9, rise=40e-12)
    start = 1e-9 + 0.25 * PERIOD + 50e-12
    offset, charge = po.block_point(time, ref, fb, current, 1.8, start, start + 2 * PERIOD)
    assert offset == pytest.approx(5e-12, abs=0.1e-12)
    assert charge == pytest.approx(3e-6 * PERIOD, abs=0.01e-15)


def test_zero_offset_uses_the_settled_pair_of_the_search():
    # the early blocks read 0.4 fC high, the deck stops once a block is near zero
    # with a settled partner 2 ps away, at a slope of 1 Ii per ps
    line = lambda x: 0.06e-3 * (x + 6e-12)
    offsets = np.array([-15e-12, -5e-12, -5.4e-12, -7.4e-12])
    charges = np.array([line(x) for x in offsets]) + np.array([0.4e-15, 0.4e-15, 0, 0])
    offset, slope = po.zero_offset(offsets, charges)
    assert slope == pytest.approx(0.06e-3, rel=1e-6)
    assert offset == pytest.approx(-6e-12, abs=0.001e-12)
    # a last block splitting a settled pair 1.5 ps apart takes the line through the three
    offsets = np.array([-15e-12, -5e-12, -5.4e-12, -6.9e-12, -6.2e-12])
    charges = np.array([line(x) for x in offsets]) + np.array([0.4e-15, 0.4e-15, 0, 0, 0])
    assert po.zero_offset(offsets, charges) == pytest.approx((-6e-12, 0.06e-3), rel=1e-6)
    # settled blocks whose charge falls with lag are refused
    with pytest.raises(ValueError, match="does not rise"):
        po.zero_offset(offsets, -charges)
    # a settled pair that is nowhere near zero charge is refused
    with pytest.raises(ValueError, match="converge"):
        po.zero_offset(offsets, charges + 0.6e-15)
