#!/usr/bin/env python3
"""Crusa crossing runs"""

import argparse
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/crossings.toml"
OUT = ROOT / "build" / "crossings"
DOC = ROOT / "doc" / "crossings.md"
COMMAND = "make crossings"

# Shortest bench of each block, longest first, with the figures shown beside the rows' own
BENCHES = {
    "early_release_fast": ("logic, SAFR and switches", []),
    "loop": ("test buffer, with the OTA's two loops", []),
    "startup": ("bias", []),
    "response": ("OTA and core", ["win_lo_mv", "win_hi_mv", "swing_lo_mv", "swing_hi_mv"]),
    "cmsense": ("CM sense", []),
}

# Swing margin that each output must keep at every crossing
SWING_TARGET_MV = 260
SWING = ("response", ["swing_lo_mv", "swing_hi_mv"])

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf|-inf"
ROW = re.compile(r"^row (\w+), (met|missed|not measured)\b(.*)$")


def fail(message):
    print(f"crossings: {message}", file=sys.stderr)
    sys.exit(1)


def load(path):
    """A configuration and the files that it includes, as a list of tables."""
    with open(ROOT / path, "rb") as handle:
        table = tomllib.load(handle)
    tables = [table]
    included = table.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        tables += load(name)
    return tables


def rows_by_bench(tables):
    """Names of the rows that each bench's figures feed."""
    rows = {}
    for table in tables:
        for spec in table.get("spec", []):
            bench, _, figure = spec["figure"].partition(".")
            rows.setdefault(bench, []).append((spec["name"], figure))
    return rows


def parse(text, bench, corner):
    """Figures and row verdicts from the output of one signoff sim run."""
    figures = None
    rows = {}
    head = f"{bench} {corner}: "
    for line in text.splitlines():
        if line.startswith(head):
            pairs = re.findall(rf"(\w+)=({NUMBER})(?:,|$)", line[len(head):])
            figures = {name: float(value) for name, value in pairs}
        match = ROW.match(line)
        if match:
            rows[match.group(1)] = {"status": match.group(2),
                                    "text": match.group(2) + match.group(3)}
    return figures, rows


def problems(figures, rows, expected):
    """What keeps one run from counting as a result."""
    found = []
    if figures is None:
        return ["no figures were printed"]
    for row, figure in expected:
        if figure not in figures:
            found.append(f"{figure} was not read")
        if row not in rows:
            found.append(f"row {row} was not judged")
        elif rows[row]["status"] == "not measured":
            found.append(f"row {row} {rows[row]['text']}")
    return found


def simulate(corner, bench, expected):
    """One bench at one crossing through signoff sim."""
    folder = OUT / corner / bench
    log = OUT / corner / f"{bench}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner,
               "--samples", "0", "-j", "1", "--out", str(folder.relative_to(ROOT))]
    print(f"crossings: running {bench} at {corner}", flush=True)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)

    figures, rows = parse(text, bench, corner)
    trouble = problems(figures, rows, expected)
    missed = sorted(name for name, row in rows.items() if row["status"] == "missed")
    verdict = "no figure" if trouble else ("missed" if missed else "met")
    print(f"crossings: {bench} at {corner} {verdict}"
          + (f" ({'; '.join(trouble)})" if trouble else "")
          + (f" (missed {', '.join(missed)})" if missed else ""), flush=True)
    return {"corner": corner, "bench": bench, "returncode": result.returncode,
            "figures": figures or {}, "rows": rows, "problems": trouble,
            "verdict": verdict, "log": str(log.relative_to(ROOT))}


def revision():
    """The commit that the run is made on, and whether sources differ from it."""
    commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip()
    changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                             cwd=ROOT, capture_output=True, text=True).stdout
    changed = [line[3:] for line in changes.splitlines() if line[3:] != "doc/crossings.md"]
    return commit or "unknown", changed


def run(jobs):
    tables = load(CONFIG)
    corners = tables[0].get("corner", [])
    if not corners:
        fail(f"{CONFIG} defines no corner of its own")
    rows = rows_by_bench(tables)

    # Run every bench at every crossing, a few at once
    commit, changed = revision()
    work = [(corner["name"], bench, rows.get(bench, []))
            for bench in BENCHES for corner in corners]
    print(f"crossings: {len(work)} runs on {commit[:7]}, {jobs} at once", flush=True)
    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(lambda item: simulate(*item), work))

    # Keep the figures for the document
    record = {"commit": commit, "changed": changed, "command": COMMAND,
              "corners": corners, "rows": rows, "runs": results}
    (OUT / "results.json").write_text(json.dumps(record, indent=1) + "\n")
    write_doc(record)

    unread = [r for r in results if r["verdict"] == "no figure"]
    missed = [r for r in results if r["verdict"] == "missed"]
    print(f"crossings: {len(results) - len(unread) - len(missed)} met, "
          f"{len(missed)} missed a row, {len(unread)} gave no figure")
    if unread:
        fail("some runs gave no result: "
             + ", ".join(f"{r['bench']} at {r['corner']}" for r in unread))


def number(value):
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def passives(corner):
    if "res" not in corner:
        return "typical"
    return f"{corner['res']} R, {corner['cap']} C"


