# ------------------------------------------------------------------------------
# test_worst.py  worst-case pickers
# ------------------------------------------------------------------------------
import math

import pytest

from sram_measure.worst import WorstCaseError, largest, smallest


@pytest.mark.parametrize("order", [1, -1])
def test_pickers_in_both_orders(order):
    columns = dict(list({"col3": 2.5e-9, "col7": 4.1e-9, "col12": 1.2e-9}.items())[::order])
    assert largest(columns) == ("col7", 4.1e-9)
    assert smallest(columns) == ("col12", 1.2e-9)


def test_negative_values():
    assert largest({"a": -3.0, "b": -1.0}) == ("b", -1.0)
    assert smallest({"a": -3.0, "b": -1.0}) == ("a", -3.0)


def test_empty_raises():
    with pytest.raises(WorstCaseError):
        largest({})
    with pytest.raises(WorstCaseError):
        smallest({})


@pytest.mark.parametrize("position", [0, 1, 2])
def test_nan_raises_wherever_it_stands(position):
    values = [1.0, 2.0, 3.0]
    values[position] = math.nan
    named = {f"col{index}": value for index, value in enumerate(values)}
    with pytest.raises(WorstCaseError):
        largest(named)
    with pytest.raises(WorstCaseError):
        smallest(named)
