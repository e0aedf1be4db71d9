import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pa_core.measure import currents, driver, simulator
from pa_core.measure.currents import CurrentsError
from pa_core.measure.extracted import NetlistError, parse_netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "currents"


def fingers(netlist="cell.spice", records="cell.res.ext"):
    return currents.match_fingers(parse_netlist((CASES / netlist).read_text()), currents.read_records(CASES / records))


def records_with(tmp_path, old, new):
    text = (CASES / "cell.res.ext").read_text()
    assert old in text
    path = tmp_path / "case.res.ext"
    path.write_text(text.replace(old, new))
    return path


# RECORD FILE AND DEVICE MAPPING

def test_records_are_read():
    records = currents.read_records(CASES / "cell.res.ext")
    assert records.unit == 0.005
    assert len(records.nodes) == 8 and records.nodes["label16x.t2"] == (283, 600)
    assert [record.substrate for record in records.devices] == ["label16x.t10", "label16x.t11", "label16x.t12"]
    assert records.devices[1].gate == "label7x.t0" and records.devices[1].terminals == ("a_1_2.t9", "label16x.t2")


def test_devices_map_to_their_records():
    found = [(finger.device.name, finger.drain, finger.source) for finger in fingers()]
    assert found == [("XA", "a_1_2.t0", "label13x.t1"), ("XB", "a_1_2.t9", "label16x.t2"),
                     ("XC", "label16x.t2", "a_1_2.t3")]


def test_positions_in_um():
    records = currents.read_records(CASES / "cell.res.ext")
    found = fingers()
    sides = {finger.device.name: ((finger.drain, "d"), (finger.source, "s")) for finger in found}
    rows = currents.finger_rows(found, records, {(name, terminal): 1e-3 for name in ("XA", "XB", "XC")
                                                 for terminal in "dgs"}, sides)
    assert [(row["gate"], row["drain"], row["source"]) for row in rows] == [
        ([0.81, 4.0], [1.0, 5.0], [0.17, 5.0]),
        ([1.15, 2.0], [1.0, 3.0], [1.415, 3.0]),
        ([1.64, 2.0], [1.415, 3.0], [1.83, 3.0])]
    assert rows[0]["drain_ma"] == 1.0 and rows[0]["model"] == "sg13_hv_nmos"


def test_device_without_record_fails():
    with pytest.raises(NetlistError, match="XD has no record"):
        fingers(netlist="no_record.spice")


def test_record_with_other_terminals_fails():
    with pytest.raises(NetlistError, match="XA: d net_x__a_1_2t0 and s OUTP__label13xt1 are not the record terminals"):
        fingers(records="mismatch.res.ext")


def test_garbled_record_line_fails():
    with pytest.raises(NetlistError, match="garbled.res.ext line 14: cannot read"):
        fingers(records="garbled.res.ext")


def test_missing_record_file_fails(tmp_path):
    with pytest.raises(NetlistError, match="missing"):
        currents.read_records(tmp_path / "absent.res.ext")


@pytest.mark.parametrize("old, new, words", [
    ('"label7x.t0" 26 0 "label16x.t2"', '"label6x.t0" 26 0 "label16x.t2"', "XC: gate GP__label7xt0 is not"),
    ("sg13_hv_nmos 162", "sg13_lv_nmos 162", "XA is sg13_hv_nmos but its record is sg13_lv_nmos"),
    ('"label16x.t12" "label7x.t0"', '"label16x.t11" "label7x.t0"', "two records share the substrate node"),
    ("scale 1000 1 0.5\n", "", "no scale line"),
    ('rnode "a_1_2.t9" 0 10.5 200 600 0\n', "", "XB: no rnode for terminal a_1_2.t9"),
    ('rnode "a_1_2.t3"', 'rnode "a_1_2.t3" 0 10.5 366 600 0\nrnode "a_1_2.t3"', "second rnode a_1_2.t3"),
    ("resist \"a_1_2.t0\" \"a_1_2.t9\" 4.5", "resist \"a_1_2.t0\" \"a_1_2.t9\" four", "line 11: cannot read"),
    ('rnode "label16x.t2"', 'rnode "label16x.t2', "line 7: cannot read"),
    ("scale", "fet nmos 1 2\nscale", "line 1: cannot read"),
])
def test_bad_records_fail(tmp_path, old, new, words):
    path = records_with(tmp_path, old, new)
    with pytest.raises(NetlistError, match=words):
        currents.match_fingers(parse_netlist((CASES / "cell.spice").read_text()), currents.read_records(path))


