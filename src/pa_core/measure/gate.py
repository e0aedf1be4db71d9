import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from sg13prims.driver import STAGE_CURRENTS, TaperedDriver, inverter, stage_count, stage_fanout
from sg13prims.quantities import Quantity

from . import driver as bench
from .driver import DriverError

ROOT = bench.ROOT
GATE_DECK = ROOT / "benches" / "switch_gate.sp"
SIZING = ROOT / "src" / "pa_core" / "driver_sizing.toml"
GENERATOR = "python3 -m pa_core.measure.gate"

# LAST-STAGE SEARCH
# A crossing below mid-rail leaves both switches off, so the target sits above it, inside the 5 % stretch row.
# The search runs on the schematic at tt, and the extracted chain crosses 0.7 to 2.9 points lower than its
# schematic, most at ss_hot and least at ff_cold. The schematic target is therefore 4 %, which keeps the extracted
# ff_cold crossing above mid-rail and the extracted ss_hot one under 5 %.
RATIOS = tuple(1 + 0.125 * step for step in range(17))
TARGET_PCT = 4.0
ACCEPTED_PCT = (3.0, 5.0)
CURRENT_CORNERS = ("tt", "ff_cold")
WORKERS = 2  # ngspice runs at a time on the shared machine


# GATE LOAD AND FIRST STAGE

