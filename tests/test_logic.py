# ----------------------------------------------------------------------------
# test_logic.py  tests of the decoder testbench and its counts
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "logic"

spec = importlib.util.spec_from_file_location("bench_logic", ROOT / "bench" / "logic.py")
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

def test_counts_known_answers():
    assert logic.counts((CASES / "counts_clean.log").read_text()) == {"failures": 0, "unknown_outputs": 0}
    assert logic.counts((CASES / "counts_known.log").read_text()) == {"failures": 2, "unknown_outputs": 16}


@pytest.mark.parametrize("name", ["counts_no_unknown.log", "counts_garbled.log", "counts_twice.log"])
def test_counts_bad_log_fails(name):
    with pytest.raises(logic.LogicError):
        logic.counts((CASES / name).read_text())


def test_counts_empty_log_fails():
    with pytest.raises(logic.LogicError):
        logic.counts("")


# ----------------------------------------------------------------------------
# Testbench in Icarus
# ----------------------------------------------------------------------------

def test_decoder_passes(tmp_path):
    assert logic.rtl(tmp_path) == {"failures": 0, "unknown_outputs": 0}


def test_reversed_selects_fail(tmp_path):
    # every code wrong once in each of the two passes
    result = logic.simulate(tmp_path, "reversed", [CASES / "reversed_selects.sv", logic.TESTBENCH])
    assert result == {"failures": 32, "unknown_outputs": 0}


def test_open_select_is_unknown(tmp_path):
    # select_n[15] floats: 15 codes wrong, code 15 wrong and with no select low, in each pass
    result = logic.simulate(tmp_path, "open", [CASES / "open_select.sv", logic.TESTBENCH])
    assert result == {"failures": 34, "unknown_outputs": 16}


def test_missing_source_fails(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.simulate(tmp_path, "missing", [CASES / "no_such_decoder.sv", logic.TESTBENCH])


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module lbg_trim_decoder (input logic [3:0] trim, output logic [15:0] select_n)\n")
    with pytest.raises(logic.LogicError):
        logic.simulate(tmp_path, "broken", [broken, logic.TESTBENCH])
