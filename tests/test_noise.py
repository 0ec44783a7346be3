# ----------------------------------------------------------------------------
# test_noise.py  noise contributor ranking
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import pytest

from bench.noise_top import report
from lbg.noise import (check_model_bodies, element_of, extracted_elements, grouped_contributors,
                       largest_contributors, read_densities)
from lbg.resistor import CorrectionError

ROOT = Path(__file__).resolve().parents[1]


def test_summary_of_resistor_divider():
    densities = read_densities("tests/cases/noise_summary_1k.txt")
    ranked = largest_contributors(densities)
    # 10 kOhm plain resistor first; the poly resistor's heads follow, its body is silent
    assert ranked[0] == ("r.x1.r2", pytest.approx(9.622245e-09))
    assert [name for name, _ in ranked] == ["r.x1.r2", "r.x1.xr1.rend1", "r.x1.xr1.rend2"]


def test_mos_totals_fold_their_mechanisms():
    densities = {
        "onoise_spectrum": 1.3e-7,
        "onoise.m.x1.xm1.msky130_fd_pr__pfet_01v8_lvt": 1.1e-7,
        "onoise.m.x1.xm1.msky130_fd_pr__pfet_01v8_lvt.id": 9.6e-8,
        "onoise.m.x1.xm1.msky130_fd_pr__pfet_01v8_lvt.1overf": 5.8e-8,
        "onoise_q.x1.xq1_0.qsky130_fd_pr__pnp_05v5_w0p68l0p68": 4.1e-8,
        "onoise_q.x1.xq1_0.qsky130_fd_pr__pnp_05v5_w0p68l0p68_ic": 3.1e-8,
    }
    assert largest_contributors(densities) == [
        ("m.x1.xm1.msky130_fd_pr__pfet_01v8_lvt", 1.1e-7),
        ("q.x1.xq1_0.qsky130_fd_pr__pnp_05v5_w0p68l0p68", 4.1e-8),
    ]


def test_ranking_holds_in_either_order():
    small_first = {"onoise_spectrum": 3.0, "onoise_a": 1.0, "onoise_b": 2.0, "onoise_b_thermal": 2.0}
    large_first = {"onoise_spectrum": 3.0, "onoise_b": 2.0, "onoise_a": 1.0, "onoise_a_1overf": 1.0}
    assert [name for name, _ in largest_contributors(small_first)] == ["b", "a"]
    assert [name for name, _ in largest_contributors(large_first)] == ["b", "a"]


