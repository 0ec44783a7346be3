# ----------------------------------------------------------------------------
# test_guard_rings.py  p-tap rings around the core's n-wells
# ----------------------------------------------------------------------------

import pytest

from layout import lbg_core
from layout.lbg_core import Canvas, draw_pnp_array, ptap_ring, unringed_wells


def finished(canvas):
    canvas.finish()
    return canvas.layout, canvas.top


def test_every_well_of_the_core_is_ringed():
    canvas, _, parts = lbg_core.build()
    assert unringed_wells(canvas.layout, canvas.top) == []
    assert set(parts["rings"]) == {"resistors", "pair"}


def test_ringed_well_passes():
    canvas = Canvas("ringed")
    canvas.box("nwell", 0.0, 0.0, 10.0, 5.0)
    ptap_ring(canvas, -0.6, -0.6, 10.6, 5.6)
    assert unringed_wells(*finished(canvas)) == []


def test_bare_well_is_found():
    canvas = Canvas("bare")
    canvas.box("nwell", 0.0, 0.0, 10.0, 5.0)
    canvas.box("nwell", 20.0, 0.0, 30.0, 5.0)
    ptap_ring(canvas, 19.4, -0.6, 30.6, 5.6)
    assert unringed_wells(*finished(canvas)) == [(0.0, 0.0, 10.0, 5.0)]


def test_ring_around_another_place_is_no_ring():
    canvas = Canvas("elsewhere")
    canvas.box("nwell", 0.0, 0.0, 10.0, 5.0)
    ptap_ring(canvas, 20.0, 0.0, 30.0, 5.0)
    assert len(unringed_wells(*finished(canvas))) == 1


def test_open_ring_is_no_ring():
    # a ring cut on its right side by a gap
    canvas = Canvas("open")
    canvas.box("nwell", 0.0, 0.0, 10.0, 5.0)
    ring = ptap_ring(canvas, -0.6, -0.6, 10.6, 5.6)
    layout, top = finished(canvas)
    cut = lbg_core.db.Box(round(ring.inner[2] * 1000) - 10, 0, round(ring.outer[2] * 1000) + 10, 1000)
    for name in ("tap", "psdm"):
        index = layout.layer(*lbg_core.LAYERS[name])
        region = lbg_core.db.Region(top.shapes(index)) - lbg_core.db.Region(cut)
        top.shapes(index).clear()
        top.shapes(index).insert(region)
    assert len(unringed_wells(layout, top)) == 1


def test_ntap_ring_is_no_guard():
    canvas = Canvas("ntap")
    canvas.box("nwell", 0.0, 0.0, 10.0, 5.0)
    for x0, y0, x1, y1 in ((-1.0, -1.0, 11.0, -0.6), (-1.0, 5.6, 11.0, 6.0), (-1.0, -1.0, -0.6, 6.0),
                           (10.6, -1.0, 11.0, 6.0)):
        canvas.box("tap", x0, y0, x1, y1)
    assert len(unringed_wells(*finished(canvas))) == 1


def test_pnp_bases_need_no_ring():
    canvas = Canvas("pnp")
    draw_pnp_array(canvas, 0.0, 0.0, 1)
    layout, top = finished(canvas)
    assert unringed_wells(layout, top) == []
    # the same wells drawn outside the kit cell are not bases
    canvas = Canvas("loose")
    canvas.box("nwell", 0.765, 0.765, 3.215, 3.215)
    assert len(unringed_wells(*finished(canvas))) == 1


def test_pnp_side_of_the_cell_count():
    assert lbg_core.pnp_side(5) == 17
    roles = lbg_core.pnp_roles(5)
    assert sum(role == "a" for role in roles.values()) == 25
    assert sum(role == "c" for role in roles.values()) == 200
    assert sum(role == "dummy" for role in roles.values()) == 17 * 17 - 225
    assert roles[8, 8] == "a" and roles[5, 5] == "c" and roles[6, 6] == "a"
    with pytest.raises(lbg_core.LayoutError):
        lbg_core.pnp_side(0)


@pytest.mark.parametrize("change", [
    dict(pnp_cell=4),
    dict(pair_w=1600, pair_nf=64),
    dict(r1_strings=4),
    dict(n_r2a_fine=0, tap_l=2.7, n_r2b=25, n_r2a_body=21),
])
def test_other_sizes_draw_with_their_rings(change):
    sizes = dict(lbg_core.lde.read_sizes(), **change)
    canvas, figures, parts = lbg_core.build(sizes)
    assert unringed_wells(canvas.layout, canvas.top) == []
    assert parts["pnp"].count == lbg_core.pnp_side(sizes["pnp_cell"])
    assert figures.alpha_mismatch_pct() <= lbg_core.lde.LIMIT_PCT
