import tomllib
from pathlib import Path

from sg13prims.bias import CascodeBias
from sg13prims.switch import SwitchPair

# PLANNING POINT
# Widths of the planning runs in the design review (R2), until the sizing code sets them.
SWITCH_WIDTH = "800 um"
CASCODE_WIDTH = "500 um"
SIDE_CURRENT = "30 mA"  # RMS per side, with margin over the 21 mA of an ideal core
BIAS_TARGET = "1.8 V"
BIAS_STACK = Path(__file__).resolve().parent / "bias_stack.toml"


def pa_switch():
    return SwitchPair(name="pa_switch", switch_width=SWITCH_WIDTH, cascode_width=CASCODE_WIDTH,
                      current=SIDE_CURRENT)


def bias_values(design, target=BIAS_TARGET, **overrides):
    """CascodeBias parameters from the result of pa_core.bias_design."""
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
                  gate_fingers=decap["gate_fingers"], gate_rows=decap["gate_rows"])
    values.update(overrides)
    return values


def pa_bias(**overrides):
    design = tomllib.loads(BIAS_STACK.read_text())
    return CascodeBias(name="pa_bias", **bias_values(design, **overrides))


CELLS = {"pa_switch": pa_switch, "pa_bias": pa_bias}
