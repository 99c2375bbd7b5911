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
