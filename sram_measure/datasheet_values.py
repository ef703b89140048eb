# ------------------------------------------------------------------------------
# datasheet_values.py  copies of sign-off figures for the datasheet
# ------------------------------------------------------------------------------
from __future__ import annotations

import argparse
import dataclasses
import datetime
import json
import os
import platform
import shutil
import subprocess
import sys
from pathlib import Path

from .datasheet import (CONFIGS, ROOT, Config, DatasheetError, Run, Runs, merge_run_values, read_config,
                        read_runs, read_toml, read_values, renamed, split_where)

COMPLETE = ("PASS", "OPEN")

BANNER = """\
# ==============================================================================
# run.toml  runs behind the datasheet's figures
# ==============================================================================
# Each [[run]] is written by make datasheet-values (a whole signoff run of
# every configuration, which replaces every run) or make datasheet-bench-values
# (signoff sim of one bench), which copy the run's values beside this file.
# A bench run's commit and tree are read when its values are copied, after the
# run, and the tree leaves out this folder. No two runs may give one row at one
# corner. A renamed table maps the row names that a run gave to the present
# ones. [source] and [note] are kept by hand. The netlist of a row's figures
# comes from its run, and a source adds what was simulated on it; a row from
# a bench's own command needs one, starting with model, drawn, RTL or routed.
# A note is printed beside the figures.
"""


# ==============================================================================
# run.toml
# ==============================================================================

def quoted(text: str) -> str:
    return json.dumps(text, ensure_ascii=False)


def inline(table: dict[str, str]) -> str:
    return "{ " + ", ".join(f"{key} = {quoted(value)}" for key, value in table.items()) + " }"


def run_lines(run: Run) -> list[str]:
    entries = {"name": quoted(run.name), "commit": quoted(run.commit), "tree": quoted(run.tree),
               "command": quoted(run.command), "machine": quoted(run.machine), "date": quoted(run.date)}
    if run.bench is not None:
        entries["bench"] = quoted(run.bench)
        entries["corners"] = "[" + ", ".join(map(quoted, run.corners)) + "]"
    entries["values"] = inline(run.values)
    if run.renamed:
        entries["renamed"] = inline(run.renamed)
    if run.verdicts:
        entries["verdict"] = inline(run.verdicts)
    width = max(map(len, entries))
    return ["[[run]]"] + [f"{key.ljust(width)} = {value}" for key, value in entries.items()]


def run_toml(runs: list[Run], sources: dict[str, dict[str, str]], notes: dict[str, dict[str, str]]) -> str:
    lines = [BANNER.rstrip("\n")]
    for run in runs:
        lines += [""] + run_lines(run)
    for title, tables in (("source", sources), ("note", notes)):
        for config, rows in tables.items():
            lines += ["", f"[{title}.{config}]"]
            width = max(map(len, rows), default=0)
            lines += [f"{row.ljust(width)} = {quoted(text)}" for row, text in rows.items()]
    return "\n".join(lines) + "\n"


def write_runs(inputs: Path, runs: list[Run], sources: dict, notes: dict, dropped: list[Run]) -> None:
    (inputs / "run.toml").write_text(run_toml(runs, sources, notes))
    kept = {file for run in runs for file in run.values.values()}
    for run in dropped:
        for file in run.values.values():
            if file not in kept:
                (inputs / file).unlink(missing_ok=True)


# ==============================================================================
# Commit, tree and machine
# ==============================================================================

def git(root: Path, *arguments: str) -> str:
    # no optional locks, so that git status leaves the index of a running job untouched
    result = subprocess.run(["git", "--no-optional-locks", "-C", str(root), *arguments],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} in {root}: {result.stderr.strip()}")
    return result.stdout


def tree_state(root: Path, inputs: Path) -> str:
    # The copy itself changes the inputs folder, so its paths are left out.
    try:
        skipped = inputs.resolve().relative_to(root.resolve()).as_posix().rstrip("/") + "/"
    except ValueError:
        skipped = None
    paths = []
    for line in git(root, "status", "--porcelain").splitlines():
        if len(line) < 4:
            raise DatasheetError(f"git status: unparsed line '{line}'")
        path = line[3:].split(" -> ")[-1].strip('"')
        if skipped and (path + "/").startswith(skipped):
            continue
        paths.append(path)
    return f"uncommitted changes to {', '.join(paths)}" if paths else "no local changes"


