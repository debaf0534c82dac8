#!/usr/bin/env python3
"""Crusa model records too long for the transistors"""

import argparse
import json
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import tempco
from model_bench import read_parameters
from thd import harmonics
from wavefile import read_wave

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "model" / "params_tt.txt"
PARAMETERS_HOT = ROOT / "model" / "params_ff_hot.txt"
MODEL = ROOT / "build" / "crusa_model.vvp"
NO_DITHER = ROOT / "build" / "crusa_model_nodither.vvp"
WORK = ROOT / "build" / "records"
REPORT = ROOT / "doc" / "model_records.md"
XEQ_LOG = ROOT / "build" / "signoff" / "crusa" / "spec" / "xeq" / "tt" / "command.log"
XEQ_HOT_LOG = ROOT / "build" / "signoff" / "crusa" / "spec" / "xeq" / "ff_hot" / "command.log"

# Power-up in normal mode, against the equilibrium from the transistors
SETTLE_STOP = 10.0
NORMAL_RATE_HZ = 250.0
X_TOLERANCE_MV = 1.0
OFFSET_TOLERANCE_MV = 0.1
END_WINDOW_S = 1.0
XEQ_AGREEMENT_MV = 10.0

# Power-up at the lowest corner setting, with the leakage at 70 C
LOWEST_SETTING = 3
LOWEST_RATE_HZ = 62.5
LOWEST_STOP = 10.0
LOWEST_FIGURE = "x_eq_62hz_mv"

# Distortion at 1 kHz
THD_LEVELS_MVRMS = [50, 100, 200, 300, 500]
THD_START = 0.1
THD_CYCLES = 20

# Offset from coherent tones
OFFSET_TONES_HZ = [250.0, 1000.0]
OFFSET_LEVEL_MVRMS = 300
OFFSET_START = 0.2
OFFSET_STOP = 1.2


def gain(parameters):
    """Midband gain of the model, C_in over the feedback side's capacitance."""
    return parameters["c_in"] / (parameters["c_f"] + parameters["c_xb"])


def x_final_mv(parameters, rate_hz=NORMAL_RATE_HZ):
    """x's common mode against vx once the transfers and the leakage carry no net charge.

    Each transfer pushes C_p (vcm - vx) + q_inj into x and returns (C_Cl + C_p + C_m) times
    x's distance from vx, while the leakage takes I_leak / f_fb out between transfers."""
    restoring = parameters["c_ccl"] + parameters["c_p"] + parameters["c_m"]
    injected = (parameters["q_inj_p"] + parameters["q_inj_n"]) / 2
    leaked = (parameters["i_leak_p"] + parameters["i_leak_n"]) / 2 / rate_hz
    push = parameters["c_p"] * (parameters["vcm"] - parameters["vx"]) + injected - leaked
    return 1e3 * push / restoring


def read_xeq(path):
    """x's equilibrium at 250 Hz from an xeq run's log."""
    return tempco.read_figure(Path(path).read_text(), "x_eq_normal_mv")


def read_xeq_lowest(path):
    """x's equilibrium at 62.5 Hz from an xeq run's log, and how it was found.

    A log without the rate's own figure gives it from the free equilibrium less the leakage's
    share, I_leak / (f_fb C_restore), which is how xeq finds each rate's figure."""
    text = Path(path).read_text()
    if re.search(rf"^{LOWEST_FIGURE}\s*=", text, re.MULTILINE):
        return tempco.read_figure(text, LOWEST_FIGURE), "printed"
    free = tempco.read_figure(text, "x_eq_free_mv")
    leak = tempco.read_figure(text, "leak_fa")
    restoring = tempco.read_figure(text, "c_restore_ff")
    if not restoring > 0:
        raise ValueError(f"{path}: c_restore_ff = {restoring:g} is not positive")
    return free - 1e3 * leak / (LOWEST_RATE_HZ * restoring), "computed"


def settle_time(time, value, final, tolerance):
    """First time after which value stays within tolerance of final."""
    outside = np.nonzero(np.abs(value - final) > tolerance)[0]
    if len(outside) == 0:
        return float(time[0])
    if outside[-1] == len(time) - 1:
        raise ValueError(f"still {value[-1] - final:.3g} off {final:.3g} at the end of the record")
    return float(time[outside[-1] + 1])


