import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pa_core.measure import bench

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "spice" / "pa_switch.spice"
spec = importlib.util.spec_from_file_location("bench_deck_cases", Path(__file__).parent / "cases" / "bench" / "decks.py")
deck_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(deck_cases)

FOURIER = """Fourier analysis for v(outp,outn):
  No. Harmonics: 10, THD: 6.47581 %, Gridsize: 200, Interpolation Degree: 1

Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase
-------- ---------   ---------   -----       ---------   -----------
 0       0           -8.1597e-06 0           0           0
 1       1.84e+09    3.0         150.0       1           0
 3       5.52e+09    0.0912293   -33.798     0.030289    -183.76

Fourier analysis for @rload[i]:
  No. Harmonics: 10, THD: 6.47581 %, Gridsize: 200, Interpolation Degree: 1

Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase
-------- ---------   ---------   -----       ---------   -----------
 0       0           -4.0798e-08 0           0           0
 1       1.84e+09    0.015       PHASE       1           0
"""


def wave(amplitude=3.0, current=0.03, cycles=bench.CYCLES, harmonic=0.0, order=2, offset=0.0, phase=0.0):
    time = np.linspace(0, cycles * bench.PERIOD, cycles * 512 + 1)
    angle = 2 * np.pi * bench.F0 * time + phase
    differential = amplitude * np.sin(angle) + harmonic * np.sin(order * angle)
    return {"time": time, "v(outp)": offset + differential / 2, "v(outn)": offset - differential / 2,
            "v(vpa)": np.full_like(time, 1.2), "i(vpa)": np.full_like(time, -current)}


def run_bench(folder, deck=None):
    """Exit code, printed figures and error text of one bench tran run on the schematic netlist."""
    assert SCHEMATIC.is_file(), "make views writes build/spice/pa_switch.spice"
    command = [sys.executable, "-m", "pa_core.measure.bench", "tran", str(SCHEMATIC), "--run", str(folder / "run")]
    if deck:
        command += ["--deck", str(deck)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=300)
    values = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return result.returncode, values, result.stderr


# FFT OUTPUT POWER

@pytest.mark.parametrize("offset, phase", [(0.0, 0.0), (1.2, 0.3)])
def test_output_power_against_hand_calculation(offset, phase):
    amplitude, pout, pdc = bench.output_figures(wave(amplitude=3.0, current=0.03, offset=offset, phase=phase))
    assert amplitude == pytest.approx(3.0, rel=1e-3)
    assert pout == pytest.approx(3.0 ** 2 / (2 * 200), rel=2e-3)
    assert pdc == pytest.approx(1.2 * 0.03)


@pytest.mark.parametrize("order", [2, 3])
def test_harmonic_does_not_count_as_output(order):
    _, pout, _ = bench.output_figures(wave(amplitude=2.0, harmonic=1.0, order=order))
    assert pout == pytest.approx(2.0 ** 2 / (2 * 200), rel=2e-3)


def test_short_transient_fails():
    with pytest.raises(bench.BenchError, match="stopped"):
        bench.output_figures(wave(cycles=bench.CYCLES - 1))


def test_missing_vector_fails():
    vectors = wave()
    del vectors["i(vpa)"]
    with pytest.raises(bench.BenchError, match="no i\\(vpa\\)"):
        bench.output_figures(vectors)


# NGSPICE FIGURES AND THE LOAD POWER

def test_missing_figure_fails():
    with pytest.raises(bench.BenchError, match="printed no pdc_meas"):
        bench.figures("pout = 1\n", ["pdc_meas"])
    with pytest.raises(bench.BenchError, match="printed no cdrain_n_ff$"):
        bench.figures("cdrain_p_ff = 3.5e+02\n", ["cdrain_p_ff", "cdrain_n_ff"])


