import re
import shutil

import numpy as np
import pytest

from pa_core import sizing
from pa_core.measure.simulator import ngspice
from pa_core.sizing import SizingError

CASES = sizing.ROOT / "tests/cases/sizing"


# THESIS EQUATIONS

def test_eq10_and_eq11_at_the_thesis_point():
    # Section 3.3 of the thesis: Cs = 1.167 pF at 1.845 GHz gives L/2 = 1.205 nH and C = 2.503 pF.
    half = sizing.half_inductance(1.167e-12, f0=1.845e9)
    assert half == pytest.approx(1.205e-9, rel=2e-3)
    assert sizing.tank_capacitance(2 * half, 1.167e-12, f0=1.845e9) == pytest.approx(2.503e-12, rel=2e-3)


def test_eq10_and_loaded_q_by_hand_at_500_ff():
    # w0 = 1.15611e10 rad/s, (2.3 w0)^2 = 7.0706e20, L/2 = 1/(7.0706e20 * 0.5e-12) = 2.8286 nH,
    # Q_L = 200 / (w0 * 5.6572 nH) = 3.058
    tank = sizing.tank(0.5e-12)
    assert tank["inductance"] / 2 == pytest.approx(2.8286e-9, rel=1e-3)
    assert tank["loaded_q"] == pytest.approx(3.058, rel=1e-3)
    # C = 1/(w0^2 * 5.6572 nH) - 0.25 pF = 1.3225 - 0.25 pF
    assert tank["capacitance"] == pytest.approx(1.0725e-12, rel=2e-3)


def test_eq11_leaves_no_capacitor_on_a_large_drain():
    # 1/(w0^2 * 12 nH) = 0.6235 pF, below Cs/2 = 0.75 pF
    tank = sizing.tank(1.5e-12, inductance=12e-9)
    assert tank["capacitance"] == pytest.approx(-0.1265e-12, abs=1e-15)
    assert not tank["capacitor"]
    assert tank["unloaded_q"] == pytest.approx(30.0)


def test_eq9_by_hand():
    assert sizing.on_resistance(2.0, 1.2, 0.5) == pytest.approx(1 / 1.4)
    with pytest.raises(SizingError, match="VGS - VT"):
        sizing.on_resistance(2.0, 0.5, 0.5)


def test_unloaded_q_counts_the_capacitor_share():
    # C = Cs/2: half the circulating current in the capacitor, 1/Q_U = 1/30 + 0.5/30
    assert sizing.unloaded_q(0.25e-12, 0.5e-12) == pytest.approx(20.0)
    assert sizing.unloaded_q(0.0, 0.5e-12) == pytest.approx(30.0)


@pytest.mark.parametrize("value", [None, "0.5p", float("nan"), float("inf"), -1e-12, 0.0, True])
def test_missing_or_garbled_capacitance_fails(value):
    with pytest.raises(SizingError, match="Cs"):
        sizing.half_inductance(value)
    with pytest.raises(SizingError, match="Cs"):
        sizing.tank(value)


def test_best_of_two_in_both_orders():
    low, high = dict(name="low", eff=51.0), dict(name="high", eff=52.1)
    assert sizing.best([low, high], key=lambda c: c["eff"])["name"] == "high"
    assert sizing.best([high, low], key=lambda c: c["eff"])["name"] == "high"
    with pytest.raises(SizingError):
        sizing.best([], key=lambda c: c["eff"])


def test_swing_mean_by_hand():
    # C falls linearly from 0.6 to 0.2 pF over 0 to 4 V: 0.4 pF of charge over swing
    assert sizing.swing_mean([0, 1, 2, 4], [0.6, 0.5, 0.4, 0.2]) == pytest.approx(0.4)
    with pytest.raises(SizingError, match="garbled"):
        sizing.swing_mean([0, 2, 1], [0.6, 0.4, 0.5])
    with pytest.raises(SizingError, match="garbled"):
        sizing.swing_mean([0], [0.6])


def test_worse_side_in_both_orders():
    assert sizing.worse_side({"cs_p": 0.36e-12, "cs_n": 0.37e-12}) == 0.37e-12
    assert sizing.worse_side({"cs_p": 0.37e-12, "cs_n": 0.36e-12}) == 0.37e-12
    with pytest.raises(SizingError):
        sizing.worse_side({"cs_p": 0.36e-12})


def test_linear_parameters_of_a_hand_made_sweep():
    gate = np.arange(0, 1.4, 0.005)
    conductance = np.clip(1.5 * (gate - 0.45 - sizing.DRAIN_BIAS / 2), 0, None)
    beta, vt = sizing.linear_parameters(gate, conductance)
    assert beta == pytest.approx(1.5, rel=1e-6)
    assert vt == pytest.approx(0.45, abs=1e-6)
    with pytest.raises(SizingError, match="garbled"):
        sizing.linear_parameters(gate[:2], conductance[:2])


