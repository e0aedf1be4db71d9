import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from pa_core import refine
from pa_core.measure import well
from pa_core.measure.extracted import NetlistError

CASES = Path(__file__).parent / "cases" / "well"
FEMTO = 1e-15


# LUMPED WIRING
def test_wiring_against_hand_count():
    wiring = well.read_wiring(CASES / "switch.spice")
    expected = {
        ("outp", "x1p"): 80, ("vss", "x1p"): 140, ("outn", "x1n"): 70, ("vss", "x1n"): 140,
        ("outp", "vss"): 1, ("outn", "vss"): 1, ("outn", "outp"): 2, ("outp", "vcas"): 10, ("gp", "x1p"): 3,
    }
    assert set(wiring.capacitance) == set(expected)
    for pair, femto in expected.items():
        assert wiring.capacitance[pair] == pytest.approx(femto * FEMTO, rel=1e-12), pair


def test_straps_against_hand_count():
    straps = well.read_wiring(CASES / "switch.spice").straps
    assert straps["p"] == pytest.approx({"out": 2.2, "node": 1.0, "vss": 2 / 3, "gate": 1.0})
    assert straps["n"] == pytest.approx({"out": 2.2, "node": 0.75, "vss": 0.25, "gate": 0.5})


@pytest.mark.parametrize("name", ["no_value.spice", "stray_net.spice", "missing.spice"])
def test_bad_netlist_fails(name):
    with pytest.raises(NetlistError):
        well.read_wiring(CASES / name)


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    with pytest.raises(NetlistError):
        well.read_wiring(path)


def test_deck_carries_the_wiring():
    text = well.deck(well.Point(), well.read_wiring(CASES / "switch.spice"))
    lines = text.splitlines()
    assert "RSXP cp xp 1" in lines and "RSSN sn 0 0.25" in lines and "RSON outn dn 2.2" in lines
    # outp to x1p lands on the cascode drain and the switch drain, 80 fF at the drawn widths
    assert any(line.split()[1:] == ["dp", "xp", "8e-14"] for line in lines if line.startswith("CW"))
    assert any(line.split()[1:] == ["0", "xn", "1.4e-13"] for line in lines if line.startswith("CW"))


def test_wiring_scales_with_the_widths():
    wiring = well.read_wiring(CASES / "switch.spice")
    scaled = wiring.scaled(switch_width=1000e-6, cascode_width=600e-6)
    assert scaled[("outp", "x1p")] == pytest.approx(80 * FEMTO * 1.25)  # larger of 1.2 and (1.2 + 1.25) / 2
    assert scaled[("vss", "x1n")] == pytest.approx(140 * FEMTO * 1.225)
    assert scaled[("outp", "vcas")] == pytest.approx(10 * FEMTO * 1.2)


# WELL NETWORK OF ONE SIDE
def test_mismatch_raises_the_p_well():
    point = well.Point(mismatch=0.05)
    upper, lower, coupling = point.side("p")
    # 1595.8 ohm * 0.95 is 11.4624 um, 1949.8 ohm * 1.05 is 15.5746 um
    assert upper == pytest.approx(11.4624e-6, abs=1e-10)
    assert lower == pytest.approx(15.5746e-6, abs=1e-10)
    assert coupling == pytest.approx(1.2075e-12)
    assert point.side("n") == (12.08e-6, 14.82e-6, 1.15e-12)


def test_rppd_fit_against_kit_model(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "r.cir").write_text("rppd at res_typ\n.lib cornerRES.lib res_typ\nXR a 0 0 rppd w=2u l=12.08u\n"
                                    "I1 0 a 1m\n.control\nop\nprint v(a)\n.endc\n.end\n")
    shutil.copy(well.spiceinit(), tmp_path / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "r.cir"], cwd=tmp_path, text=True, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    volts = [line.split("=")[1] for line in result.stdout.splitlines() if line.startswith("v(a)")]
    assert volts, result.stdout[-1000:]
    assert float(volts[0]) / 1e-3 == pytest.approx(well.rppd_resistance(12.08e-6), rel=0.005)


def test_rppd_limit_of_the_process_specification():
    # IMRPPD 1.2 mA per um of width
    assert well.rppd_current_limit(2e-6) == pytest.approx(2.4e-3)


