import pytest

from sg13prims.quantities import Count, Flag, Param, ParamError, Typed


class Sample(Typed):
    width = Param("um", min=0.3, max=10, grid=0.01, source="Layout Rules, section 5.8")
    fingers = Count(min=1, max=200)
    mode = Param(None, choices={"ptap", "ntap"}, default="ptap")
    buried = Flag(default=False)


def build(**changes):
    values = dict(width="1 um", fingers=4)
    values.update(changes)
    return Sample(**{key: value for key, value in values.items() if value is not None})


def test_accepts_values_at_the_limits():
    assert build(width="0.3 um").um("width") == pytest.approx(0.3)
    assert build(width="10 um", fingers=200).fingers == 200


def test_converts_units():
    assert build(width="1500 nm").um("width") == pytest.approx(1.5)


@pytest.mark.parametrize("changes, words", [
    (dict(width="0.29 um"), "below the limit 0.3"),
    (dict(width="10.01 um"), "above the limit 10"),
    (dict(fingers=0), "below the limit 1"),
    (dict(fingers=201), "above the limit 200"),
    (dict(width="1.005 um"), "grid"),
    (dict(width="1 mA"), "wrong dimension"),
    (dict(width=1.0), "needs a unit"),
    (dict(width="wide"), "not a quantity"),
    (dict(width=None), "a value is required"),
    (dict(fingers="4"), "whole number"),
    (dict(fingers=4.0), "whole number"),
    (dict(fingers=4.5), "whole number"),
    (dict(fingers=True), "whole number"),
    (dict(buried=0), "must be True or False"),
    (dict(buried="yes"), "must be True or False"),
    (dict(mode="nokit"), "must be one of"),
])
def test_refuses_and_names_the_limit(changes, words):
    with pytest.raises(ParamError) as error:
        build(**changes)
    text = str(error.value)
    assert words in text
    assert text.startswith("Sample.")


def test_error_cites_the_source():
    with pytest.raises(ParamError, match="Layout Rules, section 5.8"):
        build(width="0.2 um")


def test_unknown_parameter_is_refused():
    with pytest.raises(ParamError, match="unknown parameter"):
        build(colour="red")


def test_counts_and_flags_keep_their_type():
    sample = build(buried=True)
    assert sample.fingers == 4 and type(sample.fingers) is int
    assert sample.buried is True and build().buried is False
