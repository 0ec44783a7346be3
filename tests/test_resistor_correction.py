# ----------------------------------------------------------------------------
# test_resistor_correction.py  res_xhigh_po body correction
# ----------------------------------------------------------------------------

import math
import os
import re
from pathlib import Path

import pytest

from lbg import resistor
from lbg.resistor import Body, CorrectionError, corrected_deck, find_bodies, logical_lines, verify
from lbg.spice import run_deck
from tests.test_kit_resistor import body_factor, heads_ohm, thermal_density

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "kit" / "res_xhigh_po_corrected.sp"
CASES = ROOT / "tests" / "cases" / "resistor"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")

# card figures of the w 1.41, l 60 test resistor at the typical corner
BODY_OHM = 2000.0 * (60 - 0.0592) / (1.41 - 0.056)


def kit_deck():
    return DECK.read_text().replace("$PDK_ROOT", PDK_ROOT)


def results(log):
    resistance, noise, noise_ohm = {}, None, None
    for line in log.splitlines():
        if not line.startswith("RESULT"):
            continue
        kind = line.split()[1]
        fields = dict(word.split("=", 1) for word in line.split()[2:])
        if kind == "resistance":
            resistance[float(fields["temp"])] = float(fields["ohm"])
        elif kind == "noise_ohm":
            noise_ohm = float(fields["ohm"])
        else:
            noise = (noise_ohm, float(fields["hz"]), float(fields["v_rthz"]))
    return resistance, noise


@pytest.fixture(scope="module")
def corrected_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("corrected")
    run_deck(folder, "corrected", kit_deck())
    return results((folder / "corrected.log").read_text()), folder


# ----------------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------------

def test_bodies_found_through_the_hierarchy():
    lines = logical_lines((CASES / "two_levels.spice").read_text(), CASES)
    bodies = find_bodies(lines)
    assert bodies == [
        Body("xdut.xa.xr0", 5.73, 10.0),
        Body("xdut.xa.xr1", 5.73, 10.0),
        Body("xdut.xb.xr0", 5.73, 10.0),
        Body("xdut.xb.xr1", 5.73, 10.0),
        Body("xdut.xfixed.x0", 1.41, 50.0),
        Body("xdut.xdirect", 1.41, 13.5),
    ]


def test_nominal_body_of_a_unit():
    # 2000 * (10 - 0.0592) / (5.73 - 0.056) = 3504.0 Ohm at the typical sheet
    expression = resistor.nominal_body(Body("x", 5.73, 10.0))
    value = eval(expression.replace(resistor.SHEET, "2000.0").replace(resistor.POLY_CD, "0.0"))
    assert value == pytest.approx(3503.98, rel=1e-5)


def test_narrow_body_keeps_the_card_crowding_term():
    # w 0.35: 2000 * 9.9408 / (0.294 - 0.0672 * 0.34) = 73255 Ohm
    expression = resistor.nominal_body(Body("x", 0.35, 10.0))
    value = eval(expression.replace(resistor.SHEET, "2000.0").replace(resistor.POLY_CD, "0.0"))
    assert value == pytest.approx(73255, rel=1e-3)


