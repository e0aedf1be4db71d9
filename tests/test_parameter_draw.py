import tomllib
from pathlib import Path

import pytest

from sg13prims import catalog
from sg13prims.bias import CascodeBias
from sg13prims.driver import Inverter, TaperedDriver
from sg13prims.mos import MosArray
from sg13prims.quantities import ParamError
from sg13prims.rings import GuardRing, IsolationRing
from sg13prims.strap import Strap
from sg13prims.switch import SwitchPair
from sg13prims.viastack import ViaStack

CASES = Path(__file__).parent / "cases" / "draw"
PENDING = Path(__file__).parents[1] / "signoff" / "pending"
CLASSES = {kind.__name__: kind for kind in
           (Strap, ViaStack, GuardRing, IsolationRing, MosArray, SwitchPair, Inverter, TaperedDriver, CascodeBias)}
OUTCOMES = ("refused", "builds")


# CASE FILES
# A case is one parameter set of the draw and what it must give: a ParamError that names the parameter or
# relation and the rule, or a cell that builds and that the catalog signs off through the kit's DRC deck.

def read_cases(folder=CASES):
    found = []
    for path in sorted(folder.glob("*.toml")):
        for case in tomllib.loads(path.read_text()).get("case", []):
            found.append((path.name, case))
    return found


def check_case(case):
    for key in ("name", "class", "outcome", "params"):
        if key not in case:
            raise ValueError(f"case {case.get('name', '?')}: no {key}")
    if case["class"] not in CLASSES:
        raise ValueError(f"case {case['name']}: unknown class {case['class']}")
    if case["outcome"] not in OUTCOMES:
        raise ValueError(f"case {case['name']}: outcome {case['outcome']!r} is not one of {OUTCOMES}")
    if case["outcome"] == "refused" and not case.get("names"):
        raise ValueError(f"case {case['name']}: a refusal names its parameter and rule")
    if case["outcome"] == "builds" and case.get("catalog") not in catalog.CATALOG:
        raise ValueError(f"case {case['name']}: no catalog cell {case.get('catalog')!r} signs it off")


def pending_rows(path=PENDING):
    return {line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")}


CASE_LIST = read_cases()


def case_params():
    found = []
    for file_name, case in CASE_LIST:
        marks = []
        if case.get("miss"):
            marks.append(pytest.mark.xfail(strict=True, reason=f"listed as {case['miss']}"))
        found.append(pytest.param(case, id=f"{file_name}:{case.get('name', '?')}", marks=marks))
    return found


def test_cases_are_present():
    assert len(CASE_LIST) >= 10


@pytest.mark.parametrize("case", case_params())
def test_draw_case(case):
    check_case(case)
    kind = CLASSES[case["class"]]
    if case["outcome"] == "refused":
        with pytest.raises(ParamError) as refusal:
            kind(name="draw", **case["params"]).layout()
        for text in case["names"]:
            assert text in str(refusal.value), f"the refusal does not name {text}: {refusal.value}"
        return

    cell_kind, values, _ = catalog.CATALOG[case["catalog"]]
    assert cell_kind is kind and values == case["params"], f"catalog cell {case['catalog']} is another set"
    catalog.build(case["catalog"]).layout()


def test_every_listed_miss_stands_in_pending():
    rows = pending_rows()
    for _, case in CASE_LIST:
        if case.get("miss"):
            assert case["miss"] in rows, f"{case['miss']} is not in signoff/pending"


# CASE READER

def test_a_case_without_outcome_or_rule_is_refused():
    with pytest.raises(ValueError, match="no outcome"):
        check_case(dict(name="x", **{"class": "Strap"}, params={}))
    with pytest.raises(ValueError, match="names its parameter"):
        check_case(dict(name="x", **{"class": "Strap"}, outcome="refused", params={}))
    with pytest.raises(ValueError, match="unknown class"):
        check_case(dict(name="x", **{"class": "Nokit"}, outcome="refused", params={}))
    with pytest.raises(ValueError, match="no catalog cell"):
        check_case(dict(name="x", **{"class": "Strap"}, outcome="builds", catalog="nokit_cell", params={}))


def test_a_garbled_case_file_fails(tmp_path):
    (tmp_path / "bad.toml").write_text("[[case]\nname = ")
    with pytest.raises(tomllib.TOMLDecodeError):
        read_cases(tmp_path)
