import importlib.util
import re
import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest

from pa_core import bias_design
from pa_core.cells import BIAS_STACK, bias_values, pa_bias
from pa_core.measure import bias as measure
from sg13prims.checks.guard import check as guard_check
from sg13prims.kit import LAYERS, new_layout, pcell
from sg13prims.kit import region
from sg13prims.quantities import ParamError
from sg13prims.bias import CascodeBias, rppd_resistance
from sg13prims.catalog import build

CASES = Path(__file__).parent / "cases" / "bias"
spec = importlib.util.spec_from_file_location("bias_raw_cases", CASES / "raw.py")
raw_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(raw_cases)
spec = importlib.util.spec_from_file_location("bias_decoupling_cases", CASES / "decoupling.py")
decoupling = importlib.util.module_from_spec(spec)
spec.loader.exec_module(decoupling)

VALID = dict(target="1.8 V", resistor_width="1 um", resistor_length="17.11 um", resistor_bends=7,
             peaking_width="1 um", peaking_length="10.43 um", peaking_bends=1,
             upper_model="sg13_hv_nmos", upper_width="100 um", upper_length="2 um", upper_fingers=10,
             lower_model="sg13_hv_nmos", lower_width="100 um", lower_length="0.45 um", lower_fingers=10,
             cap_width="1.14 um", cap_length="1.14 um", cap_count=1,
             gate_model="sg13_hv_nmos", gate_length="2 um", gate_finger="20 um", gate_fingers=4, gate_rows=1)


@pytest.fixture(scope="module")
def cell():
    primitive = pa_bias()
    primitive.layout()
    return primitive


# LIMITS

def bounded():
    for name, param in CascodeBias.params().items():
        for bound, sign in ((param.min, -1), (param.max, 1)):
            if bound is not None:
                yield pytest.param(name, param, bound, sign, id=f"{name}.{'min' if sign < 0 else 'max'}")


@pytest.mark.parametrize("name, param, bound, sign", list(bounded()))
def test_every_limit_refuses_a_value_just_past_it(name, param, bound, sign):
    step = param.grid or (1 if param.unit is None else 0.01)
    value = bound + sign * step
    value = int(value) if param.unit is None else f"{value:.3f} {param.unit}"
    with pytest.raises(ParamError, match=name):
        CascodeBias(**dict(VALID, **{name: value}))


def test_valid_values_build():
    CascodeBias(**VALID)


@pytest.mark.parametrize("name, value, why", [
    ("upper_model", "sg13_lv_pmos", "one of"),
    ("gate_model", "sg13_lv_nmos", "one of"),
    ("wells", "shared", "one of"),
    ("target", "1.8 A", "wrong dimension"),
    ("cap_width", None, "required"),
])
def test_rejected(name, value, why):
    values = dict(VALID, **{name: value})
    if value is None:
        values.pop(name)
    with pytest.raises(ParamError, match=why):
        CascodeBias(**values)


@pytest.mark.parametrize("prefix", ["resistor", "peaking"])
@pytest.mark.parametrize("bends, space, builds", [
    (8, "0.36 um", True), (8, "0.37 um", False), (8, "0.4 um", False), (8, "0.69 um", False),
    (7, "0.68 um", False), (7, "0.69 um", True), (1, "0.5 um", False), (1, "9.99 um", True),
])
def test_stripe_space_of_a_bent_resistor(prefix, bends, space, builds):
    # 2 x Rppd.b = 0.36 um keeps the stripes under one pSD and EXTBlock; from 0.69 um an odd b is drawn clean
    values = dict(VALID, **{f"{prefix}_bends": bends, f"{prefix}_space": space})
    if builds:
        CascodeBias(**values)
        return
    with pytest.raises(ParamError, match=f"{prefix}_space up to 0.36 um, or from 0.69 um with odd {prefix}_bends"):
        CascodeBias(**values)


@pytest.mark.parametrize("rows, finger, builds", [
    (1, "3.08 um", True), (1, "3.07 um", False), (2, "0.43 um", True), (1, "20 um", True),
])
def test_gate_nest_holds_the_vcas_pin(rows, finger, builds):
    # one row of 3.08 um opens 1.3 + 3.08 + 0.82 = 5.2 um, and the three rings add 2.4 um on each side
    values = dict(VALID, gate_rows=rows, gate_finger=finger)
    if builds:
        CascodeBias(**values)
        return
    with pytest.raises(ParamError, match="10 um VCAS pin on the TopMetal2 of its wall does not hold .*Pin.h"):
        CascodeBias(**values)


