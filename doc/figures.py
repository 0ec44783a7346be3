# ----------------------------------------------------------------------------
# figures.py  datasheet and README figures from a sign-off run
# ----------------------------------------------------------------------------

import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lbg.measure import box_tc_ppm, read_wrdata  # noqa: E402

MAIN = "lectern_bandgap"
SCHEMATIC = "lectern_bandgap_schematic"
CORE = "lbg_core"
CONFIGURATIONS = (MAIN, SCHEMATIC, CORE)
DRAWN_CELL = "lbg_core"

OUTPUT = ROOT / "doc" / "figures.rst"
README = ROOT / "README.md"
README_BEGIN = "<!-- figures: {part}, written by doc/figures.py -->"
README_END = "<!-- end of figures -->"

# Benches whose figures come from something other than a netlist of the
# configuration's cells.
BENCH_SOURCES = {
    "model":     "model",
    "logic":     "logic bench",
    "flow":      "flow",
    "lde":       "layout script",
    "placement": "placement netlist",
    "lbg_core":  "drawn layout",
}

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
NETLIST_NOTE = re.compile(r"^([\w, ]+): simulated from the SPICE netlist")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
PSRR_FREQUENCIES = (10, 100, 1e3, 1e4, 1e5, 1e6)
TRIM_CODES = 16
TRIM_TEMP = 27.0


class RunError(ValueError):
    """A run's file that is missing, garbled or inconsistent."""


# ----------------------------------------------------------------------------
# Configurations
# ----------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    about: str
    bench: str
    low: float | None
    high: float | None
    unit: str
    stretch: bool
    corners: list
    locked: bool


@dataclass
class Configuration:
    name: str
    kind: str
    corners: list
    rows: list
    benches: dict
    faults: list
    drawn: bool


