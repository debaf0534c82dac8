#!/usr/bin/env python3
"""Crusa datasheet plots"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from fit_corner import corner, fit, window_means  # noqa: E402
from wavefile import read_wave  # noqa: E402

STEP_TIME = 5.45e-3
STEP_LENGTH = 12e-3
STEP_SKIP = 0.2e-3
THD_FREQUENCY = 1e3
THD_START = 3.34375e-3
THD_CYCLES = 4
SIZE = (6.0, 3.6)


def fail(message):
    print(f"plot_datasheet: {message}", file=sys.stderr)
    sys.exit(1)


def record(folder, bench, name):
    """Time (or frequency) and value of one bench's record at tt."""
    path = folder / "spec" / bench / "tt" / name
    return read_wave(path)


def finish(figure, axes, title, path):
    axes.set_title(title, fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"plot_datasheet: wrote {path}", file=sys.stderr)


def plot_step(folder, out, label):
    """The pad step with the second-order fit over its window."""
    time, value = record(folder, "step", "step.txt")
    centres, means = window_means(time, value, STEP_TIME + STEP_SKIP,
                                  STEP_TIME + STEP_LENGTH, 2000)
    delay = centres - STEP_TIME
    guesses = [(16.0, 150.0), (150.0, 16.0)]
    best = fit(delay, means, guesses, False, free_zero=True)
    w_hp, _, _, _, model, _ = corner(delay, means, np.exp(best.x[0]), best.x[1])

    figure, axes = plt.subplots(figsize=SIZE)
    shown = (time > STEP_TIME - 1e-3) & (time < STEP_TIME + STEP_LENGTH)
    axes.plot(1e3 * time[shown], 1e3 * value[shown], lw=0.6, color="0.5",
              label="tpp - tpn, transistors")
    axes.plot(1e3 * centres, 1e3 * model, lw=1.4, color="C3",
              label=f"fit, f_hp = {w_hp / (2 * np.pi):.2f} Hz")
    axes.set_xlabel("time (ms)")
    axes.set_ylabel("differential pad voltage (mV)")
    axes.legend(fontsize=8)
    finish(figure, axes, f"Test-mode step at tt ({label})", out / "step.png")
    return w_hp / (2 * np.pi)


def plot_response(folder, out, label):
    frequency, gain = record(folder, "response", "response.txt")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency, gain, color="C0")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("differential gain (dB)")
    axes.set_ylim(gain.max() - 40, gain.max() + 5)
    finish(figure, axes, f"Frequency response at tt, switches static ({label})",
           out / "response.png")


def plot_noise(folder, out, label):
    frequency, density = record(folder, "noise", "noise.txt")
    figure, axes = plt.subplots(figsize=SIZE)
    axes.loglog(frequency, 1e9 * density, color="C2")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (nV/rtHz)")
    finish(figure, axes, f"Input-referred noise at tt, .noise estimate ({label})",
           out / "noise.png")


def plot_spectrum(folder, out, label):
    """Spectrum over the whole cycles that the THD figure uses, harmonics marked."""
    time, value = record(folder, "thd", "thd.txt")
    points = THD_CYCLES * 256
    grid = THD_START + np.arange(points) / (256 * THD_FREQUENCY)
    samples = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(samples)) * 2 / points
    frequency = np.arange(len(spectrum)) * THD_FREQUENCY / THD_CYCLES
    level = 20 * np.log10(np.maximum(spectrum / spectrum[THD_CYCLES], 1e-9))

    figure, axes = plt.subplots(figsize=SIZE)
    keep = (frequency > 0) & (frequency <= 10 * THD_FREQUENCY)
    index = np.arange(len(spectrum))
    harmonic = keep & (index % THD_CYCLES == 0) & (index <= 9 * THD_CYCLES)
    axes.vlines(frequency[keep] / 1e3, -140, level[keep], color="0.6", lw=1,
                label="other bins")
    axes.vlines(frequency[harmonic] / 1e3, -140, level[harmonic], color="C3", lw=2,
                label="tone and harmonics 2 to 9")
    axes.set_xlabel("frequency (kHz)")
    axes.set_ylabel("level against the tone (dBc)")
    axes.set_ylim(-140, 5)
    axes.legend(fontsize=8)
    finish(figure, axes, f"Output spectrum, 1 kHz at 300 mVrms, tt ({label})",
           out / "thd_spectrum.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="signoff sim output folder of response, noise, step and thd")
    parser.add_argument("out", help="folder for the pictures")
    parser.add_argument("--label", required=True, help="the run named in each title")
    args = parser.parse_args(argv)

    folder, out = Path(args.runs), Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        plot_response(folder, out, args.label)
        plot_noise(folder, out, args.label)
        corner = plot_step(folder, out, args.label)
        plot_spectrum(folder, out, args.label)
    except ValueError as error:
        fail(str(error))
    print(f"step_fit_hz = {corner:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
