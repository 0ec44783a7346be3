# ----------------------------------------------------------------------------
# test_model.py  tests of the reference model and its bench
# ----------------------------------------------------------------------------

import copy
import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import lbg_model as model
from tests.bench_environment import corner_environment

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "model"

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "bench" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


@pytest.fixture
def parameters():
    return model.load_parameters(CASES / "parameters.json")


def plain_group(**changes):
    group = {"devices": 4, "reference_temp_c": 27.0, "reference_current": 1e-6, "vbe_reference": 0.7,
             "bandgap": 1.2, "eta": 3.0, "curvature": 0.0, "ideality": 1.0, "ideality_slope": 0.0,
             "ideality_curvature": 0.0}
    group.update(changes)
    return group


# ----------------------------------------------------------------------------
# VBE
# ----------------------------------------------------------------------------

def test_vbe_at_reference():
    assert model.vbe(4e-6, 27.0, plain_group()) == pytest.approx(0.7, abs=1e-12)


def test_vbe_hot_by_hand():
    # T/T0 = 400.15/300.15 = 1.333167, VT = 34.4823 mV, ln(T/T0) = 0.287557:
    # 1.2 - 1.333167 * 0.5 - 3 * 0.0344823 * 0.287557 = 0.503670 V
    assert model.vbe(4e-6, 127.0, plain_group()) == pytest.approx(0.503670, abs=2e-6)


def test_vbe_cold_by_hand():
    # T/T0 = 233.15/300.15: 1.2 - 0.776678 * 0.5 - 3 VT ln(0.776678) = 0.826836 V
    assert model.vbe(4e-6, -40.0, plain_group()) == pytest.approx(0.826836, abs=2e-6)


def test_vbe_current_and_devices():
    # twice the current a device: n VT ln 2 more, 23.90 mV at 127 C
    assert model.vbe(8e-6, 127.0, plain_group()) == pytest.approx(0.527571, abs=2e-6)
    # the same current over twice the devices: VT ln 2 less
    assert model.vbe(4e-6, 27.0, plain_group(devices=8)) == pytest.approx(0.7 - 0.025864 * math.log(2), abs=1e-6)


def test_vbe_is_shift_lowers_vbe():
    shifted = model.vbe(4e-6, 27.0, plain_group(), is_shift=0.01)
    assert shifted == pytest.approx(0.7 - 0.025864 * 0.01, abs=1e-8)


def test_ideality_drifts_with_temperature():
    group = plain_group(ideality_slope=1e-4, ideality_curvature=1e-6)
    assert model.ideality(127.0, group) == pytest.approx(1.0 + 0.01 + 0.01)
    assert model.ideality(-73.0, group) == pytest.approx(1.0 - 0.01 + 0.01)


# ----------------------------------------------------------------------------
# Resistors
# ----------------------------------------------------------------------------

def test_resistance_about_tnom():
    element = {"r0": 1000.0, "tc1": -2e-3, "tc2": 3e-6}
    assert model.resistance(element, 125.0, 25.0) == pytest.approx(1000 * (1 - 0.2 + 0.03))
    assert model.resistance(element, -40.0, 25.0) == pytest.approx(1000 * (1 + 0.13 + 3e-6 * 65 ** 2))


def test_r2a_falls_with_code(parameters):
    resistors = parameters["resistors"]
    segment = resistors["kinds"]["w5p73_l2p6"]["r0"]
    low = model.network(model.r2a_counts(0, resistors), 25.0, resistors)
    high = model.network(model.r2a_counts(15, resistors), 25.0, resistors)
    assert low - high == pytest.approx(15 * segment)
    beyond = model.network(model.r2a_counts(17.5, resistors), 25.0, resistors)
    assert high - beyond == pytest.approx(2.5 * segment)


# ----------------------------------------------------------------------------
# Loop
# ----------------------------------------------------------------------------

def test_both_solutions_agree(parameters):
    for temp_c in (-40.0, 27.0, 125.0):
        for code in (0, 8, 15):
            assert model.vref(temp_c, code, parameters) == pytest.approx(
                model.operating_point(temp_c, code, parameters)["vref"], abs=1e-7)


def test_vref_rises_with_code(parameters):
    volts = model.vref(27.0, model.CODES, parameters)
    steps = np.diff(volts)
    assert np.all(steps > 2e-3) and np.all(steps < 3.5e-3)