@pytest.mark.parametrize("space, builds", [("0 um", True), ("1.99 um", False), ("2 um", True)])
def test_bare_well_above_the_rows_clears_its_stripe(space, builds):
    values = dict(VALID, gate_space=space)
    if builds:
        CascodeBias(**values)
        return
    with pytest.raises(ParamError, match="gate_space zero or at least 2 um, .*LU.b"):
        CascodeBias(**values)


def test_mim_area_limit():
    CascodeBias(**dict(VALID, cap_width="75 um", cap_length="75 um"))
    with pytest.raises(ParamError, match="5625"):
        CascodeBias(**dict(VALID, cap_width="75 um", cap_length="75.01 um"))


def test_fingers_must_split_on_the_grid():
    with pytest.raises(ParamError, match="fingers"):
        CascodeBias(**dict(VALID, upper_width="100.01 um"))


# NETLIST

def test_spice_names_kit_devices(cell):
    text = cell.spice()
    assert text.splitlines()[0] == ".subckt pa_bias VCAS VDDH VDDD VSS"
    assert re.search(r"^XR1 VDDH X1 VSS rppd w=1u l=[\d.]+u b=\d+ ps=0.18u$", text, re.MULTILINE)
    assert re.search(r"^XR2 X1 VCAS VSS rppd ", text, re.MULTILINE)
    assert re.search(r"^XM1 VCAS X1 X2 X2 sg13_hv_nmos ", text, re.MULTILINE)
    assert len(re.findall(r"^XC\d+ VCAS VSS cap_cmim w=51.83u l=96.41u$", text, re.MULTILINE)) == 6
    # the gate capacitor finger by finger: 1 row of 31
    assert len(re.findall(r"^XMC\d+ VSS VCAS VSS VSS sg13_hv_nmos w=20u l=10u ng=1$", text, re.MULTILINE)) == 31
    assert not re.search(r"\bm\s*=", text)


def test_resistors_against_sheet_resistance(cell):
    # 260 ohm per square (cornerRES.lib, res_typ) and 35 ohm um at each head; squares of the stripes by hand
    def squares(width, length, bends):
        return ((bends + 1) * length + (2 / 1.85 * (width + 0.006) + 0.18) * bends) / (width + 0.006)

    design = tomllib.loads(BIAS_STACK.read_text())
    for name in ("resistor", "peaking"):
        part = design[name]
        value = 260 * squares(part["w_um"], part["l_um"], part["b"]) + 2 * 35 / part["w_um"]
        assert value == pytest.approx(part["ohm"], rel=0.01)
    assert design["resistor"]["ohm"] == pytest.approx(42500, rel=0.2)


def test_rppd_value_against_the_kit_pcell():
    layout = new_layout()
    resistor = pcell(layout, "rppd", w="1u", l="17.11u", b=8, ps="0.18u")
    labels = [shape.text.string for index in layout.layer_indexes() for shape in resistor.shapes(index).each()
              if shape.is_text() and shape.text.string.startswith("rppd r=")]
    kit_value = float(labels[0].split("=")[1])
    assert rppd_resistance(1.0, 17.11, 8, 0.18) == pytest.approx(kit_value, rel=0.005)


def drawn_gate_area(cell):
    layout = cell.layout()
    return ((region(layout, "GatPoly") & region(layout, "Activ")).merged().area() * 1e-6)


def test_capacitance_against_the_drawn_areas(cell):
    # 4.35 fF/um2 of sg13_hv_nmos gate at 1.8 V and 1.5 fF/um2 of MIM; the stack's own gates are
    # 2 x 40 um x 2 um and 40 um x 0.7 um
    gate = drawn_gate_area(cell) - (2 * 40 * 2 + 40 * 0.7)
    mim = region(cell.layout(), "MIM").merged().area() * 1e-6
    assert gate == pytest.approx(31 * 20 * 10, rel=0.01)
    assert cell.capacitance_pf() == pytest.approx((4.35 * gate + 1.5 * mim) * 1e-3, rel=0.03)


