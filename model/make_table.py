#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_table.py  corner table of the model from model bench runs
# ------------------------------------------------------------------------------
"""Usage: python3 model/make_table.py RUN [RUN ...] [--output FILE]

Each RUN is a folder that holds model bench logs: a corner's run folder, or
the --out folder of `signoff sim ... model`, searched for
spec/model/CORNER/command.log. Every corner of the model must be found once.
"""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sram_measure.model import ModelError, read_figures  # noqa: E402
from sram_measure.model_table import CORNERS, corner_fit, table_text  # noqa: E402


def logs(runs: list[Path]) -> dict[str, Path]:
    found: dict[str, Path] = {}
    for run in runs:
        candidates = [run / "command.log"] if (run / "command.log").is_file() else \
            sorted(run.glob("**/spec/model/*/command.log"))
        if not candidates:
            raise ModelError(f"{run} holds no model bench log")
        for log in candidates:
            corner = log.parent.name
            if corner in found:
                raise ModelError(f"corner {corner} is in both {found[corner]} and {log}")
            found[corner] = log
    missing = [corner for corner in CORNERS if corner not in found]
    if missing:
        raise ModelError(f"no model bench log of {', '.join(missing)}")
    return found


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Write the model's corner table from model bench logs.")
    parser.add_argument("runs", nargs="+", type=Path)
    parser.add_argument("--output", type=Path, default=ROOT / "model" / "sram256_corners.svh")
    arguments = parser.parse_args(argv)
    try:
        fits = []
        for corner, log in logs(arguments.runs).items():
            source = log.resolve().relative_to(ROOT) if log.resolve().is_relative_to(ROOT) else log.resolve()
            fits.append(corner_fit(corner, read_figures(log.read_text(errors="replace")), str(source)))
        command = "python3 model/make_table.py " + " ".join(str(run) for run in arguments.runs)
        arguments.output.write_text(table_text(fits, command))
    except (ModelError, OSError) as error:
        print(f"make_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