def test_loop_holds_node_a_at_node_b(parameters):
    point = model.solve_loop(27.0, 8, parameters)
    offset = model.systematic_offset(27.0, parameters)
    assert point["va"] - point["vb"] == pytest.approx(offset, abs=1e-12)
    assert point["i1"] * point["r2a"] == pytest.approx(point["i2"] * point["r2b"] - offset, rel=1e-9)


@pytest.mark.parametrize("key, gain, sign, scale", [
    ("vos", "amplifier", -1, "volt"),
    ("is_a", "q1", -1, "nvt_a"),
    ("is_c", "q8", +1, "nvt_c"),
    ("r1", "r1", -1, "drop_r1"),
    ("r2a", "r2a", -1, "drop_r2a"),
    ("r2b", "r2b", +1, "drop_r2b"),
])
def test_small_signal_gains_match_the_loop(parameters, key, gain, sign, scale):
    gains = model.loop_gains(27.0, 8, parameters)
    point = gains["point"]
    vt = model.thermal_voltage(27.0)
    per_unit = {
        "volt": 1.0,
        "nvt_a": model.ideality(27.0, parameters["pnp"]["q1"]) * vt,
        "nvt_c": model.ideality(27.0, parameters["pnp"]["q8"]) * vt,
        "drop_r1": point["i2"] * point["r1"],
        "drop_r2a": point["i1"] * point["r2a"],
        "drop_r2b": point["i2"] * point["r2b"],
    }[scale]
    step = 1e-6
    slope = (model.vref(27.0, 8, parameters, {key: step}) - model.vref(27.0, 8, parameters, {key: -step})) / (2 * step)
    assert slope == pytest.approx(sign * gains[gain] * per_unit, rel=2e-3)


def test_offset_gain_near_ten(parameters):
    assert 9 < model.loop_gains(27.0, 8, parameters)["amplifier"] < 12


# ----------------------------------------------------------------------------
# Box TC and trim
# ----------------------------------------------------------------------------

def test_box_tc_of_a_line_both_ways():
    rising = 1.2 + 1e-5 * (model.BOX_TEMPS - 27)
    falling = 1.2 - 1e-5 * (model.BOX_TEMPS - 27)
    # 1.65 mV over 165 C at 1.2 V
    expected = 1.65e-3 / (1.2 * 165) * 1e6
    assert model.box_tc_rows(model.BOX_TEMPS, np.array([rising, falling])) == pytest.approx([expected, expected])


def test_box_tc_of_a_bow_matches_the_measure():
    # peak between 35 and 50 C, 7.5 C from either; both ends 82.5 C away
    bow = 1.2 - 2e-7 * (model.BOX_TEMPS - 42.5) ** 2
    spread = 2e-7 * (82.5 ** 2 - 7.5 ** 2)
    nominal = 1.2 - 2e-7 * 15.5 ** 2
    rows = model.box_tc_rows(model.BOX_TEMPS, bow[None, :])
    assert rows[0] == pytest.approx(spread / (nominal * 165) * 1e6)
    assert rows[0] == pytest.approx(model.box_tc_ppm(model.BOX_TEMPS, bow))


def test_box_tc_rows_refuses_bad_grid():
    with pytest.raises(ValueError):
        model.box_tc_rows(model.BOX_TEMPS[::-1], np.ones(13))
    with pytest.raises(ValueError):
        model.box_tc_rows(model.BOX_TEMPS, np.ones(12))


def test_best_trim_beats_its_neighbours(parameters):
    trim = model.best_trim(parameters)
    code, tc = model.best_code(parameters)
    assert abs(trim - code) <= 1
    assert model.box_tc(trim, parameters) <= min(model.box_tc(trim - 0.05, parameters),
                                                 model.box_tc(trim + 0.05, parameters))
    assert model.box_tc(trim, parameters) <= tc


def test_best_trim_leaves_the_range_with_ptat_lost(parameters):
    # A Q8 cell less lowers the PTAT drop, so more code is needed.
    fewer = copy.deepcopy(parameters)
    fewer["pnp"]["q8"]["devices"] = 28
    assert model.best_trim(fewer) > model.best_trim(parameters) + 5
    assert model.best_code(fewer)[0] == 15


