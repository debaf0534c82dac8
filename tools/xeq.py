#!/usr/bin/env python3
"""Crusa steady state of x's common mode"""

import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import tempco

ROOT = Path(__file__).resolve().parents[1]
TRANSIENT_DECK = ROOT / "benches" / "xeq.sp"
LEAK_DECK = ROOT / "benches" / "xeq_leak.sp"

# Transfers in each window of the transient deck, and the rate of each transfer
# Window one holds transfers 2 to 8 at 16 kHz, window two transfers 12 to 23, of which
# 12 to 16 come at 16 kHz and 17 to 23 at 8 kHz.
WINDOW_ONE = 7
WINDOW_TWO = 12
# Normal mode runs at 250 Hz in the 00 corner setting, and at 500 Hz, 1 kHz or 62.5 Hz in the others
RATES_HZ = {"test": 4000.0, "normal": 250.0, "500hz": 500.0, "1khz": 1000.0, "62hz": 62.5}

TRANSIENT_FIGURES = ["ea_uv", "eb_uv", "ec_uv", "ed_uv", "span_a_us", "span_b_us",
                     "win_lo_a_mv", "win_hi_a_mv", "win_lo_c_mv", "win_hi_c_mv"]
LEAK_FIGURES = ["leak_p_fa", "leak_n_fa", "cx_p_ff", "cx_n_ff"]


def fail(message):
    print(f"xeq: {message}", file=sys.stderr)
    sys.exit(1)


def equilibrium(first, second):
    """x's equilibrium and the share that each transfer returns, from two windows.

    Each window is (start, end, transfers) with x's common mode against vx at its start and
    end. Every transfer moves x by a share a of its distance from the equilibrium e0, so a
    window of n transfers ends at e0 + (1 - a)**n (start - e0). Both windows together fix
    a and e0."""
    (start_1, end_1, count_1), (start_2, end_2, count_2) = first, second
    if count_1 < 1 or count_2 < 1:
        raise ValueError("each window needs at least one transfer")
    if abs(start_2 - start_1) < 1e-9:
        raise ValueError("both windows start at the same level")

    def mismatch(share):
        ratio_1 = (1 - share) ** count_1
        level = (end_1 - ratio_1 * start_1) / (1 - ratio_1)
        return level + (1 - share) ** count_2 * (start_2 - level) - end_2

    # Bisect on the share, which lies between no pull and a pull of half the distance
    low, high = 1e-9, 0.5
    if mismatch(low) * mismatch(high) > 0:
        raise ValueError("the windows do not converge on one equilibrium: "
                         f"{first} and {second}")
    for _ in range(200):
        middle = (low + high) / 2
        if mismatch(low) * mismatch(middle) <= 0:
            high = middle
        else:
            low = middle
    share = (low + high) / 2
    ratio_1 = (1 - share) ** count_1
    return (end_1 - ratio_1 * start_1) / (1 - ratio_1), share


def window_at(level, first, second):
    """A window figure at x's level, on the line through two (level, window) points."""
    (level_1, value_1), (level_2, value_2) = first, second
    if abs(level_2 - level_1) < 1e-9:
        raise ValueError("both window points lie at the same level")
    return value_1 + (value_2 - value_1) * (level - level_1) / (level_2 - level_1)


def steady_state(transient, leak):
    """The figures of the bench from the transient's and the static deck's prints."""
    capacitance = (leak["cx_p_ff"] + leak["cx_n_ff"]) / 2 * 1e-15
    current = (leak["leak_p_fa"] + leak["leak_n_fa"]) / 2 * 1e-15
    if not capacitance > 0:
        raise ValueError(f"x's capacitance is not positive: {capacitance:.4g} F")

    # Take the leakage's own drift off each window before the fit
    drift = current / capacitance
    start_1, start_2 = transient["ea_uv"] * 1e-6, transient["ec_uv"] * 1e-6
    end_1 = transient["eb_uv"] * 1e-6 + drift * transient["span_a_us"] * 1e-6
    end_2 = transient["ed_uv"] * 1e-6 + drift * transient["span_b_us"] * 1e-6
    level, share = equilibrium((start_1, end_1, WINDOW_ONE), (start_2, end_2, WINDOW_TWO))
    restoring = share * capacitance / (1 - share)

    figures = {"leak_fa": current * 1e15, "cx_ff": capacitance * 1e15,
               "c_restore_ff": restoring * 1e15, "push_fc": level * restoring * 1e15,
               "x_eq_free_mv": level * 1e3}
    windows = []
    for mode, rate in RATES_HZ.items():
        settled = level - current / (rate * restoring)
        figures[f"x_eq_{mode}_mv"] = settled * 1e3
        for side in ("lo", "hi"):
            windows.append(window_at(settled, (start_1, transient[f"win_{side}_a_mv"]),
                                     (start_2, transient[f"win_{side}_c_mv"])))
    figures["win_eq_mv"] = min(windows)
    return figures


def read_figures(text, names):
    return {name: tempco.read_figure(text, name) for name in names}


def run_deck(folder):
    """Simulate one deck and return its log."""
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    return (folder / "run.log").read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        header, netlist, work = tempco.signoff_paths()
    except KeyError as error:
        fail(f"{error.args[0]} is not set")

    # Write the transient and the static deck
    folders = {"transient": work / "transient", "leak": work / "leak"}
    try:
        tempco.write_deck(folders["transient"], header, netlist, TRANSIENT_DECK)
        tempco.write_deck(folders["leak"], header, netlist, LEAK_DECK)
    except (OSError, ValueError) as error:
        fail(str(error))

    # Run them side by side, one thread each
    print("xeq: simulating the fast settle and the leakage", file=sys.stderr)
    with ThreadPoolExecutor(2) as pool:
        jobs = {name: pool.submit(run_deck, folder) for name, folder in folders.items()}
        try:
            transient = read_figures(jobs["transient"].result(), TRANSIENT_FIGURES)
            leak = read_figures(jobs["leak"].result(), LEAK_FIGURES)
        except (RuntimeError, ValueError) as error:
            fail(str(error))

    try:
        figures = steady_state(transient, leak)
    except ValueError as error:
        fail(str(error))
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
