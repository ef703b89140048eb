# ------------------------------------------------------------------------------
# sense_trip.py  read-column sense trip and keeper against the cell
# ------------------------------------------------------------------------------
import numpy as np

from ngspice_run import (CORNERS, CORNER_NAMES, REPO, SCRATCH, TABLES, SimulationError,
                         check_end, control_block, crossings, deck_header, fail, kit_models, run_deck,
                         write_csv)

SCRIPT = "sense_trip.py"
READ_COLUMN = REPO / "cells" / "read_column.spice"
BITCELL = REPO / "cells" / "bitcell.spice"
LINE_LOADS = TABLES / "line_loads.csv"
DC_STEP_V = 0.001
UNSELECTED_CELLS = 15
RWL_AT_S = 0.1e-9
RWL_EDGE_S = 150e-12
READ_STOP_S = 10e-9

# crossings of the specification's range beside the five sign-off corners
CROSSINGS = {
    "ss_hot":  ("mos_ss", 0.86, 85.0),
    "ff_cold": ("mos_ff", 0.95,  0.0),
}
LOAD_CORNER = {"ss_hot": "ss_cold", "ff_cold": "ff_hot"}


def header(title, corner):
    if corner in CORNERS:
        return deck_header(title, corner)
    section, _, temperature = CROSSINGS[corner]
    models = kit_models() / "models" / "cornerMOSlv.lib"
    return (f"* {title}\n"
            f".lib \"{models}\" {section}\n"
            f".temp {temperature:g}\n"
            ".options method=gear reltol=1e-4\n")


def supply(corner):
    return (CORNERS.get(corner) or CROSSINGS[corner])[1]


def column_and_cells(vdd):
    """Read column with the precharge off and the latch closed, and the cells
    of one column: the selected cell reading 0 or 1, and an unselected cell
    holding 0, whose read stack leaks most.

    Each cell is held in its state by its write access, WWL at VDD and its
    write bit lines driven, so the gmin stepping that ngspice runs at the fold
    of the sense loop cannot drop a core to its metastable point."""
    return [f".include \"{READ_COLUMN}\"", f".include \"{BITCELL}\"", "",
            f"Vdd   vdd   0 {vdd:g}",
            f"Vpre  pre_b 0 {vdd:g}",
            "Vle   le    0 0", "",
            "Xcol  rbl_col pre_b le rdata vdd 0 read_column",
            "Xzero vdd rwl 0   vdd rbl_zero vdd 0 bitcell",
            "Xone  vdd rwl vdd 0   rbl_one  vdd 0 bitcell",
            "Xoff  vdd 0   0   vdd rbl_off  vdd 0 bitcell", ""]


# ------------------------------------------------------------------------------
# decks
# ------------------------------------------------------------------------------
def open_loop_deck(corner):
    """RBL forced and swept, each branch on its own ammeter. The keepers take
    their gate from SO, so this sweep also gives the closed loop's currents."""
    vdd = supply(corner)
    lines = [header(f"sense trip, open loop, {corner}", corner), *column_and_cells(vdd),
             f"Vrwl  rwl 0 {vdd:g}",
             f"Vrbl  rbl 0 {vdd:g}",
             "Vcol  rbl rbl_col 0",
             "Vzero rbl rbl_zero 0",
             "Vone  rbl rbl_one 0",
             "Voff  rbl rbl_off 0"]
    lines.append(control_block([
        f"dc Vrbl 0 {vdd:g} {DC_STEP_V:g}",
        "wrdata sweep.txt v(xcol.so) i(vcol) i(vzero) i(vone) i(voff) "
        "v(xzero.qb) v(xone.qb) v(xoff.qb)",
    ]))
    return "\n".join(lines)


def closed_loop_deck(corner):
    """A read of 0 with the loop closed, RWL swept up from a precharged RBL."""
    vdd = supply(corner)
    lines = [header(f"sense trip, read of 0, {corner}", corner), *column_and_cells(vdd),
             "Vrwl  rwl 0 0",
             "Vcol  rbl rbl_col 0",
             "Vzero rbl rbl_zero 0",
             "Vone  rbl_one 0 0",
             f"Voff  rbl_off 0 {vdd:g}",
             f".nodeset v(rbl)={vdd:g} v(xcol.so)=0"]
    lines.append(control_block([
        f"dc Vrwl 0 {vdd:g} {DC_STEP_V:g}",
        "wrdata sweep.txt v(rbl) v(xcol.so) v(xzero.qb)",
    ]))
    return "\n".join(lines)


