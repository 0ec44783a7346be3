# ----------------------------------------------------------------------------
# test_noise.py  noise contributor ranking
# ----------------------------------------------------------------------------

import pytest

from lbg.noise import largest_contributors, read_densities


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