def test_trim_yield_of_a_made_up_population():
    # half within codes 0 to 15, half beyond an end code, all of low TC
    tcs = np.full(4, 20.0)
    trims = np.array([0.0, 15.0, -0.3, 15.2])
    assert model.trim_yield_share(tcs, trims) == pytest.approx(50.0)
    # TC over the limit fails whatever the trim
    assert model.trim_yield_share(np.array([50.0, 50.1]), np.array([8.0, 8.0])) == pytest.approx(50.0)
    assert model.trim_yield_share(np.array([50.1, 50.0]), np.array([8.0, 8.0])) == pytest.approx(50.0)


def test_trim_yield_refuses_bad_population():
    with pytest.raises(ValueError):
        model.trim_yield_share(np.ones(3), np.ones(2))
    with pytest.raises(ValueError):
        model.trim_yield_share(np.array([]), np.array([]))
    with pytest.raises(ValueError):
        model.trim_yield_share(np.array([1.0, np.nan]), np.ones(2))


def test_trim_yield_is_repeatable(parameters):
    first = model.trim_yield(parameters, samples=40, seed=3)
    assert first == model.trim_yield(parameters, samples=40, seed=3)
    assert 0 <= first <= 100


# ----------------------------------------------------------------------------
# Spread
# ----------------------------------------------------------------------------

def test_rss_of_known_terms():
    assert model.rss([3.0, 4.0]) == pytest.approx(5.0)
    assert model.rss([1.0, -2.0, 2.0]) == pytest.approx(3.0)


def test_spread_is_rss_of_its_terms(parameters):
    terms = model.offset_terms(parameters)
    assert model.offset_sigma(parameters) == pytest.approx(math.sqrt(sum(float(v) ** 2 for v in terms.values())))
    gain = model.loop_gains(27.0, 8, parameters)["amplifier"]
    assert terms["pair"] == pytest.approx(gain * math.hypot(*parameters["pair"]["sigma_vth"]))


def test_pnp_sigma_per_group():
    parameters = {"pnp": {"sigma_is": 0.0166, "sigma_bf": 0.0, "beta": 10.0}}
    assert model.pnp_sigma(parameters, 4) == pytest.approx(0.0083)
    parameters["pnp"]["sigma_bf"] = 0.11
    assert model.pnp_sigma(parameters, 1) == pytest.approx(math.hypot(0.0166, 0.01))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_noise_sum_of_two_sources():
    # 10 x 3 nV and 2 x 20 nV add to 50 nV in squares
    assert model.noise_sum([(10.0, 3e-9), (2.0, 20e-9)]) == pytest.approx(50e-9)


def test_flicker_white():
    assert model.flicker_white(100.0, 1e-18, 1e-16, 1.0) == pytest.approx(2e-18)
    assert model.flicker_white(10.0, 0.0, 1e-16, 2.0) == pytest.approx(1e-18)


def test_integrated_rms_of_known_densities():
    white = model.integrated_rms(lambda f: np.full(np.shape(f), 1e-8), 0.1, 10.0)
    assert white == pytest.approx(1e-8 * math.sqrt(9.9), rel=1e-4)
    flicker = model.integrated_rms(lambda f: 1e-7 / np.sqrt(f), 0.1, 10.0)
    assert flicker == pytest.approx(1e-7 * math.sqrt(math.log(100)), rel=1e-4)
    with pytest.raises(ValueError):
        model.integrated_rms(lambda f: f, 10.0, 0.1)


def test_noise_groups_add_to_the_total(parameters):
    freq = np.array([1.0, 1e3])
    total = model.noise_density(freq, parameters)
    groups = [model.noise_density(freq, parameters, group=name) for name in ("pair", "mirror", "pnp", "resistors")]
    assert total == pytest.approx(np.sqrt(sum(group ** 2 for group in groups)))
    with pytest.raises(ValueError):
        model.noise_density(freq, parameters, group="nokit")


def test_r1_noise_by_hand(parameters):
    sources = {name: (gain, density) for _, name, gain, density in model.noise_sources(np.array([1e3]), parameters)}
    gain, density = sources["r1"]
    r1 = model.network(parameters["resistors"]["r1"], 27.0, parameters["resistors"])
    assert density[0] == pytest.approx(math.sqrt(4 * model.BOLTZMANN * 300.15 * r1))
    assert gain == pytest.approx(model.loop_gains(27.0, 8, parameters)["r1"])


def test_flicker_dominates_low_frequencies(parameters):
    low, high = model.noise_density(np.array([0.1, 1e5]), parameters)
    assert low > 10 * high


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def test_missing_parameter_file(tmp_path):
    with pytest.raises(model.ParameterError):
        model.load_parameters(tmp_path / "nothing.json")


