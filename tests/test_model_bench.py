"""Tests of the model bench's own arithmetic"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_bench  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "model_core.spice"
UNIT = 10e-15
FEMTO = 1e-15

# Capacitances of tests/cases/model_core.spice at a 10 fF unit, from its lines
KNOWN = {"c_in": 41.5, "c_f": 20.75, "c_xb": 0.3, "c_a": 11.2, "c_b": 34.5, "c_ccl": 10.3}


@pytest.mark.parametrize("side", ["p", "n"])
def test_capacitances_known_answer(side):
    print(f"checking side {side} of the small extraction against its known capacitances")
    units, wires = model_bench.read_core(CASE.read_text())
    found = model_bench.side_capacitances(units, wires, side, UNIT)
    for name, value in KNOWN.items():
        assert found[name] == pytest.approx(value * FEMTO, rel=1e-9), name


def test_averaged_capacitances():
    print("checking that the two sides are averaged")
    units, wires = model_bench.read_core(CASE.read_text())
    found = model_bench.core_capacitances(units, wires, UNIT)
    assert found["c_in"] == pytest.approx(KNOWN["c_in"] * FEMTO, rel=1e-9)
    assert found["c_b"] == pytest.approx(KNOWN["c_b"] * FEMTO, rel=1e-9)


def test_tail_devices():
    print("checking that the PMOS tail units are named in either terminal order")
    names = model_bench.tail_devices(CASE.read_text())
    assert len(names) == 2
    assert names[0].startswith("@m.xcore.x") and names[0].endswith(".msky130_fd_pr__pfet_01v8[id]")


def garbled(text, old, new):
    assert old in text
    return text.replace(old, new, 1)


@pytest.mark.parametrize("old, new", [
    ("Cw0 xp inp 2e-15", "Cw0 xp inp 2e-1x5"),
    ("Cw0 xp inp 2e-15", "Cw0 xp inp"),
    ("Cw0 xp inp 2e-15", "R0 xp inp 2e3"),
    ("X0 xp inp sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15",
     "X0 xp inp sky130_fd_pr__cap_mim_m3_1 l=4.3 w=2.15"),
    ("X0 xp inp sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15",
     "X0 xp sky130_fd_pr__cap_mim_m3_1 l=2.15 w=2.15"),
    (".ends crusa_core", ""),
    (".subckt crusa_core", ".subckt crusa_other"),
])
def test_garbled_extraction_fails(old, new):
    print(f"checking that {new!r} in place of {old!r} stops the reading")
    text = garbled(CASE.read_text(), old, new)
    with pytest.raises(ValueError):
        model_bench.read_core(text)


def test_missing_capacitor_fails():
    print("checking that a side without C_C stops the reading")
    text = "\n".join(line for line in CASE.read_text().splitlines()
                     if not ("xsafrn_cc xsafrn_cl sky130" in line))
    units, wires = model_bench.read_core(text)
    model_bench.side_capacitances(units, wires, "p", UNIT)
    with pytest.raises(ValueError):
        model_bench.side_capacitances(units, wires, "n", UNIT)


def bench_environment(monkeypatch, tmp_path, netlist):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    print("checking that a missing netlist stops the bench")
    bench_environment(monkeypatch, tmp_path, tmp_path / "none.spice")
    with pytest.raises(SystemExit) as stop:
        model_bench.main([])
    assert stop.value.code != 0
    assert "none.spice" in capsys.readouterr().err


def test_garbled_netlist_fails(tmp_path, monkeypatch, capsys):
    print("checking that a garbled netlist stops the bench before any simulation")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(garbled(CASE.read_text(), "Cw3 xp fbn 2.5e-16", "Cw3 xp fbn 2.5e-16 0"))
    bench_environment(monkeypatch, tmp_path, netlist)
    with pytest.raises(SystemExit) as stop:
        model_bench.main([])
    assert stop.value.code != 0
    assert "Cw3" in capsys.readouterr().err
    assert not (tmp_path / "transistor").exists()


@pytest.mark.parametrize("model, transistor, expected", [
    (15.0, 16.5, 100 * 1.5 / 16.5),
    (16.5, 15.0, 10.0),
    (15.55, 15.55, 0.0),
])
def test_agreement(model, transistor, expected):
    print(f"checking the agreement of {model} Hz against {transistor} Hz")
    assert model_bench.agreement(model, transistor) == pytest.approx(expected)


@pytest.mark.parametrize("model, transistor", [(0.0, 15.0), (15.0, 0.0), (-1.0, 15.0)])
def test_agreement_needs_positive_corners(model, transistor):
    print(f"checking that {model} Hz against {transistor} Hz gives no agreement")
    with pytest.raises(ValueError):
        model_bench.agreement(model, transistor)


def test_read_figures():
    print("checking that ngspice's measures and prints are read once each")
    text = ("q_p                =  1.98e-15 from=  3.9e-05 to=  1.0e-04\n"
            "gm_s = 1.31112e-06\nNote: gm_s is a figure\n")
    assert model_bench.read_figures(text, ["q_p", "gm_s"]) == {"q_p": 1.98e-15, "gm_s": 1.31112e-06}


@pytest.mark.parametrize("text", ["", "gm_s = 1\ngm_s = 2\n", "gm_s = x1\n"])
def test_read_figures_fails(text):
    print(f"checking that {text!r} gives no transconductance")
    with pytest.raises(ValueError):
        model_bench.read_figures(text, ["gm_s"])


def test_parameters_round_trip(tmp_path):
    print("checking that the parameter file reads back what was written")
    path = tmp_path / "params.txt"
    parameters = {"c_in": 6.36e-12, "g_m": 1.31e-6, "vcm": 0.7589}
    model_bench.write_parameters(path, parameters, "tt")
    assert path.read_text().startswith("# Crusa model parameters at tt")
    assert model_bench.read_parameters(path) == pytest.approx(parameters)


def test_garbled_parameters_fail(tmp_path):
    print("checking that a garbled parameter file stops the reading")
    path = tmp_path / "params.txt"
    path.write_text("# header\nc_in = 6.36e-12\ng_m 1.31e-6\n")
    with pytest.raises(ValueError):
        model_bench.read_parameters(path)


@pytest.mark.parametrize("readings", [[15.0, 15.3, 15.15], [15.3, 15.15, 15.0]])
def test_capture_spread(readings):
    print(f"checking the spread of the captures {readings}")
    assert model_bench.capture_spread(readings) == pytest.approx(2.0)


@pytest.mark.parametrize("readings", [[], [15.0], [15.0, 0.0], [-15.0, 15.0]])
def test_capture_spread_fails(readings):
    print(f"checking that {readings} gives no spread")
    with pytest.raises(ValueError):
        model_bench.capture_spread(readings)


@pytest.mark.parametrize("readings", [[15.3, 14.55, 15.0], [14.55, 15.0, 15.3]])
def test_capture_error_takes_the_worst(readings):
    print(f"checking the worst error of {readings} against 15 Hz")
    assert model_bench.capture_error(readings, 15.0) == pytest.approx(3.0)


def test_capture_error_sign():
    print("checking that a reading above the record counts as much as one below it")
    assert model_bench.capture_error([15.6], 15.0) == pytest.approx(4.0)
    assert model_bench.capture_error([14.4], 15.0) == pytest.approx(4.0)


@pytest.mark.parametrize("readings, reference", [([], 15.0), ([15.0], 0.0), ([0.0, 15.0], 15.0)])
def test_capture_error_fails(readings, reference):
    print(f"checking that {readings} against {reference} Hz gives no error")
    with pytest.raises(ValueError):
        model_bench.capture_error(readings, reference)


@pytest.mark.parametrize("step_s", [5.2e-3, 30e-3])
def test_capture_run_covers_its_window(step_s):
    print(f"checking that the run of a step at {step_s * 1e3:g} ms records its whole window")
    run, fit_args = model_bench.capture_run(step_s, 12e-3)
    assert run["test"] == 1 and run["step_s"] == step_s
    assert run["record_from_s"] < step_s
    assert run["stop_s"] > step_s + 12e-3
    assert fit_args == ["--step", f"{step_s:.6g}", "--length", "0.012"]


def test_model_only_runs_no_transistor_step(tmp_path, monkeypatch, capsys):
    print("checking that the model-only bench stops on a garbled netlist before any simulation")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(garbled(CASE.read_text(), "Cw3 xp fbn 2.5e-16", "Cw3 xp fbn 2.5e-16 0"))
    bench_environment(monkeypatch, tmp_path, netlist)
    with pytest.raises(SystemExit) as stop:
        model_bench.main(["--model-only"])
    assert stop.value.code != 0
    assert not (tmp_path / "transistor").exists()
    assert not (tmp_path / "ota").exists()


def synthetic_transfers(c_ccl, c_p, q0_p, q0_n, c_m=50e-15):
    """Transfer charges of the three runs from a known C_C, parasitic and middle node."""
    level = model_bench.TRANSFER_LEVEL
    slope = c_ccl + c_p
    plus = {"q_p": q0_p + slope * level, "q_n": q0_n - slope * level}
    minus = {"q_p": q0_p - slope * level, "q_n": q0_n + slope * level}
    back = (slope + c_m) * model_bench.X_SHIFT
    shifted = {"q_p": q0_p - back, "q_n": q0_n - back}
    return plus, minus, shifted


def known_blocks():
    core = {"c_in": 6.4e-12, "c_f": 0.64e-12, "c_xb": 10e-15, "c_a": 110e-15, "c_b": 1.5e-12,
            "c_ccl": 12e-15}
    ota = {"gm_s": 1.3e-6, "in_over_x": 1.3, "i_re": -2e-9, "i_im": 0.0, "x_re": 1e-3,
           "x_im": 0.0, "o_re": 1.0, "o_im": 0.0, "c_out": 2.5e-12, "f_cm": 2e4,
           "i_sat": 55e-9, "vcm_v": 0.76, "vx_v": 0.52, "i_leak_p": 3e-15, "i_leak_n": -2e-15}
    return core, ota


@pytest.mark.parametrize("c_p", [1e-15, 4e-15])
def test_transfer_slope_known_answer(c_p):
    print(f"checking C_p and the injected charges with C_p at {c_p * 1e15:g} fF")
    core, ota = known_blocks()
    plus, minus, shifted = synthetic_transfers(core["c_ccl"], c_p, 0.3e-15, 0.5e-15)
    found = model_bench.model_parameters(core, ota, plus, minus, shifted, 1.8)
    assert found["c_p"] == pytest.approx(c_p, rel=1e-9)
    assert found["c_m"] == pytest.approx(50e-15, rel=1e-9)
    assert found["q_inj_p"] == pytest.approx(0.3e-15 - c_p * 0.24, rel=1e-9)
    assert found["q_inj_n"] == pytest.approx(0.5e-15 - c_p * 0.24, rel=1e-9)


def test_swapped_transfer_runs_fail():
    print("checking that the transfer runs in the wrong order give no parameters")
    core, ota = known_blocks()
    plus, minus, shifted = synthetic_transfers(core["c_ccl"], 4e-15, 0.3e-15, 0.5e-15)
    with pytest.raises(ValueError):
        model_bench.model_parameters(core, ota, minus, plus, shifted, 1.8)


@pytest.mark.parametrize("c_m", [20e-15, 60e-15])
def test_middle_node_known_answer(c_m):
    print(f"checking the middle node's share with it at {c_m * 1e15:g} fF")
    core, ota = known_blocks()
    plus, minus, shifted = synthetic_transfers(core["c_ccl"], 4e-15, 0.3e-15, 0.5e-15, c_m)
    found = model_bench.model_parameters(core, ota, plus, minus, shifted, 1.8)
    assert found["c_m"] == pytest.approx(c_m, rel=1e-9)
    assert found["c_p"] == pytest.approx(4e-15, rel=1e-9)


def test_x_shift_with_the_wrong_sign_fails():
    print("checking that a run with x moved the wrong way gives no parameters")
    core, ota = known_blocks()
    plus, minus, shifted = synthetic_transfers(core["c_ccl"], 4e-15, 0.3e-15, 0.5e-15)
    mirrored = {side: plus[side] + minus[side] - shifted[side] for side in shifted}
    with pytest.raises(ValueError):
        model_bench.model_parameters(core, ota, plus, minus, mirrored, 1.8)


def test_leakage_is_carried_per_side():
    print("checking that each side's leakage reaches the model with its sign")
    core, ota = known_blocks()
    plus, minus, shifted = synthetic_transfers(core["c_ccl"], 4e-15, 0.3e-15, 0.5e-15)
    found = model_bench.model_parameters(core, ota, plus, minus, shifted, 1.8)
    assert found["i_leak_p"] == pytest.approx(3e-15)
    assert found["i_leak_n"] == pytest.approx(-2e-15)


def ready_s(rate):
    """The model's ready time for a final rate of 2**rate sample periods."""
    return 40e-6 + 2e-3 + 16 * (2 ** rate - 1) * 62.5e-6


