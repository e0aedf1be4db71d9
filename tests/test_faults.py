import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))
SYMMETRY = ["drain_stub_narrow_one_unit", "units_swapped", "gate_via_removed_one_unit"]


def copy_source(folder):
    shutil.copytree(ROOT / "src", folder / "src", ignore=shutil.ignore_patterns("__pycache__"))
    return folder


def apply(patch, folder):
    return subprocess.run(["patch", "-p1", "-F0", "--no-backup-if-mismatch", "-i", str(patch)], cwd=folder,
                          capture_output=True, text=True)


@pytest.mark.parametrize("patch", FAULTS, ids=lambda path: path.stem)
def test_patch_applies_exactly(patch, tmp_path):
    result = apply(patch, copy_source(tmp_path))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "offset" not in result.stdout and "fuzz" not in result.stdout, result.stdout
    assert patch.read_text().startswith("Deliberate test bug:")


def symmetry_of(folder):
    # the copy, not this tree, must be imported
    env = dict(os.environ, PYTHONPATH=str(folder / "src"))
    build = subprocess.run([sys.executable, "-c", "from pa_core.cells import pa_switch; "
                            "pa_switch().write_gds('pa_switch.gds')"], cwd=folder, capture_output=True, text=True,
                           env=env)
    assert build.returncode == 0, build.stderr
    return subprocess.run([sys.executable, "-m", "sg13prims.checks", "symmetry", "pa_switch.gds"], cwd=folder,
                          capture_output=True, text=True, env=env)


@pytest.mark.parametrize("name", SYMMETRY)
def test_symmetry_catches(name, tmp_path):
    folder = copy_source(tmp_path)
    assert apply(ROOT / "tests" / "faults" / f"{name}.patch", folder).returncode == 0
    result = symmetry_of(folder)
    assert result.returncode == 1
    assert result.stdout.splitlines()[-1].startswith("symmetry: FAIL")


def test_symmetry_passes_the_clean_copy(tmp_path):
    result = symmetry_of(copy_source(tmp_path))
    assert result.returncode == 0 and result.stdout.splitlines()[-1] == "symmetry: PASS"


def test_mos_tests_catch_lines_off_the_pcell(tmp_path):
    folder = copy_source(tmp_path)
    shutil.copytree(ROOT / "tests", folder / "tests", ignore=shutil.ignore_patterns("__pycache__"))
    assert apply(ROOT / "tests" / "faults" / "lines_off_pcell.patch", folder).returncode == 0
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_mos.py",
                             "-k", "pcell"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=str(folder / "src")))
    assert result.returncode == 1 and "2 failed" in result.stdout.splitlines()[-1], result.stdout[-2000:]


def test_current_density_catches_the_narrowed_drain_strap(tmp_path):
    # the clean ff_cold currents of make currents, through the layout of the patched copy
    currents = ROOT / "build" / "currents" / "pa_switch_ff_cold.json"
    assert currents.is_file(), f"no {currents}, run make currents first"
    folder = copy_source(tmp_path)
    assert apply(ROOT / "tests" / "faults" / "drain_strap_narrow.patch", folder).returncode == 0
    env = dict(os.environ, PYTHONPATH=str(folder / "src"))
    build = subprocess.run([sys.executable, "-c", "from pa_core.cells import pa_switch; "
                            "pa_switch().write_gds('pa_switch.gds')"], cwd=folder, capture_output=True, text=True,
                           env=env)
    assert build.returncode == 0, build.stderr
    result = subprocess.run([sys.executable, "-m", "sg13prims.checks", "current_density", "pa_switch.gds",
                             str(currents)], cwd=folder, capture_output=True, text=True, env=env)
    assert result.returncode == 1, result.stdout[-2000:]
    over = [line for line in result.stdout.splitlines() if "over its limit" in line]
    assert len(over) == 1 and over[0].startswith("current_density: OUTP TopMetal1: cross-section over its limit, "
                                                 "0.500 um"), result.stdout[-2000:]
