import klayout.db as db
import pytest

from sg13prims.kit import new_layout
from sg13prims.mos import MosArray
from sg13prims.kit import region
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
    # 0.75 mA over Metal1 0.21 um at 0.110 ohm/sq (1.909 S) and Metal2 0.30 um at 0.088 ohm/sq (3.409 S)
    shares = MosArray(**SWITCH).line_shares()
    assert shares["Metal1"] == pytest.approx(0.2692, abs=1e-4)
    assert shares["Metal2"] == pytest.approx(0.4808, abs=1e-4)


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


def pcell_lines(layout, cell):
    """Centres of the Metal1 lines of the kit's device cell, in um."""
    device = layout.cell(next(cell.each_child_cell()))
    lines = region(device, "Metal1").merged()
    return sorted(polygon.bbox().center().x * layout.dbu for polygon in lines.each()
                  if polygon.bbox().height() > polygon.bbox().width())


def test_drawn_lines_lie_on_the_pcell_lines():
    layout = new_layout()
    array = MosArray(**dict(SWITCH, fingers=4, current="1 mA"))
    cell = array.layout(layout)
    metal2 = region(cell, "Metal2").merged()
    centres = sorted(polygon.bbox().center().x * layout.dbu for polygon in metal2.each())
    assert len(centres) == 5
    assert centres == pytest.approx(pcell_lines(layout, cell), abs=0.001)


def test_contact_count_matches_the_pcell():
    layout = new_layout()
    array = MosArray(**SWITCH)
    cell = array.layout(layout)
    device = layout.cell(next(cell.each_child_cell()))
    contacts = region(device, "Cont")
    first = array.line_x(0) / layout.dbu
    on_line = [polygon for polygon in contacts.each() if abs(polygon.bbox().center().x - first) < 100]
    assert len(on_line) == array.contact_count() == 29


def test_too_few_vias_in_a_staggered_line():
    # a 1.14 um finger less 0.24 um and a 0.2 um exit holds two Via1 (0.8 mA) and three contacts (0.9 mA)
    values = dict(model="sg13_lv_nmos", finger_width="1.14 um", length="0.13 um", fingers=2, line_ends="staggered",
                  exit_length="0.2 um")
    MosArray(current="0.8 mA", **values)
    with pytest.raises(ParamError, match="2 Via1 per line carry 0.80 mA"):
        MosArray(current="0.81 mA", **values)


def test_far_end_of_a_staggered_line_just_past_its_limit():
    # Via1 rows packed from the exit end of a 1.2 um finger sit at 0.96 and 0.55 um, so 0.55 um of the 0.21 um
    # Metal1 (0.36 mA) carries the line alone: 0.785 * 0.55 / 1.2 = 0.3598 mA, 0.79 * 0.55 / 1.2 = 0.3621 mA
    values = dict(model="sg13_lv_nmos", finger_width="1.2 um", length="0.13 um", fingers=2, line_ends="staggered",
                  exit_length="0.2 um")
    MosArray(current="0.785 mA", **values)
    with pytest.raises(ParamError, match="Metal1 line of 0.21 um carries 0.362 mA .* along the far end"):
        MosArray(current="0.79 mA", **values)


def test_too_few_contacts():
    # a 0.57 um finger holds one contact, 0.3 mA, below the 0.36 mA of its bare Metal1 line
    values = dict(model="sg13_lv_nmos", finger_width="0.57 um", length="0.13 um", fingers=2, line_top="Metal1")
    MosArray(current="0.29 mA", **values)
    with pytest.raises(ParamError, match="1 Cont per line carry 0.30 mA"):
        MosArray(current="0.31 mA", **values)


def test_staggered_lines_end_short_of_the_far_bar():
    layout = new_layout()
    array = MosArray(**dict(SWITCH, fingers=2, current="0.5 mA", line_ends="staggered", down_exit="1 um"))
    metal2 = region(array.layout(layout), "Metal2").merged()
    boxes = sorted((polygon.bbox().left, polygon.bbox().bottom, polygon.bbox().top, polygon.bbox().width())
                   for polygon in metal2.each())
    dbu = layout.dbu
    # sources leave downwards and stop 0.24 um below the top, the drain starts 0.24 um above the bottom
    assert [(round(bottom * dbu, 3), round(top * dbu, 3)) for _, bottom, top, _ in boxes] == [
        (-1.0, 9.76), (0.24, 10.0), (-1.0, 9.76)]


def test_exit_is_two_pitches_less_a_space():
    layout = new_layout()
    array = MosArray(**dict(SWITCH, fingers=2, current="0.5 mA", line_ends="staggered", down_exit="1 um"))
    below = region(array.layout(layout), "Metal2") & db.Region(db.DBox(-5, -1, 5, 0).to_itype(layout.dbu))
    widths = sorted(polygon.bbox().width() * layout.dbu for polygon in below.merged().each())
    assert widths == pytest.approx([0.78, 0.78])


