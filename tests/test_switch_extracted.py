import subprocess
from pathlib import Path

import pytest

from pa_core.measure import bench, extracted

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def netlist():
    assert (ROOT / "build" / "gds" / "pa_switch.gds").is_file(), "make views writes build/gds/pa_switch.gds"
    result = subprocess.run(["signoff", "extract", "signoff/pa_core.toml", "pa_switch"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    return ROOT / "build" / "extracted" / "pa_switch.spice"


def test_both_sides_see_the_same_straps(netlist):
    rows, _ = extracted.measure(extracted.read_netlist(netlist))
    values = dict(rows)
    for figure in ("out", "vss", "gate"):
        assert abs(values[f"side_difference_{figure}"]) <= 0.02, figure
    nodes = [value for name, value in rows if name.startswith("rnode_")]
    assert len(nodes) == 4 and max(nodes) <= 1.02 * min(nodes)


def test_both_sides_see_the_same_drain_capacitance(netlist, tmp_path):
    rows, errors = bench.cap(tmp_path, netlist)
    values = dict(rows)
    p_side, n_side = values["cdrain_p_ff"], values["cdrain_n_ff"]
    assert abs(p_side - n_side) <= 0.01 * min(p_side, n_side)
    assert all(abs(error) <= bench.TOLERANCE for error in errors)
