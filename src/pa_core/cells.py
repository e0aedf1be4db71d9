import tomllib
from pathlib import Path

from sg13prims.driver import TaperedDriver
from sg13prims.switch import SwitchPair

SIZING = Path(__file__).resolve().parent / "driver_sizing.toml"

# PLANNING POINT
# Widths of the planning runs in the design review (R2), until the sizing code sets them.
SWITCH_WIDTH = "800 um"
CASCODE_WIDTH = "500 um"
SIDE_CURRENT = "30 mA"  # RMS per side, with margin over the 21 mA of an ideal core
GATE_MARGIN = 1.2  # over the largest RMS gate current of the driver bench

# DRIVER
# The gate load, stage count, fanout, last-stage ratio and stage currents come from the sizing file.
DRIVER_DESIGN = dict(first_nmos_width="2 um", ratio=2, fanout_target=3.5, finger_max="2 um", current_margin=1.5)


def pa_switch(path=SIZING):
    gate = GATE_MARGIN * driver_sizing(path)["stage"][-1]["output_ma"]
    return SwitchPair(name="pa_switch", switch_width=SWITCH_WIDTH, cascode_width=CASCODE_WIDTH,
                      current=SIDE_CURRENT, gate_current=f"{gate:.2f} mA")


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


CELLS = {"pa_switch": pa_switch, "pa_driver": pa_driver}
