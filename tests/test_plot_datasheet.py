"""Tests of the datasheet plots"""

import numpy as np

from scripts import assert_fails, figures, run_script, write_wave

STEP = 5.45e-3


def run_folder(tmp_path, f_hp=15.0, f_p=150.0):
    """A run folder with known records of the four benches at tt."""
    folder = tmp_path / "runs"
    for bench in ["step", "response", "noise", "thd"]:
        (folder / "spec" / bench / "tt").mkdir(parents=True)

    # Step of the second-order model with known poles
    time = np.linspace(0, 17.55e-3, 20000)
    w_hp, w_p = 2 * np.pi * f_hp, 2 * np.pi * f_p
    roots = np.roots([1, w_p, w_hp * w_p])
    delay = np.clip(time - STEP, 0, None)
    shape = sum(np.exp(r * delay) * (r + w_p) / np.prod([r - q for q in roots if q != r])
                for r in roots).real
    write_wave(folder / "spec/step/tt/step.txt", time, np.where(time >= STEP, -0.2 * shape, 0.0))

    frequency = np.logspace(0, 6, 241)
    write_wave(folder / "spec/response/tt/response.txt", frequency,
               20 - 10 * np.log10(1 + (frequency / 7e3) ** 2))
    write_wave(folder / "spec/noise/tt/noise.txt", frequency[80:161], np.full(81, 2e-7))

    time = np.linspace(0, 8e-3, 40000)
    write_wave(folder / "spec/thd/tt/thd.txt", time,
               0.42 * np.sin(2 * np.pi * 1e3 * time) + 1e-3 * np.sin(2 * np.pi * 3e3 * time))
    return folder


def test_known_step(tmp_path):
    folder = run_folder(tmp_path)
    result = run_script("plot_datasheet.py", folder, tmp_path / "out", "--label", "test")
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert abs(figures(result.stdout)["step_fit_hz"] - 15.0) < 0.15
    for name in ["step", "response", "noise", "thd_spectrum"]:
        assert (tmp_path / "out" / f"{name}.png").stat().st_size > 1000


def test_missing_record(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec/noise/tt/noise.txt").unlink()
    assert_fails(run_script("plot_datasheet.py", folder, tmp_path / "out", "--label", "test"))


def test_garbled_record(tmp_path):
    folder = run_folder(tmp_path)
    (folder / "spec/step/tt/step.txt").write_text("time value\n0 0\n1e-3 nonsense\n")
    assert_fails(run_script("plot_datasheet.py", folder, tmp_path / "out", "--label", "test"))
