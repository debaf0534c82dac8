"""Tests of the crossing runs' reading of signoff sim"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import crossings  # noqa: E402

MET = """\
cmsense ss_cold_fastrc: cm_gain_ns=2.4546, cm_offset_mv=-2.5265, cm_error_mv=15.017
row cm_sense_linearity, met on the schematic: 15.0169 mV (at most 20) at ss_cold_fastrc
Not a sign-off. Schematic of crusa_bias; runs in build/crossings/x/spec
"""

MISSED = """\
cmsense tt_vddd_low: cm_gain_ns=2.4181, cm_error_mv=14.183
row cm_sense_linearity, met on the schematic: 14.18322 mV (at most 20) at tt_vddd_low
row tight, missed on the schematic: 14.18322 mV (at most 1) at tt_vddd_low
"""

CRASHED = """\
cmsense tt_vddd_low: ngspice: Fatal error: DC Transfer Function: Voltage source named "v1" is not in the circuit
row cm_sense_linearity, not measured: 1 of 1 runs gave no value: at tt_vddd_low
"""

EXPECTED = [("cm_sense_linearity", "cm_error_mv")]


def test_met_run():
    print("checking that a met run gives its figures and no problem")
    figures, rows = crossings.parse(MET, "cmsense", "ss_cold_fastrc")
    assert figures["cm_error_mv"] == pytest.approx(15.017)
    assert figures["cm_offset_mv"] == pytest.approx(-2.5265)
    assert rows["cm_sense_linearity"]["status"] == "met"
    assert crossings.problems(figures, rows, EXPECTED) == []


def test_missed_row_is_a_result():
    print("checking that a missed row is read as a result")
    figures, rows = crossings.parse(MISSED, "cmsense", "tt_vddd_low")
    assert rows["tight"]["status"] == "missed"
    assert crossings.problems(figures, rows, EXPECTED + [("tight", "cm_error_mv")]) == []


def test_crash_is_a_problem():
    print("checking that a crashed run gives no figure")
    figures, rows = crossings.parse(CRASHED, "cmsense", "tt_vddd_low")
    assert figures == {}
    assert crossings.problems(figures, rows, EXPECTED)


@pytest.mark.parametrize("text", ["", MET.replace("cm_error_mv=15.017", "cm_error_mv=x"),
                                  MET.replace("row cm_sense_linearity", "row other")])
def test_unread_figure_is_a_problem(text):
    print(f"checking that {text[:40]!r} is not a result")
    figures, rows = crossings.parse(text, "cmsense", "ss_cold_fastrc")
    assert crossings.problems(figures, rows, EXPECTED)


def test_other_corner_is_not_read():
    print("checking that figures of another corner are not taken")
    figures, _ = crossings.parse(MET, "cmsense", "ff_hot_lowv")
    assert figures is None