def test_garbled_parameter_file():
    with pytest.raises(model.ParameterError):
        model.load_parameters(CASES / "garbled.json")


@pytest.mark.parametrize("path", [("pair",), ("pnp", "q8"), ("pnp", "q1", "ideality"),
                                  ("resistors", "kinds", "w5p73_l2p6"), ("amplifier", "offset")])
def test_missing_key(tmp_path, path):
    data = json.loads((CASES / "parameters.json").read_text())
    table = data
    for key in path[:-1]:
        table = table[key]
    del table[path[-1]]
    target = tmp_path / "parameters.json"
    target.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError):
        model.load_parameters(target)


def test_text_where_a_number_belongs(tmp_path):
    data = json.loads((CASES / "parameters.json").read_text())
    data["switch"]["r0"] = "low"
    target = tmp_path / "parameters.json"
    target.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError):
        model.load_parameters(target)


def test_save_and_load_round_trip(tmp_path, parameters):
    model.save_parameters(tmp_path / "again.json", parameters)
    assert model.load_parameters(tmp_path / "again.json") == parameters


# ----------------------------------------------------------------------------
# Bench: netlist
# ----------------------------------------------------------------------------

def small_netlist():
    """Q1 of four, Q8 of eight, R1 two strings of three units, R2b of four,
    R2a three units, one tap-sized segment and the 16 taps; one finger a
    pair side with drain and source swapped, and dummies."""
    lines = [".subckt lbg_core vss vref tail x " + " ".join(f"tap{k}" for k in range(16))]
    lines += [f"X{i} vss vss a sky130_fd_pr__pnp_05v5_W0p68L0p68" for i in range(4)]
    lines += [f"X{10 + i} vss vss c sky130_fd_pr__pnp_05v5_W0p68L0p68" for i in range(8)]
    lines.append("X20 vss vss vss sky130_fd_pr__pnp_05v5_W0p68L0p68")
    strings = [["b", f"r1_{s}_1", f"r1_{s}_2", "c"] for s in range(2)]
    strings += [["vref", "r2b_1", "r2b_2", "r2b_3", "b"], ["a", "r2a_1", "r2a_2", "fine"], ["s3", "s3_1", "vss"],
                ["s4", "s4_1", "vss"], ["vss", "vss"]]
    count = 30
    for nodes in strings:
        for first, second in zip(nodes, nodes[1:]):
            lines.append(f"X{count} {first} {second} vss sky130_fd_pr__res_xhigh_po_5p73 l=10")
            count += 1
    taps = ["fine", "top"] + [f"tap{k}" for k in range(15, -1, -1)]
    for first, second in zip(taps, taps[1:]):
        lines.append(f"X{count} {first} {second} vss sky130_fd_pr__res_xhigh_po_5p73 l=2.6")
        count += 1
    pfet, nfet = "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_01v8_lvt"
    lines += [f"X80 d1 b tail tail {pfet} w=25 l=4", f"X81 tail b d1 tail {pfet} w=25 l=4",
              f"X82 x a tail tail {pfet} w=25 l=4", f"X83 tail a x tail {pfet} w=25 l=4",
              f"X84 tail tail tail tail {pfet} w=25 l=4",
              f"X85 d1 d1 s3 vss {nfet} w=20 l=4", f"X86 s3 d1 d1 vss {nfet} w=20 l=4",
              f"X87 x d1 s4 vss {nfet} w=20 l=4", f"X88 s4 s4 s4 vss {nfet} w=20 l=4", ".ends lbg_core",
              ".subckt lbg_amp vdd vss pbias tail x vref",
              "XM5_0 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1",
              "XM6 vref x vss vss sky130_fd_pr__nfet_01v8 w=128 l=2", ".ends lbg_amp",
              ".subckt lbg_bias vdd vss vref pbias", "XRB vref nb vss sky130_fd_pr__res_xhigh_po w=1.41 l=50",
              ".ends lbg_bias",
              ".subckt lbg_startup vdd vss vref pbias x", "XMS1 sense vref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8",
              ".ends lbg_startup",
              ".subckt lbg_trim vdd vss vref " + " ".join(f"tap{k}" for k in range(16)) + " trim3 trim2 trim1 trim0",
              "Xsw7 tap7 select_n7 vref vref sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4",
              "Xsw8 tap8 select_n8 vref vref sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=4", ".ends lbg_trim", ""]
    return "\n".join(lines)


