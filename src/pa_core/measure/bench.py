import argparse
import math
import re
import shutil
import sys
from pathlib import Path

import numpy as np

from pa_core import design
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
LOAD = "rload"  # load element of the tran deck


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
    design.write_include(folder)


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


def fourier_harmonic(log, vector, harmonic=1):
    """Magnitude and phase in degrees of one harmonic from the ngspice fourier table of a vector."""
    blocks = log.split("Fourier analysis for %s:" % vector)
    if len(blocks) != 2:
        raise BenchError("ngspice printed %d fourier tables for %s" % (len(blocks) - 1, vector))
    table = blocks[1].split("Fourier analysis for", 1)[0]
    match = re.search(r"^\s*%d\s+(\S+)\s+(\S+)\s+(\S+)" % harmonic, table, re.MULTILINE)
    if not match:
        raise BenchError("no harmonic %d in the fourier table of %s" % (harmonic, vector))
    frequency, magnitude, phase = (float(value) for value in match.groups())
    if abs(frequency - harmonic * F0) > 1e-6 * F0:
        raise BenchError("harmonic %d of %s is at %.6g Hz, not %.6g Hz" % (harmonic, vector, frequency, harmonic * F0))
    return magnitude, phase


def load_nodes(deck_text):
    """The two nodes of the load element of a deck."""
    cards = [fields for fields in map(str.split, deck_text.splitlines()) if fields and fields[0].lower() == LOAD]
    if len(cards) != 1 or len(cards[0]) < 4:
        raise BenchError("the deck holds %d %s cards, not one" % (len(cards), LOAD.upper()))
    return cards[0][1].lower(), cards[0][2].lower()


def load_power(log, nodes):
    """Fundamental power into the load element from the fourier tables of its own voltage and current."""
    voltage, voltage_phase = fourier_harmonic(log, "v(%s,%s)" % nodes)
    current, current_phase = fourier_harmonic(log, "@%s[i]" % LOAD)
    return voltage * current * math.cos(math.radians(voltage_phase - current_phase)) / 2


def relative(a, b):
    return a / b - 1


# DRAIN CAPACITANCE
def cap(folder, netlist, deck=None):
    deck = deck or BENCHES / DECKS["cap"]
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
    missing = [name for name in ("time", "v(outp)", "v(outn)", "v(vpa)", "i(vpa)") if name not in wave]
    if missing:
        raise BenchError("the raw file holds no %s" % ", ".join(missing))
    axis = wave["time"]
    if axis[-1] < CYCLES * PERIOD * (1 - 1e-6):
        raise BenchError("transient stopped at %.4g s" % axis[-1])
    start = (CYCLES - KEPT) * PERIOD
    grid = start + np.arange(KEPT * POINTS) * PERIOD / POINTS
    differential = np.interp(grid, axis, wave["v(outp)"] - wave["v(outn)"])
    amplitude = 2 * abs(np.fft.rfft(differential)[KEPT]) / grid.size
    supply = np.interp(grid, axis, -wave["v(vpa)"] * wave["i(vpa)"])
    return amplitude, amplitude ** 2 / (2 * RLOAD), supply.mean()


def tran(folder, netlist, deck=None):
    deck = deck or BENCHES / DECKS["tran"]
    prepare(folder, deck, netlist)
    log, wall = ngspice(folder, deck.name)
    found = figures(log, ["pdc_meas"])
    analysis = re.search(r"Total analysis time \(seconds\) = (\S+)", log)
    if not analysis:
        raise BenchError("ngspice printed no analysis time")
    amplitude, pout, pdc = output_figures(read_raw(folder / "tran.raw"))

    # The second output power uses nothing but the voltage and current of the deck's load element, so a
    # deck whose load differs from the 200 ohm of the specification fails the agreement.
    pout_load = load_power(log, load_nodes((folder / deck.name).read_text()))
    if pout <= 0 or pdc <= 0:
        raise BenchError("output power %.4g W and supply power %.4g W must be positive" % (pout, pdc))
    errors = [relative(pout_load, pout), relative(found["pdc_meas"], pdc)]
    rows = [("wall_s", wall), ("ngspice_analysis_s", float(analysis.group(1))),
            ("vout_fund_v", amplitude), ("pout_mw", 1e3 * pout), ("pout_dbm", 10 * math.log10(pout / 1e-3)),
            ("pdc_mw", 1e3 * pdc), ("drain_efficiency", pout / pdc),
            ("pout_load_mw", 1e3 * pout_load), ("pdc_meas_mw", 1e3 * found["pdc_meas"]),
            ("pout_load_error", errors[0]), ("pdc_meas_error", errors[1])]
    return rows, errors


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pa_core.measure.bench")
    parser.add_argument("bench", choices=sorted(DECKS))
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--run", type=Path, required=True, help="run folder, emptied first")
    parser.add_argument("--deck", type=Path, help="another deck in place of the one in benches/")
    args = parser.parse_args(argv)
    deck = args.deck.resolve() if args.deck else None
    try:
        rows, errors = {"cap": cap, "tran": tran}[args.bench](args.run.resolve(), args.netlist.resolve(), deck)
    except (OSError, BenchError, ValueError) as error:
        print("bench: %s" % error, file=sys.stderr)
        return 2
    for name, value in rows:
        print("%s = %.6g" % (name, value))
    if not all(abs(error) <= TOLERANCE for error in errors):
        print("bench: the two methods differ by more than 1 % or one gave no number", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
