# ----------------------------------------------------------------------------
# test_headroom_bench.py  tests of the headroom command bench
# ----------------------------------------------------------------------------

import importlib.util
import stat
from pathlib import Path

import numpy as np
import pytest

from lbg import spice
from tests.bench_environment import corner_environment, without_resistor_listing

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "headroom"

spec = importlib.util.spec_from_file_location("headroom_bench", ROOT / "bench" / "headroom.py")
headroom = importlib.util.module_from_spec(spec)
spec.loader.exec_module(headroom)

TEMPS = np.array([-40.0, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125])
VDD, VREF, TAIL, D1, X, TAP = headroom.VECTORS


# ----------------------------------------------------------------------------
# Made-up sweep
# ----------------------------------------------------------------------------

def made_up(temps=TEMPS):
    # M1 loses 2.2 mV/C and is least at 125 C (0.137 V); M2 is least at
    # 80 C (0.154 V, x at 0.502 V); M5 is least at -40 C (0.82 V).
    return {
        VDD: np.full_like(temps, 1.62),
        VREF: 1.22 + 1e-5 * (temps - 27),
        TAIL: 0.80 - 1.2e-3 * (temps + 40),
        D1: 0.30 + 1.0e-3 * (temps + 40),
        X: 0.52 - 2e-5 * (temps - 50) ** 2,
        TAP: np.full_like(temps, 1.2),
    }


def test_figures_known_answer():
    results = headroom.figures(TEMPS, made_up())
    assert results["m1_least_v"] == pytest.approx(0.137, abs=1e-9)
    assert results["m1_least_c"] == 125
    assert results["d1_at_m1_least_v"] == pytest.approx(0.465, abs=1e-9)
    assert results["m2_least_v"] == pytest.approx(0.154, abs=1e-9)
    assert results["m2_least_c"] == 80
    assert results["x_at_m2_least_v"] == pytest.approx(0.502, abs=1e-9)
    assert results["pair_least_v"] == pytest.approx(0.137, abs=1e-9)
    assert results["tail_at_pair_least_v"] == pytest.approx(0.602, abs=1e-9)
    assert results["tail_least_v"] == pytest.approx(0.82, abs=1e-9)
    assert results["tail_least_c"] == -40
    assert results["vref_cold_v"] == pytest.approx(1.22 - 67e-5, abs=1e-9)
    assert results["vref_hot_v"] == pytest.approx(1.22 + 98e-5, abs=1e-9)


def test_figures_pair_in_both_orders():
    data = made_up()
    data[D1], data[X] = data[X], data[D1]
    results = headroom.figures(TEMPS, data)
    assert results["m1_least_v"] == pytest.approx(0.154, abs=1e-9)
    assert results["m1_least_c"] == 80
    assert results["m2_least_v"] == pytest.approx(0.137, abs=1e-9)
    assert results["m2_least_c"] == 125
    assert results["pair_least_v"] == pytest.approx(0.137, abs=1e-9)
    assert results["tail_at_pair_least_v"] == pytest.approx(0.602, abs=1e-9)


def test_figures_tail_in_both_orders():
    data = made_up()
    data[VDD] = 1.62 - 2.0e-3 * (TEMPS + 40)
    results = headroom.figures(TEMPS, data)
    # vdd now falls faster than the tail: M5 is least at 125 C
    assert results["tail_least_v"] == pytest.approx(1.62 - 0.33 - 0.602, abs=1e-9)
    assert results["tail_least_c"] == 125


@pytest.mark.parametrize("vector, volts, message", [(VREF, 1.35, "VREF outside"), (TAP, 40.0, "tap0 outside")])
def test_figures_refuse_a_false_point(vector, volts, message):
    data = made_up()
    data[vector][4] = volts
    with pytest.raises(ValueError, match=f"{message}.* 20 C"):
        headroom.figures(TEMPS, data)


def test_figures_refuse_missing_or_garbled():
    data = made_up()
    del data[D1]
    with pytest.raises(ValueError, match="d1"):
        headroom.figures(TEMPS, data)
    data = made_up()
    data[X][3] = np.nan
    with pytest.raises(ValueError, match="x"):
        headroom.figures(TEMPS, data)
    with pytest.raises(ValueError):
        headroom.figures(TEMPS, made_up(TEMPS[:12]))


# ----------------------------------------------------------------------------
# Reading a run
# ----------------------------------------------------------------------------

def test_read_sweep():
    temps, data = headroom.read_sweep(CASES / "headroom.dat")
    assert temps == pytest.approx(TEMPS)
    for name, column in made_up().items():
        assert data[name] == pytest.approx(column, abs=1e-8)
    assert headroom.figures(temps, data)["m2_least_c"] == 80


