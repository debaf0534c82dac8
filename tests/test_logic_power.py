"""Tests of the logic's power figures"""

import pytest

from scripts import assert_fails, figures, garble, run_script
from test_flow_figures import CASES

REPORT = CASES / "power_tt.rpt"


def run(report):
    return run_script("logic_power.py", report)


def copy(tmp_path):
    path = tmp_path / "power.rpt"
    path.write_text(REPORT.read_text())
    return path


def test_known_report():
    print("checking the figures of a routed design's power report")
    result = run(REPORT)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert figures(result.stdout) == pytest.approx({
        "p_logic_nw": 240.34, "p_sequential_nw": 100.563, "p_clock_nw": 108.617,
        "p_combinational_nw": 29.242, "p_leakage_nw": 1.917}, abs=0.006)


def test_unannotated_pins_fail(tmp_path):
    print("checking that pins without simulated activity stop the script")
    path = copy(tmp_path)
    text = path.read_text().replace("unannotated     0\nUnannotated pins:\n",
                                    "unannotated     2\nUnannotated pins:\n _412_/A\n _412_/Y\n")
    path.write_text(text)
    assert_fails(run(path))


def test_report_without_simulation_fails(tmp_path):
    print("checking that a report with no activity from the simulation stops the script")
    path = copy(tmp_path)
    garble(path, 0, "user         1606")
    assert_fails(run(path))


def test_unlisted_pins_fail(tmp_path):
    print("checking that a count of unannotated pins that its list does not match stops the script")
    path = copy(tmp_path)
    garble(path, 1, "unannotated     1")
    assert_fails(run(path))


@pytest.mark.parametrize("line, text", [
    (3, "Group Internal Switching"),
    (6, "Sequential           9.5331e-08 5.2320e-09 8.3065e-10"),
    (6, "Sequential           9.5331e-08 5.2320e-09 8.3065e-10 2.0139e-07  42.2%"),
    (7, "Combinational        1.0581e-08 1.8661e-08 -9.3383e-10 3.0176e-08  12.6%"),
    (8, "Clock                6.9619e-08 nan 1.5244e-10 1.0877e-07  45.3%"),
    (8, "Combinational        1.0581e-08 1.8661e-08 9.3383e-10 3.0176e-08  12.6%"),
    (9, "Macro                1.0000e-08 0.0000e+00 0.0000e+00 1.0000e-08   4.0%"),
    (12, "Total                1.7553e-07 6.2891e-08 1.9169e-09 4.8068e-07 100.0%"),
    (12, ""),
    (13, "power lost"),
])
def test_garbled_report_fails(tmp_path, line, text):
    print(f"checking that report line {line} as {text!r} stops the script")
    path = copy(tmp_path)
    garble(path, line, text)
    assert_fails(run(path))


def test_missing_report_fails(tmp_path):
    print("checking that a missing report stops the script")
    assert_fails(run(tmp_path / "none.rpt"))


def test_empty_report_fails(tmp_path):
    print("checking that an empty report stops the script")
    path = tmp_path / "power.rpt"
    path.write_text("")
    assert_fails(run(path))
