#!/usr/bin/env python3
"""Crusa high-pass corner from a step transient"""

import argparse
import sys

import numpy as np
from scipy.optimize import least_squares

from wavefile import read_wave

MIN_SAMPLES = 100
MAX_EVALUATIONS = 400
RATIO_LIMIT = 100.0
BOUND_MARGIN = 1e-3
SECOND_POLE_SIGNIFICANCE = 25.0


def fail(message):
    print(f"fit_corner: {message}", file=sys.stderr)
    sys.exit(1)


def window_means(time, value, start, stop, points):
    """Mean of the piecewise-linear record over each of points equal bins."""
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards")
    tolerance = 1e-6 * (stop - start)
    if time[0] > start + tolerance or time[-1] < stop - tolerance:
        raise ValueError(f"the record covers {time[0]:g} s to {time[-1]:g} s, "
                         f"not {start:g} s to {stop:g} s")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < MIN_SAMPLES:
        raise ValueError(f"{np.count_nonzero(inside)} samples from {start:g} s "
                         f"to {stop:g} s, fewer than {MIN_SAMPLES}")

    # Integrate the record exactly between bin edges
    edges = np.linspace(start, stop, points + 1)
    merged_time = np.concatenate([edges, time[inside]])
    merged_value = np.concatenate([np.interp(edges, time, value), value[inside]])
    order = np.argsort(merged_time, kind="stable")
    merged_time = merged_time[order]
    merged_value = merged_value[order]
    area = np.concatenate([[0.0], np.cumsum(
        np.diff(merged_time) * (merged_value[1:] + merged_value[:-1]) / 2)])
    edge_area = area[np.argsort(order)[:points + 1]]
    centres = (edges[1:] + edges[:-1]) / 2
    return centres, np.diff(edge_area) / np.diff(edges)


def impulse(time, w_hp, ratio):
    """Impulse response of (s + w_p) / (s^2 + s w_p + w_hp w_p), ratio = w_hp / w_p.

    The forms below keep every exponent negative, so a large w_p neither
    overflows nor cancels, and ratio = 0 is the first-order limit."""
    if ratio == 0:
        return np.exp(-w_hp * time)
    half = w_hp / (2 * ratio)
    discriminant = 1 - 4 * ratio

    # Sum the real poles, or the double pole at ratio 1/4
    if discriminant >= 0:
        root = np.sqrt(discriminant)
        slow = 2 * w_hp / (1 + root)
        spread = 2 * half * root * time
        with np.errstate(invalid="ignore", divide="ignore"):
            shape = np.where(spread > 0, -np.expm1(-spread) / spread, 1.0)
        return np.exp(-slow * time) * (
            0.5 * (1 + np.exp(-spread)) + half * time * shape)

    # Sum the complex pair
    ring = half * np.sqrt(-discriminant)
    return np.exp(-half * time) * (
        np.cos(ring * time) + half * time * np.sinc(ring * time / np.pi))


def linear_part(basis, value):
    matrix = np.column_stack([basis, np.ones_like(basis)])
    coefficients, *_ = np.linalg.lstsq(matrix, value, rcond=None)
    return coefficients, matrix @ coefficients - value


