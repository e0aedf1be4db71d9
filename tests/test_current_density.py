import importlib.util
import json
import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from sg13prims.checks.__main__ import main

spec = importlib.util.spec_from_file_location("current_density_cases",
                                              Path(__file__).parent / "cases" / "current_density" / "cells.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

GATE_MA = 0.01
PERIOD_S = 5.4348e-10  # 1.84 GHz
OVER = "over its limit"
INNER = "net at (1.360, 0.100)"


def write_case(tmp_path, name, currents, order=None, **changes):
    """The case's layout, and a currents file with (drain, source) mA for each finger, left to right."""
    gds = tmp_path / f"{name}.gds"
    positions = cases.write(name, gds)
    fingers = []
    for index, (position, (drain, source)) in enumerate(zip(positions, currents)):
        fingers.append(dict(device=f"X{index}", **position, drain_ma=drain, source_ma=source, gate_ma=GATE_MA))
    if order is not None:
        fingers = [fingers[index] for index in order]
    data = dict(cell=name, corner="tt", unit="mA", netlist="cell.spice", netlist_sha256="0" * 64, fingers=fingers)
    data.update(changes)
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(data))
    return gds, path


def write_waves(tmp_path, name, drains):
    """The case's layout, and a currents file with one period of drain current for each finger, left to right.
    Each source wave is minus its drain wave, and the gate current is constant."""
    gds = tmp_path / f"{name}.gds"
    positions = cases.write(name, gds)
    samples = len(drains[0])
    fingers = []
    for index, (position, drain) in enumerate(zip(positions, drains)):
        source = [-value for value in drain]
        fingers.append(dict(device=f"X{index}", **position, drain_ma=root_mean_square(drain),
                            source_ma=root_mean_square(source), gate_ma=GATE_MA, drain_wave=drain,
                            source_wave=source, gate_wave=[GATE_MA] * samples))
    data = dict(cell=name, corner="tt", unit="mA", netlist="cell.spice", netlist_sha256="0" * 64,
                samples=samples, period_s=PERIOD_S, fingers=fingers)
    path = tmp_path / f"{name}.json"
    path.write_text(json.dumps(data))
    return gds, path


def root_mean_square(values):
    return math.sqrt(sum(value * value for value in values) / len(values))


def edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def run(capsys, gds, currents, *options):
    code = main(["current_density", str(gds), str(currents), *options])
    return code, capsys.readouterr().out.splitlines()


def check(tmp_path, capsys, name, currents, **changes):
    return run(capsys, *write_case(tmp_path, name, currents, **changes))


def carried(lines, net, layer):
    """Current of the least margin cross-section or cut array of a net and layer, in mA."""
    prefix = f"current_density: {net} {layer}: least margin"
    found = [line for line in lines if line.startswith(prefix)]
    assert len(found) == 1, lines
    return float(re.search(r" carr(?:ies|y) ([0-9.]+) mA", found[0]).group(1))


def findings(lines):
    return [line for line in lines if OVER in line]


def balance_line(lines, net):
    found = [line for line in lines if line.startswith(f"current_density: {net}: ") and "imbalance" in line]
    assert len(found) == 1, lines
    return found[0]


# LINE LIMITS

@pytest.mark.parametrize("name, current, passes", [
    ("line_030", 0.61, False),  # 0.30 um Metal2 line, 0.6 mA
    ("line_030", 0.59, True),
    ("line_050", 1.01, False),  # 0.50 um at 2.0 mA/um
    ("line_050", 0.99, True),
])
def test_metal2_line(tmp_path, capsys, name, current, passes):
    code, lines = check(tmp_path, capsys, name, [(current, current)])
    if passes:
        assert code == 0 and lines[-1] == "current_density: PASS" and not findings(lines)
    else:
        width, limit = {"line_030": ("0.300", "0.600"), "line_050": ("0.500", "1.000")}[name]
        assert code == 1 and lines[-1] == "current_density: FAIL (1 findings)"
        assert findings(lines) == [line for line in lines if line.startswith(
            f"current_density: D Metal2: cross-section over its limit, {width} um carries {current:.3f} mA, "
            f"limit {limit} mA")]
        assert len(findings(lines)) == 1


