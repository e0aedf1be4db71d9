import argparse
import math
import re
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np

from pa_core.measure.simulator import (SimulationError, corner_libraries, corner_table, ngspice, read_raw,
                                       spiceinit)

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
LIMITS = ROOT / "signoff/pa_core.limits.toml"
POINT = HERE / "well_point.toml"
OUT = HERE / "sizing.toml"
DRIVER = HERE / "driver_sizing.toml"
BIAS = HERE / "bias_stack.toml"
BOX_UM = (16.0, 62.0)  # isolbox of the cascode bulk study, until the well is drawn

F0 = 1.84e9
LOAD = 200.0           # ohm, across the outputs
PART_Q = 30.0          # each tank part, by its series resistor
STRETCH = 2.3          # eq. (10)
BUDGET = 400           # device instances of the signed-off block
DESIGN_CORNER = "ss_hot"

# The refined point sets the widths and the builder the fingers.
SWITCH = dict(model="sg13_lv_nmos", length_um=0.13)
CASCODE = dict(model="sg13_hv_nmos", length_um=0.45)
UNITS = 2          # units per side of the switching pair
FINGER_MAX = 20.0  # um, SwitchPair finger limit


class SizingError(ValueError):
    pass


# THESIS EQUATIONS (section 3.3)

def omega(f0=F0):
    return 2 * math.pi * f0


