# ----------------------------------------------------------------------------
# test_kit_resistor.py  res_xhigh_po temperature and noise in ngspice
# ----------------------------------------------------------------------------
"""Kit check of res_xhigh_po in ngspice, and of the project's model of it.

ngspice 45 runs the body of res_xhigh_po as a behavioural resistor, because its
value is an expression of its own voltage. In that form the body loses the
card's temperature coefficients and makes no thermal noise. Only the two end
heads, plain resistors of about 68 Ohm each, keep their coefficients and their
noise. A plain resistor with the body's value and coefficients runs beside it
as a control. A change of simulator or kit that alters either behaviour fails
here.

The model lbg/res_xhigh_po.spice, loaded as every run loads it, is held to
two references: the kit's own body with a plain resistor of the card's
coefficients and a noiseless source of its nominal current beside it, and
the card's equations in Python. Two planted bugs, patches applied to a copy
of the model, must each fail the bound they aim at.
"""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent / "kit" / "res_xhigh_po.sp"
LIBRARY = "sky130A/libs.tech/combined/sky130.lib.spice"
DECK_LIBRARY = "/opt/pdk/" + LIBRARY
TIMEOUT_S = 300

# card figures of sky130_fd_pr__res_xhigh_po, typical corner
SHEET_OHM = 2000.0
WIDTH_UM = 1.41
LENGTH_UM = 60.0
WIDTH_LOSS_UM = 0.056
LENGTH_LOSS_UM = 0.0592
HEAD_OHM_UM = 188.2
HEAD_WIDTH_UM = 1.41
BODY_TC1 = -1.47e-3 - 5e-7 * SHEET_OHM
BODY_TC2 = 2.7e-6
HEAD_TC1 = -4.3e-4
HEAD_TC2 = -1.3e-5
TNOM_C = 25.0

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

TEMPERATURES = (-40.0, 25.0, 27.0, 125.0)
FREQUENCIES = (100.0, 1000.0, 10000.0)
NOISE_TEMPERATURE = 27.0


# ----------------------------------------------------------------------------
# Expected values
# ----------------------------------------------------------------------------

def body_ohm():
    width = WIDTH_UM - WIDTH_LOSS_UM
    return SHEET_OHM * (LENGTH_UM - LENGTH_LOSS_UM) / width


def heads_ohm(temperature):
    width = WIDTH_UM - WIDTH_LOSS_UM
    delta = temperature - TNOM_C
    head = HEAD_OHM_UM / (width + HEAD_WIDTH_UM)
    return 2.0 * head * (1.0 + HEAD_TC1 * delta + HEAD_TC2 * delta ** 2)


def body_factor(temperature):
    delta = temperature - TNOM_C
    return 1.0 + BODY_TC1 * delta + BODY_TC2 * delta ** 2


def expected_ohm(temperature, body_coefficient_kept):
    body = body_ohm()
    if body_coefficient_kept:
        body *= body_factor(temperature)
    return body + heads_ohm(temperature)


def thermal_density(resistance, temperature):
    return math.sqrt(4.0 * BOLTZMANN * (temperature + KELVIN) * resistance)


# ----------------------------------------------------------------------------
# Running and parsing
# ----------------------------------------------------------------------------

def library_path():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = root / LIBRARY
    if not path.is_file():
        raise RuntimeError(f"SKY130 library not found at {path}")
    return path


def write_deck(folder):
    text = DECK.read_text()
    if text.count(DECK_LIBRARY) != 1:
        raise RuntimeError(f"{DECK.name} must load the kit by exactly one {DECK_LIBRARY} line")
    deck = folder / DECK.name
    deck.write_text(text.replace(DECK_LIBRARY, str(library_path())))
    return deck


def run_deck(folder):
    deck = write_deck(folder)
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise RuntimeError(f"ngspice did not finish in {TIMEOUT_S} s") from error
    if result.returncode != 0:
        raise RuntimeError(f"ngspice exited with {result.returncode}:\n{result.stderr}")
    return result.stdout, result.stderr


def parse_fields(line):
    words = line.split()
    if len(words) < 3 or words[0] != "RESULT":
        raise ValueError(f"not a result line: {line!r}")
    fields = {"kind": words[1]}
    for word in words[2:]:
        key, separator, value = word.partition("=")
        if not separator or not key or not value:
            raise ValueError(f"garbled field {word!r} in {line!r}")
        fields[key] = value
    return fields


