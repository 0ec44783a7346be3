# ----------------------------------------------------------------------------
# test_lde.py  tests of the orders, resistor grid and placement netlist
# ----------------------------------------------------------------------------

import importlib.util
import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from layout import lbg_core, lde
from layout.stack import stack, units

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "lde"
SMALL = lde.read_sizes(CASES / "sizes_small.txt")


def bench(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", ROOT / "bench" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_mismatch_known_answer():
    # |100 - 98| / 99 = 2.0202 %
    assert lde.mismatch_pct(100.0, 98.0) == pytest.approx(2.020202, abs=1e-6)
    assert lde.mismatch_pct(98.0, 100.0) == pytest.approx(2.020202, abs=1e-6)


@pytest.mark.parametrize("pair", [(0.0, 1.0), (1.0, -2.0)])
def test_mismatch_of_no_alpha_fails(pair):
    with pytest.raises(ValueError):
        lde.mismatch_pct(*pair)


def test_alpha_over_two_strips():
    # one finger bare (SA = SB = 0.29) and one between single dummies
    # (SA = SB = 1.57), l 1: Inv_sa = (1/0.79 + 1/2.07) / 2 = 0.874457,
    # SA = 1/0.874457 - 0.5 = 0.643566 = alpha
    bare = stack("nfet_01v8_lvt", 1.0, 1.0, 1, 0, devices={"M3": ("d", "g", "s")})
    padded = stack("nfet_01v8_lvt", 1.0, 1.0, 1, 1, devices={"M3": ("d", "g", "s")})
    value, sa, sb = lde.alpha([bare, padded], "M3")
    assert sa == pytest.approx(0.643566, abs=1e-6)
    assert sb == pytest.approx(0.643566, abs=1e-6)
    assert value == pytest.approx(0.643566, abs=1e-6)


def option(difference, centroid, second=0.0, row=0.0):
    return SimpleNamespace(difference_pct=difference, centroid_um=centroid, second_um2=second, row_um=row)


def test_choose_prefers_centroid_within_target():
    near = option(0.1, 5.0)
    exact = option(0.0, 10.0)
    far = option(1.5, 0.0)
    for options in ([near, exact, far], [far, exact, near]):
        kept, best = lde.choose(options)
        assert kept is near
        assert best is exact


def test_choose_then_prefers_second_moment_and_rows():
    flat = option(0.0, 0.0, second=0.0, row=8.0)
    bowed = option(0.0, 0.0, second=5.0, row=0.0)
    local = option(0.1, 0.0, second=0.0, row=1.0)
    for options in ([flat, bowed, local], [local, bowed, flat]):
        kept, _ = lde.choose(options)
        assert kept is local


def test_choose_least_difference_within_limit():
    smaller, larger = option(1.0, 3.0), option(1.5, 0.0)
    for options in ([smaller, larger], [larger, smaller]):
        assert lde.choose(options) == (smaller, smaller)


def test_choose_keeps_nothing_beyond_limit():
    smaller, larger = option(2.5, 0.0), option(9.0, 0.0)
    for options in ([smaller, larger], [larger, smaller]):
        assert lde.choose(options) == (None, smaller)


# ----------------------------------------------------------------------------
# Orders of the core
# ----------------------------------------------------------------------------

def test_core_keeps_balanced_order():
    # 4 units a device in each of the 4 rows: ABBABAAB is balanced in every row
    core = lde.core(SMALL)
    assert core.pair_kept.name == "balanced ABBABAAB"
    assert core.pair_kept.centroid_um == pytest.approx(0.0, abs=1e-9)
    assert core.pair_kept.row_um == pytest.approx(0.0, abs=1e-9)
    assert core.alpha_mismatch_pct() < 1e-9
    # the end-heavy common centroid order is reported but not kept
    ends = [item for item in core.pair if item.name == "common centroid ABBA"][0]
    assert ends.difference_pct > lde.TARGET_PCT
    assert [flip for _, _, flip in core.places("pair")] == list(lde.PAIR_FLIPS)


def test_thue_morse_order_is_turned_onto_itself():
    for count in (1, 5, 10):
        order = lde.pair_orders(count)["balanced Thue-Morse"]
        assert lde.turned(order) == order
    assert lde.pair_orders(2)["balanced Thue-Morse"] == "ABAB"
    assert lde.turned("AAB") == "ABB"


# ----------------------------------------------------------------------------
# Moments
# ----------------------------------------------------------------------------

def strip_of(order):
    nets = {"M1": ("d1", "b", "tail"), "M2": ("x", "a", "tail")}
    return stack("pfet_01v8_lvt", 1.0, 1.0, order.count("A"), 0, order, nets)


def test_moments_of_an_order_that_cancels_the_gradient_only():
    # w 1, l 1, no dummies: gate centres at 0.79 + 1.28 i, middle 2.71.
    # ABBA: M1 at -1.92, +1.92 and M2 at -0.64, +0.64, so dx 0 and
    # dxx = 1.92^2 - 0.64^2 = 3.2768 um2
    strip = strip_of("ABBA")
    dx, dy, dxx, dyy = lde.moment_difference([strip], [(0.0, 0.0, False)], "M1", "M2")
    assert (dx, dy, dyy) == pytest.approx((0.0, 0.0, 0.0), abs=1e-9)
    assert dxx == pytest.approx(3.2768, abs=1e-6)
    # both orders of the devices
    dx, _, dxx, _ = lde.moment_difference([strip], [(0.0, 0.0, False)], "M2", "M1")
    assert (dx, dxx) == pytest.approx((0.0, -3.2768), abs=1e-6)


def test_moments_of_an_order_that_does_not_cancel():
    # AABB: M1 at -1.92, -0.64 and M2 at +0.64, +1.92, so dx = -2.56 um, dxx 0
    strip = strip_of("AABB")
    dx, dy, dxx, dyy = lde.moment_difference([strip], [(0.0, 0.0, False)], "M1", "M2")
    assert dx == pytest.approx(-2.56, abs=1e-9)
    assert (dy, dxx, dyy) == pytest.approx((0.0, 0.0, 0.0), abs=1e-9)
    # the same strip mirrored turns the sign, and a mirrored row above cancels it
    flipped = lde.moment_difference([strip], [(0.0, 0.0, True)], "M1", "M2")
    assert flipped[0] == pytest.approx(2.56, abs=1e-9)
    both = lde.moment_difference([strip, strip], [(0.0, 0.0, False), (0.0, 5.0, True)], "M1", "M2")
    assert both == pytest.approx((0.0, 0.0, 0.0, 0.0), abs=1e-9)


def test_moments_of_a_second_order_balanced_order():
    # ABBABAAB in units of two fingers: equal first and second moments
    strip = strip_of(units("ABBABAAB"))
    assert lde.moment_difference([strip], [(0.0, 0.0, False)], "M1", "M2") == pytest.approx((0, 0, 0, 0), abs=1e-9)


def test_moments_across_rows():
    # A above B: dy is the row pitch, dyy zero about the middle
    one = stack("nfet_01v8_lvt", 1.0, 1.0, 1, 0, devices={"M3": ("d1", "d1", "s3")})
    other = stack("nfet_01v8_lvt", 1.0, 1.0, 1, 0, devices={"M4": ("x", "d1", "s4")})
    dx, dy, dxx, dyy = lde.moment_difference([one, other], [(0.0, 4.0, False), (0.0, 0.0, False)], "M3", "M4")
    assert (dx, dxx, dyy) == pytest.approx((0.0, 0.0, 0.0), abs=1e-9)
    assert dy == pytest.approx(4.0, abs=1e-9)


def test_moments_of_a_missing_device_fail():
    with pytest.raises(ValueError, match="no strip holds M3"):
        lde.moment_difference([strip_of("ABBA")], [(0.0, 0.0, False)], "M3", "M1")


def test_kept_mirror_cancels_second_order():
    core = lde.core(SMALL)
    assert core.mirror_kept.moments == pytest.approx((0.0, 0.0, 0.0, 0.0), abs=1e-9)
    figures = bench("lde").figures(core)
    for key in ("pair_moment_dx_um", "pair_moment_dyy_um2", "mirror_moment_dxx_um2"):
        assert figures[key] == 0.0


def test_every_order_has_its_units():
    for count in (3, 4, 10):
        for order in lde.pair_orders(count).values():
            assert order.count("A") == order.count("B") == count


def test_dummies_at_one_end_give_failing_figure():
    core = lde.core(SMALL, dummies=(2 * lde.DUMMIES, 0))
    assert core.pair_kept is None
    assert core.alpha_mismatch_pct() == pytest.approx(core.pair_best.difference_pct)
    assert core.alpha_mismatch_pct() > lde.LIMIT_PCT
    with pytest.raises(ValueError, match="no order"):
        core.strips("pair")


def test_bench_prints_failing_figure():
    figures = bench("lde").figures(lde.core(SMALL, dummies=(2 * lde.DUMMIES, 0)))
    assert figures["alpha_mismatch_pct"] > lde.LIMIT_PCT
    assert figures["pair_kept_orders"] == 0
    assert figures["mirror_kept_orders"] == 1


def test_pair_that_does_not_split_into_rows_refused():
    with pytest.raises(ValueError, match="does not split"):
        lde.core(dict(SMALL, pair_nf=28))


# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

def test_sizes_of_the_core_script():
    sizes = lde.read_sizes()
    assert sizes["pair_w"] > 0 and sizes["mir_nf"] >= 1


@pytest.mark.parametrize("name, error", [
    ("sizes_without_pair_nf.txt", "SIZES has no pair_nf"),
    ("sizes_missing.txt", "holds no SIZES"),
    ("sizes_garbled.txt", None),
    ("no_such_file.txt", None),
])
def test_bench_fails_on_bad_sizes(name, error, monkeypatch, capsys):
    module = bench("lde")
    monkeypatch.setattr(lde, "CORE_SCRIPT", CASES / name)
    with pytest.raises(SystemExit) as stop:
        module.main()
    assert stop.value.code not in (0, None)
    if error:
        assert error in str(stop.value.code)
    assert "alpha_mismatch_pct" not in capsys.readouterr().out


# ----------------------------------------------------------------------------
# Per-finger values and lines
# ----------------------------------------------------------------------------

def test_finger_lines_reproduce_the_sums():
    core = lde.core(SMALL)
    lines = lde.finger_lines(core)
    assert len(lines) == 2 * SMALL["pair_nf"] + 2 * SMALL["mir_nf"]
    assert not [line for line in lines if " m=" in line or " nf=1 " not in line]
    strip = core.pair_kept.strips[0]
    for name in ("M1", "M2"):
        rows = [line for line in lines if line.startswith(f"X{name}_")]
        sa = [float(re.search(r" sa=(\S+)", line).group(1)) for line in rows]
        sb = [float(re.search(r" sb=(\S+)", line).group(1)) for line in rows]
        assert sum(1 / (value + strip.l / 2) for value in sa) / len(sa) == pytest.approx(strip.inv_sa(name), rel=1e-4)
        assert sum(1 / (value + strip.l / 2) for value in sb) / len(sb) == pytest.approx(strip.inv_sb(name), rel=1e-4)


def test_values_by_nets_either_way_round():
    core = lde.core(SMALL)
    straight = core.by_nets("d1", "d1", "s3", "vss")
    turned = core.by_nets("s3", "d1", "d1", "vss")
    assert len(straight) == SMALL["mir_nf"]
    for one, other in zip(straight, turned):
        assert (one["as_"], one["ps"]) == (other["ad"], other["pd"])
        assert one["sa"] == other["sa"]
    with pytest.raises(KeyError):
        core.by_nets("d1", "b", "tail", "vss")


# ----------------------------------------------------------------------------
# Placement netlist
# ----------------------------------------------------------------------------

SCHEMATIC = (ROOT / "circuit" / "lbg_core.spice").read_text()


def test_placement_replaces_every_device():
    core = lde.core(SMALL)
    _, subckt, _ = lde.split_subckt(SCHEMATIC, "lbg_core")
    placed = lde.placement_core(subckt, core)
    for name, count in (("M1", 32), ("M2", 32), ("M3", 4), ("M4", 4)):
        assert len(re.findall(rf"^X{name}_\d+ ", placed, re.MULTILINE)) == count
        assert not re.search(rf"^X{name}\s", placed, re.MULTILINE)
    assert placed.rstrip().endswith(".ends lbg_core")


def test_placement_refuses_other_nets():
    core = lde.core(SMALL)
    _, subckt, _ = lde.split_subckt(SCHEMATIC, "lbg_core")
    swapped = re.sub(r"^(XM2\S*\s+x\s+)a\b", r"\1b", subckt, flags=re.MULTILINE)
    with pytest.raises(ValueError, match="connects"):
        lde.placement_core(swapped, core)
    without = "\n".join(line for line in subckt.splitlines() if not re.match(r"XM3\b|XM3_", line))
    with pytest.raises(ValueError, match="no M3"):
        lde.placement_core(without, core)


def test_split_subckt_needs_one_definition():
    with pytest.raises(ValueError, match="2 times"):
        lde.split_subckt(SCHEMATIC + SCHEMATIC, "lbg_core")
    with pytest.raises(ValueError, match="0 times"):
        lde.split_subckt(SCHEMATIC, "lbg_amp")


def test_placement_cells_drop_the_netlist_core():
    extracted = ".subckt lbg_core vss vref\nX7 x a tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4\n.ends\n"
    cells = ".subckt lbg_amp a b\nR1 a b 1\n.ends lbg_amp\n" + extracted
    module = bench("placement")
    text = module.with_core(cells, lde.placement_core(SCHEMATIC, lde.core(SMALL)))
    assert len(re.findall(r"^\.subckt lbg_core\b", text, re.MULTILINE)) == 1
    assert ".subckt lbg_amp a b" in text
    assert re.search(r"^XM1_0 ", text, re.MULTILINE)
    assert "X7 x a tail" not in text


def test_stress_free_core_loses_sa_and_sb_of_the_fingers_only():
    core = ("XM1_0 d1 b tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 as=3.5 sa=17.41 sb=338.41\n"
            "XM5_0 tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 sa=0.29 sb=0.29\n")
    text = bench("placement").stress_free(core)
    assert "XM1_0 d1 b tail tail sky130_fd_pr__pfet_01v8_lvt w=25 l=4 as=3.5\n" in text
    assert "sa=0.29 sb=0.29" in text


@pytest.mark.parametrize("log, value", [
    ("noise\nvref_op = 1.192071206e+00\n", 1.192071206),
    ("vref is 0.2 V, not near 1.2 V\n", None),
    ("vref_op = 1.19\nvref_op = 1.20\n", None),
])
def test_vref_of_the_log(log, value):
    module = bench("placement")
    if value is None:
        with pytest.raises(ValueError):
            module.vref_of(log, "placement")
    else:
        assert module.vref_of(log, "placement") == pytest.approx(value)


# ----------------------------------------------------------------------------
# Resistor grid
# ----------------------------------------------------------------------------

COUNTS = {"R1": 42, "R2B": 35, "R2A": 19, "RS3": 24, "RS4": 24}


@pytest.fixture(scope="module")
def drawn():
    canvas, _, parts = lbg_core.build()
    return canvas, parts["resistors"]


def test_grid_keeps_a_centre_column():
    assert lbg_core.grid_shape(144, 18, 6) == (6, 25)
    assert lbg_core.grid_shape(144, 18, 5) == (5, 29)


def test_shared_pair_takes_the_middle_of_the_centre_column():
    slots = lbg_core.symmetric_slots(COUNTS, 6, 25)
    assert {device: list(slots.values()).count(device) for device in COUNTS} == COUNTS
    assert {slots[2, 12], slots[3, 12]} == {"R2A", "R2B"}


def test_drawn_centroids(drawn):
    _, array = drawn
    pitch = array.row_y[1] - array.row_y[0]
    for device, (dx, dy) in lbg_core.centroids(array).items():
        if device == "dummy":
            continue
        count = sum(unit.string.split("_")[0] == device for unit in array.units)
        assert count == COUNTS[device]
        assert dx == pytest.approx(0.0, abs=1e-3)
        assert abs(dy) == pytest.approx(pitch / 2 / count if count % 2 else 0.0, abs=1e-3)


def test_channel_tracks_on_met1_or_over_the_heads(drawn):
    _, array = drawn
    assert set(array.track_layers.values()) == {"met1", "met3"}
    assert set(array.track_layers) == set(array.tracks)
    bodies = [(y - array.length / 2, y + array.length / 2) for y in array.row_y]
    tap_top = array.tap_y + array.tap_length / 2 + lbg_core.HEAD
    for key, y in array.tracks.items():
        if array.track_layers[key] == "met3":
            assert not any(low - lbg_core.WIRE3 / 2 < y < high + lbg_core.WIRE3 / 2 for low, high in bodies), key
            assert key[0] > 0 or y > tap_top, key


def test_r2a_fine_labelled_on_its_track(drawn):
    canvas, array = drawn
    labels = {text: (layer, y) for layer, text, _, y in canvas.texts}
    assert labels["r2a_fine"] == (array.track_layers[0, "r2a_fine"], array.tracks[0, "r2a_fine"])
