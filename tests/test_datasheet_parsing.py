# ------------------------------------------------------------------------------
# test_datasheet_parsing.py  datasheet inputs, rows and figures
# ------------------------------------------------------------------------------
import json
import os
import subprocess
from pathlib import Path
from types import SimpleNamespace

import pytest

from sram_measure import datasheet_plots, datasheet_values
from sram_measure.datasheet import (CONFIGS, DatasheetError, Edge, Figures, electrical, limit_text, main,
                                    model_write_series, read_config, read_histograms, read_pending,
                                    read_run_values, read_runs, read_window, read_write_time, summary,
                                    window_figures)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

LIMITS = """
kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.90
temp    = 27
params  = { vwwl_low = "vdd-0.15" }

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 0.86
temp    = 0
params  = { vwwl_low = "vdd-0.15" }

[[spec]]
name   = "access"
figure = "read.access_ns"
max    = 10
unit   = "ns"
about  = "read access"

[[spec]]
name    = "cycles"
figure  = "write_mc.write_cycles"
min     = 1
max     = 4
samples = 3
corners = ["ss_cold"]
about   = "write cycles with mismatch"

[[spec]]
name    = "area"
figure  = "block.area_um2"
unit    = "um2"
stretch = true
about   = "drawn block"
"""

OWN = """
include = "signoff/mini.limits.toml"

[[bench]]
name = "read"
deck = "read.sp"

[[bench]]
name = "write_mc"
deck = "write_mc.sp"

[[spec]]
name    = "retry"
figure  = "read.retries"
min     = 2
max     = 2
corners = ["tt"]
about   = "retried writes"
"""

VALUES = """row,where,value,unit,netlist
access,tt,1.2,ns,schematic
access,ss_cold,2.5,ns,schematic
cycles,ss_cold sample 1,1.0,,schematic
cycles,ss_cold sample 2,2.0,,schematic
cycles,ss_cold sample 3,1.0,,schematic
area,the bounding box of block,120.5,um2,configured
retry,tt,2.0,,schematic
"""

