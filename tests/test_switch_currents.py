import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from pa_core.measure.extracted import net_of, read_netlist
from sg13prims.checks.__main__ import main as checks

ROOT = Path(__file__).resolve().parents[1]
CURRENTS = ROOT / "build" / "currents" / "pa_switch_ff_cold.json"
LAYOUT = ROOT / "build" / "gds" / "pa_switch.gds"
FINGERS_PER_SIDE = 80


@pytest.fixture(scope="module")
def currents():
    if not CURRENTS.is_file():
        pytest.fail(f"no {CURRENTS}, run make currents first")
    return json.loads(CURRENTS.read_text())


def hand_finger_current(pout_dbm, efficiency, vpa):
    """RMS current of one switch finger of an ideal current-mode core: the supply current for half a period."""
    supply = 1e-3 * 10 ** (pout_dbm / 10) / efficiency / vpa
    return 1e3 * supply / math.sqrt(2) / FINGERS_PER_SIDE


def test_hand_figure_of_the_review():
    # 13.46 dBm at 61 % and 1.2 V draw 30.3 mA
    assert hand_finger_current(13.46, 0.61, 1.2) == pytest.approx(0.268, abs=0.001)


def test_switch_finger_current_against_the_supply_current(currents):
    # the drain efficiency of the run is its output power over the supply power
    pout = 1e-3 * 10 ** (currents["pout_dbm"] / 10)
    efficiency = pout / (1e-3 * currents["supply_ma"] * currents["vpa_v"])
    hand = hand_finger_current(currents["pout_dbm"], efficiency, currents["vpa_v"])
    switches = [row["drain_ma"] for row in currents["fingers"] if row["model"] == "sg13_lv_nmos"]
    assert len(switches) == 2 * FINGERS_PER_SIDE
    assert np.mean(switches) == pytest.approx(hand, rel=0.15)


def test_gate_exit_against_the_kit_rule(currents, capsys):
    # The Metal3 exit of GP carries every side P switch gate current to its pin: 2 mA/um over 7.92 um, and the
    # RMS of the summed gate waves of the fingers whose gate the extracted netlist puts on GP.
    gates = {device.name: net_of(device.nodes[1]) for device in read_netlist(currents["netlist"]).devices}
    waves = [row["gate_wave"] for row in currents["fingers"] if gates[row["device"]] == "GP"]
    assert len(waves) == FINGERS_PER_SIDE
    hand = math.sqrt(np.mean(np.sum(waves, axis=0) ** 2))

    code = checks(["current_density", str(LAYOUT), str(CURRENTS)])
    lines = capsys.readouterr().out.splitlines()
    assert code == 0, "\n".join(lines[-5:])
    line = next(line for line in lines if line.startswith("current_density: GP Metal3: least margin"))
    width, current, limit = (float(value) for value in
                             re.search(r"([\d.]+) um carries ([\d.]+) mA, limit ([\d.]+) mA", line).groups())
    assert width == pytest.approx(7.92)
    assert limit == pytest.approx(2.0 * 7.92)
    assert current == pytest.approx(hand, rel=0.01)
