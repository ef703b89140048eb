# ------------------------------------------------------------------------------
# line_loads.py  drawn array line loads for the mismatch benches
# ------------------------------------------------------------------------------
import re
import sys

import numpy as np

from ngspice_run import (CORNERS, CORNER_NAMES, REPO, SCRATCH, TABLES, SimulationError,
                         check_end, control_block, deck_header, fail, run_deck, write_csv)

SCRIPT = "line_loads.py"
EXTRACTED = REPO / "build" / "extracted" / "array.spice"
LINES = ("WWL", "RWL", "WBL", "WBLB", "RBL")
ROWS = COLUMNS = 16
MIDDLE = 7
WWL_DROP_V = 0.15
RAMP_AT_S = 0.1e-9
RAMP_S = 50e-12
STOP_S = 1.5e-9
STEP_S = 1e-12

# The bench's own cell sits at row 5, column 1 (the cell that the macro's smoke
# bench writes), and its devices are left out of every line's device load.
OWN_ROW, OWN_COLUMN = 5, 1


# ------------------------------------------------------------------------------
# extracted netlist
# ------------------------------------------------------------------------------
def read_extraction():
    if not EXTRACTED.is_file():
        raise SimulationError(f"no {EXTRACTED.relative_to(REPO)}, run "
                              "signoff extract signoff/array.toml array first")
    devices, capacitors = [], []
    for line in EXTRACTED.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].startswith("Cw"):
            capacitors.append((fields[1], fields[2], float(fields[3])))
        elif fields[0].startswith("X"):
            devices.append(fields)
    if not devices or not capacitors:
        raise SimulationError(f"{EXTRACTED.name}: no devices or no wiring capacitors")
    return devices, capacitors


def wiring(capacitors):
    """Wiring capacitance of every net, each coupling capacitor counted in full
    as if its other net were ground."""
    total = {}
    for first, second, value in capacitors:
        for net in (first, second):
            total[net] = total.get(net, 0.0) + value
    return total


# ------------------------------------------------------------------------------
# device charge decks
# ------------------------------------------------------------------------------
# Every array net is held at its level in a write of row 5 with the other
# cells at Q = 0: unselected word lines and WBL low, WBLB and the precharged
# RBL at VDD, Q and RN low, QB at VDD. The line under test swings from its
# resting level over the edge it sees in the macro.
def resting_level(net, vdd):
    lower = net.lower()
    if lower in ("vss", "0") or re.fullmatch(r"(wwl|rwl|wbl)\d+", lower):
        return 0.0
    if lower == "vdd" or re.fullmatch(r"(wblb|rbl)\d+", lower):
        return vdd
    found = re.fullmatch(r"xr\d+_xc\d+_(q|qb|rn)", lower)
    if not found:
        raise SimulationError(f"{EXTRACTED.name}: no bias for net {net}")
    return vdd if found.group(1) == "qb" else 0.0


def swing(line, vdd, vwwl_low):
    return {"WWL": (0.0, vwwl_low), "RWL": (0.0, vdd), "WBL": (0.0, vdd),
            "WBLB": (vdd, 0.0), "RBL": (vdd, 0.0)}[line]


def own_cell(device):
    return any(re.fullmatch(rf"xr{OWN_ROW}_xc{OWN_COLUMN}_\w+", node) for node in device[1:5])


def test_circuit(line, net, devices, vdd, vwwl_low):
    """The other cells' devices on one net, every other terminal on an ideal bias."""
    start, end = swing(line, vdd, vwwl_low)
    source = f"v{line.lower()}"
    text = [f"* {net}",
            f"{source} t_{line.lower()} 0 PWL(0 {start} {RAMP_AT_S:g} {start} "
            f"{RAMP_AT_S + RAMP_S:g} {end})"]
    count = 0
    for device in devices:
        if net not in device[1:5] or own_cell(device):
            continue
        nodes = [f"t_{line.lower()}" if node == net else f"b_{line.lower()}_{node.lower()}"
                 for node in device[1:5]]
        text.append(f"x{line.lower()}_{count} {' '.join(nodes)} {' '.join(device[5:])}")
        count += 1
    biases = sorted({node for device in devices if net in device[1:5] and not own_cell(device)
                     for node in device[1:5] if node != net})
    for node in biases:
        text.append(f"vb_{line.lower()}_{node.lower()} b_{line.lower()}_{node.lower()} 0 "
                    f"{resting_level(node, vdd):g}")
    return "\n".join(text), source, count