# FIGURES
def test_device_peaks_on_a_hand_waveform():
    time = np.linspace(0, 2 * well.PERIOD, 5)
    wave = {"time": time,
            "v(d)": np.array([3.0, 2.0, 1.0, 0.5, 0.5]), "v(c)": np.array([1.2, 1.2, 0.0, 0.1, 0.1]),
            "v(w)": np.array([1.5, 1.4, 0.46, 0.3, 0.3]), "v(vcas)": np.full(5, 1.8), "v(vddh)": np.full(5, 3.3)}
    peaks = well.device_peaks(wave, [("xm2", "sg13_hv_nmos", "d", "vcas", "c", "w")])
    assert peaks["junction"].value == pytest.approx(0.46) and peaks["junction"].where == "xm2 bs"
    assert peaks["hv_bulk"].value == pytest.approx(1.5) and peaks["hv_bulk"].where == "xm2 vdb"
    assert peaks["hv_terminal"].value == pytest.approx(1.8) and peaks["hv_terminal"].where in ("xm2 vgs", "xm2 vds")
    assert peaks["iso_forward"].value == 0.0


def test_missing_node_fails():
    wave = {"time": np.linspace(0, 1e-9, 3), "v(d)": np.zeros(3)}
    with pytest.raises(well.WellError):
        well.device_peaks(wave, [("xm1", "sg13_lv_nmos", "d", "g", "0", "0")])


def test_corner_missing_from_limits_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 27\nparams = {vddh = 3.3}\n')
    with pytest.raises(well.WellError):
        well.corners(path)


# MARGINS JUST PAST EACH LIMIT
AT_LIMIT = {"junction_v": 0.45, "lv_peak_v": 1.58, "hv_bulk_v": 1.58, "hv_terminal_v": 2.98, "iso_forward_v": 0.1,
            "pout_dbm": 11.0, "drain_eff_pct": 45.0, "upper_rms_ma": 1.0, "lower_rms_ma": 2.4, "rppd_limit_ma": 2.4}
PAST = {"junction_v": 0.451, "lv_peak_v": 1.581, "hv_bulk_v": 1.581, "hv_terminal_v": 2.981, "iso_forward_v": 0.101,
        "pout_dbm": 10.99, "drain_eff_pct": 44.99, "lower_rms_ma": 2.401}


def test_margins_hold_at_each_limit():
    assert refine.failures(AT_LIMIT, refine.limits()) == []


@pytest.mark.parametrize("figure", sorted(PAST))
def test_margin_fails_just_past_its_limit(figure):
    figures = dict(AT_LIMIT, **{figure: PAST[figure]})
    expected = "rppd_ma" if figure == "lower_rms_ma" else figure
    assert refine.failures(figures, refine.limits()) == [expected]


def test_missing_or_garbled_figure_fails():
    with pytest.raises(refine.RefineError):
        refine.failures({key: value for key, value in AT_LIMIT.items() if key != "junction_v"}, refine.limits())
    with pytest.raises(refine.RefineError):
        refine.failures(dict(AT_LIMIT, junction_v=float("nan")), refine.limits())


# PICKING THE BEST CANDIDATE
def candidate(number, feasible, objective, worst):
    return refine.Candidate(number, "test", well.Point(), [],
                            {"feasible": feasible, "objective": objective, "worst": worst})


def test_best_feasible_in_both_orders():
    low, high, tempting = candidate(0, True, 50.0, 0.1), candidate(1, True, 52.0, 0.05), candidate(2, False, 60.0, -0.1)
    assert refine.best([low, high, tempting]) is high
    assert refine.best([tempting, high, low]) is high


def test_nearest_to_feasible_in_both_orders():
    far, near = candidate(0, False, 55.0, -0.3), candidate(1, False, 50.0, -0.1)
    assert refine.best([far, near]) is near
    assert refine.best([near, far]) is near


def test_no_candidate_fails():
    with pytest.raises(refine.RefineError):
        refine.best([])


def test_window_edges():
    holds = {1.7: False, 1.725: True, 1.75: True, 1.775: False, 1.8: True}
    assert refine.window_edges(holds) == (1.725, 1.75)
    assert refine.window_edges({1.7: False}) is None


