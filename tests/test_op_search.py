# ----------------------------------------------------------------------------
# test_op_search.py  operating points from the transient fallback
# ----------------------------------------------------------------------------

import importlib.util
import stat
import sys
from pathlib import Path

import pytest

from lbg import spice
from tests.bench_environment import corner_environment, without_resistor_listing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "op_search"


def case(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Count read from a run's output
# ----------------------------------------------------------------------------

def test_count_when_newton_found_the_point():
    assert spice.transient_points(case("found_first.log"), case("found_first.err"), 1) == 0


def test_count_of_a_sweep_with_one_fallback():
    assert spice.transient_points(case("fallback.log"), case("fallback.err"), 3) == 1


def test_count_of_ngspice_own_transient():
    assert spice.transient_points(case("own_transient.log"), case("own_transient.err"), 0) == 1


def test_count_adds_both_kinds():
    assert spice.transient_points(case("fallback.log"), case("own_transient.err"), 3) == 2


@pytest.mark.parametrize("log, searches", [("missing.log", 1), ("found_first.log", 2), ("fallback.log", 1)])
def test_count_of_the_wrong_number_of_searches_fails(log, searches):
    with pytest.raises(ValueError, match="searches reported a count"):
        spice.transient_points(case(log), case("empty.err"), searches)


def test_garbled_count_fails():
    with pytest.raises(ValueError, match="unreadable"):
        spice.transient_points(case("garbled.log"), case("empty.err"), 1)


# ----------------------------------------------------------------------------
# The search itself
# ----------------------------------------------------------------------------

def test_search_never_arms_ngspice_own_transient():
    steps = [line.split() for line in spice.op_search_commands() if line.strip().startswith("optran")]
    assert [step[1:4] for step in steps] == [["1", "1", "1"], ["0", "0", "1"], ["1", "0", "0"]]
    assert all(step[4:] == ["0", "0", "0"] for step in steps)


def test_search_transient_is_bounded():
    commands = [line.strip() for line in spice.op_search_commands()]
    tran = commands.index("tran 0.1u 30u 0 0.1u uic")
    assert commands[tran - 3:tran] == ["set op_transient = 1", "optran 1 0 0 0 0 0", "stop after 1000"]
    assert commands[tran + 1] == "delete all"
    assert commands[-1] == spice.SEARCH_ECHO


# ----------------------------------------------------------------------------
# Plain bench through a stand-in ngspice
# ----------------------------------------------------------------------------

def load_run_bench():
    spec = importlib.util.spec_from_file_location("run_bench", ROOT / "bench" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture
def plain_bench(tmp_path, monkeypatch):
    def make(log_name, err_name):
        bin_folder = tmp_path / "bin"
        bin_folder.mkdir(exist_ok=True)
        program = bin_folder / "ngspice"
        program.write_text(f"#!/bin/sh\ncat {CASES / log_name}\ncat {CASES / err_name} >&2\n")
        program.chmod(program.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")
        return load_run_bench()

    without_resistor_listing(spice, monkeypatch)
    corner_environment(tmp_path, monkeypatch, "sf_cold", 1.62, -40)
    monkeypatch.setattr(spice.shutil, "which", lambda name: "/bin/" + name)
    return make


def test_plain_bench_prints_zero(plain_bench, tmp_path, monkeypatch, capsys):
    run_bench = plain_bench("found_first.log", "found_first.err")
    monkeypatch.setattr(sys, "argv", ["run.py", "bench/noise.sp"])
    run_bench.main()
    assert capsys.readouterr().out.splitlines() == ["vref_noise_nv = 263.17", "op_transient = 0"]

    # ngspice's own transient is turned off ahead of the deck's control lines
    deck = (tmp_path / "noise.cir").read_text()
    assert deck.index(spice.OWN_TRANSIENT_OFF) < deck.index("set num_threads=1")


def test_plain_bench_fails_after_printing(plain_bench, monkeypatch, capsys):
    run_bench = plain_bench("own_transient.log", "own_transient.err")
    monkeypatch.setattr(sys, "argv", ["run.py", "bench/supply.sp"])
    with pytest.raises(SystemExit) as stop:
        run_bench.main()
    assert capsys.readouterr().out.splitlines() == ["idd_ua = 19.975", "op_transient = 1"]
    assert "transient fallback" in str(stop.value.code)


def test_plain_bench_without_a_count_fails(plain_bench, monkeypatch, capsys):
    run_bench = plain_bench("missing.log", "empty.err")
    monkeypatch.setattr(sys, "argv", ["run.py", "bench/dc.sp"])
    with pytest.raises(SystemExit) as stop:
        run_bench.main()
    assert "searches reported a count" in str(stop.value.code)
    assert capsys.readouterr().out == ""


def test_report_of_no_transient_point_goes_on(capsys):
    spice.report_transient("dip", "tt", 0)
    assert capsys.readouterr().out == "op_transient = 0\n"


def test_report_of_a_transient_point_stops_the_bench(capsys):
    with pytest.raises(SystemExit) as stop:
        spice.report_transient("dip", "sf_cold", 2)
    assert "dip at corner sf_cold: 2 operating point(s)" in str(stop.value.code)
    assert capsys.readouterr().out == "op_transient = 2\n"