@pytest.mark.xfail(strict=True, reason="listed as miss:bias_gate_in_mim_gaps")
def test_gate_capacitor_lies_under_the_mim(cell):
    layout = cell.layout()
    gates = (region(layout, "GatPoly") & region(layout, "Activ")).merged()
    # the MIM row reaches over part of the stack too, so only the stack's 188 um2 may be left bare
    bare = gates - region(layout, "MIM")
    assert bare.area() * 1e-6 <= 2 * 40 * 2 + 40 * 0.7 + 1e-6


def test_mim_beyond_its_frame_is_refused():
    values = dict(VALID, gate_rows=1, gate_fingers=10)
    frame = CascodeBias(**values).plan()["mim"]
    # two MIMs with their 2 um gap fill the frame, since one of its size is above MIM.g
    width = int((frame.width() - 2.0) / 2 * 100) / 100
    length = f"{int(frame.height() * 100) / 100:.2f} um"
    CascodeBias(**dict(values, cap_count=2, cap_width=f"{width:.2f} um", cap_length=length)).layout()
    with pytest.raises(ParamError, match="frame"):
        CascodeBias(**dict(values, cap_count=2, cap_width=f"{width + 0.01:.2f} um", cap_length=length)).layout()


MIN_SET = dict(target="1.5 V", resistor_width="0.6 um", resistor_length="0.5 um", resistor_bends=1,
               peaking_width="0.6 um", peaking_length="0.5 um", peaking_bends=1, upper_model="sg13_lv_nmos",
               upper_width="1 um", upper_length="0.13 um", upper_fingers=1, lower_model="sg13_lv_nmos",
               lower_width="1 um", lower_length="0.13 um", lower_fingers=1, cap_width="39.37 um",
               cap_length="40.4 um", cap_count=1, gate_length="0.45 um", gate_finger="3.1 um", gate_fingers=1,
               gate_rows=1, load_current="0 mA", stack_current="0 mA")


@pytest.mark.parametrize("length, builds", [("11.1 um", False), ("23.49 um", False), ("23.5 um", True)])
def test_short_mim_leaves_metal5_bare_or_its_plate_open(length, builds):
    # The frame of this set is 40.51 um tall, and above a MIM of 11.1 um lie 29.41 + 0.6 um of bare
    # Metal5 (Slt.c). The second TopMetal2 band, the one at the walls, starts 21.805 um above the MIM bottom, and
    # the strip of TopVia2 ends 1 um below the MIM top, so a MIM of 23.49 um holds no TopVia2 under that band.
    primitive = CascodeBias(**dict(MIN_SET, cap_length=length))
    if builds:
        primitive.layout()
        return
    with pytest.raises(ParamError, match="Slt.c.M5" if length == "11.1 um" else "left off VCAS"):
        primitive.layout()


def test_narrow_mim_leaves_metal5_bare():
    # 41.13 - 10 + 1.75 - 0.65 = 32.23 um of bare Metal5 beside a MIM of 10 um in the 41.13 um wide frame
    with pytest.raises(ParamError, match="cap_width and cap_length: 1 MIM of 10 by 40.4 um .*Slt.c.M5"):
        CascodeBias(**dict(MIN_SET, cap_width="10 um")).layout()
    CascodeBias(**dict(MIN_SET, cap_width="35 um")).layout()


@pytest.mark.parametrize("width, count", [(75.0, 1), (75.01, 2), (152.0, 2), (152.02, 3)])
def test_mim_tiling_just_past_the_area_limit(width, count):
    # a 75 um tall frame: one MIM up to 75 um wide, two up to 2 x 75 + 2 um with the gap
    frame = type("Frame", (), {"width": lambda self: width, "height": lambda self: 75.0})()
    found, each, length = bias_design.mim_tiling(frame, 2.0, 5625.0)
    assert found == count
    assert each * length <= 5625.0 and length == 75.0


def cells(*pairs):
    return [bias_design.Decap(1, 20.0, 10.0, 1, 0.0, area=area, capacitance=pf) for area, pf in pairs]


