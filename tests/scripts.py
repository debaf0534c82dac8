"""Helpers for the tests of the measurement scripts"""

import subprocess
import sys
from pathlib import Path

TOOLS = Path(__file__).resolve().parents[1] / "tools"


def write_wave(path, time, value, header=True):
    """A record in wrdata's layout, with or without a header line."""
    with open(path, "w") as handle:
        if header:
            handle.write("time value\n")
        for t, v in zip(time, value):
            handle.write(f"{t:.9e} {v:.9e}\n")


def garble(path, line, text):
    """Replace one line of a record."""
    lines = path.read_text().splitlines()
    lines[line] = text
    path.write_text("\n".join(lines) + "\n")


def run_script(name, *args, env=None):
    return subprocess.run([sys.executable, str(TOOLS / name), *map(str, args)],
                          capture_output=True, text=True, env=env)


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, _, number = line.partition(" = ")
        found[name] = float(number)
    return found


def assert_fails(result):
    """A failed run exits non-zero and prints no figure."""
    print(result.stderr)
    assert result.returncode != 0
    assert "=" not in result.stdout
