import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

from pa_core.measure import simulator
from pa_core.measure.simulator import SimulationError

CASES = Path(__file__).parent / "cases" / "raw"
spec = importlib.util.spec_from_file_location("raw_file_cases", CASES / "files.py")
files = importlib.util.module_from_spec(spec)
spec.loader.exec_module(files)


def read(tmp_path, blob, axis="time"):
    path = tmp_path / "case.raw"
    path.write_bytes(blob)
    return simulator.read_raw(path, axis=axis)


# SYNTHETIC FILES

def test_good_file_reads_back(tmp_path):
    wave = read(tmp_path, files.good())
    assert list(wave) == ["time", "v(out)", "i(vpa)"]
    assert wave["time"].tolist() == [0.0, 1e-9, 2e-9, 3e-9]
    assert wave["v(out)"].tolist() == [0.0, 0.5, 1.0, 0.25]
    assert wave["i(vpa)"].tolist() == [-1e-3, -2e-3, 0.0, 4e-3]


@pytest.mark.parametrize("size", [1, 8, 24, 96])
def test_file_cut_short_fails(tmp_path, size):
    with pytest.raises(SimulationError, match=f"cut short: {96 - size} of 96 bytes"):
        read(tmp_path, files.cut_short(size))


def test_point_count_is_checked_against_the_data(tmp_path):
    with pytest.raises(SimulationError, match="cut short: 96 of 120 bytes"):
        read(tmp_path, files.header(points=5) + files.data())
    with pytest.raises(SimulationError, match="24 bytes past its last point"):
        read(tmp_path, files.header(points=3) + files.data())


def test_complex_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="flagged 'complex', complex data"):
        read(tmp_path, files.complex_plot(), axis=None)


def test_two_plots_fail(tmp_path):
    with pytest.raises(SimulationError, match="more than one plot"):
        read(tmp_path, files.two_plots())


def test_ascii_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="no binary raw file but ASCII"):
        read(tmp_path, files.ascii_values())


@pytest.mark.parametrize("name", sorted(files.GARBLED))
def test_garbled_header_fails(tmp_path, name):
    blob, words = files.GARBLED[name]
    with pytest.raises(SimulationError, match=words):
        read(tmp_path, blob)


def test_axis_is_checked(tmp_path):
    with pytest.raises(SimulationError, match="starts with time, not frequency"):
        read(tmp_path, files.good(), axis="frequency")
    backwards = files.data((files.TIME[::-1], files.VOLTAGE, files.CURRENT))
    with pytest.raises(SimulationError, match="time does not increase"):
        read(tmp_path, files.header() + backwards)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SimulationError, match="no raw file"):
        simulator.read_raw(tmp_path / "absent.raw")


# FILES WRITTEN BY NGSPICE

@pytest.fixture(scope="module")
def divider(tmp_path_factory):
    folder = tmp_path_factory.mktemp("divider")
    shutil.copy(CASES / "divider.sp", folder / "divider.sp")
    simulator.ngspice(folder, "divider.sp", timeout=60)
    return folder


def test_ngspice_transient_reads_back(divider):
    wave = simulator.read_raw(divider / "tran.raw", axis="time")
    assert sorted(wave) == ["time", "v(in)", "v(out)"]
    assert wave["time"][0] == 0 and wave["time"][-1] == pytest.approx(2e-6)
    source = np.sin(2 * np.pi * 1e6 * wave["time"])
    assert np.max(abs(wave["v(in)"] - source)) < 1e-9
    assert np.max(abs(wave["v(out)"] - source / 2)) < 1e-9


@pytest.mark.parametrize("name, words", [
    ("ac.raw", "flagged 'complex'"),
    ("two.raw", "more than one plot"),
    ("ascii.raw", "no binary raw file but ASCII"),
])
def test_other_ngspice_files_fail(divider, name, words):
    with pytest.raises(SimulationError, match=words):
        simulator.read_raw(divider / name)
