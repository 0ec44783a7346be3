# ----------------------------------------------------------------------------
# test_annotate.py  drawn sa and sb on the extracted fingers
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from layout.annotate import AnnotationError, annotate, main, parse_instance, read_groups

CASES = Path(__file__).parent / "cases" / "annotate"


def groups():
    return read_groups(CASES / "fingers.json")


def fingers(text):
    """{instance name: (nodes, {parameter: value})} of the MOS lines."""
    found = {}
    for line in text.splitlines():
        instance = parse_instance(line)
        if instance and "fet_" in instance[2]:
            name, nodes, _, parameters = instance
            found[name] = (nodes, parameters)
    return found


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_every_finger_gets_its_drawn_values():
    text = annotate((CASES / "extracted.spice").read_text(), groups())
    found = fingers(text)
    assert set(found) == {"X0", "X2", "X3", "X4", "X5"}
    assert all("sa" in parameters and "sb" in parameters for _, parameters in found.values())

    values = {name: (float(parameters["sa"]), float(parameters["sb"])) for name, (_, parameters) in found.items()}
    assert values["X0"] == (1.0, 9.0)
    assert values["X3"] == (5.0, 5.0)
    assert values["X5"] == (0.29, 12.0)


def test_drain_and_source_either_way_round():
    found = fingers(annotate((CASES / "extracted.spice").read_text(), groups()))
    # X2 is written tail..x and X4 x..tail; both are M2 and share its two fingers
    assert found["X2"][0] == ["tail", "a", "x", "tail"]
    assert found["X4"][0] == ["x", "a", "tail", "tail"]
    pairs = sorted((float(found[name][1]["sa"]), float(found[name][1]["sb"])) for name in ("X2", "X4"))
    assert pairs == [(3.0, 7.0), (7.0, 3.0)]


def test_other_lines_are_kept():
    source = (CASES / "extracted.spice").read_text()
    text = annotate(source, groups())
    for line in ("X1 vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68",
                 "X6 net_1 vref vss sky130_fd_pr__res_xhigh_po_5p73 l=10",
                 "X7 vref a sky130_fd_pr__cap_mim_m3_1 l=27 w=27",
                 "Cw0 a vss 1.5e-15", "Cw1 tail x 2.25e-15", ".ends lbg_core"):
        assert line in text.splitlines()
    assert "ad=3.5 pd=25.28 as=3.5 ps=25.28 w=25 l=4" in text


# ----------------------------------------------------------------------------
# Counts that differ
# ----------------------------------------------------------------------------

def test_missing_finger_fails():
    with pytest.raises(AnnotationError, match="missing from the extraction: M1"):
        annotate((CASES / "extracted_missing.spice").read_text(), groups())


def test_extra_finger_fails():
    with pytest.raises(AnnotationError, match="one finger more than the 2 drawn of M2"):
        annotate((CASES / "extracted_extra.spice").read_text(), groups())


def test_finger_of_no_drawn_device_fails():
    with pytest.raises(AnnotationError, match="X3 .* matches no drawn gate"):
        annotate((CASES / "extracted_stranger.spice").read_text(), groups())


def test_size_that_differs_fails():
    text = (CASES / "extracted.spice").read_text().replace("ps=25.28 w=25 l=4", "ps=25.28 w=12.5 l=4", 1)
    with pytest.raises(AnnotationError, match="w=12.5"):
        annotate(text, groups())


# ----------------------------------------------------------------------------
# Garbled and missing inputs
# ----------------------------------------------------------------------------

def test_garbled_line_fails():
    with pytest.raises(AnnotationError, match="cannot read '5'"):
        annotate((CASES / "extracted_garbled.spice").read_text(), groups())


def test_cut_off_netlist_fails():
    text = (CASES / "extracted.spice").read_text()
    with pytest.raises(AnnotationError, match="no .subckt"):
        annotate(text[:text.index("X5")], groups())


def test_garbled_finger_table_fails():
    with pytest.raises(AnnotationError, match="is not a finger table"):
        read_groups(CASES / "fingers_garbled.json")


def test_missing_files_fail(tmp_path):
    output = tmp_path / "annotated.spice"
    with pytest.raises(SystemExit, match="run the layout script first"):
        main(["--fingers", str(tmp_path / "none.json"), "--extracted", str(CASES / "extracted.spice"),
              "--output", str(output)])
    with pytest.raises(SystemExit, match="run signoff extract first"):
        main(["--fingers", str(CASES / "fingers.json"), "--extracted", str(tmp_path / "none.spice"),
              "--output", str(output)])
    assert not output.exists()


def test_written_netlist_says_where_it_came_from(tmp_path):
    output = tmp_path / "annotated.spice"
    main(["--fingers", str(CASES / "fingers.json"), "--extracted", str(CASES / "extracted.spice"),
          "--output", str(output)])
    first = output.read_text().splitlines()[0]
    assert "generated by layout/annotate.py" in first
    assert len(fingers(output.read_text())) == 5


# ----------------------------------------------------------------------------
# The layout's finger table
# ----------------------------------------------------------------------------

def test_finger_table_covers_every_drawn_gate():
    from layout import lde
    from layout.lbg_core import finger_table

    figures = lde.core()
    table = finger_table(figures)
    for group in ("pair", "mirror"):
        for strip in figures.strips(group):
            gates = len(strip.order) + strip.left_dummies + strip.right_dummies
            mine = [entry for entry in table if entry["model"].endswith(strip.kind) and entry["w"] == strip.w]
            spans = {round(sa + strip.l + sb, 3) for entry in mine for sa, sb in entry["fingers"]}
            assert spans == {round(strip.length, 3)}
            assert sum(len(entry["fingers"]) for entry in mine) >= gates
    counts = {entry["device"]: 0 for entry in table}
    for entry in table:
        counts[entry["device"]] += len(entry["fingers"])
    sizes = lde.read_sizes()
    assert counts["M1"] == counts["M2"] == sizes["pair_nf"]
    assert counts["M3"] == counts["M4"] == sizes["mir_nf"]
