# ------------------------------------------------------------------------------
# ngspice_run.py  corners, kit decks, ngspice runs and CSV output
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

REPO = Path(__file__).resolve().parents[1]
TABLES = REPO / "sizing" / "tables"
SCRATCH = REPO / "build" / "sizing"

# corner: model section, supply (V), temperature (C)
CORNERS = {
    "tt":      ("mos_tt", 0.90, 27.0),
    "ss_cold": ("mos_ss", 0.86,  0.0),
    "ff_hot":  ("mos_ff", 0.95, 85.0),
    "sf_cold": ("mos_sf", 0.86,  0.0),
    "fs_hot":  ("mos_fs", 0.95, 85.0),
}
CORNER_NAMES = list(CORNERS)

# log lines that mean a run cannot be trusted even if ngspice exits with 0
FAILURE_PATTERNS = re.compile(
    r"error|timestep too small|singular matrix|aborted|no convergence|"
    r"gmin stepping failed|source stepping failed|unknown subckt|unknown model",
    re.IGNORECASE)


class SimulationError(RuntimeError):
    pass


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / "models" / "cornerMOSlv.lib").is_file():
        raise SimulationError(f"no cornerMOSlv.lib under {models}")
    return models


def deck_header(title, corner, extra_options=""):
    section, _, temperature = CORNERS[corner]
    models = kit_models() / "models" / "cornerMOSlv.lib"
    return (f"* {title}\n"
            f".lib \"{models}\" {section}\n"
            f".temp {temperature:g}\n"
            f".options method=gear reltol=1e-4 {extra_options}\n")


def control_block(commands):
    lines = [".control", "set num_threads=1", "set wr_singlescale",
             "set wr_vecnames", "option numdgt=9"]
    lines += commands
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_deck(folder, name, text, outputs):
    """Write name.cir into folder, run ngspice -b on it and return the wrdata
    tables named in outputs as dicts of column name to numpy array."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    shutil.copy(kit_models() / ".spiceinit", folder / ".spiceinit")
    (folder / f"{name}.cir").write_text(text)

    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", f"{name}.cir"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT,
                                env=environment)
    log_text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}, see {log_path}")
    bad = [line for line in log_text.splitlines() if FAILURE_PATTERNS.search(line)]
    if bad:
        raise SimulationError(f"{log_path}: {bad[0].strip()}")

    tables = {}
    for output in outputs:
        path = folder / output
        if not path.is_file() or path.stat().st_size == 0:
            raise SimulationError(f"ngspice wrote no {path}")
        tables[output] = read_wrdata(path)
    return tables


def read_wrdata(path):
    lines = Path(path).read_text().split("\n")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise SimulationError(f"{path}: ragged or empty wrdata output")
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite values")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def check_end(scale, end, what):
    """A run that stopped early must not pass as one without a crossing."""
    if scale[-1] < end * (1 - 1e-6):
        raise SimulationError(f"{what}: run stops at {scale[-1]:g}, not {end:g}")


def crossings(time, signal, level, rising=None):
    """Times where signal crosses level, linearly interpolated."""
    above = signal - level
    index = np.nonzero(np.sign(above[:-1]) != np.sign(above[1:]))[0]
    found = []
    for i in index:
        if above[i] == above[i + 1]:
            continue
        direction = above[i + 1] > above[i]
        if rising is not None and direction != rising:
            continue
        fraction = above[i] / (above[i] - above[i + 1])
        found.append(time[i] + fraction * (time[i + 1] - time[i]))
    return found


def write_csv(path, script, description, columns, rows):
    """Write the table in one go through a temporary file, so a failed run
    never leaves a partial table behind."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = [f"# generated by python3 sizing/{script}; do not edit"]
    text += [f"# {line}" for line in description]
    text.append(",".join(columns))
    for row in rows:
        if len(row) != len(columns):
            raise ValueError(f"{path.name}: row {row} does not match the columns")
        text.append(",".join(format_cell(value) for value in row))
    temporary = path.with_suffix(".csv.tmp")
    temporary.write_text("\n".join(text) + "\n")
    temporary.replace(path)


def format_cell(value):
    if value is None:
        return ""
    if isinstance(value, (float, np.floating)):
        return f"{value:.5g}"
    return str(value)
