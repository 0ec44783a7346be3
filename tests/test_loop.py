# ----------------------------------------------------------------------------
# test_loop.py  loop gain and margin measurement
# ----------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.optimize import brentq

from lbg.loop import margins, read_ac, return_ratio


def two_pole(freq, dc_gain, pole1, pole2):
    s = 2j * np.pi * freq
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def injection_runs(y11, y12, y21, y22):
    """Probe readings of a two-port cut, as ngspice would print them."""
    total = y11 + y12 + y21 + y22
    v_driver = -(y12 + y22) / total
    v_load = v_driver + 1
    i_source = -(y21 + y22) / total
    return v_driver, v_load, i_source


# ideal two-pole loop
def test_margins_of_two_pole_loop():
    freq = np.logspace(0, 8, 801)
    gain = two_pole(freq, 1e4, 10.0, 2e5)

    def mag(f):
        return abs(two_pole(f, 1e4, 10.0, 2e5)) - 1

    ugf = brentq(mag, 1e3, 1e7)
    expected_pm = 180 + np.degrees(np.angle(two_pole(ugf, 1e4, 10.0, 2e5)))
    found = margins(freq, gain)
    assert found["ugf_hz"] == pytest.approx(ugf, rel=0.01)
    assert found["phase_margin_deg"] == pytest.approx(expected_pm, abs=0.5)
    assert found["loop_gain_1k_db"] == pytest.approx(20 * np.log10(abs(two_pole(1e3, 1e4, 10.0, 2e5))), abs=0.05)
    assert found["gain_margin_db"] == np.inf


def test_gain_margin_of_three_pole_loop():
    freq = np.logspace(0, 8, 1601)
    s = 2j * np.pi * freq
    pole = 2 * np.pi * 1e5
    gain = 10 / (1 + s / pole) ** 3
    # three equal poles reach -180 degrees at sqrt(3) x pole, where |T| = 10/8
    found = margins(freq, gain)
    assert found["gain_margin_db"] == pytest.approx(-20 * np.log10(10 / 8), abs=0.05)


def test_positive_feedback_is_refused():
    freq = np.logspace(0, 7, 100)
    with pytest.raises(ValueError):
        margins(freq, -two_pole(freq, 1e4, 10.0, 2e5))


def test_loop_that_never_crosses_fails():
    freq = np.logspace(0, 3, 50)
    with pytest.raises(ValueError):
        margins(freq, two_pole(freq, 1e4, 1e6, 1e7))


def test_garbled_sweeps_fail():
    freq = np.logspace(0, 7, 100)
    gain = two_pole(freq, 1e4, 10.0, 2e5)
    with pytest.raises(ValueError):
        margins(freq[::-1], gain)
    gain[5] = np.nan
    with pytest.raises(ValueError):
        margins(freq, gain)
    with pytest.raises(ValueError):
        margins(freq[:2], gain[:2])


# Tian's injections
def test_return_ratio_of_unilateral_cut():
    freq = np.logspace(1, 7, 61)
    s = 2j * np.pi * freq
    g_out, g_in = 2e-6, 5e-6
    transconductance = 1e-3 / (1 + s / (2 * np.pi * 1e3))
    runs = injection_runs(g_out, transconductance, 0.0, g_in)
    expected = transconductance / (g_out + g_in)
    assert np.allclose(return_ratio(*runs), expected, rtol=1e-9)


def test_swapped_sides_do_not_give_the_same_loop():
    g_out, g_in, transconductance = 2e-6, 5e-6, 1e-4
    v_driver, v_load, i_source = injection_runs(g_out, transconductance, 0.0, g_in)
    right = return_ratio(v_driver, v_load, i_source)
    swapped = return_ratio(v_load, v_driver, i_source)
    assert right == pytest.approx(transconductance / (g_out + g_in))
    assert abs(swapped - right) > 0.5 * abs(right)


def test_return_ratio_rejects_garbled_runs():
    with pytest.raises(ValueError):
        return_ratio([], [], [])
    with pytest.raises(ValueError):
        return_ratio([1, 2], [1], [1, 2])
    with pytest.raises(ValueError):
        return_ratio([np.nan], [1], [1])


# wrdata of an AC run
def test_read_ac_of_rc_low_pass():
    freq, vectors = read_ac("tests/cases/ac_two_vectors.dat")
    assert list(freq) == [10.0, 100.0, 1000.0]
    # 1 kOhm and 1 uF, corner at 159 Hz, with 1 MOhm across the capacitor
    expected = 1 / (1 + 2j * np.pi * freq * 1e-3)
    assert np.allclose(vectors["v(out)"], expected, rtol=2e-3)
    assert np.allclose(vectors["i(vp)"], -expected * 1e-6, rtol=2e-3)


def test_read_ac_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(OSError):
        read_ac(tmp_path / "absent.dat")
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" frequency v(out) v(out)\n 1.0 0.5 x\n")
    with pytest.raises(ValueError):
        read_ac(garbled)
    real_only = tmp_path / "real.dat"
    real_only.write_text(" frequency v(out)\n 1.0 0.5\n")
    with pytest.raises(ValueError):
        read_ac(real_only)
    empty = tmp_path / "empty.dat"
    empty.write_text(" frequency v(out) v(out)\n")
    with pytest.raises(ValueError):
        read_ac(empty)
