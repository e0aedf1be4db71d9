import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from pa_core.cells import SIZING, pa_driver
from pa_core.measure import driver as bench
from pa_core.measure import gate
from pa_core.measure.bench import CYCLES, PERIOD
from pa_core.measure.driver import DriverError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "driver"
RUNS = ROOT / "build" / "tests"
PS = 1e-12


def write_raw(path, vectors, flags="real", plots=1, cut=0):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: synthetic", "Date: none", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = "time" if name == "time" else "current" if name.startswith("i(") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")
    header = ("\n".join(lines) + "\nBinary:\n").encode()
    data = np.column_stack([vectors[name] for name in names]).astype("<f8").tobytes()
    blob = (header + data) * plots
    path.write_bytes(blob[:len(blob) - cut])
    return path


def saved_case():
    table = np.loadtxt(CASES / "crossing.txt")
    return {"time": table[:, 0] * PS, "v(gp)": table[:, 1], "v(gn)": table[:, 2]}


# RAW FILE

def test_raw_file_reads_back(tmp_path):
    wave = saved_case()
    read = bench.read_raw(write_raw(tmp_path / "good.raw", wave))
    assert sorted(read) == sorted(wave)
    assert np.array_equal(read["v(gn)"], wave["v(gn)"])


@pytest.mark.parametrize("changes, words", [
    (dict(flags="complex"), "complex data"),
    (dict(flags="real complex"), "complex data"),
    (dict(plots=2), "more than one plot"),
    (dict(cut=8), "cut short"),
])
def test_raw_file_that_is_not_one_whole_real_plot_fails(tmp_path, changes, words):
    path = write_raw(tmp_path / "bad.raw", saved_case(), **changes)
    with pytest.raises(DriverError, match=words):
        bench.read_raw(path)


def test_missing_or_garbled_raw_file_fails(tmp_path):
    with pytest.raises(DriverError, match="no raw file"):
        bench.read_raw(tmp_path / "absent.raw")
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n0 0\n")
    with pytest.raises(DriverError, match="no binary raw file"):
        bench.read_raw(text)
    good = write_raw(tmp_path / "good.raw", saved_case()).read_bytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(good.replace(b"\t1\tv(gp)\tvoltage", b"\tv(gp) voltage"))
    with pytest.raises(DriverError, match="garbled variable line"):
        bench.read_raw(garbled)
    flagless = tmp_path / "flagless.raw"
    flagless.write_bytes(good.replace(b"Flags: real\n", b""))
    with pytest.raises(DriverError, match="no Flags line"):
        bench.read_raw(flagless)


# SAVED WAVEFORM BY HAND

def test_saved_crossings_by_hand(tmp_path):
    # GP = 0.012 V/ps * t meets GN = 1.4 V - 0.02 V/ps * t at 43.75 ps and 0.525 V: -6.25 % of 1.2 V.
    # From 340 ps GP = 1.0 V - t'/60 ps meets GN = 0.9 V + 0.3 V * t'/60 ps at t' = 4.615 ps, 0.9231 V: +26.92 %.
    wave = bench.read_raw(write_raw(tmp_path / "case.raw", saved_case()))
    offsets = bench.crossing_offsets(wave["time"], wave["v(gp)"], wave["v(gn)"], 1.2)
    assert list(offsets) == pytest.approx([-6.25, 26.923], abs=1e-3)
    assert bench.worst_crossing(offsets) == pytest.approx(-6.25, abs=1e-6)


def test_saved_crossings_reversed_in_time_keep_the_worst():
    # played backwards the +26.92 % crossing comes first, and -6.25 % must still be the figure
    wave = saved_case()
    time = wave["time"][-1] - wave["time"][::-1]
    offsets = bench.crossing_offsets(time, wave["v(gp)"][::-1], wave["v(gn)"][::-1], 1.2)
    assert list(offsets) == pytest.approx([26.923, -6.25], abs=1e-3)
    assert bench.worst_crossing(offsets) == pytest.approx(-6.25, abs=1e-6)


