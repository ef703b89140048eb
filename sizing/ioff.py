# ------------------------------------------------------------------------------
# ioff.py  off current of sg13_lv devices at ff_hot
# ------------------------------------------------------------------------------
import numpy as np

from ngspice_run import (CORNERS, SCRATCH, TABLES, SimulationError, control_block,
                         deck_header, fail, run_deck, write_csv)

SCRIPT = "ioff.py"
CORNER = "ff_hot"
WIDTHS_UM = [0.15, 0.3, 1.0]
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0]
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def cases():
    return [(kind, width, length) for kind in DEVICES
            for width in WIDTHS_UM for length in LENGTHS_UM]


def build_deck():
    vdd = CORNERS[CORNER][1]
    lines = [deck_header(f"off current, {CORNER}", CORNER),
             f"Vdd vdd 0 {vdd:g}", ""]

    # gate on source and bulk, drain across the full supply
    vectors = []
    for index, (kind, width, length) in enumerate(cases()):
        name = f"{kind}_{index}"
        if kind == "nmos":
            lines.append(f"Vs_{name} vdd d_{name} 0")
            lines.append(f"X{name} d_{name} 0 0 0 {DEVICES[kind]} w={width:g}u l={length:g}u ng=1")
        else:
            lines.append(f"Vs_{name} d_{name} 0 0")
            lines.append(f"X{name} d_{name} vdd vdd vdd {DEVICES[kind]} "
                         f"w={width:g}u l={length:g}u ng=1")
        vectors.append(f"i(vs_{name})")

    lines.append(control_block(["op", "wrdata op.txt " + " ".join(vectors)]))
    return "\n".join(lines)


def main():
    try:
        data = run_deck(SCRATCH / "ioff" / CORNER, "ioff", build_deck(), ["op.txt"])["op.txt"]
        currents = {}
        for index, case in enumerate(cases()):
            current = abs(float(data[f"i(vs_{case[0]}_{index})"][0]))
            if current <= 0:
                raise SimulationError(f"zero off current for {case}")
            currents[case] = current * 1e9
    except SimulationError as error:
        fail(str(error))

    rows = [(kind, width, length, currents[(kind, width, length)],
             currents[(kind, width, length)] / width)
            for kind, width, length in cases()]

    # per-um summary is the worst of the three widths
    for kind in DEVICES:
        for length in LENGTHS_UM:
            per_um = max(currents[(kind, width, length)] / width for width in WIDTHS_UM)
            rows.append((kind, "", length, "", per_um))

    write_csv(TABLES / "ioff_ff_hot.csv", SCRIPT, [
        "off current at ff_hot (mos_ff, 0.95 V, 85 C), VGS = 0, |VDS| = 0.95 V, source and "
        "bulk tied, ng = 1, PSP model (cornerMOSlv.lib), schematic",
        "device: nmos (sg13_lv_nmos) or pmos (sg13_lv_pmos)",
        "w_um, l_um: drawn width and length (um)",
        "ioff_na: |ID| (nA), almost all of it subthreshold channel current",
        "ioff_na_per_um: ioff_na / w_um (nA/um)",
        "rows with w_um empty give, per device and length, the largest nA/um of the three "
        "widths, for leakage budgets",
    ], ["device", "w_um", "l_um", "ioff_na", "ioff_na_per_um"], rows)


if __name__ == "__main__":
    main()