RUN = """
[[run]]
name    = "test run"
commit  = "0000000"
tree    = "no local changes"
command = "make signoff"
machine = "1 core"
date    = "2000-01-01"
values  = { mini = "mini.values.csv" }
verdict = { mini = "SIGNOFF PASS" }

[source.mini]
access = "far cell of the array"
cycles = "mismatch cell"
area   = "drawn block"
retry  = "whole block"
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "mini.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "mini.toml").write_text(OWN)
    (tmp_path / "signoff" / "pending").write_text("# open items\n")
    (tmp_path / "mini.values.csv").write_text(VALUES)
    (tmp_path / "run.toml").write_text(RUN)
    return tmp_path


def lines_of(project, values=None, pending=None, run=None):
    if values is not None:
        (project / "mini.values.csv").write_text(values)
    if pending is not None:
        (project / "signoff" / "pending").write_text(pending)
    if run is not None:
        (project / "run.toml").write_text(run)
    config = read_config(project / "signoff" / "mini.toml", project)
    runs = read_runs(project / "run.toml")
    figures = Figures(config, read_run_values(project, runs, config), runs,
                      read_pending(project / "signoff" / "pending"))
    return electrical(figures)


RUN_WITHOUT_RETRY = RUN.replace('retry  = "whole block"\n', "")


def without(text, row):
    return "".join(line for line in text.splitlines(keepends=True) if not line.startswith(row + ","))


# ------------------------------------------------------------------------------
# Rows and figures
# ------------------------------------------------------------------------------

def test_every_row_in_file_order(project):
    lines = lines_of(project)
    assert [line.row for line in lines if line.row] == ["access", "cycles", "area", "retry"]
    access = [line for line in lines if line.of == "access"]
    assert [(line.corner, line.figure) for line in access] == [("tt", "1.20 ns"), ("ss_cold", "2.50 ns")]
    assert access[0].limit == "at most 10 ns"
    assert access[0].source == "schematic, far cell of the array" and access[1].source == ""


def test_samples_are_summarised(project):
    cycles = next(line for line in lines_of(project) if line.row == "cycles")
    assert cycles.figure == "1 to 2"
    assert cycles.note == "3 samples, 2 at 1 and 1 at 2"
    assert cycles.limit == "1 to 4"


def test_layout_figure_has_no_corner(project):
    area = next(line for line in lines_of(project) if line.row == "area")
    assert (area.corner, area.figure, area.limit) == ("", "120.5 um2", "reported")
    assert area.note == "the bounding box of block, stretch"


def test_missing_row_without_pending_reason_fails(project):
    with pytest.raises(DatasheetError, match="retry"):
        lines_of(project, values=without(VALUES, "retry"), run=RUN_WITHOUT_RETRY)


def test_missing_row_with_pending_reason_shows_it(project):
    lines = lines_of(project, values=without(VALUES, "retry"), run=RUN_WITHOUT_RETRY,
                     pending="mini:spec:retry      the retry bench is not built yet\n")
    retry = [line for line in lines if line.of == "retry"]
    assert [(line.corner, line.figure, line.note) for line in retry] == \
        [("tt", "pending", "the retry bench is not built yet")]


def test_missing_corner_without_pending_reason_fails(project):
    with pytest.raises(DatasheetError, match="access has no figure at ss_cold"):
        lines_of(project, values=VALUES.replace("access,ss_cold,2.5,ns,schematic\n", ""))


def test_missing_sample_fails(project):
    with pytest.raises(DatasheetError, match="cycles at ss_cold has 2 figures, not 3"):
        lines_of(project, values=VALUES.replace("cycles,ss_cold sample 3,1.0,,schematic\n", ""))


def test_unknown_row_fails(project):
    with pytest.raises(DatasheetError, match="unknown rows"):
        lines_of(project, values=VALUES + "speed,tt,1.0,,schematic\n")


def test_unknown_corner_fails(project):
    with pytest.raises(DatasheetError, match="not at one of its corners"):
        lines_of(project, values=VALUES.replace("access,tt,", "access,ff_hot,"))


def test_figure_of_an_own_command_without_source_fails(project):
    with pytest.raises(DatasheetError, match="must give its source"):
        lines_of(project, run=RUN.replace('area   = "drawn block"\n', ""))


def test_schematic_row_without_source_takes_the_run_netlist(project):
    lines = lines_of(project, run=RUN.replace('access = "far cell of the array"\n', ""))
    assert [line.source for line in lines if line.of == "access"][0] == "schematic"


def test_source_against_the_run_netlist_fails(project):
    with pytest.raises(DatasheetError, match="netlist is the run's own"):
        lines_of(project, run=RUN.replace('"far cell of the array"', '"extracted array"'))


def test_row_on_two_netlists_fails(project):
    with pytest.raises(DatasheetError, match="on the netlists"):
        lines_of(project, values=VALUES.replace("access,ss_cold,2.5,ns,schematic", "access,ss_cold,2.5,ns,layout"))


def test_layout_row_names_the_drawn_cells(project):
    own = OWN.replace('include = "signoff/mini.limits.toml"\n',
                      'include = "signoff/mini.limits.toml"\n\n[[cell]]\nname = "array"\nlayout = "a.gds"\n')
    (project / "signoff" / "mini.toml").write_text(own)
    lines = lines_of(project, values=VALUES.replace("ns,schematic", "ns,layout"))
    assert [line.source for line in lines if line.of == "access"][0] == "extracted array, far cell of the array"
    assert [line.source for line in lines if line.of == "retry"][0] == "schematic, extracted array, whole block"


def test_source_of_a_row_without_figure_fails(project):
    with pytest.raises(DatasheetError, match="without a figure"):
        lines_of(project, values=without(VALUES, "retry"), pending="mini:spec:retry  not built\n")


def test_unknown_source_kind_fails(project):
    with pytest.raises(DatasheetError, match="must give its source"):
        lines_of(project, run=RUN.replace('"drawn block"', '"estimated block"'))


def test_wrong_unit_fails(project):
    with pytest.raises(DatasheetError, match="is in 'us'"):
        lines_of(project, values=VALUES.replace("access,tt,1.2,ns", "access,tt,1.2,us"))


# ------------------------------------------------------------------------------
# Values file
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", [
    "access,tt,1.2,ns",
    "access,tt,1.2,ns,schematic,extra",
    "access,tt,fast,ns,schematic",
    ",tt,1.2,ns,schematic",
    "",
])
def test_unparsed_values_line_fails(project, line):
    with pytest.raises(DatasheetError):
        lines_of(project, values=VALUES + line + "\n")


@pytest.mark.parametrize("position", range(7))
def test_nan_fails_wherever_it_stands(project, position):
    lines = VALUES.splitlines()
    fields = lines[position + 1].split(",")
    fields[2] = "nan"
    lines[position + 1] = ",".join(fields)
    with pytest.raises(DatasheetError, match="nan"):
        lines_of(project, values="\n".join(lines) + "\n")


@pytest.mark.parametrize("text", ["", "row,where,value,unit,netlist\n", "row,where,value\naccess,tt,1.2\n"])
def test_empty_or_headless_values_fail(project, text):
    with pytest.raises(DatasheetError):
        lines_of(project, values=text)


def test_duplicate_value_fails(project):
    with pytest.raises(DatasheetError, match="twice"):
        lines_of(project, values=VALUES + "access,tt,1.3,ns,schematic\n")


# ------------------------------------------------------------------------------
# Pending list
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("line", ["mini:spec:retry", "mini:spec:re,try  reason", "a:b:c:d  reason"])
def test_unparsed_pending_line_fails(project, line):
    with pytest.raises(DatasheetError, match="unparsed"):
        lines_of(project, pending=line + "\n")


def test_duplicate_pending_key_fails(project):
    with pytest.raises(DatasheetError, match="twice"):
        lines_of(project, pending="datasheet  one\ndatasheet  two\n")


def test_pending_whole_check_and_wildcard(project):
    pending = {"mini:spec": "all open", "mini:spec:re*": "one open", "other": "not a row"}
    path = project / "signoff" / "pending"
    path.write_text("".join(f"{key}  {reason}\n" for key, reason in pending.items()))
    assert read_pending(path) == pending


def test_pending_row_keeps_its_figure(project):
    lines = lines_of(project, pending="mini:spec:access  the limit is not met yet\n")
    access = [line for line in lines if line.of == "access"]
    assert [line.figure for line in access] == ["1.20 ns", "2.50 ns"]
    assert access[0].note == "the limit is not met yet"


# ------------------------------------------------------------------------------
# Formatting
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_summary_in_both_orders(order):
    values = [2.0, 1.0, 4.0, 1.0][::order]
    assert summary(values, "", 4) == ("1 to 4", "4 samples, 2 at 1 and 1 at 2 and 1 at 4")
    assert summary([0.709283, 1.407891][::order], "ns", None) == ("0.709 to 1.41 ns", "")


def test_limit_text(project):
    config = read_config(project / "signoff" / "mini.toml", project)
    assert [limit_text(row) for row in config.rows] == ["at most 10 ns", "1 to 4", "reported", "exactly 2"]


# ------------------------------------------------------------------------------
# Histograms and write time
# ------------------------------------------------------------------------------

CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot"]


def test_histogram_case_is_read():
    histograms = read_histograms(CASES / "datasheet_write_cycles.csv", CORNERS)
    assert histograms.provenance.startswith("test input")
    assert histograms.counts[("sf_cold", "random", 5)] == 1
    assert sum(count for (corner, workload, _), count in histograms.counts.items()
               if (corner, workload) == ("tt", "random")) == 10000


def test_generated_histograms_name_their_generator(tmp_path):
    path = tmp_path / "write_cycles.csv"
    path.write_text("# Generated by make_histograms.py (make histograms); do not edit.\n# Source: model\n"
                    "corner,workload,write_cycles,count\ntt,random,1,10\n")
    assert read_histograms(path, CORNERS).provenance == "generated by make_histograms.py (make histograms)"


def test_missing_histograms_are_pending(tmp_path):
    assert read_histograms(tmp_path / "write_cycles.csv", CORNERS) is None


@pytest.mark.parametrize("line", [
    "tt,random,6,10", "tt,random,0,10", "tt,burst,1,10", "nokit,random,1,10", "tt,random,1,-1",
    "tt,random,1,1.5", "tt,random,1", "tt,random,1,10,3", "tt,random,1,",
])
def test_garbled_histogram_line_fails(tmp_path, line):
    path = tmp_path / "write_cycles.csv"
    path.write_text("# made by hand\ncorner,workload,write_cycles,count\n" + line + "\n")
    with pytest.raises(DatasheetError):
        read_histograms(path, CORNERS)


@pytest.mark.parametrize("text", [
    "", "# made by hand\n", "# made by hand\ncorner,workload,write_cycles,count\n",
    "corner,workload,write_cycles,count\ntt,random,1,10\n",
])
def test_empty_or_unnamed_histograms_fail(tmp_path, text):
    path = tmp_path / "write_cycles.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        read_histograms(path, CORNERS)


def test_write_time_needs_its_run_and_source(tmp_path):
    path = tmp_path / "write_time.csv"
    path.write_text("# run: nominal\ncorner,first_cycle_ns,t_short_ns\ntt,0.55,3.15\n")
    with pytest.raises(DatasheetError, match="source"):
        read_write_time(path, CORNERS)
    path.write_text("# run: nominal\n# source: schematic\ncorner,first_cycle_ns,t_short_ns\ntt,0.55,nan\n")
    with pytest.raises(DatasheetError):
        read_write_time(path, CORNERS)


# ------------------------------------------------------------------------------
# Generator and copies of a run
# ------------------------------------------------------------------------------

def test_generator_fails_on_missing_input(tmp_path, capsys):
    assert main(["--inputs", str(tmp_path), "--output", str(tmp_path / "out")]) == 1
    assert "is missing" in capsys.readouterr().err


def fake_run(root, verdict="OPEN", stale=False):
    for name in CONFIGS:
        output = root / "build" / "signoff" / name
        (output / "spec").mkdir(parents=True)
        (output / "spec" / "values.csv").write_text(
            f"row,where,value,unit,netlist\n{name}_row,tt,1.0,,schematic\n")
        report = output / "report.json"
        report.write_text(json.dumps({"verdict": verdict, "not_run": [],
                                      "figures": {f"spec.{name}_row": 1.0}}))
        later = report.stat().st_mtime + 10
        os.utime(output / "spec" / "values.csv" if stale else report, (later, later))


def git_tree(root):
    subprocess.run(["git", "-C", str(root), "init", "-q"], check=True)
    subprocess.run(["git", "-C", str(root), "-c", "user.email=test@example.invalid", "-c", "user.name=test",
                    "commit", "-q", "--allow-empty", "-m", "test"], check=True)


def test_values_copied_with_sources_kept(tmp_path):
    fake_run(tmp_path)
    git_tree(tmp_path)
    inputs = tmp_path / "inputs"
    inputs.mkdir()
    (inputs / "run.toml").write_text(RUN.replace("[source.mini]", "[source.sram256]"))
    assert datasheet_values.main(["--root", str(tmp_path), "--inputs", str(inputs),
                                  "--command", "make signoff"]) == 0
    runs = read_runs(inputs / "run.toml")
    run = runs.runs[0]
    assert len(runs.runs) == 1 and run.bench is None
    assert run.command == "make signoff" and run.verdicts["array"] == "SIGNOFF OPEN"
    assert run.values == {name: f"{name}.values.csv" for name in CONFIGS}
    assert runs.sources["sram256"]["access"] == "far cell of the array"
    assert (inputs / "array.values.csv").read_text().startswith("row,where")


@pytest.mark.parametrize("verdict", ["PARTIAL", "FAIL", None])
def test_partial_run_is_not_copied(tmp_path, verdict, capsys):
    fake_run(tmp_path, verdict=verdict)
    git_tree(tmp_path)
    assert datasheet_values.main(["--root", str(tmp_path), "--inputs", str(tmp_path / "inputs"),
                                  "--command", "make signoff"]) == 1
    assert "ended" in capsys.readouterr().err


def test_values_rewritten_after_the_run_are_not_copied(tmp_path, capsys):
    fake_run(tmp_path, stale=True)
    git_tree(tmp_path)
    assert datasheet_values.main(["--root", str(tmp_path), "--inputs", str(tmp_path / "inputs"),
                                  "--command", "make signoff"]) == 1
    assert "newer than" in capsys.readouterr().err


def test_missing_run_is_not_copied(tmp_path, capsys):
    assert datasheet_values.main(["--root", str(tmp_path), "--inputs", str(tmp_path / "inputs"),
                                  "--command", "make signoff"]) == 1
    assert "is missing" in capsys.readouterr().err


def test_row_judged_but_not_in_values_is_not_copied(tmp_path, capsys):
    fake_run(tmp_path)
    report = tmp_path / "build" / "signoff" / "array" / "report.json"
    data = json.loads(report.read_text())
    data["figures"]["spec.other_row"] = 2.0
    stamp = report.stat().st_mtime
    report.write_text(json.dumps(data))
    os.utime(report, (stamp, stamp))
    git_tree(tmp_path)
    assert datasheet_values.main(["--root", str(tmp_path), "--inputs", str(tmp_path / "inputs"),
                                  "--command", "make signoff"]) == 1
    assert "other_row" in capsys.readouterr().err


def test_model_rows_in_ns_join_the_write_time_plot(project, tmp_path):
    (project / "signoff" / "mini.toml").write_text(OWN + """
