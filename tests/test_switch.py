import re

import klayout.db as db
import pytest

from pa_core.cells import pa_switch
from sg13prims.checks.__main__ import main as checks
from sg13prims.kit import region
from sg13prims.quantities import ParamError
from sg13prims.mos import MosArray
from sg13prims.switch import SwitchPair


@pytest.fixture(scope="module")
def switch():
    primitive = pa_switch()
    primitive.layout()
    return primitive


# NETLIST

def test_netlist_lines(switch):
    assert switch.spice().splitlines() == [
        ".subckt pa_switch OUTP OUTN GP GN VCAS VSS VDDD",
        "XS0 X0 GP VSS VSS sg13_lv_nmos w=400u l=0.13u ng=40",
        "XC0 OUTP VCAS X0 VSS sg13_hv_nmos w=250u l=0.45u ng=20",
        "XS1 X1 GN VSS VSS sg13_lv_nmos w=400u l=0.13u ng=40",
        "XC1 OUTN VCAS X1 VSS sg13_hv_nmos w=250u l=0.45u ng=20",
        "XS2 X2 GP VSS VSS sg13_lv_nmos w=400u l=0.13u ng=40",
        "XC2 OUTP VCAS X2 VSS sg13_hv_nmos w=250u l=0.45u ng=20",
        "XS3 X3 GN VSS VSS sg13_lv_nmos w=400u l=0.13u ng=40",
        "XC3 OUTN VCAS X3 VSS sg13_hv_nmos w=250u l=0.45u ng=20",
        ".ends pa_switch",
    ]


def test_spice_has_no_multiplier(switch):
    assert not re.search(r"\bm\s*=", switch.spice())


def test_uneven_split_is_refused():
    with pytest.raises(ParamError, match="whole number of fingers"):
        SwitchPair(switch_width="810 um", cascode_width="500 um")


# PLACEMENT

@pytest.mark.parametrize("count, pattern", [(2, "ABAB"), (4, "ABBABAAB"), (8, "ABBABAABABBABAAB")])
def test_patterns(count, pattern):
    switch = SwitchPair(switch_width="800 um", cascode_width="800 um", units_per_side=count)
    assert switch.pattern == pattern


@pytest.mark.parametrize("count", [2, 4, 8])
def test_every_unit_mirrors_onto_the_other_side(count):
    pattern = SwitchPair(switch_width="800 um", cascode_width="800 um", units_per_side=count).pattern
    other = {"A": "B", "B": "A"}
    assert [other[letter] for letter in reversed(pattern)] == list(pattern)
    if count >= 4:
        a = [index for index, letter in enumerate(pattern) if letter == "A"]
        b = [index for index, letter in enumerate(pattern) if letter == "B"]
        assert sum(a) == sum(b)


@pytest.mark.parametrize("count", [1, 3, 5, 6, 7])
def test_counts_without_a_mirror_pattern_are_refused(count):
    with pytest.raises(ParamError, match=f"units_per_side = {count}"):
        SwitchPair(switch_width="840 um", cascode_width="840 um", units_per_side=count, switch_finger="4 um",
                   cascode_finger="4 um")


