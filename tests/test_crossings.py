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
    result = crossings.parse("sf", "startup", crossings.SCHEMATIC, CASES / "startup_met.log")
    assert result["status"] == "0"
    assert result["figures"] == ["settle_us = 3.7966", "vref_final_v = 1.1894", "kick_pulses = 1"]
    assert [row[:2] for row in result["rows"]] == [("settle", "met"), ("startup_kick_once", "met")]
    assert result["source"] == "schematic"
    assert not crossings.failed(result)


def test_parse_keeps_a_missed_row():
    result = crossings.parse("sf", "restart", crossings.MAIN, CASES / "restart_missed.log")
    assert result["rows"] == [("restart", "missed", "400 us (at most 100) at sf")]
    assert crossings.failed(result)


@pytest.mark.parametrize("bench, name", [("dc", "dc_crashed.log"), ("supply", "supply_no_figure.log"),
                                         ("dc", "nosuch.log")])
def test_run_without_figures_fails(bench, name):
    result = crossings.parse("sf", bench, crossings.SCHEMATIC, CASES / name)
    assert result["figures"] == []
    assert crossings.failed(result)


def test_unmeasured_row_is_not_met():
    result = crossings.parse("sf", "supply", crossings.SCHEMATIC, CASES / "supply_no_figure.log")
    assert [row[:2] for row in result["rows"]] == [("supply_current", "not measured")]
