import subprocess
import sys

import pytest

from sg13prims import kit


# LAYOUT RULES FROM THE KIT

@pytest.mark.parametrize("rule_id, value", [
    ("Cnt_a", 0.16), ("Cnt_b", 0.18), ("V1_b1", 0.29), ("Mn_e", 0.24), ("TV2_b", 1.06), ("TM1_a", 1.64),
    ("nmosi_b", 1.24), ("Slt_c", 30.0),
])
def test_rules_against_the_layout_rules(rule_id, value):
    assert kit.rule(rule_id) == pytest.approx(value)


def test_tables_are_built_from_the_rules():
    assert kit.CUT_RULES["Via2"] == dict(size=0.19, space=0.22, below=0.005, above=0.005, endcap=0.05)
    assert kit.METAL_RULES["Metal1"] == dict(width=0.16, space=0.18, wide_space=0.22)


def test_unknown_rule_is_an_error():
    with pytest.raises(kit.KitError, match="no numeric layout rule nokit_a"):
        kit.rule("nokit_a")


def test_missing_kit_is_an_error(tmp_path):
    result = subprocess.run([sys.executable, "-c", "import sg13prims.kit"], capture_output=True, text=True,
                            env={"PDK_ROOT": str(tmp_path), "PYTHONPATH": kit.__file__.rsplit("/sg13prims/", 1)[0]})
    assert result.returncode != 0 and "kit ihp-sg13g2 is not installed" in result.stderr


# PCELL LIBRARY

def test_parallel_loads_of_the_pcell_library():
    # the kit's loader shares a temp file between processes, which failed 2 of 24 parallel loads in a trial
    code = "from sg13prims.kit import new_layout; new_layout()"
    runs = [subprocess.Popen([sys.executable, "-c", code], stderr=subprocess.PIPE, text=True) for _ in range(8)]
    errors = [run.communicate()[1] for run in runs]
    assert [run.returncode for run in runs] == [0] * 8, errors
