import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

from sg13prims.checks.__main__ import main

CELLS = Path(__file__).parent / "cases" / "symmetry" / "cells.py"
spec = importlib.util.spec_from_file_location("symmetry_cases", CELLS)
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

# rows of the differential test cell, drawn 40 um wide about x = 20 um
GATE_PAIR = ("symmetry: row pair G on Metal2 from x = 0.000 to 40.000 um, GP at y = 8.000 to 9.000 um, "
             "GN at y = 6.000 to 7.000 um")
OUT_PAIR = ("symmetry: row pair OUT on TopMetal2 from x = 0.000 to 40.000 um, OUTP at y = 17.000 to 20.000 um, "
            "OUTN at y = 12.000 to 15.000 um")


def run(capsys, *args):
    code = main(["symmetry", *map(str, args)])
    lines = capsys.readouterr().out.splitlines()
    return code, lines


def case(tmp_path, name):
    path = tmp_path / f"{name}.gds"
    cases.write(name, path)
    return path


def differences(lines, layer):
    return [line.split(": ", 2)[2] for line in lines if line.startswith(f"symmetry: {layer}: (")]


# PASSING CELL

def test_clean(tmp_path, capsys):
    code, lines = run(capsys, case(tmp_path, "clean"))
    # Activ, GatPoly, Metal1, Via1, Metal2, Metal3, TopMetal1, TopVia2, TopMetal2
    assert lines == ["symmetry: cell clean, axis at x = 20.0000 um", GATE_PAIR, OUT_PAIR,
                     "symmetry: 9 layers compared", "symmetry: PASS"]
    assert code == 0