@pytest.mark.parametrize("current, passes", [(0.37, False), (0.35, True)])
def test_narrow_metal1_line(tmp_path, capsys, current, passes):
    # a 0.16 um Metal1 line carries 0.36 mA, the narrow-line limit of Metal1
    code, lines = check(tmp_path, capsys, "metal1_016", [(current, current)])
    if passes:
        assert code == 0 and lines[-1] == "current_density: PASS"
    else:
        assert code == 1 and findings(lines) == [line for line in lines if line.startswith(
            f"current_density: S Metal1: cross-section over its limit, 0.160 um carries {current:.3f} mA, "
            "limit 0.360 mA")]
        assert len(findings(lines)) == 1


def test_line_below_least_width(tmp_path, capsys):
    # 0.18 um of Metal2 at 2.0 mA/um holds 0.36 mA, so 0.30 mA is within the limit
    code, lines = check(tmp_path, capsys, "line_018", [(0.30, 0.30)])
    assert code == 1 and lines[-1] == "current_density: FAIL (1 findings)" and not findings(lines)
    assert lines[-2].startswith("current_density: D Metal2: 0.180 um wide at (1.590, ")
    assert lines[-2].endswith("below the least width of 0.2 um")


@pytest.mark.parametrize("name, passes", [("vias_2", False), ("vias_3", True)])
def test_via_array(tmp_path, capsys, name, passes):
    code, lines = check(tmp_path, capsys, name, [(0.81, 0.81)])
    if passes:
        assert code == 0 and lines[-1] == "current_density: PASS"
        margin = "current_density: D Via1: least margin 1.48, 3 cuts carry 0.810 mA, limit 1.200 mA"
        assert any(line.startswith(margin) for line in lines)
    else:
        assert code == 1 and lines[-1] == "current_density: FAIL (1 findings)"
        assert findings(lines) == ["current_density: D Via1: cut array over its limit, 2 cuts carry 0.810 mA, limit "
                                   "0.800 mA, at (1.585, 0.300) to (1.775, 0.900) um"]


# the left drain line is centred at x = 1.68 um, the right one at x = 4.52 um
@pytest.mark.parametrize("overloaded, order", [(0, None), (1, None), (0, [1, 0]), (1, [1, 0])])
def test_worst_of_two_lines(tmp_path, capsys, overloaded, order):
    currents = [(0.40, 0.40), (0.40, 0.40)]
    currents[overloaded] = (0.61, 0.61)
    code, lines = run(capsys, *write_case(tmp_path, "two_lines", currents, order=order))
    x = ("1.530", "4.370")[overloaded]
    assert code == 1 and lines[-1] == "current_density: FAIL (1 findings)"
    assert len(findings(lines)) == 1
    assert findings(lines)[0].startswith(f"current_density: D Metal2: cross-section over its limit, 0.300 um carries "
                                         f"0.610 mA, limit 0.600 mA, at ({x}, ")
    assert carried(lines, "D", "Metal2") == 0.61


# HAND CALCULATIONS

def test_line_carries_its_drain_current(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, "line_050", [(0.80, 0.80)])
    assert code == 0
    assert carried(lines, "D", "Metal2") == pytest.approx(0.80, abs=0.0005)
    assert carried(lines, "S", "Metal1") == pytest.approx(0.80, abs=0.0005)


def test_parallel_lines_share_by_conductance(tmp_path, capsys):
    # Metal1 0.21 um at 110 mohm/sq beside Metal2 0.30 um at 88 mohm/sq, 40 um long
    total = 0.80
    metal1, metal2 = 0.21 / 0.110, 0.30 / 0.088
    code, lines = check(tmp_path, capsys, "parallel", [(total, total)])
    assert code == 0
    assert carried(lines, "D", "Metal1") == pytest.approx(total * metal1 / (metal1 + metal2), rel=0.03)
    assert carried(lines, "D", "Metal2") == pytest.approx(total * metal2 / (metal1 + metal2), rel=0.03)


# PHASE