def test_record_without_device_fails(tmp_path):
    extra = ('device msubckt sg13_lv_nmos 426 400 427 401  "label16x.t14" "label7x.t0" 26 0 "label16x.t2" 2000 '
             '76000,2076 "a_1_2.t3" 2000 76000,2076\n')
    path = tmp_path / "case.res.ext"
    path.write_text((CASES / "cell.res.ext").read_text() + extra)
    with pytest.raises(NetlistError, match="1 records match no device, the first with substrate label16x.t14"):
        currents.match_fingers(parse_netlist((CASES / "cell.spice").read_text()), currents.read_records(path))


def test_bare_net_node_needs_an_unnamed_record_node():
    text = (CASES / "cell.spice").read_text().replace("R2 net_x net_x__a_1_2t3 2", "R2 net_x net_x__a_1_2t9 2")
    with pytest.raises(NetlistError, match="XB: d net_x and s VSS__label16xt2 are not the record terminals"):
        currents.match_fingers(parse_netlist(text), currents.read_records(CASES / "cell.res.ext"))


def test_record_node_on_two_nets_fails():
    text = (CASES / "cell.spice").read_text().replace("C0 OUTP VSS 1f", "R9 OUTP OUTP__label16xt12 1\nC0 OUTP VSS 1f")
    with pytest.raises(NetlistError, match="record node label16x is on nets OUTP and VSS"):
        currents.match_fingers(parse_netlist(text), currents.read_records(CASES / "cell.res.ext"))


# METERED NETLIST

def test_metered_netlist():
    text = (CASES / "two.spice").read_text()
    metered, meters = currents.meter(text, parse_netlist(text))
    assert metered == (CASES / "two_metered.spice").read_text()
    assert meters == [("X1", "d"), ("X1", "g"), ("X1", "s"), ("X2", "d"), ("X2", "g"), ("X2", "s")]
    assert currents.save_list("xdut", meters[:2]) == (".save i(v.xdut.vx1_d)\n.save v(xdut.x1_d)\n"
                                                      ".save i(v.xdut.vx1_g)\n")


def test_drain_is_the_terminal_at_the_higher_mean_voltage():
    # Magic writes d and s in either order: XA has its d at 0.9 V over an s at 0.2 V, XB the other way round
    class Device:
        def __init__(self, name):
            self.name = name

    class Finger:
        def __init__(self, name):
            self.device, self.drain, self.source = Device(name), name + ".d", name + ".s"

    means = {("XA", "d"): 0.9, ("XA", "s"): 0.2, ("XB", "d"): 0.2, ("XB", "s"): 0.9}
    sides = currents.orient([Finger("XA"), Finger("XB")], means)
    assert sides == {"XA": (("XA.d", "d"), ("XA.s", "s")), "XB": (("XB.s", "s"), ("XB.d", "d"))}
    with pytest.raises(CurrentsError, match="XA: its d and s terminals average 0.5 V and 0.5005 V"):
        currents.orient([Finger("XA")], {("XA", "d"): 0.5, ("XA", "s"): 0.5005})


def test_meter_node_taken_fails():
    text = (CASES / "two.spice").read_text().replace("R1 VSS VSS__s 1", "R1 VSS X2_s 1")
    with pytest.raises(NetlistError, match="meter node X2_s is already a node of pair"):
        currents.meter(text, parse_netlist(text))


def test_other_device_fails():
    text = (CASES / "two.spice").read_text().replace("sg13_hv_nmos", "sg13_hv_pmos")
    with pytest.raises(NetlistError, match="X1 is no finger"):
        currents.meter(text, parse_netlist(text))


# DECK

def test_deck_at_a_corner():
    deck = currents.corner_deck(currents.DECK.read_text(), driver.corners()["ff_cold"])
    lines = deck.splitlines()
    for line in (".lib cornerMOSlv.lib mos_ff", ".lib cornerMOShv.lib mos_ff", ".temp -40", ".param vdd=1.32"):
        assert lines.count(line) == 1
    assert ".lib cornerMOSlv.lib mos_tt" not in lines
    assert currents.instance_of(deck, "pa_switch") == "xdut"


def test_deck_without_temperature_fails():
    deck = currents.DECK.read_text().replace(".temp 27\n", "")
    with pytest.raises(CurrentsError, match="one line matching"):
        currents.corner_deck(deck, driver.corners()["tt"])


# RMS OVER WHOLE CYCLES

PERIOD = 1e-6


def uniform(cycles, points=1024):
    return np.arange(cycles * points + 1) * PERIOD / points


def test_sine_rms():
    time = uniform(5)
    grid = currents.window(time, PERIOD, cycles=5, kept=3)
    assert currents.rms(time, 3e-3 * np.sin(2 * np.pi * time / PERIOD), grid) == pytest.approx(2.1213203e-3, rel=1e-7)


