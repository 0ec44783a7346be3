# ----------------------------------------------------------------------------
# test_figures.py  tests of the datasheet figures and plots
# ----------------------------------------------------------------------------

import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "figures"
RUNS = CASES / "runs"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


figures = load("figures")
plots = load("plots")


def small_run(folder="good"):
    run = figures.load_run(CASES, RUNS / folder, "small")
    return run, {row.name: figures.judge(run, row) for row in run.configuration.rows}


# ----------------------------------------------------------------------------
# Worst value
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[290.0, 310.0], [310.0, 290.0]])
def test_worst_of_a_max_row_is_the_largest(values):
    assert values[figures.worst(values, high=400)] == 310.0


@pytest.mark.parametrize("values", [[53.9, 66.9], [66.9, 53.9]])
def test_worst_of_a_min_row_is_the_least(values):
    assert values[figures.worst(values, low=45)] == 53.9


@pytest.mark.parametrize("values", [[1.15, 1.245], [1.245, 1.15]])
def test_worst_of_a_window_is_nearest_a_bound(values):
    assert values[figures.worst(values, low=1.14, high=1.26)] == 1.15


def test_worst_needs_a_limit_and_values():
    with pytest.raises(ValueError):
        figures.worst([1.0, 2.0])
    with pytest.raises(ValueError):
        figures.worst([], high=1.0)


# ----------------------------------------------------------------------------
# Rows of a small run
# ----------------------------------------------------------------------------

def test_rows_and_their_worst_values():
    _, results = small_run()
    assert results["noise_1k"].worst == (310.0, "slow_cold, -40 C")
    assert results["noise_1k"].cells["slow_cold"] == ["310 (-40 C)", "260 (125 C)"]
    assert results["psrr_1k"].worst == (53.9, "slow_cold")
    assert results["vref_corners"].worst == (1.15, "slow_cold")
    assert results["restart_mismatch"].worst == (5.041, "tt, sample 2")
    assert results["restart_mismatch"].cells["tt"] == ["4.4 to 5.041 (3 samples)"]
    assert results["settle_offset"].cells["tt"] == ["120 (worst of 3)"]
    assert [result.status for result in results.values()] == [
        "met", "met", "met", "met", "not measured (stretch)", "not measured", "met",
        "met", "missed", "failed"]


def test_rows_not_measured_or_failed_say_so():
    _, results = small_run()
    assert results["model_noise"].reason == "there is no [[bench]] named model yet"
    assert results["model_noise"].cells == {"tt": ["not measured"], "slow_cold": [], "fast_hot": []}
    assert results["kick_once"].reason == "no figure at fast_hot"
    assert results["kick_once"].cells["fast_hot"] == ["not measured"]
    assert results["vref_sigma"].cells["tt"] == ["4.1 (sigma of 30 samples)"]


@pytest.mark.parametrize("area, status", [(57655.0, "met"), (61000.0, "missed")])
def test_geometry_row_holds_at_no_corner(area, status):
    run, _ = small_run()
    row = figures.Row(name="core_area", about="Area", bench="lbg_core", low=None, high=60000.0,
                      unit="um2", stretch=False, corners=list(run.configuration.corners), locked=False)
    corner, where = figures.split_where("the bounding box of lbg_core", run.configuration.corners)
    run.values.append(figures.Value("core_area", corner, where, area))
    result = figures.judge(run, row)
    assert result.status == status
    assert result.worst == (area, "the bounding box of lbg_core")
    assert result.cells["fast_hot"] == [f"{area:.0f} (no corner)"]
    assert result.source == "drawn layout, small"


def test_where_of_no_corner_and_no_box_fails():
    with pytest.raises(figures.RunError, match="names no corner"):
        figures.split_where("the box", ["tt", "slow_cold"])


def test_locked_rows_are_the_specification():
    run, _ = small_run()
    locked = [row.name for row in run.configuration.rows if row.locked]
    assert locked == ["noise_1k", "psrr_1k", "vref_corners", "vref_sigma", "noise_lf", "model_noise", "lde_alpha"]


def test_source_follows_configuration_and_bench():
    run, results = small_run()
    assert results["noise_1k"].source == "extracted core, small"
    assert results["noise_lf"].source == "model, small"
    assert results["lde_alpha"].source == "layout script, small"
    run.schematic_cells.add("lbg_core")
    row = next(row for row in run.configuration.rows if row.name == "psrr_1k")
    assert figures.judge(run, row).source == "schematic, small"


def test_limit_text():
    run, _ = small_run()
    rows = {row.name: row for row in run.configuration.rows}
    assert figures.limit_text(rows["noise_1k"]) == "at most 400 nV/rtHz"
    assert figures.limit_text(rows["psrr_1k"]) == "at least 45 dB"
    assert figures.limit_text(rows["vref_corners"]) == "1.14 to 1.26 V"
    assert figures.limit_text(rows["kick_once"]) == "exactly 1"