def period_means(time, value, period):
    """Mean of value over each whole period from the record's start, at the period's end."""
    count = int((time[-1] - time[0]) / period)
    if count < 1:
        raise ValueError(f"the record is shorter than one period of {period:g} s")
    index = np.floor((time - time[0]) / period).astype(int)
    keep = index < count
    sums = np.bincount(index[keep], weights=value[keep], minlength=count)
    samples = np.bincount(index[keep], minlength=count)
    if np.any(samples == 0):
        raise ValueError(f"a period of {period:g} s holds no sample")
    return time[0] + period * np.arange(1, count + 1), sums / samples


def run_model(model, folder, parameters, run):
    """Run the model once and read its record."""
    folder.mkdir(parents=True, exist_ok=True)
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    arguments += [f"+{name}={value}" for name, value in run.items()]
    arguments.append("+record=record.txt")
    print(f"model_records: running {folder.name}", file=sys.stderr)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["vvp", "-n", str(model), *arguments], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0 or "error" in (folder / "run.log").read_text().lower():
        raise RuntimeError(f"the model failed in {folder}, see run.log")
    data = np.loadtxt(folder / "record.txt", ndmin=2)
    if data.shape[1] != 4 or len(data) < 2:
        raise RuntimeError(f"{folder}/record.txt is not a record of output, x and C_B")
    return data[:, 0], data[:, 1], data[:, 2]


def settle(parameters, xeq, name="settle", setting=0, rate_hz=NORMAL_RATE_HZ,
           stop_s=SETTLE_STOP):
    """Output offset and x's common mode from reset in normal mode."""
    run = {"test": 0, "corner": setting, "stop_s": stop_s, "steps_per_slot": 2,
           "record_every": 16}
    time, output, x = run_model(MODEL, WORK / name, parameters, run)
    if time[-1] < stop_s - 1e-3:
        raise ValueError(f"{name}: the record ends at {time[-1]:.3f} s, before {stop_s:g} s")

    # Average the end over many transfers, because each one steps x and the output
    # At 62.5 Hz the steps are 0.14 mV on the output, more than the offset's tolerance.
    end = time >= time[-1] - END_WINDOW_S
    x_end = 1e3 * float(np.mean(x[end]))
    final_x = x_final_mv(parameters, rate_hz)
    final_output = 1e3 * float(np.mean(output[end]))
    return {
        "xeq_mv": xeq,
        "xeq_difference_mv": x_end - xeq,
        "x_final_mv": final_x,
        "x_end_mv": x_end,
        "x_settle_s": settle_time(time, 1e3 * x, final_x, X_TOLERANCE_MV),
        "x_over_10mv_s": float(time[np.argmax(np.abs(1e3 * x) > 10)]) if np.any(np.abs(1e3 * x) > 10) else None,
        "offset_end_mv": final_output,
        "offset_settle_s": settle_time(*period_means(time, 1e3 * output, 1 / rate_hz),
                                       final_output, OFFSET_TOLERANCE_MV),
    }


def distortion(parameters, level):
    """THD of the differential output with a 1 kHz tone at one level."""
    stop = THD_START + THD_CYCLES / 1e3
    tone = level * 1e-3 * math.sqrt(2) / gain(parameters)
    run = {"test": 0, "tone_hz": 1e3, "tone_v": tone, "stop_s": stop + 1e-3,
           "steps_per_slot": 4, "record_from_s": THD_START - 1e-3}
    time, output, _ = run_model(MODEL, WORK / f"thd_{level}", parameters, run)
    amplitude = harmonics(time, output, 1e3, THD_START, THD_CYCLES)
    thd = 100 * math.sqrt(float(np.sum(amplitude[1:] ** 2))) / amplitude[0]
    return {"level_mvrms": level, "out_mvrms": 1e3 * amplitude[0] / math.sqrt(2), "thd_pct": thd}


def offset(parameters, model, frequency, dither):
    """Mean differential output over whole cycles of a coherent tone."""
    tone = OFFSET_LEVEL_MVRMS * 1e-3 * math.sqrt(2) / gain(parameters)
    run = {"test": 0, "tone_hz": frequency, "tone_v": tone, "stop_s": OFFSET_STOP + 1e-3,
           "steps_per_slot": 4, "record_from_s": OFFSET_START - 1e-3}
    name = f"offset_{frequency:g}_{'dither' if dither else 'fixed'}"
    time, output, _ = run_model(model, WORK / name, parameters, run)
    cycles = int((OFFSET_STOP - OFFSET_START) * frequency)
    grid = OFFSET_START + np.arange(cycles * 256) / (256 * frequency)
    if time[0] > grid[0] or time[-1] < grid[-1]:
        raise ValueError(f"{name}: the record does not cover {OFFSET_START} s to {OFFSET_STOP} s")
    return {"tone_hz": frequency, "dither": dither,
            "offset_mv": 1e3 * float(np.mean(np.interp(grid, time, output)))}


