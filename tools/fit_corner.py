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

# The circuit's direct part stays within 2 % (C_xb against C_F, and the amplifier's
# settling within a slot), so a zero further from the second pole than this is not its loop
DIRECT_LIMIT = 0.1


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


def shapes(time, w_a, ratio):
    """Two impulse responses that span every numerator over D(s) = s^2 + s w_b + w_a w_b.

    ratio = w_a / w_b. The first is the slow pole's decay (the damped cosine of a complex
    pair) and the second is w_b times the impulse response of 1/D. Also returns q, for which
    the impulse response of s/D is the first less q / w_b times the second. The forms keep
    every exponent negative, so a large w_b neither overflows nor cancels, and ratio = 0 is
    the first-order limit with the first shape alone."""
    if ratio == 0:
        return np.exp(-w_a * time)[:, None], None
    w_b = w_a / ratio
    half = w_b / 2
    discriminant = 1 - 4 * ratio

    # Real poles, or the double pole at ratio 1/4
    if discriminant >= 0:
        root = np.sqrt(discriminant)
        slow = 2 * w_a / (1 + root)
        spread = 2 * half * root * time
        with np.errstate(invalid="ignore", divide="ignore"):
            shape = np.where(spread > 0, -np.expm1(-spread) / spread, 1.0)
        decay = np.exp(-slow * time)
        return np.column_stack([decay, w_b * time * decay * shape]), half * (1 + root)

    # Complex pair
    ring = half * np.sqrt(-discriminant)
    decay = np.exp(-half * time)
    return np.column_stack([decay * np.cos(ring * time),
                            w_b * time * decay * np.sinc(ring * time / np.pi)]), half


def impulse(time, w_hp, ratio):
    """Impulse response of (s + w_p) / (s^2 + s w_p + w_hp w_p), ratio = w_hp / w_p."""
    basis, q = shapes(time, w_hp, ratio)
    if q is None:
        return basis[:, 0]
    return basis[:, 0] + (1 - q * ratio / w_hp) * basis[:, 1]


def linear_part(basis, value):
    matrix = np.column_stack([basis, np.ones(len(basis))])
    coefficients, *_ = np.linalg.lstsq(matrix, value, rcond=None)
    return coefficients, matrix @ coefficients - value


def corner(delay, value, w_a, ratio):
    """The loop's figures from a fitted denominator, with numerator and offset solved linearly.

    The step is answered by A times the impulse response of
    (s + w_p) / (s^2 + s w_p (1 + k) + w_hp w_p), which is the loop
    (w_hp / s + k) w_p / (s + w_p) closed around the amplifier. Returns w_hp, w_p (None in
    the first-order limit), k, the step A, the fitted curve and the residual."""
    basis, q = shapes(delay, w_a, ratio)
    coefficients, residual = linear_part(basis, value)
    amplitude = coefficients[0]
    if q is None:
        return w_a, None, 0.0, amplitude, value + residual, residual
    w_b = w_a / ratio
    with np.errstate(invalid="ignore", divide="ignore"):
        w_p = q + w_b * coefficients[1] / amplitude
    return w_a * w_b / w_p, w_p, w_b / w_p - 1, amplitude, value + residual, residual


def settled_level(delay, value, w_a, ratio):
    """The level that a record settles to, with any mix of the fitted poles' decays.

    What is left of an earlier transient, such as an offset still settling from reset,
    decays by the same poles as the step, so only the constant is the settled level."""
    basis, _ = shapes(delay, w_a, ratio)
    return linear_part(basis, value)[0][-1]


