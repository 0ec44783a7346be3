# ----------------------------------------------------------------------------
# test_core_ab.py  capacitance of a and b from the extracted core
# ----------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "core_ab"

spec = importlib.util.spec_from_file_location("bench_core_ab", ROOT / "bench" / "core_ab.py")
core_ab = importlib.util.module_from_spec(spec)
spec.loader.exec_module(core_ab)


def read(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_known_wiring():
    totals = core_ab.net_capacitance(read("known.spice"))
    assert totals["a"] == pytest.approx(34.0, abs=1e-9)
    assert totals["b"] == pytest.approx(17.5, abs=1e-9)


def test_both_orders():
    # |34 - 17.5| / 25.75 = 64.078 %
    straight = core_ab.net_capacitance(read("known.spice"))
    turned = core_ab.net_capacitance(read("swapped.spice"))
    assert (turned["a"], turned["b"]) == pytest.approx((straight["b"], straight["a"]))
    for totals in (straight, turned):
        assert core_ab.mismatch_pct(totals["a"], totals["b"]) == pytest.approx(64.0777, abs=1e-3)


@pytest.mark.parametrize("text, farads", [("4f", 4e-15), ("0.0025p", 2.5e-15), ("2e-14", 2e-14),
                                          ("1.5FF", None), ("3MEG", 3e6), ("-1f", None)])
def test_values(text, farads):
    if farads is None:
        with pytest.raises(core_ab.NetlistError):
            core_ab.farads(text, text)
    else:
        assert core_ab.farads(text, text) == pytest.approx(farads)


def test_main_prints_figures(capsys):
    core_ab.main([str(CASES / "known.spice")])
    out = capsys.readouterr().out.splitlines()
    assert out == ["a_ff = 34.00", "b_ff = 17.50", "ab_mismatch_pct = 64.078"]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("without_b.spice", "touches net b"),
    ("garbled_value.spice", "no capacitance"),
    ("garbled_line.spice", "cannot read"),
    ("without_core.spice", "0 times"),
    ("no_such_file.spice", "No such file"),
])
def test_bad_netlist_fails(name, message, capsys):
    with pytest.raises(SystemExit) as stop:
        core_ab.main([str(CASES / name)])
    assert stop.value.code not in (0, None)
    assert message in str(stop.value.code)
    assert "ab_mismatch_pct" not in capsys.readouterr().out


def test_no_netlist_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(SystemExit) as stop:
        core_ab.main([])
    assert "SIGNOFF_NETLIST" in str(stop.value.code)
