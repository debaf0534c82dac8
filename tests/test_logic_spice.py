"""Tests of the routed logic's transistor-level netlist"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import logic_spice  # noqa: E402
from scripts import assert_fails, run_script  # noqa: E402

CELLS = {
    "sky130_fd_sc_hd__inv_1": (["A", "VGND", "VNB", "VPB", "VPWR", "Y"], [
        "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"]),
    "sky130_fd_sc_hd__buf_1": (["A", "VGND", "VNB", "VPB", "VPWR", "X"], [
        "X0 VGND A n VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"]),
}

VERILOG = """module crusa_ctrl (a, y);
 input a;
 output y;
 wire \\n[1] ;
 sky130_fd_sc_hd__inv_1 _1_ (.A(a), .Y(\\n[1] ));
 sky130_fd_sc_hd__buf_1 _2_ (.A(\\n[1] ), .X(y));
endmodule
"""

SPEF = """*C_UNIT 1 FF
*NAME_MAP
*1 a
*2 n[1]
*D_NET *1 0.5
*D_NET *2 2.25
"""


def test_spice_name():
    print("checking that escaped and bracketed nets become plain nodes")
    assert logic_spice.spice_name("\\n[1] ") == "n_1"
    assert logic_spice.spice_name("clk") == "clk"


def test_joined_and_its_failure():
    print("checking continuations and comments, and a continuation with no line before it")
    assert logic_spice.joined("a b\n* note\n+ c\n\nd") == ["a b  c", "d"]
    with pytest.raises(ValueError):
        logic_spice.joined("+ c\nd")


def test_read_spef_known_answer():
    print("checking each net's capacitance through the name map")
    caps = logic_spice.read_spef(SPEF)
    assert caps["a"] == pytest.approx(0.5e-15)
    assert caps["n[1]"] == pytest.approx(2.25e-15)


@pytest.mark.parametrize("text", ["*NAME_MAP\n*1 a\n*D_NET *1 0.5\n", "*C_UNIT 1 FF\n"])
def test_read_spef_fails(text):
    print("checking that a SPEF without a unit or a net gives nothing")
    with pytest.raises(ValueError):
        logic_spice.read_spef(text)


def test_routed_known_answer():
    print("checking the routed netlist's cells, pins and lumped capacitances")
    text, used = logic_spice.routed(VERILOG, CELLS, logic_spice.read_spef(SPEF))
    lines = text.splitlines()
    assert lines[0] == ".subckt crusa_ctrl_routed a y vddd vssd"
    assert "X_1_ a vssd vssd vddd vddd n_1 sky130_fd_sc_hd__inv_1" in lines
    assert "X_2_ n_1 vssd vssd vddd vddd y sky130_fd_sc_hd__buf_1" in lines
    assert "Cw1 n_1 vssd 2.2500e-15" in lines
    assert used == {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"}


@pytest.mark.parametrize("verilog", [
    VERILOG.replace("buf_1 _2_", "buf_8 _2_"),
    VERILOG.replace(".A(\\n[1] ), ", ""),
    VERILOG.replace("endmodule", " assign y = a;\nendmodule"),
])
def test_routed_fails(verilog):
    print("checking that an unknown cell, an open input or an assign gives no netlist")
    with pytest.raises(ValueError):
        logic_spice.routed(verilog, CELLS, {})


def test_sizes_and_cards():
    print("checking the device sizes and one size's model cards with its own parameters")
    sizes = logic_spice.device_sizes(CELLS, {"sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__buf_1"})
    assert sizes == [("sky130_fd_pr__nfet_01v8", "w=650000u", "l=150000u"),
                     ("sky130_fd_pr__pfet_01v8_hvt", "w=1e+06u", "l=150000u")]
    listing = ("  2794 : m.xsize1.msky130_fd_pr__pfet_01v8_hvt d1 0 0 0 xsize1:phighvt_model "
               "l=    1.5e-01     w=    1.0e+00     nf=    1.0e+00     delvto=  -1.4e-02\n")
    instances = logic_spice.expanded_instances(listing)
    assert instances == {1: ("phighvt_model", [("l", "1.5e-01"), ("w", "1.0e+00"),
                                               ("nf", "1.0e+00"), ("delvto", "-1.4e-02")])}
    body = [".param l = 1 w = 1 nf = 1 swx_nrds = {361*nf/w+1489}",
            ".model phighvt_model.1 pmos rsh = {swx_nrds} toxe = {4e-9/sw_ratio} x = {l*w}"]
    cards = logic_spice.model_cards(body, "phighvt_model", 1, instances[1][1])
    assert cards == [".model s1_phighvt_model.1 pmos rsh = {1850.0} toxe = {4e-9/sw_ratio} x = {0.15*1.0}"]
    with pytest.raises(ValueError):
        logic_spice.model_cards(body, "nshort_model", 1, instances[1][1])


def test_command_fails_without_the_kit(tmp_path):
    print("checking that the command fails without PDK_ROOT")
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    assert_fails(run_script("logic_spice.py", str(tmp_path), env=environment))
