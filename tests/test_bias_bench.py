import subprocess
from pathlib import Path

import pytest

from pa_core.cells import pa_bias, pa_switch
from pa_core.measure import bias as measure

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("bias_netlists")
    bias = folder / "pa_bias.spice"
    bias.write_text(pa_bias().spice())
    switch = folder / "pa_switch.spice"
    switch.write_text(pa_switch().spice())
    return bias, switch


@pytest.fixture(scope="module")
def schematic_dc(netlists, tmp_path_factory):
    return measure.dc(tmp_path_factory.mktemp("dc"), netlists[0])


def test_vcas_at_tt_against_a_literal_and_the_current_by_hand(schematic_dc):
    vcas, current, _ = schematic_dc[("tt", 3.3)]
    assert vcas == pytest.approx(2.0, abs=0.05)
    # R and Rp are 134.3 and 28.3 squares of 260 ohm with 70 ohm of heads each, about 42.4 kohm in all
    total = 260 * (134.3 + 28.3) + 140
    assert current == pytest.approx((3.3 - vcas) / total, rel=0.03)


def test_every_point_holds_the_window_and_the_limits(schematic_dc):
    rows, summary, over = measure.dc_report(schematic_dc, 2.0)
    figures = dict(summary)
    assert figures["vcas_error_v"] <= 0.05
    assert 20 <= figures["ibias_min_ua"] and figures["ibias_max_ua"] <= 50
    assert 3.63 * figures["ibias_max_ua"] * 1e-6 < 0.2e-3
    assert over == []


def test_extracted_netlist_holds_the_window(tmp_path):
    gds = ROOT / "build" / "gds" / "pa_bias.gds"
    assert gds.is_file(), "make views writes build/gds/pa_bias.gds"
    result = subprocess.run(["signoff", "extract", "signoff/pa_core.toml", "pa_bias"], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr
    _, summary, over = measure.dc_report(measure.dc(tmp_path, ROOT / "build" / "extracted" / "pa_bias.spice"), 2.0)
    assert dict(summary)["vcas_error_v"] <= 0.05 and over == []


def test_ripple_stays_in_the_window(netlists, tmp_path):
    results = measure.ripple(tmp_path, netlists[0], netlists[1], 2.0)
    assert len(results) == 6
    assert max(excursion for _, excursion in results.values()) <= 0.05


def test_netlist_with_wrong_ports_fails(tmp_path):
    netlist = tmp_path / "wrong.spice"
    netlist.write_text(pa_bias().spice().replace("VCAS VDDH VDDD VSS", "VCAS VDDH VSS VDDD", 1))
    with pytest.raises(measure.BiasError, match="ports"):
        measure.dc(tmp_path / "run", netlist)


def test_garbled_simulation_output_fails(netlists, tmp_path):
    deck = (measure.BENCHES / "bias_dc.sp").read_text().replace("write dc.raw all", "echo no output")
    with pytest.raises(measure.BiasError, match="no raw file"):
        measure.dc_point(tmp_path, deck, netlists[0].read_text(), "tt", 3.3)
    broken = (measure.BENCHES / "bias_dc.sp").read_text().replace("XDUT vcas", "XDUT")
    with pytest.raises(measure.BiasError):
        measure.dc_point(tmp_path / "broken", broken, netlists[0].read_text(), "tt", 3.3)