def _load_toml(path):
    try:
        return tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise RunError(f"{path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None


def _collect(root, path, locked, depth, found):
    if depth > 4:
        raise RunError(f"{path}: includes nested more than 4 deep")
    data = _load_toml(path)
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        _collect(root, root / name, True, depth + 1, found)
    found.append((data, locked))


def load_configuration(root, name):
    parts = []
    _collect(Path(root), Path(root) / "signoff" / f"{name}.toml", False, 0, parts)

    kind, corners, specs, benches, faults, drawn = None, [], [], {}, [], False
    for data, locked in parts:
        kind = data.get("kind", kind)
        corners += [corner["name"] for corner in data.get("corner", [])]
        specs += [(spec, locked) for spec in data.get("spec", [])]
        benches.update({bench["name"]: bench for bench in data.get("bench", [])})
        faults += data.get("fault", [])
        library = data.get("library", {})
        if library.get("cells") == [DRAWN_CELL] and ("layout" in library or "extracted" in library):
            drawn = True
        for cell in data.get("cell", []):
            if cell.get("name") == DRAWN_CELL and ("layout" in cell or "extracted" in cell):
                drawn = True
    if not corners:
        raise RunError(f"configuration {name} names no corner")

    rows = []
    for spec, locked in specs:
        bench = spec["figure"].split(".", 1)[0]
        if "corners" in spec:
            expected = list(spec["corners"])
        elif "samples" in spec or "no_corners" in benches.get(bench, {}):
            expected = [corners[0]]
        else:
            expected = list(corners)
        rows.append(Row(name=spec["name"], about=spec.get("about", spec["name"]), bench=bench,
                        low=spec.get("min"), high=spec.get("max"), unit=spec.get("unit", ""),
                        stretch=bool(spec.get("stretch", False)), corners=expected, locked=locked))
    return Configuration(name, kind or "", corners, rows, benches, faults, drawn)


# ----------------------------------------------------------------------------
# Run files
# ----------------------------------------------------------------------------

@dataclass
class Value:
    row: str
    corner: str
    condition: str
    value: float


GEOMETRY = re.compile(r"the bounding box of \w+")


def split_where(where, corners):
    """('slow_cold', 'temp=125') from 'slow_cold temp=125'.

    A figure of the layout's geometry (the bounding box of a cell) holds at
    no corner, and comes back as ('', where).
    """
    for corner in sorted(corners, key=len, reverse=True):
        if where == corner:
            return corner, ""
        if where.startswith(corner) and where[len(corner)] in " ,":
            return corner, where[len(corner):].lstrip(" ,")
    if GEOMETRY.fullmatch(where):
        return "", where
    raise RunError(f"'{where}' names no corner of {', '.join(corners)}")


def read_values(path, corners):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise RunError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    values = []
    for line_number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        try:
            row, where, text, _, _ = line
            value = float(text)
        except ValueError:
            raise RunError(f"{path}:{line_number}: unparsed line: {','.join(line)[:60]}") from None
        if math.isnan(value):
            raise RunError(f"{path}:{line_number}: value is not a number")
        corner, condition = split_where(where, corners)
        values.append(Value(row, corner, condition, value))
    return values


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{path}: {error}") from None
    if not isinstance(report, dict) or "verdict" not in report or "spec" not in report.get("checks", {}):
        raise RunError(f"{path}: no verdict or no spec check")
    return report


def bench_logs(build, configuration, bench, corners):
    """{corner: [(folder, {figure: [values]})]} of a bench's command logs;
    {} where the bench did not run."""
    folder = Path(build) / configuration / "spec" / bench
    if not folder.is_dir():
        return {}
    logs = {}
    for run in sorted(folder.iterdir()):
        log = run / "command.log"
        if not log.is_file():
            continue
        corner, _ = split_where(_folder_where(run.name, corners), corners)
        printed = {}
        for line in log.read_text().splitlines():
            match = FIGURE_LINE.match(line.strip())
            if not match:
                continue
            try:
                printed.setdefault(match.group(1), []).append(float(match.group(2)))
            except ValueError:
                raise RunError(f"{log}: unparsed figure: {line.strip()[:60]}") from None
        logs.setdefault(corner, []).append((run.name, printed))
    return logs


def _folder_where(name, corners):
    """'slow_cold temp_125' from the folder name 'slow_cold_temp_125'."""
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner:
            return name
        if name.startswith(corner + "_"):
            return f"{corner} {name[len(corner) + 1:]}"
    return name


@dataclass
class Run:
    name: str
    configuration: Configuration
    values: list
    report: dict
    build: Path
    schematic_cells: set = field(default_factory=set)

    @property
    def verdict(self):
        return self.report["verdict"]


def load_run(root, build, name):
    configuration = load_configuration(root, name)
    spec = Path(build) / name / "spec"
    report = read_report(Path(build) / name / "report.json")
    values = read_values(spec / "values.csv", configuration.corners)
    schematic_cells = set()
    for note in report["checks"]["spec"].get("notes", []):
        match = NETLIST_NOTE.match(note)
        if match:
            schematic_cells |= {cell.strip() for cell in match.group(1).split(",")}
    return Run(name, configuration, values, report, Path(build), schematic_cells)


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

def worst(values, low=None, high=None):
    """Index of the value nearest to failing: the largest of a max row, the
    least of a min row, the one nearest a bound of a window."""
    if not len(values):
        raise ValueError("no values")
    if low is None and high is None:
        raise ValueError("a row without a limit has no worst value")

    def margin(value):
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    margins = [margin(value) for value in values]
    return margins.index(min(margins))


def within(value, low, high):
    return (low is None or value >= low) and (high is None or value <= high)


def source_label(run, bench):
    """What a bench's figures come from in a run: the lbg_core cell is
    extracted where the configuration draws it and the report does not
    list it among the cells simulated from their SPICE netlists."""
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    if run.configuration.kind == "analog":
        return "extracted core alone"
    if run.configuration.drawn and DRAWN_CELL not in run.schematic_cells:
        return "extracted core"
    return "schematic"


def source(run, row):
    return f"{source_label(run, row.bench)}, {run.name}"


def condition_label(condition):
    match = re.fullmatch(r"(\w+)=(\S+)", condition)
    if not match:
        return condition
    key, value = match.groups()
    if key == "temp":
        return f"{value} C"
    if key == "ramp_us":
        microseconds = float(value)
        return f"{microseconds / 1000:g} ms ramp" if microseconds >= 1000 else f"{microseconds:g} us ramp"
    return f"{key} {value}"


def number(value, unit=""):
    # VREF is read to 0.1 mV, areas to the um2
    if unit == "V":
        return f"{value:.5g}"
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


@dataclass
class Result:
    row: Row
    source: str
    cells: dict
    worst: tuple | None
    status: str
    reason: str = ""


def judge(run, row):
    values = [value for value in run.values if value.row == row.name]
    items = {item["name"]: item for item in run.report["checks"]["spec"].get("items", [])}
    item = items.get(row.name)

    def show(value):
        return number(value, row.unit)

    # geometry: one figure for every corner
    if values and all(value.corner == "" for value in values):
        text = show(values[0].value)
        inside = within(values[0].value, row.low, row.high)
        status = "met" if inside and (item is None or item["status"] == "pass") else "missed"
        if row.low is None and row.high is None:
            status = "printed, no limit"
        cells = {corner: [f"{text} (no corner)"] for corner in run.configuration.corners}
        return Result(row, source(run, row), cells, (values[0].value, values[0].condition), status)

    # one cell a corner: a line per condition, samples as their range
    cells = {}
    for corner in run.configuration.corners:
        here = [value for value in values if value.corner == corner]
        lines = []
        samples = [value.value for value in here if value.condition.startswith("sample ")]
        if samples:
            lines.append(f"{show(min(samples))} to {show(max(samples))} ({len(samples)} samples)")
        conditions = [value.condition for value in here if not value.condition.startswith("sample ")]
        for condition in dict.fromkeys(conditions):
            group = [value.value for value in here if value.condition == condition]
            if row.low is None and row.high is None:
                text = show(group[0]) if len(group) == 1 else f"{show(min(group))} to {show(max(group))}"
            else:
                text = show(group[worst(group, row.low, row.high)])
                if len(group) > 1:
                    text += f" (worst of {len(group)})"
            label = condition_label(condition)
            lines.append(f"{text} ({label})" if label else text)
        if not lines and corner in row.corners:
            lines.append("not measured")
        cells[corner] = lines

    worst_value = None
    if values and (row.low is not None or row.high is not None):
        index = worst([value.value for value in values], row.low, row.high)
        chosen = values[index]
        where = chosen.corner
        if chosen.condition:
            where += f", {condition_label(chosen.condition)}"
        worst_value = (chosen.value, where)
    elif values:
        # with no limit, the span over the corners
        low, high = min(value.value for value in values), max(value.value for value in values)
        worst_value = (low, "every corner" if low == high else f"the least, {show(low)} to {show(high)} over the corners")

    missing = [corner for corner in row.corners if not any(value.corner == corner for value in values)]
    reason = ""
    if not values:
        status = "not measured"
        if item is not None and item["status"] != "pass":
            reason = item.get("text", "")
        elif item is None and not row.stretch:
            reason = "not in this run"
    elif missing:
        status = "failed"
        reason = f"no figure at {joined(missing)}"
    elif row.low is None and row.high is None:
        status = "printed, no limit"
    else:
        inside = all(within(value.value, row.low, row.high) for value in values)
        if item is None or item["status"] == "pass":
            status = "met" if inside else "missed"
        else:
            status = "missed" if not inside else "failed"
            reason = item.get("text", "") if inside else ""
    if row.stretch:
        status += " (stretch)"
    return Result(row, source(run, row), cells, worst_value, status, reason)


# ----------------------------------------------------------------------------
# Text
# ----------------------------------------------------------------------------

def limit_text(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.low is not None and row.high is not None:
        if row.low == row.high:
            return f"exactly {number(row.low)}{unit}"
        return f"{number(row.low)} to {number(row.high)}{unit}"
    if row.high is not None:
        return f"at most {number(row.high)}{unit}"
    if row.low is not None:
        return f"at least {number(row.low)}{unit}"
    return "no limit"


def worst_text(result):
    if result.worst is None:
        return ""
    unit = f" {result.row.unit}" if result.row.unit else ""
    return f"{number(result.worst[0], result.row.unit)}{unit}"


def status_text(result):
    return f"{result.status}: {result.reason}" if result.reason else result.status


def rst_cell(lines):
    lines = [line for line in lines if line != ""]
    if not lines:
        return ["     -"]
    if len(lines) == 1:
        return [f"     - {lines[0]}"]
    return [f"     - | {lines[0]}"] + [f"       | {line}" for line in lines[1:]]


def list_table(header, rows, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header] + rows:
        for index, cell in enumerate(cells):
            lines = rst_cell(cell if isinstance(cell, list) else [str(cell)])
            if index == 0:
                lines[0] = "   * -" + lines[0][6:]
            text += lines
    return text + [""]


def row_table(results, corners):
    header = ["Row", "Limit", *corners, "Worst", "Status", "Source"]
    rows = []
    for result in results:
        worst_cell = [worst_text(result), f"at {result.worst[1]}"] if result.worst else [""]
        rows.append([f"{result.row.about} ({result.row.name})", limit_text(result.row),
                     *[result.cells.get(corner, []) for corner in corners],
                     worst_cell, status_text(result), result.source])
    return list_table(header, rows, [22, 10] + [10] * len(corners) + [10, 10, 12])


def markdown_rows(results):
    lines = ["| Row | Limit | Worst | Where | Source |", "|---|---|---|---|---|"]
    for result in results:
        worst_cell = worst_text(result)
        if result.status != "met":
            worst_cell = f"{worst_cell}, {status_text(result)}" if worst_cell else status_text(result)
        where = result.worst[1] if result.worst else ""
        lines.append(f"| {result.row.about} ({result.row.name}) | {limit_text(result.row)} | "
                     f"{worst_cell} | {where} | {result.source} |")
    return lines


# ----------------------------------------------------------------------------
# Figures that no row holds
# ----------------------------------------------------------------------------

def log_value(logs, corner, name, pick=max):
    found = [value for _, printed in logs.get(corner, []) for value in printed.get(name, [])]
    return pick(found) if found else None


# (configuration, bench, figure, label, scale)
OTHER_FIGURES = [
    (MAIN,      "dc",   "vds_pair_b_v",          "Pair drain-source, M1 (node B) (V)",        1),
    (MAIN,      "dc",   "vds_pair_a_v",          "Pair drain-source, M2 (node A) (V)",        1),
    (MAIN,      "dc",   "vds_tail_v",            "Tail drain-source (V)",                     1),
    (MAIN,      "dc",   "x_v",                   "First-stage output x (V)",                  1),
    (MAIN,      "loop", "ugf_hz",                "Unity-gain frequency (kHz)",                1e-3),
    (MAIN,      "loop", "gain_margin_db",        "Gain margin (dB)",                          1),
    (MAIN,      "loop", "loop_gain_1k_db",       "Loop gain at 1 kHz (dB)",                   1),
    (MAIN,      "psrr", "psrr_worst_to_1meg_db", "Worst PSRR from 10 Hz to 1 MHz (dB)",       1),
    (SCHEMATIC, "dip",  "idd_settled_ua",        "Supply current, settled (uA)",              1),
    (SCHEMATIC, "dip",  "vref_dip_min_v",        "Lowest VREF in a dip to 1.0 V (V)",         1),
    (SCHEMATIC, "trim", "ron_cold_ohm",          "Closed trim switch at -40 C, code 8 (Ohm)", 1),
    (SCHEMATIC, "trim", "ron_hot_ohm",           "Closed trim switch at 125 C, code 8 (Ohm)", 1),
]

# Figures whose worst is the least, not the greatest, of several prints.
LEAST_IS_WORST = {"psrr_worst_to_1meg_db", "vref_dip_min_v", "gain_margin_db", "loop_gain_1k_db"}


def all_corners(runs):
    """The main configuration's corners, then those that only another runs."""
    corners = list(runs[MAIN].configuration.corners)
    for name in CONFIGURATIONS:
        corners += [corner for corner in runs[name].configuration.corners if corner not in corners]
    return corners


def other_figures(runs, corners, leave_out=()):
    rows = []
    cache = {}
    for configuration, bench, name, label, scale in OTHER_FIGURES:
        if bench in leave_out:
            continue
        key = (configuration, bench)
        if key not in cache:
            cache[key] = bench_logs(runs[configuration].build, configuration, bench, corners)
        pick = min if name in LEAST_IS_WORST else max
        cells = []
        for corner in corners:
            if corner not in runs[configuration].configuration.corners:
                cells.append("not run")
                continue
            value = log_value(cache[key], corner, name, pick)
            cells.append("not measured" if value is None else number(value * scale))
        rows.append((label, cells, f"{source_label(runs[configuration], bench)}, {configuration}"))
    return rows


# ----------------------------------------------------------------------------
# Characterised behaviour
# ----------------------------------------------------------------------------

def frequency_label(frequency):
    for scale, prefix in ((1e6, "M"), (1e3, "k")):
        if frequency >= scale:
            return f"{frequency / scale:g} {prefix}Hz"
    return f"{frequency:g} Hz"


def joined(words):
    words = list(words)
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def psrr_table(run, corners):
    logs = bench_logs(run.build, run.name, "psrr", corners)
    header = ["Corner", *[frequency_label(frequency) for frequency in PSRR_FREQUENCIES], "Worst, 10 Hz to 1 MHz"]
    rows, missing = [], []
    for corner in corners:
        folder = run.build / run.name / "spec" / "psrr" / corner
        spectrum = folder / "psrr_spectrum.dat"
        worst_db = log_value(logs, corner, "psrr_worst_to_1meg_db", min)
        if spectrum.is_file():
            data = read_wrdata(spectrum, ["frequency", "vdb(vref)"])
            frequency, rejection = data["frequency"], -data["vdb(vref)"]
            if frequency[0] > PSRR_FREQUENCIES[0] or frequency[-1] < PSRR_FREQUENCIES[-1]:
                raise RunError(f"{spectrum}: spectrum does not span 10 Hz to 1 MHz")
            points = [number(np.interp(np.log10(point), np.log10(frequency), rejection))
                      for point in PSRR_FREQUENCIES]
        else:
            missing.append(corner)
            points = ["not measured"] * len(PSRR_FREQUENCIES)
        rows.append([corner, *points, "not measured" if worst_db is None else number(worst_db)])
    return header, rows, missing


DIP_FIGURES = [
    ("vref_dip_min_v",  "Lowest VREF (V)",                       min),
    ("vref_dip_max_v",  "Highest VREF after the return (V)",     max),
    ("dip_settle_us",   "Settling to 1 % after the return (us)", max),
    ("dip_kick_pulses", "Start-up kick pulses",                  max),
]


def dip_table(run, corners):
    logs = bench_logs(run.build, run.name, "dip", corners)
    rows = []
    for name, label, pick in DIP_FIGURES:
        cells = []
        for corner in corners:
            value = log_value(logs, corner, name, pick)
            cells.append("not measured" if value is None else number(value))
        rows.append([label, *cells])
    return ["Figure", *corners], rows, bool(logs)


def current_table(runs, corners):
    schematic = runs[SCHEMATIC]
    dip = bench_logs(schematic.build, SCHEMATIC, "dip", corners)
    supply = bench_logs(schematic.build, SCHEMATIC, "supply", corners)
    rows = []
    for corner in corners:
        settled = log_value(dip, corner, "idd_settled_ua")
        ramped = log_value(supply, corner, "idd_ua")
        rows.append([corner, "not measured" if settled is None else number(settled),
                     "not run at this corner" if ramped is None else number(ramped)])
    header = ["Corner", "Held supply, 30 to 40 us (dip bench)", "After a 10 us ramp, 250 to 300 us (supply bench)"]
    return header, rows


# ----------------------------------------------------------------------------
# Trim code table
# ----------------------------------------------------------------------------

def trim_codes(folder):
    """[(code, VREF at 27 C, box TC)] from the trim bench's files, or None
    where the bench did not run."""
    folder = Path(folder)
    if not folder.is_dir():
        return None
    table = []
    for code in range(TRIM_CODES):
        data = read_wrdata(folder / f"code{code:02d}.dat", ["op_temp", "v(vref)"])
        temps, vref = data["op_temp"], data["v(vref)"]
        at_trim = np.flatnonzero(np.abs(temps - TRIM_TEMP) < 1e-6)
        if len(at_trim) != 1:
            raise RunError(f"{folder / f'code{code:02d}.dat'}: no single point at {TRIM_TEMP:g} C")
        table.append((code, float(vref[at_trim[0]]), box_tc_ppm(temps, vref)))
    return table


def trim_part(run, corner):
    table = trim_codes(run.build / run.name / "spec" / "trim" / corner)
    if table is None:
        return [f"The trim bench did not run at {corner} in this run, so the code table is not measured.", ""]
    steps = [None] + [1e3 * (table[index][1] - table[index - 1][1]) for index in range(1, len(table))]
    best = min(table, key=lambda entry: entry[2])[0]
    mean = 1e3 * (table[-1][1] - table[0][1]) / (len(table) - 1)
    text = [f"The table gives VREF at 27 C for every code at {corner}, from the trim bench's files "
            f"({source_label(run, 'trim')}, {run.name}). The mean step is {mean:.3f} mV, and code {best} "
            "gives the least box TC from -40 to 125 C.", ""]
    rows = []
    for (code, vref, tc), step in zip(table, steps):
        rows.append([str(code), f"{code:04b}", f"{vref:.5f}", "" if step is None else f"{step:.3f}",
                     f"{tc:.2f}" + (" (least)" if code == best else "")])
    text += list_table(["Code", "trim3 .. trim0", "VREF at 27 C (V)", "Step (mV)", "Box TC (ppm/C)"], rows,
                       [8, 12, 14, 10, 14])
    return text


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

MODEL_FIGURES = [
    ("noise_lf_uvrms",         "0.1 to 10 Hz noise, model (uVrms)"),
    ("noise_error_db",         "Noise at 1 kHz, model against transistors (dB)"),
    ("trim_yield_pct",         "Trim yield of 1000 samples, model (%)"),
    ("centre_code",            "Centre code expected in silicon, model"),
    ("best_code",              "Best code, model"),
    ("model_vref_27c_v",       "VREF at 27 C, model (V)"),
    ("transistor_vref_27c_v",  "VREF at 27 C, transistors (V)"),
    ("model_tc_best_ppm",      "Least box TC, model (ppm/C)"),
    ("transistor_tc_best_ppm", "Least box TC, transistors (ppm/C)"),
    ("model_sigma_mv",         "1-sigma spread of VREF before trim, model (mV)"),
]


def model_part(run, corners):
    logs = bench_logs(run.build, run.name, "model", corners)
    if not logs:
        return [f"The model bench did not run in this run ({run.name}), so none of its figures is measured.", ""]
    rows = []
    for name, label in MODEL_FIGURES:
        cells = []
        for corner in corners:
            value = log_value(logs, corner, name)
            cells.append("not measured" if value is None else number(value))
        rows.append([label, *cells])
    intro = (f"The table gives the model bench's figures at each corner ({run.name}). The transistors' "
             "figures come from the bench's own simulations in the same run, in which lbg_core is the "
             f"{source_label(run, 'dc')}.")
    return [intro, ""] + list_table(["Figure", *corners], rows, [30] + [12] * len(corners))


# ----------------------------------------------------------------------------
# Planted faults
# ----------------------------------------------------------------------------

def fault_summary(path):
    """The patch's first paragraph, without its opening words."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        return "patch missing"
    paragraph = []
    for line in lines:
        if not line.strip() or line.startswith("---"):
            break
        paragraph.append(line.strip())
    text = re.sub(r"^Deliberate test bug:\s*", "", " ".join(paragraph), flags=re.IGNORECASE)
    return text[:1].upper() + text[1:] if text else "no description"


def faults_part(runs, root):
    rows = []
    for name in CONFIGURATIONS:
        run = runs[name]
        items = {item["name"]: item for item in run.report["checks"].get("faults", {}).get("items", [])}
        for fault in run.configuration.faults:
            fault_name = fault.get("name", Path(fault.get("patch", "")).stem)
            what = fault_summary(Path(root) / fault["patch"]) if "patch" in fault else fault.get("build", "")
            item = items.get(fault_name)
            if item is None:
                result = "not run in this run"
            elif item["status"] == "pass":
                result = item.get("text", "caught")
            else:
                result = f"not caught: {item.get('text', '')}"
            must_fail = fault.get("fails") or f"command {fault.get('command', '')}"
            rows.append([fault_name, what, must_fail, result, name])
    if not rows:
        return ["No configuration lists a planted fault.", ""]
    text = ["The table gives every planted fault, what its patch changes, the item that must fail, and what "
            "the run found.", ""]
    header = ["Fault", "What it plants", "Must fail", "In this run", "Run"]
    return text + list_table(header, rows, [14, 40, 12, 26, 12])


# ----------------------------------------------------------------------------
# Documents
# ----------------------------------------------------------------------------

def run_sentence(runs, build):
    verdicts = [f"{name} {runs[name].verdict}" for name in CONFIGURATIONS]
    return (f"doc/figures.py wrote these figures from the sign-off run in {build}, whose reports give the "
            f"verdicts {', '.join(verdicts[:-1])} and {verdicts[-1]}.")


def part(name, lines):
    return [f".. part: {name}", "", *lines, f".. end of part: {name}", ""]


def heading(title):
    return [title, "=" * len(title), ""]


def row_results(runs):
    """Results of the locked rows and of the project's own."""
    specification, own = [], []
    for name in CONFIGURATIONS:
        for row in runs[name].configuration.rows:
            (specification if row.locked else own).append(judge(runs[name], row))
    return specification, own


def simple_table(header, rows, widths):
    return list_table(header, [list(row) for row in rows], widths)


def figures_rst(runs, build, root):
    corners = all_corners(runs)
    main_corners = runs[MAIN].configuration.corners
    schematic_corners = runs[SCHEMATIC].configuration.corners
    specification, own = row_results(runs)

    text = [f".. Generated by doc/figures.py from the sign-off run in {build}. Do not edit.", "",
            "=" * 30, "Figures of the sign-off run", "=" * 30, ""]
    text += part("run", [run_sentence(runs, build), ""])

    text += heading("Rows of the specification")
    text += part("specification", [
        "The table gives every row of the specification, its limit, its figure at each corner, the worst "
        "figure and where it occurs, the row's status in the run, and its source.", "",
        *row_table(specification, corners)])

    text += heading("Rows of the project's own")
    text += part("own", [
        "The table gives the rows that the project holds to limits of its own, in the same form.", "",
        *row_table(own, corners)])

    text += heading("Trim codes")
    text += part("trim", trim_part(runs[SCHEMATIC], corners[0]))

    header, rows, missing = psrr_table(runs[MAIN], main_corners)
    intro = ("The table gives the supply rejection in dB at each corner, on the "
             f"{source_label(runs[MAIN], 'psrr')}, read from the psrr bench's spectrum ({MAIN}).")
    if missing:
        intro += f" The spectrum was not written at {joined(missing)} in this run."
    text += heading("Supply rejection")
    text += part("psrr", [intro, "", *simple_table(header, rows, [12] + [9] * (len(header) - 1))])

    header, rows, ran = dip_table(runs[SCHEMATIC], schematic_corners)
    text += heading("Supply dip")
    if ran:
        dip = [f"The table gives the dip bench's figures on the {source_label(runs[SCHEMATIC], 'dip')} at each "
               f"corner ({SCHEMATIC}). The supply falls from its corner value to 1.0 V in 1 us, stays there for "
               "10 us and returns in 1 us.", "", *simple_table(header, rows, [30] + [12] * len(schematic_corners))]
    else:
        dip = [f"The dip bench did not run in this run ({SCHEMATIC}), so the dip is not measured.", ""]
    text += part("dip", dip)

    header, rows = current_table(runs, schematic_corners)
    text += heading("Supply current")
    text += part("current", [
        "The table gives the supply current in uA at each corner, on the "
        f"{source_label(runs[SCHEMATIC], 'dip')} ({SCHEMATIC}), taken from transients once VREF has settled "
        "at code 8 with the 5 pF load.", "",
        *simple_table(header, rows, [12, 20, 20])])

    rows = [[label, *cells, source_text]
            for label, cells, source_text in other_figures(runs, corners, leave_out=("dip",))]
    text += heading("Other figures")
    text += part("other", [
        "The table gives figures that the benches print and no row holds.", "",
        *simple_table(["Figure", *corners, "Source"], rows, [30] + [10] * len(corners) + [20])])

    text += heading("Model")
    text += part("model", model_part(runs[MAIN], main_corners))

    text += heading("Planted faults")
    text += part("faults", faults_part(runs, root))
    return "\n".join(text)


def readme_parts(runs, build):
    corners = all_corners(runs)
    specification, own = row_results(runs)

    other = ["| Figure | " + " | ".join(corners) + " | Source |", "|---|" + "---|" * len(corners) + "---|"]
    for label, cells, source_text in other_figures(runs, corners):
        other.append(f"| {label} | " + " | ".join(cells) + f" | {source_text} |")
    return {
        "specification": [run_sentence(runs, build), "", *markdown_rows(specification)],
        "own": markdown_rows(own),
        "other": other,
    }


def rewrite_readme(path, parts):
    text = Path(path).read_text()
    for name, lines in parts.items():
        begin = README_BEGIN.format(part=name)
        pattern = re.compile(re.escape(begin) + r"\n.*?" + re.escape(README_END), flags=re.DOTALL)
        if len(pattern.findall(text)) != 1:
            raise RunError(f"{path}: no single pair of markers '{begin}' and '{README_END}'")
        body = "\n".join(lines)
        text = pattern.sub(lambda _: f"{begin}\n{body}\n{README_END}", text)
    return text


def main(arguments):
    build = Path(arguments[0]) if arguments else ROOT / "build" / "signoff"
    try:
        shown = build.resolve().relative_to(ROOT)
    except ValueError:
        shown = build
    try:
        runs = {name: load_run(ROOT, build, name) for name in CONFIGURATIONS}
        rst = figures_rst(runs, shown, ROOT)
        readme = rewrite_readme(README, readme_parts(runs, shown))
    except (OSError, ValueError) as error:
        sys.exit(f"figures: {error}")
    OUTPUT.write_text(rst)
    README.write_text(readme)
    print(f"figures: wrote {OUTPUT.relative_to(ROOT)} and the figures of {README.relative_to(ROOT)} from {shown}")


if __name__ == "__main__":
    main(sys.argv[1:])