def machine() -> str:
    return f"{os.cpu_count()} cores, {platform.machine()}, {platform.system()}"


def day(stamp: float) -> str:
    return datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc).date().isoformat()


def previous_runs(inputs: Path) -> Runs:
    path = inputs / "run.toml"
    if not path.is_file():
        return Runs([], {}, {})
    return read_runs(path)


# ==============================================================================
# Whole run of every configuration
# ==============================================================================

def check_output(output: Path, name: str) -> dict:
    report_path = output / "report.json"
    values_path = output / "spec" / "values.csv"
    for path in (report_path, values_path):
        if not path.is_file():
            raise DatasheetError(f"{path} is missing: no whole signoff run of {name} left its output")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{report_path}: {error}") from error
    verdict = report.get("verdict")
    if verdict not in COMPLETE:
        raise DatasheetError(f"the run of {name} ended {verdict}, not one of {COMPLETE}")
    if report.get("not_run"):
        raise DatasheetError(f"the run of {name} left checks out: {report['not_run']}")

    # signoff sim rewrites spec/values.csv and leaves report.json alone
    if values_path.stat().st_mtime > report_path.stat().st_mtime:
        raise DatasheetError(f"{values_path} is newer than {report_path}, so a later run rewrote it")
    rows = {value.row for value in read_values(values_path)}
    judged = {key.split(".", 1)[1] for key in report.get("figures", {}) if key.startswith("spec.")}
    if not judged:
        raise DatasheetError(f"{report_path} holds no figure of a row")
    missing = sorted(judged - rows)
    if missing:
        raise DatasheetError(f"{values_path} lacks rows that the run judged: {missing}")
    return report


def copy_whole(root: Path, inputs: Path, command: str, name: str | None) -> None:
    outputs = {config: root / "build" / "signoff" / config for config in CONFIGS}
    reports = {config: check_output(output, config) for config, output in outputs.items()}

    commit = git(root, "rev-parse", "HEAD").strip()
    finished = max((outputs[config] / "report.json").stat().st_mtime for config in CONFIGS)
    run = Run(name=name or f"run of {commit[:7]}", commit=commit, tree=tree_state(root, inputs),
              command=command, machine=machine(), date=day(finished),
              values={config: f"{config}.values.csv" for config in CONFIGS},
              verdicts={config: f"SIGNOFF {reports[config]['verdict']}" for config in CONFIGS})

    # a whole run replaces every run before it, but the hand-kept tables stay
    path = inputs / "run.toml"
    data = read_toml(path) if path.is_file() else {}
    try:
        dropped = previous_runs(inputs).runs
    except DatasheetError:
        dropped = []
    inputs.mkdir(parents=True, exist_ok=True)
    for config, output in outputs.items():
        shutil.copyfile(output / "spec" / "values.csv", inputs / run.values[config])
    write_runs(inputs, [run], data.get("source", {}), data.get("note", {}), dropped)


# ==============================================================================
# One bench run
# ==============================================================================

def bench_corners(values, config: Config) -> list[str]:
    names = [corner.name for corner in config.corners]
    found = {split_where(value.where, names)[0] for value in values}
    return [name for name in names if name in found]