[[bench]]
name    = "model"
command = "true"

[[spec]]
name   = "model_write"
figure = "model.first_cycle_ns"
unit   = "ns"
about  = "first-cycle write time, model"
""")
    values = VALUES + "model_write,tt,0.52,ns,schematic\nmodel_write,ss_cold,1.61,ns,schematic\n"
    run = RUN + 'model_write = "model"\n'
    lines = lines_of(project, values=values, run=run)
    assert [line.figure for line in lines if line.of == "model_write"] == ["0.520 ns", "1.61 ns"]

    config = read_config(project / "signoff" / "mini.toml", project)
    runs = read_runs(project / "run.toml")
    sheet = SimpleNamespace(figures=[Figures(config, read_run_values(project, runs, config), runs, {})])
    series = model_write_series(sheet)
    assert series == [("model_write", {"tt": 0.52, "ss_cold": 1.61}, "schematic, model", "test run")]

    nominal = tmp_path / "write_time.csv"
    nominal.write_text("# run: nominal\n# source: schematic\ncorner,first_cycle_ns,t_short_ns\n"
                       "tt,0.55,3.15\nss_cold,1.73,4.57\n")
    image = tmp_path / "write_time.png"
    datasheet_plots.write_time(read_write_time(nominal, CORNERS), series, ["tt", "ss_cold"], image)
    assert 0 < image.stat().st_size < 100_000


# ------------------------------------------------------------------------------
# Renamed rows, kit corners and the macro window
# ------------------------------------------------------------------------------

def test_renamed_row_keeps_the_run_file(project):
    (project / "mini.values.csv").write_text(VALUES.replace("access,", "old_access,"))
    run = RUN.replace('verdict = {', 'renamed = { old_access = "access" }\nverdict = {')
    lines = lines_of(project, run=run)
    assert [line.figure for line in lines if line.of == "access"] == ["1.20 ns", "2.50 ns"]
    assert (project / "mini.values.csv").read_text().count("old_access,") == 2


def test_flow_rows_are_filed_at_the_kit_corners(project):
    (project / "signoff" / "mini.toml").write_text(OWN + """
