from pathlib import Path

import numpy as np
import pytest

from pa_core.measure import assembled
from pa_core.measure.assembled import AssembledError
from pa_core.measure.extracted import parse_netlist

CASES = Path(__file__).parent / "cases" / "assembled"
POINT = CASES / "point.toml"


def devices_by_name(text):
    return {device.name: device for device in parse_netlist(text).devices}


# BULK REWRITE

def test_cascodes_go_to_the_side_their_wiring_reaches():
    text, taps, counts = assembled.rewrite_switch((CASES / "switch_small.spice").read_text())
    devices = devices_by_name(text)

    # X5 reaches OUTP only through a chain of two resistors, X7 sits on a node named OUTP that is wired to OUTN
    assert {name: devices[name].nodes[3] for name in ("X4", "X5", "X6", "X7", "X8")} == {
        "X4": "WELLP", "X5": "WELLP", "X6": "WELLN", "X7": "WELLN", "X8": "WELLN"}
    assert {devices[name].nodes[3] for name in ("X0", "X1", "X2", "X3")} == {"VSS__label9xt1", "VSS__label9xt3",
                                                                             "VSS__label9xt5", "VSS__label9xt7"}
    assert counts == {"p": 2, "n": 3}

    # P has two switch nodes of one cascode each, N one of two cascodes (sd, sd__a) beside one of one (sc)
    assert taps == {"p": ["sa"], "n": ["sd"]}
    assert parse_netlist(text).ports == ["OUTP", "OUTN", "GP", "GN", "VCAS", "VSS", "VDDD", "WELLP", "WELLN", "sa",
                                         "sd"]


@pytest.mark.parametrize("tap, taps", [("other", {"p": ["sb"], "n": ["sc"]}),
                                       ("split", {"p": ["sa", "sb"], "n": ["sd", "sc"]})])
def test_other_and_split_taps(tap, taps):
    text, found, _ = assembled.rewrite_switch((CASES / "switch_small.spice").read_text(), tap=tap)
    assert found == taps
    assert parse_netlist(text).ports[9:] == taps["p"] + taps["n"]


def test_other_tap_without_a_second_net_fails():
    text = (CASES / "switch_small.spice").read_text().replace(".ends", "Rw18 sa sb 0.1\n.ends")
    with pytest.raises(AssembledError, match="OUTP share one switch node net"):
        assembled.rewrite_switch(text, tap="other")


def test_cascode_reaching_neither_output_fails():
    with pytest.raises(AssembledError, match="X4 cannot be given a side"):
        assembled.rewrite_switch((CASES / "switch_orphan.spice").read_text())


def test_cascode_reaching_both_outputs_fails():
    text = (CASES / "switch_small.spice").read_text().replace("X4 OUTP__label3xt0 VCAS__label5xt0 sa",
                                                              "X4 OUTP__label3xt0 VCAS__label5xt0 OUTN__label4xt0")
    with pytest.raises(AssembledError, match="X4 cannot be given a side"):
        assembled.rewrite_switch(text)


def test_switch_nodes_joined_across_sides_fail():
    text = (CASES / "switch_small.spice").read_text().replace(".ends", "Rw18 sa sd 0.1\n.ends")
    with pytest.raises(AssembledError, match="switch nodes of both sides are joined"):
        assembled.rewrite_switch(text)


def test_side_without_cascode_fails():
    text = (CASES / "switch_small.spice").read_text()
    for name in ("X6", "X7", "X8"):
        text = "\n".join(line for line in text.splitlines() if not line.startswith(name + " "))
    with pytest.raises(AssembledError, match="drain on OUTN"):
        assembled.rewrite_switch(text)


# INSTANCE COUNT

def test_instance_count_of_a_small_deck():
    counts = assembled.count_instances(assembled.deck_files(CASES / "count", "deck.sp"))
    # per unit 3 devices (X0, X1, M1 of tap), 3 resistors, 3 capacitors; two units, and XCAP at the top
    assert counts == {"devices": 7, "wiring_resistors": 6, "wiring_capacitors": 6, "bench_rcl": 3, "sources": 2,
                      "instances": 19}


