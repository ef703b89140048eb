# ------------------------------------------------------------------------------
# delay.py  FO4 and NMOS-limited stage delays at five corners
# ------------------------------------------------------------------------------
from ngspice_run import (CORNERS, CORNER_NAMES, SCRATCH, TABLES, SimulationError,
                         check_end, control_block, crossings, deck_header, fail, run_deck,
                         write_csv)

SCRIPT = "delay.py"
STAGE_LENGTHS_UM = [0.5, 1.0, 2.0, 4.0]
LOADS = {"0.8x0.8": (0.8, 0.8), "1.1x1.1": (1.1, 1.1), "1.5x1.5": (1.5, 1.5), "1.9x1.9": (1.9, 1.9),
         "2x2": (2.0, 2.0), "4x4": (4.0, 4.0)}
EDGE_S = 20e-12
START_S = 1e-9
FO4_STOP_S = 6e-9
STAGE_STOP_S = 400e-9

SUBCIRCUITS = """
.subckt inv in out vdd vss wnmos=0.3u wpmos=0.6u lnmos=0.13u
XP out in vdd vdd sg13_lv_pmos w={wpmos} l=0.13u ng=1
XN out in vss vss sg13_lv_nmos w={wnmos} l={lnmos} ng=1
.ends inv

.subckt gatecap top vss wcap=2u lcap=2u
XC vss top vss vss sg13_lv_nmos w={wcap} l={lcap} ng=1
.ends gatecap
"""


def supply_and_input(corner, pulse):
    """Supply, subcircuits and a 20 ps input edge, either a pulse that rises
    and later falls or a single fall from VDD."""
    vdd = CORNERS[corner][1]
    end = START_S + EDGE_S
    if pulse:
        back = START_S + FO4_STOP_S / 2
        wave = f"0 0 {START_S:g} 0 {end:g} {vdd:g} {back:g} {vdd:g} {back + EDGE_S:g} 0"
    else:
        wave = f"0 {vdd:g} {START_S:g} {vdd:g} {end:g} 0"
    return [f"Vdd vdd 0 {vdd:g}", f"Vin in 0 pwl({wave})", SUBCIRCUITS]


def fo4_deck(corner):
    lines = [deck_header(f"FO4 inverter, {corner}", corner)] + supply_and_input(corner, True)

    # shaping: 4x inverter, then a 1x inverter at fan-out 4
    lines += ["Xshape0 in n0 vdd 0 inv wnmos=1.2u wpmos=2.4u",
              "Xshape1 n0 n1 vdd 0 inv"]
    lines += [f"Xdummy{i} n1 dummy{i} vdd 0 inv" for i in range(3)]

    # device under test and its four loads, each loaded by a 4x inverter
    lines.append("Xdut n1 n2 vdd 0 inv")
    for i in range(4):
        lines.append(f"Xload{i} n2 n3_{i} vdd 0 inv")
        lines.append(f"Xfar{i} n3_{i} n4_{i} vdd 0 inv wnmos=1.2u wpmos=2.4u")

    lines.append(control_block([
        f"tran 0.2p {FO4_STOP_S:g}",
        "wrdata fo4.txt v(n1) v(n2)",
    ]))
    return "\n".join(lines)


def stage(prefix, node_in, node_out, length, load):
    """NMOS-limited stage followed by a minimum inverter."""
    width, cap_length = LOADS[load]
    return [f"X{prefix}s {node_in} {prefix}x vdd 0 inv wnmos=0.15u lnmos={length:g}u",
            f"X{prefix}c {prefix}x 0 gatecap wcap={width:g}u lcap={cap_length:g}u",
            f"X{prefix}i {prefix}x {node_out} vdd 0 inv"]


def stage_deck(corner):
    lines = [deck_header(f"NMOS-limited stages, {corner}", corner)]
    lines += supply_and_input(corner, False)

    # a falling input through a minimum inverter gives each chain a rising edge
    lines.append("Xshape in drive vdd 0 inv")
    vectors = ["v(drive)"]
    for length in STAGE_LENGTHS_UM:
        for load in LOADS:
            tag = f"l{int(length * 10)}_{load}"
            final = f"one_{tag}"
            lines += stage(f"a{tag}", "drive", final, length, load)
            lines.append(f"Xend_{final} {final} end_{final} vdd 0 inv wnmos=0.15u lnmos={length:g}u")
            vectors.append(f"v({final})")

            middle, final = f"mid_{tag}", f"two_{tag}"
            lines += stage(f"b{tag}", "drive", middle, length, load)
            lines += stage(f"c{tag}", middle, final, length, load)
            lines.append(f"Xend_{final} {final} end_{final} vdd 0 inv wnmos=0.15u lnmos={length:g}u")
            vectors.append(f"v({final})")

    lines.append(control_block([
        f"tran 1p {STAGE_STOP_S:g} 0 1n",
        "wrdata stage.txt " + " ".join(vectors),
    ]))
    return "\n".join(lines)