# ONE TRANSIENT
def test_one_transient_with_hand_wiring(tmp_path):
    figures = well.simulate(well.Point(), "tt", tmp_path / "run", well.read_wiring(CASES / "switch.spice"))
    # below the ideal 35.5 mW (15.5 dBm) of pi * VPA into 200 ohm, above the 11 dBm row
    assert 11 < figures["pout_dbm"] < 15.5
    assert 40 < figures["drain_eff_pct"] < 80
    assert 0 < figures["junction_v"] < 1.0 and figures["lower_rms_ma"] > 0
    assert not (tmp_path / "run" / "run.raw").exists()


def test_window_runs_each_mismatch_it_reports(monkeypatch, tmp_path):
    simulated = []

    def fake(point, corner, folder, wiring=None):
        simulated.append((corner, round(point.vcas, 3), point.mismatch))
        return dict(AT_LIMIT, junction_v=0.40 + point.mismatch, pdc_mw=30.0)

    monkeypatch.setattr(well, "simulate", fake)
    runner = refine.Runner(None, jobs=1, label="test")
    rows, holds, edges = refine.window(runner, well.Point(), 1.7, 1.71, 0.01)
    assert sorted(simulated) == sorted((row["corner"], round(row["vcas"], 3), row["mismatch"]) for row in rows)
    assert {row["mismatch"] for row in rows} == {0.05, -0.05}
    # the raised well reaches 0.45 V, exactly the junction budget
    assert edges == (1.7, 1.71)


# BENCH OPTIONS
def test_linear_junction_and_time_step():
    lines = well.deck(well.Point(junction=0.471e-12, steps=512)).splitlines()
    assert "CIWP wp vddh 4.71e-13" in lines and "CIWN wn vddh 4.71e-13" in lines
    assert not [line for line in lines if "isolbox" in line]
    assert ".tran {per/512} {60*per} 0 {per/512}" in lines


@pytest.mark.parametrize("options", [{"junction": -1e-15}, {"junction": 20e-12}, {"steps": 16}])
def test_garbled_bench_option_fails(options):
    with pytest.raises(well.WellError):
        well.deck(well.Point(**options))


# CASCODE FINGERS
def test_finger_diffusion_against_the_kit_formulas():
    # 50 fingers of 10 um: AS 98 pm2, AD 95 pm2, PS 539.6 um, PD 519 um in all
    assert well.finger_diffusion(500e-6, 50) == pytest.approx((1.96e-12, 1.9e-12, 10.792e-6, 10.38e-6))
    # 25 fingers: AS = AD = 49 pm2, PS = PD = 269.8 um
    assert well.finger_diffusion(250e-6, 25) == pytest.approx((1.96e-12, 1.96e-12, 10.792e-6, 10.792e-6))


def test_cascode_gate_resistance_is_that_of_the_drawn_fingers(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    cascode = [line for line in well.deck(well.Point()).splitlines() if line.startswith("XM2P")]
    fingers = len(cascode)
    assert fingers == 500 / well.Point().cascode_width / 1e6 * well.finger_counts(800, 500)[1]
    (tmp_path / "g.cir").write_text("\n".join([
        "cascode gate resistance", ".lib cornerMOShv.lib mos_tt",
        "VD outp 0 0.3", "VS xp 0 0.1", "VB wp 0 0", "VG vcas 0 1.8 AC 1", "VR one 0 1.8 AC 1",
        *cascode, f"XONE outp one xp wp sg13_hv_nmos w={500 / fingers:g}u l=0.45u ng=1",
        ".control", "ac lin 1 1.84e9 1.84e9", "print real(-1/i(vg)) real(-1/i(vr))", ".endc", ".end", ""]))
    shutil.copy(well.spiceinit(), tmp_path / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "g.cir"], cwd=tmp_path, text=True, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    found = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in result.stdout.splitlines()
             if line.startswith("real(")}
    assert len(found) == 2, result.stdout[-1000:]
    # the fingers in parallel, each the kit's one-finger gate; one instance of ng=50 reads about 36 ohm
    assert found["real(-1/i(vg))"] == pytest.approx(found["real(-1/i(vr))"] / fingers, rel=0.05)
    assert found["real(-1/i(vg))"] < 3.0
