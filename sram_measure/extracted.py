# ------------------------------------------------------------------------------
# extracted.py  names the drawn cells a run simulated
# ------------------------------------------------------------------------------
from __future__ import annotations

import os
import re
import sys
from pathlib import Path

EXTRACTED = re.compile(r"^\*\s*(\S+), extracted by Magic\s*$", re.MULTILINE)
SUBCIRCUIT = re.compile(r"^\.subckt\s+(\S+)", re.MULTILINE | re.IGNORECASE)


class NetlistError(Exception):
    pass


def cells(text: str) -> tuple[list[str], list[str]]:
    """Cells of a netlist that signoff wrote, as (extracted, schematic).

    signoff heads each extracted cell with a comment line naming it; every
    other subcircuit is taken as schematic.
    """
    extracted = EXTRACTED.findall(text)
    defined = SUBCIRCUIT.findall(text)
    if not defined:
        raise NetlistError("the netlist defines no subcircuit")
    missing = [name for name in extracted if name.lower() not in {cell.lower() for cell in defined}]
    if missing:
        raise NetlistError(f"extracted cells without a subcircuit: {', '.join(missing)}")
    taken = {name.lower() for name in extracted}
    return extracted, [name for name in defined if name.lower() not in taken]


def describe(path: Path) -> str:
    extracted, schematic = cells(path.read_text())
    return (f"extracted cells: {', '.join(extracted) or 'none'}; "
            f"schematic subcircuits: {', '.join(schematic) or 'none'}")


def main(argv: list[str] | None = None) -> int:
    arguments = sys.argv[1:] if argv is None else argv
    if arguments:
        path = Path(arguments[0])
    elif os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / "cells.spice"
    else:
        print("extracted: give a netlist or set SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        print(describe(path), file=sys.stderr)
    except (OSError, NetlistError) as error:
        print(f"extracted: {path}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