def test_fourier_tables_are_read_by_vector():
    log = FOURIER.replace("PHASE", "150.0")
    assert bench.fourier_harmonic(log, "v(outp,outn)") == pytest.approx((3.0, 150.0))
    assert bench.fourier_harmonic(log, "v(outp,outn)", 3) == pytest.approx((0.0912293, -33.798))
    assert bench.fourier_harmonic(log, "@rload[i]") == pytest.approx((0.015, 150.0))
    with pytest.raises(bench.BenchError, match="no harmonic 3 in the fourier table of @rload"):
        bench.fourier_harmonic(log, "@rload[i]", 3)
    with pytest.raises(bench.BenchError, match="0 fourier tables for v\\(outp\\)"):
        bench.fourier_harmonic(log, "v(outp)")
    with pytest.raises(bench.BenchError, match="2 fourier tables"):
        bench.fourier_harmonic(log + log, "@rload[i]")
    with pytest.raises(bench.BenchError, match="not 1.84e\\+09 Hz"):
        bench.fourier_harmonic(log.replace("1.84e+09    3.0", "1.80e+09    3.0"), "v(outp,outn)")


@pytest.mark.parametrize("current_phase, power", [("150.0", 3.0 * 0.015 / 2), ("90.0", 3.0 * 0.015 / 4),
                                                  ("-30.0", -3.0 * 0.015 / 2)])
def test_load_power_against_hand_calculation(current_phase, power):
    assert bench.load_power(FOURIER.replace("PHASE", current_phase), ("outp", "outn")) == pytest.approx(power)


def test_load_nodes_come_from_the_deck():
    assert bench.load_nodes((bench.BENCHES / "switch_tran.sp").read_text()) == ("outp", "outn")
    assert bench.load_nodes("* x\nrload a b 50\n") == ("a", "b")
    with pytest.raises(bench.BenchError, match="0 RLOAD cards"):
        bench.load_nodes("* x\nRL outp outn 200\n")
    with pytest.raises(bench.BenchError, match="2 RLOAD cards"):
        bench.load_nodes("RLOAD a b 1\nRLOAD c d 1\n")


@pytest.mark.parametrize("errors, code", [([0.0, 0.0099], 0), ([0.0, -0.011], 1), ([float("nan"), 0.0], 1)])
def test_agreement_decides_the_exit_code(monkeypatch, tmp_path, capsys, errors, code):
    monkeypatch.setattr(bench, "tran", lambda folder, netlist, deck: ([("pout_mw", 22.7)], errors))
    assert bench.main(["tran", str(tmp_path / "x.spice"), "--run", str(tmp_path / "run")]) == code
    assert capsys.readouterr().out == "pout_mw = 22.7\n"


# TRANSIENT ON THE SCHEMATIC NETLIST

def test_tran_on_the_schematic(tmp_path):
    code, values, errors = run_bench(tmp_path)
    assert code == 0, errors
    assert abs(values["pout_load_mw"] / values["pout_mw"] - 1) <= 0.01
    assert abs(values["pdc_meas_mw"] / values["pdc_mw"] - 1) <= 0.01
    # an ideal current-mode stage gives a fundamental of pi * VPA, 35.5 mW into 200 ohm
    assert 0 < values["pout_mw"] < (math.pi * 1.2) ** 2 / (2 * 200) * 1e3
    assert values["pout_mw"] < values["pdc_mw"]


def test_halved_load_fails_the_agreement(tmp_path):
    text = (bench.BENCHES / "switch_tran.sp").read_text()
    copy = deck_cases.with_load(text, 100)
    changed = [line for line in copy.splitlines() if line not in text.splitlines()]
    assert changed == ["RLOAD outp outn 100"]
    deck = tmp_path / "switch_tran.sp"
    deck.write_text(copy)

    code, values, errors = run_bench(tmp_path, deck)
    assert code == 1 and "differ by more than 1 %" in errors
    # the first method keeps 200 ohm, while the deck puts the same fundamental into 100 ohm
    assert values["pout_mw"] == pytest.approx(1e3 * values["vout_fund_v"] ** 2 / (2 * 200), rel=1e-4)
    assert values["pout_load_mw"] == pytest.approx(1e3 * values["vout_fund_v"] ** 2 / (2 * 100), rel=0.01)
    assert values["pout_load_error"] == pytest.approx(1.0, abs=0.01)
    assert abs(values["pdc_meas_error"]) <= 0.01
