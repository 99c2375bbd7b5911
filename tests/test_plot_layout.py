import os
import struct
import subprocess

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
SCRIPT = os.path.join(ROOT, "scripts", "plot_layout.py")

# A 2 um by 1 um cell with one shape on metal1 and one on poly.
WRITE_GDS = """
import sys
import klayout.db as db
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell("probe")
cell.shapes(layout.layer(68, 20)).insert(db.DBox(0, 0, 2.0, 1.0))
cell.shapes(layout.layer(66, 20)).insert(db.DBox(0.5, 0.2, 0.65, 0.8))
layout.write(sys.argv[1])
"""


@pytest.fixture
def python_exe():
    path = os.environ.get("PYTHON_EXE", "")
    assert path and os.access(path, os.X_OK), "PYTHON_EXE must name a Python with the klayout module"
    check = subprocess.run([path, "-c", "import klayout.db, klayout.lay"], capture_output=True, text=True)
    assert check.returncode == 0, f"{path} has no klayout module: {check.stderr}"
    return path


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    assert head[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", head[16:24])


def test_plots_a_small_cell(python_exe, tmp_path):
    gds, png = tmp_path / "probe.gds", tmp_path / "probe.png"
    subprocess.run([python_exe, "-c", WRITE_GDS, str(gds)], check=True)
    run = subprocess.run([python_exe, SCRIPT, str(gds), str(png)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert "probe, 2.00 um x 1.00 um" in run.stdout
    width, height = png_size(png)
    assert width == 800
    # frame of 2.12 um by 1.18 um (title band and margins)
    assert abs(height - 800 * 1.18 / 2.12) <= 2


def test_missing_gds_fails(python_exe, tmp_path):
    run = subprocess.run([python_exe, SCRIPT, str(tmp_path / "none.gds"), str(tmp_path / "none.png")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "no such file" in run.stderr
    assert not (tmp_path / "none.png").exists()


def test_unreadable_gds_fails(python_exe, tmp_path):
    gds = tmp_path / "text.gds"
    gds.write_text("not a layout\n")
    run = subprocess.run([python_exe, SCRIPT, str(gds), str(tmp_path / "text.png")], capture_output=True, text=True)
    assert run.returncode != 0
    assert "unreadable" in run.stderr
