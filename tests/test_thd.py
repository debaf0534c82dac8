"""Tests of the harmonic distortion script"""

import numpy as np
import pytest

from scripts import assert_fails, figures, garble, run_script, write_wave


def run(*args):
    return run_script("thd.py", *args)


def tone(time, amplitudes, frequency=1e3, offset=0.02):
    value = np.full_like(time, offset)
    for harmonic, amplitude in enumerate(amplitudes, 1):
        value += amplitude * np.sin(2 * np.pi * harmonic * frequency * time + 0.3 * harmonic)
    return value


@pytest.mark.parametrize("second, third", [(0.01, 0.005), (0.005, 0.01)])
def test_known_distortion(tmp_path, second, third):
    print(f"checking 2nd {second:.1%} and 3rd {third:.1%} of a 0.424 V tone")
    time = np.sort(np.random.default_rng(1).uniform(0, 6e-3, 20000))
    fundamental = 0.3 * np.sqrt(2)
    wave = tone(time, [fundamental, second * fundamental, third * fundamental])
    path = tmp_path / "wave.txt"
    write_wave(path, time, wave)
    result = run(path, "--freq", 1e3, "--start", 1e-3, "--cycles", 4)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    expected = 100 * np.hypot(second, third)
    assert found["thd_pct"] == pytest.approx(expected, rel=0.01)
    assert found["vout_mvrms"] == pytest.approx(300, rel=0.001)


def test_clean_tone_reads_near_zero(tmp_path):
    print("checking that a pure tone with a DC offset reads under 0.01 %")
    time = np.linspace(0, 6e-3, 30001)
    path = tmp_path / "wave.txt"
    write_wave(path, time, tone(time, [0.4]), header=False)
    found = figures(run(path, "--freq", 1e3, "--start", 1e-3, "--cycles", 4).stdout)
    assert found["thd_pct"] < 0.01


def test_short_record_fails(tmp_path):
    print("checking that a window past the record's end fails")
    time = np.linspace(0, 3e-3, 3001)
    path = tmp_path / "wave.txt"
    write_wave(path, time, tone(time, [0.4]))
    result = run(path, "--freq", 1e3, "--start", 1e-3, "--cycles", 4)
    assert_fails(result)


def test_missing_file_fails(tmp_path):
    print("checking that a missing file fails")
    result = run(tmp_path / "none.txt", "--freq", 1e3, "--start", 0, "--cycles", 1)
    assert_fails(result)


def test_empty_file_fails(tmp_path):
    print("checking that an empty file fails")
    path = tmp_path / "wave.txt"
    path.write_text("")
    result = run(path, "--freq", 1e3, "--start", 0, "--cycles", 1)
    assert_fails(result)


def test_garbled_line_fails(tmp_path):
    print("checking that a garbled line fails")
    time = np.linspace(0, 6e-3, 6001)
    path = tmp_path / "wave.txt"
    write_wave(path, time, tone(time, [0.4]))
    garble(path, 100, "1.0e-4 0.1x3")
    result = run(path, "--freq", 1e3, "--start", 1e-3, "--cycles", 4)
    assert_fails(result)
