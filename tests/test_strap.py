import pytest

from sg13prims.kit import line_limit_ma
from sg13prims.quantities import ParamError
from sg13prims.strap import Strap
from sg13prims.viastack import ViaStack


# NARROW AND WIDE LINES

def test_narrow_metal1_line_at_035_ma_passes():
    strap = Strap(layer="Metal1", current="0.35 mA", length="10 um", width="0.16 um")
    assert strap.drawn_width == pytest.approx(0.16)


def test_narrow_metal1_line_at_037_ma_fails():
    with pytest.raises(ParamError, match="0.360 mA"):
        Strap(layer="Metal1", current="0.37 mA", length="10 um", width="0.16 um")


@pytest.mark.parametrize("layer_name, width, limit", [
    ("Metal1", 0.36, 0.36),
    ("Metal1", 0.40, 0.40),
    ("Metal2", 0.30, 0.6),
    ("Metal2", 0.31, 0.62),
    ("TopMetal1", 2.0, 30.0),
    ("TopMetal2", 2.0, 32.0),
])
def test_line_limits(layer_name, width, limit):
    assert line_limit_ma(layer_name, width) == pytest.approx(limit)


def test_line_below_minimum_width_fails():
    with pytest.raises(ValueError):
        line_limit_ma("Metal2", 0.19)


def test_width_follows_current():
    assert Strap(layer="Metal2", current="0.5 mA", length="5 um").drawn_width == pytest.approx(0.2)
    assert Strap(layer="Metal2", current="6 mA", length="5 um").drawn_width == pytest.approx(3.0)
    assert Strap(layer="TopMetal1", current="30 mA", length="5 um").drawn_width == pytest.approx(2.0)


def test_via_stack_count_and_capacity():
    stack = ViaStack(bottom="Metal1", top="Metal2", width="1 um", height="1 um", current="1.6 mA")
    assert stack.count("Via1") == 4  # (1 - 0.1 + 0.22) / 0.41 = 2.7, two by two
    with pytest.raises(ParamError, match="carry 1.60 mA"):
        ViaStack(bottom="Metal1", top="Metal2", width="1 um", height="1 um", current="1.7 mA")


def test_via_stack_plate_just_past_the_slit_limit():
    ViaStack(bottom="Metal2", top="Metal3", width="30 um", height="31 um", current="1 mA")
    with pytest.raises(ParamError, match="at most 30 um, since a wider plate needs slits"):
        ViaStack(bottom="Metal2", top="Metal3", width="30.005 um", height="31 um", current="1 mA")


def test_via_stack_just_below_the_top_metal_width():
    ViaStack(bottom="Metal5", top="TopMetal1", width="1.64 um", height="5 um", current="1 mA")
    with pytest.raises(ParamError, match="at least the minimum width of every metal"):
        ViaStack(bottom="Metal5", top="TopMetal1", width="1.635 um", height="5 um", current="1 mA")


@pytest.mark.parametrize("bottom, top", [("Metal3", "Metal2"), ("Metal2", "Metal2")])
def test_via_stack_refuses_a_top_at_or_below_the_bottom(bottom, top):
    with pytest.raises(ParamError, match="top above bottom does not hold"):
        ViaStack(bottom=bottom, top=top, width="1 um", height="1 um", current="1 mA")


@pytest.mark.parametrize("changes, words", [
    (dict(bottom="TopMetal2", top="TopMetal2"), "bottom = TopMetal2: must be one of"),
    (dict(top="Metal1"), "top = Metal1: must be one of"),
])
def test_via_stack_metal_choices(changes, words):
    values = dict(bottom="Metal1", top="Metal2", width="1 um", height="1 um", current="1 mA")
    with pytest.raises(ParamError, match=words):
        ViaStack(**dict(values, **changes))


def test_via_stack_declares_its_limits():
    texts = [relation.text for relation in ViaStack.relations]
    assert texts[0] == "top above bottom"
    assert "at most 30 um" in texts[1]
    assert ViaStack.params()["bottom"].choices[-1] == "TopMetal1"
    assert ViaStack.params()["top"].choices[0] == "Metal2"