def test_faults_part_reads_the_report():
    run, _ = small_run()
    text = "\n".join(figures.faults_part({name: run for name in figures.CONFIGURATIONS}, CASES))
    assert "Every dummy of the pair sits at one end of its strip" in text
    assert "caught by spec:lde_alpha: 37.2 %" in text


@pytest.mark.parametrize("folder, message", [
    ("garbled_values", "unparsed line"),
    ("bad_header", "header"),
    ("garbled_report", "report.json"),
    ("no_spec_check", "no verdict or no spec check"),
    ("nosuch", "missing"),
])
def test_missing_or_garbled_run_fails(folder, message):
    with pytest.raises(figures.RunError, match=message):
        figures.load_run(CASES, RUNS / folder, "small")


def test_command_fails_on_a_missing_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "figures.py"), str(tmp_path / "nosuch")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr


# ----------------------------------------------------------------------------
# README markers
# ----------------------------------------------------------------------------

def test_readme_rewritten_between_markers(tmp_path):
    readme = tmp_path / "README.md"
    begin = figures.README_BEGIN.format(part="own")
    readme.write_text(f"head\n{begin}\n| old |\n{figures.README_END}\ntail\n")
    text = figures.rewrite_readme(readme, {"own": ["| new |"]})
    assert text == f"head\n{begin}\n| new |\n{figures.README_END}\ntail\n"


def test_readme_without_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("head\n| old |\ntail\n")
    with pytest.raises(figures.RunError, match="markers"):
        figures.rewrite_readme(readme, {"own": ["| new |"]})


# ----------------------------------------------------------------------------
# Bench files
# ----------------------------------------------------------------------------

def write_trim(folder, curvature=0.002):
    folder.mkdir(parents=True)
    temps = np.array([-40.0, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125])
    for code in range(16):
        # the slope vanishes at code 6
        vref = 1.17 + 2.8e-3 * code + 1e-5 * (code - 6) * (temps - 27) - curvature * ((temps - 42.5) / 82.5) ** 2
        lines = [" op_temp v(vref)"] + [f" {temp:.6e} {volts:.10e}" for temp, volts in zip(temps, vref)]
        (folder / f"code{code:02d}.dat").write_text("\n".join(lines) + "\n")


def test_trim_codes_known_answer(tmp_path):
    write_trim(tmp_path / "tt")
    table = figures.trim_codes(tmp_path / "tt")
    assert [entry[0] for entry in table] == list(range(16))
    steps = np.diff([entry[1] for entry in table])
    assert steps == pytest.approx(np.full(15, 2.8e-3), abs=1e-9)
    assert min(table, key=lambda entry: entry[2])[0] == 6
    assert figures.trim_codes(tmp_path / "nosuch") is None


def test_trim_codes_garbled_fails(tmp_path):
    write_trim(tmp_path / "tt")
    (tmp_path / "tt" / "code05.dat").write_text(" op_temp v(vref)\n 27 one\n")
    with pytest.raises(ValueError, match="unparsed"):
        figures.trim_codes(tmp_path / "tt")


def test_bench_logs_by_corner(tmp_path):
    folder = tmp_path / "main" / "spec" / "dip"
    for name, text in (("tt", "idd_settled_ua = 30.5\nvref_dip_min_v = 0.97\n"),
                       ("slow_cold_ramp_us_1", "idd_settled_ua = 20.0\nnote: a line of words\n")):
        (folder / name).mkdir(parents=True)
        (folder / name / "command.log").write_text(text)
    logs = figures.bench_logs(tmp_path, "main", "dip", ["tt", "slow_cold", "fast_hot"])
    assert figures.log_value(logs, "tt", "vref_dip_min_v") == 0.97
    assert figures.log_value(logs, "slow_cold", "idd_settled_ua") == 20.0
    assert figures.log_value(logs, "fast_hot", "idd_settled_ua") is None
    assert figures.bench_logs(tmp_path, "main", "nosuch", ["tt"]) == {}


def fake_runs(build, corners):
    from types import SimpleNamespace
    return {name: SimpleNamespace(name=name, build=build, schematic_cells=set(),
                                  configuration=SimpleNamespace(corners=list(corners[name]), kind="models",
                                                                drawn=False))
            for name in figures.CONFIGURATIONS}


def test_corners_of_every_configuration_in_order(tmp_path):
    runs = fake_runs(tmp_path, {figures.MAIN: ["tt", "slow_cold"], figures.SCHEMATIC: ["tt", "fs_hot", "slow_cold"],
                                figures.CORE: ["sf_cold", "tt"]})
    assert figures.all_corners(runs) == ["tt", "slow_cold", "fs_hot", "sf_cold"]


