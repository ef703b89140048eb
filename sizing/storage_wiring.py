# ------------------------------------------------------------------------------
# storage_wiring.py  drawn wiring on the storage nodes of the 8T cell
# ------------------------------------------------------------------------------
"""Usage: python3 sizing/storage_wiring.py  (after signoff extract signoff/array.toml array)

Sums the wiring capacitors of the capacitance-only extraction on the Q and QB
node of every cell of the drawn array, and writes the mean, the spread and the
share from Q to QB of the same cell to tables/storage_wiring.csv. The schematic
cell of the mismatch benches carries these loads (cells/bitcell_wired.spice).
"""
import re
import statistics
import sys

from line_loads import read_extraction
from ngspice_run import TABLES, SimulationError, fail, write_csv

SCRIPT = "storage_wiring.py"
ROWS = COLUMNS = 16
NODE = re.compile(r"^xr(\d+)_xc(\d+)_(q|qb)$")


def storage_loads(capacitors):
    """Per cell and node: total wiring, and the part from Q to QB of the same cell."""
    total, between = {}, {}
    for first, second, value in capacitors:
        for net, other in ((first, second), (second, first)):
            match = NODE.match(net)
            if not match:
                continue
            cell = (int(match.group(1)), int(match.group(2)))
            key = (cell, match.group(3))
            total[key] = total.get(key, 0.0) + value
            partner = f"xr{cell[0]}_xc{cell[1]}_{'qb' if match.group(3) == 'q' else 'q'}"
            if other == partner:
                between[key] = between.get(key, 0.0) + value
    return total, between


def main():
    try:
        _, capacitors = read_extraction()
    except SimulationError as error:
        fail(str(error))
    total, between = storage_loads(capacitors)
    rows = []
    for node in ("q", "qb"):
        cells = [(row, column) for row in range(ROWS) for column in range(COLUMNS)]
        values = [total.get((cell, node), 0.0) * 1e15 for cell in cells]
        pair = [between.get((cell, node), 0.0) * 1e15 for cell in cells]
        if min(values) <= 0.0:
            fail(f"{sum(1 for value in values if value <= 0.0)} cells have no wiring on {node}")
        mean, shared = statistics.fmean(values), statistics.fmean(pair)
        rows.append([node, len(values), mean, min(values), max(values), shared, mean - shared])
    description = [
        "wiring from build/extracted/array.spice (signoff extract signoff/array.toml array),",
        "Magic capacitance-only extraction of the drawn 16 x 16 array",
        "cells: cells whose node carries wiring; total_ff: all wiring capacitors on the node,",
        "mean over the cells, with min_ff and max_ff; to_partner_ff: the part from Q to QB of the",
        "same cell; to_rest_ff: total_ff less to_partner_ff (VDD, VSS, the lines and the neighbours)",
    ]
    write_csv(TABLES / "storage_wiring.csv", SCRIPT, description,
              ["node", "cells", "total_ff", "min_ff", "max_ff", "to_partner_ff", "to_rest_ff"], rows)
    for row in rows:
        print(",".join(f"{value:.4f}" if isinstance(value, float) else str(value) for value in row))


if __name__ == "__main__":
    sys.exit(main())
