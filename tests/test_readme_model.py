import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def readme_model_commands():
    text = (ROOT / "README.md").read_text()
    section = text.split("\n## Model\n", 1)[1].split("\n## ", 1)[0]
    blocks = re.findall(r"```\n(.*?)```", section, re.S)
    assert blocks, "README: no command block under Model"
    return [line for line in blocks[0].splitlines() if line.strip()]


def test_readme_model_command_runs(tmp_path):
    # the README's commands, run as written in a copy of the sources
    for folder in ("rtl", "model", "examples"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    commands = readme_model_commands()
    output = ""
    for command in commands:
        result = subprocess.run(command, shell=True, cwd=tmp_path, capture_output=True, text=True)
        assert result.returncode == 0, f"{command}: {result.stdout}{result.stderr}"
        output += result.stdout
    lock = re.search(r"lock after ([0-9.]+) us", output)
    count = re.search(r"LO edges in (\d+) reference cycles: (\d+) \(N = (\d+)\)", output)
    assert lock and float(lock.group(1)) < 20
    assert count and int(count.group(2)) == int(count.group(1)) * int(count.group(3))
