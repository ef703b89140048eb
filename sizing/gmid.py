# ------------------------------------------------------------------------------
# gmid.py  drain current and gm/ID sweeps of sg13_lv devices
# ------------------------------------------------------------------------------
import numpy as np

from ngspice_run import (CORNERS, CORNER_NAMES, SCRATCH, TABLES, SimulationError,
                         control_block, deck_header, fail, run_deck, write_csv)

SCRIPT = "gmid.py"
LENGTHS_UM = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0]
SWEEP_STEP_V = 0.005
TABLE_STEP_V = 0.05
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def build_deck(corner):
    vdd = CORNERS[corner][1]
    lines = [deck_header(f"gm/ID sweep, {corner}", corner)]

    # gate sweep, PMOS mirrored below ground
    lines += ["Vg gn 0 0", "Egp gp 0 gn 0 -1",
              f"Vdn_half dnh 0 {vdd / 2:g}", f"Vdn_full dnf 0 {vdd:g}",
              f"Vdp_half dph 0 {-vdd / 2:g}", f"Vdp_full dpf 0 {-vdd:g}", ""]

    # W = 1 um devices at |VDS| = VDD/2 and at |VDS| = VDD
    vectors = []
    for kind, model in DEVICES.items():
        gate = "gn" if kind == "nmos" else "gp"
        for index, length in enumerate(LENGTHS_UM):
            for bias, supply in (("half", f"d{kind[0]}h"), ("full", f"d{kind[0]}f")):
                name = f"{kind}_{bias}_{index}"
                lines.append(f"Vs_{name} {supply} d_{name} 0")
                lines.append(f"X{name} d_{name} {gate} 0 0 {model} "
                             f"w=1u l={length:g}u ng=1")
                vectors.append(f"i(vs_{name})")

    lines.append(control_block([
        f"dc Vg 0 {vdd:g} {SWEEP_STEP_V:g}",
        "wrdata sweep.txt " + " ".join(vectors),
    ]))
    return "\n".join(lines)


def table_grid(vdd):
    grid = np.arange(0.0, vdd + 1e-9, TABLE_STEP_V)
    if vdd - grid[-1] > 1e-6:
        grid = np.append(grid, vdd)
    return grid


def main():
    curves = {"nmos": [], "pmos": []}
    on_rows = []
    try:
        for corner in CORNER_NAMES:
            vdd = CORNERS[corner][1]
            data = run_deck(SCRATCH / "gmid" / corner, "gmid", build_deck(corner),
                            ["sweep.txt"])["sweep.txt"]
            vgs = data["v-sweep"]
            if abs(vgs[0]) > 1e-9 or abs(vgs[-1] - vdd) > 1e-6:
                raise SimulationError(f"{corner}: sweep does not span 0 to {vdd} V")
            grid = table_grid(vdd)
            for kind in DEVICES:
                for index, length in enumerate(LENGTHS_UM):
                    current = np.abs(data[f"i(vs_{kind}_half_{index})"])
                    if np.any(current <= 0):
                        raise SimulationError(f"{corner} {kind} L={length}: zero current")
                    gm_over_id = np.gradient(np.log(current), vgs)
                    for vgs_point in grid:
                        curves[kind].append((
                            corner, length, round(float(vgs_point), 4),
                            float(np.interp(vgs_point, vgs, current)) * 1e6,
                            float(np.interp(vgs_point, vgs, gm_over_id))))
                    on = abs(data[f"i(vs_{kind}_full_{index})"][-1])
                    on_rows.append((corner, kind, length, on * 1e6))
    except SimulationError as error:
        fail(str(error))

    # tables
    for kind in DEVICES:
        sign = "" if kind == "nmos" else "|"
        write_csv(TABLES / f"gmid_{kind}.csv", SCRIPT, [
            f"{DEVICES[kind]}, W = 1 um, ng = 1, {sign}VDS{sign} = VDD/2 of the corner, "
            "source and bulk tied, PSP model (cornerMOSlv.lib), schematic",
            "corner: tt 0.90 V 27 C, ss_cold 0.86 V 0 C, ff_hot 0.95 V 85 C, "
            "sf_cold 0.86 V 0 C, fs_hot 0.95 V 85 C",
            "l_um: channel length (um)",
            f"vgs_v: {sign}VGS{sign} (V)",
            "id_ua_per_um: |ID| per um of width (uA/um)",
            f"gm_over_id_per_v: d ln|ID| / d {sign}VGS{sign} on a 5 mV sweep (1/V)",
        ], ["corner", "l_um", "vgs_v", "id_ua_per_um", "gm_over_id_per_v"], curves[kind])

    write_csv(TABLES / "gmid_on_current.csv", SCRIPT, [
        "on current of sg13_lv devices, W = 1 um, ng = 1, |VGS| = |VDS| = VDD of the corner, "
        "PSP model (cornerMOSlv.lib), schematic",
        "corner: tt 0.90 V 27 C, ss_cold 0.86 V 0 C, ff_hot 0.95 V 85 C, "
        "sf_cold 0.86 V 0 C, fs_hot 0.95 V 85 C",
        "device: nmos (sg13_lv_nmos) or pmos (sg13_lv_pmos)",
        "l_um: channel length (um)",
        "ion_ua_per_um: |ID| per um of width (uA/um)",
    ], ["corner", "device", "l_um", "ion_ua_per_um"], on_rows)


if __name__ == "__main__":
    main()
