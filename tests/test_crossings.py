# ----------------------------------------------------------------------------
# test_crossings.py  reading the logs of the crossings run
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "crossings"

spec = importlib.util.spec_from_file_location("crossings", ROOT / "bench" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_parse_takes_only_its_own_corner():
    result = crossings.parse("sf", "startup", "startup", crossings.SCHEMATIC, CASES / "startup_met.log")
    assert result["status"] == "0"
    assert result["figures"] == ["settle_us = 3.7966", "vref_final_v = 1.1894", "kick_pulses = 1"]
    assert [row[:2] for row in result["rows"]] == [("settle", "met"), ("startup_kick_once", "met")]
    assert result["source"] == "schematic"
    assert not crossings.failed(result)


def test_parse_keeps_a_missed_row():
    result = crossings.parse("sf", "restart", "restart", crossings.MAIN, CASES / "restart_missed.log")
    assert result["rows"] == [("restart", "missed", "400 us (at most 100) at sf")]
    assert crossings.failed(result)


@pytest.mark.parametrize("bench, name", [("dc", "dc_crashed.log"), ("supply", "supply_no_figure.log"),
                                         ("dc", "nosuch.log")])
def test_run_without_figures_fails(bench, name):
    result = crossings.parse("sf", bench, bench, crossings.SCHEMATIC, CASES / name)
    assert result["figures"] == []
    assert crossings.failed(result)


def test_unmeasured_row_is_not_met():
    result = crossings.parse("sf", "supply", "supply", crossings.SCHEMATIC, CASES / "supply_no_figure.log")
    assert [row[:2] for row in result["rows"]] == [("supply_current", "not measured")]


def test_parse_reads_a_bench_under_its_record_name():
    result = crossings.parse("fs_hot_low_vdd", "noise_hot", "noise", crossings.MAIN, CASES / "noise_hot.log")
    assert result["figures"] == ["vref_noise_nv = 301.5", "op_transient = 0"]
    assert result["rows"] == [("noise_1k", "met", "301.5 nV/rtHz (at most 400) at fs_hot_low_vdd temp=125.0")]
    assert "--out build/crossings/fs_hot_low_vdd/noise_hot --at temp=125" in result["command"]


def test_every_crossing_is_defined_once():
    corners, _ = crossings.load(crossings.MAIN)
    schematic, _ = crossings.load(crossings.SCHEMATIC)
    names = [corner["name"] for corner in corners]
    assert len(names) == len(set(names))
    defined = {corner["name"]: corner for corner in corners + schematic}
    assert set(crossings.CROSSINGS) <= set(defined)
    assert crossings.describe(defined["fs_hot_low_vdd"]) == "fs, 1.62 V, 125 C, res low, cap low"
    assert crossings.describe(defined["sf_cold_low_vdd"]) == "sf, 1.62 V, -40 C, res high, cap high"


def test_record_names_are_unique():
    labels = [label for label, _, _, _ in crossings.BENCHES]
    assert len(labels) == len(set(labels))
    assert ("noise_hot", "noise", crossings.MAIN, ["--at", "temp=125"]) in crossings.BENCHES


def test_slots_hold_a_two_process_bench_back():
    slots = crossings.Slots(2)
    slots.take(1)
    assert slots.free == 1
    slots.give(1)
    slots.take(2)
    assert slots.free == 0
    slots.give(2)


def test_cell_text_escapes_what_restructuredtext_reads_as_markup():
    text = "see build/crossings/slow_cold_temp_-40.0/command.log; gain*2 |x|"
    assert crossings.rst_text(text) == r"see build/crossings/slow\_cold\_temp\_-40.0/command.log; gain\*2 \|x\|"
    assert crossings.rst_text("psrr_1k met") != "psrr_1k met"
