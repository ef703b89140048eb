# ------------------------------------------------------------------------------
# test_datasheet_runs.py  figures from several runs, and bench copies
# ------------------------------------------------------------------------------
import subprocess
from types import SimpleNamespace

import pytest

from sram_measure import datasheet_values
from sram_measure.datasheet import (DatasheetError, Figures, electrical, read_config, read_run_values,
                                    read_runs, run_table)
from test_datasheet_parsing import LIMITS, OWN, RUN, VALUES, fake_run, without

BENCH_RUN = """
[[run]]
name    = "read bench"
commit  = "1111111"
tree    = "uncommitted changes to cells/bitcell.spice"
command = "signoff sim signoff/mini.toml read --corner tt,ss_cold"
machine = "1 core"
date    = "2000-01-02"
bench   = "read"
corners = ["tt", "ss_cold"]
values  = { mini = "mini.read.values.csv" }
"""

READ_VALUES = """row,where,value,unit,netlist
access,tt,1.1,ns,schematic
access,ss_cold,2.4,ns,schematic
retry,tt,2.0,,schematic
"""

WHOLE_WITHOUT_READ = without(without(VALUES, "access"), "retry")


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "mini.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "mini.toml").write_text(OWN)
    (tmp_path / "mini.values.csv").write_text(WHOLE_WITHOUT_READ)
    (tmp_path / "mini.read.values.csv").write_text(READ_VALUES)
    (tmp_path / "run.toml").write_text(two_runs())
    return tmp_path


def two_runs(bench_run=BENCH_RUN):
    whole, sources = RUN.split("[source.mini]")
    return whole + bench_run + "\n[source.mini]" + sources


def lines_of(project, run=None, whole=None, bench=None, inputs=None):
    inputs = inputs or project
    for name, text in (("run.toml", run), ("mini.values.csv", whole), ("mini.read.values.csv", bench)):
        if text is not None:
            (inputs / name).write_text(text)
    config = read_config(project / "signoff" / "mini.toml", project)
    runs = read_runs(inputs / "run.toml")
    return electrical(Figures(config, read_run_values(inputs, runs, config), runs, {}))


# ------------------------------------------------------------------------------
# Runs in the build
# ------------------------------------------------------------------------------

def test_each_figure_names_its_run(project):
    lines = lines_of(project)
    runs = {(line.of, line.corner): line.run for line in lines}
    assert runs[("access", "tt")] == "read bench"
    assert runs[("access", "ss_cold")] == ""
    assert runs[("retry", "tt")] == "read bench"
    assert runs[("cycles", "ss_cold")] == "test run"
    assert runs[("area", "")] == "test run"
    access = [line.figure for line in lines if line.of == "access"]
    assert access == ["1.10 ns", "2.40 ns"]


def test_one_row_from_two_runs_at_other_corners(project):
    whole = WHOLE_WITHOUT_READ + "access,ss_cold,2.5,ns,schematic\n"
    bench = without(READ_VALUES, "access") + "access,tt,1.1,ns,schematic\n"
    run = two_runs(BENCH_RUN.replace('["tt", "ss_cold"]', '["tt"]'))
    access = [line for line in lines_of(project, run=run, whole=whole, bench=bench) if line.of == "access"]
    assert [(line.corner, line.figure, line.run) for line in access] == \
        [("tt", "1.10 ns", "read bench"), ("ss_cold", "2.50 ns", "test run")]
    assert access[0].source == "schematic, far cell of the array" and access[1].source == ""


@pytest.mark.parametrize("row", ["access,tt,1.2,ns,schematic", "retry,tt,2.0,,schematic"])
def test_one_row_at_one_corner_from_two_runs_fails(project, row):
    with pytest.raises(DatasheetError, match="given by both 'test run' and 'read bench'"):
        lines_of(project, whole=WHOLE_WITHOUT_READ + row + "\n")


def test_bench_run_without_a_row_of_its_bench_fails(project):
    run = two_runs(BENCH_RUN.replace('bench   = "read"', 'bench   = "write_mc"'))
    with pytest.raises(DatasheetError, match="holds no row of the bench write_mc"):
        lines_of(project, run=run)