def test_well_capacitance_by_hand():
    # 1 pF coupling in series with 1 pF of junction, the divider open: 0.5 pF
    point = dict(coupling_pf=1.0, junction_pf=1.0, source_kohm=1e9, ground_kohm=1e9)
    assert sizing.well_capacitance(point) == pytest.approx(0.5e-12, rel=1e-6)
    with pytest.raises(SizingError, match="coupling"):
        sizing.well_capacitance(dict(point, coupling_pf=-1))


# INPUT FILES

def test_capacitance_log_missing_or_garbled_fails():
    assert sizing.parse_capacitances("cs_p = 3.6e-13\ncs_n = 3.7e-13\n") == {"cs_p": 3.6e-13, "cs_n": 3.7e-13}
    with pytest.raises(SizingError, match="cs_n"):
        sizing.parse_capacitances("cs_p = 3.6e-13\n")
    with pytest.raises(SizingError, match="cs_n"):
        sizing.parse_capacitances("cs_p = 3.6e-13\ncs_n = -1e-13\n")
    with pytest.raises(SizingError):
        sizing.parse_capacitances("cs_p = 3.6e-13\ncs_n = nan\n")


def test_point_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(SizingError, match="no refined point"):
        sizing.refined_point(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[point\ncoupling_pf = 1.15\n")
    with pytest.raises(SizingError, match="garbled"):
        sizing.refined_point(garbled)
    short = tmp_path / "short.toml"
    short.write_text("[point]\ncoupling_pf = 1.15\n")
    with pytest.raises(SizingError, match="switch_width_um"):
        sizing.refined_point(short)
    good = (sizing.ROOT / "tests/cases/sizing/point.toml").read_text()
    assert sizing.refined_point(CASES / "point.toml")["tank_pf"] == 0
    for old, new, name in (("tank_pf = 0", "tank_pf = -0.1", "tank_pf"),
                           ("upper_rppd_um = [2, 11.42]", "upper_rppd_um = [2]", "upper_rppd_um"),
                           ("vcas_target_v = 1.738", 'vcas_target_v = "1.738"', "vcas_target_v")):
        broken = tmp_path / f"{name}.toml"
        broken.write_text(good.replace(old, new))
        with pytest.raises(SizingError, match=name):
            sizing.refined_point(broken)


def test_ports_of_a_cell_the_bench_cannot_tie_fail(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt pa_switch OUTP OUTN GP GN VCAS VSS VDDH\n.ends\n")
    with pytest.raises(SizingError, match="VDDH"):
        sizing.subckt_ports(netlist)
    with pytest.raises(SizingError, match="no netlist"):
        sizing.subckt_ports(tmp_path / "none.spice")


# DEVICE INSTANCES

def test_instances_of_a_hand_made_netlist():
    text = """.subckt cell A B VSS
XM1 A B VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4
XM2 A B VSS VSS sg13_hv_nmos w=10u l=0.45u
XR1 A B VSS rppd w=2u l=12.08u
XC1 A VSS cap_cmim w=27.7u l=27.7u
R1 A n1 0.12
C1 n1 VSS 1.5f
C2 A VSS 0.3f
.ends
"""
    assert sizing.device_instances(text) == dict(devices=7, resistors=1, capacitors=2)


def test_instances_of_an_unknown_line_fail():
    with pytest.raises(SizingError, match="line 2"):
        sizing.device_instances(".subckt cell A\nXU1 A inner_cell\n.ends\n")
    with pytest.raises(SizingError, match="line 1"):
        sizing.device_instances("L1 A B 1n\n")


def test_budget_counts_the_drawn_netlists(tmp_path):
    for cell, line in (("pa_switch", "XM A B C C sg13_lv_nmos w=800u l=0.13u ng=80"),
                       ("pa_driver", "XM A B C C sg13_lv_pmos w=2u l=0.13u ng=1"),
                       ("pa_bias", "XC A B cap_cmim w=20u l=20u")):
        (tmp_path / f"{cell}.spice").write_text(line + "\n")
    found = sizing.budget(tmp_path)
    assert found["total_schematic"] == 80 + 1 + 1 + 6
    (tmp_path / "pa_bias.spice").unlink()
    with pytest.raises(SizingError, match="pa_bias"):
        sizing.budget(tmp_path)


# SIMULATIONS

def test_drain_capacitance_of_a_hand_made_cell(tmp_path):
    # 0.30 pF from OUTP and 0.32 pF from OUTN to VSS, 0.05 pF between them: under antiphase drive each side sees
    # its own plus twice the coupling
    corner = sizing.corners()["tt"]
    found = sizing.drain_capacitance(tmp_path / "run", CASES / "two_caps.spice", corner, vcas=1.8)
    assert found["cs_p"] == pytest.approx(0.40e-12, rel=1e-3)
    assert found["cs_n"] == pytest.approx(0.42e-12, rel=1e-3)
    assert sizing.worse_side(found) == pytest.approx(0.42e-12, rel=1e-3)


def test_well_junction_against_the_linear_capacitor_of_the_plan(tmp_path):
    # The plan puts 501 fF in place of the study's 16 um by 62 um isolbox at the well's mean reverse bias at tt.
    corner = sizing.corners()["tt"]
    found = sizing.junction_capacitance(tmp_path / "junction", corner, 0.6, corner["vddh"], 16.0, 62.0)
    assert found == pytest.approx(0.501e-12, rel=0.15)


def test_on_resistance_eq9_beside_the_dc_run(tmp_path):
    # eq. (9) with the fitted VT and beta and the DC conductance are two readings of one device; a factor of 2 in
    # either shows here
    corner = sizing.corners()["tt"]
    device = dict(model="sg13_lv_nmos", width_um=20.0, length_um=0.13, finger_um=10.0)
    result = sizing.on_state(tmp_path / "dc", device, corner, 1.2)
    assert 0.3 < result["vt_v"] < 0.7
    assert result["eq9_ohm"] == pytest.approx(result["dc_ohm"], rel=0.15)
    # 800 um is 40 times as wide: about 1 ohm at tt
    assert 20 < result["dc_ohm"] < 60


TANK_DECK = """linear tank driven at f0 for the tank bound
.param w0={w0} lhalf={lhalf} c={c} cs={cs} q=30 rload=200
IDRV 0 p AC 1m
IRET n 0 AC 1m
LP 0 lp {{lhalf}}
RLP lp p {{w0*lhalf/q}}
LN 0 ln {{lhalf}}
RLN ln n {{w0*lhalf/q}}
CT p ct {{c}}
RCT ct n {{1/(w0*c*q)}}
CSP p 0 {{cs}}
CSN n 0 {{cs}}
RL p n {{rload}}
.control
set num_threads=1
set numdgt=10
ac lin 1 {f0} {f0}
let load = mag(v(p)-v(n))^2/(2*200)
let tankloss = mag(v(p)-v(lp))^2/(2*{rl}) + mag(v(n)-v(ln))^2/(2*{rl}) + mag(v(ct)-v(n))^2/(2*{rc})
print load tankloss
quit
.endc
.end
"""


def test_tank_bound_against_the_losses_of_a_simulation(tmp_path):
    cs = 0.5e-12
    tank = sizing.tank(cs)
    w0 = sizing.omega()
    lhalf = tank["inductance"] / 2
    shutil.copy(sizing.spiceinit(), tmp_path / ".spiceinit")
    (tmp_path / "tank.sp").write_text(TANK_DECK.format(
        w0=w0, lhalf=lhalf, c=tank["capacitance"], cs=cs, f0=sizing.F0, rl=w0 * lhalf / 30,
        rc=1 / (w0 * tank["capacitance"] * 30)))
    log, _ = ngspice(tmp_path, "tank.sp")
    values = dict(re.findall(r"^\s*(load|tankloss)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE))
    load, loss = float(values["load"]), float(values["tankloss"])
    simulated = load / (load + loss)

    # Q_L = 3.058 and Q_U = 16.56 here: the load takes Q_U/(Q_U + Q_L) = 84.4 % of the power, and the first-order
    # bound 1 - Q_L/Q_U = 81.5 % lies below it
    assert simulated == pytest.approx(tank["efficiency"], abs=0.002)
    assert simulated == pytest.approx(0.8443, abs=0.002)
    assert tank["bound"] == pytest.approx(0.8154, abs=0.002)
    assert tank["bound"] < simulated


# FINGERS

def test_finger_choices_of_800_um_in_two_units():
    # 400 um per unit: 20 fingers of 20 um, 25 of 16 um, 32 of 12.5 um, 40 of 10 um; 21 fingers are off the grid
    assert sizing.finger_choices(800)[:5] == [20.0, 16.0, 12.5, 10.0, 8.0]
    assert sizing.finger_choices(500)[:3] == [12.5, 10.0, 6.25]
    assert min(sizing.finger_choices(500)) >= 0.3


def refusing(switch_max, cascode_max):
    from sg13prims.quantities import ParamError

    def build(switch_finger, cascode_finger):
        if switch_finger > switch_max or cascode_finger > cascode_max:
            raise ParamError(f"line current along a {max(switch_finger, cascode_finger)} um finger")
        return switch_finger, cascode_finger
    return build


def test_fewest_fingers_the_builder_accepts():
    assert sizing.widest_fingers(refusing(10, 12.5), 800, 500) == (10.0, 12.5)
    assert sizing.widest_fingers(refusing(12.5, 10), 800, 500) == (12.5, 10.0)
    assert sizing.widest_fingers(refusing(20, 20), 800, 500) == (20.0, 12.5)
    with pytest.raises(SizingError, match="line current"):
        sizing.widest_fingers(refusing(0.1, 0.1), 800, 500)
