"""Tests of the steady state of x's common mode"""

import os
import stat
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import xeq  # noqa: E402
from scripts import assert_fails, run_script  # noqa: E402


def settle(start, share, level, transfers, drift=0.0):
    """x after some transfers, each pulling it by a share toward level, with a drift between."""
    value = start
    for _ in range(transfers):
        value += share * (level - value) - drift
    return value


@pytest.mark.parametrize("level", [0.05, -0.012])
def test_equilibrium_known_answer(level):
    print(f"checking an equilibrium of {level * 1e3:g} mV with a share of 0.004 a transfer")
    first = (0.0, settle(0.0, 0.004, level, 7), 7)
    second = (0.032, settle(0.032, 0.004, level, 12), 12)
    found, share = xeq.equilibrium(first, second)
    assert found == pytest.approx(level, abs=1e-7)
    assert share == pytest.approx(0.004, rel=1e-5)


def test_equilibrium_in_both_orders():
    print("checking that the windows may come in either order")
    first = (0.001, settle(0.001, 0.01, 0.02, 7), 7)
    second = (0.04, settle(0.04, 0.01, 0.02, 12), 12)
    assert xeq.equilibrium(first, second)[0] == pytest.approx(0.02, abs=1e-7)
    assert xeq.equilibrium(second, first)[0] == pytest.approx(0.02, abs=1e-7)


@pytest.mark.parametrize("first, second", [
    ((0.01, 0.012, 7), (0.01, 0.013, 12)),
    ((0.0, 0.001, 7), (0.03, 0.05, 12)),
    ((0.0, 0.001, 0), (0.03, 0.031, 12)),
])
def test_equilibrium_fails(first, second):
    print(f"checking that {first} and {second} give no equilibrium")
    with pytest.raises(ValueError):
        xeq.equilibrium(first, second)


def test_window_at_known_answer():
    print("checking a window read off the line through two points")
    assert xeq.window_at(0.02, (0.0, 100.0), (0.04, 60.0)) == pytest.approx(80.0)
    assert xeq.window_at(-0.01, (0.04, 60.0), (0.0, 100.0)) == pytest.approx(110.0)
    with pytest.raises(ValueError):
        xeq.window_at(0.0, (0.01, 1.0), (0.01, 2.0))


def transient_prints(level, share, drift_per_transfer, lo, hi):
    """The transient deck's figures for a known equilibrium and known windows."""
    start_1, start_2 = 0.0, 0.03
    return {
        "ea_uv": start_1 * 1e6,
        "eb_uv": settle(start_1, share, level, 7, drift_per_transfer) * 1e6,
        "ec_uv": start_2 * 1e6,
        "ed_uv": settle(start_2, share, level, 12, drift_per_transfer) * 1e6,
        "span_a_us": 437.5, "span_b_us": 1187.5,
        "win_lo_a_mv": lo[0], "win_lo_c_mv": lo[1],
        "win_hi_a_mv": hi[0], "win_hi_c_mv": hi[1],
    }


@pytest.mark.parametrize("lo, hi, smallest", [
    ((60.0, 90.0), (200.0, 170.0), 60.0 + 30.0 * 0.01 / 0.03),
    ((200.0, 230.0), (70.0, 40.0), 70.0 - 30.0 * 0.01 / 0.03),
])
def test_steady_state_without_leakage(lo, hi, smallest):
    print("checking the figures of a known equilibrium, smaller window first one way then the other")
    transient = transient_prints(0.01, 0.004, 0.0, lo, hi)
    leak = {"leak_p_fa": 0.0, "leak_n_fa": 0.0, "cx_p_ff": 6000.0, "cx_n_ff": 6000.0}
    figures = xeq.steady_state(transient, leak)
    assert figures["x_eq_test_mv"] == pytest.approx(10.0, abs=1e-3)
    assert figures["x_eq_normal_mv"] == pytest.approx(10.0, abs=1e-3)
    assert figures["c_restore_ff"] == pytest.approx(6000 * 0.004 / 0.996, rel=1e-4)
    assert figures["win_eq_mv"] == pytest.approx(smallest, abs=1e-3)


def test_steady_state_with_leakage():
    print("checking that leakage out of x lowers the equilibrium by I/(f C)")
    capacitance = 6000e-15
    current = 60e-15
    share = 0.004
    restoring = share * capacitance / (1 - share)

    # Leakage in the windows, at 16 kHz in window one and about 11 kHz on average in two
    transient = transient_prints(0.01, share, 0.0, (60.0, 90.0), (200.0, 170.0))
    drift = current / capacitance
    transient["eb_uv"] -= drift * transient["span_a_us"]
    transient["ed_uv"] -= drift * transient["span_b_us"]
    leak = {"leak_p_fa": 59.0, "leak_n_fa": 61.0, "cx_p_ff": 5900.0, "cx_n_ff": 6100.0}
    figures = xeq.steady_state(transient, leak)
    assert figures["x_eq_free_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["x_eq_test_mv"] == pytest.approx(10.0 - 1e3 * current / (4000 * restoring),
                                                    abs=0.01)
    assert figures["x_eq_normal_mv"] == pytest.approx(10.0 - 1e3 * current / (250 * restoring),
                                                      abs=0.01)
    assert figures["x_eq_normal_mv"] == pytest.approx(10.0 - 9.96, abs=0.005)
    assert figures["x_eq_1khz_mv"] == pytest.approx(10.0 - 9.96 / 4, abs=0.005)
    assert figures["x_eq_500hz_mv"] == pytest.approx(10.0 - 9.96 / 2, abs=0.005)
    assert figures["x_eq_62hz_mv"] == pytest.approx(10.0 - 9.96 * 4, abs=0.02)


def test_steady_state_needs_capacitance():
    print("checking that a zero capacitance of x gives no figure")
    transient = transient_prints(0.01, 0.004, 0.0, (60.0, 90.0), (200.0, 170.0))
    leak = {"leak_p_fa": 1.0, "leak_n_fa": 1.0, "cx_p_ff": 0.0, "cx_n_ff": 0.0}
    with pytest.raises(ValueError):
        xeq.steady_state(transient, leak)


def test_read_figures_fails_on_a_missing_figure():
    print("checking that a log without a figure gives none")
    with pytest.raises(ValueError):
        xeq.read_figures("leak_p_fa = 1.0\nleak_n_fa = 1.0\ncx_p_ff = 6000\n", xeq.LEAK_FIGURES)


def test_command_fails_without_its_folders(tmp_path):
    print("checking that the command fails without signoff's variables")
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = run_script("xeq.py", env=environment)
    assert_fails(result)


def test_command_fails_when_ngspice_fails(tmp_path):
    print("checking that a crashed simulation gives no figure")
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\necho 'leak_p_fa = 1.0'\nexit 1\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    header = tmp_path / "header.sp"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text("* empty\n")
    environment = dict(os.environ, PATH=f"{fake.parent}:{os.environ['PATH']}",
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
                       SIGNOFF_DIR=str(tmp_path / "work"))
    result = run_script("xeq.py", env=environment)
    assert_fails(result)
