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


HOT_LOG = ("xeq: simulating\nleak_fa = 57.362\ncx_ff = 5966.4\nc_restore_ff = 72.535\n"
           "x_eq_free_mv = -4.3389\nx_eq_normal_mv = -7.5021\n")


def test_read_xeq_lowest_computed(tmp_path):
    print("checking the 62.5 Hz equilibrium from the free one less the leakage's share")
    log = tmp_path / "command.log"
    log.write_text(HOT_LOG)
    value, how = model_records.read_xeq_lowest(log)
    assert how == "computed"
    assert value == pytest.approx(-4.3389 - 57.362 / (62.5 * 72.535) * 1e3)
    assert value == pytest.approx(-16.992, abs=1e-3)


def test_read_xeq_lowest_printed(tmp_path):
    print("checking that the rate's own figure is taken once xeq prints it")
    log = tmp_path / "command.log"
    log.write_text(HOT_LOG + "x_eq_62hz_mv = -16.5\n")
    assert model_records.read_xeq_lowest(log) == (-16.5, "printed")


@pytest.mark.parametrize("old, new", [
    ("c_restore_ff = 72.535\n", ""),
    ("leak_fa = 57.362", "leak_fa = 57.3.62"),
    ("c_restore_ff = 72.535", "c_restore_ff = 0"),
    ("x_eq_free_mv = -4.3389\n", "x_eq_free_mv = -4.3389\nx_eq_free_mv = -4.3\n"),
    ("x_eq_normal_mv = -7.5021", "x_eq_62hz_mv = nan mV"),
])
def test_read_xeq_lowest_fails(tmp_path, old, new):
    print(f"checking that {new!r} in place of {old!r} gives no equilibrium")
    log = tmp_path / "command.log"
    log.write_text(HOT_LOG.replace(old, new))
    with pytest.raises(ValueError):
        model_records.read_xeq_lowest(log)


def test_read_xeq_lowest_missing_log(tmp_path):
    print("checking that a missing xeq log fails")
    with pytest.raises(OSError):
        model_records.read_xeq_lowest(tmp_path / "none.log")


def fake_model(end_s, x_mv):
    """A stand-in for the model that records x settling to x_mv and keeps its run."""
    asked = {}

    def run(model, folder, parameters, run):
        asked.update(run)
        time = np.linspace(0.0, end_s, 2001)
        x = 1e-3 * x_mv * (1 - np.exp(-time / 1.5))
        output = 4e-3 * (1 - np.exp(-time / 0.6))
        return time, output, x
    return run, asked


# Leakage that puts x 17 mV below vx at 62.5 Hz
HOT = dict(PARAMETERS, i_leak_p=170e-15, i_leak_n=170e-15)


def test_lowest_record(monkeypatch, capsys):
    print("checking the lowest setting's record: its run, its end and the xeq difference")
    run, asked = fake_model(10.0, -17.0)
    monkeypatch.setattr(model_records, "run_model", run)
    result = model_records.lowest(HOT, -16.0)
    assert asked["corner"] == 3 and asked["test"] == 0 and asked["stop_s"] >= 8
    assert result["x_final_mv"] == pytest.approx(-17.0)
    end = np.linspace(0.0, 10.0, 2001)[-201:]
    assert result["x_end_mv"] == pytest.approx(float(np.mean(-17.0 * (1 - np.exp(-end / 1.5)))))
    assert result["offset_end_mv"] == pytest.approx(float(np.mean(4 * (1 - np.exp(-end / 0.6)))))
    assert result["xeq_difference_mv"] == pytest.approx(result["x_end_mv"] + 16.0)
    assert result["xeq_difference_mv"] == pytest.approx(-0.97, abs=0.01)
    assert result["x_over_10mv_s"] == pytest.approx(-1.5 * np.log(1 - 10 / 17.0), abs=0.01)
    printed = capsys.readouterr().out
    assert "x_end_62hz_mv = -16.97\n" in printed and "x_eq_62hz_mv = -16\n" in printed


def test_lowest_record_cut_short_fails(monkeypatch):
    print("checking that a record that stops before its length fails")
    run, _ = fake_model(6.0, -17.0)
    monkeypatch.setattr(model_records, "run_model", run)
    with pytest.raises(ValueError):
        model_records.lowest(HOT, -16.0)


def test_lowest_needs_its_parameters(tmp_path, monkeypatch, capsys):
    print("checking that the records stop without the ff_hot parameters")
    log = tmp_path / "command.log"
    log.write_text(HOT_LOG)
    monkeypatch.setattr(model_records, "PARAMETERS_HOT", tmp_path / "params_ff_hot.txt")
    monkeypatch.setattr(model_records, "WORK", tmp_path / "records")
    assert model_records.main(["lowest", "--xeq-hot", str(log)]) == 1
    assert not (tmp_path / "records").exists()
    assert "params_ff_hot.txt" in capsys.readouterr().err


def test_period_means():
    print("checking that a ripple at the feedback rate averages out over each period")
    time = np.arange(0, 1.0, 1e-4)
    ripple = np.where((time % 0.016) < 0.002, -0.14, 0.02)
    ends, means = model_records.period_means(time, 8.0 + ripple, 0.016)
    assert len(ends) == 62 and ends[0] == pytest.approx(0.016)
    assert means == pytest.approx(np.full(62, 8.0), abs=2e-3)


def test_period_means_too_short_fails():
    print("checking that a record shorter than a period fails")
    with pytest.raises(ValueError):
        model_records.period_means(np.linspace(0, 0.01, 11), np.zeros(11), 0.016)
