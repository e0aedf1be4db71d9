import numpy as np
import pytest

from pa_core.measure import bench


def wave(amplitude=3.0, current=0.03, cycles=bench.CYCLES, second=0.0):
    time = np.linspace(0, cycles * bench.PERIOD, cycles * 512 + 1)
    phase = 2 * np.pi * bench.F0 * time
    differential = amplitude * np.sin(phase) + second * np.sin(2 * phase)
    return {"time": time, "v(outp)": differential / 2, "v(outn)": -differential / 2,
            "v(vpa)": np.full_like(time, 1.2), "i(vpa)": np.full_like(time, -current)}


def test_output_power_against_hand_calculation():
    amplitude, pout, pdc = bench.output_figures(wave(amplitude=3.0, current=0.03))
    assert amplitude == pytest.approx(3.0, rel=1e-3)
    assert pout == pytest.approx(3.0 ** 2 / (2 * 200), rel=2e-3)
    assert pdc == pytest.approx(1.2 * 0.03)


def test_harmonic_does_not_count_as_output():
    _, clean, _ = bench.output_figures(wave(amplitude=2.0))
    _, with_second, _ = bench.output_figures(wave(amplitude=2.0, second=1.0))
    assert with_second == pytest.approx(clean, rel=1e-3)


def test_short_transient_fails():
    with pytest.raises(bench.BenchError, match="stopped"):
        bench.output_figures(wave(cycles=bench.CYCLES - 1))


def test_missing_figure_fails():
    with pytest.raises(bench.BenchError, match="printed no pdc_meas"):
        bench.figures("pout = 1\n", ["pdc_meas"])


def test_fourier_table_is_read_and_a_missing_one_fails():
    log = ("Fourier analysis for v(outp,outn):\n  No. Harmonics: 10\n"
           " Harmonic Frequency Magnitude Phase\n"
           " 0 0 0.01 0\n 1 1.84e+09 3.02 -90\n 2 3.68e+09 0.2 10\n")
    assert bench.fourier_magnitude(log) == pytest.approx(3.02)
    assert bench.fourier_magnitude(log, 2) == pytest.approx(0.2)
    with pytest.raises(bench.BenchError, match="no fourier table"):
        bench.fourier_magnitude("nothing here")
