# ----------------------------------------------------------------------------
# test_stack.py  tests of the stack generator
# ----------------------------------------------------------------------------

import os
import shutil
import subprocess
from pathlib import Path

import pytest

from layout.stack import StackError, stack, units

PAIR = {"M1": ("d1", "b", "tail"), "M2": ("x", "a", "tail")}
MIRROR = {"M3": ("d1", "d1", "s3"), "M4": ("x", "d1", "s4")}
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech"
MAGICRC = KIT / "magic" / "sky130A.magicrc"
KLAYOUT_DECK = KIT / "klayout" / "drc" / "sky130A_mr.drc"


# ----------------------------------------------------------------------------
# Stress figures
# ----------------------------------------------------------------------------

def test_one_finger_alpha_is_sa():
    strip = stack("nfet_01v8_lvt", 1.0, 0.5, 1, 0)
    finger = strip.fingers[0]
    assert finger.sa == pytest.approx(0.29)
    assert finger.sb == pytest.approx(0.29)
    assert strip.sa_eff("A") == pytest.approx(0.29)
    assert strip.alpha("A") == pytest.approx(0.29)


def test_one_finger_between_dummies():
    # two dummies a side: SA = 0.29 + 2 (1.0 + 0.28) = 2.85
    strip = stack("pfet_01v8_lvt", 2.0, 1.0, 1, 2)
    assert strip.fingers[0].sa == pytest.approx(2.85)
    assert strip.alpha("A") == pytest.approx(2.85)


def test_two_devices_worked_by_hand():
    # w 1, l 1, one dummy a side, order AABB: gates at x = 0.29 + 1.28 i,
    # i = 0..5, strip 0.58 + 6 + 5 (0.28) = 7.98 long.
    # A at i = 1, 2: SA 1.57, 2.85 and SB 7.98 - x - 1 = 5.41, 4.13
    # Inv_sa = (1/2.07 + 1/3.35) / 2 = 0.390800, SA = 1/0.390800 - 0.5 = 2.05886
    # Inv_sb = (1/5.91 + 1/4.63) / 2 = 0.192594, SB = 4.69228
    # alpha = 1 / (1/4.11771 + 1/9.38455) = 2.86196
    strip = stack("pfet_01v8_lvt", 1.0, 1.0, 2, 1, "AABB", PAIR)
    assert strip.length == pytest.approx(7.98)
    assert [f.sa for f in strip.devices["M1"].fingers] == pytest.approx([1.57, 2.85])
    assert [f.sb for f in strip.devices["M1"].fingers] == pytest.approx([5.41, 4.13])
    assert strip.inv_sa("M1") == pytest.approx(0.390800, abs=2e-6)
    assert strip.inv_sb("M1") == pytest.approx(0.192594, abs=2e-6)
    assert strip.sa_eff("M1") == pytest.approx(2.05886, abs=2e-5)
    assert strip.sb_eff("M1") == pytest.approx(4.69228, abs=2e-5)
    assert strip.alpha("M1") == pytest.approx(2.86196, abs=2e-5)

    # M2 sits where M1's mirror image would
    assert strip.sa_eff("M2") == pytest.approx(4.69228, abs=2e-5)
    assert strip.sb_eff("M2") == pytest.approx(2.05886, abs=2e-5)


def test_both_device_orders_mirror():
    first = stack("pfet_01v8_lvt", 2.0, 0.5, 4, 1, units("AABB"), PAIR)
    second = stack("pfet_01v8_lvt", 2.0, 0.5, 4, 1, units("BBAA"), PAIR)
    for name in PAIR:
        assert first.sa_eff(name) == pytest.approx(second.sb_eff(name))
        assert first.sb_eff(name) == pytest.approx(second.sa_eff(name))
        assert first.alpha(name) == pytest.approx(second.alpha(name))
    assert first.sa_eff("M1") != pytest.approx(first.sb_eff("M1"))


def test_other_device_counts_as_diffusion():
    # M1's second finger sees M2's two fingers as diffusion, as it would its own:
    # SB = 0.29 + 2 (1.0 + 0.28) = 2.85 in both strips
    shared = stack("pfet_01v8_lvt", 1.0, 1.0, 2, 0, "AABB", PAIR)
    alone = stack("pfet_01v8_lvt", 1.0, 1.0, 4, 0)
    assert shared.devices["M1"].fingers[1].sb == pytest.approx(2.85)
    assert alone.fingers[1].sb == pytest.approx(2.85)


# ----------------------------------------------------------------------------
# Nets and junctions
# ----------------------------------------------------------------------------

def test_units_share_the_source():
    strip = stack("pfet_01v8_lvt", 1.0, 1.0, 2, 1, "AABB", PAIR)
    assert strip.diffusions == ["tail", "tail", "d1", "tail", "x", "tail", "tail"]


def test_junctions_split_shared_diffusion():
    # every M1 diffusion is shared: area 0.28 x 1 / 2, perimeter 2 (0.28 + 1) / 2
    strip = stack("pfet_01v8_lvt", 1.0, 1.0, 2, 1, "AABB", PAIR)
    for finger in strip.devices["M1"].fingers:
        assert finger.as_ == pytest.approx(0.14)
        assert finger.ad == pytest.approx(0.14)
        assert finger.ps == pytest.approx(1.28)
        assert finger.pd == pytest.approx(1.28)


