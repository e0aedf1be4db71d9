import re

import pytest

from pa_core.cells import pa_switch
from sg13prims.primitive import region
from sg13prims.quantities import ParamError
from sg13prims.switch import SwitchPair


@pytest.fixture(scope="module")
def switch():
    primitive = pa_switch()
    primitive.layout()
    return primitive


# NETLIST

def test_spice_lists_every_device(switch):
    lines = switch.spice().splitlines()
    assert lines[0] == ".subckt pa_switch OUTP OUTN GP GN VCAS VSS VDDD"
    assert lines[-1] == ".ends pa_switch"
    assert lines[1:-1] == [device.spice() for device in switch.devices()]


def test_spice_has_no_multiplier(switch):
    assert not re.search(r"\bm\s*=", switch.spice())


def test_sides_have_equal_devices(switch):
    def signature(device):
        nets = {key: re.sub(r"X\d+", "X", value).replace("OUTP", "OUT").replace("OUTN", "OUT")
                .replace("GP", "G").replace("GN", "G") for key, value in device.nets.items()}
        return device.model, tuple(sorted(nets.items())), tuple(sorted(device.params.items()))

    p_side = sorted(signature(device) for device in switch.side_devices("P"))
    n_side = sorted(signature(device) for device in switch.side_devices("N"))
    assert p_side == n_side
    assert len(p_side) == 2 * switch.units_per_side


def test_total_width_per_side(switch):
    for side in "PN":
        widths = {}
        for device in switch.side_devices(side):
            widths[device.model] = widths.get(device.model, 0) + float(device.params["w"].rstrip("u"))
        assert widths == {"sg13_lv_nmos": pytest.approx(800), "sg13_hv_nmos": pytest.approx(500)}


def test_uneven_split_is_refused():
    with pytest.raises(ParamError, match="whole number of fingers"):
        SwitchPair(switch_width="810 um", cascode_width="500 um")


# PLACEMENT

def test_pattern_is_a_b_b_a(switch):
    assert switch.pattern == "ABBA"


def test_unit_positions_mirror_about_the_centre(switch):
    count = len(switch.pattern)
    width = switch.unit_width()
    total = count * width
    for index in range(count):
        mirror = count - 1 - index
        assert switch.pattern[index] == switch.pattern[mirror]
        assert switch.unit_x(index) + width == pytest.approx(total - switch.unit_x(mirror))


def unit_boxes(switch, layer_name):
    """Drawn shapes of one layer that lie within each unit column of the array cell."""
    array = switch.layout().layout().cell(f"{switch.name}_array")
    shapes = region(array, layer_name).merged()
    dbu = array.layout().dbu
    found = []
    for index in range(len(switch.pattern)):
        left = switch.unit_x(index) / dbu
        right = left + switch.unit_width() / dbu
        inside = [polygon.bbox() for polygon in shapes.each()
                  if polygon.bbox().left >= left - 1 and polygon.bbox().right <= right + 1]
        found.append(sorted((box.width(), box.height()) for box in inside))
    return found


@pytest.mark.parametrize("layer_name", ["Metal1", "Metal2", "TopMetal1"])
def test_sides_have_equal_strap_lengths(switch, layer_name):
    boxes = unit_boxes(switch, layer_name)
    a_units = [boxes[index] for index, letter in enumerate(switch.pattern) if letter == "A"]
    b_units = [boxes[index] for index, letter in enumerate(switch.pattern) if letter == "B"]
    assert a_units[0] and all(unit == a_units[0] for unit in a_units + b_units)


def test_gate_exits_have_equal_length(switch):
    metal3 = region(switch.layout(), "Metal3").merged()
    tall = sorted(polygon.bbox().height() for polygon in metal3.each() if polygon.bbox().height() > 10000)
    assert len(tall) == 2 and tall[0] == tall[1]


# VIEWS

def test_lef_size_matches_the_layout(switch):
    cell = switch.layout()
    bbox = cell.bbox()
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", switch.lef())
    assert float(size.group(1)) == pytest.approx(bbox.width() * 0.001)
    assert float(size.group(2)) == pytest.approx(bbox.height() * 0.001)
    assert bbox.left == 0 and bbox.bottom == 0


def test_lef_has_a_pin_per_port(switch):
    text = switch.lef()
    for port in switch.ports:
        assert f"  PIN {port}\n" in text


def test_pins_lie_inside_the_cell(switch):
    bbox = switch.layout().bbox()
    for pin in switch.pins:
        assert bbox.contains(pin.box.p1) and bbox.contains(pin.box.p2)


def test_area_is_within_the_core_budget(switch):
    bbox = switch.layout().bbox()
    assert bbox.width() * bbox.height() * 1e-6 < 35000


# GATE STRAPS

def test_gate_straps_follow_the_measured_gate_current():
    # 1.2 times the 12.6 mA of the driver bench, on Metal2 at 2 mA/um
    switch = pa_switch()
    assert switch.value("gate_current", "mA") == pytest.approx(15.12)
    assert switch.gate_bus.drawn_width == pytest.approx(7.56)


def test_gate_current_moves_the_straps_and_not_the_netlist():
    estimated = pa_switch(gate_current="13 mA")
    assert estimated.gate_bus.drawn_width == pytest.approx(6.5)
    assert estimated.spice() == pa_switch().spice()
