import pytest

from sg13prims.driver import Inverter, TaperedDriver
from sg13prims.mos import MosArray
from sg13prims.quantities import ParamError
from sg13prims.rings import GuardRing, IsolationRing
from sg13prims.strap import Strap
from sg13prims.viastack import ViaStack
from sg13prims.switch import SwitchPair

VALID = {
    MosArray: dict(model="sg13_lv_nmos", finger_width="10 um", length="0.13 um", fingers=4, current="1 mA"),
    SwitchPair: dict(switch_width="800 um", cascode_width="500 um"),
    Strap: dict(layer="Metal2", current="1 mA", length="10 um"),
    ViaStack: dict(bottom="Metal1", top="Metal2", width="2 um", height="2 um", current="1 mA"),
    GuardRing: dict(kind="ptap", inner_width="5 um", inner_height="5 um", ring_width="0.5 um", net="VSS"),
    IsolationRing: dict(inner_width="5 um", inner_height="5 um", ring_width="1 um", net="VDDD"),
    Inverter: dict(fingers=4, nmos_finger="1 um", pmos_finger="2 um"),
    TaperedDriver: dict(load_capacitance="1.27 pF", input_capacitance="12 fF", last_ratio=1.5),
}


def bounded():
    for primitive, values in VALID.items():
        for name, param in primitive.params().items():
            for bound, sign in ((param.min, -1), (param.max, 1)):
                if bound is not None:
                    yield pytest.param(primitive, name, param, bound, sign,
                                       id=f"{primitive.__name__}.{name}.{'min' if sign < 0 else 'max'}")


def just_past(param, bound, sign):
    step = param.grid or (1 if param.unit is None else 0.01)
    value = bound + sign * step
    if param.unit is None:
        return int(value) if float(value).is_integer() else value
    return f"{value} {param.unit}"


def test_valid_values_build():
    for primitive, values in VALID.items():
        primitive(**values)


@pytest.mark.parametrize("primitive, name, param, bound, sign", list(bounded()))
def test_every_limit_refuses_a_value_just_past_it(primitive, name, param, bound, sign):
    values = dict(VALID[primitive], **{name: just_past(param, bound, sign)})
    with pytest.raises(ParamError) as error:
        primitive(**values)
    assert f".{name} = " in str(error.value) or name in str(error.value)


@pytest.mark.parametrize("primitive", list(VALID))
def test_every_required_parameter_is_refused_when_missing(primitive):
    for name, param in primitive.params().items():
        if param.default is None and name in VALID[primitive]:
            values = {key: value for key, value in VALID[primitive].items() if key != name}
            with pytest.raises(ParamError, match="a value is required"):
                primitive(**values)


# COUNTS AND FLAGS

def test_fingers_must_be_whole():
    with pytest.raises(ParamError, match="MosArray.fingers = 4.5: must be a whole number"):
        MosArray(**dict(VALID[MosArray], fingers=4.5))


def test_units_per_side_must_be_whole():
    with pytest.raises(ParamError, match="SwitchPair.units_per_side = 2.0: must be a whole number"):
        SwitchPair(**dict(VALID[SwitchPair], units_per_side=2.0))


def test_buried_must_be_a_flag():
    with pytest.raises(ParamError, match="GuardRing.buried = 0: must be True or False"):
        GuardRing(**dict(VALID[GuardRing], buried=0))
