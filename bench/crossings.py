# ----------------------------------------------------------------------------
# crossings.py  shortest benches at the range crossings, outside CI
# ----------------------------------------------------------------------------

import argparse
import datetime
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MAIN = "bench/crossings.toml"
SCHEMATIC = "bench/crossings_schematic.toml"
RESULTS = ROOT / "doc" / "crossings_results.rst"
RUNS = ROOT / "build" / "crossings"

CROSSINGS = ["slow_cold", "slow_cold_rc_low", "fast_hot_low_vdd", "fast_hot_rc_high", "sf", "fs",
             "sf_cold_low_vdd", "fs_hot_low_vdd"]

# netlist that each configuration simulates
SOURCES = {
    MAIN:      "lbg_core extracted, other blocks schematic",
    SCHEMATIC: "schematic",
}

# name in the record, bench, configuration, extra arguments of signoff sim
BENCHES = [
    ("dc",         "dc",      MAIN,      []),
    ("restart",    "restart", MAIN,      []),
    ("startup",    "startup", SCHEMATIC, ["--at", "ramp_us=1"]),
    ("loop",       "loop",    MAIN,      []),
    ("psrr",       "psrr",    MAIN,      []),
    ("noise_cold", "noise",   MAIN,      ["--at", "temp=-40"]),
    ("noise_hot",  "noise",   MAIN,      ["--at", "temp=125"]),
    ("supply",     "supply",  SCHEMATIC, []),
    ("trim",       "trim",    SCHEMATIC, []),
    ("headroom",   "headroom", SCHEMATIC, []),
]

# ngspice processes that a bench runs at once; at most two run in all
SLOTS = 2
BENCH_SLOTS = {"trim": 2}

# A run is bounded by its benches' own counts; this only stops a hung one.
CRASH_GUARD_S = 3 * 3600

ROW = re.compile(r"^row (\w+), (.+?): (.+)$")
FIGURE = re.compile(r"^\w+=\S+$")


# ----------------------------------------------------------------------------
# Configuration
# ----------------------------------------------------------------------------

def load(path, seen=()):
    """Corners and rows of a configuration with everything it includes."""
    if path in seen:
        raise ValueError(f"{path} includes itself")
    with open(ROOT / path, "rb") as handle:
        data = tomllib.load(handle)
    corners, rows = list(data.get("corner", [])), list(data.get("spec", []))
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more_corners, more_rows = load(name, (*seen, path))
        corners += more_corners
        rows += more_rows
    return corners, rows


def describe(corner):
    passives = f"res {corner.get('res', 'typical')}, cap {corner.get('cap', 'typical')}"
    return f"{corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, {passives}"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def command(corner, label, bench, config, extra):
    return ["signoff", "sim", config, bench, "--corner", corner, "-j", "1",
            "--out", str((RUNS / corner / label).relative_to(ROOT)), *extra]


class Slots:
    """ngspice processes in use, so that a bench of two waits for both."""

    def __init__(self, count):
        self.free = count
        self.condition = threading.Condition()

    def take(self, count):
        with self.condition:
            self.condition.wait_for(lambda: self.free >= count)
            self.free -= count

    def give(self, count):
        with self.condition:
            self.free += count
            self.condition.notify_all()


def run(corner, label, bench, config, extra, slots=None):
    """One bench at one crossing, logged as its command, its exit status and
    everything it printed."""
    words = command(corner, label, bench, config, extra)
    log = RUNS / corner / f"{label}.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    needed = min(BENCH_SLOTS.get(bench, 1), SLOTS)
    if slots:
        slots.take(needed)
    try:
        result = subprocess.run(words, cwd=ROOT, capture_output=True, text=True, timeout=CRASH_GUARD_S)
        output, status = result.stdout + result.stderr, result.returncode
    except subprocess.TimeoutExpired:
        output, status = f"stopped after {CRASH_GUARD_S} s\n", "time-out"
    finally:
        if slots:
            slots.give(needed)
    log.write_text(f"{' '.join(words)}\nexit {status}\n\n{output}")
    return parse(corner, label, bench, config, log)


def parse(corner, label, bench, config, log):
    """Exit status, figures and row lines of a logged run."""
    if not log.is_file():
        return {"command": " ".join(command(corner, label, bench, config, [])), "status": "not run",
                "figures": [], "rows": [], "date": "", "source": SOURCES[config]}
    words, status, output = log.read_text().split("\n", 2)
    status = status.removeprefix("exit ")
    date = datetime.date.fromtimestamp(log.stat().st_mtime).isoformat()

    # The figure line starts with the bench and the corner, then the at-values.
    figure_line = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}\b[^:]*: (.+)$")
    figures, rows = [], []
    for line in output.splitlines():
        line = line.strip()
        match = figure_line.match(line)
        if match:
            items = match.group(1).split(", ")
            figures += [item.replace("=", " = ", 1) for item in items if FIGURE.match(item)]
        match = ROW.match(line)
        if match:
            name, verdict, detail = match.groups()
            rows.append((name, re.sub(r" on the .*$", "", verdict), detail))
    return {"command": words, "status": status, "figures": figures, "rows": rows, "date": date,
            "source": SOURCES[config]}


