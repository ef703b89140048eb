# ------------------------------------------------------------------------------
# figures.py  'name = number' lines of bench and tool logs
# ------------------------------------------------------------------------------
from __future__ import annotations

import math
import re
from typing import Iterable

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


class FigureError(ValueError):
    pass


def read_figures(text: str, names: Iterable[str] | None = None,
                 error: type[Exception] = FigureError) -> dict[str, float]:
    """Lines 'name = number' of a log. Without names every such line is taken.
    With names only those are, each must be printed as a finite number, and a
    missing one is an error. A figure taken twice is an error, raised as the
    caller's own exception class."""
    wanted = None if names is None else list(names)
    figures: dict[str, float] = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if wanted is not None and name not in wanted:
            continue
        try:
            number = float(value)
        except ValueError:
            continue
        if wanted is not None and not math.isfinite(number):
            continue
        if name in figures:
            raise error(f"'{name}' is printed twice")
        figures[name] = number
    if wanted is not None:
        missing = [name for name in wanted if name not in figures]
        if missing:
            raise error("figures missing: " + ", ".join(missing))
    return figures