# Each finger's 0.6 um drain line carries its own current. The Metal3 line and its 6 Via2 carry the sum of
# both drain currents, which is 2 mA RMS in phase and nothing in antiphase. A file of RMS values cannot tell
# the two apart and takes them in phase.
@pytest.mark.parametrize("drains, shared", [
    (None, 2.0),
    ([[1.0, 1.0], [1.0, 1.0]], 2.0),
    ([[1.0, -1.0], [-1.0, 1.0]], 0.0),
    ([[1.0, 0.0, -1.0, 0.0], [0.0, 1.0, 0.0, -1.0]], 1.0),  # quadrature, 0.707 mA RMS each, sum [1, 1, -1, -1]
])
def test_currents_add_by_phase(tmp_path, capsys, drains, shared):
    if drains is None:
        code, lines = check(tmp_path, capsys, "shared", [(1.0, 1.0), (1.0, 1.0)])
        own = 1.0
    else:
        code, lines = run(capsys, *write_waves(tmp_path, "shared", drains))
        own = root_mean_square(drains[0])
    assert code == 0 and lines[-1] == "current_density: PASS"
    for layer, kind in (("Metal3", "cross-section"), ("Via2", "cut array")):
        if shared:
            assert carried(lines, "D", layer) == pytest.approx(shared, abs=0.0005)
        else:
            assert f"current_density: D {layer}: no current through any {kind}" in lines
    assert carried(lines, "D", "Metal2") == pytest.approx(own, abs=0.0005)
    assert carried(lines, "D", "Cont") == pytest.approx(own, abs=0.0005)


# PINS AND INNER NETS

def test_net_without_pin(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, "no_pin", [(0.5, 0.5)])
    assert code == 1 and lines[-1] == "current_density: FAIL (1 findings)"
    assert lines[-2] == (f"current_density: {INNER}: has no pin, and its imbalance of 0.500 mA RMS is 1.000 of "
                         "the 0.500 mA RMS sum of its absolute injections, above the limit of 0.25")


# The inner net holds a Metal1 pad of 0.64 um x 1.8 um over each finger and 5.574 um2 of Metal2, so 7.878 um2
# in all. Its imbalance leaves through every cell by area. The Via1 over the right finger's source passes that
# finger's current less the share of its Metal1 pad (1.152 / 7.878), and the Metal2 line above it passes the
# current less the share of both its pads (2.304 / 7.878).
#
# The balance rule changed from a 10 % mismatch of the two sides to an RMS ratio of 0.25. With 0.50 mA out
# and r in, the ratio is (r - 0.5) / (r + 0.5), which reaches 0.25 at r = 0.833 mA. The former failing case
# of 0.60 mA now passes, so the cases were moved to either side of the new limit.
@pytest.mark.parametrize("right, passes", [(0.82, True), (0.85, False)])
def test_inner_net(tmp_path, capsys, right, passes):
    # the left finger drains 0.50 mA out of the inner net, the right one sources its current into it
    code, lines = check(tmp_path, capsys, "inner", [(0.50, 0.50), (right, right)])
    if passes:
        assert code == 0 and lines[-1] == "current_density: PASS"
        assert balance_line(lines, INNER) == (f"current_density: {INNER}: inner net, its imbalance of 0.320 mA "
                                              "RMS is 0.242 of the 1.320 mA RMS sum of its absolute injections")
        assert carried(lines, INNER, "Via1") == pytest.approx(0.82 - 0.32 * 1.152 / 7.878, abs=0.0005)
        assert carried(lines, INNER, "Metal2") == pytest.approx(0.82 - 0.32 * 2.304 / 7.878, abs=0.0005)
    else:
        assert code == 1 and lines[-1] == "current_density: FAIL (1 findings)"
        assert lines[-2] == (f"current_density: {INNER}: has no pin, and its imbalance of 0.350 mA RMS is 0.259 "
                             "of the 1.350 mA RMS sum of its absolute injections, above the limit of 0.25")


# The left finger draws a steady 0.5 mA from the inner net, the right one feeds it 0.8 mA and then 0.3 mA, so
# the imbalance is +0.3 and -0.2 mA (0.255 mA RMS) against 1.3 and 0.8 mA of absolute injections (1.079 mA
# RMS). The RMS values alone, 0.500 mA out and 0.604 mA in, would give a ratio of only 0.094. With 0.85 mA
# in the first sample the ratio passes 0.25.
@pytest.mark.parametrize("first, imbalance, ratio, total, passes", [
    (0.80, "0.255", "0.236", "1.079", True),
    (0.85, "0.285", "0.257", "1.110", False),
])
def test_inner_net_waves(tmp_path, capsys, first, imbalance, ratio, total, passes):
    code, lines = run(capsys, *write_waves(tmp_path, "inner", [[0.5, 0.5], [first, 0.3]]))
    figures = (f"imbalance of {imbalance} mA RMS is {ratio} of the {total} mA RMS sum of its absolute "
               "injections")
    if passes:
        assert code == 0 and lines[-1] == "current_density: PASS"
        assert balance_line(lines, INNER) == f"current_density: {INNER}: inner net, its {figures}"
        via = [0.8 - 0.3 * 1.152 / 7.878, 0.3 + 0.2 * 1.152 / 7.878]
        line = [0.8 - 0.3 * 2.304 / 7.878, 0.3 + 0.2 * 2.304 / 7.878]
        assert carried(lines, INNER, "Via1") == pytest.approx(root_mean_square(via), abs=0.0005)
        assert carried(lines, INNER, "Metal2") == pytest.approx(root_mean_square(line), abs=0.0005)
    else:
        assert code == 1 and lines[-1] == "current_density: FAIL (1 findings)"
        assert lines[-2] == (f"current_density: {INNER}: has no pin, and its {figures}, above the limit of 0.25")