def positive(name, value):
    """A finite, positive number, or SizingError naming the input."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SizingError(f"{name} = {value!r} is not a number")
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name} = {value!r} must be finite and above zero")
    return float(value)


def on_resistance(beta, vgs, vt):
    """Eq. (9): Ron = 1 / (un·Cox·(W/L)·(VGS - VT)), with beta = un·Cox·W/L in A/V^2."""
    overdrive = positive("VGS - VT", vgs - vt)
    return 1 / (positive("beta", beta) * overdrive)


def half_inductance(cs, f0=F0):
    """Eq. (10): L/2 = 1 / ((2.3·w0)^2·Cs), Cs the drain capacitance of one side in F."""
    return 1 / ((STRETCH * omega(f0)) ** 2 * positive("Cs", cs))


def tank_capacitance(inductance, cs, f0=F0):
    """Eq. (11) for C, with L the whole differential inductance (twice L/2). Negative means no capacitor."""
    return 1 / (omega(f0) ** 2 * positive("L", inductance)) - positive("Cs", cs) / 2


def loaded_q(inductance, load=LOAD, f0=F0):
    return positive("R", load) / (omega(f0) * positive("L", inductance))


def unloaded_q(capacitance, cs, q_inductor=PART_Q, q_capacitor=PART_Q):
    """1/Q_U = 1/Q_ind + (C/(C + Cs/2))/Q_cap: the capacitor carries its share of the circulating current."""
    share = max(capacitance, 0.0) / (max(capacitance, 0.0) + positive("Cs", cs) / 2)
    return 1 / (1 / positive("Q_ind", q_inductor) + share / positive("Q_cap", q_capacitor))


def tank_bound(inductance, capacitance, cs, load=LOAD, f0=F0, q_inductor=PART_Q, q_capacitor=PART_Q):
    """Tank efficiency bound 1 - Q_L/Q_U."""
    return 1 - loaded_q(inductance, load, f0) / unloaded_q(capacitance, cs, q_inductor, q_capacitor)


def tank_efficiency(inductance, capacitance, cs, load=LOAD, f0=F0, q_inductor=PART_Q, q_capacitor=PART_Q):
    """Load share of the power into the tank at resonance, Q_U/(Q_U + Q_L); 1 - Q_L/Q_U is its first-order form
    and lies below it."""
    ratio = loaded_q(inductance, load, f0) / unloaded_q(capacitance, cs, q_inductor, q_capacitor)
    return 1 / (1 + ratio)


def tank(cs, inductance=None, f0=F0, load=LOAD):
    """Tank from eq. (10) and (11), or from a given inductance with eq. (11) alone."""
    if inductance is None:
        inductance = 2 * half_inductance(cs, f0)
    capacitance = tank_capacitance(inductance, cs, f0)
    return dict(inductance=inductance, capacitance=capacitance, capacitor=capacitance > 0,
                loaded_q=loaded_q(inductance, load, f0), unloaded_q=unloaded_q(capacitance, cs),
                bound=tank_bound(inductance, capacitance, cs, load, f0),
                efficiency=tank_efficiency(inductance, capacitance, cs, load, f0))


def best(candidates, key):
    """The candidate with the greatest key; a tie keeps the first."""
    candidates = list(candidates)
    if not candidates:
        raise SizingError("no candidate to choose from")
    chosen = candidates[0]
    for candidate in candidates[1:]:
        if key(candidate) > key(chosen):
            chosen = candidate
    return chosen


# CORNERS

def corners(path=LIMITS):
    return corner_table(path, SizingError)


def corner_lines(corner):
    return "\n".join(corner_libraries(corner) + [f".temp {corner['temp']:g}"])


def fresh(folder):
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit(SizingError), folder / ".spiceinit")
    return folder


# ON-RESISTANCE FROM A DC RUN
# A 10 mV drain bias keeps the device in its linear region. VT and beta come from the linear extrapolation at the
# greatest slope of the conductance, so eq. (9) is the thesis model with measured parameters, and the DC conductance
# at the operating gate voltage stands beside it.
DRAIN_BIAS = 0.01
DC_DECK = """on-state {model} for eq. (9)
{corners}
.param SWSOA=0
VD d 0 {drain}
VG g 0 0
XM d g 0 0 {model} w={width}u l={length}u ng={fingers}
.dc VG 0 {vmax} 0.005
.control
set num_threads=1
set filetype=binary
run
write dc.raw v(g) i(vd)
quit
.endc
.end
"""


def device_fingers(device):
    fingers = device["width_um"] / device["finger_um"]
    if abs(fingers - round(fingers)) > 1e-6:
        raise SizingError(f"{device['width_um']} um is no whole number of {device['finger_um']} um fingers")
    return int(round(fingers))


def dc_conductance(folder, device, corner, vmax):
    folder = fresh(folder)
    (folder / "dc.sp").write_text(DC_DECK.format(model=device["model"], corners=corner_lines(corner),
                                                 drain=DRAIN_BIAS, width=device["width_um"],
                                                 length=device["length_um"], fingers=device_fingers(device),
                                                 vmax=vmax))
    ngspice(folder, "dc.sp", SizingError)
    wave = read_raw(folder / "dc.raw", error=SizingError)
    gate = next((wave[name] for name in ("v(g)", "v-sweep", "v(v-sweep)") if name in wave), None)
    current = wave.get("i(vd)")
    if gate is None or current is None:
        raise SizingError(f"{folder / 'dc.raw'} holds no gate voltage or drain current")
    return gate, -current / DRAIN_BIAS


def linear_parameters(gate, conductance):
    """VT and beta from the greatest slope of g(VGS) = beta·(VGS - VT - VDS/2)."""
    gate, conductance = np.asarray(gate, float), np.asarray(conductance, float)
    if gate.size < 3 or gate.shape != conductance.shape or not np.all(np.isfinite(conductance)):
        raise SizingError("conductance sweep is garbled")
    slope = np.gradient(conductance, gate)
    index = int(np.argmax(slope))
    beta = positive("beta", float(slope[index]))
    vt = float(gate[index] - conductance[index] / beta - DRAIN_BIAS / 2)
    return beta, vt


def on_state(folder, device, corner, vgs):
    gate, conductance = dc_conductance(folder, device, corner, vmax=max(vgs + 0.2, 1.4))
    beta, vt = linear_parameters(gate, conductance)
    measured = 1 / positive("DC conductance", float(np.interp(vgs, gate, conductance)))
    return dict(vgs_v=vgs, vt_v=vt, beta_a_per_v2=beta, eq9_ohm=on_resistance(beta, vgs, vt), dc_ohm=measured)


# DRAIN CAPACITANCE FROM THE EXTRACTED SWITCH
# Both gates low, the outputs at VPA, and an AC source in antiphase on OUTP and OUTN, so the capacitance between
# the outputs counts twice as it does under the switching drive. The cell's ports are read from its netlist.
AC_DECK = """drain capacitance of the off-state core under differential drive
{corners}
.include {netlist}
.param vpa={vpa} vcas={vcas} vddd={vddd}
VOP outp 0 DC {{vpa}} AC 1
VON outn 0 DC {{vpa}} AC 1 180
VCAS vcas 0 {{vcas}}
VDDD vddd 0 {{vddd}}
VGP gp 0 0
VGN gn 0 0
X {ports} {cell}
.control
set num_threads=1
set numdgt=10
ac lin 1 {f0} {f0}
let cs_p = imag(-i(vop))/(2*pi*{f0})
let cs_n = imag(i(von))/(2*pi*{f0})
print cs_p cs_n
quit
.endc
.end
"""
PORT_NETS = {"OUTP": "outp", "OUTN": "outn", "GP": "gp", "GN": "gn", "VCAS": "vcas", "VSS": "0", "VDDD": "vddd"}
NUMBER_LINE = re.compile(r"^\s*(cs_[pn])\s*=\s*([-+0-9.eE]+)\s*$", re.MULTILINE)


def subckt_ports(netlist, cell="pa_switch"):
    text = Path(netlist).read_text() if Path(netlist).is_file() else None
    if text is None:
        raise SizingError(f"no netlist {netlist}")
    match = re.search(rf"^\.subckt\s+{cell}\s+(.*)$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SizingError(f"{netlist} holds no subcircuit {cell}")
    ports = match.group(1).split()
    unknown = [port for port in ports if port.upper() not in PORT_NETS]
    if unknown:
        raise SizingError(f"{netlist}: {cell} has ports the drain bench cannot tie: {' '.join(unknown)}")
    return [PORT_NETS[port.upper()] for port in ports]


def parse_capacitances(log):
    found = dict(NUMBER_LINE.findall(log))
    if set(found) != {"cs_p", "cs_n"}:
        raise SizingError("the AC run printed no cs_p and cs_n")
    values = {key: float(value) for key, value in found.items()}
    for key, value in values.items():
        positive(key, value)
    return values


def drain_capacitance(folder, netlist, corner, vcas, cell="pa_switch", drain=None):
    folder = fresh(folder)
    shutil.copy(netlist, folder / "cell.spice")
    drain = corner["vpa"] if drain is None else drain
    deck = AC_DECK.format(corners=corner_lines(corner), netlist="cell.spice", vpa=drain, vcas=vcas,
                          vddd=corner["vdd"], ports=" ".join(subckt_ports(netlist, cell)), cell=cell, f0=F0)
    (folder / "ac.sp").write_text(deck)
    log, _ = ngspice(folder, "ac.sp", SizingError)
    return parse_capacitances(log)


def swing_mean(voltages, capacitances):
    """Charge over swing, the mean of C(V) over the drain voltages (trapezoids)."""
    voltages, capacitances = np.asarray(voltages, float), np.asarray(capacitances, float)
    if voltages.size < 2 or voltages.shape != capacitances.shape or np.any(np.diff(voltages) <= 0):
        raise SizingError("drain sweep is garbled")
    charge = np.sum((capacitances[1:] + capacitances[:-1]) / 2 * np.diff(voltages))
    return float(charge / (voltages[-1] - voltages[0]))


def worse_side(drains):
    if set(drains) != {"cs_p", "cs_n"}:
        raise SizingError(f"drain capacitance of both sides needed, got {', '.join(sorted(drains)) or 'none'}")
    return max(drains["cs_p"], drains["cs_n"])


def well_capacitance(point, f0=F0):
    """Series of the coupling MIM and the well junction: the well network as seen from one drain, with the cascode
    source at AC ground and the divider in parallel with the junction."""
    coupling = positive("coupling", point["coupling_pf"] * 1e-12)
    junction = positive("well junction", point["junction_pf"] * 1e-12)
    conductance = 1 / positive("well to source", point["source_kohm"] * 1e3) + 1 / positive(
        "well to VSS", point["ground_kohm"] * 1e3)
    well = complex(conductance, omega(f0) * junction)
    admittance = 1 / (1 / complex(0, omega(f0) * coupling) + 1 / well)
    return admittance.imag / omega(f0)


# DEVICE INSTANCES
# A multi-finger device of a schematic netlist extracts as one instance per finger.
KIT_DEVICE = re.compile(r"^(sg13_(lv|hv)_(nmos|pmos)|rppd|rsil|rhigh|cap_cmim|cap_rfcmim|isolbox|dantenna|dpantenna|"
                        r"schottky_nbl1|ptap1|ntap1)$")


def device_instances(text):
    """Device instances and wiring elements of a flat netlist."""
    counts = dict(devices=0, resistors=0, capacitors=0)
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line[0] in "*.+":
            continue
        letter = line[0].upper()
        if letter == "R":
            counts["resistors"] += 1
        elif letter == "C":
            counts["capacitors"] += 1
        elif letter == "X":
            tokens = line.split()
            names = [token for token in tokens[1:] if "=" not in token]
            if len(names) < 2 or not KIT_DEVICE.match(names[-1].lower()):
                raise SizingError(f"line {number} is no kit device: {line[:80]}")
            fingers = re.search(r"\bng=(\d+)\b", line, re.IGNORECASE)
            counts["devices"] += int(fingers.group(1)) if fingers else 1
        else:
            raise SizingError(f"line {number} is neither a kit device nor wiring: {line[:80]}")
    return counts


def cell_instances(folder, cells=("pa_switch", "pa_driver", "pa_bias")):
    found = {}
    for cell in cells:
        path = Path(folder) / f"{cell}.spice"
        if not path.is_file():
            raise SizingError(f"no netlist {path}")
        found[cell] = device_instances(path.read_text())["devices"]
    return found


# FINGERS
# The fewest fingers whose lines the SwitchPair builder accepts: a wider finger carries more current along its
# source and drain lines, and the builder refuses a line or an exit over the kit's current density.

def finger_choices(width, units=UNITS, finger_max=FINGER_MAX):
    """Finger widths on the 0.01 um grid that split the width into whole fingers per unit, widest first."""
    choices = []
    per_unit = max(1, math.ceil(width / units / finger_max - 1e-9))
    while width * 100 / (units * per_unit) >= 30 - 1e-6:
        hundredths = width * 100 / (units * per_unit)
        if abs(hundredths - round(hundredths)) < 1e-6:
            choices.append(round(hundredths) / 100)
        per_unit += 1
    return choices


def widest_fingers(build, switch_width, cascode_width, limit=400):
    """The pair of finger widths with the fewest fingers in all that the builder accepts."""
    from sg13prims.quantities import ParamError

    pairs = sorted(((switch_width / switch + cascode_width / cascode, switch, cascode)
                    for switch in finger_choices(switch_width) for cascode in finger_choices(cascode_width)),
                   key=lambda pair: (round(pair[0], 6), -pair[1]))
    refusals = []
    for _, switch, cascode in pairs[:limit]:
        try:
            build(switch_finger=switch, cascode_finger=cascode)
            return switch, cascode
        except ParamError as error:
            refusals.append(f"{switch:g} and {cascode:g} um: {error}")
    raise SizingError(f"no finger pair of the first {limit} builds: " + "; ".join(refusals[:3]))


# REFINED POINT

def refined_point(path=POINT):
    """The point of python3 -m pa_core.refine, checked for every value the sizing reads."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no refined point {path}, run python3 -m pa_core.refine")
    try:
        point = tomllib.loads(path.read_text()).get("point", {})
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path} is garbled: {error}")
    for key in ("switch_width_um", "cascode_width_um", "coupling_pf", "upper_rppd_ohm_typ", "lower_rppd_ohm_typ",
                "tank_nh", "vcas_target_v"):
        positive(f"{path.name} {key}", point.get(key))
    for key in ("upper_rppd_um", "lower_rppd_um", "vcas_window_v"):
        pair = point.get(key)
        if not isinstance(pair, list) or len(pair) != 2:
            raise SizingError(f"{path.name} {key} = {pair!r} is no pair")
        for value in pair:
            positive(f"{path.name} {key}", value)
    capacitance = point.get("tank_pf")
    if isinstance(capacitance, bool) or not isinstance(capacitance, (int, float)) or capacitance < 0:
        raise SizingError(f"{path.name} tank_pf = {capacitance!r} is no number of 0 pF or more")
    return point


