import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

PUMPS = dict(ip={1: [(0.5, 150e-6, 150e-6), (1.3, 160e-6, 160e-6)], 2: [(0.5, 240e-6, 240e-6), (1.3, 240e-6, 240e-6)]},
             ii=[(0.5, 60e-6, 60e-6), (1.3, 60e-6, 60e-6)])


def run(slope_p, slope_i, static=10e-12):
    return dict(slope_p=slope_p, slope_i=slope_i, static_error_s=static, prop_charge_c=-2e-15)


def figures_of(transfer):
    figures, slopes, balanced = model_bench.slope_figures(PUMPS, transfer, 0.9)
    assert balanced == all(result is not None for result in transfer.values())
    return dict(figures), slopes


def test_ratios_use_each_trim_current_at_vcm():
    figures, slopes = figures_of({1: run(310e-6, 66e-6), 2: run(360e-6, 72e-6, 14e-12)})
    assert figures["ip_trim1_ua"] == pytest.approx(155.0)
    assert figures["slope_ratio_prop_trim1"] == pytest.approx(2.0)
    assert figures["slope_ratio_prop_trim2"] == pytest.approx(1.5)
    assert figures["slope_int_ua"] == pytest.approx(69.0)
    assert figures["slope_ratio_int"] == pytest.approx(1.2)
    assert figures["static_error_ps"] == pytest.approx(12.0)
    assert figures["charge_slope_ratio"] == pytest.approx(2.0)
    assert slopes == dict(slope_p={1: 310e-6, 2: 360e-6}, slope_i=pytest.approx(69e-6),
                          static_error_s=pytest.approx(12e-12))


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ratio_in_either_order(order):
    trims = [1, 2][::order]
    transfer = {trims[0]: run(170.5e-6, 63e-6), trims[1]: run(240e-6 * 1.25, 66e-6)}
    figures, _ = figures_of(transfer)
    expected = max(170.5 / 155, 300 / 240 if trims[1] == 2 else 300 / 155, 66 / 60)
    assert figures["charge_slope_ratio"] == pytest.approx(expected)
    # cp_int worst of all
    figures, _ = figures_of({1: run(155e-6, 63e-6), 2: run(240e-6, 84e-6)})
    assert figures["charge_slope_ratio"] == pytest.approx(1.4)


def test_a_run_without_balance_leaves_out_the_row_and_writes_the_currents():
    transfer = {1: run(310e-6, 66e-6), 2: None}
    figures, slopes = figures_of(transfer)
    assert "charge_slope_ratio" not in figures
    assert "static_error_ps" not in figures
    assert "slope_int_ua" not in figures
    assert figures["slope_ratio_prop_trim1"] == pytest.approx(2.0)
    assert slopes == dict(slope_p={1: pytest.approx(155e-6), 2: pytest.approx(240e-6)}, slope_i=pytest.approx(60e-6))


# CHARGE TABLES
def table_run(static, slope_p, slope_i, offset_p=-2e-15, levels=(-20e-12, -5e-12, 10e-12, 25e-12)):
    table = [(error, offset_p + slope_p * (error - static), slope_i * (error - static)) for error in levels]
    return dict(run(slope_p, slope_i, static), table=table)


def test_charge_tables_are_the_runs_less_the_model_charge():
    # 240 uA both ways at trim 2 and 60 uA for cp_int, 80 ps of reset overlap
    tables = model_bench.charge_tables(PUMPS, {2: table_run(12e-12, 300e-6, 75e-6)}, 80e-12, 0.9)
    assert sorted(tables["qp"]) == [2]
    for (error, qp), (_, qi) in zip(tables["qp"][2], tables["qi"]):
        nominal = 240e-6 * error            # equal up and down currents, so the overlap cancels
        assert qp == pytest.approx(-2e-15 + 300e-6 * (error - 12e-12) - nominal, abs=1e-21)
        assert qi == pytest.approx(75e-6 * (error - 12e-12) - 60e-6 * error, abs=1e-21)
    # the model's cp_int nets qi plus its table's charge, zero at the transistors' static error
    errors = [error for error, _ in tables["qi"]]
    net = [qi + 60e-6 * error for error, qi in tables["qi"]]
    assert charge_transfer_zero(errors, net) == pytest.approx(12e-12)


def charge_transfer_zero(errors, charges):
    return model_bench.charge_transfer.zero_crossing(list(zip(errors, charges)))


@pytest.mark.parametrize("order", [1, -1])
def test_qi_is_the_mean_of_the_runs_in_either_order(order):
    runs = [table_run(10e-12, 300e-6, 70e-6), table_run(14e-12, 190e-6, 80e-6)]
    trims = [1, 2][::order]
    tables = model_bench.charge_tables(PUMPS, dict(zip(trims, runs)), 80e-12, 0.9)
    first = model_bench.charge_tables(PUMPS, {trims[0]: runs[0]}, 80e-12, 0.9)["qi"]
    second = model_bench.charge_tables(PUMPS, {trims[1]: runs[1]}, 80e-12, 0.9)["qi"]
    assert [qi for _, qi in tables["qi"]] == pytest.approx([(a[1] + b[1]) / 2 for a, b in zip(first, second)])
    assert sorted(tables["qp"]) == [1, 2]


def test_charge_tables_from_runs_at_other_levels_fail():
    runs = {1: table_run(10e-12, 300e-6, 70e-6), 2: table_run(10e-12, 300e-6, 70e-6, levels=(-20e-12, 10e-12))}
    with pytest.raises(model_bench.BenchError, match="charge tables"):
        model_bench.charge_tables(PUMPS, runs, 80e-12, 0.9)


# WINDOW EDGES
@pytest.mark.parametrize("late, early", [(133.6e-12, 91.4e-12), (91.4e-12, 133.6e-12)])
def test_window_asymmetry_known_answer_in_either_order(late, early):
    assert model_bench.window_asymmetry_pct(late, early) == pytest.approx(37.51, abs=0.01)


def test_window_asymmetry_of_equal_edges_is_zero_and_a_bad_edge_fails():
    assert model_bench.window_asymmetry_pct(100e-12, 100e-12) == 0
    assert model_bench.window_asymmetry_pct(110e-12, 90e-12) == pytest.approx(20.0)
    for late, early in ((0.0, 100e-12), (100e-12, -5e-12), (float("nan"), 100e-12)):
        with pytest.raises(model_bench.BenchError):
            model_bench.window_asymmetry_pct(late, early)
