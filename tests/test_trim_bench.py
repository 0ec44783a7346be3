# ----------------------------------------------------------------------------
# test_trim_bench.py  tests of the trim search command bench
# ----------------------------------------------------------------------------

import importlib.util
import re
import stat
from pathlib import Path

import numpy as np
from lbg import spice
import pytest
from tests.bench_environment import corner_environment

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "trim"

spec = importlib.util.spec_from_file_location("trim_bench", ROOT / "bench" / "trim.py")
trim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim)

TEMPS = np.array([-40.0, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125])
PROBES = trim.switch_probes(8)


# ----------------------------------------------------------------------------
# Made-up runs
# ----------------------------------------------------------------------------

def made_up_runs(best=5, jump=1e-3):
    # VREF rises 3 mV a code, with one odd step from code 11 to 12, and each
    # code's slope is 1.2 uV/C times 4 (code - best) + 1.
    runs = []
    for code in range(16):
        offset = 3e-3 * (code - 8) + (jump if code >= 12 else 0.0)
        slope = 1.2e-6 * (4 * (code - best) + 1)
        runs.append({"v(vref)": 1.2 + offset + slope * (TEMPS - 27)})

    # 5 uA through 200 Ohm at -40 C, rising 0.5 Ohm/C
    middle = runs[8]
    middle[PROBES[0]] = middle["v(vref)"] - 5e-6 * (200 + 0.5 * (TEMPS + 40))
    middle[PROBES[1]] = np.full_like(TEMPS, 5e-6)
    return runs


def at(temp, code, best=5, jump=1e-3):
    offset = 3e-3 * (code - 8) + (jump if code >= 12 else 0.0)
    return 1.2 + offset + 1.2e-6 * (4 * (code - best) + 1) * (temp - 27)


# ----------------------------------------------------------------------------
# Deck text
# ----------------------------------------------------------------------------

def test_deck_text():
    text = trim.deck(5, "/h.spice", "/n.spice", "/c.spice", 1.62)
    lines = text.splitlines()
    includes = [line for line in lines if line.startswith(".include")]
    assert includes == ['.include "/h.spice"', '.include "/n.spice"', '.include "/c.spice"',
                        f'.include "{spice.NODESET}"']
    assert "trim" in lines[0] and not lines[0].startswith("*")
    temps = " ".join(f"{temp:g}" for temp in TEMPS)
    for line in ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"foreach temperature {temps}",
                 "  option temp=$temperature", "  op", "  wrdata code05.dat op_temp v(vref)",
                 "xdut vdd 0 vref trim3 trim2 trim1 trim0 lectern_bandgap"]:
        assert line in lines
    assert re.search(r"^vsupply supply 0 +1\.62$", text, re.M)
    assert re.search(r"^rsupply supply vdd +1$", text, re.M)
    assert re.search(r"^cload +vref +0 +5p$", text, re.M)
    assert text.rstrip().endswith(".end")


@pytest.mark.parametrize("code", range(16))
def test_deck_pins_encode_code(code):
    text = trim.deck(code, "/h", "/n", "/c", 1.8)
    value = 0
    for bit in range(4):
        level = float(re.search(rf"^vtrim{bit} level{bit} 0 +(\S+)$", text, re.M).group(1))
        assert level in (0.0, 1.8)
        assert re.search(rf"^rtrim{bit} level{bit} trim{bit} 1k$", text, re.M)
        value += (level > 0) << bit
    assert value == code


def test_deck_saves_switch_probes():
    text = trim.deck(8, "/h", "/n", "/c", 1.8, PROBES)
    vectors = " ".join(["v(vref)", *PROBES])
    assert f"save {vectors} v(xdut.x)" in text.splitlines()
    assert f"  wrdata code08.dat op_temp {vectors}" in text.splitlines()
    assert PROBES == ["v(xdut.tap8)", "@m.xdut.xtrim.xsw8.msky130_fd_pr__pfet_01v8_lvt[id]"]


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def test_read_code():
    data = trim.read_code(CASES / "code03.dat")
    assert data["v(vref)"] == pytest.approx(1.185 - 1e-6 * (TEMPS - 27), abs=1e-8)


def test_read_code_with_probes():
    data = trim.read_code(CASES / "code08.dat", PROBES)
    ron = (data["v(vref)"] - data[PROBES[0]]) / data[PROBES[1]]
    assert ron[0] == pytest.approx(200, rel=1e-5)
    assert ron[-1] == pytest.approx(282.5, rel=1e-5)


@pytest.mark.parametrize("name", ["code03_aborted.dat", "code03_coarse.dat", "code03_garbled.dat"])
def test_read_code_bad_sweep(name):
    with pytest.raises(ValueError):
        trim.read_code(CASES / name)


