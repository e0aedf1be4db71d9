import csv
import importlib.util
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from pa_core.measure.simulator import SimulationError

STUDY = Path(__file__).resolve().parents[1] / "study" / "hv_bulk" / "run_study.py"
spec = importlib.util.spec_from_file_location("run_study", STUDY)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

# Sources only, so the figures follow from the waveforms by hand. OUTP - OUTN is 2 V at 1.84 GHz into
# 200 ohm (10 mW), VPA gives 1.2 V into 100 ohm (14.4 mW), and each drain is at 2.2 V when its switch turns on.
DECK = """sources for the study measurement
.param per={{1/1.84e9}}
VOUTP outp 0 SIN(1.2 1.0 1.84e9 0 0 90)
VOUTN outn 0 SIN(1.2 -1.0 1.84e9 0 0 90)
VPA vpa 0 1.2
RPA vpa 0 100
VDDH vddh 0 3.3
VWA wa 0 PWL(0 0 {a_at}n {a_peak} {a_end}n 0)
VWB wb 0 PWL(0 0 {b_at}n {b_peak} {b_end}n 0)
VXA xa 0 0.9
.tran {{per/256}} {{60*per}} 0 {{per/256}}
.control
set filetype=binary
run
write run.raw
quit
.endc
.end
"""

# Two cascodes whose wells are their only moving terminal, so the junction figure is the well's peak.
DEVICES = """XMA 0 0 xa wa sg13_hv_nmos w=1u l=0.45u
XMB 0 0 0 wb sg13_hv_nmos w=1u l=0.45u
"""


def simulate(tmp_path, a_peak, b_peak, a_at=5, b_at=15):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "deck.cir").write_text(DECK.format(a_peak=a_peak, b_peak=b_peak, a_at=a_at, a_end=a_at + 2,
                                                   b_at=b_at, b_end=b_at + 2))
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return study.evaluate(tmp_path, DEVICES)


def passing_row():
    return {"hv_bulk_v": 1.5, "pout_dbm": 12.0, "drain_eff_pct": 50.0, "lv_peak_v": 1.5, "hv_terminal_v": 2.9,
            "iso_forward_v": 0.05, "junction_v": 0.45}


# HAND VALUES

def test_figures_match_the_hand_values(tmp_path):
    row = simulate(tmp_path, 0.45, 0.30)
    assert row["pout_dbm"] == pytest.approx(10.0, abs=0.02)
    assert row["drain_eff_pct"] == pytest.approx(100 * 10 / 14.4, rel=2e-3)
    assert row["drain_at_on_v"] == pytest.approx(2.2, abs=0.01)
    assert row["junction_v"] == pytest.approx(0.45, abs=1e-6)
    assert row["well_below_ring_v"] == pytest.approx(3.3 - 0.45, abs=1e-6)
    assert row["iso_forward_v"] == 0.0


# WORST OF TWO, IN BOTH ORDERS

@pytest.mark.parametrize("a_peak, b_peak, device", [(0.45, 0.30, "xma bd"), (0.30, 0.45, "xmb bd")])
def test_junction_takes_the_larger_well(tmp_path, a_peak, b_peak, device):
    row = simulate(tmp_path, a_peak, b_peak)
    assert row["junction_v"] == pytest.approx(0.45, abs=1e-6)
    assert row["junction_at"] == device


def test_source_above_its_well_is_not_forward_biased(tmp_path):
    # XMA's source sits at 0.9 V, above its well's 0.6 V peak, and XMB's well stays at 0.2 V
    row = simulate(tmp_path, 0.6, 0.2)
    assert row["junction_v"] == pytest.approx(0.6, abs=1e-6)
    assert row["junction_at"] == "xma bd"


# LIMITS