def test_bench_run_with_a_row_of_another_bench_fails(project):
    bench = READ_VALUES + "cycles,ss_cold sample 1,1.0,,schematic\n"
    with pytest.raises(DatasheetError, match="cycles, which is not a row of that bench"):
        lines_of(project, bench=bench)


@pytest.mark.parametrize("corners, match", [('["tt"]', "not at one of its corners"),
                                            ('["tt", "ss_cold", "ff_hot"]', "gives no figure there")])
def test_bench_run_at_other_corners_than_it_names_fails(project, corners, match):
    run = two_runs(BENCH_RUN.replace('["tt", "ss_cold"]', corners))
    with pytest.raises(DatasheetError, match=match):
        lines_of(project, run=run)


@pytest.mark.parametrize("missing", ["mini.read.values.csv", "mini.values.csv"])
def test_listed_run_without_its_values_file_fails(project, missing):
    (project / missing).unlink()
    with pytest.raises(DatasheetError, match=f"{missing} is missing"):
        lines_of(project)


@pytest.mark.parametrize("change, match", [
    (('name    = "read bench"', 'name    = "test run"'), "given twice"),
    (('"mini.read.values.csv"', '"mini.values.csv"'), "named by two runs"),
    (('tree    = "uncommitted changes to cells/bitcell.spice"', 'tree    = "dirty"'), "tree 'dirty'"),
    (('"mini.read.values.csv"', '"../mini.read.values.csv"'), "must name"),
    (('corners = ["tt", "ss_cold"]\n', ""), "without corners"),
    (('date    = "2000-01-02"\n', ""), "has no date"),
    (('bench   = "read"', 'bench   = "read"\nverdict = { mini = "SIGNOFF PASS" }'), "only a whole run"),
    (('bench   = "read"', 'bench   = "read"\nreplaces = "test run"'), "unknown keys"),
])
def test_garbled_run_fails(project, change, match):
    with pytest.raises(DatasheetError, match=match):
        lines_of(project, run=two_runs(BENCH_RUN.replace(*change)))


def test_single_run_table_fails(project):
    run = RUN.replace("[[run]]", "[run]")
    with pytest.raises(DatasheetError, match=r"holds no \[\[run\]\] table"):
        lines_of(project, run=run)


def test_whole_run_without_verdict_fails(project):
    run = two_runs().replace('verdict = { mini = "SIGNOFF PASS" }\n', "")
    with pytest.raises(DatasheetError, match="has no verdict"):
        lines_of(project, run=run)


def test_note_stands_beside_the_figures(project):
    run = two_runs() + '\n[note.mini]\naccess = "kit corner only"\n'
    access = [line for line in lines_of(project, run=run) if line.of == "access"]
    assert [line.note for line in access] == ["kit corner only", ""]
    with pytest.raises(DatasheetError, match="unknown rows"):
        lines_of(project, run=two_runs() + '\n[note.mini]\nspeed = "none"\n')


def test_run_table_lists_every_run(project):
    runs = read_runs(project / "run.toml")
    table = "\n".join(run_table(SimpleNamespace(runs=runs), {}))
    assert table.count("   * - ") == 3
    assert "SIGNOFF PASS (mini)" in table and "none (one bench)" in table
    assert "1111111, uncommitted changes to cells/bitcell.spice" in table
    assert "``signoff sim signoff/mini.toml read --corner tt,ss_cold``" in table


def test_long_list_of_changed_paths_is_counted(project):
    paths = ", ".join(f"cells/block{index}.spice" for index in range(9))
    run = two_runs(BENCH_RUN.replace("cells/bitcell.spice", paths))
    (project / "run.toml").write_text(run)
    table = "\n".join(run_table(SimpleNamespace(runs=read_runs(project / "run.toml")), {}))
    assert "uncommitted changes to 9 paths" in table and "block3" not in table


# ------------------------------------------------------------------------------
# Copies of one bench run
# ------------------------------------------------------------------------------

def git(root, *arguments):
    subprocess.run(["git", "-C", str(root), "-c", "user.email=test@example.invalid", "-c", "user.name=test",
                    *arguments], check=True, capture_output=True)


