# ----------------------------------------------------------------------------
# test_resistor_model.py  res_xhigh_po model in every run
# ----------------------------------------------------------------------------

import math
import os
from pathlib import Path

import pytest

from lbg import resistor, spice
from lbg.resistor import MODEL_FILE, Body, CorrectionError, corrected_deck, find_bodies, logical_lines, verify
from lbg.spice import run_deck
from tests.test_kit_resistor import body_factor, heads_ohm, thermal_density

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "kit" / "res_xhigh_po_model.sp"
CASES = ROOT / "tests" / "cases" / "resistor"
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT_CARD = Path(PDK_ROOT) / "sky130A" / "libs.tech" / "combined" / "continuous" / "models_resistors.spice"

# card figures of the w 1.41, l 60 test resistor at the typical corner
BODY_OHM = 2000.0 * (60 - 0.0592) / (1.41 - 0.056)

TWO_UNITS = ("XR1      top 0 0", "XR0      top mid 0   sky130_fd_pr__res_xhigh_po w=1.41 l=60\n"
                                  "XR1      mid 0 0")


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
def model_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    run_deck(folder, "model", kit_deck())
    return results((folder / "model.log").read_text()), folder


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
    assert bodies[0].simulator_name == "b.xdut.xa.xr0.xunit.bsubstrate"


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


def test_a_netlist_without_units_fails(tmp_path):
    deck = kit_deck().replace("XR1      top 0 0   sky130_fd_pr__res_xhigh_po w=1.41 l=60", "RR1 top 0 88k")
    with pytest.raises(CorrectionError, match="no res_xhigh_po unit"):
        corrected_deck(deck, tmp_path, "empty")


# ----------------------------------------------------------------------------
# The card the model copies
# ----------------------------------------------------------------------------

def test_kit_card_holds_every_figure():
    resistor.check_kit_card([KIT_CARD])


def test_changed_card_fails(tmp_path):
    changed = CASES / "changed_tc1" / "models_resistors.spice"
    with pytest.raises(CorrectionError, match="no longer holds '.model resbody r tc1"):
        resistor.check_kit_card([changed])

    # the same lines with the card's own tc1 pass, so tc1 alone failed it
    restored = tmp_path / "models_resistors.spice"
    text = changed.read_text()
    assert text.count("{-1.5e-3-5e-7*") == 1
    restored.write_text(text.replace("{-1.5e-3-5e-7*", "{-1.47e-3-5e-7*"))
    resistor.check_kit_card([restored])


def test_run_without_the_card_fails():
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


def model_names(count):
    return [f"b.xdut.xr{index}.xunit.bsubstrate" for index in range(count)]


def test_listing_of_every_unit_passes(tmp_path):
    plant(tmp_path, "run", model_names(4) + ["bsense"], model_names(4))
    verify(tmp_path, bodies(4), "run")


def test_a_unit_the_reader_missed_fails(tmp_path):
    plant(tmp_path, "run", model_names(5), model_names(4))
    with pytest.raises(CorrectionError, match="4 res_xhigh_po units found in the netlist for 5"):
        verify(tmp_path, bodies(4), "run")


def test_a_unit_on_the_kit_body_fails(tmp_path):
    # The kit's body is a behavioural source too, so only the named count drops.
    plant(tmp_path, "run", model_names(3) + ["b.xdut.xr3.brbody"], model_names(3))
    with pytest.raises(CorrectionError, match="1 of 4 unit paths hold no body"):
        verify(tmp_path, bodies(4), "run")


def test_a_missing_listing_fails(tmp_path):
    with pytest.raises(CorrectionError, match="missing"):
        verify(tmp_path, bodies(1), "run")
    plant(tmp_path, "run", model_names(1), model_names(1))
    (tmp_path / resistor.NAMED_BODIES_FILE.format(stem="run")).unlink()
    with pytest.raises(CorrectionError, match="missing"):
        verify(tmp_path, bodies(1), "run")


# ----------------------------------------------------------------------------
# Whole runs in ngspice
# ----------------------------------------------------------------------------

def test_model_resistance_follows_the_card(model_run):
    (resistance, _), _ = model_run
    assert sorted(resistance) == [-40.0, 27.0, 125.0]
    for temperature, ohm in resistance.items():
        expected = BODY_OHM * body_factor(temperature) + heads_ohm(temperature)
        assert ohm == pytest.approx(expected, rel=1e-3), temperature


def test_model_noise_is_the_thermal_noise(model_run):
    (_, noise), _ = model_run
    ohm, hertz, density = noise
    assert hertz == pytest.approx(1000.0)
    error_db = 20 * math.log10(density / thermal_density(ohm, 27.0))
    assert abs(error_db) < 0.1


def test_model_placed_after_the_title(tmp_path):
    text, found = corrected_deck(kit_deck(), tmp_path, "placed")
    lines = text.splitlines()
    assert lines[0] == "res_xhigh_po on the project's model"
    assert lines[1] == f'.include "{MODEL_FILE}"'
    assert found == [Body("xr1", 1.41, 60.0)]
    assert text.index("show b : i") < text.index("foreach temperature")


def test_run_with_the_model_include_removed_fails(tmp_path, monkeypatch):
    # The unit falls back on the kit's body, which ngspice still builds as a
    # behavioural source, so only the named listing finds it.
    def without_model(*arguments, **options):
        text, found = corrected_deck(*arguments, **options)
        return text.replace(f'.include "{MODEL_FILE}"\n', ""), found
    monkeypatch.setattr(spice, "corrected_deck", without_model)
    with pytest.raises(CorrectionError, match="1 of 1 unit paths hold no body"):
        run_deck(tmp_path, "kit_body", kit_deck())


def test_run_with_a_unit_the_reader_missed_fails(tmp_path, monkeypatch):
    found = resistor.find_bodies
    monkeypatch.setattr(resistor, "find_bodies", lambda lines: found(lines)[:-1])
    with pytest.raises(CorrectionError, match="1 res_xhigh_po units found in the netlist for 2"):
        run_deck(tmp_path, "missed", kit_deck().replace(*TWO_UNITS))


def test_run_with_a_wrong_path_fails(tmp_path, monkeypatch):
    found = resistor.find_bodies
    monkeypatch.setattr(resistor, "find_bodies",
                        lambda lines: [Body(body.path + "_renumbered", body.width, body.length)
                                       for body in found(lines)])
    with pytest.raises(CorrectionError, match="hold no body"):
        run_deck(tmp_path, "wrong_path", kit_deck())


def test_run_with_a_kit_body_the_reader_missed_fails(tmp_path, monkeypatch):
    def without_model(*arguments, **options):
        text, found = corrected_deck(*arguments, **options)
        return text.replace(f'.include "{MODEL_FILE}"\n', ""), found
    found = resistor.find_bodies
    monkeypatch.setattr(spice, "corrected_deck", without_model)
    monkeypatch.setattr(resistor, "find_bodies", lambda lines: found(lines)[:-1])
    with pytest.raises(CorrectionError, match="1 res_xhigh_po units found in the netlist for 2"):
        run_deck(tmp_path, "kit_missed", kit_deck().replace(*TWO_UNITS))
