import math

import pytest

from rasband.measure import MeasureError, worst


def test_mapping_in_both_orders():
    forward = {"000": 1.8, "001": 1.2, "011": 2.5}
    backward = dict(reversed(list(forward.items())))

    for values in (forward, backward):
        assert worst(values, "min") == (1.2, "001")
        assert worst(values, "max") == (2.5, "011")


def test_sequence_in_both_orders():
    values = [3.0, -1.0, 2.0, 7.5]

    assert worst(values, "min") == (-1.0, 1)
    assert worst(values, "max") == (7.5, 3)
    assert worst(values[::-1], "min") == (-1.0, 2)
    assert worst(values[::-1], "max") == (7.5, 0)


@pytest.mark.parametrize("values", [[], {}, [1.0, math.nan], {"a": math.nan}])
def test_empty_or_nan_fails(values):
    with pytest.raises(MeasureError):
        worst(values, "min")


def test_unknown_sense_fails():
    with pytest.raises(MeasureError, match="sense"):
        worst([1.0, 2.0], "lowest")