@pytest.fixture
def tree(tmp_path):
    """A committed project with the whole run's figures in its inputs and a sim run of read."""
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "mini.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "mini.toml").write_text(OWN)
    inputs = tmp_path / "doc" / "datasheet"
    inputs.mkdir(parents=True)
    (inputs / "mini.values.csv").write_text(WHOLE_WITHOUT_READ)
    (inputs / "run.toml").write_text(RUN)
    (tmp_path / ".gitignore").write_text("build/\n")
    sim_run(tmp_path, "read", READ_VALUES)
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "test")
    return tmp_path


def sim_run(root, bench, text, folder=None):
    output = folder or root / "build" / "signoff" / f"mini.sim.{bench}"
    (output / "spec").mkdir(parents=True, exist_ok=True)
    (output / "spec" / "values.csv").write_text(text)


def add_bench(root, *extra):
    return datasheet_values.main(["--root", str(root), "--inputs", str(root / "doc" / "datasheet"),
                                  "--config", "mini", *extra])


def test_bench_run_is_added_beside_the_whole_run(tree):
    (tree / "doc" / "datasheet" / "run.toml").write_text(RUN + '\n[note.mini]\narea = "by hand"\n')
    assert add_bench(tree, "--bench", "read") == 0
    inputs = tree / "doc" / "datasheet"
    runs = read_runs(inputs / "run.toml")
    assert [run.name for run in runs.runs] == ["test run", "read bench"]
    run = runs.runs[1]
    assert (run.bench, run.corners, run.values) == ("read", ["tt", "ss_cold"], {"mini": "mini.read.values.csv"})
    assert run.command == "signoff sim signoff/mini.toml read --corner tt,ss_cold"
    assert len(run.commit) == 40 and run.tree == "no local changes"
    assert runs.sources["mini"]["access"] == "far cell of the array" and runs.notes["mini"]["area"] == "by hand"
    assert (inputs / "mini.read.values.csv").read_text() == READ_VALUES
    assert [line.run for line in lines_of(tree, inputs=inputs) if line.of == "retry"] == ["read bench"]


def test_bench_run_records_local_changes(tree):
    (tree / "signoff" / "mini.toml").write_text(OWN + "\n")
    (tree / "notes.txt").write_text("new\n")
    assert add_bench(tree, "--bench", "read") == 0
    run = read_runs(tree / "doc" / "datasheet" / "run.toml").runs[1]
    assert run.tree == "uncommitted changes to signoff/mini.toml, notes.txt"


def test_bench_run_without_a_row_of_its_bench_is_not_copied(tree, capsys):
    other = "cycles,ss_cold sample 1,1.0,,schematic\n"
    for text, message in [("row,where,value,unit,netlist\n" + other, "holds no row of the bench read"),
                          (READ_VALUES + other, "which is not a row of that bench"),
                          ("row,where,value,unit,netlist\n", "holds no figure")]:
        sim_run(tree, "read", text)
        assert add_bench(tree, "--bench", "read") == 1
        assert message in capsys.readouterr().err
    assert read_runs(tree / "doc" / "datasheet" / "run.toml").runs[0].name == "test run"
    assert not (tree / "doc" / "datasheet" / "mini.read.values.csv").exists()


@pytest.mark.parametrize("bench, message", [("write_mc", "is missing"), ("power", "no row of a bench")])
def test_missing_bench_values_are_not_copied(tree, capsys, bench, message):
    assert add_bench(tree, "--bench", bench) == 1
    assert message in capsys.readouterr().err


def test_bench_run_that_repeats_a_row_of_the_whole_run_is_not_copied(tree, capsys):
    (tree / "doc" / "datasheet" / "mini.values.csv").write_text(VALUES)
    assert add_bench(tree, "--bench", "read") == 1
    assert "given by both" in capsys.readouterr().err
    assert len(read_runs(tree / "doc" / "datasheet" / "run.toml").runs) == 1