@pytest.mark.parametrize("node, direction, expected_ps", [
    ("v(gp)", 1, 80.0),   # 0.12 V at 10 ps, 1.08 V at 90 ps
    ("v(gp)", -1, 56.8),  # 1.08 V at 336 ps, 0.12 V at 392.8 ps
    ("v(gn)", -1, 48.0),  # 1.08 V at 16 ps, 0.12 V at 64 ps
    ("v(gn)", 1, 70.0),   # 0.12 V at 306 ps, 1.08 V at 376 ps
])
def test_saved_edges_by_hand(node, direction, expected_ps):
    wave = saved_case()
    edges = bench.edge_times(wave["time"], wave[node], 1.2, direction)
    assert edges / PS == pytest.approx([expected_ps], abs=1e-6)


# WORST OF SEVERAL

@pytest.mark.parametrize("offsets, expected", [
    ([1.0, -2.0], -2.0), ([-2.0, 1.0], -2.0),
    ([1.0, 3.0], 3.0), ([3.0, 1.0], 3.0),
    ([-0.5, 6.0], -0.5), ([6.0, -0.5], -0.5),
])
def test_worst_crossing_in_both_orders(offsets, expected):
    assert bench.worst_crossing(offsets) == expected


@pytest.mark.parametrize("values, expected", [([2.0, -5.0], -5.0), ([-5.0, 2.0], -5.0), ([4.0, -1.0], 4.0),
                                              ([-1.0, 4.0], 4.0)])