@pytest.mark.parametrize("pairs, kept", [
    (((100, 5.0), (200, 4.0), (300, 6.0)), [5.0, 6.0]),
    (((100, 4.0), (200, 5.0), (300, 5.0)), [4.0, 5.0]),
    (((100, 6.0), (200, 5.0), (300, 4.0)), [6.0]),
])
def test_front_keeps_only_cells_that_add_capacitance(pairs, kept):
    assert [decap.capacitance for decap in bias_design.front(cells(*pairs))] == kept


@pytest.mark.parametrize("outcomes, index", [
    ([False, False, True, True, True], 2),
    ([True] * 4, 0),
    ([False] * 4, None),
    ([False] * 6 + [True], 6),
])
def test_first_passing_against_a_literal_list(outcomes, index):
    asked = []

    def passes(at):
        asked.append(at)
        return outcomes[at]

    assert bias_design.first_passing(len(outcomes), passes) == index
    assert len(asked) <= 3


def test_instances_past_the_share_are_refused():
    design = tomllib.loads(BIAS_STACK.read_text())
    with pytest.raises(measure.BiasError, match="share of 50"):
        bias_design.decap_candidates(design, instances=51)


def test_stack_too_large_for_the_instances_fails():
    design = tomllib.loads(BIAS_STACK.read_text())
    # 6 stack fingers, 2 resistors and at least one MIM leave no finger of 9, and one of 10
    with pytest.raises(measure.BiasError, match="no instance"):
        bias_design.decap_candidates(design, instances=9)
    assert bias_design.decap_candidates(design, instances=10)


def test_instance_count_against_the_netlist(cell):
    design = tomllib.loads(BIAS_STACK.read_text())
    # magic extracts every finger of a multi-finger device as its own instance
    count = 0
    for line in cell.spice().splitlines():
        if line.startswith("X"):
            fingers = re.search(r"\bng=(\d+)", line)
            count += int(fingers.group(1)) if fingers else 1
    assert bias_design.instance_count(design) == count == design["decap"]["instances"]
    assert count <= 45


def test_decoupling_of_a_garbled_result_file_fails(tmp_path):
    path = tmp_path / "bias_stack.toml"
    path.write_text("target_v = 1.8\n[decap\n")
    assert bias_design.main(["--decap-only", "--out", str(path), "--runs", str(tmp_path / "runs")]) == 1
    path.write_text("target_v = 1.8\n")
    assert bias_design.main(["--decap-only", "--out", str(path), "--runs", str(tmp_path / "runs")]) == 1


# LAYOUT

def test_drawn_mim_area(cell):
    mim = region(cell.layout(), "MIM").merged()
    assert mim.count() == 6
    assert mim.area() * 1e-6 == pytest.approx(6 * 51.83 * 96.41)


def gate_cap_lines(top, finger=20.0, length=10.0):
    """Source and drain diffusion of every gate-capacitor finger, found from the drawn gates of that size."""
    gates = (region(top, "GatPoly") & region(top, "Activ")).merged()
    cap = db.Region([gate for gate in gates.each()
                     if abs(gate.bbox().height() - finger * 1000) < 10 and abs(gate.bbox().width() - length * 1000) < 10])
    lines = []
    for bottom in sorted({gate.bbox().bottom for gate in cap.each()}):
        band = db.Region(db.Box(top.bbox().left, bottom, top.bbox().right, bottom + int(finger * 1000)))
        pieces = ((region(top, "Activ") & band) - cap).merged()
        lines += list(pieces.interacting(cap.sized(1)).each())
    return lines


def lines_without_via4(top):
    via4 = region(top, "Via4")
    return [line.bbox() for line in gate_cap_lines(top) if via4.interacting(db.Region(line)).is_empty()]


def test_every_gate_cap_line_has_its_via4_stack(cell):
    # one row of 31 fingers of 20 um by 10 um, so 32 lines
    assert len(gate_cap_lines(cell.layout())) == 32
    assert lines_without_via4(cell.layout()) == []


def test_a_gate_cap_line_without_its_via4_stack_is_found():
    primitive = pa_bias()
    top = primitive.layout()
    victim = gate_cap_lines(top)[5].bbox()
    assert decoupling.remove_via4_over(top, victim) > 0
    assert lines_without_via4(top) == [victim]


