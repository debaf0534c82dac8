"""Tests of the corner fit"""

import sys

import numpy as np
import pytest
from scipy import signal
from scipy.optimize import curve_fit

from scripts import TOOLS, assert_fails, figures, garble, run_script, write_wave

sys.path.insert(0, str(TOOLS))
from fit_corner import fit as tool_fit, window_means  # noqa: E402

STEP = 5.2e-3
LENGTH = 12e-3


def run(path, *args):
    return run_script("fit_corner.py", path, "--step", STEP, "--length", LENGTH, *args)


def fit(path, *args):
    """The figures of a run that must succeed."""
    result = run(path, *args)
    print(result.stdout + result.stderr)
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def record_times(seed, stop=STEP + LENGTH, density=1.25e6):
    """Unevenly spaced times from 0 to stop, with the step's corner and the end."""
    rng = np.random.default_rng(seed)
    inner = rng.uniform(0, stop, int(density * stop))
    return np.unique(np.concatenate([[0.0, STEP, stop], inner]))


def response(time, numerator, denominator, amplitude=0.2, offset=0.01):
    """Response of a rational H(s) to an impulse at STEP, summed over its distinct poles."""
    residues, poles, _ = signal.residue(numerator, denominator)
    delay = np.clip(time - STEP, 0, None)
    shape = np.real(np.exp(np.outer(delay, poles)) @ residues)
    return np.where(time >= STEP, offset + amplitude * shape, offset)


def corner_model(f_hp, f_p, f_amp=None, direct=0.0):
    w_hp, w_p = 2 * np.pi * f_hp, 2 * np.pi * f_p
    numerator, denominator = [1, w_p], [1, w_p * (1 + direct), w_hp * w_p]
    if f_amp:
        w_amp = 2 * np.pi * f_amp
        numerator = np.polymul(numerator, [w_amp])
        denominator = np.polymul(denominator, [1, w_amp])
    return numerator, denominator


def noisy_record(path, seed, numerator, denominator, amplitude=0.2, noise=0.2e-3):
    time = record_times(seed)
    value = response(time, numerator, denominator, amplitude)
    value += np.random.default_rng(seed + 100).normal(0, noise, len(time))
    write_wave(path, time, value, header=seed % 2 == 0)


@pytest.mark.parametrize("f_hp, f_p, guess_order", [
    (16, 200, "right"), (16, 200, "swapped"),
    (16, 100, "right"), (16, 100, "swapped"),
    (16, 45, "right"), (16, 45, "swapped"),
    (12, 150, "right"), (20, 150, "swapped"),
])
def test_known_corners(tmp_path, f_hp, f_p, guess_order):
    guess_fhp, guess_fp = (16, 150) if guess_order == "right" else (150, 16)
    print(f"checking f_hp {f_hp} Hz and f_p {f_p} Hz within 1 %, with 0.2 mV noise "
          f"and guesses {guess_fhp} Hz and {guess_fp} Hz")
    path = tmp_path / "step.txt"
    noisy_record(path, f_hp + f_p, *corner_model(f_hp, f_p))
    found = fit(path, "--guess-fhp", guess_fhp, "--guess-fp", guess_fp)
    assert found["fhp_hz"] == pytest.approx(f_hp, rel=0.01)
    assert found["fp_hz"] == pytest.approx(f_p, rel=0.01)
    assert found["direct_pct"] == pytest.approx(0, abs=0.5)


@pytest.mark.parametrize("direct, seed", [(-0.02, 21), (0.02, 22), (-0.04, 23)])
def test_direct_part(tmp_path, direct, seed):
    print(f"checking f_hp 15 Hz within 0.5 %, f_p 185 Hz within 1 % and a direct part of "
          f"{100 * direct:g} % within 0.3 %, with 0.2 mV noise")
    path = tmp_path / "step.txt"
    noisy_record(path, seed, *corner_model(15, 185, direct=direct))
    found = fit(path)
    assert found["fhp_hz"] == pytest.approx(15, rel=0.005)
    assert found["fp_hz"] == pytest.approx(185, rel=0.01)
    assert found["direct_pct"] == pytest.approx(100 * direct, abs=0.3)


def test_direct_part_biases_the_tied_zero(tmp_path):
    print("checking that the zero tied to the second pole misreads f_hp 15 Hz by over 2 % "
          "with a direct part of -2 %, and the fit does not")
    path = tmp_path / "step.txt"
    noisy_record(path, 24, *corner_model(15, 185, direct=-0.02))
    time, value = np.loadtxt(path, skiprows=1, unpack=True)
    centres, means = window_means(time, value, STEP + 0.2e-3, STEP + LENGTH, 2000)
    tied = tool_fit(centres - STEP, means, [(16, 150), (150, 16)], False)
    print(f"the tied zero reads {np.exp(tied.x[0]) / (2 * np.pi):.4g} Hz")
    assert abs(np.exp(tied.x[0]) / (2 * np.pi) / 15 - 1) > 0.02
    assert fit(path)["fhp_hz"] == pytest.approx(15, rel=0.005)