def test_layout_passes_the_symmetry_check(switch, tmp_path, capsys):
    path = tmp_path / "pa_switch.gds"
    switch.write_gds(path)
    code = checks(["symmetry", str(path)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0 and lines[-1] == "symmetry: PASS"
    assert any("row pair G on Metal2" in line for line in lines)
    assert any("row pair OUT on TopMetal2" in line for line in lines)


def test_gate_exits_have_equal_length(switch):
    metal3 = region(switch.layout(), "Metal3").merged()
    tall = sorted(polygon.bbox().height() for polygon in metal3.each() if polygon.bbox().width() == 7920)
    assert len(tall) == 2 and tall[0] == tall[1]


# CURRENT DENSITY

def test_lines_at_30_ma_against_hand_calculation(switch):
    # 0.75 mA a line, Metal1 0.21 um at 0.110 ohm/sq beside Metal2 0.30 um at 0.088 ohm/sq, then 0.78 um of
    # Metal2 alone from 0.5 um inside the Activ to the bar
    metal2 = 0.75 * (0.30 / 0.088) / (0.21 / 0.110 + 0.30 / 0.088)
    segments = {(segment, metal): (width, current) for segment, metal, width, current in switch.switch.segments()}
    assert segments[("finger", "Metal2")] == (0.3, pytest.approx(metal2))
    assert segments[("exit", "Metal2")] == (0.78, pytest.approx(0.75))


def test_drawn_line_exits_are_wide_at_the_activ_edges(switch):
    # just inside the Activ edge that faces its bar, every switch source line and every cascode drain line is a
    # Metal2 exit of two pitches less Mn.e, 2 x 0.51 - 0.24 and 2 x 0.83 - 0.24 um, against the 0.375 um and 0.75 um
    # that 0.75 mA and 1.5 mA need at 2 mA/um (30 mA over 20 cascode drain lines of a side)
    cell = switch.layout()
    dbu = cell.layout().dbu
    thick = region(cell, "ThickGateOx")
    metal2 = region(cell, "Metal2")
    found = {"switch": [], "cascode": []}
    devices = region(cell, "Activ").merged().interacting(region(cell, "GatPoly"))
    for polygon in devices.each():
        box = polygon.bbox()
        if box.height() < 9000:
            continue
        role = "cascode" if thick.interacting(db.Region(polygon)).count() else "switch"
        y = box.bottom + 100 if role == "switch" else box.top - 200
        band = db.Region(db.Box(box.left - 1000, y, box.right + 1000, y + 100))
        found[role] += [round(piece.bbox().width() * dbu, 3) for piece in (metal2 & band).merged().each()
                        if box.left <= piece.bbox().center().x <= box.right]
    assert sorted(set(found["switch"])) == [0.78] and len(found["switch"]) == 4 * 21
    assert sorted(set(found["cascode"])) == [1.42] and len(found["cascode"]) == 4 * 10


def test_gate_rows_carry_half_a_side(switch):
    # each row segment feeds one of the two units of a side, 1.2 x 13.19 mA = 15.83 mA / 2 on Metal2 at 2 mA/um
    assert switch.gate_row_current() == pytest.approx(7.915)
    assert switch.gate_row.drawn_width == pytest.approx(3.96)


def test_gate_current_moves_the_straps_and_not_the_netlist():
    estimated = pa_switch(gate_current="13 mA")
    assert estimated.gate_row.drawn_width == pytest.approx(3.25)
    assert estimated.spice() == pa_switch().spice()


# VIEWS

def test_lef_size_matches_the_layout(switch):
    bbox = switch.layout().bbox()
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", switch.lef())
    assert float(size.group(1)) == pytest.approx(bbox.width() * 0.001)
    assert float(size.group(2)) == pytest.approx(bbox.height() * 0.001)
    assert bbox.left == 0 and bbox.bottom == 0


def test_lef_has_a_pin_per_port(switch):
    text = switch.lef()
    for port in switch.ports:
        assert f"  PIN {port}\n" in text


def test_outputs_reach_both_side_edges(switch):
    bbox = switch.layout().bbox()
    for net in ("OUTP", "OUTN"):
        boxes = [pin.box for pin in switch.pins if pin.net == net]
        assert boxes and all(box.left == bbox.left and box.right == bbox.right for box in boxes)


def test_area_is_below_the_first_layout(switch):
    bbox = switch.layout().bbox()
    assert bbox.width() * bbox.height() * 1e-6 < 9824 / 2


# DERIVED SIZES

def test_units_too_narrow_for_their_wiring_are_refused_when_built():
    # one cascode finger per unit gives 2.89 um units, whose 1.25 um output stub is below TM1.a
    values = dict(switch_width="20 um", cascode_width="20 um", cascode_finger="10 um", units_per_side=2,
                  current="1 mA")
    with pytest.raises(ParamError, match="1 cascode fingers per unit give units 2.89 um wide, too narrow"):
        SwitchPair(gate_current="1 mA", **values)
    with pytest.raises(ParamError, match="gate_current = 13 mA over 2 units per side needs 6.5 um"):
        SwitchPair(**values)


def test_units_per_side_is_a_choice_of_the_patterns():
    with pytest.raises(ParamError, match=r"SwitchPair.units_per_side = 1: must be one of \[2, 4, 8\] \(mirror patterns"):
        SwitchPair(switch_width="800 um", cascode_width="500 um", units_per_side=1)
    with pytest.raises(ParamError, match="must be a whole number"):
        SwitchPair(switch_width="800 um", cascode_width="800 um", units_per_side=4.0)


def test_gate_rows_hold_the_cuts_of_a_small_gate_current():
    # 0.5 mA leaves the exit at one Via2 column (0.29 um), and two Via2 (0.8 mA) need rows of 2 x 0.19 + 0.22 +
    # 2 x 0.05 = 0.70 um, more than the 0.2 um the current alone needs
    values = dict(switch_width="10 um", cascode_width="20 um", switch_finger="5 um", cascode_finger="5 um",
                  units_per_side=2, current="0.1 mA")
    switch = SwitchPair(gate_current="0.5 mA", **values)
    assert switch.exit_width == pytest.approx(0.29)
    assert switch.gate_row_height == pytest.approx(0.70)
    for gate in ("0 mA", "1 mA", "2 mA", "3 mA", "5 mA"):
        SwitchPair(gate_current=gate, **values)


def test_short_devices_keep_the_output_stubs_off_the_source_strap():
    # 5 + 1 + 2.5 + 3 um puts the output bar top at 11.5 um, and two 4 um rows with their 2 um gap would reach
    # down to 1.5 um, within the 1.64 um of TM1.b from the source strap that ends at 0. The VCAS strap of 1 um
    # lies 0.3 um above the output bar, so the cell ends at 12.8 um.
    switch = SwitchPair(switch_width="10 um", cascode_width="10 um", switch_finger="5 um", cascode_finger="2.5 um",
                        units_per_side=2, current="0.1 mA", gate_current="0.5 mA", line_exit="0.5 um")
    v = switch.vertical()
    assert v["out_top"] == pytest.approx(11.5)
    assert v["out_rows"]["OUTP"] == pytest.approx((1.64, 5.64))
    assert v["out_rows"]["OUTN"] == pytest.approx((7.64, 11.64))
    assert v["vcas_strap"] == pytest.approx((11.8, 12.8))
    assert v["top"] == pytest.approx(12.8)


def test_vcas_strap_and_plate_for_the_cascode_gate_current():
    # 6 mA of one unit's cascode gates: 60 % of it on Metal2 at 2 mA/um is 1.8 um of strap, and the Metal1 plate
    # runs from 0.25 um above the cascode over the 3 um output bar and the 0.3 um gap to its top
    switch = pa_switch()
    v = switch.vertical()
    assert v["vcas_strap"][1] - v["vcas_strap"][0] == pytest.approx(1.8)
    assert v["vcas_bar"] == pytest.approx((v["cascode_top"] + 0.25, v["vcas_strap"][1]))
    values = dict(model="sg13_hv_nmos", finger_width="10 um", length="0.45 um", fingers=2, gate_bar="1.5 um")
    MosArray(gate_current="2.9 mA", **values)
    with pytest.raises(ParamError, match="gate bar of 1.5 um Metal1 carries 1.550 mA per end"):
        MosArray(gate_current="3.1 mA", **values)


def test_exit_too_long_for_the_fingers_is_refused():
    # 0.07 um of exit, Mn.e and one Via1 with its end caps need 0.6 um of finger
    values = dict(switch_width="10 um", switch_finger="5 um", cascode_width="12 um", cascode_finger="0.6 um",
                  units_per_side=2, current="0.1 mA", gate_current="0.5 mA")
    SwitchPair(line_exit="0.07 um", **values)
    with pytest.raises(ParamError, match="line_exit \\+ Mn.e"):
        SwitchPair(line_exit="0.075 um", **values)


def test_facing_exits_keep_m2b():
    # the exit of a source line ends 1.145 um into its 2.5 um finger and the drain exit beside it starts 1.145 um
    # from the other end, 0.21 um apart
    values = dict(switch_width="10 um", cascode_width="10 um", switch_finger="5 um", cascode_finger="2.5 um",
                  units_per_side=2, current="0.1 mA", gate_current="0.5 mA")
    SwitchPair(line_exit="1.145 um", **values)
    with pytest.raises(ParamError, match="2 line_exit \\+ M2.b between the facing exits does not hold"):
        SwitchPair(line_exit="1.15 um", **values)
    # the default 2 um exit passes the line end rule on 4 um fingers, and needs 4.21 um between facing exits
    wider = dict(values, cascode_width="16 um", cascode_finger="4 um")
    with pytest.raises(ParamError, match="M2.b"):
        SwitchPair(**wider)
    SwitchPair(**dict(wider, line_exit="1.895 um"))


# UNIT SIDES

MIN_SET = dict(switch_width="10 um", switch_finger="5 um", cascode_width="10 um", cascode_finger="2.5 um",
               units_per_side=2, current="0.1 mA", gate_current="0.5 mA", cascode_gate_current="0 mA",
               line_exit="0 um")


def test_pa_switch_keeps_the_tap_column_and_tgo_margin(switch):
    # 40 switch fingers of 0.51 um pitch and 0.3 um of ends (20 cascode fingers of 0.83 um take 16.9 um), then
    # 0.18 um of tap and 0.7 um of TGO.b each side
    assert switch.core_width() == pytest.approx(20.7)
    assert switch.unit_width() == pytest.approx(20.7 + 2 * 0.88)


def test_cascode_gate_current_just_past_the_widest_plate():
    # 6.5 mA needs 0.6 x 6.5 / 2 = 1.95 um of strap, and 3 + 0.3 + 1.95 - 0.25 = 5 um of plate, the widest gate bar
    SwitchPair(switch_width="800 um", cascode_width="500 um", cascode_gate_current="6.5 mA")
    with pytest.raises(ParamError, match="cascode_gate_current = 6.6 milliampere: is above the limit 6.5 mA"):
        SwitchPair(switch_width="800 um", cascode_width="500 um", cascode_gate_current="6.6 mA")
