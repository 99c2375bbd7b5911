"""scripts/schematic_compare.sh: a redrawn schematic matches its old netlist, a changed one does not."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "schematic_compare.sh"
CELL = "loop_filter"


@pytest.fixture
def repo(tmp_path):
    for tool in ("xschem", "netgen", "git"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is missing")
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / f"{CELL}.sch", tmp_path / "cells")
    env = dict(os.environ, HOME=str(tmp_path), GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@t",
               GIT_COMMITTER_NAME="t", GIT_COMMITTER_EMAIL="t@t")
    for cmd in (["git", "init", "-q"], ["git", "add", "cells"], ["git", "commit", "-qm", "cell"]):
        subprocess.run(cmd, cwd=tmp_path, env=env, check=True)
    return tmp_path, env


def compare(repo):
    path, env = repo
    return subprocess.run([str(SCRIPT), CELL], cwd=path, env=env, capture_output=True, text=True)


def test_unchanged_schematic_matches(repo):
    run = compare(repo)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "match uniquely" in run.stdout and "no property errors" in run.stdout


def test_changed_size_fails(repo):
    sch = repo[0] / "cells" / f"{CELL}.sch"
    text = sch.read_text()
    edited = text.replace(" W=", " W=1", 1)
    assert edited != text
    sch.write_text(edited)
    run = compare(repo)
    assert run.returncode == 1
    assert "property errors" in run.stdout and "no property errors" not in run.stdout


def test_changed_connection_fails(repo):
    sch = repo[0] / "cells" / f"{CELL}.sch"
    text = sch.read_text()
    label = next(line for line in text.splitlines(keepends=True)
                 if line.startswith("C {devices/lab_pin.sym}") and "lab=vss}" in line)
    edited = text.replace(label, label.replace("lab=vss}", "lab=vdd}"), 1)
    assert edited != text
    sch.write_text(edited)
    assert compare(repo).returncode == 1


def test_missing_schematic_fails(repo):
    (repo[0] / "cells" / f"{CELL}.sch").unlink()
    run = compare(repo)
    assert run.returncode == 2
    assert "missing" in run.stderr


def test_changed_port_order_fails(repo):
    sch = repo[0] / "cells" / f"{CELL}.sch"
    text = sch.read_text()
    port = next(line for line in text.splitlines(keepends=True) if "{name=p1 " in line)
    edited = text.replace(port, "", 1) + port
    sch.write_text(edited)
    run = compare(repo)
    assert run.returncode == 1
    assert "port order differs" in run.stdout