@pytest.mark.parametrize("name, message", [("headroom_short.dat", "12 of 13"), ("headroom_garbled.dat", "unparsed"),
                                           ("headroom_no_d1.dat", "d1")])
def test_read_sweep_bad(name, message):
    with pytest.raises(ValueError, match=message):
        headroom.read_sweep(CASES / name)


def test_read_sweep_missing():
    with pytest.raises(FileNotFoundError):
        headroom.read_sweep(CASES / "headroom_none.dat")


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_text():
    text = headroom.deck("/h.spice", "/n.spice", "/c.spice", 1.62)
    lines = text.splitlines()
    assert "headroom" in lines[0] and not lines[0].startswith("*")
    assert [line for line in lines if line.startswith(".include")] == [
        '.include "/h.spice"', '.include "/n.spice"', '.include "/c.spice"', f'.include "{spice.NODESET}"']
    temps = " ".join(f"{temp:g}" for temp in TEMPS)
    vectors = "v(vref) v(vdd) v(xdut.tail) v(xdut.xcore.d1) v(xdut.x) v(xdut.tap0)"
    for line in ["set num_threads=1", f"foreach temperature {temps}", "  option temp=$temperature",
                 f"  wrdata code08.dat op_temp {vectors}",
                 "xdut vdd 0 vref trim3 trim2 trim1 trim0 lectern_bandgap", "vsupply supply 0    1.62"]:
        assert line in lines
    assert sum(line.strip() == "op" for line in lines) >= 2
    assert text.rstrip().endswith(".end")


def test_deck_is_the_trim_search_of_code_8():
    body = headroom.deck("/h", "/n", "/c", 1.8).partition("\n")[2]
    probes = [name for name in headroom.VECTORS if name != headroom.VREF]
    assert body == headroom.trim.deck(8, "/h", "/n", "/c", 1.8, probes).partition("\n")[2]


def test_deck_code_8():
    lines = headroom.deck("/h", "/n", "/c", 1.8).splitlines()
    levels = {bit: float(next(line.split()[-1] for line in lines if line.startswith(f"vtrim{bit} ")))
              for bit in range(4)}
    assert levels == {3: 1.8, 2: 0.0, 1: 0.0, 0: 0.0}


# ----------------------------------------------------------------------------
# Command through a stand-in ngspice
# ----------------------------------------------------------------------------

@pytest.fixture
def corner(tmp_path, monkeypatch):
    corner_environment(tmp_path, monkeypatch, "fs_hot", 1.62, 125)
    monkeypatch.setattr(headroom, "CIRCUIT", tmp_path / "header.spice")
    without_resistor_listing(spice, monkeypatch)
    return tmp_path


def fake_ngspice(folder, monkeypatch, script):
    bin_folder = folder / "bin"
    bin_folder.mkdir()
    program = bin_folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{bin_folder}:/usr/bin:/bin")


def counts(transient=0):
    """What the 13 searches of a run print, one of them from the transient."""
    lines = ["op_transient = 0"] * (len(headroom.TEMPS) - 1) + [f"op_transient = {transient}"]
    return "".join(f"echo '{line}'\n" for line in lines)


def test_main_prints_figures(corner, monkeypatch, capsys):
    fake_ngspice(corner, monkeypatch, counts() + f"cp {CASES / 'headroom.dat'} code08.dat\n")
    headroom.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pair_least_v"]) == pytest.approx(0.137, rel=1e-5)
    assert float(printed["tail_least_v"]) == pytest.approx(0.82, rel=1e-5)
    assert printed["op_transient"] == "0"
    assert (corner / "headroom.cir").is_file()


def test_main_fails_on_a_transient_point(corner, monkeypatch, capsys):
    fake_ngspice(corner, monkeypatch, counts(1) + f"cp {CASES / 'headroom.dat'} code08.dat\n")
    with pytest.raises(SystemExit) as stop:
        headroom.main()
    assert stop.value.code not in (0, None)
    assert capsys.readouterr().out.splitlines() == ["op_transient = 1"]


@pytest.mark.parametrize("script", ["exit 1\n", "exit 0\n", counts() + "exit 0\n",
                                    counts() + f"cp {CASES / 'headroom_short.dat'} code08.dat\n"])
def test_main_fails(corner, monkeypatch, capsys, script):
    # a sweep left by an earlier run must not be read again
    (corner / "code08.dat").write_text((CASES / "headroom.dat").read_text())
    fake_ngspice(corner, monkeypatch, script)
    with pytest.raises(SystemExit) as stop:
        headroom.main()
    assert stop.value.code not in (0, None)
    assert capsys.readouterr().out == ""