def test_drawn_resistor_squares(cell):
    body = region(cell.layout(), "PolyRes").merged()
    # stripes of w by l, and each bend a w by (2 w + ps) piece between two stripes
    design = tomllib.loads(BIAS_STACK.read_text())
    expected = sum(part["w_um"] * ((part["b"] + 1) * part["l_um"] + part["b"] * (2 * part["w_um"] + part["ps_um"]))
                   for part in (design["resistor"], design["peaking"]))
    assert body.area() * 1e-6 == pytest.approx(expected, rel=0.01)


def head_exit_gaps(top):
    """Space under 1 um between the two Metal3 exits of each rppd over runs of more than 1 um, left resistor first."""
    exits = region(top, "Metal3").merged()
    gaps = []
    for block in sorted(region(top, "EXTBlock").merged().each(), key=lambda polygon: polygon.bbox().left):
        pair = exits.interacting(db.Region(block))
        assert pair.count() == 2
        first, second = sorted(pair.each(), key=lambda polygon: polygon.bbox().left)
        pairs = db.Region(first).separation_check(db.Region(second), 1000, False, db.Metrics.Projection, None, 1001,
                                                  None, False)
        found = [edge_pair.distance() for edge_pair in pairs.each()]
        gaps.append(round(min(found) / 1000, 3) if found else None)
    return gaps


def test_head_exits_of_the_pa_bias_stand_mn_e_apart(cell):
    # R has 6 bends, so its heads lie at opposite ends. Rp has one, and its heads stand 0.18 + 0.04 um apart,
    # where Mn.e asks for 0.24 um.
    assert head_exit_gaps(cell.layout()) == [None, 0.24]


@pytest.mark.parametrize("name, gaps", [("cascodebias_min", [0.24, 0.24]), ("cascodebias_typ", [None, 0.24])])
def test_head_exits_of_the_catalog_sets_stand_mn_e_apart(name, gaps):
    assert head_exit_gaps(build(name).layout()) == gaps


@pytest.mark.parametrize("resistor_space, peaking_space, gaps", [
    ("0.18 um", "0.36 um", [0.24, 0.40]),
    ("0.36 um", "0.18 um", [0.40, 0.24]),
    ("0.19 um", "0.2 um", [0.24, 0.24]),
    ("0.2 um", "0.69 um", [0.24, 0.73]),
])
def test_head_exits_keep_mn_e_and_no_more(resistor_space, peaking_space, gaps):
    # heads are 0.04 um narrower than the stripes, so they stand the stripe space + 0.04 um apart
    primitive = CascodeBias(**dict(MIN_SET, resistor_space=resistor_space, peaking_space=peaking_space))
    assert head_exit_gaps(primitive.layout()) == gaps


def test_every_stack_node_is_labelled_on_metal(cell):
    layout = cell.layout().layout()
    found = set()
    for name in ("Metal4", "Metal5", "TopMetal2"):
        for datatype in (2, 25):
            index = layout.find_layer(LAYERS[name][0], datatype)
            if index is not None:
                found |= {shape.text.string for shape in cell.layout().shapes(index).each() if shape.is_text()}
    assert {"X1", "X2", "X3", "VCAS", "VDDH", "VDDD", "VSS"} <= found


def test_guard_check_passes(cell, tmp_path):
    path = tmp_path / "pa_bias.gds"
    cell.write_gds(path)
    assert guard_check(path) == []


def test_lef_matches_the_layout(cell):
    bbox = cell.layout().bbox()
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", cell.lef())
    assert bbox.left == 0 and bbox.bottom == 0
    assert float(size.group(1)) == pytest.approx(bbox.width() * 0.001)
    assert float(size.group(2)) == pytest.approx(bbox.height() * 0.001)
    for port in cell.ports:
        assert f"  PIN {port}\n" in cell.lef()


def test_committed_lef_is_current(cell):
    assert (Path(__file__).parents[1] / "lef" / "pa_bias.lef").read_text() == cell.lef()


# GENERATED SIZES

def test_generated_file_names_its_generator():
    first = BIAS_STACK.read_text().splitlines()[0]
    assert first.startswith("# generated by python3 -m pa_core.bias_design")