def test_half_period_square_rms():
    time = uniform(5)
    square = np.where(np.arange(time.size) % 1024 < 512, 2e-3, 0.0)
    grid = currents.window(time, PERIOD, cycles=5, kept=3)
    assert currents.rms(time, square, grid) == pytest.approx(1.4142136e-3, rel=1e-7)


def test_mean_period_of_a_settled_and_a_growing_signal():
    # a settled sine keeps its samples; a ramp of 1 mA per cycle over the kept cycles 3, 4 and 5 averages to the
    # ramp of cycle 4
    time = uniform(5, points=4)
    grid = currents.window(time, PERIOD, cycles=5, kept=3, points=4)
    sine = np.sin(2 * np.pi * time / PERIOD)
    assert currents.period_wave(time, sine, grid, 4) == pytest.approx([0, 1, 0, -1], abs=1e-12)
    ramp = time / PERIOD
    assert currents.period_wave(time, ramp, grid, 4) == pytest.approx([3.0, 3.25, 3.5, 3.75])


def test_run_stopped_early_fails():
    with pytest.raises(CurrentsError, match="stopped at"):
        currents.window(uniform(4), PERIOD, cycles=5, kept=3)


def test_missing_vector_fails():
    time = uniform(5)
    with pytest.raises(CurrentsError, match="holds no i\\(v.xdut.vx1_d\\)"):
        currents.meter_rms({"time": time}, ["i(v.xdut.vx1_d)"], currents.window(time, PERIOD, cycles=5, kept=3))


def test_ngspice_meter(tmp_path):
    shutil.copy(CASES / "sine.sp", tmp_path / "sine.sp")
    simulator.ngspice(tmp_path, "sine.sp", timeout=60)
    wave = simulator.read_raw(tmp_path / "sine.raw", axis="time")
    grid = currents.window(wave["time"], PERIOD, cycles=5, kept=3)
    found = currents.meter_rms(wave, ["i(vmeter)"], grid)
    assert found["i(vmeter)"] == pytest.approx(2e-3 / math.sqrt(2), rel=1e-4)


# COMMAND LINE

def run_cli(tmp_path, records="cell.res.ext", deck=None):
    report = tmp_path / "currents.json"
    command = [sys.executable, "-m", "pa_core.measure.currents", str(CASES / "cell.spice"),
               "--positions", str(CASES / records), "--driver", str(CASES / "driver.spice"),
               "--run", str(tmp_path / "run"), "--out", str(report)]
    if deck:
        command += ["--deck", str(deck)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    return result, report


def test_small_cell_report(tmp_path):
    result, report = run_cli(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert printed["finger_max_sg13_hv_nmos_device"] == "XA" and printed["line_max_sg13_lv_nmos_node"] == "label16x.t2"
    found = json.loads(report.read_text())
    assert (found["cell"], found["corner"], found["unit"], found["vpa_v"]) == ("pa_switch", "tt", "mA", 1.2)
    assert found["netlist"] == str((CASES / "cell.spice").resolve()) and len(found["netlist_sha256"]) == 64
    assert found["command"].startswith("python3 -m pa_core.measure.currents " + str(CASES / "cell.spice"))
    # XA has its d on the switch node and XC its d on VSS, so both are turned round: each drain is the terminal
    # nearer the output
    assert [(row["device"], row["model"], row["drain"]) for row in found["fingers"]] == [
        ("XA", "sg13_hv_nmos", [0.17, 5.0]), ("XB", "sg13_lv_nmos", [1.0, 3.0]), ("XC", "sg13_lv_nmos", [1.83, 3.0])]
    assert all(row[key] > 0 for row in found["fingers"] for key in ("drain_ma", "source_ma", "gate_ma"))
    assert found["samples"] == 128 and found["period_s"] == pytest.approx(1 / 1.84e9)
    for row in found["fingers"]:
        for key in ("drain", "source", "gate"):
            wave = np.array(row[key + "_wave"])
            assert wave.size == 128
            assert math.sqrt(np.mean(wave ** 2)) == pytest.approx(row[key + "_ma"], rel=0.02, abs=1e-3)


def test_run_stopped_early_leaves_no_report(tmp_path):
    text = currents.DECK.read_text()
    assert "{60*per} 0" in text
    deck = tmp_path / "short.sp"
    deck.write_text(text.replace("{60*per} 0", "{30*per} 0"))
    result, report = run_cli(tmp_path, deck=deck)
    assert result.returncode == 2 and "stopped at" in result.stderr and not report.exists()


def test_failed_run_leaves_no_report(tmp_path):
    (tmp_path / "currents.json").write_text(json.dumps({"cell": "pa_switch"}))
    result, report = run_cli(tmp_path, records="garbled.res.ext")
    assert result.returncode == 2 and "cannot read" in result.stderr
    assert not report.exists() and not (tmp_path / "run").exists()