def copy_bench(root: Path, inputs: Path, config_path: Path, bench: str, folder: Path | None,
               command: str | None, name: str | None, only: list[str] | None = None) -> Run:
    """Copy a signoff sim run of one bench; only, if given, names the rows
    taken from it, for a new row whose bench's other rows come from a run
    already listed."""
    config = read_config(config_path, root)
    rows = [row for row in config.rows if row.figure.split(".")[0] == bench]
    if not rows:
        raise DatasheetError(f"{config.name} has no row of a bench {bench}")
    source = (folder or root / "build" / "signoff" / f"{config.name}.sim.{bench}") / "spec" / "values.csv"
    if not source.is_file():
        raise DatasheetError(f"{source} is missing: no signoff sim of {bench} left its values")
    values = read_values(source)
    if only:
        if unknown := [row for row in only if row not in [known.name for known in rows]]:
            raise DatasheetError(f"{', '.join(unknown)}: no row of the bench {bench}")
        if unmeasured := [row for row in only if row not in [value.row for value in values]]:
            raise DatasheetError(f"{source} gives no figure of {', '.join(unmeasured)}")
        values = [value for value in values if value.row in only]
        rows = [row for row in rows if row.name in only]
    corners = bench_corners(values, config)

    # a run at every corner of the bench's rows takes the bench's plain name
    every = [corner.name for corner in config.corners
             if any(corner.name in row.corners for row in rows)]
    whole = corners == every and not only
    scope = "+".join(corners) + "".join(f".{row}" for row in only or [])
    file = f"{config.name}.{bench}.values.csv" if whole else f"{config.name}.{bench}.{scope}.values.csv"
    if command is None:
        command = f"signoff sim {config_path.resolve().relative_to(root.resolve()).as_posix()} {bench}"
        command += f" --corner {','.join(corners)}" if corners else ""
        command += f" --out {os.path.relpath(folder, root)}" if folder else ""
    label = f"{bench} bench" if whole else f"{bench} bench at {', '.join(corners)}"
    label += f", row{'s' * (len(only) > 1)} {', '.join(only)} alone" if only else ""
    run = Run(name=name or label,
              commit=git(root, "rev-parse", "HEAD").strip(), tree=tree_state(root, inputs),
              command=command, machine=machine(), date=day(source.stat().st_mtime),
              values={config.name: file}, verdicts={}, bench=bench, corners=corners)

    # an earlier run of the bench at no other corner is replaced
    previous = previous_runs(inputs)
    dropped = [other for other in previous.runs if other.bench == bench and config.name in other.values
               and set(other.corners) <= set(corners)]
    kept = [other for other in previous.runs if other not in dropped]
    if any(other.name == run.name for other in kept):
        raise DatasheetError(f"run.toml already holds a run named '{run.name}': give another name")
    if any(file in other.values.values() for other in kept):
        raise DatasheetError(f"{file} is named by a run that this one does not replace")

    given = [(other, renamed(read_values(inputs / other.values[config.name], other.name), other))
             for other in kept if config.name in other.values]
    given.append((run, [dataclasses.replace(value, run=run.name) for value in values]))
    merge_run_values(given, config)

    inputs.mkdir(parents=True, exist_ok=True)
    if only:
        # the rows named, in the order and form of the run's own file
        lines = source.read_text().splitlines(keepends=True)
        (inputs / file).write_text(lines[0] + "".join(line for line in lines[1:]
                                                      if line.split(",", 1)[0].strip() in only))
    else:
        shutil.copyfile(source, inputs / file)
    write_runs(inputs, kept + [run], previous.sources, previous.notes, dropped)
    return run


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m sram_measure.datasheet_values",
                                     description="Copy the figures of a signoff run for the datasheet.")
    parser.add_argument("--root", type=Path, default=ROOT,
                        help="work tree whose build/signoff holds the run, and whose commit it was")
    parser.add_argument("--inputs", type=Path, default=ROOT / "doc" / "datasheet")
    parser.add_argument("--command", help="command that made the run, for run.toml; needed for a whole run")
    parser.add_argument("--name", help="name of the run in the datasheet")
    parser.add_argument("--bench", help="add the signoff sim run of this bench, not a whole run")
    parser.add_argument("--from", dest="folder", type=Path,
                        help="output folder of the bench's signoff sim run (--out), if not the default")
    parser.add_argument("--config", default="sram256", help="configuration of the bench")
    parser.add_argument("--rows", help="with --bench: copy only these rows (comma-separated)")
    arguments = parser.parse_args(argv)
    try:
        if arguments.bench:
            config_path = arguments.root / "signoff" / f"{arguments.config}.toml"
            only = [row.strip() for row in arguments.rows.split(",") if row.strip()] if arguments.rows else None
            run = copy_bench(arguments.root, arguments.inputs, config_path, arguments.bench, arguments.folder,
                             arguments.command, arguments.name, only)
            print(f"datasheet-values: added '{run.name}' ({run.scope()}) as {run.values[arguments.config]}")
            return 0
        if arguments.folder or arguments.rows:
            raise DatasheetError("--from and --rows go with --bench")
        if not arguments.command:
            raise DatasheetError("a whole run needs --command")
        copy_whole(arguments.root, arguments.inputs, arguments.command, arguments.name)
    except DatasheetError as error:
        print(f"datasheet-values: {error}", file=sys.stderr)
        return 1
    print(f"datasheet-values: copied the figures of {arguments.root / 'build' / 'signoff'} "
          f"to {arguments.inputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