@pytest.fixture
def small_core(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(small_netlist())
    return bench.read_core(bench.read_cells(path))


def test_core_devices_by_net(small_core):
    assert len(small_core.q1) == 4 and len(small_core.q8) == 8
    assert [len(side) for side in small_core.pair] == [2, 2]
    assert [len(side) for side in small_core.mirror] == [2, 1]
    assert [device.name for device in small_core.switch] == ["Xsw8"]
    assert len(small_core.tail) == 1
    assert small_core.ports["lbg_startup"] == ["vdd", "vss", "vref", "pbias", "x"]


@pytest.mark.parametrize("start, end, counts", [
    ("b", "c", {"w5p73_l10": 1.5}),
    ("vref", "b", {"w5p73_l10": 4.0}),
    ("a", "tap8", {"w5p73_l10": 3.0, "w5p73_l2p6": 9.0}),
    ("a", "tap15", {"w5p73_l10": 3.0, "w5p73_l2p6": 2.0}),
    ("s3", "vss", {"w5p73_l10": 2.0}),
])
def test_network_counts(small_core, start, end, counts):
    kinds = sorted(bench.element_kinds(small_core))
    assert bench.network_counts(small_core.resistors, start, end, kinds) == pytest.approx(counts)


def test_network_sigma_of_parallel_strings(small_core):
    # two strings of three equal units: sigma / sqrt(6)
    values = [1.0] * len(small_core.resistors)
    sigma = bench.network_sigma(small_core.resistors, "b", "c", values, 0.046)
    assert sigma == pytest.approx(0.046 / math.sqrt(57.3) / math.sqrt(6), rel=1e-9)


def test_missing_switch_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(small_netlist().replace("Xsw8 tap8", "Xsw8 tap9"))
    with pytest.raises(bench.BenchError):
        bench.read_core(bench.read_cells(path))


def test_missing_cell_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(small_netlist().replace("lbg_startup", "lbg_other"))
    with pytest.raises(bench.BenchError):
        bench.read_cells(path)


def test_instance_keeps_its_sizes():
    instance = bench.parse_instance("X5 d1 b tail tail sky130_fd_pr__pfet_01v8_lvt w = 25 l=4 sa=8.85")
    assert instance.nodes == ["d1", "b", "tail", "tail"]
    assert instance.value("w") == 25.0
    assert instance.line("xm_0", ["d", "g", "s", "s"]) == "xm_0 d g s s sky130_fd_pr__pfet_01v8_lvt w=25 l=4 sa=8.85"
    with pytest.raises(bench.BenchError):
        bench.parse_instance("R1 a b 1k")


def test_kit_coefficients(tmp_path):
    card = tmp_path / "models_global.spice"
    card.write_text(".param\n+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.089e-02 ;  Pmos LowVt VT\n")
    header = tmp_path / "header.spice"
    header.write_text(f".include {card}\n")
    found = bench.kit_coefficients(header, ["sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"])
    assert found == {"sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt": pytest.approx(0.01089)}
    with pytest.raises(bench.BenchError):
        bench.kit_coefficients(header, ["sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt"])
    header.write_text("* no kit\n")
    with pytest.raises(bench.BenchError):
        bench.kit_coefficients(header, ["sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"])


def test_vth_sigma_over_the_side_area(small_core):
    # two fingers of 25 x 4 um: 10.9 mV um / sqrt(200 um2)
    assert bench.vth_sigma(small_core.pair[0], 10.9e-3) == pytest.approx(10.9e-3 / math.sqrt(200))



@pytest.mark.parametrize("q1_current, q8_current", [(7e-6, 4e-6), (4e-6, 7e-6)])
def test_cells_follow_their_branch_currents(small_core, q1_current, q8_current):
    kinds = bench.element_kinds(small_core)
    text, _ = bench.block_dc_deck("header.spice", "cells.spice", small_core, kinds, 1.8, q1_current, q8_current)
    sources = {line.split()[0]: float(line.split("=")[1].split("*")[0]) for line in text.splitlines()
               if line.startswith("biq")}
    # Q1 whole at its current; four of Q8's eight devices at half of it
    assert sources["biq1"] == pytest.approx(q1_current)
    assert sources["biq1b"] == pytest.approx(1.5 * q1_current)
    assert sources["biq8"] == pytest.approx(q8_current / 2)
    assert sources["biq8b"] == pytest.approx(1.5 * q8_current / 2)


# ----------------------------------------------------------------------------
# Bench: fits
# ----------------------------------------------------------------------------

def test_vbe_fit_recovers_its_parameters():
    group = plain_group(eta=3.5, curvature=2e-7, ideality=1.03, ideality_slope=5e-5, ideality_curvature=-4e-7)
    temps = np.tile(np.arange(-40.0, 126.0, 5.0), 2)
    currents = np.concatenate([np.full(34, 1e-6), np.full(34, 1.5e-6)]) * (temps + 273.15) / 300.15
    volts = model.vbe(currents * 4, temps, group)
    fit, residual = bench.fit_vbe(temps, currents, volts, 1e-6)
    assert residual < 1e-9
    for key in ("bandgap", "vbe_reference", "eta", "curvature", "ideality", "ideality_slope", "ideality_curvature"):
        assert fit[key] == pytest.approx(group[key], rel=1e-5, abs=1e-12)


def test_resistance_fit():
    temps = np.arange(-40.0, 126.0, 5.0)
    ohms = 3550 * (1 - 2.47e-3 * (temps - 25) + 2.7e-6 * (temps - 25) ** 2)
    fit = bench.fit_resistance(temps, ohms, 25.0)
    assert fit["r0"] == pytest.approx(3550)
    assert fit["tc1"] == pytest.approx(-2.47e-3)
    assert fit["tc2"] == pytest.approx(2.7e-6)


def test_spectrum_fit_shares_its_exponent():
    freq = np.logspace(-1, 5, 61)
    first = 1e-24 + 2e-21 / freq ** 1.1
    second = 4e-24 + 1e-22 / freq ** 1.1
    (one, two), exponent, worst = bench.fit_spectra(freq, [first, second])
    assert exponent == pytest.approx(1.1, rel=1e-4)
    assert one == pytest.approx((1e-24, 2e-21), rel=1e-3)
    assert two == pytest.approx((4e-24, 1e-22), rel=1e-3)
    assert worst < 0.01


def test_pnp_noise_per_device():
    # each device: 2qI of shot noise and 1e-12 I^1.6 / f of flicker
    freq = np.logspace(-1, 5, 61)

    def cell(current, devices):
        share = current / devices
        return np.sqrt(devices * (2 * 1.602e-19 * share + 1e-12 * share ** 1.6 / freq))

    spectra = {"q1": {"inoise_spectrum": cell(5e-6, 4)}, "q8": {"inoise_spectrum": cell(0.625e-6, 4)}}
    found = bench.pnp_noise_parameters(freq, spectra, 5e-6, 4, 0.625e-6)
    assert found["white_per_amp"] == pytest.approx(2 * 1.602e-19, rel=1e-3)
    assert found["flicker_current_exponent"] == pytest.approx(1.6, rel=1e-3)
    assert found["flicker_coefficient"] == pytest.approx(1e-12, rel=1e-2)
    assert found["flicker_frequency_exponent"] == pytest.approx(1.0, rel=1e-4)


def test_side_current_checked():
    freq = np.logspace(-1, 5, 61)
    spectrum = {"inoise_spectrum": np.sqrt(1e-24 + 1e-21 / freq)}
    bias = {"pair1_id": 5e-6, "pair1_gm": 1e-4, "pair1_gmbs": 0.0, "pair1_gds": 1e-6}
    side = bench.side_parameters(freq, spectrum, bias, "pair1", 5e-6)
    assert side["gms"] == pytest.approx(1.01e-4)
    with pytest.raises(bench.BenchError):
        bench.side_parameters(freq, spectrum, bias, "pair1", 6e-6)


# ----------------------------------------------------------------------------
# Bench: ngspice output
# ----------------------------------------------------------------------------

def test_echoes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27\npair1_gm = 9.4E-05\nunit_v = 1.77e-02\n")
    assert bench.read_echoes(log, ["pair1_gm", "unit_v"]) == {"pair1_gm": 9.4e-5, "unit_v": 0.0177}
    with pytest.raises(bench.BenchError):
        bench.read_echoes(log, ["pair1_gm", "pair2_gm"])
    with pytest.raises(bench.BenchError):
        bench.read_echoes(tmp_path / "none.log", ["pair1_gm"])
    log.write_text("pair1_gm = 9.4E-05\npair1_gm = 9.5E-05\n")
    with pytest.raises(bench.BenchError):
        bench.read_echoes(log, ["pair1_gm"])
    log.write_text("pair1_gm = nine\n")
    with pytest.raises(bench.BenchError):
        bench.read_echoes(log, ["pair1_gm"])


def test_deck_errors(tmp_path):
    (tmp_path / "blocks.err").write_text("Note: Starting dynamic gmin stepping\n")
    (tmp_path / "blocks.log").write_text("No. of Data Rows : 34\n")
    bench.check_errors(tmp_path, "blocks")
    (tmp_path / "blocks.err").write_text("Error: no such vector onoise_spectrum\n")
    with pytest.raises(bench.BenchError):
        bench.check_errors(tmp_path, "blocks")
    with pytest.raises(bench.BenchError):
        bench.check_errors(tmp_path, "other")


def write_table(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows))