def measure_load(folder, switch, first):
    """Effective switching capacitance of one switch gate and of the first stage, at tt."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder.parent / "first_stage.spice"
    netlist.write_text(first.spice())
    deck = bench.prepare(folder, bench.corners()["tt"], {"pa_switch.spice": switch, "first_stage.spice": netlist},
                         deck=GATE_DECK)
    bench.ngspice(folder, deck.name)
    log = (folder / "ngspice.log").read_text()
    found = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", log, re.MULTILINE))
    missing = [name for name in ("gate_charge_pc", "gate_cap_pf", "first_cap_ff") if name not in found]
    if missing:
        raise DriverError(f"the gate bench printed no {', '.join(missing)}")
    return {name: float(value) for name, value in found.items()}


# PROBED NETLIST

def probed(driver):
    """pa_driver with a zero-volt source in series with every drain and gate, for the design currents."""
    lines = [f".subckt {driver.name} {' '.join(driver.ports)}"]
    for device in driver.devices():
        nets = dict(device.nets)
        drain, gate = f"d_{device.name}", f"g_{device.name}"
        lines.append(f"VD_{device.name} {nets['d']} {drain} 0")
        lines.append(f"VG_{device.name} {nets['g']} {gate} 0")
        nets["d"], nets["g"] = drain, gate
        values = " ".join(f"{key}={value}" for key, value in device.params.items())
        lines.append(f"X{device.name} {' '.join(nets.values())} {device.model} {values}")
    lines.append(f".ends {driver.name}")
    return "\n".join(lines) + "\n"


def design_currents(wave, driver):
    """RMS currents of each stage over the last cycles, the worse of the two sides, in mA."""
    grid = bench.window(wave)

    def rms(name):
        values = np.interp(grid, wave["time"], bench.vector(wave, f"i(v.xdrv.{name.lower()})"))[:-1]
        return values, 1e3 * bench.rms(values)

    stages = []
    for index in range(driver.stages):
        worst = dict.fromkeys(STAGE_CURRENTS, 0.0)
        for side in "PN":
            prefix = f"{side}{index + 1}"
            nmos, nmos_rms = rms(f"vd_{prefix}N")
            pmos, pmos_rms = rms(f"vd_{prefix}P")
            values = dict(nmos=nmos_rms, pmos=pmos_rms, nmos_gate=rms(f"vg_{prefix}N")[1],
                          pmos_gate=rms(f"vg_{prefix}P")[1], output=1e3 * bench.rms(nmos + pmos))
            worst = {key: max(worst[key], values[key]) for key in STAGE_CURRENTS}
        stages.append(worst)
    return stages


# SEARCH

def build(design, sizing, last_ratio, currents=None):
    return TaperedDriver(name="pa_driver", load_capacitance=f"{sizing['load_capacitance_pf']} pF",
                         input_capacitance=f"{sizing['input_capacitance_ff']} fF", last_ratio=last_ratio,
                         currents=currents, **design)


def crossing(folder, driver, switch):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder.parent / f"{folder.name}.spice"
    netlist.write_text(driver.spice())
    rows, _ = bench.run("tt", folder, netlist, switch)
    return dict(rows)["crossing_error_pct"]


def choose(results):
    """The searched ratio whose crossing is nearest the target, among those inside the accepted band."""
    inside = [(abs(pct - TARGET_PCT), ratio, pct) for ratio, pct in results
              if ACCEPTED_PCT[0] <= pct <= ACCEPTED_PCT[1]]
    if not inside:
        raise DriverError("no searched last-stage ratio puts the crossing between %g and %g %%: %s" % (
            ACCEPTED_PCT[0], ACCEPTED_PCT[1], ", ".join(f"{ratio:g} gives {pct:.2f} %" for ratio, pct in results)))
    _, ratio, pct = min(inside)
    return ratio, pct


def probe_run(folder, corner, driver, switch):
    netlist = folder.parent / f"{folder.name}.spice"
    netlist.write_text(probed(driver))
    deck = bench.prepare(folder, bench.corners()[corner], {"pa_driver.spice": netlist, "pa_switch.spice": switch})
    bench.ngspice(folder, deck.name)
    return design_currents(bench.read_raw(folder / "driver.raw"), driver)


# SIZING FILE

def sizing_text(sizing, results, chosen, currents):
    lines = [f"# Generated by {GENERATOR} from benches/switch_gate.sp and benches/driver_tran.sp, not to be edited",
             "", "[load]", 'corner = "tt"']
    for key in ("gate_charge_pc", "load_capacitance_pf", "first_nmos_width_um", "first_ratio",
                "input_capacitance_ff"):
        lines.append(f"{key} = {sizing[key]:.6g}")
    lines += ["", "[taper]"]
    for key in ("fanout_target", "stages", "fanout"):
        value = sizing[key]
        lines.append(f"{key} = {value}" if isinstance(value, int) else f"{key} = {value:.6g}")
    lines += [f"last_ratio = {chosen[0]:g}", f"crossing_pct = {chosen[1]:.4g}  # the drawn chain, at tt", ""]
    lines.append("# searched on chains whose fingers follow from the width alone")
    for ratio, pct in results:
        lines += ["[[search]]", f"last_ratio = {ratio:g}", f"crossing_pct = {pct:.4g}", ""]
    lines.append(f"# RMS currents in mA, the worse of {' and '.join(CURRENT_CORNERS)} and of the two sides")
    for stage in currents:
        lines.append("[[stage]]")
        lines += [f"{key}_ma = {stage[key]:.4g}" for key in STAGE_CURRENTS]
        lines.append("")
    return "\n".join(lines)


def um(text):
    return Quantity(text).to("um").magnitude


def generate(folder, switch, design):
    folder = Path(folder)
    width = um(design["first_nmos_width"])
    first = inverter("first_stage", width, width * design["ratio"], um(design["finger_max"]), 0.13,
                     line_top=design["line_top"], line_exit=um(design["line_exit"]))
    measured = measure_load(folder / "gate", switch, first)
    sizing = dict(gate_charge_pc=measured["gate_charge_pc"], load_capacitance_pf=measured["gate_cap_pf"],
                  first_nmos_width_um=width, first_ratio=float(design["ratio"]),
                  input_capacitance_ff=measured["first_cap_ff"], fanout_target=float(design["fanout_target"]))
    load = 1e3 * sizing["load_capacitance_pf"]
    sizing["stages"] = stage_count(load, sizing["input_capacitance_ff"], sizing["fanout_target"])
    sizing["fanout"] = stage_fanout(load, sizing["input_capacitance_ff"], sizing["stages"])

    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(crossing, folder / f"ratio_{ratio:.2f}", build(design, sizing, ratio), switch)
                for ratio in RATIOS]
        results = [(ratio, job.result()) for ratio, job in zip(RATIOS, jobs)]
    chosen = choose(results)

    driver = build(design, sizing, chosen[0])
    with ThreadPoolExecutor(WORKERS) as pool:
        jobs = [pool.submit(probe_run, folder / f"currents_{corner}", corner, driver, switch)
                for corner in CURRENT_CORNERS]
        runs = [job.result() for job in jobs]
    currents = [{key: max(run[index][key] for run in runs) for key in STAGE_CURRENTS}
                for index in range(driver.stages)]

    # The currents add fingers, so the chain that is drawn is run again and must still cross inside the band.
    final = build(design, sizing, chosen[0], currents)
    drawn = crossing(folder / "drawn", final, switch)
    if not ACCEPTED_PCT[0] <= drawn <= ACCEPTED_PCT[1]:
        raise DriverError(f"the drawn chain crosses at {drawn:.2f} %, outside {ACCEPTED_PCT[0]} to {ACCEPTED_PCT[1]} %")
    return sizing_text(sizing, results, (chosen[0], drawn), currents)


def main(argv=None):
    from pa_core.cells import DRIVER_DESIGN

    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--switch", type=Path, help="pa_switch schematic, written from the cell builder if not given")
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "gate", help="run folder")
    parser.add_argument("--out", type=Path, default=SIZING)
    args = parser.parse_args(argv)
    if args.switch is None:
        from pa_core.cells import pa_switch

        args.switch = args.run / "pa_switch.spice"
        args.switch.parent.mkdir(parents=True, exist_ok=True)
        args.switch.write_text(pa_switch(gate_current="1 mA").spice())
    try:
        text = generate(args.run.resolve(), args.switch.resolve(), DRIVER_DESIGN)
    except (OSError, DriverError, ValueError) as error:
        print(f"gate: {error}", file=sys.stderr)
        return 2
    args.out.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