[[bench]]
name    = "flow"
command = "true"

[[spec]]
name    = "slack_slow"
figure  = "flow.slack_slow_ns"
min     = 0
unit    = "ns"
corners = ["tt"]

[[spec]]
name    = "routed"
figure  = "flow.violations"
max     = 0
corners = ["tt"]
""")
    (project / "mini.values.csv").write_text(VALUES + "slack_slow,tt,0.3,ns,configured\nrouted,tt,0,,configured\n")
    (project / "run.toml").write_text(RUN + 'slack_slow = "routed controller"\nrouted = "routed controller"\n')
    config = read_config(project / "signoff" / "mini.toml", project)
    runs = read_runs(project / "run.toml")
    kit = {"slow": "kit slow, 1.08 V", "fast": "kit fast, 1.32 V"}
    lines = electrical(Figures(config, read_run_values(project, runs, config), runs, {}, kit))
    assert [line.corner for line in lines if line.of == "slack_slow"] == ["kit slow, 1.08 V"]
    assert [line.corner for line in lines if line.of == "routed"] == ["kit slow, 1.08 V and kit fast, 1.32 V"]
    assert [line.corner for line in lines if line.of == "access"] == ["tt", "ss_cold"]


WINDOW = """
[corner.tt]
setup_ns = -0.8
hold_ns  = 0.1
source   = "budget"

