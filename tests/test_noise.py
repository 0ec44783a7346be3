# ----------------------------------------------------------------------------
# test_noise.py  noise contributor ranking
# ----------------------------------------------------------------------------

import pytest

from lbg.noise import corrections_of, element_of, grouped_contributors, largest_contributors, read_densities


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

DECK = """lectern_bandgap noise
rcorr0 xdut.xcore.xr1_0_0.t1 xdut.xcore.xr1_0_0.t2 rcorr_body r={rcorr_w5p73_l10}
rcorr1 xdut.xcore.xr1_2_8.t1 xdut.xcore.xr1_2_8.t2 rcorr_body r={rcorr_w5p73_l10}
rcorr2 xdut.xcore.xrs3.t1 xdut.xcore.xrs3.t2 rcorr_body r={rcorr_w5p73_l60}
"""


def test_corrections_map_to_their_bodies():
    assert corrections_of(DECK) == {
        "rcorr0": "xdut.xcore.xr1_0_0",
        "rcorr1": "xdut.xcore.xr1_2_8",
        "rcorr2": "xdut.xcore.xrs3",
    }


def test_elements_of_devices():
    corrections = corrections_of(DECK)
    assert element_of("rcorr1", corrections) == "xdut.xcore.xr1"
    assert element_of("r.xdut.xcore.xr1_0_0.rend1", corrections) == "xdut.xcore.xr1"
    assert element_of("m.xdut.xcore.xm1_13.msky130_fd_pr__pfet_01v8_lvt", corrections) == "xdut.xcore.xm1"
    assert element_of("r.xdut.xamp.xrz.x0.rend2", corrections) == "xdut.xamp.xrz"
    assert element_of("rcorr2", corrections) == "xdut.xcore.xrs3"


def test_a_string_of_units_ranks_as_one():
    # Two R1 units of 3 and 4 nV/rtHz make 5 nV/rtHz as one string, above a
    # single 4.5 nV/rtHz pair device, though each unit alone is below it.
    densities = {
        "onoise_spectrum": 7.0e-9,
        "onoise_rcorr0": 3.0e-9,
        "onoise_rcorr1": 4.0e-9,
        "onoise_m.xdut.xcore.xm1_0.msky130_fd_pr__pfet_01v8_lvt": 4.5e-9,
    }
    ranked = grouped_contributors(densities, corrections_of(DECK))
    assert ranked[0] == ("xdut.xcore.xr1", pytest.approx(5.0e-9))
    assert ranked[1] == ("xdut.xcore.xm1", pytest.approx(4.5e-9))


def test_grouping_holds_in_either_order():
    corrections = corrections_of(DECK)
    small_first = {"onoise_spectrum": 1.0, "onoise_rcorr2": 0.1, "onoise_rcorr0": 0.3}
    large_first = {"onoise_spectrum": 1.0, "onoise_rcorr0": 0.3, "onoise_rcorr2": 0.1}
    for densities in (small_first, large_first):
        assert [name for name, _ in grouped_contributors(densities, corrections)] == [
            "xdut.xcore.xr1", "xdut.xcore.xrs3"]