# WELL JUNCTION
# The p-well to nBuLay and ring junction of the kit's isolbox, at the reverse bias of the well's DC level below
# VDDH. The drawn well size follows in the layout issue; the study's box stands in until then.
JUNCTION_DECK = """well junction of the isolated p-well at its reverse bias
{corners}
VW well 0 DC {well} AC 1
VR ring 0 DC {ring}
XI well ring 0 isolbox w={width}u l={length}u
.control
set num_threads=1
set numdgt=10
ac lin 1 {f0} {f0}
let cj = imag(-i(vw))/(2*pi*{f0})
print cj
quit
.endc
.end
"""


def junction_capacitance(folder, corner, well, ring, width_um, length_um):
    folder = fresh(folder)
    (folder / "junction.sp").write_text(JUNCTION_DECK.format(corners=corner_lines(corner), well=well, ring=ring,
                                                             width=width_um, length=length_um, f0=F0))
    log, _ = ngspice(folder, "junction.sp", SizingError)
    found = re.findall(r"^\s*cj\s*=\s*([-+0-9.eE]+)\s*$", log, re.MULTILINE)
    if len(found) != 1:
        raise SizingError("the junction run printed no cj")
    return positive("well junction", float(found[0]))


# FILE

def render(result):
    lines = [f"# generated by python3 -m pa_core.sizing from {POINT.name}, the extracted pa_switch and DC runs "
             "of the kit models; rerun it rather than edit", ""]
    for section, values in result.items():
        lines.append(f"[{section}]")
        for key, value in values.items():
            if isinstance(value, str):
                lines.append(f'{key} = "{value}"')
            elif isinstance(value, bool):
                lines.append(f"{key} = {'true' if value else 'false'}")
            elif isinstance(value, int):
                lines.append(f"{key} = {value}")
            else:
                lines.append(f"{key} = {value:.6g}")
        lines.append("")
    return "\n".join(lines)


