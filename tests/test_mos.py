import pytest

from sg13prims.kit import new_layout
from sg13prims.mos import MosArray
from sg13prims.primitive import region
from sg13prims.quantities import ParamError

SWITCH = dict(model="sg13_lv_nmos", finger_width="10 um", length="0.13 um", fingers=40, current="15 mA")


def test_bare_five_micron_fingers_at_21_ma_are_refused():
    with pytest.raises(ParamError, match="Metal1 line of 0.16 um carries 0.525 mA"):
        MosArray(model="sg13_lv_nmos", finger_width="5 um", length="0.13 um", fingers=80, current="21 mA",
                 line_top="Metal1")


def test_metal2_over_the_lines_carries_21_ma():
    array = MosArray(model="sg13_lv_nmos", finger_width="5 um", length="0.13 um", fingers=80, current="21 mA")
    shares = array.line_shares()
    assert sum(shares.values()) == pytest.approx(0.525)
    assert shares["Metal2"] > shares["Metal1"]


def test_line_share_against_hand_calculation():
    # Metal1 0.21 um at 0.110 ohm/sq against Metal2 0.30 um at 0.088 ohm/sq
    array = MosArray(**SWITCH)
    metal1, metal2 = 0.21 / 0.110, 0.30 / 0.088
    assert array.line_shares()["Metal1"] == pytest.approx(0.75 * metal1 / (metal1 + metal2))


def test_line_current_just_past_the_metal2_limit():
    # 0.6 mA of Metal2 is 64 % of a line, so 0.94 mA per line (0.47 mA per finger) is the edge
    MosArray(**dict(SWITCH, fingers=40, current="18.5 mA"))
    with pytest.raises(ParamError, match="Metal2 line of 0.3 um"):
        MosArray(**dict(SWITCH, fingers=40, current="19.5 mA"))


def test_gate_bar_current_just_past_its_limit():
    MosArray(**dict(SWITCH, gate_bar="1 um", gate_current="2 mA"))
    with pytest.raises(ParamError, match="gate bar"):
        MosArray(**dict(SWITCH, gate_bar="1 um", gate_current="2.1 mA"))


@pytest.mark.parametrize("changes, words", [
    (dict(length="0.12 um"), "below the limit 0.13"),
    (dict(model="sg13_hv_nmos", length="0.44 um"), "sg13_hv_nmos allows 0.45"),
    (dict(finger_width="0.29 um"), "below the limit 0.3"),
    (dict(finger_width="0.305 um"), "grid"),
    (dict(fingers=0), "below the limit 1"),
    (dict(model="nokit_nmos"), "must be one of"),
])
def test_limits(changes, words):
    with pytest.raises(ParamError, match=words):
        MosArray(**dict(SWITCH, **changes))


def test_netlist_line():
    line = MosArray(**SWITCH).spice().splitlines()[1]
    assert line == "XM1 d g s b sg13_lv_nmos w=400u l=0.13u ng=40"


def test_drawn_lines_match_the_pcell_lines():
    layout = new_layout()
    array = MosArray(**dict(SWITCH, fingers=4, current="1 mA"))
    cell = array.layout(layout)
    metal2 = region(cell, "Metal2").merged()
    assert metal2.count() == array.line_count()
    centres = sorted(polygon.bbox().center().x * layout.dbu for polygon in metal2.each())
    assert centres == pytest.approx([array.line_x(index) for index in range(array.line_count())])


def test_single_finger_gate_bar_holds_a_contact():
    # one 0.13 um gate is too short for a 0.16 um contact with 0.07 um of poly on each side
    layout = new_layout()
    array = MosArray(model="sg13_lv_nmos", finger_width="2 um", length="0.13 um", fingers=1)
    cell = array.layout(layout)
    left, right = array.gate_span()
    assert right - left == pytest.approx(0.3)
    contacts = region(cell, "Cont") & region(cell, "GatPoly")
    assert contacts.count() == 1
    assert not (region(cell, "Metal1") & contacts).is_empty()
