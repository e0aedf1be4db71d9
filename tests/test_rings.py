import pytest

from sg13prims.kit import new_layout
from sg13prims.kit import region
from sg13prims.quantities import ParamError
from sg13prims.rings import GuardRing, IsolationRing, isolated_nest

PTAP = dict(kind="ptap", inner_width="2 um", inner_height="2 um", ring_width="0.3 um", net="VSS")
NTAP = dict(PTAP, kind="ntap", net="VDD")
BURIED = dict(NTAP, ring_width="1 um", buried=True)
ISO = dict(inner_width="3 um", inner_height="3 um", ring_width="0.85 um", net="VDDD")


def build(primitive, base, **changes):
    values = dict(base, **changes)
    values = {key: value for key, value in values.items() if value is not None}
    return primitive(**values)


# LIMITS

@pytest.mark.parametrize("primitive, base, name, good, bad", [
    (GuardRing, PTAP, "ring_width", "0.3 um", "0.295 um"),
    (GuardRing, PTAP, "ring_width", "12.16 um", "12.165 um"),
    (GuardRing, PTAP, "inner_width", "0.5 um", "0.305 um"),
    (GuardRing, dict(PTAP, inner_height="0.5 um"), "inner_width", "0.5 um", "0.495 um"),
    (GuardRing, NTAP, "inner_height", "0.62 um", "0.615 um"),
    (GuardRing, BURIED, "ring_width", "1 um", "0.995 um"),
    (GuardRing, BURIED, "inner_width", "1.02 um", "1.015 um"),
    (IsolationRing, ISO, "ring_width", "0.85 um", "0.845 um"),
    (IsolationRing, ISO, "ring_width", "12.64 um", "12.645 um"),
    (IsolationRing, ISO, "inner_height", "1.08 um", "1.075 um"),
])
def test_limit(primitive, base, name, good, bad):
    build(primitive, base, **{name: good})
    with pytest.raises(ParamError, match=name):
        build(primitive, base, **{name: bad})


@pytest.mark.parametrize("primitive, base, name, value, why", [
    (GuardRing, PTAP, "ring_width", "0.3 V", "wrong dimension"),
    (GuardRing, PTAP, "inner_height", "2 s", "wrong dimension"),
    (GuardRing, PTAP, "ring_width", 0.3, "needs a unit"),
    (GuardRing, PTAP, "ring_width", "0.302 um", "grid"),
    (GuardRing, PTAP, "ring_width", None, "required"),
    (GuardRing, PTAP, "inner_width", None, "required"),
    (GuardRing, PTAP, "kind", None, "required"),
    (GuardRing, PTAP, "kind", "xtap", "one of"),
    (GuardRing, PTAP, "net", None, "required"),
    (GuardRing, PTAP, "net", "1net", "not a net name"),
    (GuardRing, PTAP, "buried", True, "only an ntap"),
    (IsolationRing, ISO, "ring_width", "0.85 A", "wrong dimension"),
    (IsolationRing, ISO, "inner_width", None, "required"),
    (IsolationRing, ISO, "ring_width", None, "required"),
    (IsolationRing, ISO, "net", None, "required"),
    (IsolationRing, ISO, "net", "VSS", "one of"),
])
def test_rejected(primitive, base, name, value, why):
    with pytest.raises(ParamError, match=why):
        build(primitive, base, **{name: value})


def test_ptap_opening_just_below_psd_l():
    build(GuardRing, PTAP, inner_width="0.5 um", inner_height="0.5 um")
    with pytest.raises(ParamError, match=r"a ptap opening of inner_width times inner_height at least 0.25 um\^2"):
        build(GuardRing, PTAP, inner_width="0.5 um", inner_height="0.495 um")


def test_message_names_rule():
    with pytest.raises(ParamError) as error:
        build(GuardRing, BURIED, ring_width="0.5 um")
    text = str(error.value)
    assert text.startswith("GuardRing.ring_width = 0.5")
    assert "1.0 um" in text and "section 5.3 nBuLay" in text


# GEOMETRY

def test_boxes():
    ring = build(GuardRing, PTAP)
    assert ring.inner.width() == pytest.approx(2.0)
    assert ring.outer.width() == pytest.approx(2.0 + 2 * (0.03 + 0.3 + 0.03))
    iso = build(IsolationRing, ISO)
    assert iso.outer.width() == pytest.approx(3.0 + 2 * 0.85)
    assert iso.tap_outer.width() - iso.tap_inner.width() == pytest.approx(2 * (0.85 - 0.48))


@pytest.mark.parametrize("well, supply", [("VSS", "VDDD"), ("VBIAS", "VDDH")])
def test_nest(well, supply):
    nest = isolated_nest("8 um", "6 um", well_net=well)
    (substrate, sub_at), (iso, iso_at), (inner, inner_at) = nest.rings
    assert iso.net == supply and inner.net == well and substrate.net == "VSS"
    assert inner.inner == nest.inner

    # nmosi.c from the p-well tap to NWell, NBL.f from the plate to the substrate tap
    assert inner.tap_outer.left - (iso.inner.left + iso_at.x) == pytest.approx(0.39)
    assert (iso.outer.left + iso_at.x) - (substrate.tap_inner.left + sub_at.x) == pytest.approx(0.5)
    assert (iso.outer.right + iso_at.x) - inner.tap_outer.right >= 1.24 - 1e-9
    assert nest.outer == substrate.outer.moved(sub_at)


def test_layout_has_contacts_on_every_side():
    ring = build(GuardRing, PTAP)
    layout = new_layout()
    cell = ring.layout(layout)
    cuts = region(cell, "Cont")
    activ = region(cell, "Activ").merged()
    assert activ.count() == 1 and activ[0].holes() == 1
    bounds = ring.tap_outer
    for side in ("left", "right", "bottom", "top"):
        edge = getattr(bounds, side)
        near = [shape for shape in cuts.each() if abs(getattr(shape.bbox(), side) * 0.001 - edge) < 0.1]
        assert near, side
    assert (cuts - region(cell, "Metal1")).is_empty()


def test_place():
    layout = new_layout()
    cell = layout.create_cell("top")
    nest = isolated_nest("4 um", "3 um")
    nest.place(cell)
    assert cell.child_instances() == 3
    assert cell.dbbox() == nest.outer


def test_only_an_ntap_ring_is_buried():
    build(GuardRing, BURIED)
    with pytest.raises(ParamError, match=r"GuardRing: kind ntap where buried.*nmosi\.b"):
        build(GuardRing, PTAP, ring_width="1 um", buried=True)
    assert not build(GuardRing, PTAP, buried=False).buried
