# ----------------------------------------------------------------------------
# test_measure.py  tests of the bench measurements
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lbg.measure import (NotSettled, box_tc_ppm, kick_pulses, node_peak, read_wrdata, read_wrdata_all,
                         settle_time, trim_steps)

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# settle_time
# ----------------------------------------------------------------------------

def start_up(tau, start=1.2, final=1.2, ramp=10e-6, stop=200e-6):
    t = np.linspace(0, stop, 20001)
    vdd = 1.8 * np.clip(t / ramp, 0, 1)
    after = np.clip(t - ramp, 0, None)
    vref = final + (start - final) * np.exp(-after / tau)
    return t, vdd, vref


def test_settle_first_order_rise():
    t, vdd, vref = start_up(tau=5e-6, start=0.0)
    assert settle_time(t, vdd, vref) == pytest.approx(5e-6 * math.log(100), abs=0.02e-6)


def test_settle_counts_from_supply_up():
    # The supply is within 0.1 % of its final value 40 ns before the ramp ends.
    t, vdd, vref = start_up(tau=5e-6, start=0.0, ramp=40e-6)
    assert settle_time(t, vdd, vref) == pytest.approx(5e-6 * math.log(100) + 40e-9, abs=0.02e-6)


def test_settle_first_order_fall():
    t, vdd, vref = start_up(tau=5e-6, start=1.5)
    assert settle_time(t, vdd, vref) == pytest.approx(5e-6 * math.log(25), abs=0.02e-6)


def test_settle_tolerance():
    t, vdd, vref = start_up(tau=5e-6, start=0.0)
    assert settle_time(t, vdd, vref, tol=0.001) == pytest.approx(5e-6 * math.log(1000), abs=0.02e-6)


def test_settle_takes_last_entry():
    t, vdd, vref = start_up(tau=1e-6, start=0.0)
    vref[(t >= 30e-6) & (t <= 31e-6)] = 1.1
    assert settle_time(t, vdd, vref) == pytest.approx(21e-6, abs=0.1e-6)


def test_settle_already_inside():
    t, vdd, vref = start_up(tau=5e-6)
    assert settle_time(t, vdd, vref) == 0.0


@pytest.mark.parametrize("final", [0.2, 1.8])
def test_settle_no_start(final):
    t, vdd, vref = start_up(tau=5e-6, start=0.0, final=final)
    with pytest.raises(NotSettled, match="did not start"):
        settle_time(t, vdd, vref)


def test_settle_not_settled_in_record():
    t, vdd, _ = start_up(tau=5e-6)
    vref = np.linspace(1.0, 1.2, len(t))
    with pytest.raises(NotSettled, match="last 10 %"):
        settle_time(t, vdd, vref)


def test_settle_garbled_input():
    t, vdd, vref = start_up(tau=5e-6, start=0.0)
    with pytest.raises(ValueError):
        settle_time([], [], [])
    with pytest.raises(ValueError):
        settle_time(t, vdd, vref[:-1])
    with pytest.raises(ValueError):
        settle_time(t[::-1], vdd, vref)
    repeated = t.copy()
    repeated[5] = repeated[4]
    with pytest.raises(ValueError):
        settle_time(repeated, vdd, vref)
    vref[100] = np.nan
    with pytest.raises(ValueError):
        settle_time(t, vdd, vref)


# ----------------------------------------------------------------------------
# kick_pulses
# ----------------------------------------------------------------------------

def kick_record(pulses, ramp=1e-6, stop=20e-6):
    """A 1.8 V supply ramp and a kick that follows the supply, then drops
    and fires again pulses - 1 times."""
    t = np.linspace(0, stop, 4001)
    vdd = 1.8 * np.clip(t / ramp, 0, 1)
    kick = vdd.copy()
    kick[t > 3e-6] = 0.0
    for number in range(1, pulses):
        start = 3e-6 + 3e-6 * number
        kick[(t > start) & (t <= start + 1e-6)] = 1.8
    if pulses == 0:
        kick[:] = 0.0
    return t, vdd, kick


@pytest.mark.parametrize("pulses", [0, 1, 3])
def test_kick_pulses_known_count(pulses):
    assert kick_pulses(*kick_record(pulses)) == pulses