@pytest.mark.parametrize("text, message", [
    ("XR a b vss sky130_fd_pr__res_xhigh_po w=5.73", "without w and l"),
    ("XR a b vss sky130_fd_pr__res_xhigh_po w=5.73 l=ten", "no plain number"),
    ("XR a b vss sky130_fd_pr__res_xhigh_po w=5.73 l=10 mult=2", "mult"),
    (".subckt a x\nXR a b vss sky130_fd_pr__res_xhigh_po w=1 l=1\n", "no .ends"),
    ("+ w=1", "continuation"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(CorrectionError, match=message):
        find_bodies(logical_lines(text, CASES))


def test_missing_include_fails():
    with pytest.raises(CorrectionError, match="missing"):
        logical_lines(".include no_such_file.spice\n", CASES)


def test_a_netlist_without_bodies_fails():
    with pytest.raises(CorrectionError, match="no res_xhigh_po"):
        resistor.correction([])


def test_card_without_the_named_nodes_fails():
    with pytest.raises(CorrectionError, match="named nodes are missing"):
        resistor.check_kit_card([CASES / "renamed_nodes" / "models_resistors.spice"])
    with pytest.raises(CorrectionError, match="includes no"):
        resistor.check_kit_card([CASES / "two_levels.spice"])


# ----------------------------------------------------------------------------
# The run's own listing of its bodies
# ----------------------------------------------------------------------------

def bodies(count):
    return [Body(f"xdut.xr{index}", 5.73, 10.0) for index in range(count)]


def plant(folder, stem, built, named):
    """Listings as ngspice's show writes them, three devices a row."""
    def listing(names):
        rows = []
        for start in range(0, len(names), 3):
            rows += [" ASRC: Arbitrary Source ", "     device " + " ".join(names[start:start + 3]),
                     "          i" + "  ---------" * len(names[start:start + 3]), ""]
        return "\n".join(rows)
    (folder / resistor.ALL_BODIES_FILE.format(stem=stem)).write_text(listing(built))
    (folder / resistor.NAMED_BODIES_FILE.format(stem=stem)).write_text(listing(named))


def test_listing_of_every_body_passes(tmp_path):
    names = [f"b.xdut.xr{index}.brbody" for index in range(4)]
    plant(tmp_path, "run", names + ["bcorr0", "bcorr1", "bcorr2", "bcorr3"], names)
    verify(tmp_path, bodies(4), "run")


def test_a_body_without_correction_fails(tmp_path):
    names = [f"b.xdut.xr{index}.brbody" for index in range(5)]
    plant(tmp_path, "run", names, names[:4])
    with pytest.raises(CorrectionError, match="4 corrections written for 5"):
        verify(tmp_path, bodies(4), "run")


def test_a_correction_on_an_empty_path_fails(tmp_path):
    names = [f"b.xdut.xr{index}.brbody" for index in range(4)]
    plant(tmp_path, "run", names, names[:3])
    with pytest.raises(CorrectionError, match="1 of 4 corrected paths hold no body"):
        verify(tmp_path, bodies(4), "run")


def test_a_missing_listing_fails(tmp_path):
    with pytest.raises(CorrectionError, match="missing"):
        verify(tmp_path, bodies(1), "run")


# ----------------------------------------------------------------------------
# Whole runs in ngspice
# ----------------------------------------------------------------------------

def test_corrected_resistance_follows_the_card(corrected_run):
    (resistance, _), _ = corrected_run
    assert sorted(resistance) == [-40.0, 27.0, 125.0]
    for temperature, ohm in resistance.items():
        expected = BODY_OHM * body_factor(temperature) + heads_ohm(temperature)
        assert ohm == pytest.approx(expected, rel=1e-3), temperature


def test_corrected_noise_is_the_thermal_noise(corrected_run):
    (_, noise), _ = corrected_run
    ohm, hertz, density = noise
    assert hertz == pytest.approx(1000.0)
    error_db = 20 * math.log10(density / thermal_density(ohm, 27.0))
    assert abs(error_db) < 0.1


def test_run_lists_one_body(corrected_run):
    _, folder = corrected_run
    text = (folder / "corrected.cir").read_text()
    assert len(re.findall(r"^rcorr\d+ ", text, flags=re.MULTILINE)) == 1
    assert len(re.findall(r"^bcorr\d+ ", text, flags=re.MULTILINE)) == 1


def test_run_with_a_body_left_out_fails(tmp_path, monkeypatch):
    found = resistor.find_bodies
    monkeypatch.setattr(resistor, "find_bodies", lambda lines: found(lines)[:-1] + [])
    deck = kit_deck().replace("XR1      top 0 0", "XR0      top mid 0   sky130_fd_pr__res_xhigh_po w=1.41 l=60\n"
                                                  "XR1      mid 0 0")
    with pytest.raises(CorrectionError, match="1 corrections written for 2"):
        run_deck(tmp_path, "left_out", deck)


def test_run_with_a_wrong_path_fails(tmp_path, monkeypatch):
    found = resistor.find_bodies
    monkeypatch.setattr(resistor, "find_bodies",
                        lambda lines: [Body(body.path + "_renumbered", body.width, body.length)
                                       for body in found(lines)])
    with pytest.raises(CorrectionError, match="hold no body"):
        run_deck(tmp_path, "wrong_path", kit_deck())


def test_corrected_deck_places_the_block_ahead_of_control(tmp_path):
    text, found = corrected_deck(kit_deck(), tmp_path, "placed")
    assert len(found) == 1
    assert text.index("rcorr0") < text.index("show b : i") < text.index("foreach temperature")
