# ----------------------------------------------------------------------------
# test_netlist_edits.py  netlist surgery of the loop and offset benches
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from lbg.spice import edit_once

ROOT = Path(__file__).resolve().parents[1]


def bench(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_edit_once_needs_exactly_one_match():
    assert edit_once("a b\nc d\n", [(r"^c", "e")]) == "a b\ne d\n"
    with pytest.raises(ValueError):
        edit_once("a b\n", [(r"^c", "e")])
    with pytest.raises(ValueError):
        edit_once("c b\nc d\n", [(r"^c", "e")])


def test_loop_cut_moves_only_the_amplifier_output():
    text = (ROOT / "circuit" / "lectern_bandgap.spice").read_text()
    cut = bench("loop").broken_top(text)
    assert ".subckt lectern_bandgap vdd vss vref trim3 trim2 trim1 trim0 drive" in cut
    amplifier = [line for line in cut.splitlines() if line.rstrip().endswith("lbg_amp")]
    assert amplifier and amplifier[0].split()[1:7] == ["vdd", "vss", "pbias", "tail", "x", "drive"]
    assert cut.count(" vref ") == text.count(" vref ") - 1


def test_offset_source_sits_on_m2_gate():
    cells = (ROOT / "circuit" / "lbg_core.spice").read_text()
    module = bench("offset_start")
    fingers = module.schematic_fingers()
    edited = module.offset_netlist(cells, -1e-3, fingers)
    assert "Voffset a_offset a dc -0.001\n.ends lbg_core" in edited
    moved = [line.split() for line in edited.splitlines() if line.startswith("XM2_")]
    assert len(moved) == fingers > 1
    assert all(finger[1:5] == ["x", "a_offset", "tail", "tail"] for finger in moved)
    with pytest.raises(ValueError):
        module.offset_netlist(cells.replace("XM2_", "XM9_").replace(" a    tail", " b    tail"), 1e-3, fingers)
    one_left = cells.replace("XM2_3   x    a ", "XM2_3   x    b ", 1)
    assert one_left != cells
    with pytest.raises(ValueError):
        module.offset_netlist(one_left, 1e-3, fingers)


def test_offset_source_finds_extracted_fingers_either_way_round():
    extracted = (".subckt lbg_core vss vref tail x a\n"
                 "X31 x a tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4\n"
                 "X44 tail a x tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4\n"
                 "X45 d1 b tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4\n"
                 "X46 tail tail tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4\n"
                 ".ends\n")
    edited = bench("offset_start").offset_netlist(extracted, 1e-3, 2)
    assert "X31 x a_offset tail tail" in edited and "X44 tail a_offset x tail" in edited
    assert "X45 d1 b tail tail" in edited
    assert "Voffset a_offset a dc 0.001\n.ends" in edited
    with pytest.raises(ValueError, match="where M2 has 3"):
        bench("offset_start").offset_netlist(extracted, 1e-3, 3)


def test_op_search_steps_in_order(tmp_path, monkeypatch):
    from lbg import spice
    steps = [line for line in spice.op_search_commands() if line.strip().startswith("optran")]
    assert [step.split()[1:4] for step in steps] == [["1", "1", "1"], ["0", "0", "1"], ["1", "0", "0"]]
    assert str(spice.NODESET) in spice.op_search_deck()
    empty = tmp_path / "op_search.spice"
    empty.write_text("* no search\n.control\nop\n.endc\n")
    monkeypatch.setattr(spice, "OP_SEARCH", empty)
    with pytest.raises(ValueError):
        spice.op_search_commands()