def test_kick_pulses_slow_edge_counts_once():
    t, vdd, _ = kick_record(1)
    kick = 0.9 + 0.15 * np.sin(2 * np.pi * t / 0.2e-6)
    kick[t > 10e-6] = 0.0
    assert kick_pulses(t, vdd, kick) == 1


def test_kick_pulses_ignores_supply_below_floor():
    t, vdd, _ = kick_record(1)
    vdd = 1.8 * np.clip(t / 10e-6, 0, 1)
    kick = np.where(t < 2e-6, vdd, 0.0)
    kick[(t > 15e-6) & (t < 16e-6)] = 1.8
    assert kick_pulses(t, vdd, kick) == 1


@pytest.mark.parametrize("case", ["nan", "short", "reversed", "no_supply", "empty"])
def test_kick_pulses_garbled_input(case):
    t, vdd, kick = kick_record(1)
    if case == "nan":
        kick[50] = np.nan
    elif case == "short":
        kick = kick[:-1]
    elif case == "reversed":
        t = t[::-1]
    elif case == "no_supply":
        vdd = np.full_like(t, 0.3)
    else:
        t, vdd, kick = [], [], []
    with pytest.raises(ValueError):
        kick_pulses(t, vdd, kick)


# ----------------------------------------------------------------------------
# node_peak
# ----------------------------------------------------------------------------

def node_record():
    t = np.linspace(0, 2e-6, 201)
    vdd = np.full_like(t, 1.8)
    rise = np.exp(-((t - 0.3e-6) / 0.05e-6) ** 2)
    late = np.exp(-((t - 1.5e-6) / 0.05e-6) ** 2)
    nodes = {
        "vdd": vdd,
        "xdut.pbias": 1.8 + 0.030 * rise,
        "xdut.x": 1.8 + 0.010 * rise + 0.5 * late,
        "vref": 1.2 * rise,
    }
    return t, vdd, nodes


@pytest.mark.parametrize("order", [1, -1])
def test_node_peak_known_answer_in_both_orders(order):
    t, vdd, nodes = node_record()
    nodes = dict(list(nodes.items())[::order])
    name, peak, excess = node_peak(t, vdd, nodes)
    assert name == "xdut.pbias"
    assert peak == pytest.approx(1.830, abs=1e-6)
    assert excess == pytest.approx(0.030, abs=1e-6)


def test_node_peak_against_a_moving_supply():
    t = np.linspace(0, 1e-6, 101)
    vdd = 1.8 * t / 1e-6
    name, peak, excess = node_peak(t, vdd, {"vdd": vdd, "xdut.pbias": vdd + 0.02, "vref": np.full_like(t, 1.0)})
    assert name == "vref"
    assert excess == pytest.approx(1.0, abs=1e-9)
    assert peak == pytest.approx(1.82, abs=1e-9)


@pytest.mark.parametrize("case", ["nan", "short", "no_nodes", "short_record"])
def test_node_peak_garbled_input(case):
    t, vdd, nodes = node_record()
    if case == "nan":
        nodes["xdut.x"][20] = np.nan
    elif case == "short":
        nodes["xdut.x"] = nodes["xdut.x"][:-1]
    elif case == "no_nodes":
        nodes = {}
    else:
        t, vdd = t[:40], vdd[:40]
        nodes = {name: column[:40] for name, column in nodes.items()}
    with pytest.raises(ValueError):
        node_peak(t, vdd, nodes)


# ----------------------------------------------------------------------------
# box_tc_ppm
# ----------------------------------------------------------------------------

TEMPS = np.arange(-40, 126, 5.0)


@pytest.mark.parametrize("slope", [20e-6, -20e-6])
def test_box_tc_linear(slope):
    volts = 1.2 * (1 + slope * (TEMPS - 27))
    assert box_tc_ppm(TEMPS, volts) == pytest.approx(20.0, rel=1e-9)


def test_box_tc_parabola():
    volts = 1.2 - 1e-6 * (TEMPS - 40) ** 2
    nominal = 1.2 - 175e-6
    assert box_tc_ppm(TEMPS, volts) == pytest.approx(85**2 * 1e-6 / (nominal * 165) * 1e6, rel=1e-9)