def test_junctions_at_a_bare_end():
    # no dummies: the left source is the strip's end, 0.29 x 2 and 2 (0.29 + 2)
    strip = stack("nfet_01v8_lvt", 2.0, 1.0, 2, 0)
    first = strip.fingers[0]
    assert (first.left, first.right) == ("s", "d")
    assert first.as_ == pytest.approx(0.58)
    assert first.ps == pytest.approx(4.58)
    assert first.ad == pytest.approx(0.28)
    assert first.pd == pytest.approx(2.28)


def test_joining_order_refused():
    with pytest.raises(StackError, match="joins"):
        stack("pfet_01v8_lvt", 1.0, 1.0, 2, 1, "ABAB", PAIR)


def test_mirror_on_one_strip_refused():
    with pytest.raises(StackError, match="joins"):
        stack("nfet_01v8_lvt", 1.0, 1.0, 2, 1, "AABB", MIRROR)


# ----------------------------------------------------------------------------
# Garbled sizes
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (("nfet_01v8_lvt", 1.0, 1.0, 0, 1), "nf must be"),
    (("nfet_01v8_lvt", 1.0, 1.0, 2, -1), "dummies must be"),
    (("nfet_01v8", 1.0, 1.0, 2, 1), "not one of"),
    (("nfet_01v8_lvt", -1.0, 1.0, 2, 1), "least finger width"),
    (("pfet_01v8_lvt", 1.0, 0.15, 2, 1), "least length"),
    (("nfet_01v8_lvt", 1.0, 1.0, 2.5, 1), "nf must be"),
    (("nfet_01v8_lvt", "1", 1.0, 2, 1), "must be a number"),
])
def test_garbled_sizes_refused(arguments, message):
    with pytest.raises(StackError, match=message):
        stack(*arguments)


def test_order_with_wrong_count_refused():
    with pytest.raises(StackError, match="fingers of B"):
        stack("pfet_01v8_lvt", 1.0, 1.0, 2, 1, "AAB", PAIR)


def test_unknown_device_asked():
    strip = stack("nfet_01v8_lvt", 1.0, 1.0, 1, 0)
    with pytest.raises(KeyError):
        strip.alpha("M9")


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

def draw(kind, devices, order, tmp_path, name="strip"):
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    strip = stack(kind, 2.0, 0.5, 2, 1, order, devices, bulk="tail", tap=True, cell=cell, labels=True)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return strip, layout, cell, path


def test_drawn_layers(tmp_path):
    strip, layout, cell, _ = draw("pfet_01v8_lvt", PAIR, "AABB", tmp_path)
    for name, (layer, datatype) in {"nwell": (64, 20), "lvtn": (125, 44), "psdm": (94, 20),
                                    "diff": (65, 20), "poly": (66, 20), "met1": (68, 20)}.items():
        assert not cell.shapes(layout.layer(layer, datatype)).is_empty(), name
    assert set(strip.pins) == {"tail", "d1", "x", "a", "b"}


def test_magic_drc_and_device_names(tmp_path):
    # A missing Magic fails rather than skips.
    assert shutil.which("magic"), "magic is not on PATH"
    _, _, _, path = draw("pfet_01v8_lvt", PAIR, "AABB", tmp_path)
    script = tmp_path / "check.tcl"
    script.write_text("\n".join([
        f"gds read {path}", "load strip", "drc euclidean on", "drc style drc(full)", "drc check",
        "drc catchup", 'puts "DRC_COUNT [drc list count total]"', "extract all", "ext2spice lvs",
        f"ext2spice -o {tmp_path / 'strip.spice'}", "quit -noprompt", ""]))
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), str(script)],
                            cwd=tmp_path, capture_output=True, text=True, timeout=300)
    counts = [line for line in result.stdout.splitlines() if line.startswith("DRC_COUNT")]
    assert counts == ["DRC_COUNT 0"], result.stdout[-2000:]
    devices = [line.split()[5] for line in (tmp_path / "strip.spice").read_text().splitlines()
               if line.startswith("X")]
    assert len(devices) == 6
    assert set(devices) == {"sky130_fd_pr__pfet_01v8_lvt"}


def test_klayout_drc(tmp_path):
    assert shutil.which("klayout"), "klayout is not on PATH"
    _, _, _, path = draw("nfet_01v8_lvt", {"M3": ("d1", "d1", "s3")}, None, tmp_path)
    report = tmp_path / "drc.xml"
    subprocess.run(["klayout", "-b", "-rd", f"input={path}", "-rd", "top_cell=strip", "-rd", f"report={report}",
                    "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "thr=1", "-r", str(KLAYOUT_DECK)],
                   cwd=tmp_path, capture_output=True, text=True, timeout=300, check=True)
    text = report.read_text()
    assert "<items>" in text or "<items/>" in text, "the DRC report has no item list"
    assert text.count("<item>") == 0


def test_mirrored_drawing(tmp_path):
    import klayout.db as kdb

    layout = kdb.Layout()
    layout.dbu = 0.001
    plain, turned = layout.create_cell("plain"), layout.create_cell("turned")
    strip = stack("pfet_01v8_lvt", 2.0, 0.5, 2, 1, "AABB", PAIR, bulk="tail", tap=True, cell=plain)
    strip.draw(turned, flip=True)
    mirror = kdb.Trans(kdb.Trans.M90, round(strip.length * 1000), 0)
    for layer in (layout.layer(65, 20), layout.layer(66, 20), layout.layer(68, 20)):
        expected = kdb.Region(plain.shapes(layer)).transformed(mirror)
        assert (expected ^ kdb.Region(turned.shapes(layer))).is_empty()
    assert strip.local(0.29, flip=True) == pytest.approx(strip.length - 0.29)