def test_runs_at_one_corner_each_then_one_at_both(tree):
    inputs = tree / "doc" / "datasheet"
    for corner in ("tt", "ss_cold"):
        folder = tree / "build" / corner
        text = "row,where,value,unit,netlist\n" + "".join(
            line + "\n" for line in READ_VALUES.splitlines()[1:] if f",{corner}," in line)
        sim_run(tree, "read", text, folder)
        assert add_bench(tree, "--bench", "read", "--from", str(folder)) == 0
    runs = read_runs(inputs / "run.toml").runs
    assert [run.name for run in runs] == ["test run", "read bench at tt", "read bench at ss_cold"]
    assert runs[2].values == {"mini": "mini.read.ss_cold.values.csv"}
    assert runs[2].command.endswith("read --corner ss_cold --out build/ss_cold")
    assert [line.run for line in lines_of(tree, inputs=inputs) if line.of == "access"] == \
        ["read bench at tt", "read bench at ss_cold"]

    assert add_bench(tree, "--bench", "read") == 0
    assert [run.name for run in read_runs(inputs / "run.toml").runs] == ["test run", "read bench"]
    assert sorted(path.name for path in inputs.glob("*.values.csv")) == ["mini.read.values.csv",
                                                                       "mini.values.csv"]


def test_whole_run_replaces_every_bench_run(tree):
    assert add_bench(tree, "--bench", "read") == 0
    fake_run(tree)
    inputs = tree / "doc" / "datasheet"
    assert datasheet_values.main(["--root", str(tree), "--inputs", str(inputs),
                                  "--command", "make signoff"]) == 0
    runs = read_runs(inputs / "run.toml")
    assert [(run.name, run.bench) for run in runs.runs] == [(runs.runs[0].name, None)]
    assert not (inputs / "mini.read.values.csv").exists()
    assert runs.sources["mini"]["access"] == "far cell of the array"


def test_whole_run_needs_its_command(tree, capsys):
    assert datasheet_values.main(["--root", str(tree), "--inputs", str(tree / "doc" / "datasheet")]) == 1
    assert "needs --command" in capsys.readouterr().err


def test_bench_run_gives_only_the_rows_named(tree, capsys):
    inputs = tree / "doc" / "datasheet"
    (inputs / "mini.values.csv").write_text(without(VALUES, "retry"))
    assert add_bench(tree, "--bench", "read") == 1
    assert "given by both" in capsys.readouterr().err
    assert add_bench(tree, "--bench", "read", "--rows", "retry") == 0
    runs = read_runs(inputs / "run.toml").runs
    assert [(run.name, run.corners) for run in runs] == [("test run", []), ("read bench at tt, row retry alone",
                                                                              ["tt"])]
    assert runs[1].values == {"mini": "mini.read.tt.retry.values.csv"}
    assert (inputs / "mini.read.tt.retry.values.csv").read_text() == \
        "row,where,value,unit,netlist\nretry,tt,2.0,,schematic\n"
    lines = lines_of(tree, inputs=inputs)
    assert [line.run for line in lines if line.of == "retry"] == ["read bench at tt, row retry alone"]
    assert {line.run for line in lines if line.of == "access" and line.run} == {"test run"}


@pytest.mark.parametrize("rows, message", [("cycles", "no row of the bench read"),
                                           ("access,nothing", "nothing: no row of the bench read")])
def test_rows_of_another_bench_or_none_are_not_copied(tree, capsys, rows, message):
    assert add_bench(tree, "--bench", "read", "--rows", rows) == 1
    assert message in capsys.readouterr().err
    assert len(read_runs(tree / "doc" / "datasheet" / "run.toml").runs) == 1


def test_row_that_the_run_did_not_measure_is_not_copied(tree, capsys):
    sim_run(tree, "read", without(READ_VALUES, "retry"))
    assert add_bench(tree, "--bench", "read", "--rows", "retry") == 1
    assert "gives no figure of retry" in capsys.readouterr().err


def test_rows_go_with_a_bench_run(tree, capsys):
    assert datasheet_values.main(["--root", str(tree), "--inputs", str(tree / "doc" / "datasheet"),
                                  "--command", "make signoff", "--rows", "retry"]) == 1
    assert "go with --bench" in capsys.readouterr().err


def test_rows_of_a_run_at_two_corners_reach_the_datasheet(tree):
    inputs = tree / "doc" / "datasheet"
    assert add_bench(tree, "--bench", "read", "--rows", "access,retry") == 0
    run = read_runs(inputs / "run.toml").runs[1]
    assert (run.name, run.values) == ("read bench at tt, ss_cold, rows access, retry alone",
                                      {"mini": "mini.read.tt+ss_cold.access.retry.values.csv"})
    assert [line.run for line in lines_of(tree, inputs=inputs) if line.of in ("access", "retry") and line.run] \
        == ["read bench at tt, ss_cold, rows access, retry alone"] * 2