def number(fields, key):
    if key not in fields:
        raise ValueError(f"field {key} missing from {fields}")
    try:
        value = float(fields[key])
    except ValueError as error:
        raise ValueError(f"field {key}={fields[key]!r} is not a number") from error
    if not math.isfinite(value):
        raise ValueError(f"field {key}={fields[key]!r} is not finite")
    return value


def parse_results(stdout):
    resistance = {}
    noise = {}
    plots = []
    for line in stdout.splitlines():
        if not line.startswith("RESULT"):
            continue
        fields = parse_fields(line)
        if fields["kind"] == "resistance":
            temperature = number(fields, "temp")
            resistance[temperature] = (number(fields, "kit_ohm"), number(fields, "control_ohm"))
            plots.append(fields.get("plot"))
        elif fields["kind"] == "noise":
            element = fields.get("element")
            if element not in ("kit", "control"):
                raise ValueError(f"unknown noise element in {line!r}")
            noise[(element, number(fields, "hz"))] = number(fields, "v_rthz")
        else:
            raise ValueError(f"unknown result kind in {line!r}")

    # A failed operating point leaves the old plot current, so every point must have its own.
    if None in plots or len(set(plots)) != len(plots):
        raise ValueError(f"operating points do not each have their own plot: {plots}")
    missing = [t for t in TEMPERATURES if t not in resistance]
    missing += [(e, f) for e in ("kit", "control") for f in FREQUENCIES if (e, f) not in noise]
    if missing:
        raise ValueError(f"results missing: {missing}")
    return resistance, noise


@pytest.fixture(scope="module")
def simulation(tmp_path_factory):
    folder = tmp_path_factory.mktemp("res_xhigh_po")
    stdout, stderr = run_deck(folder)
    resistance, noise = parse_results(stdout)
    return {"stdout": stdout, "stderr": stderr, "resistance": resistance, "noise": noise}


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def test_card_figures_known_answer():
    assert body_ohm() == pytest.approx(88538.8, rel=1e-5)
    assert heads_ohm(25.0) == pytest.approx(136.18, rel=1e-4)
    assert BODY_TC1 == pytest.approx(-2.47e-3)
    assert body_factor(-40.0) == pytest.approx(1.17196, rel=1e-5)
    assert body_factor(125.0) == pytest.approx(0.78, rel=1e-6)
    assert thermal_density(1000.0, 27.0) == pytest.approx(4.0714e-9, rel=1e-4)


def test_parser_reads_a_good_line():
    fields = parse_fields("RESULT noise plot=noise4 element=kit hz=1000 v_rthz=1.5E-09")
    assert fields["kind"] == "noise"
    assert number(fields, "v_rthz") == pytest.approx(1.5e-9)


@pytest.mark.parametrize("line", [
    "RESULT noise plot=noise4 element=kit hz= v_rthz=",
    "RESULT noise plot=noise4 element=kit hz=1000 v_rthz",
    "RESULT resistance",
    "RESULTS resistance temp=27",
])
def test_parser_rejects_garbled_lines(line):
    with pytest.raises(ValueError):
        fields = parse_fields(line)
        number(fields, "hz")
        number(fields, "v_rthz")


def test_parser_rejects_text_and_missing_fields():
    fields = parse_fields("RESULT resistance plot=op1 temp=27 kit_ohm=nan control_ohm=abc")
    with pytest.raises(ValueError):
        number(fields, "kit_ohm")
    with pytest.raises(ValueError):
        number(fields, "control_ohm")
    with pytest.raises(ValueError):
        number(fields, "absent")


def test_parser_rejects_missing_and_stale_results():
    good = ["RESULT resistance plot=op%d temp=%g kit_ohm=1 control_ohm=1" % (index, t)
            for index, t in enumerate(TEMPERATURES)]
    good += ["RESULT noise plot=noise5 element=%s hz=%g v_rthz=1e-9" % (e, f)
             for e in ("kit", "control") for f in FREQUENCIES]
    parse_results("\n".join(good))
    with pytest.raises(ValueError):
        parse_results("\n".join(good[1:]))
    with pytest.raises(ValueError):
        parse_results("\n".join(good[:-1]))
    stale = [good[0], good[0].replace("temp=-40", "temp=25")] + good[2:]
    with pytest.raises(ValueError):
        parse_results("\n".join(stale))
    with pytest.raises(ValueError):
        parse_results("")