def device_charge(corner, devices):
    """Charge drawn by each line's source over its edge, divided by the swing."""
    _, vdd, _ = CORNERS[corner]
    vwwl_low = vdd - WWL_DROP_V
    circuits, sources, counts = [], {}, {}
    for line in LINES:
        index = OWN_ROW if line in ("WWL", "RWL") else OWN_COLUMN
        text, source, count = test_circuit(line, f"{line}{index}", devices, vdd, vwwl_low)
        circuits.append(text)
        sources[line] = source
        counts[line] = count

    currents = " ".join(f"i({source})" for source in sources.values())
    deck = (deck_header(f"line_loads {corner}", corner)
            + "\n\n".join(circuits) + "\n\n"
            + f".tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}\n"
            + control_block(["run", f"wrdata charge.dat {currents}"]))
    table = run_deck(SCRATCH / "line_loads" / corner, "charge", deck, ["charge.dat"])["charge.dat"]
    time = table["time"]
    check_end(time, STOP_S, f"line_loads {corner}")

    farads = {}
    for line, source in sources.items():
        start, end = swing(line, vdd, vwwl_low)
        charge = -np.trapezoid(table[f"i({source})"], time)
        farads[line] = charge / (end - start)
    return farads, counts


# ------------------------------------------------------------------------------
# table
# ------------------------------------------------------------------------------
def main():
    try:
        devices, capacitors = read_extraction()
        wire = wiring(capacitors)
        charges = {corner: device_charge(corner, devices) for corner in CORNER_NAMES}
    except SimulationError as error:
        fail(str(error))

    rows = []
    for line in LINES:
        count = ROWS if line in ("WWL", "RWL") else COLUMNS
        values = [wire.get(f"{line}{index}", 0.0) for index in range(count)]
        middle, worst = values[MIDDLE], max(values)
        worst_index = int(np.argmax(values))
        for corner in CORNER_NAMES:
            farads, counts = charges[corner]
            rows.append([line, corner, middle * 1e15, worst * 1e15, f"{line}{worst_index}",
                         counts[line], farads[line] * 1e15, (worst + farads[line]) * 1e15])

    description = [
        "wiring from build/extracted/array.spice (signoff extract signoff/array.toml array),",
        "Magic capacitance-only extraction, coupling capacitors counted in full to ground",
        f"wire_middle_ff: line {MIDDLE}; wire_worst_ff: largest of the 16, named in worst_line",
        f"devices: the drawn devices on row {OWN_ROW} (WWL, RWL) or column {OWN_COLUMN} (WBL, WBLB, RBL)",
        f"less the cell at row {OWN_ROW} column {OWN_COLUMN}, from the same extraction (drawn junction areas)",
        "device_ff: charge drawn from the line's source over a 50 ps edge, integrated to 1.5 ns,",
        "divided by the swing; WWL 0 to VWWL_LOW, RWL and WBL 0 to VDD, WBLB and RBL VDD to 0;",
        "other nets held at a row write with Q = 0 (WBL = Q, WBLB = QB, RBL precharged)",
        "total_ff: wire_worst_ff + device_ff; PSP model (cornerMOSlv.lib), no cap corner",
    ]
    write_csv(TABLES / "line_loads.csv", SCRIPT, description,
              ["line", "corner", "wire_middle_ff", "wire_worst_ff", "worst_line", "devices",
               "device_ff", "total_ff"], rows)
    for row in rows:
        print(",".join(f"{value:.2f}" if isinstance(value, float) else str(value) for value in row))


if __name__ == "__main__":
    sys.exit(main())
