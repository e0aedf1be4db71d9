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