def read_deck(corner, load_ff):
    """A read of 0 in time: RWL ramps to VDD on an RBL precharged and loaded
    by its drawn line, the other cells' devices included."""
    vdd = supply(corner)
    stop = RWL_AT_S + RWL_EDGE_S + READ_STOP_S
    lines = [header(f"sense trip, read of 0 in time, {corner}", corner), *column_and_cells(vdd),
             f"Vrwl  rwl 0 pwl(0 0 {RWL_AT_S:g} 0 {RWL_AT_S + RWL_EDGE_S:g} {vdd:g})",
             f"Crbl  rbl 0 {load_ff:g}f",
             "Vcol  rbl rbl_col 0",
             "Vzero rbl rbl_zero 0",
             "Vone  rbl_one 0 0",
             f"Voff  rbl_off 0 {vdd:g}",
             f".ic v(rbl)={vdd:g} v(xcol.so)=0"]
    lines.append(control_block([
        f"tran 1p {stop:g} 0 5p",
        "wrdata tran.txt v(rwl) v(rbl) v(xcol.so)",
    ]))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------
def check_sweep(scale, vdd, what):
    if abs(scale[0]) > 1e-9 or abs(scale[-1] - vdd) > 1e-6:
        raise SimulationError(f"{what}: sweep does not span 0 to {vdd} V")


def check_state(node, level, vdd, what):
    if np.any(np.abs(node - level) > 0.1 * vdd):
        raise SimulationError(f"{what}: a cell lost its state during the sweep")


def open_loop(corner):
    vdd = supply(corner)
    what = f"{corner} open loop"
    data = run_deck(SCRATCH / "sense_trip" / corner / "open", "open", open_loop_deck(corner),
                    ["sweep.txt"])["sweep.txt"]
    rbl = data["v-sweep"]
    check_sweep(rbl, vdd, what)
    check_state(data["v(xzero.qb)"], vdd, vdd, what)
    check_state(data["v(xone.qb)"], 0.0, vdd, what)
    check_state(data["v(xoff.qb)"], vdd, vdd, what)

    so = data["v(xcol.so)"]
    if so[0] < 0.9 * vdd or so[-1] > 0.1 * vdd:
        raise SimulationError(f"{what}: SO does not swing from VDD to 0")
    trips = crossings(rbl, so, vdd / 2, rising=False)
    if len(trips) != 1:
        raise SimulationError(f"{what}: SO crosses VDD/2 {len(trips)} times")
    trip = trips[0]

    # The column sources current into RBL through its PMOS keeper and sinks it
    # through the NMOS keeper, so the net sourced current is -i(vcol).
    keeper = -data["i(vcol)"]
    cell = data["i(vzero)"]
    leak = data["i(vone)"] + UNSELECTED_CELLS * data["i(voff)"]
    if np.any(cell[rbl > 0.05] <= 0):
        raise SimulationError(f"{what}: the selected cell sinks no read current")

    # a read of 0 holds a DC point wherever the keeper outdrives the cell above the trip
    above = rbl >= trip
    ratio = cell[above] / np.maximum(keeper[above], 1e-15)
    weakest = int(np.argmin(ratio))
    strongest = int(np.argmax(keeper[above]))

    def at(values):
        return float(np.interp(trip, rbl, values))

    return {
        "trip_v":              trip,
        "swing_to_trip":       (vdd - trip) / vdd,
        "cell_ua_at_trip":     at(cell) * 1e6,
        "keeper_ua_at_trip":   at(keeper) * 1e6,
        "keeper_peak_ua":      float(keeper[above][strongest]) * 1e6,
        "keeper_peak_rbl_v":   float(rbl[above][strongest]),
        "weakest_ratio":       float(ratio[weakest]),
        "weakest_ratio_rbl_v": float(rbl[above][weakest]),
        "leak_na_at_trip":     at(leak) * 1e9,
    }


def closed_loop(corner):
    vdd = supply(corner)
    what = f"{corner} read of 0"
    data = run_deck(SCRATCH / "sense_trip" / corner / "closed", "closed", closed_loop_deck(corner),
                    ["sweep.txt"])["sweep.txt"]
    rwl = data["v-sweep"]
    check_sweep(rwl, vdd, what)
    check_state(data["v(xzero.qb)"], vdd, vdd, what)
    rbl, so = data["v(rbl)"], data["v(xcol.so)"]
    if rbl[0] < 0.9 * vdd or so[0] > 0.1 * vdd:
        raise SimulationError(f"{what}: the sweep does not start from a precharged RBL")
    flips = crossings(rwl, so, vdd / 2, rising=True)
    if not flips:
        raise SimulationError(f"{what}: SO never rises, the cell cannot read 0")
    return {"read_rwl_v": flips[0], "rbl_v_at_vdd": float(rbl[-1]), "so_v_at_vdd": float(so[-1])}


def rbl_load(corner):
    """Drawn RBL load, wire and the other cells' devices, from the line-load table."""
    wanted = LOAD_CORNER.get(corner, corner)
    if not LINE_LOADS.is_file():
        raise SimulationError(f"no {LINE_LOADS.relative_to(REPO)}, run python3 sizing/line_loads.py")
    lines = [line for line in LINE_LOADS.read_text().splitlines() if line and not line.startswith("#")]
    names = lines[0].split(",")
    for line in lines[1:]:
        row = dict(zip(names, line.split(",")))
        if row.get("line") == "RBL" and row.get("corner") == wanted:
            try:
                return float(row["total_ff"])
            except (KeyError, ValueError):
                break
    raise SimulationError(f"{LINE_LOADS.name}: no RBL load at {wanted}")