def write_doc(record):
    corners = record["corners"]
    runs = {(r["corner"], r["bench"]): r for r in record["runs"]}
    lines = []
    add = lines.append

    add("# Crossing runs")
    add("")
    add("The sign-off corners (tt, ss_cold and ff_hot) move process, supply, temperature and "
        "passives together. The crossings below separate them where the specification's ranges "
        "allow: slow transistors with fast passives, fast transistors hot at the low supply, and "
        "the logic supply apart from the analog one. Each block's shortest bench runs once at "
        "every crossing, outside CI, and is judged against the rows that it feeds.")
    add("")
    add("This page is written by tools/crossings.py from build/crossings/results.json. "
        "Do not edit it by hand.")
    add("")

    add("## Running")
    add("")
    add("You run every crossing with `make crossings`. It simulates each bench at each crossing "
        "through `signoff sim signoff/crossings.toml BENCH --corner CROSSING --samples 0`, three "
        "at a time, and keeps each run's output in build/crossings/CROSSING/BENCH.log. "
        "It exits non-zero when a run crashes or a row's figure can't be read. A missed row is a "
        "result, so it is reported here and in the output without failing the command.")
    add("")
    commit = record["commit"]
    state = ("with these files changed from it: " + ", ".join(record["changed"])
             if record["changed"] else "with no local changes")
    add(f"The figures below come from `{record['command']}` on commit {commit[:7]} ({commit}), "
        f"{state}. crusa_core is simulated from the extraction of its drawn layout and the other "
        "blocks from their schematics, at transistor level.")
    add("")

    add("## Crossings")
    add("")
    add("| Crossing | Process | Temperature | vdda | vddd | Passives |")
    add("|---|---|---|---|---|---|")
    for c in corners:
        add(f"| {c['name']} | {c['process']} | {c['temp']:g} °C | {c['vdd']:.2f} V "
            f"| {c['params']['vddd']:.2f} V | {passives(c)} |")
    add("")
    add("The corner's vdd sets vdda, and its vddd parameter sets the logic supply, which "
        "feeds the phase logic, its kit buffers and the switch drivers. The split supplies run "
        "at tt and 27 °C, and again at ss_cold's process, temperature and passives, where "
        "x lies furthest from vx at release.")
    add("")

    add("## Benches")
    add("")
    add("| Block | Bench | Rows |")
    add("|---|---|---|")
    for bench, (block, _) in BENCHES.items():
        names = ", ".join(name for name, _ in record["rows"].get(bench, []))
        add(f"| {block} | {bench} | {names} |")
    add("")
    add("The step bench is the only other one that runs the test buffer, and it takes about "
        "3 minutes, so loop stands in for the buffer. early_release_fast is the shortest run "
        "of the whole circuit with its co-simulated logic. It brings the supplies up, releases "
        "hold and compares x with vx 2 µs later, but it does not follow the SAFR's transfers "
        "in normal mode as the power and thd benches do.")
    add("")

    add("## Results")
    add("")
    add("| Crossing | Bench | Figures | Rows | Status |")
    add("|---|---|---|---|---|")
    for c in corners:
        for bench, (_, extra) in BENCHES.items():
            r = runs.get((c["name"], bench))
            if r is None:
                add(f"| {c['name']} | {bench} | | | not run |")
                continue
            names = [figure for _, figure in record["rows"].get(bench, [])] + extra
            figures = ", ".join(f"{name} {number(r['figures'][name])}"
                                for name in names if name in r["figures"])
            verdicts = ", ".join(f"{name} {r['rows'][name]['status']}"
                                 if name in r["rows"] else f"{name} not judged"
                                 for name, _ in record["rows"].get(bench, []))
            add(f"| {c['name']} | {bench} | {figures} | {verdicts} | {r['verdict']} |")
    add("")

    add("## Swing margins")
    add("")
    add(f"Each output must keep {SWING_TARGET_MV} mV of swing margin above and below its "
        "operating point at every corner and at fast, 70 °C and 1.62 V. The margin is each cascode's headroom less 0.1 V, printed by the "
        "response bench for outp. outn is the mirror side, and no mismatch is drawn in these "
        "runs, so its margins are the same. This is a design target, not a row.")
    add("")
    add("| Crossing | Lower margin | Upper margin | Target |")
    add("|---|---|---|---|")
    bench, names = SWING
    for c in corners:
        r = runs.get((c["name"], bench))
        values = [r["figures"].get(name) if r else None for name in names]
        if None in values:
            add(f"| {c['name']} | | | not read |")
            continue
        reached = "reached" if min(values) >= SWING_TARGET_MV else "not reached"
        add(f"| {c['name']} | {values[0]:.0f} mV | {values[1]:.0f} mV | {reached} |")
    add("")

    add("## Misses")
    add("")
    bad = [r for r in record["runs"] if r["verdict"] != "met"]
    if not bad:
        add("Every run gave its figures, and every row that they feed was met at every crossing.")
    for r in bad:
        detail = "; ".join(r["problems"]) if r["problems"] else ", ".join(
            f"{name} {row['text']}" for name, row in r["rows"].items()
            if row["status"] != "met")
        add(f"- {r['bench']} at {r['corner']} {r['verdict']}: {detail}. "
            f"The log is {r['log']}.")
    add("")

    DOC.write_text("\n".join(lines))
    print(f"crossings: wrote {DOC.relative_to(ROOT)}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--doc-only", action="store_true",
                        help="write the document from the last results")
    args = parser.parse_args(argv)

    if args.doc_only:
        try:
            record = json.loads((OUT / "results.json").read_text())
        except (OSError, ValueError) as error:
            fail(f"no results to write from: {error}")
        write_doc(record)
    else:
        run(args.jobs)


if __name__ == "__main__":
    main()