def test_via_stack_needs_its_current():
    with pytest.raises(ParamError, match="current = missing: a value is required"):
        ViaStack(bottom="Metal1", top="Metal2", width="1 um", height="1 um")


def test_strap_wider_than_the_slit_limit_is_refused():
    # 60 mA of Metal2 at 2 mA/um is exactly 30 um, 60.01 mA is one grid step more
    assert Strap(layer="Metal2", current="60 mA", length="10 um").drawn_width == pytest.approx(30)
    with pytest.raises(ParamError, match="Strap.current = 100 mA: it needs 50.0 um of Metal2, wider than 30 um"):
        Strap(layer="Metal2", current="100 mA", length="10 um")
    with pytest.raises(ParamError, match="wider than 30 um"):
        Strap(layer="Metal2", current="60.01 mA", length="10 um")


def test_strap_just_below_the_least_area():
    # Metal1 0.16 um wide needs 0.5625 um of length for M1.d (0.09 um2)
    Strap(layer="Metal1", current="0 mA", length="0.565 um")
    with pytest.raises(ParamError, match="at least the least area of the layer"):
        Strap(layer="Metal1", current="0 mA", length="0.56 um")


def test_via_stack_just_below_the_least_area():
    # Metal1 and Metal2 need 0.09 and 0.144 um2, so a 0.38 um square (0.1444 um2) is the smallest
    ViaStack(bottom="Metal1", top="Metal2", width="0.38 um", height="0.38 um", current="0 mA")
    with pytest.raises(ParamError, match="least area of every metal"):
        ViaStack(bottom="Metal1", top="Metal2", width="0.375 um", height="0.38 um", current="0 mA")


# LEAST WIDTH AND LENGTH OF EACH LAYER

@pytest.mark.parametrize("layer_name, least, rule_id", [
    ("Metal1", "0.16 um", "M1.a"),
    ("Metal3", "0.2 um", "M3.a"),
    ("TopMetal1", "1.64 um", "TM1.a"),
    ("TopMetal2", "2 um", "TM2.a"),
])
def test_width_just_below_the_least_width_of_its_layer(layer_name, least, rule_id):
    assert Strap(layer=layer_name, current="0 mA", length="10 um", width=least).drawn_width == pytest.approx(
        float(least.split()[0]))
    below = f"{float(least.split()[0]) - 0.005:.3f} um"
    with pytest.raises(ParamError) as refusal:
        Strap(layer=layer_name, current="0 mA", length="10 um", width=below)
    assert "Strap.width" in str(refusal.value) and f"(SG13G2 Layout Rules, {rule_id})" in str(refusal.value)


@pytest.mark.parametrize("layer_name, least, rule_id", [("TopMetal1", 1.64, "TM1.a"), ("TopMetal2", 2.0, "TM2.a")])
def test_top_metal_strap_just_shorter_than_its_width(layer_name, least, rule_id):
    strap = Strap(layer=layer_name, current="0 mA", length=f"{least} um")
    assert strap.drawn_width == pytest.approx(least)
    with pytest.raises(ParamError, match=rf"Strap.length = {least - 0.005:g} um: .*{rule_id}"):
        Strap(layer=layer_name, current="0 mA", length=f"{least - 0.005:.3f} um")


def test_drawn_width_just_past_its_current():
    # 0.3 um of Metal2 is a narrow line of 0.6 mA
    Strap(layer="Metal2", current="0.6 mA", length="10 um", width="0.3 um")
    with pytest.raises(ParamError, match=r"Strap.width = 0.3 um: .*Metal2 carries 0.600 mA, below 0.610 mA"):
        Strap(layer="Metal2", current="0.61 mA", length="10 um", width="0.3 um")


def test_strap_on_an_unknown_layer_is_refused():
    with pytest.raises(ParamError, match="layer = nokit_metal: must be one of"):
        Strap(layer="nokit_metal", current="0 mA", length="10 um")
