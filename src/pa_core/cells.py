import tomllib
from pathlib import Path

from pa_core import design
from sg13prims.bias import CascodeBias
from sg13prims.driver import TaperedDriver
from sg13prims.switch import SwitchPair

SIZING = Path(__file__).resolve().parent / "driver_sizing.toml"

# SWITCHING PAIR
# Widths, fingers and lengths come from the sizing file (python3 -m pa_core.sizing).
SIDE_CURRENT = "30 mA"  # RMS per side, against 25 mA in the cascodes of a side at ff_cold (switch currents bench)
GATE_MARGIN = 1.2  # over the largest RMS gate current of the driver bench
# 1.3 times the 4.5 mA RMS of the cascode gates of one unit at ff_cold (switch currents bench). The two VCAS pins
# carry 7.7 mA together, about half each.
CASCODE_GATE_CURRENT = "6 mA"

# DRIVER
# The gate load, stage count, fanout, last-stage ratio and stage currents come from the sizing file.
# Every line carries Metal2 to Metal4 and leaves on an exit widened over 0.29 um inside its finger, which holds
# its first Via1 row. A line then carries 2.1 mA, against 0.6 mA on bare Metal2, so the chains need far fewer
# fingers.
DRIVER_DESIGN = dict(first_nmos_width="2 um", ratio=2, fanout_target=3.5, finger_max="6 um", current_margin=1.5,
                     line_top="Metal4", line_exit="0.29 um")

# BIAS
def bias_target(sizing=design.SIZING):
    return f"{design.values(sizing)['bias']['vcas_v']:g} V"
BIAS_STACK = Path(__file__).resolve().parent / "bias_stack.toml"


def switch_pair(switch_width, cascode_width, switch_finger, cascode_finger, path=SIZING, gate_current=None,
                name="pa_switch"):
    """The switching pair of given widths and fingers (um), with the straps of the block's currents."""
    # The gate current sizes only the gate straps, so the gate bench can run on a switch built without it.
    if gate_current is None:
        gate_current = f"{GATE_MARGIN * driver_sizing(path)['stage'][-1]['output_ma']:.2f} mA"
    return SwitchPair(name=name, switch_width=f"{switch_width:g} um", cascode_width=f"{cascode_width:g} um",
                      switch_finger=f"{switch_finger:g} um", cascode_finger=f"{cascode_finger:g} um",
                      current=SIDE_CURRENT, gate_current=gate_current, cascode_gate_current=CASCODE_GATE_CURRENT)


def pa_switch(path=SIZING, gate_current=None, sizing=design.SIZING):
    values = design.values(sizing)
    switch, cascode = values["switch"], values["cascode"]
    for role, part in (("switch", switch), ("cascode", cascode)):
        if abs(part["length_um"] - {"switch": 0.13, "cascode": 0.45}[role]) > 1e-9:
            raise ValueError(f"{sizing} gives a {role} length the switching pair does not draw")
    return switch_pair(switch["width_um"], cascode["width_um"], switch["finger_um"], cascode["finger_um"], path,
                       gate_current)


def driver_sizing(path=SIZING):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no driver sizing file {path}, run python3 -m pa_core.measure.gate")
    return tomllib.loads(path.read_text())


def pa_driver(path=SIZING):
    sizing = driver_sizing(path)
    load, taper = sizing["load"], sizing["taper"]
    currents = [{key[:-3]: value for key, value in stage.items()} for stage in sizing["stage"]]
    driver = TaperedDriver(name="pa_driver", load_capacitance=f"{load['load_capacitance_pf']} pF",
                           input_capacitance=f"{load['input_capacitance_ff']} fF", last_ratio=taper["last_ratio"],
                           currents=currents, **DRIVER_DESIGN)

    # the file must describe this driver, not an older one
    first = driver.first_stage()
    if abs(first.width("nmos") - load["first_nmos_width_um"]) > 1e-6 or driver.ratio != load["first_ratio"]:
        raise ValueError(f"{path} was measured on another first stage, run python3 -m pa_core.measure.gate")
    if driver.stages != taper["stages"] or abs(driver.fanout - taper["fanout"]) > 1e-4 * taper["fanout"]:
        raise ValueError(f"{path} holds {taper['stages']} stages at fanout {taper['fanout']}, the taper gives "
                         f"{driver.stages} at {driver.fanout:.6g}")
    return driver




def bias_values(design, target=None, **overrides):
    """CascodeBias parameters from the result of pa_core.bias_design."""
    target = target or bias_target()
    if abs(float(target.split()[0]) - design["target_v"]) > 1e-9:
        raise ValueError(f"{BIAS_STACK.name} was sized for {design['target_v']} V, not {target}; "
                         "rerun python3 -m pa_core.bias_design")
    devices = design["device"]
    upper, lower = devices[0], devices[2]
    values = dict(target=target, wells=design["wells"],
                  upper_model=upper["model"], upper_width=f"{upper['w_um']} um", upper_length=f"{upper['l_um']} um",
                  upper_fingers=upper["fingers"],
                  lower_model=lower["model"], lower_width=f"{lower['w_um']} um", lower_length=f"{lower['l_um']} um",
                  lower_fingers=lower["fingers"], lower_count=len(devices) - 2)
    for prefix in ("resistor", "peaking"):
        part = design[prefix]
        values.update({f"{prefix}_width": f"{part['w_um']} um", f"{prefix}_length": f"{part['l_um']} um",
                       f"{prefix}_bends": part["b"], f"{prefix}_space": f"{part['ps_um']} um"})
    decap = design["decap"]
    values.update(cap_width=f"{decap['mim_w_um']} um", cap_length=f"{decap['mim_l_um']} um",
                  cap_count=decap["mim_count"], gate_model=decap["gate_model"],
                  gate_length=f"{decap['gate_l_um']} um", gate_finger=f"{decap['gate_finger_um']} um",
                  gate_fingers=decap["gate_fingers"], gate_rows=decap["gate_rows"],
                  gate_space=f"{decap.get('gate_space_um', 0)} um", nest_width=f"{decap.get('nest_width_um', 0)} um")
    values.update(overrides)
    return values


def pa_bias(**overrides):
    design = tomllib.loads(BIAS_STACK.read_text())
    return CascodeBias(name="pa_bias", **bias_values(design, **overrides))


CELLS = {"pa_switch": pa_switch, "pa_driver": pa_driver, "pa_bias": pa_bias}