def fit(delay, value, guesses, first_order, free_zero=False):
    """Fit log(w_a) and w_a / w_b of the denominator s^2 + s w_b + w_a w_b.

    With free_zero the numerator is solved linearly with the offset, otherwise it is
    s + w_b, and w_a is then w_hp."""
    scale = 1 / (delay[-1] - delay[0])
    low = np.log(0.01 * scale)
    high = np.log(100 / delay[0])

    def residual(parameters):
        ratio = 0.0 if first_order else parameters[1]
        if free_zero:
            return linear_part(shapes(delay, np.exp(parameters[0]), ratio)[0], value)[1]
        return linear_part(impulse(delay, np.exp(parameters[0]), ratio), value)[1]

    # Start from the guesses in both orders and keep the better fit
    results = []
    for f_hp, f_p in guesses:
        w_a = np.clip(np.log(2 * np.pi * f_hp), low + 0.1, high - 0.1)
        if first_order:
            start, bounds = [w_a], ([low], [high])
        else:
            ratio = np.clip(f_hp / f_p, 1e-3, RATIO_LIMIT / 2)
            start, bounds = [w_a, ratio], ([low, 0.0], [high, RATIO_LIMIT])
        result = least_squares(residual, start, bounds=bounds, jac="3-point",
                               x_scale="jac", max_nfev=MAX_EVALUATIONS,
                               xtol=1e-12, ftol=1e-12, gtol=1e-12)
        if result.status > 0:
            results.append(result)
    if not results:
        raise ValueError(f"the fit did not converge in {MAX_EVALUATIONS} evaluations")
    best = min(results, key=lambda result: result.cost)

    if best.x[0] - low < BOUND_MARGIN or high - best.x[0] < BOUND_MARGIN:
        raise ValueError(f"the slow pole landed on its bound at "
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
    parser.add_argument("--level-record",
                        help="second record of the same run, for the level it settles to")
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

    # Fit the second-order loop with its zero on the second pole
    guesses = [(args.guess_fhp, args.guess_fp), (args.guess_fp, args.guess_fhp)]
    try:
        tied = fit(delay, means, guesses, False)
    except ValueError as error:
        fail(str(error))

    # Fit the first-order limit, which a clearly second-order record may fail
    try:
        first = fit(delay, means, guesses, True)
    except ValueError:
        first = tied

    # Keep the second pole only where it improves the fit well beyond the noise
    # The test uses the tied zero, so that the staircase of slow transfers in normal mode,
    # which a free zero follows, is not taken for a second pole.
    variance = max(2 * tied.cost / (len(means) - 4), (1e-6 * np.ptp(means)) ** 2)
    improvement = 2 * (first.cost - tied.cost) / variance
    if first is tied or improvement > SECOND_POLE_SIGNIFICANCE:
        # Refit with the zero free, starting from the tied fit too
        starts = list(guesses)
        if tied.x[1] > 0:
            w_a = np.exp(tied.x[0])
            starts.insert(0, (w_a / (2 * np.pi), w_a / tied.x[1] / (2 * np.pi)))
        try:
            second = fit(delay, means, starts, False, free_zero=True)
        except ValueError as error:
            fail(str(error))
        w_a, ratio = np.exp(second.x[0]), second.x[1]
    else:
        print(f"fit_corner: the second pole lowers the residual by only "
              f"{improvement:.3g} times its variance, so the first-order limit "
              f"is kept and fp_hz is not reported", file=sys.stderr)
        w_a, ratio = np.exp(first.x[0]), 0.0
    w_hp, w_p, direct, amplitude, _, residual = corner(delay, means, w_a, ratio)

    # Reject a record with no step in it, or one that is not this loop's response
    noise = np.sqrt(np.mean(residual ** 2))
    if not abs(amplitude) > 10 * noise:
        fail(f"step of {amplitude:.3g} V against a residual of {noise:.3g} V rms")
    if w_p is not None and not (w_p > 0 and abs(direct) <= DIRECT_LIMIT):
        fail(f"the numerator's zero at {w_p / (2 * np.pi):.4g} Hz is not near the "
             f"second pole, a direct part of {100 * direct:.3g} %")
    print(f"fit_corner: step {amplitude:.4g} V, residual {noise:.3g} V rms",
          file=sys.stderr)

    # Read the second record's settled level under the same poles
    settled = None
    if args.level_record:
        print(f"fit_corner: reading {args.level_record}", file=sys.stderr)
        try:
            other_time, other_value = read_wave(args.level_record)
            _, other_means = window_means(other_time, other_value, start, stop, args.points)
        except ValueError as error:
            fail(str(error))
        settled = settled_level(delay, other_means, w_a, ratio)

    print(f"fhp_hz = {w_hp / (2 * np.pi):.5g}")
    if w_p is not None:
        print(f"fp_hz = {w_p / (2 * np.pi):.5g}")
        print(f"direct_pct = {100 * direct:.4g}")
    if settled is not None:
        print(f"settled_mv = {1e3 * settled:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
