import subprocess
import sys
from pathlib import Path

import pytest

from pa_core.measure import extracted
from pa_core.measure.extracted import NetlistError

CASES = Path(__file__).parent / "cases" / "extracted"


def netlist(name):
    return extracted.read_netlist(CASES / name)


def figures(name):
    rows, _ = extracted.measure(netlist(name))
    return dict(rows)


# HAND-CALCULATED NETWORKS

def test_ladder():
    resistors = extracted.net_resistors(netlist("ladder.spice"), "OUTP")
    value = extracted.effective_resistance(resistors, {"OUTP"}, {"OUTP__t1"})
    assert value == pytest.approx(5 / 3, rel=1e-12)


def test_ladder_in_ngspice():
    resistors = extracted.net_resistors(netlist("ladder.spice"), "OUTP")
    assert extracted.spice_resistance(resistors, "OUTP", {"OUTP__t1"}) == pytest.approx(5 / 3, rel=1e-6)


def test_cell():
    values = figures("cell.spice")
    assert values["rstrap_outp_ohm"] == pytest.approx(2.2)
    assert values["rstrap_outn_ohm"] == pytest.approx(2.2)
    assert values["rstrap_vss_p_ohm"] == pytest.approx(2 / 3)
    assert values["rstrap_vss_n_ohm"] == pytest.approx(0.25)
    assert values["rnode_p_net_xp_ohm"] == pytest.approx(1.0)
    assert values["rnode_n_net_xn_ohm"] == pytest.approx(0.75)
    assert (values["terminals_outp"], values["terminals_vss_p"], values["terminals_vss_n"]) == (2, 2, 1)
    assert values["rstrap_gp_ohm"] == pytest.approx(1.0) and values["rstrap_gn_ohm"] == pytest.approx(0.5)
    assert values["side_difference_out"] == pytest.approx(0.0)
    assert values["side_difference_vss"] == pytest.approx(2 * (2 / 3 - 0.25) / (2 / 3 + 0.25))
    assert values["side_difference_gate"] == pytest.approx(2 / 3)


def test_side_difference_in_both_orders():
    assert extracted.side_difference(1.02, 1.0) == pytest.approx(0.02 / 1.01)
    assert extracted.side_difference(1.0, 1.02) == pytest.approx(-0.02 / 1.01)


def test_cell_in_ngspice():
    rows, checks = extracted.measure(netlist("cell.spice"), check_spice=True)
    ((label, mine, spice),) = checks
    assert label == "outp" and spice == pytest.approx(2.2, rel=1e-6) and mine == pytest.approx(spice, rel=1e-9)


# WORST AND BEST TERMINAL

def test_terminal_spread_both_orders():
    values = figures("cell.spice")
    for side in ("outp", "outn"):
        assert values["rterminal_min_%s_ohm" % side] == pytest.approx(3.0)
        assert values["rterminal_max_%s_ohm" % side] == pytest.approx(4.0)


@pytest.mark.parametrize("values", [{"a": 1.0, "b": 2.5}, {"a": 2.5, "b": 1.0}])
def test_spread_picks_by_value(values):
    low, high = extracted.spread(values)
    assert low[1] == 1.0 and high[1] == 2.5
    assert values[low[0]] == 1.0 and values[high[0]] == 2.5


def test_point_resistances():
    resistors = extracted.net_resistors(netlist("cell.spice"), "OUTN")
    values = extracted.point_resistances(resistors, "OUTN", {"OUTN__d1", "OUTN__d2"})
    assert values == pytest.approx({"OUTN__d1": 4.0, "OUTN__d2": 3.0})


# BAD INPUTS

def test_missing_pin():
    with pytest.raises(NetlistError, match="pin node OUTP not found"):
        extracted.measure(netlist("missing_pin.spice"))


def test_floating_terminal():
    with pytest.raises(NetlistError, match="OUTP__d2 is not connected"):
        extracted.measure(netlist("floating.spice"))


def test_floating_terminal_with_terminals_shorted():
    resistors = extracted.net_resistors(netlist("floating.spice"), "OUTP")
    with pytest.raises(NetlistError, match="OUTP__d2 is not connected"):
        extracted.effective_resistance(resistors, {"OUTP"}, {"OUTP__d1", "OUTP__d2"})


def test_garbled_line():
    with pytest.raises(NetlistError, match="line 18"):
        netlist("garbled.spice")


def test_empty_file():
    with pytest.raises(NetlistError, match="no .subckt"):
        netlist("empty.spice")


@pytest.mark.parametrize("text, message", [
    ("* x\n.subckt a P\nQ1 P 0 0 npn\n.ends\n", "cannot parse"),
    ("* x\n.subckt a P\nR1 P P__x 1.2.3\n.ends\n", "not a number"),
    ("* x\n.subckt a P\nR1 P P__x 0\n.ends\n", "positive"),
    ("* x\n.subckt a P\nR1 P P__x 1\n", "no .ends"),
    ("* x\nR1 P P__x 1\n", "outside"),
    ("* x\n.subckt a P\nR1 P Q__x 1\n.ends\n", None),
])
def test_bad_text(text, message):
    with pytest.raises(NetlistError, match=message):
        parsed = extracted.parse_netlist(text)
        extracted.net_resistors(parsed, "P")


@pytest.mark.parametrize("name", ["garbled.spice", "empty.spice", "missing_pin.spice", "absent.spice"])
def test_command_line_fails(name):
    result = subprocess.run([sys.executable, "-m", "pa_core.measure.extracted", str(CASES / name)],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert result.returncode == 2 and result.stdout == "" and result.stderr.startswith("extracted:")


def test_command_line():
    result = subprocess.run([sys.executable, "-m", "pa_core.measure.extracted", str(CASES / "cell.spice"),
                             "--spice-check"], stdout=subprocess.PIPE, text=True)
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert result.returncode == 0
    assert float(values["rstrap_outp_ohm"]) == pytest.approx(2.2)
    assert float(values["rstrap_outp_spice_ohm"]) == pytest.approx(2.2)