def test_pin_out_of_reach(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, "pin_apart", [(0.5, 0.5)])
    assert code == 1 and lines[-1] == "current_density: FAIL (1 findings)"
    assert lines[-2] == ("current_density: D at (1.360, 0.100): carries finger current, but its conductors do not "
                         "reach its Metal2 pin at (1.430, 5.700) to (1.930, 6.000) um")


def test_pin_label_on_another_net(tmp_path, capsys):
    code, lines = check(tmp_path, capsys, "pin_on_source", [(0.5, 0.5)])
    assert code == 1 and "current_density: D,S: labels D, S short on one net" in lines


# CANNOT RUN

def cannot_run(code, lines, says):
    assert code == 1 and lines[-1] == "current_density: FAIL (1 findings)"
    assert len(lines) == 2 and lines[0].startswith("current_density: cannot run: ") and says in lines[0], lines


def test_missing_currents(tmp_path, capsys):
    gds, _ = write_case(tmp_path, "line_030", [(0.5, 0.5)])
    cannot_run(*run(capsys, gds, tmp_path / "absent.json"), "no such currents file")


def test_bad_json(tmp_path, capsys):
    gds, path = write_case(tmp_path, "line_030", [(0.5, 0.5)])
    path.write_text('{"cell": "line_030", "fingers": [')
    cannot_run(*run(capsys, gds, path), "as JSON")


@pytest.mark.parametrize("key", ["source_ma", "drain", "model"])
def test_missing_record_key(tmp_path, capsys, key):
    gds, path = write_case(tmp_path, "line_030", [(0.5, 0.5)])
    data = json.loads(path.read_text())
    del data["fingers"][0][key]
    path.write_text(json.dumps(data))
    cannot_run(*run(capsys, gds, path), f"has no {key}")


@pytest.mark.parametrize("changes, says", [
    (dict(unit="A"), "not mA"),
    (dict(cell="other"), "is for cell 'other'"),
    (dict(fingers=[]), "lists no fingers"),
])
def test_file_fields(tmp_path, capsys, changes, says):
    cannot_run(*check(tmp_path, capsys, "line_030", [(0.5, 0.5)], **changes), says)


def test_missing_file_key(tmp_path, capsys):
    gds, path = write_case(tmp_path, "line_030", [(0.5, 0.5)])
    data = json.loads(path.read_text())
    del data["unit"]
    path.write_text(json.dumps(data))
    cannot_run(*run(capsys, gds, path), "has no unit")


@pytest.mark.parametrize("value, says", [(-0.1, "negative drain_ma"), ("0.5", "is not a number"),
                                         (None, "is not a number")])
def test_bad_current(tmp_path, capsys, value, says):
    gds, path = write_case(tmp_path, "line_030", [(0.5, 0.5)])
    data = json.loads(path.read_text())
    data["fingers"][0]["drain_ma"] = value
    path.write_text(json.dumps(data))
    cannot_run(*run(capsys, gds, path), says)