def test_command_line(tmp_path):
    path = case(tmp_path, "clean")
    result = subprocess.run([sys.executable, "-m", "sg13prims.checks", "symmetry", str(path), "--cell", "clean"],
                            capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout.strip().endswith("symmetry: PASS")


# ONE DATABASE UNIT OFF

def test_via_moved(tmp_path, capsys):
    # the OUTN cut of unit 1 at x 13.050 to 13.950 um moved right by 1 nm, seen there and at its image in unit 2
    code, lines = run(capsys, case(tmp_path, "moved"))
    assert code == 1 and lines[-1] == "symmetry: FAIL (1 findings)"
    assert "symmetry: TopVia2: 4 differences" in lines
    assert differences(lines, "TopVia2") == [
        "(13.050, 13.050) to (13.051, 13.950) um",
        "(13.950, 13.050) to (13.951, 13.950) um",
        "(26.049, 18.050) to (26.050, 18.950) um",
        "(26.949, 18.050) to (26.950, 18.950) um",
    ]


def test_stub_narrowed(tmp_path, capsys):
    # the Metal1 gate stub of unit 3 at x 37.500 to 38.000 um loses 1 nm on its right edge
    code, lines = run(capsys, case(tmp_path, "narrowed"))
    assert code == 1 and lines[-1] == "symmetry: FAIL (1 findings)"
    assert differences(lines, "Metal1") == ["(2.000, 4.000) to (2.001, 9.000) um",
                                            "(37.999, 4.000) to (38.000, 9.000) um"]


# WRONG SIDES

def test_units_swapped(tmp_path, capsys):
    code, lines = run(capsys, case(tmp_path, "swapped"))
    assert code == 1 and lines[-1] == "symmetry: FAIL (2 findings)"
    assert "symmetry: Via1: 8 differences" in lines and "symmetry: TopVia2: 8 differences" in lines
    assert "(33.050, 18.050) to (33.950, 18.950) um" in differences(lines, "TopVia2")


def test_via_removed(tmp_path, capsys):
    # the OUTP cut of unit 2 is missing, and so is the image of the OUTN cut of unit 1
    code, lines = run(capsys, case(tmp_path, "via_removed"))
    assert code == 1 and lines[-1] == "symmetry: FAIL (1 findings)"
    assert differences(lines, "TopVia2") == ["(13.050, 13.050) to (13.950, 13.950) um",
                                             "(26.050, 18.050) to (26.950, 18.950) um"]


def test_unknown_layer(tmp_path, capsys):
    code, lines = run(capsys, case(tmp_path, "unknown_layer"))
    assert code == 1 and "symmetry: 10 layers compared" in lines
    assert differences(lines, "200/0") == ["(1.000, 1.000) to (2.000, 2.000) um",
                                           "(38.000, 1.000) to (39.000, 2.000) um"]


# ROW PAIRS

@pytest.mark.parametrize("name, finding", [
    ("unequal_rows", "rows of unequal height, OUTP 3.000 um and OUTN 2.900 um"),
    ("short_row", "rows of unequal x range, OUTP 0.000 to 40.000 um and OUTN 0.000 to 39.500 um"),
])
def test_unequal_rows(tmp_path, capsys, name, finding):
    code, lines = run(capsys, case(tmp_path, name))
    assert code == 1 and lines[-1].startswith("symmetry: FAIL")
    assert f"symmetry: row pair OUT on TopMetal2: {finding}" in lines
    assert OUT_PAIR not in lines


def test_unlabelled_rows(tmp_path, capsys):
    # without labels the rows are not exchanged, so every cut lands on the wrong row
    code, lines = run(capsys, case(tmp_path, "unlabelled"))
    assert code == 1 and GATE_PAIR not in lines and OUT_PAIR not in lines
    assert "symmetry: Via1: 8 differences" in lines and "symmetry: TopVia2: 8 differences" in lines


def test_label_off_shape(tmp_path, capsys):
    code, lines = run(capsys, case(tmp_path, "label_off_shape"))
    assert code == 1
    assert "symmetry: label GN on Metal2 at (20.000, 7.500) um sits on no drawn shape" in lines


# LITERAL DIFFERENCE

def test_asymmetric_literal(tmp_path, capsys):
    # Metal1 (0, 0) to (10, 1) and (0, 2) to (4, 3) um: the axis is x = 5 um and the upper box images to 6 to 10 um
    code, lines = run(capsys, case(tmp_path, "asymmetric"))
    assert lines == [
        "symmetry: cell asymmetric, axis at x = 5.0000 um",
        "symmetry: 1 layer compared",
        "symmetry: Metal1: 2 differences",
        "symmetry: Metal1: (0.000, 2.000) to (4.000, 3.000) um",
        "symmetry: Metal1: (6.000, 2.000) to (10.000, 3.000) um",
        "symmetry: FAIL (1 findings)",
    ]
    assert code == 1


# CANNOT RUN

def test_missing_file(tmp_path, capsys):
    code, lines = run(capsys, tmp_path / "absent.gds")
    assert code == 1 and "no such file" in lines[0] and lines[-1] == "symmetry: FAIL (1 findings)"


def test_garbled_file(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is not a stream file\x00\x01\x02" * 20)
    code, lines = run(capsys, path)
    assert code == 1 and "cannot read" in lines[0] and lines[-1].startswith("symmetry: FAIL")


@pytest.mark.parametrize("name, reason", [
    ("empty", "cell empty is empty"),
    ("no_cells", "holds no cells"),
    ("two_tops", "has 2 top cells (first, second), name one with --cell"),
])
def test_cannot_run(tmp_path, capsys, name, reason):
    code, lines = run(capsys, case(tmp_path, name))
    assert code == 1 and len(lines) == 2
    assert lines[0].startswith("symmetry: cannot run: ") and reason in lines[0]
    assert lines[1] == "symmetry: FAIL (1 findings)"


def test_cell_not_found(tmp_path, capsys):
    code, lines = run(capsys, case(tmp_path, "clean"), "--cell", "nothere")
    assert code == 1 and "no cell nothere" in lines[0]


def test_named_top(tmp_path, capsys):
    # one Metal1 square from 0 to 1 um
    code, lines = run(capsys, case(tmp_path, "two_tops"), "--cell", "first")
    assert lines == ["symmetry: cell first, axis at x = 0.5000 um", "symmetry: 1 layer compared", "symmetry: PASS"]
    assert code == 0