def test_missing_and_garbled_summaries_fail(tmp_path):
    with pytest.raises(OSError):
        read_densities(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("onoise_spectrum = 1e-9\nonoise_r1 1e-9\n")
    with pytest.raises(ValueError):
        read_densities(garbled)
    no_total = tmp_path / "no_total.txt"
    no_total.write_text("onoise_r1 = 1e-9\n")
    with pytest.raises(ValueError):
        read_densities(no_total)
    with pytest.raises(ValueError):
        largest_contributors({"onoise_spectrum": 1e-9})


# ----------------------------------------------------------------------------
# Grouping by schematic element
# ----------------------------------------------------------------------------

def test_elements_of_devices():
    assert element_of("r.xdut.xcore.xr1_2_8.xunit.rbody") == "xdut.xcore.xr1"
    assert element_of("r.xdut.xcore.xr1_0_0.xunit.rend1") == "xdut.xcore.xr1"
    assert element_of("m.xdut.xcore.xm1_13.msky130_fd_pr__pfet_01v8_lvt") == "xdut.xcore.xm1"
    assert element_of("r.xdut.xamp.xrz.x0.xunit.rend2") == "xdut.xamp.xrz"
    assert element_of("r.xdut.xcore.xrs3.xunit.rbody") == "xdut.xcore.xrs3"
    # res_high_po keeps the kit's own heads, one level down
    assert element_of("r.xdut.xstartup.xrh_3.rend1") == "xdut.xstartup.xrh"


def test_a_string_of_units_ranks_as_one():
    # Two R1 units of 3 and 4 nV/rtHz make 5 nV/rtHz as one string, above a
    # single 4.5 nV/rtHz pair device, though each unit alone is below it.
    densities = {
        "onoise_spectrum": 7.0e-9,
        "onoise_r.xdut.xcore.xr1_0_0.xunit.rbody": 3.0e-9,
        "onoise_r.xdut.xcore.xr1_2_8.xunit.rbody": 4.0e-9,
        "onoise_m.xdut.xcore.xm1_0.msky130_fd_pr__pfet_01v8_lvt": 4.5e-9,
    }
    ranked = grouped_contributors(densities)
    assert ranked[0] == ("xdut.xcore.xr1", pytest.approx(5.0e-9))
    assert ranked[1] == ("xdut.xcore.xm1", pytest.approx(4.5e-9))


def test_heads_and_body_of_a_unit_add_in_power():
    # body 4, heads 2 and 1 nV/rtHz: 4.58 nV/rtHz, not the body alone
    densities = {
        "onoise_spectrum": 5.0e-9,
        "onoise_r.xdut.xcore.xrs4.xunit.rbody": 4.0e-9,
        "onoise_r.xdut.xcore.xrs4.xunit.rbody_thermal": 4.0e-9,
        "onoise_r.xdut.xcore.xrs4.xunit.rend1": 2.0e-9,
        "onoise_r.xdut.xcore.xrs4.xunit.rend2": 1.0e-9,
    }
    assert grouped_contributors(densities) == [("xdut.xcore.xrs4", pytest.approx(21.0 ** 0.5 * 1e-9))]


def test_grouping_holds_in_either_order():
    body = "onoise_r.xdut.xcore.{}.xunit.rbody"
    small_first = {"onoise_spectrum": 1.0, body.format("xrs3"): 0.1, body.format("xr1_0_0"): 0.3}
    large_first = {"onoise_spectrum": 1.0, body.format("xr1_0_0"): 0.3, body.format("xrs3"): 0.1}
    for densities in (small_first, large_first):
        assert [name for name, _ in grouped_contributors(densities)] == ["xdut.xcore.xr1", "xdut.xcore.xrs3"]


# ----------------------------------------------------------------------------
# Grouping of an extracted core
# ----------------------------------------------------------------------------

CASES = Path(__file__).parent / "cases" / "noise"
EXTRACTED = CASES / "extracted"
CIRCUITS = CASES / "circuit"


def schematic_of(cell):
    return (CIRCUITS / f"{cell}.spice").read_text()


def case_elements(cells_text=None):
    deck = (EXTRACTED / "noise.cir").read_text()
    cells_text = (EXTRACTED / "cells.spice").read_text() if cells_text is None else cells_text
    return extracted_elements(deck, cells_text, schematic_of)


def test_extracted_devices_take_their_schematic_element():
    elements = case_elements()
    assert list(elements) == ["xdut.xcore"]
    names = elements["xdut.xcore"]
    expected = {
        "xq1": ["x0", "x11"],
        "xq8": ["x2"],
        "xm1": ["x1", "x3"],
        "xm2": ["x5", "x6"],
        "xm3": ["x13"],
        "xm4": ["x14"],
        "xr1": ["x4", "x8", "x9", "x10"],
        "xr2b": ["x15", "x16"],
        "xrt": ["x21"],
        "xrs3": ["x22", "x23"],
        "xrs4": ["x24"],
        "xcfa": ["x25"],
    }
    for element, instances in expected.items():
        assert sorted(name for name, found in names.items() if found == element) == sorted(instances), element


def test_chain_through_an_unlabelled_end_names_every_element_on_it():
    # r2a_fine and r2a_top carry no label in the layout, so R2a, the fine
    # segment and the top tap segment form one chain from a to tap1
    names = case_elements()["xdut.xcore"]
    assert {names[instance] for instance in ("x17", "x18", "x19", "x20")} == {"xr2a+xrf+xrt"}


def test_devices_of_no_schematic_element_keep_their_nets():
    names = case_elements()["xdut.xcore"]
    assert names["x7"] == "pfet_01v8_lvt(tail,tail,tail,tail)"
    assert names["x12"] == "pnp_05v5_w0p68l0p68(vss)"


def test_schematic_core_keeps_instance_names():
    schematic_cells = (EXTRACTED / "cells.spice").read_text().split("* lbg_amp")[1]
    core = schematic_of("lbg_core")
    assert case_elements(core + "\n* lbg_amp" + schematic_cells) == {}


def test_extracted_known_answer():
    densities = read_densities(EXTRACTED / "noise_1k.txt")
    ranked = grouped_contributors(densities, count=None, extracted=case_elements())
    values = dict(ranked)
    assert [name for name, _ in ranked[:5]] == [
        "xdut.xcore.xm1", "xdut.xcore.xm2", "xdut.xcore.xr1", "xdut.xcore.xrs3", "xdut.xcore.xq1"]
    assert values["xdut.xcore.xm1"] == pytest.approx(15.0e-9, rel=1e-6)
    assert values["xdut.xcore.xm2"] == pytest.approx(13.0e-9, rel=1e-6)
    # four bodies of 4 and one head of 6 nV/rtHz
    assert values["xdut.xcore.xr1"] == pytest.approx(10.0e-9, rel=1e-6)
    assert values["xdut.xcore.xrs3"] == pytest.approx(7.5e-9, rel=1e-6)
    assert values["xdut.xcore.xq1"] == pytest.approx(5.0e-9, rel=1e-6)
    assert values["xdut.xcore.xr2b"] == pytest.approx(8.0 ** 0.5 * 1e-9, rel=1e-6)
    assert values["xdut.xcore.xr2a+xrf+xrt"] == pytest.approx(2.0e-9, rel=1e-6)
    assert values["xdut.xamp.xm5"] == pytest.approx(1.0e-9, rel=1e-6)
    total = sum(value ** 2 for _, value in ranked) ** 0.5
    assert total == pytest.approx(densities["onoise_spectrum"], rel=1e-6)


def test_device_missing_from_the_netlist_stands_alone():
    densities = read_densities(EXTRACTED / "noise_1k.txt")
    values = dict(grouped_contributors(densities, count=None, extracted=case_elements()))
    assert values["xdut.xcore.x99"] == pytest.approx(1.5e-9)


def test_extracted_grouping_holds_in_either_order():
    elements = case_elements()
    finger = "onoise.m.xdut.xcore.x{}.msky130_fd_pr__pfet_01v8_lvt"
    small_first = {"onoise_spectrum": 1.0, finger.format(5): 0.3, finger.format(1): 0.1, finger.format(3): 0.2}
    large_first = {"onoise_spectrum": 1.0, finger.format(3): 0.2, finger.format(1): 0.1, finger.format(5): 0.3}
    for densities in (small_first, large_first):
        ranked = grouped_contributors(densities, extracted=elements)
        assert [name for name, _ in ranked] == ["xdut.xcore.xm2", "xdut.xcore.xm1"]
        assert ranked[1][1] == pytest.approx(0.05 ** 0.5)


def test_report_gives_density_and_share():
    lines = report(EXTRACTED, EXTRACTED / "cells.spice", CIRCUITS)
    assert lines[0] == "contributor 1: xdut.xcore.xm1 15.0 nV/rtHz, 36.9 % of the power"
    assert lines[2] == "contributor 3: xdut.xcore.xr1 10.0 nV/rtHz, 16.4 % of the power"
    assert lines[4] == "contributor 5: xdut.xcore.xq1 5.0 nV/rtHz, 4.1 % of the power"
    assert lines[5] == ("contributors: the 5 largest carry 94.4 % of the power; "
                        "extracted xdut.xcore grouped by kind and nets")


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

def copy_case(tmp_path, edit=None):
    for name in ("noise.cir", "noise_1k.txt", "cells.spice", "noise.named_bodies"):
        text = (EXTRACTED / name).read_text()
        if edit and name in edit:
            old, new = edit[name]
            assert old in text
            text = text.replace(old, new)
        (tmp_path / name).write_text(text)
    return tmp_path


@pytest.mark.parametrize("edit", [
    # parameters before a node
    {"cells.spice": ("X5 x a tail tail sky130_fd_pr__pfet_01v8_lvt ad=3.5 pd=25.28 as=3.5",
                     "X5 x a tail tail sky130_fd_pr__pfet_01v8_lvt ad=3.5 pd=25.28 as")},
    # a finger with no bulk
    {"cells.spice": ("X14 x d1 s4 vss ", "X14 x d1 s4 ")},
    # a cell with no .ends
    {"cells.spice": (".ends lbg_core\n", "")},
    {"noise_1k.txt": ("onoise_r.xdut.xcore.x24.x0.xunit.rbody = ", "onoise_r.xdut.xcore.x24.x0.xunit.rbody ")},
    {"noise_1k.txt": ("onoise_spectrum = 2.4682990094e-08", "onoise_spectrum = 0")},
])
def test_garbled_inputs_fail(tmp_path, edit):
    folder = copy_case(tmp_path, edit)
    with pytest.raises(ValueError):
        report(folder, folder / "cells.spice", CIRCUITS)


@pytest.mark.parametrize("edit, message", [
    # a unit left on the kit's silent body: its heads only
    ({"noise_1k.txt": ("onoise_r.xdut.xcore.x24.x0.xunit.rbody = 3.5000000000e-09\n",
                       "onoise_r.xdut.xcore.x24.x0.rend1 = 6.0000000000e-10\n")}, "13 res_xhigh_po model bodies for the 14"),
    # a unit built that the summary does not hold
    ({"noise.named_bodies": ("b.xdut.xcore.x4.x0.xu ", "b.xdut.xcore.x4.x0.xu b.xdut.xcore.x5.x0.xu ")},
     "14 res_xhigh_po model bodies for the 15"),
    ({"noise.named_bodies": ("device", "name")}, "lists no res_xhigh_po unit"),
])
def test_bodies_missing_from_the_summary_fail(tmp_path, edit, message):
    folder = copy_case(tmp_path, edit)
    with pytest.raises(ValueError, match=message):
        report(folder, folder / "cells.spice", CIRCUITS)


def test_summary_checked_against_the_listing():
    densities = read_densities(EXTRACTED / "noise_1k.txt")
    check_model_bodies(densities, EXTRACTED / "noise.named_bodies")
    with pytest.raises(ValueError, match="13 res_xhigh_po model bodies"):
        check_model_bodies({name: value for name, value in densities.items() if "x24" not in name},
                           EXTRACTED / "noise.named_bodies")


@pytest.mark.parametrize("missing", ["noise.cir", "noise_1k.txt", "cells.spice", "noise.named_bodies"])
def test_missing_inputs_fail(tmp_path, missing):
    folder = copy_case(tmp_path)
    (folder / missing).unlink()
    with pytest.raises((OSError, CorrectionError)):
        report(folder, folder / "cells.spice", CIRCUITS)


def test_missing_or_wrong_schematic_fails(tmp_path):
    with pytest.raises(OSError):
        report(EXTRACTED, EXTRACTED / "cells.spice", tmp_path)
    (tmp_path / "lbg_core.spice").write_text(".subckt lbg_other a b\n.ends lbg_other\n")
    with pytest.raises(ValueError):
        report(EXTRACTED, EXTRACTED / "cells.spice", tmp_path)


def test_post_step_fails_without_its_files(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    result = subprocess.run([sys.executable, str(ROOT / "bench" / "noise_top.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "noise_top:" in result.stderr