@pytest.mark.parametrize("key, value, failed", [
    ("junction_v", 0.501, "junction"),
    ("hv_bulk_v", 1.601, "hv_bulk"),
    ("lv_peak_v", 1.601, "lv"),
    ("hv_terminal_v", 3.001, "hv_terminal"),
    ("iso_forward_v", 0.101, "isolation"),
    ("pout_dbm", 10.99, "pout"),
    ("drain_eff_pct", 44.99, "eff"),
])
def test_just_past_each_limit_fails(key, value, failed):
    row = passing_row()
    assert study.verdict(row) == "pass"
    row[key] = value
    assert study.verdict(row) == "fail:" + failed


# MISSING INPUT

def test_device_on_a_node_not_in_the_raw_file_fails(tmp_path):
    simulate(tmp_path, 0.3, 0.2)
    with pytest.raises(KeyError):
        study.evaluate(tmp_path, DEVICES + "XMC 0 0 0 wc sg13_hv_nmos w=1u l=0.45u\n")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(SimulationError):
        study.evaluate(tmp_path, DEVICES)


# REVIEW DECKS

REVIEW = STUDY.parent / "review"
review_spec = importlib.util.spec_from_file_location("review_decks", REVIEW / "decks.py")
decks = importlib.util.module_from_spec(review_spec)
review_spec.loader.exec_module(decks)


@pytest.mark.parametrize("case, removed, added", [
    ("box_w11", ".param wbox=16u lbox=62u", ".param wbox=11u lbox=62u"),
    ("load_160", ".param ltank=14n ctank=0.01p q=30 rload=200", ".param ltank=14n ctank=0.01p q=30 rload=160"),
    ("stop_hold_p", ".tran {per/256} {60*per} 0 {per/256}", ".tran {per/256} {100*per} 0 {per/256}"),
    # 5 periods of 1.84 GHz end at 2717.39 ps
    ("ramp_5", "VPA vpa 0 PWL(0 0 {10*per} {vpa})", "VPA vpa 0 PWL(0p 0 2717.39p 1.2)"),
    ("mm_p_dud", ".param wrw=2u lrw=4.06u lrg=7.75u", ".param wrw=2u lrwp=3.844u lrgp=8.152u lrwn=4.06u lrgn=7.75u"),
    ("mm_split_vcas2.00", ".param vpa=1.2 vcas=1.8", ".param vpa=1.2 vcas=2"),
])
def test_generated_deck_carries_its_change(case, removed, added):
    study_lines = (STUDY.parent / "a4_well_divider.cir").read_text().splitlines()
    lines = decks.deck(case).splitlines()
    assert removed in study_lines and removed not in lines
    assert added in lines


def test_unknown_case_fails():
    with pytest.raises(KeyError):
        decks.deck("nocase")


@pytest.mark.parametrize("case, corner, named", [("nocase", "tt", "nocase"), ("box_w11", "nocorner", "nocorner")])
def test_unknown_case_or_corner_stops_before_any_run(tmp_path, case, corner, named):
    result = subprocess.run([sys.executable, str(REVIEW / "run_cases.py"), case, "--corners", corner], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert named in result.stderr and "Traceback" not in result.stderr


def test_deck_without_the_edited_line_fails(monkeypatch):
    garbled = (STUDY.parent / "a4_well_divider.cir").read_text().replace("{60*per}", "{50*per}")
    monkeypatch.setattr(decks, "base", lambda bias=False: garbled)
    with pytest.raises(ValueError):
        decks.deck("stop_hold_p")


def test_every_review_row_names_a_case_and_corner_of_its_command():
    lines = (REVIEW / "results.csv").read_text().splitlines()
    assert lines[0].startswith("# made by study/hv_bulk/review/run_cases.py")
    rows = list(csv.DictReader(lines[1:]))
    assert len({row["command"] for row in rows}) == len(rows)
    for row in rows:
        words = shlex.split(row["command"])
        assert words[:2] == ["python3", "study/hv_bulk/review/run_cases.py"]
        assert words[2:5] == [row["case"], "--corners", row["corner"]]
        assert row["case"] in decks.CASES
        assert any((folder / (row["corner"] + ".inc")).is_file()
                   for folder in (REVIEW / "corners", STUDY.parent / "corners"))