[corner.ss_cold]
setup_ns = -2.4
hold_ns  = 0.1
source   = "RE at ss_cold"

[input]
hold_source = "budget of the cycle"

[output]
fastest_re_ns = 1.78
margin_ns     = 0.25
hold_ns       = 1.5

[flow.slow]
label  = "kit slow"
window = "ss_cold"
"""


def window_of(tmp_path, text):
    (tmp_path / "window.toml").write_text(text)
    return read_window(tmp_path / "window.toml", ["tt", "ss_cold"])


def test_window_pairs_and_output_hold(tmp_path):
    window = window_of(tmp_path, WINDOW)
    assert window.setup_ns == {"tt": -0.8, "ss_cold": -2.4}
    assert window.output_hold_ns == 1.5
    assert window.kit_corners == {"slow": "kit slow (pair of ss_cold)"}
    setup = window_figures(Edge("t_SU", "", []), "setup", window)
    assert [(figure.corner, figure.text) for figure in setup] == [("tt", "-0.8 ns"), ("ss_cold", "-2.4 ns")]
    hold = window_figures(Edge("t_H", "", []), "hold", window)
    assert [(figure.corner, figure.text, figure.source) for figure in hold] == \
        [("every corner", "0.1 ns", "budget of the cycle")]


@pytest.mark.parametrize("change, message", [
    (("[corner.ss_cold]", "[corner.ff_hot]"), "no pair at"),
    (("setup_ns = -2.4", "setup_ns = 0.05"), "empty window"),
    (("hold_ns       = 1.5", "hold_ns       = 1.6"), "not within the fastest RE"),
    (("hold_ns       = 1.5", "hold_ns       = nan"), "not within the fastest RE"),
    (('window = "ss_cold"', 'window = "ff_cold"'), "kit corner slow"),
    (('hold_source = "budget of the cycle"', ""), "hold_source"),
])
def test_window_that_cannot_hold_fails(tmp_path, change, message):
    with pytest.raises(DatasheetError, match=message):
        window_of(tmp_path, WINDOW.replace(*change))