def test_window_length_does_not_move_the_corner(tmp_path):
    print("checking that 12 ms and 40 ms of f_hp 15 Hz, f_p 185 Hz and a -1.5 % direct "
          "part read within 0.3 % of each other")
    path = tmp_path / "step.txt"
    time = record_times(25, stop=STEP + 40e-3, density=2e5)
    write_wave(path, time, response(time, *corner_model(15, 185, direct=-0.015)))
    short = fit(path)["fhp_hz"]
    long = figures(run_script("fit_corner.py", path, "--step", STEP, "--length", 40e-3).stdout)
    assert long["fhp_hz"] == pytest.approx(short, rel=0.003)


def test_zero_far_from_the_second_pole_fails(tmp_path):
    print("checking that a direct part of -20 % fails")
    path = tmp_path / "step.txt"
    noisy_record(path, 26, *corner_model(15, 185, direct=-0.2))
    assert_fails(run(path))


def test_double_pole(tmp_path):
    print("checking f_hp 16 Hz and f_p 64 Hz, a double pole, within 1 %")
    time = record_times(19)
    grid = np.linspace(0, LENGTH, 120001)
    shape = signal.impulse(corner_model(16, 64), T=grid)[1]
    value = np.where(time >= STEP, 0.01 + 0.2 * np.interp(time - STEP, grid, shape), 0.01)
    value += np.random.default_rng(20).normal(0, 0.2e-3, len(time))
    path = tmp_path / "step.txt"
    write_wave(path, time, value)
    found = fit(path)
    assert found["fhp_hz"] == pytest.approx(16, rel=0.01)
    assert found["fp_hz"] == pytest.approx(64, rel=0.01)


def test_amplifier_bandwidth_is_skipped(tmp_path):
    print("checking f_hp 16 Hz within 1 % and f_p 150 Hz within 5 % "
          "behind a 5 kHz amplifier pole")
    path = tmp_path / "step.txt"
    noisy_record(path, 3, *corner_model(16, 150, f_amp=5e3))
    found = fit(path)
    assert found["fhp_hz"] == pytest.approx(16, rel=0.01)
    assert found["fp_hz"] == pytest.approx(150, rel=0.05)


def test_negative_step(tmp_path):
    print("checking f_hp 16 Hz and f_p 150 Hz within 1 % from a -0.2 V step")
    path = tmp_path / "step.txt"
    noisy_record(path, 5, *corner_model(16, 150), amplitude=-0.2)
    found = fit(path)
    assert found["fhp_hz"] == pytest.approx(16, rel=0.01)
    assert found["fp_hz"] == pytest.approx(150, rel=0.01)


@pytest.mark.parametrize("amplitude, seed", [(0.2, 7), (-0.2, 8), (0.2, 9)])
def test_first_order_response(tmp_path, amplitude, seed):
    print(f"checking f_hp 16 Hz within 1 % and no f_p from a plain exponential "
          f"of {amplitude} V, seed {seed}")
    path = tmp_path / "step.txt"
    noisy_record(path, seed, [1], [1, 2 * np.pi * 16], amplitude)
    found = fit(path)
    assert found["fhp_hz"] == pytest.approx(16, rel=0.01)
    assert "fp_hz" not in found


def test_far_second_pole_reads_first_order(tmp_path):
    print("checking f_hp 16 Hz within 1 % and no f_p with f_p at 100 kHz")
    path = tmp_path / "step.txt"
    noisy_record(path, 10, *corner_model(16, 1e5))
    found = fit(path)
    assert found["fhp_hz"] == pytest.approx(16, rel=0.01)
    assert "fp_hz" not in found


def test_single_exponential_would_be_biased(tmp_path):
    print("checking that a single exponential with an offset misreads f_hp 16 Hz "
          "and f_p 150 Hz by over 20 %, and the fit does not")
    path = tmp_path / "step.txt"
    noisy_record(path, 9, *corner_model(16, 150))
    time, value = np.loadtxt(path, unpack=True)
    window = time > STEP + 0.2e-3

    def exponential(delay, amplitude, rate, offset):
        return amplitude * np.exp(-rate * delay) + offset

    rate = curve_fit(exponential, time[window] - STEP, value[window], p0=[0.2, 100, 0])[0][1]
    print(f"a single exponential reads {rate / (2 * np.pi):.3g} Hz")
    assert abs(rate / (2 * np.pi) / 16 - 1) > 0.2
    found = figures(run(path).stdout)
    assert found["fhp_hz"] == pytest.approx(16, rel=0.01)