def test_missing_kit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(RuntimeError):
        write_deck(tmp_path)


def test_missing_ngspice_fails(monkeypatch, tmp_path):
    library_path()
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError):
        run_deck(tmp_path)


# ----------------------------------------------------------------------------
# Behaviour of the card in ngspice
# ----------------------------------------------------------------------------

def test_run_is_clean(simulation):
    stdout = simulation["stdout"]
    assert "Using SPARSE" in stdout
    assert "KLU" not in stdout
    assert not re.search(r"^\s*error", simulation["stderr"], re.IGNORECASE | re.MULTILINE)
    temperatures = [float(t) for t in re.findall(r"Doing analysis at TEMP = (\S+)", stdout)]
    assert temperatures[:len(TEMPERATURES)] == list(TEMPERATURES)


def test_control_keeps_coefficient(simulation):
    for temperature, (_, control) in simulation["resistance"].items():
        expected = body_ohm() * body_factor(temperature)
        assert control == pytest.approx(expected, rel=2e-4), temperature


def test_body_coefficient_is_dropped(simulation):
    resistance = simulation["resistance"]
    for temperature, (kit, _) in resistance.items():
        assert kit == pytest.approx(expected_ohm(temperature, False), rel=2e-4), temperature

    # with the card's coefficient the body would rise by 17 % from 25 to -40 C
    rise = resistance[-40.0][0] / resistance[25.0][0] - 1.0
    assert abs(rise) < 1e-3
    fall = resistance[125.0][0] / resistance[25.0][0] - 1.0
    assert abs(fall) < 1e-3


def test_control_makes_thermal_noise(simulation):
    control_ohm = simulation["resistance"][NOISE_TEMPERATURE][1]
    expected = thermal_density(control_ohm, NOISE_TEMPERATURE)
    for frequency in FREQUENCIES:
        assert simulation["noise"][("control", frequency)] == pytest.approx(expected, rel=5e-3)


def test_body_makes_no_noise(simulation):
    kit_ohm = simulation["resistance"][NOISE_TEMPERATURE][0]
    full = thermal_density(kit_ohm, NOISE_TEMPERATURE)
    heads = thermal_density(heads_ohm(NOISE_TEMPERATURE), NOISE_TEMPERATURE)
    for frequency in FREQUENCIES:
        density = simulation["noise"][("kit", frequency)]
        assert density == pytest.approx(heads, rel=1e-2)
        assert density < 0.1 * full


# ----------------------------------------------------------------------------
# Model against the kit and the card
# ----------------------------------------------------------------------------

from lbg.resistor import MODEL_FILE  # noqa: E402
from tests.kit import unit_decks as kit  # noqa: E402

PATCHES = Path(__file__).parent / "kit" / "patches"

RATIO_UNIT = (5.73, 10.0)
TAP_SEGMENT = (5.73, 2.6)
MODEL_TEMPERATURES = (-40.0, 27.0, 125.0)
SUBSTRATE_LEVELS = (0.0, 0.7, 1.3)
NOISE_UNIT = ("nn", *RATIO_UNIT)
MISMATCH_UNITS = 2000
MISMATCH_SEED = 11

# Bounds
ACROSS_BOUND = 2e-4
TEMPERATURE_BOUND = 1e-3
SIGMA_BOUND = 0.05
NOISE_BOUND_DB = 0.1

# 0 to 0.3 V across a ratio unit; 0 to 20 mV across a tap segment, which
# carries about 6.4 mV above the closed switch; 0.1 V across units whose r1
# end sits 0, 0.7 and 1.3 V above the substrate.
UNITS = ([(f"s{step:02d}", *RATIO_UNIT, 0.01 * step, 0.0) for step in range(31)]
         + [(f"t{step:02d}", *TAP_SEGMENT, 0.002 * step, 0.0) for step in range(11)]
         + [(f"b{index}", *RATIO_UNIT, level + 0.1, level) for index, level in enumerate(SUBSTRATE_LEVELS)])
SWEEP = [unit for unit in UNITS if unit[0][0] in "st"]
SUBSTRATE = [unit for unit in UNITS if unit[0][0] == "b"]


