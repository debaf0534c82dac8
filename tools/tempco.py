#!/usr/bin/env python3
"""Crusa test-mode corner at both ends of the temperature range"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)


def fail(message):
    print(f"tempco: {message}", file=sys.stderr)
    sys.exit(1)


def spread(corners):
    """Highest corner over lowest."""
    if len(corners) < 2:
        raise ValueError("needs at least two corners")
    if min(corners) <= 0:
        raise ValueError(f"a corner is not positive: {corners}")
    return max(corners) / min(corners)


def read_figure(text, name):
    """The number printed as 'name = number', exactly once."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"expected one '{name} = ...' line, found {len(found)}")
    try:
        return float(found[0])
    except ValueError:
        raise ValueError(f"'{name}' is not a number: {found[0]}") from None


def signoff_paths():
    """The corner's header, the netlist and the run folder that signoff gives a command bench."""
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]))


def expand(path, vvp):
    """The deck with its includes inlined and the logic pointed at a local link."""
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1).replace("$ROOT", str(ROOT)))
            lines += expand(path.parent / target, vvp)
        else:
            lines.append(line.replace("$ROOT/build/crusa_ctrl.vvp", vvp))
    return lines


def write_deck(folder, header, netlist, deck, temperature=None):
    """A copy of a deck with the corner's header, at another temperature if one is given."""
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "crusa_ctrl.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build" / "crusa_ctrl.vvp")
    # Read the kit's models as they were written, on one thread, with no progress lines
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset norefvalue\n")

    # Put the temperature in place of the corner's own
    head = header.read_text().splitlines()
    if temperature is not None:
        head = [line for line in head if not line.lower().startswith(".temp")]
        if len(head) == len(header.read_text().splitlines()):
            raise ValueError(f"{header} has no .temp line")
        head.append(f".temp {temperature}")
    body = expand(deck, "crusa_ctrl.vvp")
    text = [body[0], *head, f".include {netlist}", *body[1:]]
    (folder / "run.sp").write_text("\n".join(text) + "\n")


def run_one(folder, fit_args):
    """Simulate one deck, then fit its step."""
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed in {folder}, see run.log")
    fit = subprocess.run([sys.executable, str(ROOT / "tools" / "fit_corner.py"),
                          str(folder / "step.txt"), *fit_args],
                         capture_output=True, text=True)
    if fit.returncode != 0:
        raise RuntimeError(f"the fit failed in {folder}: {fit.stderr.strip()}")
    return read_figure(fit.stdout, "fhp_hz")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default=str(ROOT / "benches" / "step.sp"))
    parser.add_argument("--temps", type=float, nargs="+", default=[0.0, 70.0])
    parser.add_argument("--step", default="5.45e-3")
    parser.add_argument("--length", default="12e-3")
    args = parser.parse_args(argv)

    try:
        header, netlist, work = signoff_paths()
    except KeyError as error:
        fail(f"{error.args[0]} is not set")

    # Write one deck a temperature
    folders = []
    for temperature in args.temps:
        folder = work / f"temp_{temperature:g}"
        try:
            write_deck(folder, header, netlist, Path(args.deck), temperature)
        except (OSError, ValueError) as error:
            fail(str(error))
        folders.append(folder)

    # Run them side by side, one thread each
    print(f"tempco: simulating at {', '.join(f'{t:g} C' for t in args.temps)}", file=sys.stderr)
    fit_args = ["--step", args.step, "--length", args.length]
    with ThreadPoolExecutor(len(folders)) as pool:
        jobs = [pool.submit(run_one, folder, fit_args) for folder in folders]
        try:
            corners = [job.result() for job in jobs]
        except (RuntimeError, ValueError) as error:
            fail(str(error))

    for temperature, corner in zip(args.temps, corners):
        print(f"fhp_{temperature:g}c_hz = {corner:.5g}")
    try:
        print(f"spread = {spread(corners):.5g}")
    except ValueError as error:
        fail(str(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