def test_flat_step_fails(tmp_path):
    print("checking that a step that never decays puts a pole on its bound and fails")
    path = tmp_path / "step.txt"
    time = record_times(11)
    value = np.where(time >= STEP, 0.2, 0.0)
    value += np.random.default_rng(12).normal(0, 0.2e-3, len(time))
    write_wave(path, time, value)
    assert_fails(run(path))


def test_flat_record_fails(tmp_path):
    print("checking that a record of zeros fails")
    path = tmp_path / "step.txt"
    time = record_times(17)
    write_wave(path, time, np.zeros_like(time))
    assert_fails(run(path))


def test_short_record_fails(tmp_path):
    print("checking that a record ending before the window ends fails")
    path = tmp_path / "step.txt"
    time = record_times(13, stop=STEP + 10e-3)
    write_wave(path, time, response(time, *corner_model(16, 150)))
    assert_fails(run(path))


def test_missing_file_fails(tmp_path):
    print("checking that a missing file fails")
    assert_fails(run(tmp_path / "none.txt"))


def test_empty_file_fails(tmp_path):
    print("checking that an empty file fails")
    path = tmp_path / "step.txt"
    path.write_text("")
    assert_fails(run(path))


def test_garbled_line_fails(tmp_path):
    print("checking that a garbled line fails")
    path = tmp_path / "step.txt"
    time = record_times(15)
    write_wave(path, time, response(time, *corner_model(16, 150)))
    garble(path, 8000, "9.6e-3 0.1x3")
    assert_fails(run(path))


def test_too_few_points_fails(tmp_path):
    print("checking that 60 samples over the record fail")
    path = tmp_path / "step.txt"
    time = np.linspace(0, STEP + LENGTH, 60)
    write_wave(path, time, response(time, *corner_model(16, 150)))
    assert_fails(run(path))


def settling_record(path, seed, level, earlier, f_hp=15.0, f_p=180.0):
    """A step on a level that is still settling by the loop's slow pole from earlier."""
    time = record_times(seed)
    value = response(time, *corner_model(f_hp, f_p), offset=level)
    w_slow = 2 * np.pi * f_hp * (1 + f_hp / f_p)
    value += earlier * np.exp(-w_slow * time)
    value += np.random.default_rng(seed + 100).normal(0, 0.2e-3, len(time))
    write_wave(path, time, value)


@pytest.mark.parametrize("level, earlier", [(0.012, -0.008), (-0.025, 0.015)])
def test_settled_level(tmp_path, level, earlier):
    print(f"checking a settled level of {level * 1e3:g} mV read from a record still "
          f"{earlier * 1e3:g} mV away from it at time zero")
    pads, outputs = tmp_path / "step.txt", tmp_path / "out.txt"
    settling_record(pads, 31, 0.004, 0.0)
    settling_record(outputs, 32, level, earlier)
    found = fit(pads, "--level-record", outputs)
    assert found["settled_mv"] == pytest.approx(1e3 * level, abs=0.5)


def test_settled_level_is_not_the_level_before_the_step(tmp_path):
    print("checking that the settled level differs from the mean just before the step")
    pads, outputs = tmp_path / "step.txt", tmp_path / "out.txt"
    settling_record(pads, 33, 0.0, 0.0)
    settling_record(outputs, 34, 0.020, -0.020)
    found = fit(pads, "--level-record", outputs)
    before = 20 - 20 * np.exp(-2 * np.pi * 15 * (1 + 15 / 180) * STEP)
    assert abs(found["settled_mv"] - 20) < 0.5 < abs(found["settled_mv"] - before)


def test_missing_level_record_fails(tmp_path):
    print("checking that a missing level record gives no figure")
    path = tmp_path / "step.txt"
    settling_record(path, 35, 0.0, 0.0)
    assert_fails(run(path, "--level-record", tmp_path / "absent.txt"))


def test_garbled_level_record_fails(tmp_path):
    print("checking that a garbled line in the level record gives no figure")
    pads, outputs = tmp_path / "step.txt", tmp_path / "out.txt"
    settling_record(pads, 36, 0.0, 0.0)
    settling_record(outputs, 37, 0.01, 0.0)
    garble(outputs, 40, "0.001 nan")
    assert_fails(run(pads, "--level-record", outputs))


def test_short_level_record_fails(tmp_path):
    print("checking that a level record that ends before the window gives no figure")
    pads, outputs = tmp_path / "step.txt", tmp_path / "out.txt"
    settling_record(pads, 38, 0.0, 0.0)
    time = record_times(39, stop=STEP + LENGTH / 2)
    write_wave(outputs, time, np.zeros_like(time))
    assert_fails(run(pads, "--level-record", outputs))
