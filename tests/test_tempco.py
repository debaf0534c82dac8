"""Tests of the temperature spread script"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import tempco  # noqa: E402


@pytest.mark.parametrize("corners", [[15.0, 16.5], [16.5, 15.0]])
def test_spread_known_answer(corners):
    print(f"checking the spread of {corners} in this order")
    assert tempco.spread(corners) == pytest.approx(1.1)


def test_spread_needs_two_corners():
    print("checking that one corner gives no spread")
    with pytest.raises(ValueError):
        tempco.spread([16.0])


def test_spread_rejects_a_zero_corner():
    print("checking that a zero corner gives no spread")
    with pytest.raises(ValueError):
        tempco.spread([0.0, 16.0])


def test_read_figure():
    print("checking that the fit's figure is read among other lines")
    text = "fhp_hz = 15.73\nfp_hz = 150.5\n"
    assert tempco.read_figure(text, "fhp_hz") == pytest.approx(15.73)
    assert tempco.read_figure(text, "fp_hz") == pytest.approx(150.5)


@pytest.mark.parametrize("text", ["", "fp_hz = 150\n", "fhp_hz = 1x5\n",
                                  "fhp_hz = 15\nfhp_hz = 16\n"])
def test_read_figure_fails(text):
    print(f"checking that {text!r} gives no figure")
    with pytest.raises(ValueError):
        tempco.read_figure(text, "fhp_hz")


def test_expand_inlines_includes(tmp_path):
    print("checking that includes are inlined and the logic is pointed at its link")
    (tmp_path / "inner.spice").write_text(
        '.model ctl d_cosim sim_args=["$ROOT/build/crusa_ctrl.vvp"]\n')
    (tmp_path / "deck.sp").write_text("title\n.include inner.spice\n.end\n")
    lines = tempco.expand(tmp_path / "deck.sp", "crusa_ctrl.vvp")
    assert lines == ["title", '.model ctl d_cosim sim_args=["crusa_ctrl.vvp"]', ".end"]


def test_missing_header_fails(tmp_path, monkeypatch):
    print("checking that a missing header stops the run")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as stop:
        tempco.main([])
    assert stop.value.code != 0
