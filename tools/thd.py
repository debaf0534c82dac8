#!/usr/bin/env python3
"""Crusa harmonic distortion over whole cycles"""

import argparse
import sys

import numpy as np

from wavefile import read_wave


def fail(message):
    print(f"thd: {message}", file=sys.stderr)
    sys.exit(1)


def harmonics(time, value, frequency, start, cycles, count=9, points=256):
    """Amplitudes of harmonics 1 to count over whole cycles from start."""
    stop = start + cycles / frequency
    if time[0] > start or time[-1] < stop:
        raise ValueError(f"the record covers {time[0]:g} s to {time[-1]:g} s, "
                         f"not {start:g} s to {stop:g} s")
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    grid = start + np.arange(cycles * points) / (points * frequency)
    samples = np.interp(grid, time, value)
    spectrum = np.fft.rfft(samples) / len(samples) * 2
    return np.abs(spectrum[cycles:cycles * (count + 1):cycles])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file")
    parser.add_argument("--freq", type=float, required=True)
    parser.add_argument("--start", type=float, required=True)
    parser.add_argument("--cycles", type=int, required=True)
    args = parser.parse_args(argv)

    print(f"thd: reading {args.file}", file=sys.stderr)
    try:
        time, value = read_wave(args.file)
    except ValueError as error:
        fail(str(error))
    try:
        amplitude = harmonics(time, value, args.freq, args.start, args.cycles)
    except ValueError as error:
        fail(str(error))
    if amplitude[0] <= 0:
        fail("no fundamental")

    # Report harmonics 2 to 9 against the fundamental
    thd = 100 * np.sqrt(np.sum(amplitude[1:] ** 2)) / amplitude[0]
    print(f"thd_pct = {thd:.5g}")
    print(f"vout_mvrms = {1000 * amplitude[0] / np.sqrt(2):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