def test_exit_needs_staggered_lines():
    with pytest.raises(ParamError, match="staggered"):
        MosArray(**dict(SWITCH, down_exit="1 um"))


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


def test_exit_segment_against_hand_calculation():
    # a 0.78 um Metal2 exit carries 1.56 mA at 2 mA/um, twice the 0.75 mA of a switch line
    array = MosArray(**dict(SWITCH, line_ends="staggered", exit_length="0.5 um"))
    exits = [(metal, width, current) for segment, metal, width, current in array.segments() if segment == "exit"]
    assert exits == [("Metal2", 0.78, pytest.approx(0.75))]


def test_line_without_an_exit_meets_its_bar_on_bare_metal2():
    # Metal1 stops at the Activ edge, so 0.30 um of Metal2 alone carries the line there (0.6 mA)
    values = dict(SWITCH, fingers=40, line_ends="staggered")
    MosArray(**dict(values, current="11.8 mA"))
    with pytest.raises(ParamError, match="Metal2 line of 0.3 um carries 0.610 mA of 0.610 mA along the junction"):
        MosArray(**dict(values, current="12.2 mA"))
    MosArray(**dict(values, current="15 mA", exit_length="0.5 um"))


def test_drawn_exit_holds_the_first_via():
    # the source lines leave downwards: 0.78 um of Metal2 from the Activ edge up to 0.5 um, with the first Via1
    # 0.05 um above the edge; the drains start 0.24 + 0.5 um above it
    layout = new_layout()
    array = MosArray(**dict(SWITCH, fingers=2, current="0.5 mA", line_ends="staggered", exit_length="0.5 um"))
    cell = array.layout(layout)
    dbu = layout.dbu
    low = db.Region(db.DBox(-5, 0, 5, 0.5).to_itype(dbu))
    widths = sorted(round(polygon.bbox().width() * dbu, 3) for polygon in (region(cell, "Metal2") & low).merged().each())
    assert widths == [0.78, 0.78]
    vias = [polygon.bbox() for polygon in region(cell, "Via1").each() if polygon.bbox().top <= 500]
    assert sorted(round(box.bottom * dbu, 3) for box in vias) == [0.05, 0.05]
    drains = [polygon.bbox() for polygon in region(cell, "Metal2").merged().each()
              if polygon.bbox().bottom > 0]
    assert [round(box.bottom * dbu, 3) for box in drains] == [0.74]


def test_finger_too_short_for_its_exit():
    # 0.5 um of exit, 0.24 um of Mn.e and one Via1 with its two end caps need 1.03 um of finger
    values = dict(SWITCH, fingers=2, current="0.2 mA", line_ends="staggered", exit_length="0.5 um")
    MosArray(**dict(values, finger_width="1.03 um"))
    with pytest.raises(ParamError, match="exit_length \\+ Mn.e"):
        MosArray(**dict(values, finger_width="1.02 um"))


def test_finger_just_below_the_metal1_area():
    # a 0.21 um Metal1 line needs 0.43 um of finger for M1.d (0.09 um2), the bare 0.16 um PCell line 0.57 um
    values = dict(model="sg13_lv_nmos", length="0.13 um", fingers=1)
    MosArray(finger_width="0.43 um", **values)
    MosArray(finger_width="0.57 um", line_top="Metal1", **values)
    for finger, top in (("0.42 um", "Metal2"), ("0.56 um", "Metal1")):
        with pytest.raises(ParamError, match="Metal1 line width at least M1.d"):
            MosArray(finger_width=finger, line_top=top, **values)


# LEAST LENGTH OF EACH MODEL

@pytest.mark.parametrize("model, least, rule_id", [
    ("sg13_lv_nmos", 0.13, "Gat.a1"),
    ("sg13_lv_pmos", 0.13, "Gat.a2"),
    ("sg13_hv_nmos", 0.45, "Gat.a3"),
])
def test_length_just_below_the_least_length_of_its_model(model, least, rule_id):
    MosArray(model=model, finger_width="1 um", length=f"{least} um", fingers=2)
    with pytest.raises(ParamError, match="MosArray.length") as refusal:
        MosArray(model=model, finger_width="1 um", length=f"{least - 0.01:.2f} um", fingers=2)
    if least > 0.13:
        assert f"{model} allows {least:g} um" in str(refusal.value) and rule_id in str(refusal.value)


def test_hv_length_refused_at_the_lv_length():
    with pytest.raises(ParamError, match=r"MosArray.length = 0.14 um: .*sg13_hv_nmos allows 0.45 um .*Gat.a3"):
        MosArray(model="sg13_hv_nmos", finger_width="1 um", length="0.14 um", fingers=2)


def test_hv_pitch_grows_with_the_length():
    # 0.83 um of line pitch at 0.45 um, and a longer gate adds its extra length to it
    hv = dict(model="sg13_hv_nmos", finger_width="1 um", fingers=2)
    assert MosArray(**hv, length="0.45 um").pitch == pytest.approx(0.83)
    assert MosArray(**hv, length="0.5 um").pitch == pytest.approx(0.88)