def describe(path):
    """Where a log came from: its path under the checkout and the commit checked out there."""
    path = Path(path).resolve()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=path.parent,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    try:
        path = path.relative_to(ROOT)
    except ValueError:
        pass
    return f"{path}, in a checkout of commit {commit}"


def checkout():
    """The commit of this checkout, marked where the tree differs from it."""
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              f":!{REPORT.relative_to(ROOT)}"],
                             cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"{commit} with uncommitted changes" if changed else commit


def attempt(job, *arguments):
    try:
        return {"ok": True, **job(*arguments)}
    except (RuntimeError, ValueError, OSError) as error:
        return {"ok": False, "error": str(error)}


def lowest(parameters, xeq):
    """The power-up record at the lowest corner setting."""
    result = settle(parameters, xeq, "lowest", LOWEST_SETTING, LOWEST_RATE_HZ, LOWEST_STOP)
    print(f"x_end_62hz_mv = {result['x_end_mv']:.4g}")
    print(f"x_final_62hz_mv = {result['x_final_mv']:.4g}")
    print(f"{LOWEST_FIGURE} = {xeq:.4g}")
    print(f"xeq_difference_62hz_mv = {result['xeq_difference_mv']:.4g}")
    return result


def collect(parts, parameters, xeq, parameters_hot=None, xeq_hot=None):
    """Run the asked parts, at most two models at a time."""
    jobs = []
    if "lowest" in parts:
        jobs.append(("lowest", lowest, (parameters_hot, xeq_hot)))
    if "settle" in parts:
        jobs.append(("settle", settle, (parameters, xeq)))
    if "thd" in parts:
        jobs += [("thd", distortion, (parameters, level)) for level in THD_LEVELS_MVRMS]
    if "offset" in parts:
        for frequency in OFFSET_TONES_HZ:
            jobs.append(("offset", offset, (parameters, MODEL, frequency, True)))
            jobs.append(("offset", offset, (parameters, NO_DITHER, frequency, False)))
    with ThreadPoolExecutor(2) as pool:
        futures = [(part, pool.submit(attempt, job, *arguments)) for part, job, arguments in jobs]
        results = {part: [] for part in parts}
        for part, future in futures:
            results[part].append(future.result())
    return results


def number(value, unit, digits=3):
    return "never" if value is None else f"{value:.{digits}g} {unit}"


