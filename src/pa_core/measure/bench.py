import argparse
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from . import simulator

BENCHES = Path(__file__).resolve().parents[3] / "benches"
DECKS = {"cap": "switch_cap.sp", "tran": "switch_tran.sp"}
LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)(?:\s+from=.*)?\s*$", re.MULTILINE)
TOLERANCE = 0.01

F0 = 1.84e9
PERIOD = 1 / F0
CYCLES = 60
KEPT = 20
POINTS = 256
RLOAD = 200.0


class BenchError(RuntimeError):
    pass


# RUN FOLDER AND NGSPICE
def prepare(folder, deck, netlist):
    spiceinit = simulator.spiceinit(BenchError)
    for needed in (deck, netlist):
        if not needed.is_file():
            raise BenchError("missing %s" % needed)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(deck, folder / deck.name)
    shutil.copy(netlist, folder / "pa_switch.spice")
    shutil.copy(spiceinit, folder / ".spiceinit")


def ngspice(folder, deck):
    return simulator.ngspice(folder, deck, error=BenchError)


def figures(log, names):
    found = {name: float(value) for name, value in LINE.findall(log)}
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("ngspice printed no %s" % ", ".join(missing))
    return found


def read_raw(path):
    return simulator.read_raw(path, axis="time", error=BenchError)


def fourier_magnitude(log, harmonic=1):
    block = log.split("Fourier analysis for v(outp,outn)", 1)
    if len(block) != 2:
        raise BenchError("ngspice printed no fourier table")
    match = re.search(r"^\s*%d\s+\S+\s+(\S+)" % harmonic, block[1], re.MULTILINE)
    if not match:
        raise BenchError("no harmonic %d in the fourier table" % harmonic)
    return float(match.group(1))


def relative(a, b):
    return a / b - 1


# DRAIN CAPACITANCE
def cap(folder, netlist):
    deck = BENCHES / DECKS["cap"]
    prepare(folder, deck, netlist)
    log, wall = ngspice(folder, deck.name)
    names = ["cdrain_p_ff", "cdrain_n_ff", "gdrain_p_us", "gdrain_n_us", "cdrain_p_tran_ff"]
    found = figures(log, names)
    error = relative(found["cdrain_p_tran_ff"], found["cdrain_p_ff"])
    rows = [(name, found[name]) for name in names] + [("cdrain_p_tran_error", error), ("wall_s", wall)]
    return rows, [error]


# TRANSIENT
def output_figures(wave):
    """Fundamental output power and supply power over the last KEPT cycles."""
    axis = wave["time"]
    if axis[-1] < CYCLES * PERIOD * (1 - 1e-6):
        raise BenchError("transient stopped at %.4g s" % axis[-1])
    start = (CYCLES - KEPT) * PERIOD
    grid = start + np.arange(KEPT * POINTS) * PERIOD / POINTS
    differential = np.interp(grid, axis, wave["v(outp)"] - wave["v(outn)"])
    amplitude = 2 * abs(np.fft.rfft(differential)[KEPT]) / grid.size
    supply = np.interp(grid, axis, -wave["v(vpa)"] * wave["i(vpa)"])
    return amplitude, amplitude ** 2 / (2 * RLOAD), supply.mean()


def tran(folder, netlist):
    deck = BENCHES / DECKS["tran"]
    prepare(folder, deck, netlist)
    log, wall = ngspice(folder, deck.name)
    found = figures(log, ["pdc_meas"])
    analysis = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    if not analysis:
        raise BenchError("ngspice printed no analysis time")
    amplitude, pout, pdc = output_figures(read_raw(folder / "tran.raw"))
    pout_fourier = fourier_magnitude(log) ** 2 / (2 * RLOAD)
    errors = [relative(pout_fourier, pout), relative(found["pdc_meas"], pdc)]
    rows = [("wall_s", wall), ("ngspice_analysis_s", float(analysis.group(1))),
            ("vout_fund_v", amplitude), ("pout_mw", 1e3 * pout), ("pout_dbm", 10 * math.log10(pout / 1e-3)),
            ("pdc_mw", 1e3 * pdc), ("drain_efficiency", pout / pdc),
            ("pout_fourier_mw", 1e3 * pout_fourier), ("pdc_meas_mw", 1e3 * found["pdc_meas"]),
            ("pout_fourier_error", errors[0]), ("pdc_meas_error", errors[1])]
    return rows, errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pa_core.measure.bench")
    parser.add_argument("bench", choices=sorted(DECKS))
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--run", type=Path, required=True, help="run folder, emptied first")
    args = parser.parse_args(argv)
    try:
        rows, errors = {"cap": cap, "tran": tran}[args.bench](args.run.resolve(), args.netlist.resolve())
    except (OSError, BenchError, ValueError) as error:
        print("bench: %s" % error, file=sys.stderr)
        return 2
    for name, value in rows:
        print("%s = %.6g" % (name, value))
    if any(abs(error) > TOLERANCE for error in errors):
        print("bench: the two methods differ by more than 1 %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