def test_other_figures_at_a_corner_the_configuration_does_not_run(tmp_path):
    folder = tmp_path / figures.MAIN / "spec" / "dc"
    for corner, volts in (("tt", 0.5), ("slow_cold", 0.8)):
        (folder / corner).mkdir(parents=True)
        (folder / corner / "command.log").write_text(f"vds_pair_b_v = {volts}\n")
    runs = fake_runs(tmp_path, {figures.MAIN: ["tt", "slow_cold"], figures.SCHEMATIC: ["tt", "slow_cold", "fs_hot"],
                                figures.CORE: ["tt"]})
    rows = figures.other_figures(runs, ["tt", "slow_cold", "fs_hot"], leave_out=("loop", "psrr", "dip", "supply", "trim"))
    cells = {label: cells for label, cells, _ in rows}
    assert cells["Pair drain-source, M1 (node B) (V)"] == ["0.5", "0.8", "not run"]
    assert cells["Pair drain-source, M2 (node A) (V)"] == ["not measured", "not measured", "not run"]


def test_bench_logs_garbled_figure_fails(tmp_path):
    folder = tmp_path / "main" / "spec" / "dip" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("idd_settled_ua = thirty\n")
    with pytest.raises(figures.RunError, match="unparsed figure"):
        figures.bench_logs(tmp_path, "main", "dip", ["tt"])


def test_psrr_table_reads_the_spectrum(tmp_path):
    folder = tmp_path / "main" / "spec" / "psrr" / "tt"
    folder.mkdir(parents=True)
    frequency = np.logspace(1, 7, 121)
    gain_db = -60 + 20 * np.log10(np.sqrt(1 + (frequency / 1e4) ** 2))
    rows = [" frequency vdb(vref)"] + [f" {f:.10e} {g:.10e}" for f, g in zip(frequency, gain_db)]
    (folder / "psrr_spectrum.dat").write_text("\n".join(rows) + "\n")
    (folder / "command.log").write_text("psrr_1k_db = 60\npsrr_worst_to_1meg_db = 20\n")
    run = figures.Run("main", None, [], {}, tmp_path)
    header, table, missing = figures.psrr_table(run, ["tt", "fast_hot"])
    assert header[1] == "10 Hz" and header[6] == "1 MHz"
    assert table[0][1] == "60"
    assert table[0][4] == "56.99"
    assert table[0][-1] == "20"
    assert missing == ["fast_hot"]


# ----------------------------------------------------------------------------
# Noise plot
# ----------------------------------------------------------------------------

def test_read_columns_known_file():
    data = plots.read_columns(CASES / "noise_spectrum.dat", ["frequency_hz", "model_v_rthz"])
    assert data["frequency_hz"][0] == pytest.approx(0.1)
    assert data["model_v_rthz"][-1] == pytest.approx(2.551402e-07)


def test_read_columns_header_in_a_comment():
    data = plots.read_columns(CASES / "noise_spectrum_hash_header.dat", ["frequency_hz", "transistors_v_rthz"])
    assert list(data["frequency_hz"]) == [0.1, 1.0, 10.0]
    assert data["transistors_v_rthz"][1] == pytest.approx(2.6e-6)


def test_read_columns_without_names_fails(tmp_path):
    path = tmp_path / "bare.dat"
    path.write_text("0.1 1e-6 1e-6\n1.0 1e-7 1e-7\n")
    with pytest.raises(ValueError, match="names the columns"):
        plots.read_columns(path, ["frequency_hz"])


def test_read_columns_garbled_or_missing_fails(tmp_path):
    with pytest.raises(ValueError, match="unparsed"):
        plots.read_columns(CASES / "noise_spectrum_garbled.dat", ["frequency_hz"])
    with pytest.raises(ValueError, match="no column"):
        plots.read_columns(CASES / "noise_spectrum.dat", ["frequency"])
    with pytest.raises(FileNotFoundError):
        plots.read_columns(tmp_path / "nosuch.dat", ["frequency_hz"])


def test_noise_plot_from_a_small_file(tmp_path):
    run = tmp_path / "build" / plots.MAIN
    folder = run / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "noise_spectrum.dat").write_text((CASES / "noise_spectrum.dat").read_text())
    (run / "report.json").write_text((RUNS / "good" / "small" / "report.json").read_text())
    (run / "spec" / "values.csv").write_text((RUNS / "good" / "small" / "spec" / "values.csv").read_text())
    plots.noise_density(tmp_path / "build", tmp_path)
    assert (tmp_path / "noise_density.png").stat().st_size > 1000


def test_plots_fail_on_a_missing_run(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "plots.py"), str(tmp_path / "nosuch")],
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode != 0
    assert "not made" in result.stderr and "missing" in result.stderr
