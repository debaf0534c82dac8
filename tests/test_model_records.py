"""Tests of the model records' arithmetic"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_records  # noqa: E402

PARAMETERS = {"c_in": 6.0e-12, "c_f": 0.59e-12, "c_xb": 0.01e-12, "c_ccl": 12e-15,
              "c_p": 4e-15, "c_m": 64e-15, "q_inj_p": 0.3e-15, "q_inj_n": 0.5e-15,
              "i_leak_p": 50e-15, "i_leak_n": 30e-15, "vcm": 0.76, "vx": 0.52}


def test_gain():
    print("checking the midband gain from C_in over the feedback side")
    assert model_records.gain(PARAMETERS) == pytest.approx(10.0)


def test_x_final():
    print("checking where x settles once the transfers and the leakage carry no net charge")
    expected = 1e3 * (4e-15 * 0.24 + 0.4e-15 - 40e-15 / 250) / 80e-15
    assert model_records.x_final_mv(PARAMETERS) == pytest.approx(expected)
    assert model_records.x_final_mv(PARAMETERS) == pytest.approx(15.0)


def test_x_final_leakage_falls_with_rate():
    print("checking that the leakage's share shrinks as the feedback rate rises")
    slow = model_records.x_final_mv(PARAMETERS, 62.5)
    fast = model_records.x_final_mv(PARAMETERS, 4000.0)
    assert slow == pytest.approx(1e3 * (1.36e-15 - 40e-15 / 62.5) / 80e-15)
    assert fast > 15.0 > slow


def test_read_xeq(tmp_path):
    print("checking that the xeq figures are read from a log, and a log without them fails")
    log = tmp_path / "command.log"
    log.write_text("xeq: simulating\nx_eq_test_mv = 0.651\nx_eq_normal_mv = -7.88\n")
    assert model_records.read_xeq(log) == -7.88
    log.write_text("x_eq_test_mv = 0.651\n")
    with pytest.raises(ValueError):
        model_records.read_xeq(log)


def test_settle_time():
    print("checking the settling time of a decaying record")
    time = np.linspace(0, 10, 10001)
    value = 80 * (1 - np.exp(-time / 2))
    found = model_records.settle_time(time, value, 80.0, 1.0)
    assert found == pytest.approx(-2 * np.log(1 / 80), abs=2e-3)


def test_settle_time_needs_a_settled_end():
    print("checking that a record still outside its tolerance at the end fails")
    time = np.linspace(0, 1, 101)
    with pytest.raises(ValueError):
        model_records.settle_time(time, 70 * time, 80.0, 1.0)


def test_settle_time_of_a_settled_record():
    print("checking that a record inside its tolerance throughout settles at its start")
    time = np.linspace(0, 1, 11)
    assert model_records.settle_time(time, np.full(11, 80.2), 80.0, 1.0) == 0.0