def test_temperature_sweep(tmp_path):
    temps = np.arange(-40.0, 126.0, 5.0)
    path = tmp_path / "blocks_dc.dat"
    write_table(path, ["temp-sweep", "v(e_q1)"], zip(temps, 0.75 - 2e-3 * (temps - 27)))
    found, data = bench.read_sweep(path, ["v(e_q1)"])
    assert data["v(e_q1)"][0] == pytest.approx(0.884)
    write_table(path, ["temp-sweep", "v(e_q1)"], zip(temps[:-1], temps[:-1]))
    with pytest.raises(bench.BenchError):
        bench.read_sweep(path, ["v(e_q1)"])
    with pytest.raises(ValueError):
        bench.read_sweep(path, ["v(e_q8)"])
    path.write_text("temp-sweep v(e_q1)\n-40 0.88\n-35 garbled\n")
    with pytest.raises(ValueError):
        bench.read_sweep(path, ["v(e_q1)"])


def test_spectrum(tmp_path):
    freq = np.logspace(-1, 5, 61)
    path = tmp_path / "noise.dat"
    write_table(path, ["frequency", "onoise_spectrum"], zip(freq, 1e-7 / np.sqrt(freq)))
    found, data = bench.read_spectrum(path)
    assert found[40] == pytest.approx(1e3)
    write_table(path, ["frequency", "onoise_spectrum"], zip(freq[:-1], freq[:-1]))
    with pytest.raises(bench.BenchError):
        bench.read_spectrum(path)
    write_table(path, ["frequency", "onoise_spectrum"], zip(freq, np.zeros(61)))
    with pytest.raises(bench.BenchError):
        bench.read_spectrum(path)
    with pytest.raises(FileNotFoundError):
        bench.read_spectrum(tmp_path / "none.dat")