@pytest.mark.parametrize("name, code, rate, nominal", [
    ("500hz", 1, 5, 1.98), ("1khz", 2, 4, 3.96), ("62hz", 3, 8, 0.2475)])
def test_setting_runs_step_after_ready(name, code, rate, nominal):
    print(f"checking that the {name} setting's step comes well after its ready and is recorded")
    setting = model_bench.SETTINGS[name]
    assert setting[:2] == (code, nominal)
    run, fit_args = model_bench.setting_run(*setting)
    period = 2 ** rate * 62.5e-6
    assert run["test"] == 0 and run["corner"] == code
    assert run["step_s"] >= ready_s(rate) + 3 * period
    assert run["record_from_s"] < run["step_s"]
    length = float(fit_args[fit_args.index("--length") + 1])
    assert length >= 4 / (2 * math.pi * nominal)
    assert run["stop_s"] > run["step_s"] + length
    spacing = run["record_every"] * 15.625e-6 / run["steps_per_slot"]
    assert spacing <= 0.2e-3


def test_setting_run_known_answer():
    print("checking the run and fit of a setting from its code, corner, step and record")
    run, fit_args = model_bench.setting_run(3, 0.25, 0.3, 3.0, 1, 8)
    assert run == {"test": 0, "corner": 3, "step_s": 0.3, "step_v": 0.02,
                   "stop_s": pytest.approx(3.301), "steps_per_slot": 1, "record_every": 8,
                   "record_from_s": pytest.approx(0.295)}
    assert fit_args == ["--step", "0.3", "--length", "3", "--guess-fhp", "0.25",
                        "--guess-fp", "150"]


@pytest.mark.parametrize("setting", [
    (4, 1.98, 0.05, 0.6, 1, 2), (-1, 1.98, 0.05, 0.6, 1, 2), (1, 0.0, 0.05, 0.6, 1, 2),
    (1, 1.98, 0.6, 0.05, 1, 2), (1, 1.98, 0.0, 0.6, 1, 2)])
def test_setting_run_fails(setting):
    print(f"checking that the setting {setting} gives no run")
    with pytest.raises(ValueError):
        model_bench.setting_run(*setting)
