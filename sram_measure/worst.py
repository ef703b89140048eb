# ------------------------------------------------------------------------------
# worst.py  worst case of a set of named figures
# ------------------------------------------------------------------------------
from __future__ import annotations

import math
from typing import Mapping


class WorstCaseError(ValueError):
    pass


def largest(values: Mapping[str, float]) -> tuple[str, float]:
    name = max(_checked(values), key=lambda key: values[key])
    return name, float(values[name])


def smallest(values: Mapping[str, float]) -> tuple[str, float]:
    name = min(_checked(values), key=lambda key: values[key])
    return name, float(values[name])


def _checked(values: Mapping[str, float]) -> list[str]:
    # NaN compares false both ways, so max() and min() would pass over it
    if not values:
        raise WorstCaseError("no values to pick the worst case from")
    for name, value in values.items():
        if math.isnan(float(value)):
            raise WorstCaseError(f"value of '{name}' is NaN")
    return list(values)