WELL_DEVICES = 6  # per side one coupling MIM and two rppd


def budget(views, extracted=None):
    schematic = cell_instances(views)
    result = {f"{cell}_schematic": count for cell, count in schematic.items()}
    result["well_network"] = WELL_DEVICES
    result["total_schematic"] = sum(schematic.values()) + WELL_DEVICES
    if extracted:
        drawn = cell_instances(extracted)
        result.update({f"{cell}_extracted": count for cell, count in drawn.items()})
        result["total_extracted"] = sum(drawn.values()) + WELL_DEVICES
    result["limit"] = BUDGET
    return result


def switch_builder(switch_width, cascode_width):
    from pa_core import cells

    def build(switch_finger, cascode_finger):
        return cells.switch_pair(switch_width, cascode_width, switch_finger, cascode_finger)
    return build


def size(switch_netlist, run, point_path=POINT, views="build/spice", extracted=None):
    table = corners()
    corner = table[DESIGN_CORNER]
    point = refined_point(point_path)
    vcas = point["vcas_target_v"]
    widths = point["switch_width_um"], point["cascode_width_um"]
    switch_finger, cascode_finger = widest_fingers(switch_builder(*widths), *widths)
    switch = dict(SWITCH, width_um=widths[0], finger_um=switch_finger)
    cascode = dict(CASCODE, width_um=widths[1], finger_um=cascode_finger)

    run = Path(run)
    lv = on_state(run / "dc_switch", switch, corner, corner["vdd"])
    hv = on_state(run / "dc_cascode", cascode, corner, vcas)
    drains = drain_capacitance(run / "ac", switch_netlist, corner, vcas)
    cs_cell = worse_side(drains)

    # The drain swings from near 0 V to about pi times VPA, and the junctions are larger at low voltage.
    sweep = [0.1 + 0.25 * step for step in range(16)]
    swing = [worse_side(drain_capacitance(run / f"ac_{volts:.2f}", switch_netlist, corner, vcas, drain=volts))
             for volts in sweep]

    # The divider holds the well at its share of the switch node, which sits near VCAS - VT in the off half.
    upper, lower = point["upper_rppd_ohm_typ"], point["lower_rppd_ohm_typ"]
    well_dc = max(vcas - hv["vt_v"], 0.0) * lower / (upper + lower)
    junction = junction_capacitance(run / "junction", corner, well_dc, corner["vddh"], BOX_UM[0], BOX_UM[1])
    network = dict(coupling_pf=point["coupling_pf"], junction_pf=junction * 1e12, source_kohm=upper / 1e3,
                   ground_kohm=lower / 1e3)
    cs_well = well_capacitance(network)
    cs = cs_cell + cs_well

    equations = tank(cs)
    inductance = point["tank_nh"] * 1e-9
    refined = tank(cs, inductance=inductance)
    capacitance = point["tank_pf"]
    chosen_q = unloaded_q(capacitance * 1e-12, cs)
    mean = swing_mean(sweep, swing)
    return {
        "corner": dict(name=DESIGN_CORNER, vddd_v=corner["vdd"], vpa_v=corner["vpa"], vddh_v=corner["vddh"]),
        "switch": dict(model=switch["model"], width_um=switch["width_um"], length_um=switch["length_um"],
                       finger_um=switch["finger_um"], fingers=device_fingers(switch)),
        "cascode": dict(model=cascode["model"], width_um=cascode["width_um"], length_um=cascode["length_um"],
                        finger_um=cascode["finger_um"], fingers=device_fingers(cascode)),
        "on_resistance": dict(switch_vt_v=lv["vt_v"], switch_beta=lv["beta_a_per_v2"], switch_eq9_ohm=lv["eq9_ohm"],
                              switch_dc_ohm=lv["dc_ohm"], cascode_vt_v=hv["vt_v"], cascode_beta=hv["beta_a_per_v2"],
                              cascode_eq9_ohm=hv["eq9_ohm"], cascode_dc_ohm=hv["dc_ohm"],
                              series_eq9_ohm=lv["eq9_ohm"] + hv["eq9_ohm"], series_dc_ohm=lv["dc_ohm"] + hv["dc_ohm"]),
        "drain": dict(cell_p_pf=drains["cs_p"] * 1e12, cell_n_pf=drains["cs_n"] * 1e12, well_pf=cs_well * 1e12,
                      cs_pf=cs * 1e12, cell_swing_mean_pf=mean * 1e12, cell_at_low_pf=swing[0] * 1e12,
                      cell_at_high_pf=swing[-1] * 1e12, swing_low_v=sweep[0], swing_high_v=sweep[-1]),
        "equations": dict(half_inductance_nh=equations["inductance"] / 2 * 1e9,
                          capacitance_pf=equations["capacitance"] * 1e12, loaded_q=equations["loaded_q"],
                          unloaded_q=equations["unloaded_q"], tank_bound=equations["bound"],
                          tank_efficiency=equations["efficiency"]),
        "tank": dict(inductance_nh=point["tank_nh"], capacitance_pf=capacitance,
                     eq11_capacitance_pf=refined["capacitance"] * 1e12, eq11_capacitor=refined["capacitor"],
                     eq11_swing_capacitance_pf=tank_capacitance(inductance, mean + cs_well) * 1e12,
                     part_q=PART_Q, load_ohm=LOAD, loaded_q=refined["loaded_q"], unloaded_q=chosen_q,
                     tank_bound=1 - refined["loaded_q"] / chosen_q,
                     tank_efficiency=1 / (1 + refined["loaded_q"] / chosen_q)),
        "well": dict(coupling_pf=point["coupling_pf"], rppd_w_um=point["upper_rppd_um"][0],
                     source_l_um=point["upper_rppd_um"][1], ground_l_um=point["lower_rppd_um"][1],
                     source_kohm=upper / 1e3, ground_kohm=lower / 1e3, box_w_um=BOX_UM[0], box_l_um=BOX_UM[1],
                     dc_v=well_dc, junction_pf=junction * 1e12),
        "bias": dict(vcas_v=vcas, window_low_v=point["vcas_window_v"][0], window_high_v=point["vcas_window_v"][1]),
        "budget": budget(views, extracted),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pa_core.sizing")
    parser.add_argument("--switch", default="build/extracted/pa_switch.spice", help="extracted pa_switch netlist")
    parser.add_argument("--point", default=str(POINT))
    parser.add_argument("--run", default="build/sizing")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--views", default="build/spice", help="schematic netlists of the cells")
    parser.add_argument("--extracted", default=None, help="folder of the extracted netlists of the cells")
    args = parser.parse_args(argv)
    try:
        result = size(args.switch, args.run, args.point, args.views, args.extracted)
    except (SizingError, SimulationError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    text = render(result)
    Path(args.out).write_text(text)
    print(text)
    if not result["tank"]["eq11_capacitor"]:
        print(f"sizing: eq. (11) leaves {result['tank']['eq11_capacitance_pf']:.3f} pF at "
              f"{result['tank']['inductance_nh']:g} nH, so it asks for no tank capacitor")
    drawn = result["budget"]["pa_switch_schematic"]
    chosen = 2 * (result["switch"]["fingers"] + result["cascode"]["fingers"])
    if drawn != chosen:
        print(f"sizing: the views hold {drawn} switch fingers and the sizing {chosen}; rebuild the views and run "
              "the sizing again", file=sys.stderr)
        return 3
    total = result["budget"].get("total_extracted", result["budget"]["total_schematic"])
    if total > BUDGET:
        print(f"sizing: {total} device instances, over the budget of {BUDGET}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