def test_box_tc_uses_value_at_27():
    assert box_tc_ppm([-40, 27, 125], [1.0, 2.0, 1.0]) == pytest.approx(1e6 / (2.0 * 165), rel=1e-12)
    nominal = 1.3 + 0.7 * 0.7
    assert box_tc_ppm([-40, 20, 30, 125], [1.0, 1.3, 2.0, 1.0]) == pytest.approx(1e6 / (nominal * 165), rel=1e-12)


@pytest.mark.parametrize(
    "temps, volts",
    [
        ([-40, 125], [1.2, 1.21]),
        ([-40, 125, 27], [1.2, 1.21, 1.2]),
        ([-40, 27, 27, 125], [1.2, 1.2, 1.2, 1.21]),
        ([30, 80, 125], [1.2, 1.2, 1.21]),
        ([-40, 0, 20], [1.2, 1.2, 1.21]),
        ([-40, 27, 125], [1.2, np.nan, 1.21]),
        ([-40, 27, 125], [1.2, 1.21]),
        ([], []),
    ],
)
def test_box_tc_garbled_input(temps, volts):
    with pytest.raises(ValueError):
        box_tc_ppm(temps, volts)


# ----------------------------------------------------------------------------
# trim_steps
# ----------------------------------------------------------------------------

CODES = np.arange(16)


def test_trim_even_steps():
    mean, steps, least, most = trim_steps(1.2 + 3e-3 * (CODES - 8))
    assert mean == pytest.approx(3e-3, rel=1e-9)
    assert steps == pytest.approx(np.full(15, 3e-3), rel=1e-9)
    assert least == pytest.approx(3e-3, rel=1e-9)
    assert most == pytest.approx(3e-3, rel=1e-9)


