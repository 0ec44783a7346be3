# ----------------------------------------------------------------------------
# test_dip.py  tests of the supply-dip measurement
# ----------------------------------------------------------------------------

import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("dip_settle", ROOT / "bench" / "dip_settle.py")
dip_settle = importlib.util.module_from_spec(spec)
spec.loader.exec_module(dip_settle)


def record(tau=1e-6, overshoot=0.17, low=0.97, stop=300e-6):
    """vdd 1.8 V dipped to 1.0 V from 40 to 52 us; vref 1.2 V, low in the
    dip, then back with an overshoot that decays with tau."""
    t = np.linspace(0, stop, 30001)
    vdd = np.interp(t, [0, 40e-6, 41e-6, 51e-6, 52e-6, stop], [1.8, 1.8, 1.0, 1.0, 1.8, 1.8])
    vref = np.full_like(t, 1.2)
    vref[(t > 41e-6) & (t < 52e-6)] = low
    after = t >= 52e-6
    vref[after] = 1.2 + overshoot * np.exp(-(t[after] - 52e-6) / tau)
    return t, vdd, vref


def test_known_settling_after_the_return():
    t, vdd, vref = record(tau=1e-6)
    lowest, highest, settle, unsettled = dip_settle.dip_figures(t, vdd, vref)
    assert lowest == pytest.approx(0.97)
    assert highest == pytest.approx(1.37, abs=2e-3)
    assert settle == pytest.approx(1e-6 * math.log(0.17 / 0.012), abs=0.02e-6)
    assert unsettled is None


def test_slower_recovery_takes_longer():
    t, vdd, vref = record(tau=2e-6)
    assert dip_settle.dip_figures(t, vdd, vref)[2] == pytest.approx(2e-6 * math.log(0.17 / 0.012), abs=0.02e-6)


def test_undershoot_on_the_return():
    t, vdd, vref = record(tau=1e-6, overshoot=-0.17)
    lowest, highest, settle, _ = dip_settle.dip_figures(t, vdd, vref)
    assert lowest == pytest.approx(0.97)
    assert highest == pytest.approx(1.2)
    assert settle == pytest.approx(1e-6 * math.log(0.17 / 0.012), abs=0.02e-6)


def test_never_settled_gives_a_lower_bound():
    t, vdd, vref = record()
    vref[t >= 52e-6] = np.linspace(0.9, 1.2, np.count_nonzero(t >= 52e-6))
    _, _, settle, unsettled = dip_settle.dip_figures(t, vdd, vref)
    assert unsettled
    assert settle == pytest.approx(300e-6 - 52e-6, abs=0.05e-6)


@pytest.mark.parametrize("change, message", [
    ("flat", "no supply dip"),
    ("starts_low", "starts inside the dip"),
    ("stays_low", "no supply dip"),
])
def test_record_without_a_whole_dip_fails(change, message):
    # A supply that stays low makes the low level the final one, so no dip
    # is seen.
    t, vdd, vref = record()
    if change == "flat":
        vdd[:] = 1.8
    elif change == "starts_low":
        vdd[t < 41e-6] = 1.0
    else:
        vdd[t > 41e-6] = 1.0
    with pytest.raises(ValueError, match=message):
        dip_settle.dip_figures(t, vdd, vref)


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "bench" / "dip_settle.py")], capture_output=True,
                          text=True, env=environment)


def write_record(path, t, vdd, vref):
    lines = [" time v(vdd) v(vref) v(xdut.xstartup.kick)"]
    lines += [f" {a:.9e} {b:.9e} {c:.9e} 0.0" for a, b, c in zip(t, vdd, vref)]
    path.write_text("\n".join(lines) + "\n")


def test_post_script_prints_figures(tmp_path):
    write_record(tmp_path / "dip.dat", *record())
    result = run_post(tmp_path)
    assert result.returncode == 0
    assert "vref_dip_min_v = 0.97" in result.stdout
    assert "dip_kick_pulses = 0" in result.stdout
    assert "dip_settle_us = 2.6" in result.stdout


@pytest.mark.parametrize("text", [None, " time v(vdd) v(vref) v(xdut.xstartup.kick)\n 0 1.8 1.2\n"])
def test_post_script_fails_on_missing_or_garbled_record(tmp_path, text):
    if text is not None:
        (tmp_path / "dip.dat").write_text(text)
    result = run_post(tmp_path)
    assert result.returncode != 0
