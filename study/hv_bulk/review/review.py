#!/usr/bin/env python3
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

STUDY = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(STUDY))
sys.path.insert(0, str(STUDY.parents[1] / "src"))
import run_study  # noqa: E402
from pa_core.measure.simulator import read_raw  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = STUDY.parents[1]
RUNS = ROOT / "build" / "study" / "hv_bulk" / "review" / "runs"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
BIAS = ROOT / "build" / "spice" / "pa_bias.spice"
PERIOD = run_study.PERIOD
LIMITS = {"lv_peak": 1.6, "hv_bulk": 1.6, "hv_terminal": 3.0, "iso_forward": 0.1, "junction": 0.5}


def corner_file(corner):
    """Corner include of this folder, else that of the study."""
    for folder in (HERE / "corners", STUDY / "corners"):
        path = folder / (corner + ".inc")
        if path.is_file():
            return path
    raise FileNotFoundError("no corner %s in %s or %s" % (corner, HERE / "corners", STUDY / "corners"))


# RUN ONE DECK
def run(name, text, corner):
    """Write the deck, corner and kit settings into a fresh run folder and run ngspice there."""
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.cir").write_text(text)
    shutil.copy(corner_file(corner), folder / "corner.inc")
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    if "pa_bias.spice" in text:
        if not BIAS.is_file():
            raise FileNotFoundError("no %s: run make views first" % BIAS)
        shutil.copy(BIAS, folder / "pa_bias.spice")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    lines = [line for line in result.stdout.splitlines() if "OSDI(debug)" not in line]
    (folder / "ng.log").write_text("\n".join(lines) + "\n")
    if result.returncode != 0 or not (folder / "run.raw").exists():
        raise RuntimeError("ngspice failed in %s" % folder)
    return folder, text


# ROW WAVEFORMS
def rows(folder, deck_text):
    """Worst-device waveform of every device row, with the time axis and the waves."""
    wave = read_raw(folder / "run.raw", axis="time")
    time_axis = wave["time"]

    def node(name):
        return np.zeros_like(time_axis) if name in ("0", "vss") else wave["v(%s)" % name]

    worst = {key: np.zeros_like(time_axis) for key in LIMITS}
    for name, model, drain, gate, source, bulk in run_study.devices(deck_text):
        d, g, s, b = node(drain), node(gate), node(source), node(bulk)
        pairs = {"vgs": g - s, "vgd": g - d, "vgb": g - b, "vds": d - s, "vdb": d - b, "vsb": s - b}
        if model == "sg13_lv_nmos":
            worst["lv_peak"] = np.maximum(worst["lv_peak"], np.max([abs(v) for v in pairs.values()], axis=0))
        else:
            worst["hv_bulk"] = np.maximum(worst["hv_bulk"], np.maximum(abs(pairs["vdb"]), abs(pairs["vsb"])))
            worst["hv_terminal"] = np.maximum(worst["hv_terminal"], np.max(
                [abs(pairs[key]) for key in ("vgs", "vgd", "vgb", "vds")], axis=0))
            if bulk not in ("0", "vss"):
                worst["iso_forward"] = np.maximum(worst["iso_forward"], np.clip(b - node("vddh"), 0, None))
        worst["junction"] = np.maximum(worst["junction"], np.clip(np.maximum(b - d, b - s), 0, None))
    return time_axis, worst, wave


def power(wave, start_cycle, stop_cycle, rload=200.0):
    time_axis = wave["time"]
    count = int(round(stop_cycle - start_cycle))
    grid = (start_cycle + np.arange(count * 256) / 256) * PERIOD
    differential = np.interp(grid, time_axis, wave["v(outp)"] - wave["v(outn)"])
    spectrum = np.fft.rfft(differential) / len(grid)
    amplitude = 2 * abs(spectrum[count])
    p_out = amplitude ** 2 / (2 * rload)
    supply = -wave["v(vpa)"] * wave["i(vpa)"]
    supply_grid = np.interp(grid, time_axis, supply)
    p_dc = float(np.mean(supply_grid))
    return 10 * np.log10(p_out / 1e-3), 100 * p_out / p_dc if p_dc > 0 else float("nan")


def per_cycle(time_axis, worst, keys=None):
    cycle = time_axis / PERIOD
    count = int(np.floor(cycle[-1] + 1e-6))
    table = {}
    for key in keys or LIMITS:
        table[key] = [float(np.max(worst[key][(cycle >= n) & (cycle < n + 1)])) for n in range(count)]
    return table
