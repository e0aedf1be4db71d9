import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from pa_core.cells import BIAS_STACK, CELLS
from sg13prims.kit import kit_root
from sg13prims.primitive import Device

SWITCH_CDL = """.SUBCKT pa_switch OUTP OUTN GP GN VCAS VSS VDDD
MS0 X0 GP VSS VSS sg13_lv_nmos w=400u l=0.13u ng=40
MC0 OUTP VCAS X0 VSS sg13_hv_nmos w=250u l=0.45u ng=20
MS1 X1 GN VSS VSS sg13_lv_nmos w=400u l=0.13u ng=40
MC1 OUTN VCAS X1 VSS sg13_hv_nmos w=250u l=0.45u ng=20
MS2 X2 GP VSS VSS sg13_lv_nmos w=400u l=0.13u ng=40
MC2 OUTP VCAS X2 VSS sg13_hv_nmos w=250u l=0.45u ng=20
MS3 X3 GN VSS VSS sg13_lv_nmos w=400u l=0.13u ng=40
MC3 OUTN VCAS X3 VSS sg13_hv_nmos w=250u l=0.45u ng=20
.ENDS pa_switch
"""


# LINES

def test_switch_cdl_has_mos_elements():
    assert CELLS["pa_switch"]().cdl() == SWITCH_CDL


def test_bias_cdl_resistors_and_capacitors(tmp_path):
    bias = CELLS["pa_bias"]()
    lines = {line.split()[0]: line.split() for line in bias.cdl().splitlines()[1:-1]}
    design = tomllib.loads(BIAS_STACK.read_text())

    # the value is compared with the label the kit's rppd PCell writes into the layout
    layout = db.Layout()
    layout.read(str(bias.write_gds(tmp_path / "pa_bias.gds")))
    kit = sorted(float(shape.text.string.split("=")[1]) for cell in layout.each_cell()
                 for index in layout.layer_indexes() for shape in cell.shapes(index).each()
                 if shape.is_text() and shape.text.string.startswith("rppd r="))
    assert len(kit) == 2

    values = []
    for name, nets, part in (("RR1", ["VDDH", "X1"], design["resistor"]), ("RR2", ["X1", "VCAS"], design["peaking"])):
        words = lines[name]
        assert words[1:3] == nets and words[4:7] == ["$SUB=VSS", "$[rppd]", "m=1"]
        assert sorted(words[7:]) == sorted([f"w={part['w_um']:g}u", f"l={part['l_um']:g}u", f"b={part['b']}",
                                            f"ps={part['ps_um']:g}u"])
        values.append(float(words[3]))
    assert sorted(values) == pytest.approx(kit, rel=1e-4)

    # 1.5 fF/um2 and 0.04 fF/um of cmim, SG13G2 Process Specification, section 2.12
    width, length = design["decap"]["mim_w_um"], design["decap"]["mim_l_um"]
    farads = 1.5 * width * length + 0.04 * 2 * (width + length)
    capacitors = [words for name, words in lines.items() if name.startswith("C")]
    assert len(capacitors) == design["decap"]["mim_count"]
    for words in capacitors:
        assert words[1:3] == ["VCAS", "VSS"] and words[4:6] == ["$[cap_cmim]", "m=1"]
        assert words[3].endswith("f") and float(words[3][:-1]) == pytest.approx(farads, abs=1e-3)
        assert sorted(words[6:]) == sorted([f"w={width:g}u", f"l={length:g}u"])

    assert all(name[0] in "MRC" for name in lines)


def test_cdl_refuses_a_device_it_cannot_write():
    with pytest.raises(ValueError, match="no CDL element"):
        Device("X1", "sg13_npn13g2", {"c": "A", "b": "B", "e": "C"}).cdl()
    with pytest.raises(ValueError, match="needs its value"):
        Device("R1", "rppd", {"1": "A", "2": "B", "bn": "VSS"}, {"w": "1u"}).cdl()


def test_views_write_cdl(tmp_path):
    CELLS["pa_switch"]().write_views(tmp_path)
    assert (tmp_path / "cdl" / "pa_switch.cdl").read_text() == SWITCH_CDL


# KIT LVS DECK

def kit_lvs(gds, cdl, top, run):
    """Run the kit's KLayout LVS deck and read its cross-reference; the deck exits 0 on a mismatch too."""
    deck = kit_root() / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"
    assert deck.is_file(), f"no LVS deck at {deck}"
    result = subprocess.run([sys.executable, str(deck), f"--layout={gds}", f"--netlist={cdl}", f"--topcell={top}",
                             f"--run_dir={run}"], capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    database = Path(run) / f"{top}.lvsdb"
    assert database.is_file(), f"the deck wrote no {database}"
    lvs = db.LayoutVsSchematic()
    lvs.read(str(database))
    xref = lvs.xref()
    circuits = list(xref.each_circuit_pair())
    assert len(circuits) == 1

    def status(item):
        return str(item.status()).split(".")[-1]

    pair = circuits[0]
    return dict(circuit=status(pair),
                pins={(pin.first().name() if pin.first() else None, status(pin)) for pin in xref.each_pin_pair(pair)},
                devices=[status(device) for device in xref.each_device_pair(pair)],
                log=result.stdout + result.stderr)


@pytest.fixture(scope="module")
def switch_views(tmp_path_factory):
    root = tmp_path_factory.mktemp("views")
    CELLS["pa_switch"]().write_views(root)
    return root


def test_kit_lvs_matches_pa_switch(switch_views, tmp_path):
    found = kit_lvs(switch_views / "gds" / "pa_switch.gds", switch_views / "cdl" / "pa_switch.cdl", "pa_switch",
                    tmp_path / "run")
    assert found["circuit"] == "Match"
    assert found["devices"] == ["Match"] * 8
    assert found["pins"] == {(net, "Match") for net in ("OUTP", "OUTN", "GP", "GN", "VCAS", "VSS")}
    assert "PASS (netlists match)" in found["log"]


def test_kit_lvs_finds_swapped_gates(switch_views, tmp_path):
    cdl = (switch_views / "cdl" / "pa_switch.cdl").read_text()
    assert "MS0 X0 GP VSS VSS" in cdl
    swapped = tmp_path / "swapped.cdl"
    swapped.write_text(cdl.replace("MS0 X0 GP VSS VSS", "MS0 X0 GN VSS VSS"))
    found = kit_lvs(switch_views / "gds" / "pa_switch.gds", swapped, "pa_switch", tmp_path / "run")
    assert found["circuit"] != "Match"
    assert "FAIL (netlists do not match)" in found["log"]
