import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = ROOT / "tests" / "cases" / "model_params_nominal.txt"

WINDOW_TB = """\
`timescale 1ps/1fs
module window_tb;
  logic up = 0, dn = 0, clk_ctl = 0;
  wire out_of_window;
  real width_ps;
  string side;

  phase_window_model window (.up(up), .dn(dn), .clk_ctl(clk_ctl), .out_of_window(out_of_window));

  initial begin
    if (!$value$plusargs("width_ps=%f", width_ps)) $fatal(1, "window_tb: +width_ps is required");
    if (!$value$plusargs("side=%s", side)) $fatal(1, "window_tb: +side is required");
    wait (window.params.ready);
    #1000;
    if (side == "late") begin up = 1; #(width_ps); dn = 1; end
    else begin dn = 1; #(width_ps); up = 1; end
    #100;
    up = 0;
    dn = 0;
    #1000;
    $display("violations = %0d", window.violations);
    $finish;
  end
endmodule
"""


@pytest.fixture(scope="module")
def window_tb(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    folder = tmp_path_factory.mktemp("window_tb")
    source = folder / "window_tb.sv"
    source.write_text(WINDOW_TB)
    binary = folder / "window_tb.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-o", str(binary), "-s", "window_tb",
                            str(ROOT / "model" / "model_params.sv"), str(ROOT / "model" / "phase_window_model.sv"),
                            str(source)], capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    return binary


def edges_file(tmp_path, late, early):
    text = NOMINAL.read_text()
    text = text.replace("window_late_s 100e-12", f"window_late_s {late}")
    text = text.replace("window_early_s 100e-12", f"window_early_s {early}")
    path = tmp_path / f"window_{late}_{early}.txt"
    path.write_text(text)
    return path


def violations(binary, params_path, side, width_ps):
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={params_path}", f"+side={side}",
                             f"+width_ps={width_ps}"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return int(result.stdout.split("violations = ")[1].split()[0])


# EACH SIDE ITS OWN EDGE
@pytest.mark.parametrize("late, early", [("120e-12", "80e-12"), ("80e-12", "120e-12")])
def test_each_side_trips_at_its_own_edge(window_tb, tmp_path, late, early):
    path = edges_file(tmp_path, late, early)
    for side, edge in (("late", float(late) * 1e12), ("early", float(early) * 1e12)):
        assert violations(window_tb, path, side, edge - 5) == 0
        assert violations(window_tb, path, side, edge + 5) == 1


def test_a_100_ps_error_trips_only_the_narrower_side(window_tb, tmp_path):
    path = edges_file(tmp_path, "120e-12", "80e-12")
    assert violations(window_tb, path, "late", 100) == 0
    assert violations(window_tb, path, "early", 100) == 1
    swapped = edges_file(tmp_path, "80e-12", "120e-12")
    assert violations(window_tb, swapped, "late", 100) == 1
    assert violations(window_tb, swapped, "early", 100) == 0


# BAD FILES
@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("window_early_s 100e-12\n", ""), "missing scalar keys"),
    (lambda text: text.replace("window_late_s 100e-12", "window_late_s early"), "unknown line"),
    (lambda text: text.replace("window_late_s 100e-12", "window_s 100e-12"), "unknown line"),
    (lambda text: text.replace("window_early_s 100e-12", "window_early_s -100e-12"), "must be positive"),
])
def test_a_missing_or_garbled_edge_fails(window_tb, tmp_path, edit, message):
    path = tmp_path / "bad.txt"
    path.write_text(edit(NOMINAL.read_text()))
    result = subprocess.run(["vvp", "-n", str(window_tb), f"+params={path}", "+side=late", "+width_ps=50"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stdout + result.stderr