def unit_runs(folder, corner, model=MODEL_FILE):
    """Model and reference results of the unit deck at one corner."""
    text = kit.unit_deck(corner, UNITS, NOISE_UNIT, MODEL_TEMPERATURES)
    kit.run_model(folder / "model", "units", text, model)
    kit.run_reference(folder / "reference", "units", text)
    return (kit.unit_results(folder / "model", UNITS, NOISE_UNIT, MODEL_TEMPERATURES),
            kit.unit_results(folder / "reference", UNITS, NOISE_UNIT, MODEL_TEMPERATURES))


def patched_model(folder, patch):
    """A copy of the model with a planted bug applied by patch."""
    program = shutil.which("patch")
    if program is None:
        raise RuntimeError("patch is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / MODEL_FILE.name
    shutil.copyfile(MODEL_FILE, copy)
    result = subprocess.run([program, "--forward", "--batch", str(copy), str(PATCHES / patch)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"{patch} does not apply: {result.stdout}{result.stderr}")
    if copy.read_text() == MODEL_FILE.read_text():
        raise RuntimeError(f"{patch} changed nothing")
    return copy


def differences(results, corner, units, temperatures):
    """{(unit, temp): (against the reference, against the card)} relative."""
    model, reference = results
    found = {}
    for temp in temperatures:
        for name, width, length, first, second in units:
            if first == second:
                continue
            ohm = model[temp][0][name]
            card = kit.card_ohm(width, length, temp, corner, first - second, second)
            found[(name, temp)] = (ohm / reference[temp][0][name] - 1, ohm / card - 1)
    return found


def worst(found):
    return max(abs(value) for pair in found.values() for value in pair)


def idle_currents(results, units, temp):
    return [abs(side[temp][0][name]) for side in results for name, _, _, first, second in units
            if first == second]


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    return unit_runs(tmp_path_factory.mktemp("units_tt"), "tt")


@pytest.fixture(scope="module", params=["ss", "ff", "sf", "fs"])
def other_corner(request, tmp_path_factory):
    return request.param, unit_runs(tmp_path_factory.mktemp(f"units_{request.param}"), request.param)


@pytest.fixture(scope="module")
def mismatch(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mismatch")
    kit.run_model(folder, "mismatch", kit.mismatch_deck(MISMATCH_UNITS, *RATIO_UNIT, MISMATCH_SEED))
    values = kit.read_values(folder / "op_27.txt")
    return [values[f"m{index}"] / 1e-6 for index in range(MISMATCH_UNITS)]


# ----------------------------------------------------------------------------
# Card equations and references
# ----------------------------------------------------------------------------

def test_card_known_answers():
    # w 5.73, l 10 at tt and 27 C: body 3504.0 * 0.99507, heads 26.57 each
    assert kit.body_nominal(*RATIO_UNIT, "tt") == pytest.approx(3503.98, rel=1e-5)
    assert kit.head_ohm(5.73, 25.0, "tt") == pytest.approx(26.568, rel=1e-4)
    assert kit.card_ohm(*RATIO_UNIT, 27.0, "tt") == pytest.approx(3539.80, rel=1e-5)
    assert kit.body_factor(125.0, "ss") == pytest.approx(1 - 2.62e-3 * 100 + 2.7e-6 * 1e4)
    assert kit.body_factor(-40.0, "ff") == pytest.approx(1 + 2.32e-3 * 65 + 2.7e-6 * 65 ** 2)
    # the voltage coefficient moves a ratio unit by 1e-4 at 0.3 V
    assert 1 - kit.voltage_factor(*RATIO_UNIT, 0.3) == pytest.approx(9.7e-5, rel=0.02)
    # r1 1.3 V above the substrate lowers the body by 0.07 %
    assert kit.substrate_factor(0.0) == 1.0
    assert 1 - kit.substrate_factor(1.3) == pytest.approx(6.9e-4, rel=0.02)
    assert kit.card_sigma(*RATIO_UNIT) == pytest.approx(4.64e-2 / math.sqrt(57.3), rel=0.02)


def test_bounds_can_fail():
    # Each term the bounds guard is larger than its bound where it is tested.
    assert 1 - kit.substrate_factor(0.7) > 1.5 * ACROSS_BOUND
    wrong = 1 + (-1.47e-3 + 5e-7 * 2000) * -65 + 2.7e-6 * 65 ** 2
    assert abs(wrong / kit.body_factor(-40.0, "tt") - 1) > 10 * TEMPERATURE_BOUND


def test_reference_deck_places_the_old_correction():
    text = kit.reference(kit.unit_deck("tt", UNITS[:2], NOISE_UNIT, (27.0,)))
    assert "rcorr_xs00 xs00.t1 xs00.t2 rcorr_body r={rcorr_w5p73_l10}" in text
    assert "bcorr_xnn xnn.t1 xnn.t2 i=-v(xnn.t1,xnn.t2)/{rcorr_w5p73_l10}" in text
    assert ".param rcorr_w5p73_l10 = {sw_sky130_fd_pr__res_xhigh_po_rs*9.9408/(5.674+2*sw_polycd-0)}" in text
    assert text.index("bcorr_xnn") < text.index(".control")


@pytest.mark.parametrize("text", ["", "op_27 1.0\n", "a = nan\n"])
def test_garbled_results_fail(tmp_path, text):
    (tmp_path / "op_27.txt").write_text(text)
    with pytest.raises(ValueError):
        kit.read_values(tmp_path / "op_27.txt")


def test_missing_results_fail(tmp_path):
    with pytest.raises(RuntimeError, match="missing"):
        kit.read_values(tmp_path / "op_27.txt")
    (tmp_path / "op_27.txt").write_text("vs00b#branch = 0\n")
    with pytest.raises(ValueError, match="holds no"):
        kit.unit_results(tmp_path, UNITS[:2], NOISE_UNIT, (27.0,))


# ----------------------------------------------------------------------------
# Bounds
# ----------------------------------------------------------------------------

def test_across_the_unit_and_the_tap_segment(typical):
    found = differences(typical, "tt", SWEEP, (27.0,))
    assert len(found) == 40
    assert worst(found) < ACROSS_BOUND
    assert max(idle_currents(typical, SWEEP, 27.0)) < 1e-12


def test_ends_above_the_substrate(typical):
    found = differences(typical, "tt", SUBSTRATE, (27.0,))
    assert len(found) == 3
    assert worst(found) < ACROSS_BOUND


def test_temperature_at_typical(typical):
    assert worst(differences(typical, "tt", UNITS, MODEL_TEMPERATURES)) < TEMPERATURE_BOUND


def test_temperature_at_each_corner(other_corner):
    corner, results = other_corner
    assert worst(differences(results, corner, UNITS, MODEL_TEMPERATURES)) < TEMPERATURE_BOUND


def test_mismatch_sigma(mismatch):
    mean = sum(mismatch) / len(mismatch)
    sigma = math.sqrt(sum((ohm - mean) ** 2 for ohm in mismatch) / (len(mismatch) - 1)) / mean
    assert mean == pytest.approx(kit.card_ohm(*RATIO_UNIT, 27.0, "tt"), rel=1e-3)
    assert abs(sigma / kit.card_sigma(*RATIO_UNIT) - 1) < SIGMA_BOUND


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_thermal_noise(typical, temp):
    model, reference = typical
    _, density, ohm = model[temp]
    card = kit.card_ohm(*RATIO_UNIT, temp, "tt", ohm * 1e-6)
    assert abs(20 * math.log10(density / kit.thermal_density(card, temp))) < NOISE_BOUND_DB
    assert abs(20 * math.log10(density / reference[temp][1])) < NOISE_BOUND_DB


# ----------------------------------------------------------------------------
# Planted bugs
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("patch", ["wrong_tc1.patch", "dropped_substrate_term.patch"])
def test_patches_say_what_they_are(patch):
    assert (PATCHES / patch).read_text().startswith("Deliberate test bug")


def test_wrong_tc1_fails_the_temperature_bound(tmp_path):
    results = unit_runs(tmp_path, "tt", patched_model(tmp_path / "patched", "wrong_tc1.patch"))
    assert worst(differences(results, "tt", UNITS, MODEL_TEMPERATURES)) > TEMPERATURE_BOUND


def test_dropped_substrate_term_fails_the_substrate_bound(tmp_path):
    results = unit_runs(tmp_path, "tt", patched_model(tmp_path / "patched", "dropped_substrate_term.patch"))
    assert worst(differences(results, "tt", SUBSTRATE, (27.0,))) > ACROSS_BOUND