def failed(result):
    return result["status"] != "0" or not result["figures"]


# ----------------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------------

def rst_text(text):
    """Plain text for a table cell: paths such as slow_cold_temp_-40.0 would
    otherwise read as references."""
    return re.sub(r"([\\*_`|])", r"\\\1", text)


def row_text(name, verdict, detail, typical_only):
    text = f"{name} {verdict}: {detail}"
    if name in typical_only:
        text += " (a row of the typical corner only, printed for information)"
    return text


def record(results, corners, typical_only):
    dates = sorted({result["date"] for runs in results.values() for result in runs.values() if result["date"]})
    lines = [
        ".. Generated by bench/crossings.py (make crossings); do not edit.",
        "",
        f"The runs below were made on {' to '.join(dates[::max(len(dates) - 1, 1)]) or 'no date'} "
        "by ``make crossings``, each with the command listed under its table.",
        "",
    ]
    for corner_name, runs in results.items():
        title = f"{corner_name}: {describe(corners[corner_name])}"
        lines += [title, "-" * len(title), "",
                  f"The table gives each bench's figures and rows at {corner_name}.", "",
                  ".. list-table::", "   :header-rows: 1", "   :widths: 10 14 38 38", "",
                  "   * - Bench", "     - Netlist", "     - Figures", "     - Rows"]
        for bench, result in runs.items():
            figures = "; ".join(result["figures"]) or "none printed"
            if failed(result):
                figures = f"run failed (exit {result['status']}); " + figures
            rows = "; ".join(row_text(*row, typical_only) for row in result["rows"]) or "none"
            lines += [f"   * - {bench}", f"     - {result['source']}", f"     - {rst_text(figures)}",
                      f"     - {rst_text(rows)}"]
        lines += ["", "Commands:", ""]
        lines += [f"- ``{result['command']}``" for result in runs.values()]
        lines.append("")
    RESULTS.write_text("\n".join(lines))


def report(corner, label, result, typical_only):
    state = "FAILED" if failed(result) else "done"
    missed = [name for name, verdict, _ in result["rows"] if verdict != "met" and name not in typical_only]
    print(f"crossings: {corner} {label} {state}" + (f", missed {', '.join(missed)}" if missed else ""), flush=True)


def main():
    parser = argparse.ArgumentParser(description="Run the shortest benches at the crossings and record them.")
    parser.add_argument("--crossings", default=",".join(CROSSINGS))
    parser.add_argument("--benches", default=",".join(label for label, _, _, _ in BENCHES))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2), help="benches run at once")
    parser.add_argument("--record-only", action="store_true", help="write the results from the last runs' logs")
    arguments = parser.parse_args()

    corner_list, rows = load(MAIN)
    schematic_corners, schematic_rows = load(SCHEMATIC)
    corners = {corner["name"]: corner for corner in corner_list + schematic_corners}
    typical_only = {row["name"] for row in rows + schematic_rows if row.get("corners") == ["tt"]}

    chosen = arguments.crossings.split(",")
    benches = [entry for entry in BENCHES if entry[0] in arguments.benches.split(",")]
    unknown = [name for name in chosen if name not in corners]
    if unknown or not benches:
        sys.exit(f"crossings: unknown crossing {', '.join(unknown)}" if unknown else "crossings: no bench chosen")

    pairs = [(corner, entry) for corner in chosen for entry in benches]
    if arguments.record_only:
        done = [parse(corner, label, bench, config, RUNS / corner / f"{label}.log")
                for corner, (label, bench, config, _) in pairs]
    else:
        slots = Slots(SLOTS if arguments.jobs > 1 else 1)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = [pool.submit(run, corner, *entry, slots if arguments.jobs > 1 else None)
                       for corner, entry in pairs]
            done = []
            for (corner, (label, _, _, _)), future in zip(pairs, futures):
                done.append(future.result())
                report(corner, label, done[-1], typical_only)

    results = {corner: {} for corner in chosen}
    for (corner, (label, _, _, _)), result in zip(pairs, done):
        results[corner][label] = result
    record(results, corners, typical_only)

    trouble = [(corner, bench) for corner, runs in results.items() for bench, result in runs.items()
               if failed(result) or any(verdict != "met" and name not in typical_only
                                        for name, verdict, _ in result["rows"])]
    print(f"crossings: written {RESULTS.relative_to(ROOT)}")
    if trouble:
        sys.exit("crossings: failed or missed at " + ", ".join(f"{corner} {bench}" for corner, bench in trouble))


if __name__ == "__main__":
    main()