def test_trim_reversed_pair():
    volts = 1.2 + 3e-3 * (CODES - 8)
    volts[[5, 6]] = volts[[6, 5]]
    mean, steps, least, most = trim_steps(volts)
    assert mean == pytest.approx(3e-3, rel=1e-9)
    assert least == pytest.approx(-3e-3, rel=1e-9)
    assert most == pytest.approx(6e-3, rel=1e-9)
    assert steps[5] == pytest.approx(-3e-3, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_trim_least_and_most_in_both_orders(order):
    steps = np.linspace(2e-3, 4e-3, 15)[::order]
    volts = 1.2 + np.concatenate([[0.0], np.cumsum(steps)])
    mean, found, least, most = trim_steps(volts)
    assert mean == pytest.approx(3e-3, rel=1e-9)
    assert found == pytest.approx(steps, rel=1e-9)
    assert least == pytest.approx(2e-3, rel=1e-9)
    assert most == pytest.approx(4e-3, rel=1e-9)


@pytest.mark.parametrize("volts", [np.full(15, 1.2), np.full(17, 1.2), np.r_[np.full(15, 1.2), np.nan], []])
def test_trim_garbled_input(volts):
    with pytest.raises(ValueError):
        trim_steps(volts)


# ----------------------------------------------------------------------------
# read_wrdata
# ----------------------------------------------------------------------------

def test_read_wrdata():
    data = read_wrdata(CASES / "wrdata_settle.dat", ["time", "v(vref)", "v(vdd)"])
    assert data["time"] == pytest.approx([0.0, 1e-6, 2e-6])
    assert data["v(vdd)"] == pytest.approx([0.0, 1.8, 1.8])
    assert data["v(vref)"] == pytest.approx([0.0, 0.6, 1.2])


def test_read_wrdata_missing_file():
    with pytest.raises(FileNotFoundError):
        read_wrdata(CASES / "nosuch.dat", ["time"])


def test_read_wrdata_missing_name():
    with pytest.raises(ValueError, match="v\\(vbg\\)"):
        read_wrdata(CASES / "wrdata_settle.dat", ["time", "v(vbg)"])


@pytest.mark.parametrize("name", ["wrdata_garbled.dat", "wrdata_short_row.dat", "wrdata_header_only.dat"])
def test_read_wrdata_garbled(name):
    with pytest.raises(ValueError):
        read_wrdata(CASES / name, ["time", "v(vref)"])


def test_read_wrdata_all():
    data = read_wrdata_all(CASES / "wrdata_all.dat")
    assert list(data) == ["time", "vdd", "xdut.pbias", "xdut.x", "vsup#branch"]
    assert data["time"] == pytest.approx([0.0, 0.5e-6, 1e-6])
    assert data["xdut.pbias"] == pytest.approx([1.8, 1.79, 1.2])
    assert data["vsup#branch"] == pytest.approx([-1e-9, -2e-6, -3e-5])


@pytest.mark.parametrize("name", ["wrdata_all_time_mismatch.dat", "wrdata_garbled.dat", "wrdata_short_row.dat",
                                  "wrdata_header_only.dat"])
def test_read_wrdata_all_garbled(name):
    with pytest.raises(ValueError):
        read_wrdata_all(CASES / name)


def test_read_wrdata_all_missing_file():
    with pytest.raises(FileNotFoundError):
        read_wrdata_all(CASES / "nosuch.dat")


# ----------------------------------------------------------------------------
# Start-up bench script
# ----------------------------------------------------------------------------

def run_settle(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "bench/settle.py"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def write_settle(folder, t, vdd, vref, kick=None, pbias_over_mv=12.0):
    if kick is None:
        kick = np.where(t < 8e-6, vdd, 0.0)
    rows = "".join(f" {a: .8e}  {b: .8e}  {c: .8e}  {d: .8e} \n" for a, b, c, d in zip(t, vdd, vref, kick))
    (folder / "settle.dat").write_text(" time  v(vdd)  v(vref)  v(xdut.xstartup.kick)\n" + rows)

    # first microsecond, every node, with the time column repeated as ngspice does
    first = np.linspace(0, 1e-6, 51)
    supply = np.interp(first, t, vdd)
    pbias = supply + pbias_over_mv * 1e-3
    rows = "".join(f" {a: .8e}  {b: .8e}  {c: .8e}  {a: .8e}  {-1e-6: .8e} \n" for a, b, c in zip(first, supply, pbias))
    (folder / "nodes_1us.dat").write_text(" time  vdd  xdut.pbias  time  vsup#branch\n" + rows)


def test_settle_bench(tmp_path):
    write_settle(tmp_path, *start_up(tau=5e-6, start=0.0))
    result = run_settle(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["settle_us"]) == pytest.approx(5 * math.log(100) + 0.01, abs=0.02)
    assert float(printed["vref_final_v"]) == pytest.approx(1.2, abs=1e-6)
    assert int(printed["kick_pulses"]) == 1
    assert float(printed["node_over_vdd_1us_mv"]) == pytest.approx(12.0, abs=1e-3)
    assert float(printed["node_max_1us_v"]) == pytest.approx(0.1 * 1.8 + 0.012, abs=1e-4)
    assert "xdut.pbias rises furthest" in result.stdout


def test_settle_bench_prints_a_lower_bound_when_vref_never_starts(tmp_path):
    t, vdd, vref = start_up(tau=5e-6, start=0.0, final=0.2)
    write_settle(tmp_path, t, vdd, vref)
    result = run_settle(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["settle_us"]) > 100
    assert "lower bound" in result.stdout


@pytest.mark.parametrize("case", ["missing", "garbled", "no_kick", "no_nodes", "garbled_nodes"])
def test_settle_bench_fails(tmp_path, case):
    if case == "garbled":
        (tmp_path / "settle.dat").write_text((CASES / "wrdata_garbled.dat").read_text())
    elif case != "missing":
        write_settle(tmp_path, *start_up(tau=5e-6, start=0.0))
    if case == "no_kick":
        (tmp_path / "settle.dat").write_text((CASES / "wrdata_settle.dat").read_text())
    elif case == "no_nodes":
        (tmp_path / "nodes_1us.dat").unlink()
    elif case == "garbled_nodes":
        (tmp_path / "nodes_1us.dat").write_text((CASES / "wrdata_all_time_mismatch.dat").read_text())
    result = run_settle(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.startswith("settle: ")


def test_unsettled_record_carries_its_length_after_supply_up():
    t = np.linspace(0, 100e-6, 1001)
    vdd = np.minimum(t / 10e-6, 1.0) * 1.8
    vref = np.full_like(t, 0.01)
    with pytest.raises(NotSettled) as caught:
        settle_time(t, vdd, vref)
    assert caught.value.lower_bound == pytest.approx(90e-6, rel=1e-6)
    with pytest.raises(ValueError) as garbled:
        settle_time(t[::-1], vdd, vref)
    assert not isinstance(garbled.value, NotSettled)