def test_read_code_missing():
    with pytest.raises(ValueError, match="tap8"):
        trim.read_code(CASES / "code08_no_tap.dat", PROBES)
    with pytest.raises(FileNotFoundError):
        trim.read_code(CASES / "code09.dat")


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("best", [5, 10])
def test_figures_best_code(best):
    results = trim.figures(made_up_runs(best=best), 27)
    assert results["best_code"] == best
    assert results["tc_ppm"] == pytest.approx(1.2 / at(27, best, best), rel=1e-9)


@pytest.mark.parametrize("jump, least, most", [(1e-3, 3.0, 4.0), (-4e-3, -1.0, 3.0)])
def test_figures_steps(jump, least, most):
    results = trim.figures(made_up_runs(jump=jump), 27)
    assert results["step_mv"] == pytest.approx(3.0 + jump * 1e3 / 15, rel=1e-9)
    assert results["step_least_mv"] == pytest.approx(least, rel=1e-9)
    assert results["step_most_mv"] == pytest.approx(most, rel=1e-9)


@pytest.mark.parametrize("corner_temp", [27, -40, 125])
def test_figures_at_trim_temperature(corner_temp):
    results = trim.figures(made_up_runs(), corner_temp)
    assert results["vref_code0_v"] == pytest.approx(at(27, 0), rel=1e-12)
    assert results["vref_code8_v"] == pytest.approx(at(27, 8), rel=1e-12)
    assert results["vref_code15_v"] == pytest.approx(at(27, 15), rel=1e-12)
    assert results["step_mv"] == pytest.approx(3.0 + 1 / 15, rel=1e-9)


def test_figures_steps_at_the_ends():
    results = trim.figures(made_up_runs(), 27)
    # the slopes differ by 4.8 uV/C a code: 0.32 mV less at -40 C, 0.47 mV more at 125 C
    assert results["step_cold_mv"] == pytest.approx(3.0 + 1 / 15 - 4.8e-3 * 67, rel=1e-9)
    assert results["step_hot_mv"] == pytest.approx(3.0 + 1 / 15 + 4.8e-3 * 98, rel=1e-9)


def test_figures_switch_resistance():
    results = trim.figures(made_up_runs(), 27)
    assert results["ron_cold_ohm"] == pytest.approx(200, rel=1e-9)
    assert results["ron_hot_ohm"] == pytest.approx(282.5, rel=1e-9)


@pytest.mark.parametrize("volts", [0.4, 1.35])
def test_figures_vref_out_of_range(volts):
    runs = made_up_runs()
    runs[3]["v(vref)"] = np.full_like(TEMPS, volts)
    with pytest.raises(ValueError, match="code 3 "):
        trim.figures(runs, 27)


def test_figures_garbled_runs():
    runs = made_up_runs()
    runs[8][PROBES[1]] = np.zeros_like(TEMPS)
    with pytest.raises(ValueError, match="current"):
        trim.figures(runs, 27)
    with pytest.raises(ValueError):
        trim.figures(made_up_runs()[:15], 27)
    runs = made_up_runs()
    runs[2]["v(vref)"][7] = np.nan
    with pytest.raises(ValueError):
        trim.figures(runs, 27)


# ----------------------------------------------------------------------------
# Runs through a stand-in ngspice
# ----------------------------------------------------------------------------

def fake_ngspice(tmp_path, monkeypatch, script):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")

    # The stand-in simulator builds no circuit, so the resistor correction
    # and its listing (tests/test_resistor_correction.py) are left out.
    monkeypatch.setattr(spice, "corrected_deck", lambda text, folder, stem: (text, []))
    monkeypatch.setattr(spice, "verify", lambda folder, bodies, stem: None)
    work = tmp_path / "work"
    work.mkdir()
    return work


# one count line a temperature, as the search prints them
COUNTS = "".join(f"echo 'op_transient = 0'\n" for _ in TEMPS)


def test_run_code_reads_output(tmp_path, monkeypatch):
    work = fake_ngspice(tmp_path, monkeypatch, f"cp {CASES / 'code03.dat'} code03.dat\n" + COUNTS)
    data, transient = trim.run_code(3, work, "/h", "/n", "/c", 1.8)
    assert data["v(vref)"][0] == pytest.approx(1.185 + 67e-6, abs=1e-8)
    assert transient == 0
    assert (work / "code03.cir").is_file()


def test_run_code_counts_transient_points(tmp_path, monkeypatch):
    counts = COUNTS.replace("= 0", "= 1", 2)
    work = fake_ngspice(tmp_path, monkeypatch, f"cp {CASES / 'code03.dat'} code03.dat\n" + counts)
    assert trim.run_code(3, work, "/h", "/n", "/c", 1.8) == (None, 2)


