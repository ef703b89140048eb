# ------------------------------------------------------------------------------
# write_margin.py  bitcell write trip and flip time
# ------------------------------------------------------------------------------
import re

import numpy as np

from ngspice_run import (CORNERS, CORNER_NAMES, REPO, SCRATCH, TABLES, SimulationError,
                         check_end, control_block, crossings, deck_header, fail,
                         run_deck, write_csv)

SCRIPT = "write_margin.py"
BITCELL = REPO / "cells" / "bitcell.spice"
PULL_UP_LENGTHS_UM = [0.13, 0.2, 0.3, 0.5]
ACCESS_WIDTHS_UM = [0.15, 0.2, 0.3]
WWL_DROP_V = 0.15
DC_STEP_V = 0.001
STEP_AT_S = 0.1e-9
EDGE_S = 20e-12
FLIP_WINDOW_S = 10e-9
AGREEMENT_V = 0.002

PULL_UPS = ("XPU", "XPUB")
ACCESSES = ("XAX", "XAXB")


# ------------------------------------------------------------------------------
# cell netlist
# ------------------------------------------------------------------------------
def device_line(text, name):
    match = re.search(rf"^{name}\s.*$", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise SimulationError(f"{BITCELL.name}: no device {name}")
    return match


def size(text, name, key):
    match = re.search(rf"\b{key}=([0-9.]+)u\b", device_line(text, name).group(0))
    if not match:
        raise SimulationError(f"{BITCELL.name}: {name} has no {key}= in um")
    return float(match.group(1))


def drawn_sizes(text):
    pull_up = {size(text, name, "l") for name in PULL_UPS}
    access = {size(text, name, "w") for name in ACCESSES}
    if len(pull_up) != 1 or len(access) != 1:
        raise SimulationError(f"{BITCELL.name}: the two halves of the cell differ")
    return pull_up.pop(), access.pop()


def variant(text, name, pull_up_length, access_width):
    """Copy of the cell with the pull-up length and access width replaced."""
    body = re.search(r"^\.subckt\s+bitcell\b.*?^\.ends\b.*?$", text,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise SimulationError(f"{BITCELL.name}: no .subckt bitcell")
    copy = re.sub(r"^(\.subckt\s+|\.ends\s+)bitcell\b", rf"\g<1>{name}", body.group(0),
                  flags=re.MULTILINE | re.IGNORECASE)
    for devices, key, value in ((PULL_UPS, "l", pull_up_length),
                                (ACCESSES, "w", access_width)):
        for device in devices:
            line = device_line(copy, device).group(0)
            copy = copy.replace(line, re.sub(rf"\b{key}=[0-9.]+u\b", f"{key}={value:g}u", line))
    return copy


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def build_deck(corner, cells, subcircuits):
    vdd = CORNERS[corner][1]
    vwwl = vdd - WWL_DROP_V
    stop = STEP_AT_S + EDGE_S / 2 + FLIP_WINDOW_S
    lines = [deck_header(f"bitcell write margin, {corner}", corner),
             f".include \"{BITCELL}\"", *subcircuits, "",
             f"Vdd vdd 0 {vdd:g}",
             "Vwbl wbl 0 0", f"Vwblb wblb 0 {vdd:g}",
             "Vrwl rwl 0 0", f"Vrbl rbl 0 {vdd:g}",
             f"Vwwl wwl 0 pwl(0 0 {STEP_AT_S:g} 0 {STEP_AT_S + EDGE_S:g} {vwwl:g})", ""]

    # every cell starts from Q = 1
    vectors = []
    for index, cell in enumerate(cells):
        instance = f"xc{index}"
        lines.append(f"X{instance[1:]} wwl rwl wbl wblb rbl vdd 0 {cell}")
        lines.append(f".nodeset v({instance}.q)={vdd:g} v({instance}.qb)=0")
        lines.append(f".ic v({instance}.q)={vdd:g} v({instance}.qb)=0")
        vectors += [f"v({instance}.q)", f"v({instance}.qb)"]

    lines.append(control_block([
        f"dc Vwwl 0 {vdd:g} {DC_STEP_V:g}",
        "wrdata dc.txt " + " ".join(vectors),
        f"tran 1p {stop:g} 0 5p",
        "wrdata tran.txt v(wwl) " + " ".join(vectors),
    ]))
    return "\n".join(lines)


def figures(corner, cell, subcircuits, folder):
    """Write trip (V) and flip time (ns) of one cell. Each cell gets its own
    deck because a DC convergence recovery at one cell's fold re-solves the
    whole circuit and can drop other bistable cells into the wrong state."""
    vdd = CORNERS[corner][1]
    data = run_deck(folder, "write", build_deck(corner, [cell], subcircuits),
                    ["dc.txt", "tran.txt"])
    sweep, wave = data["dc.txt"], data["tran.txt"]
    wwl = sweep["v-sweep"]
    if abs(wwl[-1] - vdd) > 1e-6:
        raise SimulationError(f"{corner}: WWL sweep stops at {wwl[-1]} V")
    time = wave["time"]
    check_end(time, STEP_AT_S + EDGE_S / 2 + FLIP_WINDOW_S, f"{corner} {cell} transient")
    vwwl = vdd - WWL_DROP_V
    start = crossings(time, wave["v(wwl)"], vwwl / 2, rising=True)
    if not start:
        raise SimulationError(f"{corner}: WWL never reaches {vwwl / 2:.3f} V")

    difference = sweep["v(xc0.q)"] - sweep["v(xc0.qb)"]
    if difference[0] < 0.8 * vdd:
        raise SimulationError(f"{corner} {cell}: does not hold Q = 1 at WWL = 0")
    trip = crossings(wwl, difference, 0.0, rising=False)
    difference = wave["v(xc0.q)"] - wave["v(xc0.qb)"]
    if difference[0] < 0.8 * vdd:
        raise SimulationError(f"{corner} {cell}: transient does not start from Q = 1")
    flip = [t for t in crossings(time, difference, 0.0, rising=False)
            if start[0] <= t <= start[0] + FLIP_WINDOW_S]
    return (trip[0] if trip else None,
            (flip[0] - start[0]) * 1e9 if flip else None)


# ------------------------------------------------------------------------------
# tables
# ------------------------------------------------------------------------------
def main():
    try:
        if not BITCELL.is_file():
            raise SimulationError(f"missing {BITCELL}")
        text = BITCELL.read_text()
        drawn = drawn_sizes(text)

        # sf_cold grid, the drawn point taken from the cell itself
        grid = [(length, width) for length in PULL_UP_LENGTHS_UM for width in ACCESS_WIDTHS_UM]
        folder = SCRATCH / "write_margin" / "sf_cold_grid"
        results = [figures("sf_cold", "bitcell", [], folder / "drawn")]
        for index, (length, width) in enumerate(grid):
            name = f"bitcell_variant{index}"
            results.append(figures("sf_cold", name, [variant(text, name, length, width)],
                                   folder / name))

        # the copy at the drawn sizes must agree with the cell, else the copy is wrong
        rows = []
        drawn_result = results[0]
        for (length, width), result in zip(grid, results[1:]):
            is_drawn = np.isclose(length, drawn[0]) and np.isclose(width, drawn[1])
            if is_drawn:
                copy_trip, cell_trip = result[0], drawn_result[0]
                if (copy_trip is None) != (cell_trip is None) or (
                        cell_trip is not None and abs(copy_trip - cell_trip) > AGREEMENT_V):
                    raise SimulationError("resized copy at the drawn sizes disagrees "
                                          f"with the cell ({copy_trip} against {cell_trip})")
                result = drawn_result
            rows.append((length, width, result[0], result[1], int(is_drawn)))
        if not any(row[4] for row in rows):
            rows.append((drawn[0], drawn[1], drawn_result[0], drawn_result[1], 1))

        corner_rows = []
        for corner in CORNER_NAMES:
            vdd = CORNERS[corner][1]
            trip, flip = figures(corner, "bitcell", [], SCRATCH / "write_margin" / corner)
            corner_rows.append((corner, vdd, vdd - WWL_DROP_V, trip, flip))
    except SimulationError as error:
        fail(str(error))

    common = [
        "bitcell (8T) holding Q = 1, WBL = 0, WBLB = VDD, RWL = 0, RBL = VDD, "
        "PSP model (cornerMOSlv.lib), schematic",
        "write_trip_v: WWL voltage where Q and QB cross in a DC sweep of WWL from 0 to VDD "
        "in 1 mV steps (V), empty if the cell does not flip",
        "flip_ns_at_vwwl_low: WWL stepped from 0 to VWWL_LOW with a 20 ps edge, time from "
        "WWL at 50 % of its swing to the crossing of Q and QB (ns), empty if none within 10 ns",
    ]
    write_csv(TABLES / "write_margin_sf_cold.csv", SCRIPT, [
        "sf_cold: mos_sf, VDD = 0.86 V, 0 C, VWWL_LOW = 0.71 V", *common,
        "l_pu_um: pull-up PMOS length, width kept as drawn (um)",
        "w_ax_um: write access NMOS width, length kept as drawn (um)",
        "drawn: 1 for the sizes of the cell as drawn, whose row comes from the cell itself",
    ], ["l_pu_um", "w_ax_um", "write_trip_v", "flip_ns_at_vwwl_low", "drawn"], rows)

    write_csv(TABLES / "write_margin_corners.csv", SCRIPT, [
        "bitcell as drawn at five corners", *common,
        "corner: tt 0.90 V 27 C, ss_cold 0.86 V 0 C, ff_hot 0.95 V 85 C, "
        "sf_cold 0.86 V 0 C, fs_hot 0.95 V 85 C",
        "vdd_v: supply (V)",
        "vwwl_low_v: VDD - 0.15 V (V)",
    ], ["corner", "vdd_v", "vwwl_low_v", "write_trip_v", "flip_ns_at_vwwl_low"], corner_rows)


if __name__ == "__main__":
    main()