def fit(delay, value, guesses, first_order):
    """Fit log(w_hp) and w_hp / w_p, with amplitude and offset solved linearly."""
    scale = 1 / (delay[-1] - delay[0])
    low = np.log(0.01 * scale)
    high = np.log(100 / delay[0])

    def residual(parameters):
        ratio = 0.0 if first_order else parameters[1]
        return linear_part(impulse(delay, np.exp(parameters[0]), ratio), value)[1]

    # Start from the guesses in both orders and keep the better fit
    results = []
    for f_hp, f_p in guesses:
        w_hp = np.clip(np.log(2 * np.pi * f_hp), low + 0.1, high - 0.1)
        if first_order:
            start, bounds = [w_hp], ([low], [high])
        else:
            ratio = np.clip(f_hp / f_p, 1e-3, RATIO_LIMIT / 2)
            start, bounds = [w_hp, ratio], ([low, 0.0], [high, RATIO_LIMIT])
        result = least_squares(residual, start, bounds=bounds, jac="3-point",
                               x_scale="jac", max_nfev=MAX_EVALUATIONS,
                               xtol=1e-12, ftol=1e-12, gtol=1e-12)
        if result.status > 0:
            results.append(result)
    if not results:
        raise ValueError(f"the fit did not converge in {MAX_EVALUATIONS} evaluations")
    best = min(results, key=lambda result: result.cost)

    if best.x[0] - low < BOUND_MARGIN or high - best.x[0] < BOUND_MARGIN:
        raise ValueError(f"the corner landed on its bound at "
                         f"{np.exp(best.x[0]) / (2 * np.pi):g} Hz")
    if not first_order and RATIO_LIMIT - best.x[1] < BOUND_MARGIN * RATIO_LIMIT:
        raise ValueError(f"the second pole landed on its bound at "
                         f"{np.exp(best.x[0]) / best.x[1] / (2 * np.pi):g} Hz")

    return best


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="wrdata record of time and pad voltage")
    parser.add_argument("--step", type=float, required=True, help="step time (s)")
    parser.add_argument("--length", type=float, required=True,
                        help="fit window from the step (s)")
    parser.add_argument("--skip", type=float, default=0.2e-3,
                        help="time after the step left out of the fit (s)")
    parser.add_argument("--points", type=int, default=2000,
                        help="equal bins the window is averaged into")
    parser.add_argument("--guess-fhp", type=float, default=16.0, help="start for f_hp (Hz)")
    parser.add_argument("--guess-fp", type=float, default=150.0, help="start for f_p (Hz)")
    args = parser.parse_args(argv)
    if not 0 <= args.skip < args.length / 2:
        fail("--skip must be at least 0 and under half of --length")
    if args.guess_fhp <= 0 or args.guess_fp <= 0:
        fail("the guesses must be positive")
    if args.points < 10:
        fail("--points must be at least 10")

    print(f"fit_corner: reading {args.file}", file=sys.stderr)
    try:
        time, value = read_wave(args.file)
    except ValueError as error:
        fail(str(error))
    start = args.step + args.skip
    stop = args.step + args.length
    try:
        centres, means = window_means(time, value, start, stop, args.points)
    except ValueError as error:
        fail(str(error))
    delay = centres - args.step
    print(f"fit_corner: fitting {args.points} bins from {start:g} s to {stop:g} s",
          file=sys.stderr)

    if np.ptp(means) == 0:
        fail("the record is flat over the window")

    # Fit the second-order model
    guesses = [(args.guess_fhp, args.guess_fp), (args.guess_fp, args.guess_fhp)]
    try:
        second = fit(delay, means, guesses, False)
    except ValueError as error:
        fail(str(error))

    # Fit the first-order limit, which a clearly second-order record may fail
    try:
        first = fit(delay, means, guesses, True)
    except ValueError:
        first = second

    # Keep the second pole only where it improves the fit well beyond the noise
    variance = max(2 * second.cost / (len(means) - 4), (1e-6 * np.ptp(means)) ** 2)
    improvement = 2 * (first.cost - second.cost) / variance
    if first is second or improvement > SECOND_POLE_SIGNIFICANCE:
        w_hp, ratio, best = np.exp(second.x[0]), second.x[1], second
    else:
        print(f"fit_corner: the second pole lowers the residual by only "
              f"{improvement:.3g} times its variance, so the first-order limit "
              f"is kept and fp_hz is not reported", file=sys.stderr)
        w_hp, ratio, best = np.exp(first.x[0]), 0.0, first

    # Reject a record with no step in it
    noise = np.sqrt(2 * best.cost / len(means))
    amplitude = linear_part(impulse(delay, w_hp, ratio), means)[0][0]
    if not abs(amplitude) > 10 * noise:
        fail(f"step of {amplitude:.3g} V against a residual of {noise:.3g} V rms")
    print(f"fit_corner: step {amplitude:.4g} V, residual {noise:.3g} V rms",
          file=sys.stderr)

    print(f"fhp_hz = {w_hp / (2 * np.pi):.5g}")
    if ratio > 0:
        print(f"fp_hz = {w_hp / ratio / (2 * np.pi):.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
