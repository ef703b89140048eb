# ------------------------------------------------------------------------------
# test_datasheet.py  committed datasheet against its inputs
# ------------------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

from sram_measure.datasheet import CONFIGS, build

ROOT = Path(__file__).resolve().parent.parent
SHEET = ROOT / "doc" / "datasheet"
HEADER = ["Parameter", "Row", "Corner", "Limit", "Figure", "Source", "Run", "Note"]


def list_tables(text):
    """Every list-table of an RST text as a list of rows of cells."""
    tables, rows = [], None
    for line in text.splitlines():
        if line.startswith(".. list-table::"):
            rows = []
            tables.append(rows)
        elif rows is not None and line.startswith("   * -"):
            rows.append([line[6:].strip()])
        elif rows is not None and line.startswith("     -"):
            rows[-1].append(line[6:].strip())
        elif rows is not None and line.startswith("       ") and rows:
            rows[-1][-1] += " " + line.strip()
        elif rows is not None and line and not line.startswith("   "):
            rows = None
    return tables


def committed_rows():
    """Row name to its table lines, from the electrical tables of the committed datasheet."""
    found = {}
    for table in list_tables((SHEET / "sram256.rst").read_text()):
        if not table or table[0] != HEADER:
            continue
        current = None
        for cells in table[1:]:
            line = dict(zip(HEADER, cells))
            current = line["Row"] or current
            found.setdefault(current, []).append(line)
    return found


def project_rows():
    rows = {}
    for name in CONFIGS:
        config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
        limits = tomllib.loads((ROOT / config["include"]).read_text())
        for spec in limits.get("spec", []) + config.get("spec", []):
            rows[spec["name"]] = name
    return rows


def pending_reasons():
    reasons = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, reason = line.split(None, 1)
            parts = key.split(":")
            if len(parts) == 3 and parts[1] == "spec":
                reasons[(parts[0], parts[2])] = reason.strip()
    return reasons


def test_every_row_has_a_figure_or_its_pending_reason():
    found = committed_rows()
    reasons = pending_reasons()
    rows = project_rows()
    assert rows, "no row read from the configurations"
    for row, config in rows.items():
        assert row in found, f"{row} is not in the datasheet"
        lines = found[row]
        reason = reasons.get((config, row))
        for line in lines:
            figure = line["Figure"]
            assert figure, f"{row} at {line['Corner']} has an empty figure"
            if figure == "pending":
                assert reason, f"{row} shows pending without a reason in signoff/pending"
            else:
                assert re.match(r"-?[\d,]+(\.\d+)?( to -?[\d,.]+)?( \S+)?$", figure), \
                    f"{row}: '{figure}' is not a figure"
                assert line["Source"] or lines.index(line) > 0, f"{row} has no source"
        if reason:
            assert reason in lines[0]["Note"], f"{row}: reason '{reason}' missing"


def test_rebuild_from_committed_inputs_gives_committed_text(tmp_path):
    built = build(SHEET, tmp_path, [ROOT / "signoff" / f"{name}.toml" for name in CONFIGS],
                  ROOT / "signoff" / "pending", ROOT / "doc" / "write_cycles.csv",
                  ROOT / "doc" / "array_layout.png", ROOT)
    assert built.read_text() == (SHEET / "sram256.rst").read_text(), \
        "doc/datasheet/sram256.rst is stale: run make datasheet"
    for image in built.parent.glob("*.png"):
        assert (SHEET / image.name).is_file(), f"{image.name} is not committed"


def test_committed_images_exist_and_are_small():
    text = (SHEET / "sram256.rst").read_text()
    images = re.findall(r"^\.\. figure:: (\S+)$", text, flags=re.MULTILINE)
    assert len(images) >= 4
    for image in images:
        path = (SHEET / image).resolve()
        assert path.is_file(), f"{image} is missing"
        assert path.stat().st_size < 100_000, f"{image} is {path.stat().st_size} bytes"


def test_histograms_from_the_test_case(tmp_path):
    built = build(SHEET, tmp_path, [ROOT / "signoff" / f"{name}.toml" for name in CONFIGS],
                  ROOT / "signoff" / "pending", ROOT / "tests" / "cases" / "datasheet_write_cycles.csv",
                  ROOT / "doc" / "array_layout.png", ROOT)
    section = built.read_text().split("7. Write-cycle histograms")[1].split("8. Layout")[0]
    assert "pending" not in section
    rows = [table for table in list_tables(section)][0]
    assert rows[0] == ["Corner", "Workload", "1", "2", "3", "4", "5", "Writes"]
    assert ["sf_cold", "random", "9,540", "441", "15", "3", "1", "10,000"] in rows
    image = tmp_path / "write_cycles.png"
    assert 0 < image.stat().st_size < 100_000


def test_every_run_is_listed_and_every_figure_names_one():
    runs = tomllib.loads((SHEET / "run.toml").read_text())["run"]
    names = [run["name"] for run in runs]
    tables = list_tables((SHEET / "sram256.rst").read_text())
    listed = next(table for table in tables if table and table[0][0] == "Run")
    assert [cells[0] for cells in listed[1:]] == names
    for run in runs:
        for file in run["values"].values():
            assert (SHEET / file).is_file(), f"{file} of {run['name']} is missing"
    for row, lines in committed_rows().items():
        measured = [line for line in lines if line["Figure"] != "pending"]
        if measured:
            assert measured[0]["Run"] in names, f"{row} names no listed run"
        assert all(line["Run"] in names + [""] for line in lines), f"{row} names an unlisted run"
