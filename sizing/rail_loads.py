# ------------------------------------------------------------------------------
# rail_loads.py  column strip rail loads for the one-tile benches
# ------------------------------------------------------------------------------
import sys

import numpy as np

from ngspice_run import (CORNERS, CORNER_NAMES, REPO, SCRATCH, TABLES, SimulationError,
                         check_end, control_block, deck_header, fail, run_deck, write_csv)

SCRIPT = "rail_loads.py"
EXTRACTED = REPO / "build" / "extracted" / "columns.spice"
RAILS = ("WDRV", "RE", "PRE_B")
TILES = 16
RAMP_AT_S = 0.2e-9
RAMP_S = 50e-12
STOP_S = 3e-9
STEP_S = 2e-12


# ------------------------------------------------------------------------------
# extracted strip
# ------------------------------------------------------------------------------
def read_extraction():
    if not EXTRACTED.is_file():
        raise SimulationError(f"no {EXTRACTED.relative_to(REPO)}, run "
                              "signoff extract signoff/columns.toml columns first")
    text = EXTRACTED.read_text()
    ports, capacitors = None, []
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == "columns":
            ports = fields[2:]
        elif fields[0].startswith("Cw"):
            capacitors.append((fields[1], fields[2], float(fields[3])))
    if ports is None or not capacitors:
        raise SimulationError(f"{EXTRACTED.name}: no subcircuit columns or no wiring capacitors")
    return text, ports, capacitors


def wiring(capacitors, net):
    """Wiring of one net, each coupling capacitor counted in full as if its
    other net were ground."""
    return sum(value for first, second, value in capacitors if net in (first, second))


# ------------------------------------------------------------------------------
# charge decks
# ------------------------------------------------------------------------------
# Every port rests as in standby before a write: RE low, PRE_B high, WDRV low,
# selects and data low, RBL precharged, WBL low and WBLB high. The rail under
# test swings over the edge it takes in a cycle, and the strip's own nodes
# follow, so the charge holds the wiring, the gates and their Miller share.
def resting_level(port, vdd):
    name = port.upper()
    if name in ("VDD", "PRE_B") or name.startswith(("RBL", "WBLB")):
        return vdd
    return 0.0


def swing(rail, vdd):
    return (vdd, 0.0) if rail == "PRE_B" else (0.0, vdd)


def rail_charge(corner, text, ports):
    _, vdd, _ = CORNERS[corner]
    farads = {}
    for rail in RAILS:
        start, end = swing(rail, vdd)
        sources = []
        for port in ports:
            node = f"n_{port.lower()}"
            if port == rail:
                sources.append(f"vrail {node} 0 PWL(0 {start} {RAMP_AT_S:g} {start} "
                               f"{RAMP_AT_S + RAMP_S:g} {end})")
            elif port.upper() == "VSS":
                sources.append(f"vvss {node} 0 0")
            elif not port.upper().startswith("RDATA"):
                sources.append(f"v_{port.lower()} {node} 0 {resting_level(port, vdd):g}")
        deck = (deck_header(f"rail_loads {rail} {corner}", corner)
                + text + "\n"
                + f"xstrip {' '.join(f'n_{port.lower()}' for port in ports)} columns\n"
                + "\n".join(sources) + "\n"
                + f".tran {STEP_S:g} {STOP_S:g} 0 {STEP_S:g}\n"
                + control_block(["run", "wrdata charge.dat i(vrail)"]))
        table = run_deck(SCRATCH / "rail_loads" / corner / rail.lower(), "charge", deck,
                         ["charge.dat"])["charge.dat"]
        time = table["time"]
        check_end(time, STOP_S, f"rail_loads {rail} {corner}")
        # charge from the start of the edge, so the operating point's leakage is left out
        after = time >= RAMP_AT_S
        current = table["i(vrail)"] - table["i(vrail)"][~after][-1]
        charge = -np.trapezoid(current[after], time[after])
        farads[rail] = charge / (end - start)
    return farads


# ------------------------------------------------------------------------------
# table
# ------------------------------------------------------------------------------
def main():
    try:
        text, ports, capacitors = read_extraction()
        missing = [rail for rail in RAILS if rail not in ports]
        if missing:
            raise SimulationError(f"{EXTRACTED.name}: no port {', '.join(missing)}")
        charges = {corner: rail_charge(corner, text, ports) for corner in CORNER_NAMES}
    except SimulationError as error:
        fail(str(error))

    rows = []
    for rail in RAILS:
        wire = wiring(capacitors, rail)
        for corner in CORNER_NAMES:
            total = charges[corner][rail]
            rows.append([rail, corner, wire * 1e15, total * 1e15, total / TILES * 1e15,
                         total * (TILES - 1) / TILES * 1e15])

    description = [
        "strip from build/extracted/columns.spice (signoff extract signoff/columns.toml columns),",
        "Magic capacitance-only extraction of the 16 tiles and the rails along them",
        "wire_ff: Magic wiring capacitors on the rail, coupling counted in full to ground",
        "strip_ff: charge drawn from the rail's source over a 50 ps edge, integrated to 3 ns,",
        "divided by the swing, with every other port at its standby level (RE, WDRV, WSEL, DIN,",
        "WBL low; PRE_B, RBL, WBLB high); WDRV and RE 0 to VDD, PRE_B VDD to 0",
        "tile_ff: strip_ff / 16; other_tiles_ff: strip_ff * 15 / 16, the load of a one-tile bench",
        "PSP model (cornerMOSlv.lib), extracted capacitors at their nominal value",
    ]
    write_csv(TABLES / "rail_loads.csv", SCRIPT, description,
              ["rail", "corner", "wire_ff", "strip_ff", "tile_ff", "other_tiles_ff"], rows)
    for row in rows:
        print(",".join(f"{value:.2f}" if isinstance(value, float) else str(value) for value in row))


if __name__ == "__main__":
    sys.exit(main())