def test_table_for_the_datasheet(tmp_path):
    path = tmp_path / "vref.dat"
    bench.write_table(path, ["temp_c", "model_v"], [np.array([-40.0, 125.0]), np.array([1.19, 1.2])], "test")
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# generated by bench/model.py")
    assert np.loadtxt(path, skiprows=2).tolist() == [[-40.0, 1.19], [125.0, 1.2]]


# ----------------------------------------------------------------------------
# Bench: operating points from the transient fallback
# ----------------------------------------------------------------------------

@pytest.fixture
def model_corner(tmp_path, monkeypatch):
    from lbg import spice
    corner_environment(tmp_path, monkeypatch, "sf_cold", 1.62, -40)
    monkeypatch.setattr(spice.shutil, "which", lambda name: "/bin/" + name)
    monkeypatch.setattr(bench, "TRANSIENT_POINTS", [])


def test_main_prints_the_count(model_corner, monkeypatch, capsys):
    def figures(*arguments):
        bench.TRANSIENT_POINTS.extend([0, 0, 0])
        return {"best_code": 9}
    monkeypatch.setattr(bench, "figures", figures)
    bench.main()
    assert capsys.readouterr().out.splitlines() == ["best_code = 9", "op_transient = 0"]


def test_main_fails_after_printing_the_count(model_corner, monkeypatch, capsys):
    def figures(*arguments):
        bench.TRANSIENT_POINTS.extend([0, 2])
        raise bench.BenchError("code 9: operating points from the transient fallback")
    monkeypatch.setattr(bench, "figures", figures)
    with pytest.raises(SystemExit) as stop:
        bench.main()
    assert capsys.readouterr().out == "op_transient = 2\n"
    assert "2 operating point(s) came from the transient fallback" in str(stop.value.code)
