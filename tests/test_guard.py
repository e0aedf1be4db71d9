import importlib.util
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from sg13prims.checks.__main__ import main
from sg13prims.kit import new_layout
from sg13prims.rings import GuardRing, isolated_nest

spec = importlib.util.spec_from_file_location("guard_cases", Path(__file__).parent / "cases" / "guard" / "nest.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


def run(capsys, *args):
    code = main(["guard", *map(str, args)])
    lines = capsys.readouterr().out.splitlines()
    return code, lines


def case(tmp_path, name):
    path = tmp_path / f"{name}.gds"
    cases.write(name, path)
    return path


# PASSING NESTS

@pytest.mark.parametrize("name", ["good", "good_vbias"])
def test_pass(tmp_path, capsys, name):
    code, lines = run(capsys, case(tmp_path, name))
    assert lines == ["guard: PASS"] and code == 0


def test_command_line(tmp_path):
    path = case(tmp_path, "good")
    result = subprocess.run([sys.executable, "-m", "sg13prims.checks", "guard", str(path), "--top", "good"],
                            capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout.strip().endswith("guard: PASS")


# FAULTS

@pytest.mark.parametrize("name, finding", [
    ("ptap_gap", "no closed ptap ring inside its isolation ring"),
    ("nwell_gap", "no closed NWell/nBuLay ring around it"),
    ("no_well_ring", "no closed ptap ring inside its isolation ring"),
    ("no_iso_ring", "no closed NWell/nBuLay ring around it"),
    ("no_rings", "no closed ptap ring around it"),
    ("wrong_net", "on VDDH, must be VDDD for a p-well on VSS"),
    ("wrong_net_vbias", "on VDDD, must be VDDH for a p-well on VBIAS"),
    ("unlabelled", "isolation ring at (-1.570, -1.570) um: its net has no label"),
    ("well_short", "p-well ptap ring at (-0.330, -0.330) um: labels VBIAS,VSS short on one net"),
])
def test_fault(tmp_path, capsys, name, finding):
    code, lines = run(capsys, case(tmp_path, name))
    assert code == 1
    assert any(finding in line for line in lines[:-1])
    assert lines[-1] == f"guard: FAIL ({len(lines) - 1} findings)"


# PLATE AND SUBSTRATE RING

ISO = "isolation ring at (-1.570, -1.570) um"


@pytest.mark.parametrize("name, findings", [
    ("nbl_ring_only", [f"{ISO}: nBuLay missing from (-0.720, -0.720) to (9.420, 5.460) um inside it",
                       "gate Activ at (0.600, 0.780) um: not fully inside nBuLay",
                       "gate Activ at (4.210, 1.120) um: not fully inside nBuLay"]),
    # hole 0.98 um above the top of the nmosHV Activ at 3.62 um
    ("nbl_hole", [f"{ISO}: nBuLay missing from (5.000, 4.600) to (5.500, 5.100) um inside it",
                  "gate Activ at (4.210, 1.120) um: nBuLay edge 0.980 um away, below 1.24 um (nmosi.b)"]),
    ("no_substrate_ring", [f"{ISO}: no closed substrate ptap ring around it"]),
    ("substrate_gap", [f"{ISO}: no closed substrate ptap ring around it"]),
    ("substrate_wrong_net", ["substrate ptap ring at (-2.370, -2.370) um: on VBIAS, must be VSS"]),
])
def test_plate_and_substrate(tmp_path, capsys, name, findings):
    code, lines = run(capsys, case(tmp_path, name))
    assert code == 1
    assert lines == [f"guard: {finding}" for finding in findings] + [f"guard: FAIL ({len(findings)} findings)"]


# nmos Activ at x = 0.4 um, nBuLay cut back to x = -0.8 um and -0.85 um
@pytest.mark.parametrize("name, expected", [
    ("nbl_edge_1200", ["guard: gate Activ at (0.400, 0.580) um: nBuLay edge 1.200 um away, below 1.24 um (nmosi.b)",
                       "guard: FAIL (1 findings)"]),
    ("nbl_edge_1250", ["guard: PASS"]),
])
def test_plate_edge_at_the_limit(tmp_path, capsys, name, expected):
    code, lines = run(capsys, case(tmp_path, name))
    assert lines == expected and code == (0 if expected == ["guard: PASS"] else 1)


@pytest.mark.parametrize("name, x", [("pair_bad_left", "-1.570"), ("pair_bad_right", "13.930")])
def test_one_bad_nest_of_two(tmp_path, capsys, name, x):
    code, lines = run(capsys, case(tmp_path, name))
    assert code == 1 and len(lines) == 2
    assert f"isolation ring at ({x}, -1.570) um: on VDDH" in lines[0]


# CANNOT RUN

def test_missing_file(tmp_path, capsys):
    code, lines = run(capsys, tmp_path / "absent.gds")
    assert code == 1 and "no such file" in lines[0] and lines[-1] == "guard: FAIL (1 findings)"


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\x00\x01\x02" * 20)
    code, lines = run(capsys, path)
    assert code == 1 and "cannot read" in lines[0]


def test_top_not_found(tmp_path, capsys):
    code, lines = run(capsys, case(tmp_path, "good"), "--top", "nokit")
    assert code == 1 and "no cell nokit" in lines[0]


def test_no_gate(tmp_path, capsys):
    layout = new_layout()
    top = layout.create_cell("empty_ring")
    ring = GuardRing(kind="ptap", inner_width="2 um", inner_height="2 um", ring_width="0.3 um", net="VSS")
    top.insert(db.CellInstArray(ring.layout(layout).cell_index(), db.Trans()))
    path = tmp_path / "empty_ring.gds"
    layout.write(str(path))
    code, lines = run(capsys, path)
    assert code == 1 and "no NMOS gate" in lines[0]


def test_several_tops(tmp_path, capsys):
    layout = new_layout()
    for name in ("first", "second"):
        layout.create_cell(name).shapes(layout.layer(1, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "two.gds"
    layout.write(str(path))
    code, lines = run(capsys, path)
    assert code == 1 and "2 top cells" in lines[0]


def test_hierarchical_nest(tmp_path, capsys):
    layout = new_layout()
    top = layout.create_cell("placed")
    width, height = cases.opening(layout)
    cases.place_devices(layout, top, db.DVector(0, 0))
    isolated_nest(f"{width:.3f} um", f"{height:.3f} um").place(top)
    path = tmp_path / "placed.gds"
    layout.write(str(path))
    code, lines = run(capsys, path)
    assert lines == ["guard: PASS"] and code == 0