def test_instance_count_with_a_missing_include_fails(tmp_path):
    (tmp_path / "deck.sp").write_text((CASES / "count" / "deck.sp").read_text())
    with pytest.raises(AssembledError, match="cell.spice"):
        assembled.deck_files(tmp_path, "deck.sp")


# VOLTAGE ROWS

def one_device_wave(peaks):
    time = np.linspace(0, 1e-9, 5)
    wave = {"time": time, "v(vddh)": np.full(5, 3.3), "v(wellp)": np.zeros(5), "v(welln)": np.zeros(5),
            "v(g)": np.full(5, 0.2), "v(b)": np.full(5, 0.1)}
    for index, peak in enumerate(peaks):
        wave[f"v(d{index})"] = np.array([0, peak, 0.5, 0.5, 0.5])
    return wave


@pytest.mark.parametrize("peaks, worst", [((1.2, 1.7), "M1"), ((1.7, 1.2), "M0")])
def test_worst_lv_device_is_picked_in_either_order(peaks, worst):
    terminals = [assembled.Terminals("pa_switch", f"M{index}", "sg13_lv_nmos",
                                     {"d": f"d{index}", "g": "g", "s": "0", "b": "b"}) for index in range(2)]
    rows = assembled.voltage_rows(one_device_wave(peaks), terminals)
    # VDS 1.7 V beats VDB 1.6 V and VGD 1.5 V
    assert rows["lv"] == (1.7, f"{worst} vds", 0.46)


def test_junction_forward_of_pmos_and_nmos():
    wave = one_device_wave((1.3,))
    wave["v(nwell)"] = np.array([0, 0.8, 0.8, 0.8, 0.8])
    wave["v(pwell)"] = np.array([0, 0.8, 0.2, 0.2, 0.2])
    terminals = [
        assembled.Terminals("pa_driver", "MP", "sg13_lv_pmos", {"d": "d0", "g": "0", "s": "nwell", "b": "nwell"}),
        assembled.Terminals("pa_switch", "MN", "sg13_lv_nmos", {"d": "d0", "g": "0", "s": "0", "b": "pwell"})]
    rows = assembled.voltage_rows(wave, terminals)
    # p+ drain at 1.3 V over an NWell at 0.8 V, and a p-well at 0.8 V over an n+ source at 0 V
    assert rows["junction pa_driver"] == (pytest.approx(0.5), "MP bd", 0.46)
    assert rows["junction pa_switch"] == (pytest.approx(0.8), "MN bs", 0.46)
    assert rows["isolation"] == (0.0, "wellp over VDDH", None)

    wave["v(welln)"] = np.array([0, 3.35, 0, 0, 0])
    assert assembled.voltage_rows(wave, terminals)["isolation"] == (pytest.approx(0.05), "welln over VDDH", 0.46)


# MISSING OR GARBLED INPUT

def netlists(tmp_path, missing=None):
    found = {}
    for cell in ("pa_driver", "pa_switch", "pa_bias"):
        found[cell] = tmp_path / f"{cell}.spice"
        if cell != missing:
            found[cell].write_text((CASES / "switch_small.spice").read_text())
    return found


@pytest.mark.parametrize("cell", ["pa_driver", "pa_switch", "pa_bias"])
def test_missing_netlist_fails(tmp_path, cell):
    corner = assembled.corner_table()["tt"]
    with pytest.raises(AssembledError, match=f"missing .*{cell}.spice"):
        assembled.prepare(tmp_path / "run", corner, POINT, netlists(tmp_path, missing=cell))


def test_design_point_reads_back():
    point = assembled.read_point(POINT)
    assert point["coupling_f"] == pytest.approx(1.15e-12)
    assert point["to_source_m"] == pytest.approx(12.08e-6)
    assert point["to_vss_m"] == pytest.approx(14.82e-6)
    assert point["tank_h"] == pytest.approx(12e-9)
    # cap_cmim side for 1.15 pF at 1.5 fF/um2 is 27.69 um
    assert ".param cside=27.69u" in assembled.point_include(point, POINT)
    assert "CT " not in assembled.point_include(point, POINT)


