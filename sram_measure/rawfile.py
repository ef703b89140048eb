# ------------------------------------------------------------------------------
# rawfile.py  reader for ngspice transient raw files
# ------------------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


# header fields
REQUIRED_FIELDS = ("title", "date", "plotname", "flags", "no. variables", "no. points")
OPTIONAL_FIELDS = ("command", "option")


@dataclass
class RawData:
    title: str
    plotname: str
    names: list[str]
    arrays: list[np.ndarray]

    @property
    def time(self) -> np.ndarray:
        return self.arrays[0]

    def __contains__(self, name: str) -> bool:
        return self._index(name) is not None

    def __getitem__(self, name: str) -> np.ndarray:
        index = self._index(name)
        if index is None:
            raise KeyError(f"no vector '{name}' in the raw file (it holds {', '.join(self.names)})")
        return self.arrays[index]

    def _index(self, name: str) -> int | None:
        # a node can be asked for as 'clk' or 'v(clk)'
        name = name.lower()
        candidates = [name]
        if name.startswith("v(") and name.endswith(")"):
            candidates.append(name[2:-1])
        else:
            candidates.append(f"v({name})")
        for candidate in candidates:
            if candidate in self.names:
                return self.names.index(candidate)
        return None


def read_raw(path: str | Path) -> RawData:
    path = Path(path)
    try:
        content = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: raw file not found") from None
    except OSError as error:
        raise RawFileError(f"{path}: cannot read raw file ({error.strerror})") from None
    if not content:
        raise RawFileError(f"{path}: raw file is empty")

    fields, names, data_kind, data_start = _read_header(path, content)
    variable_count = _count(path, fields, "no. variables")
    point_count = _count(path, fields, "no. points")

    flags = fields["flags"].lower().split()
    if "complex" in flags or "real" not in flags:
        raise RawFileError(f"{path}: flags '{fields['flags']}' are not real data")
    if len(names) != variable_count:
        raise RawFileError(f"{path}: header declares {variable_count} variables but lists {len(names)}")
    if names[0] != "time":
        raise RawFileError(f"{path}: first variable is '{names[0]}', not time (not a transient)")
    if point_count < 1:
        raise RawFileError(f"{path}: no points")

    if data_kind == "binary":
        table = _read_binary(path, content[data_start:], variable_count, point_count)
    else:
        table = _read_values(path, content[data_start:], variable_count, point_count)

    # sanity of the data itself
    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds values that are not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise RawFileError(f"{path}: time is not monotonic")

    arrays = [np.ascontiguousarray(table[:, column]) for column in range(variable_count)]
    return RawData(fields["title"], fields["plotname"], names, arrays)


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def _read_header(path: Path, content: bytes) -> tuple[dict[str, str], list[str], str, int]:
    fields: dict[str, str] = {}
    names: list[str] = []
    in_variables = False
    position = 0

    while True:
        end = content.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before 'Binary:' or 'Values:'")
        try:
            line = content[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: header holds non-ASCII bytes") from None
        position = end + 1

        keyword = line.strip().lower()
        if keyword in ("binary:", "values:"):
            if not in_variables:
                raise RawFileError(f"{path}: no 'Variables:' section")
            missing = [field for field in REQUIRED_FIELDS if field not in fields]
            if missing:
                raise RawFileError(f"{path}: header lacks {', '.join(missing)}")
            return fields, names, keyword[:-1] if keyword == "binary:" else "values", position

        if in_variables:
            names.append(_variable_name(path, line, len(names)))
            continue

        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon:
            raise RawFileError(f"{path}: unreadable header line '{line}'")
        if key == "variables":
            in_variables = True
        elif key in REQUIRED_FIELDS or key in OPTIONAL_FIELDS:
            fields[key] = value.strip()
        else:
            raise RawFileError(f"{path}: unknown header field '{key}'")


def _variable_name(path: Path, line: str, expected_index: int) -> str:
    parts = line.split()
    if len(parts) < 3 or parts[0] != str(expected_index):
        raise RawFileError(f"{path}: bad variable line '{line.strip()}'")
    return parts[1].lower()


def _count(path: Path, fields: dict[str, str], key: str) -> int:
    try:
        return int(fields[key])
    except ValueError:
        raise RawFileError(f"{path}: '{key}' is not an integer ('{fields[key]}')") from None


# ------------------------------------------------------------------------------
# Data
# ------------------------------------------------------------------------------

def _read_binary(path: Path, data: bytes, variable_count: int, point_count: int) -> np.ndarray:
    row_bytes = 8 * variable_count
    expected = row_bytes * point_count
    if len(data) < expected:
        raise RawFileError(
            f"{path}: truncated, {len(data) // row_bytes} of {point_count} points "
            f"({len(data)} of {expected} bytes)")
    # a further plot may follow, anything else is damage
    rest = data[expected:]
    if rest.strip() and not rest.startswith(b"Title:"):
        raise RawFileError(f"{path}: {len(rest)} bytes after the declared {point_count} points")
    table = np.frombuffer(data[:expected], dtype="<f8")
    return table.reshape(point_count, variable_count).astype(float)


def _read_values(path: Path, data: bytes, variable_count: int, point_count: int) -> np.ndarray:
    # stop at a further plot
    following = data.find(b"\nTitle:")
    if following >= 0:
        data = data[:following]
    try:
        tokens = data.decode("ascii").split()
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: values hold non-ASCII bytes") from None

    per_point = variable_count + 1
    available = len(tokens) // per_point
    if available < point_count:
        raise RawFileError(f"{path}: truncated, {available} of {point_count} points")
    if len(tokens) != per_point * point_count:
        raise RawFileError(
            f"{path}: {len(tokens)} value tokens where {point_count} points need {per_point * point_count}")

    rows = np.array(tokens, dtype=object).reshape(point_count, per_point)
    for index, token in enumerate(rows[:, 0]):
        if token != str(index):
            raise RawFileError(f"{path}: point {index} is numbered '{token}'")
    try:
        return rows[:, 1:].astype(float)
    except ValueError:
        bad = _first_non_number(rows[:, 1:].ravel())
        raise RawFileError(f"{path}: non-numeric value '{bad}'") from None


def _first_non_number(tokens) -> str:
    for token in tokens:
        try:
            float(token)
        except ValueError:
            return token
    return "?"