def read_in_time(corner, trip):
    vdd = supply(corner)
    what = f"{corner} read in time"
    data = run_deck(SCRATCH / "sense_trip" / corner / "read", "read", read_deck(corner, rbl_load(corner)),
                    ["tran.txt"])["tran.txt"]
    time = data["time"]
    check_end(time, RWL_AT_S + RWL_EDGE_S + READ_STOP_S, what)
    rwl, rbl, so = data["v(rwl)"], data["v(rbl)"], data["v(xcol.so)"]
    if rbl[0] < 0.98 * vdd or so[0] > 0.02 * vdd:
        raise SimulationError(f"{what}: the read does not start from a precharged RBL")
    start = crossings(time, rwl, vdd / 2, rising=True)
    reached = crossings(time, rbl, trip, rising=False)
    sensed = crossings(time, so, vdd / 2, rising=True)
    if not start or not reached or not sensed:
        raise SimulationError(f"{what}: RWL, RBL or SO misses its crossing")
    return {"rwl_to_so_ns": (sensed[0] - start[0]) * 1e9,
            "so_after_trip_ns": (sensed[0] - reached[0]) * 1e9,
            "rbl_v_at_so": float(np.interp(sensed[0], time, rbl))}


# ------------------------------------------------------------------------------
# table
# ------------------------------------------------------------------------------
COLUMNS = ["corner", "vdd_v", "trip_v", "swing_to_trip", "cell_ua_at_trip", "keeper_ua_at_trip",
           "keeper_peak_ua", "keeper_peak_rbl_v", "weakest_ratio", "weakest_ratio_rbl_v",
           "leak_na_at_trip", "read_rwl_v", "rbl_v_at_vdd", "rwl_to_so_ns", "so_after_trip_ns",
           "rbl_v_at_so"]


def main():
    rows = []
    try:
        for corner in [*CORNER_NAMES, *CROSSINGS]:
            found = open_loop(corner)
            found |= closed_loop(corner)
            found |= read_in_time(corner, found["trip_v"])
            rows.append((corner, supply(corner), *(found[name] for name in COLUMNS[2:])))
    except SimulationError as error:
        fail(str(error))

    write_csv(TABLES / "sense_trip.csv", SCRIPT, [
        "read column (cells/read_column.spice) with its precharge off and latch closed, and bitcells "
        "(cells/bitcell.spice) on RBL, PSP model (cornerMOSlv.lib), schematic, no wiring",
        "corner: tt 0.90 V 27 C, ss_cold 0.86 V 0 C, ff_hot 0.95 V 85 C, sf_cold 0.86 V 0 C, "
        "fs_hot 0.95 V 85 C; crossings ss_hot (mos_ss) 0.86 V 85 C and ff_cold (mos_ff) 0.95 V 0 C",
        "vdd_v: supply (V)",
        "trip_v: RBL at which SO crosses VDD/2, RBL forced and swept from 0 to VDD in 1 mV steps (V)",
        "swing_to_trip: (VDD - trip_v) / VDD, the share of the RBL swing that a read of 0 must cover",
        "cell_ua_at_trip: read current of the selected cell holding 0, RWL = VDD, RBL = trip_v (uA)",
        "keeper_ua_at_trip: current the column sources into RBL at RBL = trip_v, PMOS keeper less "
        "NMOS keeper, gates on the swept SO; negative where the NMOS keeper already sinks (uA)",
        "keeper_peak_ua, keeper_peak_rbl_v: largest keeper current for RBL from trip_v to VDD, "
        "and the RBL where it flows (uA, V)",
        "weakest_ratio, weakest_ratio_rbl_v: smallest cell-to-keeper current ratio for RBL from "
        "trip_v to VDD, and its RBL; below 1 a read of 0 would stall above the trip (V)",
        "leak_na_at_trip: a selected cell holding 1 and 15 unselected cells holding 0, RBL = trip_v, "
        "the leak that a read of 1 holds off with the PMOS keeper (nA)",
        "read_rwl_v: RWL at which SO rises in a DC sweep of RWL from 0 with RBL precharged and the "
        "loop closed, a read of 0 with the selected cell alone (V)",
        "rbl_v_at_vdd: RBL in the same sweep at RWL = VDD (V)",
        "rwl_to_so_ns, so_after_trip_ns, rbl_v_at_so: RWL ramped from 0 to VDD in 150 ps on RBL "
        "precharged and loaded by its drawn line (RBL total_ff of line_loads.csv, ss_cold and ff_hot "
        "for the crossings), time from RWL at VDD/2 to SO at VDD/2, time from RBL at trip_v to SO at "
        "VDD/2, and RBL when SO is at VDD/2 (ns, ns, V)",
    ], COLUMNS, rows)


if __name__ == "__main__":
    main()