def write_report(results, parameters, xeq_source, xeq_hot_source="not recorded",
                 xeq_hot_how="printed"):
    lines = [
        "# Model records",
        "",
        "Generated by tools/model_records.py (`make records`) from the model's parameters at tt in "
        "model/params_tt.txt and, for the lowest corner setting, at ff_hot in "
        "model/params_ff_hot.txt. tools/model_bench.py wrote both. Do not edit it by hand.",
        "",
        "Each record runs the real-number model (model/crusa_model.sv) around the logic of "
        "rtl/crusa_ctrl.sv in normal mode, for longer than a transistor run can last. The model "
        f"has a midband gain of {gain(parameters):.3f} and no mismatch other than the two sides' "
        "own injected charge, which the extraction gives them.",
        "",
    ]
    commits = results.get("commits", {})
    if len(set(commits.values())) == 1:
        lines += [f"Every part was last run from commit {next(iter(commits.values()))}.", ""]
    elif commits:
        runs = ", ".join(f"{part} on {commit}" for part, commit in sorted(commits.items()))
        lines += [f"The parts were last run from these commits: {runs}.", ""]
    failed = []

    lines += ["## Power-up", ""]
    for result in results.get("settle", []):
        if not result["ok"]:
            failed.append(f"power-up: {result['error']}")
            lines += [f"The power-up record failed: {result['error']}.", ""]
            continue
        agreed = abs(result["xeq_difference_mv"]) <= XEQ_AGREEMENT_MV
        if not agreed:
            failed.append(f"power-up: x at {SETTLE_STOP:g} s lies "
                          f"{result['xeq_difference_mv']:.2f} mV from the xeq bench's equilibrium")
        lines += [
            f"The record starts at reset and runs {SETTLE_STOP:g} s at the 250 Hz feedback rate. "
            "Each transfer pushes the charge of C_C's parasitic share and of the switches into x, "
            "the leakage takes charge out between transfers, and C_C and the transfer switch's "
            "middle node return x toward vx, so x's common mode settles where these balance, "
            f"{result['x_final_mv']:.2f} mV from vx by the parameters.",
            "",
            f"The xeq bench finds the same equilibrium on the transistors. Its run at tt "
            f"({xeq_source}) gave {result['xeq_mv']:.2f} mV at 250 Hz, and the record "
            f"ends {result['xeq_difference_mv']:.2f} mV from it over its last {END_WINDOW_S:g} s, "
            + ("within" if agreed else "outside")
            + f" the {XEQ_AGREEMENT_MV:g} mV that the model must keep.",
            "",
            "| Quantity | Value |",
            "|---|---|",
            f"| x against vx, settled value from the parameters | {result['x_final_mv']:.2f} mV |",
            f"| x against vx over the last {END_WINDOW_S:g} s | {result['x_end_mv']:.2f} mV |",
            f"| x against vx at 250 Hz from the xeq bench | {result['xeq_mv']:.2f} mV |",
            f"| x first more than 10 mV from vx | {number(result['x_over_10mv_s'], 's')} |",
            f"| x within {X_TOLERANCE_MV:g} mV of its settled value | {number(result['x_settle_s'], 's')} |",
            f"| Differential output offset over the last {END_WINDOW_S:g} s | {result['offset_end_mv']:.3f} mV |",
            f"| Output offset, averaged over each feedback period, within {OFFSET_TOLERANCE_MV:g} mV of that | {number(result['offset_settle_s'], 's')} |",
            "",
        ]

    lines += ["## Power-up at the lowest corner setting", ""]
    for result in results.get("lowest", []):
        if not result["ok"]:
            failed.append(f"lowest setting: {result['error']}")
            lines += [f"The power-up record at the lowest setting failed: {result['error']}.", ""]
            continue
        agreed = abs(result["xeq_difference_mv"]) <= XEQ_AGREEMENT_MV
        if not agreed:
            failed.append(f"lowest setting: x at {LOWEST_STOP:g} s lies "
                          f"{result['xeq_difference_mv']:.2f} mV from the xeq bench's equilibrium")
        found = ("printed it" if xeq_hot_how == "printed" else
                 "gave the free equilibrium, the leakage and the restoring capacitance, and "
                 f"the equilibrium at {LOWEST_RATE_HZ:g} Hz is the free one less "
                 "I_leak/(f_fb·C_restore)")
        lines += [
            f"The record starts at reset with corner setting 11, so f_fb settles at "
            f"{LOWEST_RATE_HZ:g} Hz, and runs {LOWEST_STOP:g} s with the parameters at ff_hot, "
            "where the leakage out of x is largest (70 °C). Between transfers the leakage has "
            f"four times as long as at 250 Hz, so by the parameters x settles at "
            f"{result['x_final_mv']:.2f} mV against vx.",
            "",
            f"The xeq bench's run at ff_hot ({xeq_hot_source}) {found}, "
            f"{result['xeq_mv']:.2f} mV. The record ends "
            f"{result['xeq_difference_mv']:.2f} mV from it over its last {END_WINDOW_S:g} s, "
            + ("within" if agreed else "outside")
            + f" the {XEQ_AGREEMENT_MV:g} mV that the model must keep.",
            "",
            "| Quantity | Value |",
            "|---|---|",
            f"| x against vx, settled value from the parameters | {result['x_final_mv']:.2f} mV |",
            f"| x against vx over the last {END_WINDOW_S:g} s | {result['x_end_mv']:.2f} mV |",
            f"| x against vx at {LOWEST_RATE_HZ:g} Hz from the xeq bench | {result['xeq_mv']:.2f} mV |",
            f"| x first more than 10 mV from vx | {number(result['x_over_10mv_s'], 's')} |",
            f"| x within {X_TOLERANCE_MV:g} mV of its settled value | {number(result['x_settle_s'], 's')} |",
            f"| Differential output offset over the last {END_WINDOW_S:g} s | {result['offset_end_mv']:.3f} mV |",
            f"| Output offset, averaged over each feedback period, within {OFFSET_TOLERANCE_MV:g} mV of that | {number(result['offset_settle_s'], 's')} |",
            "",
        ]

    lines += ["## Distortion at 1 kHz", "",
              f"A 1 kHz tone runs from reset, and harmonics 2 to 9 are read over {THD_CYCLES} cycles "
              f"from {THD_START:g} s.", "",
              "| Output asked (mVrms) | Output (mVrms) | THD (%) |", "|---|---|---|"]
    for result in results.get("thd", []):
        if result["ok"]:
            lines.append(f"| {result['level_mvrms']} | {result['out_mvrms']:.1f} | {result['thd_pct']:.3g} |")
        else:
            failed.append(f"distortion: {result['error']}")
            lines.append(f"| | failed: {result['error']} | |")
    lines.append("")

    lines += ["## Offset from coherent tones", "",
              f"A tone at {OFFSET_LEVEL_MVRMS} mVrms differential output runs from reset, and the "
              f"differential output is averaged over whole cycles from {OFFSET_START:g} s to "
              f"{OFFSET_STOP:g} s. Without dither the transfer always comes in the first sample "
              "period of its feedback period, from rtl/crusa_ctrl.sv patched by model/no_dither.patch "
              "into build/.", "",
              "| Tone (Hz) | Transfer | Offset (mV) |", "|---|---|---|"]
    for result in results.get("offset", []):
        if result["ok"]:
            kind = "dithered" if result["dither"] else "first sample period"
            lines.append(f"| {result['tone_hz']:g} | {kind} | {result['offset_mv']:.3f} |")
        else:
            failed.append(f"offset: {result['error']}")
            lines.append(f"| | failed: {result['error']} | |")
    lines.append("")

    if failed:
        lines += ["## Failed runs", ""] + [f"- {item}" for item in failed] + [""]
    REPORT.write_text("\n".join(lines))
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parts", nargs="*",
                        help="settle, lowest, thd or offset; all four when none is named")
    parser.add_argument("--xeq", type=Path, default=XEQ_LOG,
                        help="log of an xeq run at tt, for the power-up record's comparison")
    parser.add_argument("--xeq-hot", type=Path, default=XEQ_HOT_LOG,
                        help="log of an xeq run at ff_hot, for the lowest setting's comparison")
    args = parser.parse_args(argv)
    args.parts = args.parts or ["settle", "lowest", "thd", "offset"]
    unknown = set(args.parts) - {"settle", "lowest", "thd", "offset"}
    if unknown:
        parser.error(f"no record named {', '.join(sorted(unknown))}")

    # Read the parameters and the transistors' equilibria
    parameters_hot = xeq = xeq_hot = None
    xeq_hot_how = "printed"
    try:
        parameters = read_parameters(PARAMETERS)
        if "settle" in args.parts:
            xeq = read_xeq(args.xeq)
        if "lowest" in args.parts:
            parameters_hot = read_parameters(PARAMETERS_HOT)
            xeq_hot, xeq_hot_how = read_xeq_lowest(args.xeq_hot)
    except (OSError, ValueError) as error:
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    for model in (MODEL, NO_DITHER):
        if "offset" in args.parts or model == MODEL:
            if not model.exists():
                print(f"model_records: {model} is not built", file=sys.stderr)
                return 1

    # Keep the parts that are not run from the last run
    store = WORK / "results.json"
    WORK.mkdir(parents=True, exist_ok=True)
    results = json.loads(store.read_text()) if store.exists() else {}
    results.update(collect(args.parts, parameters, xeq, parameters_hot, xeq_hot))
    results.setdefault("commits", {}).update({part: checkout() for part in args.parts})
    if "settle" in args.parts:
        results["xeq_source"] = describe(args.xeq)
    if "lowest" in args.parts:
        results["xeq_hot_source"] = describe(args.xeq_hot)
        results["xeq_hot_how"] = xeq_hot_how
    store.write_text(json.dumps(results, indent=1))

    failed = write_report(results, parameters, results.get("xeq_source", "not recorded"),
                          results.get("xeq_hot_source", "not recorded"),
                          results.get("xeq_hot_how", "printed"))
    print(f"model_records: wrote {REPORT}", file=sys.stderr)
    for item in failed:
        print(f"model_records: failed: {item}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