@pytest.mark.parametrize("old, new, words", [
    ("coupling_pf = 1.15", "coupling_pf = \"1.15\"", "must be a number"),
    ("ground_l_um = 14.82", "ground_l_um = 0", "must be above 0"),
    ("inductance_nh = 12.0", "", "inductance_nh must be a number"),
    ("box_w_um = 16.0", "box_w_um = -16.0", "must be above 0"),
    ("[tank]", "[tank", "cannot be read"),
])
def test_garbled_design_point_fails(tmp_path, old, new, words):
    text = POINT.read_text()
    assert old in text
    (tmp_path / "point.toml").write_text(text.replace(old, new, 1))
    with pytest.raises(AssembledError, match=words):
        assembled.read_point(tmp_path / "point.toml")


def test_missing_design_point_fails(tmp_path):
    with pytest.raises(AssembledError, match="no design point"):
        assembled.read_point(tmp_path / "none.toml")


# VARIANTS

def prepared(tmp_path, variant=None):
    corner = assembled.corner_table()["ff_cold"]
    found = {"pa_driver": CASES / "driver_small.spice", "pa_switch": CASES / "switch_small.spice",
             "pa_bias": CASES / "bias_small.spice"}
    terminals, _, _ = assembled.prepare(tmp_path / "run", corner, POINT, found, variant=variant)
    return (tmp_path / "run" / assembled.DECK.name).read_text().splitlines(), terminals


def test_default_variant_renders_the_committed_deck(tmp_path):
    lines, _ = prepared(tmp_path)
    committed = assembled.DECK.read_text().splitlines()
    assert [line for line in lines if line.startswith(("X", "V", ".tran"))] == [
        line for line in committed if line.startswith(("X", "V", ".tran"))]


def test_ideal_drive_and_vcas(tmp_path):
    lines, terminals = prepared(tmp_path, assembled.Variant(edge=25e-12, vcas=1.834))
    assert "VGP gp 0 PULSE(0 {vddd} 0 2.5e-11 2.5e-11 {per/2-2.5e-11} {per})" in lines
    assert "VGN gn 0 PULSE(0 {vddd} {per/2} 2.5e-11 2.5e-11 {per/2-2.5e-11} {per})" in lines
    assert "VCASI vcas 0 1.834" in lines
    assert not [line for line in lines if line.startswith(("XDRV", "XBIAS"))]
    assert {device.cell for device in terminals} == {"pa_switch"}


def test_split_tap_halves_the_conductance(tmp_path):
    lines, _ = prepared(tmp_path, assembled.Variant(tap="split"))
    assert "XSW outp outn gp gn vcas 0 vddd wellp welln swp swp2 swn swn2 pa_switch_wells" in lines
    # 12.08 um of rppd is 35.1 + 129.2 ohm/um * 12.08 um = 1595.8 ohm, and 3191.6 ohm is 24.43 um
    assert "XRSP wellp swp 0 rppd w={wres} l=24.43u" in lines
    assert "XRSN2 welln swn2 0 rppd w={wres} l=24.43u" in lines


def test_linear_junction_and_time_step(tmp_path):
    lines, _ = prepared(tmp_path, assembled.Variant(junction=0.471e-12, steps=256))
    assert "CIWP wellp vddh 4.71e-13" in lines and "CIWN welln vddh 4.71e-13" in lines
    assert not [line for line in lines if "isolbox" in line]
    assert ".tran {per/256} {60*per} 0 {per/256}" in lines


@pytest.mark.parametrize("variant, words", [
    (assembled.Variant(edge=-1e-12), "drive edge"),
    (assembled.Variant(edge=200e-12), "drive edge"),
    (assembled.Variant(vcas=3.5), "ideal VCAS"),
    (assembled.Variant(tap="middle"), "tap must be"),
    (assembled.Variant(junction=20e-12), "well junction"),
    (assembled.Variant(steps=16), "steps per period"),
])
def test_garbled_variant_fails(tmp_path, variant, words):
    with pytest.raises(AssembledError, match=words):
        prepared(tmp_path, variant)