def test_a_different_target_is_refused():
    design = tomllib.loads(BIAS_STACK.read_text())
    with pytest.raises(ValueError, match="rerun"):
        bias_values(design, target="1.9 V")


@pytest.mark.parametrize("corner", list(measure.CORNERS))
def test_wide_stack_finger_against_two_in_the_model_range(corner, tmp_path):
    # The stack fingers are 20 um, twice the W range of the model card. At 30 uA one such finger must sit within
    # 5 mV of the same width as two 10 um fingers, which the card covers.
    spec = measure.CORNERS[corner]
    deck = "\n".join([
        "one 20 um finger against two of 10 um", f".lib cornerMOShv.lib {spec['mos']}", f".temp {spec['temp']}",
        "I1 0 wide 30u", "I2 0 split 30u",
        "XW wide wide 0 0 sg13_hv_nmos w=20u l=0.7u ng=1", "XS split split 0 0 sg13_hv_nmos w=20u l=0.7u ng=2",
        ".control", "op", "print v(wide) v(split)", "quit", ".endc", ".end"])
    log = measure.ngspice(tmp_path, deck + "\n")
    found = dict(re.findall(r"^v\((wide|split)\) = ([-+.\deE]+)", log, re.M))
    assert set(found) == {"wide", "split"}, log
    assert 0.6 < float(found["split"]) < 0.9
    assert float(found["wide"]) == pytest.approx(float(found["split"]), abs=0.005)


def test_best_peaking_against_a_hand_case():
    # VCAS = X1 - I Rp with X1 of 2.0 and 2.1 V at 20 and 40 uA: 5 kohm puts both at 1.9 V
    x1 = np.array([2.0, 2.1])
    current = np.array([20e-6, 40e-6])
    peaking, error = bias_design.best_peaking(x1, current, x1 - current * 1000, 1000, target=1.9)
    assert peaking == pytest.approx(5000, abs=10)
    assert error == pytest.approx(0, abs=5e-4)


# MEASUREMENT

def wave(path, columns):
    path.write_bytes(raw_cases.real(columns))
    return path


def test_raw_file_is_read(tmp_path):
    vectors = measure.read_raw(wave(tmp_path / "a.raw", {"time": [0, 1, 2], "v(vcas)": [1.7, 1.8, 1.9]}))
    assert list(vectors["v(vcas)"]) == [1.7, 1.8, 1.9]


@pytest.mark.parametrize("maker, why", [
    ("complex_plot", "flagged 'complex'"),
    ("two_plots", "several plots|plot headers"),
    ("cut_short", "cut short"),
])
def test_bad_raw_files_fail(tmp_path, maker, why):
    path = tmp_path / "bad.raw"
    path.write_bytes(getattr(raw_cases, maker)({"time": [0, 1, 2], "v(vcas)": [1.7, 1.8, 1.9]}))
    with pytest.raises(measure.BiasError, match=why):
        measure.read_raw(path)


def test_missing_and_garbled_raw_files_fail(tmp_path):
    with pytest.raises(measure.BiasError, match="no raw file"):
        measure.read_raw(tmp_path / "absent.raw")
    path = tmp_path / "garbled.raw"
    path.write_bytes(b"Title: x\nFlags: real\nnothing else\x00\x01")
    with pytest.raises(measure.BiasError):
        measure.read_raw(path)
    path.write_bytes(raw_cases.real({"time": [0, 1], "v(vcas)": [1.8, np.nan]}))
    with pytest.raises(measure.BiasError, match="not finite"):
        measure.read_raw(path)


@pytest.mark.parametrize("first, second", [(0.4, 0.9), (0.9, 0.4)])
def test_worst_terminal_voltage_in_both_orders(first, second):
    _, devices = measure.bias_devices((CASES / "swapped.spice").read_text())
    # the two fingers of the top device share one key although the second is drawn swapped
    keys = {device.key for device in devices}
    assert len(keys) == 2
    fingers = [device for device in devices if device.model == "sg13_hv_nmos"]
    levels = {fingers[0].nodes["d"]: 1.8, fingers[1].nodes["s"]: 1.8,
              fingers[0].nodes["s"]: 1.8 - first, fingers[1].nodes["d"]: 1.8 - second,
              "X1": 2.1, "X2__2": 1.8 - first, "X2__4": 1.8 - second, "X2": 1.0, "VSS": 0.0}
    worst = measure.terminal_worst(devices, lambda node: levels[node])
    top = worst["sg13_hv_nmos g=X1 b=X2 ds=VCAS/X2"]
    assert top["vds"] == pytest.approx(0.9)
    assert top["bulk"] == pytest.approx(0.9)
    assert top["gate"] == pytest.approx(max(2.1 - (1.8 - 0.9), 0.3))