@pytest.mark.parametrize("counts", [COUNTS.replace("echo 'op_transient = 0'\n", "", 1),
                                    COUNTS.replace("= 0", "= x", 1)])
def test_run_code_missing_or_garbled_count(tmp_path, monkeypatch, counts):
    work = fake_ngspice(tmp_path, monkeypatch, f"cp {CASES / 'code03.dat'} code03.dat\n" + counts)
    with pytest.raises(RuntimeError, match="code03: "):
        trim.run_code(3, work, "/h", "/n", "/c", 1.8)


def test_run_code_refuses_a_false_tap_string(tmp_path, monkeypatch):
    work = fake_ngspice(tmp_path, monkeypatch, f"cp {CASES / 'code03_false_tap.dat'} code03.dat\n" + COUNTS)
    with pytest.raises(ValueError, match="27 C, a false operating point"):
        trim.run_code(3, work, "/h", "/n", "/c", 1.8)


def test_run_code_recovered_message(tmp_path, monkeypatch):
    # ngspice prints an error for a failed iteration and then recovers; a
    # complete sweep is kept, a short one is caught by its length.
    script = f"cp {CASES / 'code03.dat'} code03.dat\necho 'Error: 2.5e+232 out of range for ^' >&2\n" + COUNTS
    work = fake_ngspice(tmp_path, monkeypatch, script)
    assert len(trim.run_code(3, work, "/h", "/n", "/c", 1.8)[0]["v(vref)"]) == len(TEMPS)


@pytest.mark.parametrize(
    "script, error",
    [
        ("exit 1\n", RuntimeError),
        ("exit 0\n", RuntimeError),
        (COUNTS, FileNotFoundError),
        (f"cp {CASES / 'code03_aborted.dat'} code03.dat\necho 'Error: iteration limit' >&2\n" + COUNTS, ValueError),
    ],
)
def test_run_code_failures(tmp_path, monkeypatch, script, error):
    work = fake_ngspice(tmp_path, monkeypatch, script)
    (work / "code03.dat").write_text((CASES / "code03.dat").read_text())
    with pytest.raises(error):
        trim.run_code(3, work, "/h", "/n", "/c", 1.8)


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

@pytest.fixture
def corner(tmp_path, monkeypatch):
    corner_environment(tmp_path, monkeypatch, "tt", 1.8, 27)
    monkeypatch.setattr(trim, "CIRCUIT", tmp_path / "header.spice")
    monkeypatch.setattr(spice.shutil, "which", lambda name: "/bin/" + name)
    return tmp_path


def test_main_prints_figures(corner, monkeypatch, capsys):
    monkeypatch.setattr(trim, "simulate", lambda *arguments: (made_up_runs(), 0))
    trim.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["tc_ppm", "best_code", "step_mv", "step_least_mv", "step_most_mv",
                             "step_cold_mv", "step_hot_mv", "vref_code0_v", "vref_code8_v", "vref_code15_v",
                             "ron_cold_ohm", "ron_hot_ohm", "op_transient"]
    assert printed["op_transient"] == "0"
    assert printed["best_code"] == "5"
    assert float(printed["step_mv"]) == pytest.approx(3.0 + 1 / 15, rel=1e-5)
    assert float(printed["ron_hot_ohm"]) == pytest.approx(282.5, rel=1e-5)


def test_main_fails_on_transient_points(corner, monkeypatch, capsys):
    monkeypatch.setattr(trim, "simulate", lambda *arguments: ([None] * 16, 3))
    with pytest.raises(SystemExit) as stop:
        trim.main()
    assert capsys.readouterr().out == "op_transient = 3\n"
    assert "3 operating point(s) came from the transient fallback" in str(stop.value.code)


def test_main_fails_on_simulation(corner, monkeypatch, capsys):
    def broken(*arguments):
        raise RuntimeError("ngspice of code 4 failed (exit 1)")
    monkeypatch.setattr(trim, "simulate", broken)
    with pytest.raises(SystemExit) as stop:
        trim.main()
    assert "code 4" in str(stop.value.code)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name, value", [("SIGNOFF_HEADER", "/nokit/header.spice"), ("SIGNOFF_VDD", "1.8V"),
                                         ("SIGNOFF_NETLIST", "")])
def test_main_fails_on_setting(corner, monkeypatch, name, value):
    monkeypatch.setattr(trim, "simulate", lambda *arguments: (made_up_runs(), 0))
    monkeypatch.setenv(name, value)
    with pytest.raises(SystemExit) as stop:
        trim.main()
    assert stop.value.code not in (0, None)