@pytest.mark.parametrize("change, says", [
    (lambda data: data.update(samples=0), "gives samples 0, not a positive integer"),
    (lambda data: data.update(samples=2.0), "gives samples 2.0, not a positive integer"),
    (lambda data: data.update(samples="2"), "gives samples '2', not a positive integer"),
    (lambda data: data.update(samples=True), "gives samples True, not a positive integer"),
    (lambda data: data.pop("period_s"), "gives samples but no period_s"),
    (lambda data: data.update(period_s=0), "period_s of 0, not a positive time"),
    (lambda data: data.pop("samples"), "has a drain_wave, but line_030.json gives no samples"),
    (lambda data: data["fingers"][0].pop("source_wave"), "has no source_wave"),
    (lambda data: data["fingers"][0].update(drain_wave=[0.5]), "drain_wave holds 1 values, not 2"),
    (lambda data: data["fingers"][0].update(drain_wave=[0.5, 0.5, 0.5]), "drain_wave holds 3 values, not 2"),
    (lambda data: data["fingers"][0].update(gate_wave=0.01), "gate_wave holds no list of values, not 2"),
    (lambda data: data["fingers"][0].update(drain_wave=[0.5, None]), "drain_wave is not a number"),
    (lambda data: data["fingers"][0].update(drain_wave=[0.5, math.nan]), "drain_wave is not a number"),
])
def test_bad_waves(tmp_path, capsys, change, says):
    gds, path = write_waves(tmp_path, "line_030", [[0.5, -0.5]])
    edit(path, change)
    cannot_run(*run(capsys, gds, path), says)


# a wave's RMS must meet its field within 2 %, or within 0.001 mA for a small current
@pytest.mark.parametrize("key, value, passes", [
    ("drain", 0.509, True),
    ("drain", 0.511, False),
    ("gate", GATE_MA + 0.0009, True),
    ("gate", GATE_MA + 0.0011, False),
])
def test_wave_against_its_rms(tmp_path, capsys, key, value, passes):
    gds, path = write_waves(tmp_path, "line_030", [[0.5, -0.5]])
    edit(path, lambda data: data["fingers"][0].update({f"{key}_wave": [value, -value if key == "drain" else value]}))
    code, lines = run(capsys, gds, path)
    if passes:
        assert code == 0 and lines[-1] == "current_density: PASS"
    else:
        cannot_run(code, lines, f"{key}_wave has an RMS of {value:.6g} mA, but {key}_ma is")


def test_gate_without_record(tmp_path, capsys):
    gds, path = write_case(tmp_path, "two_lines", [(0.4, 0.4), (0.4, 0.4)], order=[1])
    cannot_run(*run(capsys, gds, path), "gate at (1.035, 0.000) to (1.165, 2.000) um has no record")


def test_record_without_gate(tmp_path, capsys):
    gds, path = write_case(tmp_path, "line_030", [(0.5, 0.5)])
    data = json.loads(path.read_text())
    data["fingers"].append(dict(data["fingers"][0], device="X9", gate=[20.0, 20.0]))
    path.write_text(json.dumps(data))
    cannot_run(*run(capsys, gds, path), "record X9 at (20.000, 20.000) um lies on 0 gates")


def test_gate_without_current(tmp_path, capsys):
    cannot_run(*check(tmp_path, capsys, "two_lines", [(0.4, 0.4), (0.0, 0.0)]),
               "record X1 of the gate at (5.035, 0.000) to (5.165, 2.000) um carries no drain or source current")


def test_wrong_oxide(tmp_path, capsys):
    gds, path = write_case(tmp_path, "line_030", [(0.5, 0.5)])
    data = json.loads(path.read_text())
    data["fingers"][0]["model"] = "sg13_hv_nmos"
    path.write_text(json.dumps(data))
    cannot_run(*run(capsys, gds, path), "is sg13_hv_nmos, but its gate at (1.035, 0.000) to (1.165, 2.000) um "
                                        "is outside ThickGateOx")


def test_drain_and_source_on_one_side(tmp_path, capsys):
    gds, path = write_case(tmp_path, "line_030", [(0.5, 0.5)])
    data = json.loads(path.read_text())
    data["fingers"][0]["source"] = data["fingers"][0]["drain"]
    path.write_text(json.dumps(data))
    cannot_run(*run(capsys, gds, path), "its drain and source points do not fall on the two sides")


def test_missing_extraction_rules(tmp_path, capsys, monkeypatch):
    gds, path = write_case(tmp_path, "line_030", [(0.5, 0.5)])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    cannot_run(*run(capsys, gds, path), "no Magic extraction rules")


def test_command_line(tmp_path):
    gds, path = write_case(tmp_path, "line_030", [(0.61, 0.61)])
    result = subprocess.run([sys.executable, "-m", "sg13prims.checks", "current_density", str(gds), str(path),
                             "--top", "line_030", "--cell-size", "0.25"], capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout.strip().endswith("current_density: FAIL (1 findings)")
    assert OVER in result.stdout
