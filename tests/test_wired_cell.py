# ------------------------------------------------------------------------------
# test_wired_cell.py  the schematic cell with wiring against the drawn cell
# ------------------------------------------------------------------------------
import csv
import re
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


def subckt(path: Path, name: str) -> list[str]:
    text = path.read_text()
    body = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends\b", text, re.M | re.S)
    assert body, f"{path.name}: no .subckt {name}"
    return body.group(0).splitlines()


def elements(lines: list[str], prefix: str) -> list[str]:
    return [" ".join(line.split()) for line in lines if line.startswith(prefix)]


def test_wired_cell_has_the_drawn_cells_devices_and_ports():
    drawn = subckt(REPO / "cells" / "bitcell.spice", "bitcell")
    wired = subckt(REPO / "cells" / "bitcell_wired.spice", "bitcell_wired")
    assert drawn[0].split()[2:] == wired[0].split()[2:]
    devices = [line for line in elements(drawn, "X")]
    assert devices and devices == [line for line in elements(wired, "X") if "cparasitic" not in line]
    assert not [line for line in drawn if "cparasitic" in line]


def test_wired_cell_carries_the_tables_wiring():
    rows = [line for line in (REPO / "sizing" / "tables" / "storage_wiring.csv").read_text().splitlines()
            if line and not line.startswith("#")]
    table = {row["node"]: row for row in csv.DictReader(rows)}
    wired = subckt(REPO / "cells" / "bitcell_wired.spice", "bitcell_wired")
    loads = {}
    for line in elements(wired, "X"):
        fields = line.split()
        if fields[3] == "cparasitic":
            loads[(fields[1], fields[2])] = float(fields[4].removeprefix("c=").removesuffix("f"))
    assert loads[("Q", "VSS")] == round(float(table["q"]["to_rest_ff"]), 3)
    assert loads[("QB", "VSS")] == round(float(table["qb"]["to_rest_ff"]), 3)
    assert loads[("Q", "QB")] == round(float(table["q"]["to_partner_ff"]), 3)
    # the three loads add up to each node's extracted total within rounding
    assert abs(loads[("Q", "VSS")] + loads[("Q", "QB")] - float(table["q"]["total_ff"])) < 2e-3
    assert abs(loads[("QB", "VSS")] + loads[("Q", "QB")] - float(table["qb"]["total_ff"])) < 2e-3