def test_worst_magnitude_in_both_orders(values, expected):
    assert bench.worst_magnitude(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(DriverError):
        bench.worst_crossing([])
    with pytest.raises(DriverError):
        bench.worst_magnitude([])


@pytest.mark.parametrize("first, second, node, value", [
    ((-0.1, 1.2), (-0.3, 1.2), "b", 0.3),
    ((-0.3, 1.2), (-0.1, 1.2), "a", 0.3),
    ((0.0, 1.4), (0.0, 1.25), "a", 0.2),
    ((0.0, 1.25), (0.0, 1.4), "b", 0.2),
    ((-0.05, 1.2), (0.0, 1.35), "b", 0.15),
    ((0.0, 1.35), (-0.05, 1.2), "a", 0.15),
])
def test_junction_forward_in_both_orders(first, second, node, value):
    wave = {"v(a)": np.array(first), "v(b)": np.array(second)}
    assert bench.junction_forward(wave, ["a", "b"], 0.0, 1.2) == (pytest.approx(value), node)


def test_junction_inside_the_rails_reads_zero():
    wave = {"v(a)": np.array([0.0, 1.2]), "v(b)": np.array([0.1, 1.1])}
    assert bench.junction_forward(wave, ["a", "b"], 0.0, 1.2)[0] == 0.0


def test_junction_on_a_missing_node_fails():
    with pytest.raises(DriverError, match="no vector v\\(c\\)"):
        bench.junction_forward({"v(a)": np.zeros(2)}, ["a", "c"], 0.0, 1.2)


# SYNTHETIC RUN

def trapezoids(time, start, rise, fall, rail=1.2, late_rise=0.0, late_fall=0.0):
    """Trapezoid per cycle rising at start and falling half a period later; odd cycles shift by late_*."""
    cycle = np.floor((time - start) / PERIOD)
    phase = time - start - cycle * PERIOD
    odd = (cycle % 2).astype(bool)
    rise_at = np.where(odd, late_rise, 0.0)
    fall_at = PERIOD / 2 + np.where(odd, late_fall, 0.0)
    up = np.clip((phase - rise_at) / rise, 0, 1)
    down = np.clip((phase - fall_at) / fall, 0, 1)
    return rail * (up - down)


def grid():
    steps = np.arange(0, CYCLES * PERIOD, 0.25 * PS)
    return np.append(steps, CYCLES * PERIOD)


def synthetic(skew=0.0, rise=80 * PS, fall=50 * PS, **late):
    time = grid()
    gp = trapezoids(time, 0.0, rise, fall, **late)
    gn = trapezoids(time, PERIOD / 2 + skew, rise, fall, **late)
    gp_inner = np.where(np.abs(time - 45.3 * PERIOD) < 2 * PS, -0.1, 0.6)
    return {"time": time, "v(gp)": gp + np.where(np.abs(time - 50.3 * PERIOD) < 2 * PS, 0.2, 0.0),
            "v(gn)": gn, "v(xdrv.gp1)": gp_inner, "v(xdrv.gn1)": np.full_like(time, 0.6),
            "v(vddd)": np.full_like(time, 1.2), "i(vddd)": np.full_like(time, -5e-3),
            "i(vgp)": 4e-3 * np.sin(2 * np.pi * time / PERIOD), "i(vgn)": np.full_like(time, -3e-3)}


def test_figures_of_a_synthetic_run_by_hand():
    rows, node = bench.figures(synthetic(skew=2 * PS), 1.2, ["GP1", "GP", "GN1", "GN"])
    rows = dict(rows)
    # 10 to 90 % of a linear 80 ps edge is 64 ps, of a 50 ps edge 40 ps
    assert rows["gp_rise_ps"] == pytest.approx(64, abs=0.01)
    assert rows["gn_fall_ps"] == pytest.approx(40, abs=0.01)
    # GN is 2 ps late. Rising GP meets falling GN where t / 80 = 1 - (t - 2) / 50, at 32 ps and 0.4 of the rail.
    # Falling GP meets rising GN where 1 - t / 50 = (t - 2) / 80, at 410 / 13 ps and 4.8 / 13 of the rail,
    # which is the worse: 100 * (4.8 / 13 - 0.5) = -13.077 %.
    assert rows["crossing_error_pct"] == pytest.approx(-13.077, abs=0.01)
    assert rows["crossing_least_pct"] == pytest.approx(-13.077, abs=0.01)
    assert rows["drive_skew_ps"] == pytest.approx(2.0, abs=0.01)
    assert rows["driver_power_mw"] == pytest.approx(6.0)
    assert rows["gate_current_p_ma"] == pytest.approx(4 / np.sqrt(2), rel=1e-3)
    assert rows["gate_current_n_ma"] == pytest.approx(3.0)
    assert (rows["junction_forward_v"], node) == (pytest.approx(0.2), "gp")


@pytest.mark.parametrize("late", [dict(late_rise=3 * PS, late_fall=-5 * PS), dict(late_rise=-5 * PS, late_fall=3 * PS)])
def test_skew_picks_the_largest_lag_in_both_orders(late):
    time = grid()
    gp = trapezoids(time, 0.0, 80 * PS, 50 * PS)
    gn = trapezoids(time, PERIOD / 2, 80 * PS, 50 * PS, **late)
    lags = bench.skews(time, gp, gn, 1.2)
    assert bench.worst_magnitude(lags) / PS == pytest.approx(-5.0, abs=0.01)


@pytest.mark.parametrize("rises", [(60, 80), (80, 60)])
def test_edge_figure_is_the_slowest_edge_in_both_orders(rises):
    time = grid()
    even = trapezoids(time, 0.0, rises[0] * PS, 50 * PS)
    odd = trapezoids(time, 0.0, rises[1] * PS, 50 * PS)
    cycle = np.floor(time / PERIOD) % 2
    wave = np.where(cycle == 0, even, odd)
    assert bench.edge_times(time, wave, 1.2, 1).max() / PS == pytest.approx(0.8 * 80, abs=0.01)


def test_missing_vector_or_short_run_fails():
    wave = synthetic()
    del wave["i(vgn)"]
    with pytest.raises(DriverError, match="no vector i\\(vgn\\)"):
        bench.figures(wave, 1.2, ["GP1", "GP", "GN1", "GN"])
    short = {key: values[: len(values) // 2] for key, values in synthetic().items()}
    with pytest.raises(DriverError, match="stopped"):
        bench.figures(short, 1.2, ["GP1", "GP", "GN1", "GN"])


def test_flat_gate_has_no_edge():
    time = grid()
    with pytest.raises(DriverError, match="no whole rising edge"):
        bench.edge_times(time, np.full_like(time, 0.5), 1.2, 1)
    with pytest.raises(DriverError, match="never cross"):
        bench.crossing_offsets(time, np.zeros_like(time), np.full_like(time, 1.2), 1.2)


# DECK AND CORNERS

def test_corners_come_from_the_limits():
    table = bench.corners()
    assert table["tt"] == dict(process="tt", vdd=1.2, temp=27)
    assert table["ss_hot"] == dict(process="ss", vdd=1.08, temp=85)
    assert table["ff_cold"] == dict(process="ff", vdd=1.32, temp=-40)


def test_deck_is_rendered_at_a_corner():
    text = bench.render(bench.DECK.read_text(), bench.corners()["ss_hot"])
    for line in (".lib cornerMOSlv.lib mos_ss", ".lib cornerMOShv.lib mos_ss", ".temp 85", ".param vddd=1.08"):
        assert line in text.splitlines()
    assert text.splitlines()[0] == bench.DECK.read_text().splitlines()[0]


def test_deck_without_a_corner_line_fails():
    text = bench.DECK.read_text().replace(".temp 27\n", "")
    with pytest.raises(DriverError, match="temp"):
        bench.render(text, bench.corners()["tt"])


def test_stage_nets_of_an_extracted_netlist():
    # Magic writes drain and source in either order and one node per terminal, NET__labelNxtM
    text = (CASES / "extracted_driver.spice").read_text()
    assert bench.stage_nets_of(text) == ["gp1", "GP"]


def test_stage_nets_of_a_schematic_netlist():
    text = (".subckt pa_driver INP INN GP GN VDDD VSS\n"
            "XP1N GP1 INP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1\n"
            "XP1P GP1 INP VDDD VDDD sg13_lv_pmos w=4u l=0.13u ng=1\n"
            "XP2N GP GP1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1\n.ends\n")
    assert bench.stage_nets_of(text) == ["GP1", "GP"]


def test_stage_nets_of_a_garbled_netlist_fail():
    with pytest.raises(DriverError, match="no pa_driver subcircuit"):
        bench.stage_nets_of("* nothing here\n")
    with pytest.raises(DriverError, match="no driver device"):
        bench.stage_nets_of(".subckt pa_driver INP INN GP GN VDDD VSS\nR1 a b 1\n.ends\n")


def test_run_on_a_broken_driver_netlist_fails():
    switch = ROOT / "build" / "spice" / "pa_switch.spice"
    with pytest.raises(DriverError, match="ngspice"):
        bench.run("tt", RUNS / "driver_broken", CASES / "garbled_driver.spice", switch)
    with pytest.raises(DriverError, match="no corner nokit"):
        bench.run("nokit", RUNS / "driver_broken", CASES / "garbled_driver.spice", switch)


# GENERATOR

@pytest.mark.parametrize("results, expected", [
    ([(1.5, 2.9), (1.625, 3.9), (1.75, 4.96)], (1.625, 3.9)),
    ([(1.75, 4.96), (1.625, 3.9), (1.5, 2.9)], (1.625, 3.9)),
    ([(1.625, 3.1), (1.75, 4.95)], (1.625, 3.1)),
    ([(1.75, 4.95), (1.625, 3.1)], (1.625, 3.1)),
])
def test_search_picks_the_ratio_nearest_the_target_in_both_orders(results, expected):
    # 3.1 % lies 0.9 from the 4 % target and 4.95 % lies 0.95 from it
    assert gate.choose(results) == expected


def test_search_with_no_ratio_inside_the_band_fails():
    with pytest.raises(DriverError, match="no searched last-stage ratio"):
        gate.choose([(1.375, 1.9), (1.5, 2.95), (1.75, 5.05)])


@pytest.mark.parametrize("amplitudes", [(2e-3, 5e-3), (5e-3, 2e-3)])
def test_design_currents_take_the_worse_side_in_both_orders(amplitudes):
    time = grid()
    wave = {"time": time}
    for side, amplitude in zip("pn", amplitudes):
        sine = amplitude * np.sin(2 * np.pi * time / PERIOD)
        for name in ("vd", "vg"):
            for device in "np":
                wave[f"i(v.xdrv.{name}_{side}1{device})"] = sine if device == "n" else -0.5 * sine
    stages = gate.design_currents(wave, SimpleNamespace(stages=1))
    # the worse side has 5 mA peak: 3.536 mA RMS in the NMOS, half that in the PMOS, and their sum at the output
    assert stages[0]["nmos"] == pytest.approx(5 / np.sqrt(2), rel=1e-3)
    assert stages[0]["pmos_gate"] == pytest.approx(2.5 / np.sqrt(2), rel=1e-3)
    assert stages[0]["output"] == pytest.approx(2.5 / np.sqrt(2), rel=1e-3)


def test_probed_netlist_keeps_every_device():
    driver = pa_driver()
    text = gate.probed(driver)
    devices = [line for line in text.splitlines() if line.startswith("X")]
    sources = [line for line in text.splitlines() if line.startswith("V")]
    assert len(devices) == len(driver.devices()) and len(sources) == 2 * len(devices)
    assert all(line.endswith(" 0") for line in sources)


@pytest.mark.parametrize("skew", [2 * PS, -2 * PS])
def test_crossings_above_mid_rail_give_worst_and_least_in_both_orders(skew):
    # Rising edges of 50 ps and falling ones of 80 ps, GN 2 ps off. One crossing lies where t / 50 = 1 - (t - 2) / 80,
    # at 0.6308 of the rail (+13.077 %), the other where 1 - t / 80 = (t - 2) / 50, at 0.6 (+10 %). A negative skew
    # swaps which edge pair gives which.
    rows, _ = bench.figures(synthetic(skew=skew, rise=50 * PS, fall=80 * PS), 1.2, ["GP1", "GP", "GN1", "GN"])
    rows = dict(rows)
    assert rows["crossing_error_pct"] == pytest.approx(13.077, abs=0.01)
    assert rows["crossing_least_pct"] == pytest.approx(10.0, abs=0.01)


# SIMULATION AT TT

@pytest.fixture(scope="module")
def tt_run():
    driver = ROOT / "build" / "spice" / "pa_driver.spice"
    switch = ROOT / "build" / "spice" / "pa_switch.spice"
    rows, node = bench.run("tt", RUNS / "driver_tt", driver, switch)
    return dict(rows), node


def test_tt_crossing_lies_above_mid_rail(tt_run):
    rows, _ = tt_run
    assert 3.0 <= rows["crossing_error_pct"] <= 5.0
    assert 0.0 <= rows["crossing_least_pct"] <= rows["crossing_error_pct"]
    recorded = tomllib.loads(SIZING.read_text())["taper"]["crossing_pct"]
    assert rows["crossing_error_pct"] == pytest.approx(recorded, abs=0.05)


def test_tt_supply_power_against_the_gate_charge(tt_run):
    # both chains charge the switch gate and every stage input once per cycle: 2 * C * V^2 * f, before crowbar
    load = tomllib.loads(SIZING.read_text())["load"]
    driver = pa_driver()
    inputs = load["input_capacitance_ff"] * 1e-15 * sum(driver.fanout ** index for index in range(driver.stages))
    switched = 2 * (load["load_capacitance_pf"] * 1e-12 + inputs) * 1.2 ** 2 * 1.84e9
    rows, _ = tt_run
    assert 1.0 <= rows["driver_power_mw"] / (1e3 * switched) <= 1.3


def test_tt_gate_current_against_the_gate_charge(tt_run):
    # RMS is at least the mean of |i|, which is twice the gate charge per period
    charge = tomllib.loads(SIZING.read_text())["load"]["gate_charge_pc"] * 1e-12
    rows, _ = tt_run
    for side in "pn":
        assert 1.0 <= rows[f"gate_current_{side}_ma"] / (1e3 * 2 * charge / PERIOD) <= 3.0


def test_tt_edges_skew_and_junctions(tt_run):
    rows, node = tt_run
    for name in ("gp_rise_ps", "gp_fall_ps", "gn_rise_ps", "gn_fall_ps"):
        assert 20 < rows[name] < PERIOD / 4 / PS
    assert rows["gp_rise_ps"] == pytest.approx(rows["gn_rise_ps"], abs=0.1)
    assert abs(rows["drive_skew_ps"]) < 0.5
    assert 0 <= rows["junction_forward_v"] < 0.5
    assert node.split(".")[-1].upper() in pa_driver().stage_nets()