def first_crossing(time, signal, level, rising, after, what):
    found = [t for t in crossings(time, signal, level, rising) if t > after]
    if not found:
        raise SimulationError(f"{what}: no crossing of {level:.3f} V")
    return found[0]


def measure(corner):
    vdd = CORNERS[corner][1]
    half = vdd / 2
    folder = SCRATCH / "delay" / corner
    rows = []

    data = run_deck(folder, "fo4", fo4_deck(corner), ["fo4.txt"])["fo4.txt"]
    time = data["time"]
    check_end(time, FO4_STOP_S, f"{corner} FO4")
    rise_in = first_crossing(time, data["v(n1)"], half, True, 0, f"{corner} FO4 input")
    fall_out = first_crossing(time, data["v(n2)"], half, False, rise_in - 50e-12,
                              f"{corner} FO4 output")
    fall_in = first_crossing(time, data["v(n1)"], half, False, rise_in, f"{corner} FO4 input")
    rise_out = first_crossing(time, data["v(n2)"], half, True, fall_in - 50e-12,
                              f"{corner} FO4 output")
    rows.append((corner, "fo4_rise", 0.13, "fo4", (rise_out - fall_in) * 1e12))
    rows.append((corner, "fo4_fall", 0.13, "fo4", (fall_out - rise_in) * 1e12))

    data = run_deck(folder, "stage", stage_deck(corner), ["stage.txt"])["stage.txt"]
    time = data["time"]
    check_end(time, STAGE_STOP_S, f"{corner} stages")
    start = first_crossing(time, data["v(drive)"], half, True, 0, f"{corner} stage input")
    for name, count in (("nmos_limited", "one"), ("nmos_limited_x2", "two")):
        for length in STAGE_LENGTHS_UM:
            for load in LOADS:
                node = f"v({count}_l{int(length * 10)}_{load})"
                end = first_crossing(time, data[node], half, True, start,
                                     f"{corner} {name} L={length} {load}")
                rows.append((corner, name, length, load, (end - start) * 1e12))
    return rows


def main():
    try:
        rows = []
        for corner in CORNER_NAMES:
            rows += measure(corner)
    except SimulationError as error:
        fail(str(error))

    typical = {row[1:4]: row[4] for row in rows if row[0] == "tt"}
    rows = [row + (row[4] / typical[row[1:4]],) for row in rows]

    write_csv(TABLES / "delay.csv", SCRIPT, [
        "transient delays from the PSP model (cornerMOSlv.lib), schematic, no wiring",
        "corner: tt 0.90 V 27 C, ss_cold 0.86 V 0 C, ff_hot 0.95 V 85 C, "
        "sf_cold 0.86 V 0 C, fs_hot 0.95 V 85 C",
        "stage fo4_rise, fo4_fall: inverter NMOS 0.3/0.13 PMOS 0.6/0.13 driven by the same "
        "inverter at fan-out 4 and loaded by four copies, 50 % to 50 %, output edge named",
        "stage nmos_limited: inverter with NMOS 0.15/l_um and PMOS 0.6/0.13, loaded by an "
        "NMOS gate capacitor and a minimum inverter, from stage input rise at 50 % to the "
        "minimum inverter output rise at 50 %",
        "stage nmos_limited_x2: two such stage and inverter pairs in series, same points",
        "l_um: NMOS length of the stage (um)",
        "load: fo4, or W x L of the gate capacitor in um with source, drain and bulk on VSS",
        "delay_ps: delay (ps)",
        "ratio_to_tt: delay_ps over the tt delay of the same stage, l_um and load",
    ], ["corner", "stage", "l_um", "load", "delay_ps", "ratio_to_tt"], rows)


if __name__ == "__main__":
    main()
