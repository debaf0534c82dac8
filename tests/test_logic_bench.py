"""Tests of the logic bench's command"""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run(tmp_path, **environment):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work"), **environment)
    result = subprocess.run(["bash", str(ROOT / "benches" / "logic" / "run.sh")], cwd=ROOT,
                            env=env, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def count_lines(stdout):
    return [line for line in stdout.splitlines() if line.startswith("failures = ")]


def test_clean_logic_passes(tmp_path):
    print("running both testbenches on the logic as committed")
    result = run(tmp_path)
    assert result.returncode == 0
    assert count_lines(result.stdout) == ["failures = 0"]


def test_missing_compiler_fails(tmp_path):
    print("running with a compiler that always fails")
    result = run(tmp_path, IVERILOG="false")
    assert result.returncode != 0
    assert count_lines(result.stdout) == []


def test_garbled_output_fails(tmp_path):
    print("running with a simulator that prints no count")
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "vvp"
    fake.write_text("#!/bin/sh\necho 'logic phases: finished with some failures'\n")
    fake.chmod(0o755)
    result = run(tmp_path, PATH=f"{tools}:{os.environ['PATH']}")
    assert result.returncode != 0
    assert count_lines(result.stdout) == []


def test_counts_are_summed(tmp_path):
    print("running with a simulator that prints 3 failures for phases and 40 for reset")
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "vvp"
    fake.write_text("#!/bin/sh\n"
                    "case \"$2\" in\n"
                    "  *phases.vvp) echo 'logic phases: finished with 3 failures' ;;\n"
                    "  *reset.vvp) echo 'logic reset: finished with 40 failures' ;;\n"
                    "esac\n")
    fake.chmod(0o755)
    result = run(tmp_path, PATH=f"{tools}:{os.environ['PATH']}")
    assert result.returncode == 0
    assert count_lines(result.stdout) == ["failures = 43"]
