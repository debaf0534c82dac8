"""Tests of the flow's figure script"""

import sys
from pathlib import Path

import pytest

from scripts import assert_fails, figures, garble, run_script

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import flow_figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"
CORNERS = [CASES / "corner_slow.txt", CASES / "corner_fast.txt"]


def run(drc, log, *corners):
    return run_script("flow_figures.py", "--drc", drc, "--route-log", log, *corners)


def test_clean_route_known_answer():
    print("checking the figures of a clean route at both corners")
    result = run(CASES / "drc_clean.rpt", CASES / "route_clean.log", *CORNERS)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert figures(result.stdout) == pytest.approx(
        {"violations": 0, "setup_slack_ns": 19.4031, "hold_slack_ns": 0.1456})


def test_open_route_counts_every_violation():
    print("checking that a route left after one iteration counts its 15 violations")
    result = run(CASES / "drc_open.rpt", CASES / "route_open.log", *CORNERS)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert figures(result.stdout)["violations"] == 15


def test_limits_and_antennas_add_up(tmp_path):
    print("checking that slew, capacitance and fanout count at each corner, antennas once")
    slow = tmp_path / "slow.txt"
    fast = tmp_path / "fast.txt"
    slow.write_text(CORNERS[0].read_text().replace("slew_violations = 0", "slew_violations = 2")
                    .replace("antenna_violations = 0", "antenna_violations = 1"))
    fast.write_text(CORNERS[1].read_text().replace("fanout_violations = 0", "fanout_violations = 3")
                    .replace("antenna_violations = 0", "antenna_violations = 1"))
    result = run(CASES / "drc_open.rpt", CASES / "route_open.log", slow, fast)
    print(result.stdout, result.stderr)
    assert figures(result.stdout)["violations"] == 15 + 2 + 3 + 1


def test_worst_corner_wins():
    print("checking that each slack is the worst of the corners")
    corners = [flow_figures.read_corner(path.read_text()) for path in CORNERS]
    found = flow_figures.figures(0, corners)
    assert found["setup_slack_ns"] == pytest.approx(19.403059264)
    assert found["hold_slack_ns"] == pytest.approx(0.145597816)
    assert flow_figures.figures(0, corners[::-1]) == found


@pytest.mark.parametrize("missing", ["drc", "log", "corner"])
def test_missing_file_fails(tmp_path, missing):
    print(f"checking that a missing {missing} file stops the script")
    paths = {"drc": CASES / "drc_clean.rpt", "log": CASES / "route_clean.log",
             "corner": CORNERS[1]}
    paths[missing] = tmp_path / "none"
    assert_fails(run(paths["drc"], paths["log"], CORNERS[0], paths["corner"]))


def test_report_against_log_fails():
    print("checking that a clean report with an open route's log stops the script")
    assert_fails(run(CASES / "drc_clean.rpt", CASES / "route_open.log", *CORNERS))


def test_log_without_count_fails(tmp_path):
    print("checking that a route log with no count stops the script")
    log = tmp_path / "route.log"
    log.write_text("[INFO DRT-0195] Start 0th optimization iteration.\n")
    assert_fails(run(CASES / "drc_clean.rpt", log, *CORNERS))


def test_garbled_report_fails(tmp_path):
    print("checking that a garbled DRC report stops the script")
    drc = tmp_path / "drc.rpt"
    drc.write_text((CASES / "drc_open.rpt").read_text())
    garble(drc, 3, "bbox lost")
    assert_fails(run(drc, CASES / "route_open.log", *CORNERS))


@pytest.mark.parametrize("line, text", [
    (0, "setup_slack_ns = "),
    (1, "hold_slack_ns = 1e+30"),
    (1, "hold_slack_ns = nan"),
    (2, "slew_violations = 1.5"),
    (3, "capacitance_violations = -1"),
    (4, "fanout = 0"),
    (5, "setup_slack_ns = 19.4"),
    (5, ""),
])
def test_garbled_corner_fails(tmp_path, line, text):
    print(f"checking that corner line {line} as {text!r} stops the script")
    corner = tmp_path / "corner.txt"
    corner.write_text(CORNERS[0].read_text())
    garble(corner, line, text)
    assert_fails(run(CASES / "drc_clean.rpt", CASES / "route_clean.log", corner, CORNERS[1]))
