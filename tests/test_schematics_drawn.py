"""Every leaf schematic is drawn with wires, not joined by net labels alone."""
from pathlib import Path

import pytest

CELLS = sorted((Path(__file__).resolve().parents[1] / "cells").glob("*.sch"))


def counts(path):
    lines = path.read_text().splitlines()
    devices = sum(line.startswith("C {sky130_fd_pr/") for line in lines)
    wires = sum(line.startswith("N ") for line in lines)
    labels = sum(line.startswith(("C {devices/lab_pin.sym}", "C {devices/lab_wire.sym}")) for line in lines)
    return devices, wires, labels


def test_every_cell_is_listed():
    assert len(CELLS) == 13


@pytest.mark.parametrize("path", CELLS, ids=lambda path: path.stem)
def test_cell_is_drawn_with_wires(path):
    devices, wires, labels = counts(path)
    assert devices > 0
    assert wires >= 2 * devices, f"{path.name}: {wires} wires for {devices} devices"
    assert labels < 3 * devices, f"{path.name}: {labels} net labels for {devices} devices"


def test_label_grid_fails(tmp_path):
    grid = tmp_path / "grid.sch"
    grid.write_text("\n".join(["C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1}"]
                              + [f"C {{devices/lab_pin.sym}} 20 {y} 0 0 {{name=l{y} lab=n{y}}}" for y in range(4)]))
    devices, wires, labels = counts(grid)
    assert (devices, wires, labels) == (1, 0, 4)
    assert wires < 2 * devices and labels >= 3 * devices