def test_over_limit_just_past_each_limit():
    entry = {"model": "sg13_hv_nmos", "gate": 3.0, "vds": 3.0, "bulk": 1.6}
    assert measure.over_limit({"a": entry}) == []
    for kind, limit in (("gate", 3.0), ("vds", 3.0), ("bulk", 1.6)):
        found = measure.over_limit({"a": dict(entry, **{kind: limit + 0.01})})
        assert [(item[1], item[3]) for item in found] == [(kind, limit)]
    lv = {"model": "sg13_lv_nmos", "gate": 1.6, "vds": 1.6, "bulk": 1.61}
    assert [item[1] for item in measure.over_limit({"b": lv})] == ["bulk"]


def test_netlist_without_mos_fails():
    with pytest.raises(measure.BiasError, match="no MOS"):
        measure.bias_devices((CASES / "no_mos.spice").read_text())


@pytest.mark.parametrize("low, high", [(1.79, 1.83), (1.83, 1.79)])
def test_dc_report_picks_the_worst_in_both_orders(low, high):
    entry = {"model": "sg13_hv_nmos", "gate": 0.7, "vds": 0.5, "bulk": 0.5}
    results = {("tt", 2.97): (low, 25e-6, {"k": dict(entry)}),
               ("tt", 3.63): (high, 45e-6, {"k": dict(entry, vds=0.6)})}
    _, summary, over = measure.dc_report(results, 1.8)
    figures = dict(summary)
    assert figures["vcas_error_v"] == pytest.approx(0.03)
    assert figures["ibias_min_ua"] == pytest.approx(25) and figures["ibias_max_ua"] == pytest.approx(45)
    assert figures["vds_v k"] == pytest.approx(0.6)
    assert over == []


def test_ripple_figures_against_a_literal_wave():
    time = np.linspace(0, measure.CYCLES * measure.PERIOD, measure.CYCLES * 64 + 1)
    # 20 mV peak at twice the carrier on 1.81 V, after a 0.2 V start-up step in the first 10 cycles
    vcas = 1.81 + 0.02 * np.sin(4 * np.pi * measure.F0 * time) + 0.2 * (time < 10 * measure.PERIOD)
    peak, excursion = measure.ripple_figures({"time": time, "v(vcas)": vcas}, 1.8)
    assert peak == pytest.approx(0.04, abs=1e-3)
    assert excursion == pytest.approx(0.03, abs=1e-3)


def test_short_or_missing_transient_fails():
    time = np.linspace(0, 50 * measure.PERIOD, 50 * 64)
    with pytest.raises(measure.BiasError, match="stopped"):
        measure.ripple_figures({"time": time, "v(vcas)": np.full_like(time, 1.8)}, 1.8)
    with pytest.raises(measure.BiasError, match="saved no v\\(vcas\\)"):
        measure.ripple_figures({"time": time}, 1.8)


def test_deck_without_corner_lines_fails():
    with pytest.raises(measure.BiasError, match="no cornerCAP.lib"):
        measure.corner_deck("title\n.lib cornerMOSlv.lib mos_tt\n.lib cornerMOShv.lib mos_tt\n"
                            ".lib cornerRES.lib res_typ\n.temp 27\n", "ss_hot")


def test_corner_deck_puts_in_the_corner():
    deck = (measure.BENCHES / "bias_dc.sp").read_text()
    text = measure.corner_deck(deck, "ff_cold", vddh=3.63, vddd=1.32)
    assert ".lib cornerMOShv.lib mos_ff" in text and ".lib cornerRES.lib res_bcs" in text
    assert ".lib cornerCAP.lib cap_bcs" in text and ".temp -40" in text
    assert ".param vddh=3.63 vddd=1.32" in text
