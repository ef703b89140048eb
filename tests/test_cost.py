# ------------------------------------------------------------------------------
# test_cost.py  bench cost summed from a signoff output folder
# ------------------------------------------------------------------------------
import os

import pytest

from sram_measure.cost import bench_costs, estimate, main, table, wall_time


def write_log(root, bench, run, text):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


FINISHED = "Total analysis time (seconds) = {seconds}\nTransient timepoints = {points}\n"


def test_sums_runs_of_each_bench(tmp_path):
    write_log(tmp_path, "write_mc", "ss_cold_sample_1", FINISHED.format(seconds=12.0, points=2500))
    write_log(tmp_path, "write_mc", "ss_cold_sample_2", FINISHED.format(seconds=18.0, points=2600))
    write_log(tmp_path, "pattern", "tt", FINISHED.format(seconds=2400.0, points=38000))
    costs = bench_costs(tmp_path)
    assert costs["write_mc"].runs == 2
    assert costs["write_mc"].points == 5100
    assert costs["write_mc"].seconds == 30.0
    assert costs["write_mc"].longest == 18.0
    text = table(costs)
    assert text.splitlines()[2].startswith("| pattern | 1 | 38,000 | 40.0 |")
    assert text.splitlines()[-1] == "| all | 3 | 43,100 | 40.5 | |"


def test_stopped_run_fails(tmp_path, capsys):
    write_log(tmp_path, "pattern", "tt", FINISHED.format(seconds=2400.0, points=38000))
    write_log(tmp_path, "pattern", "sf_cold", "doAnalyses: TRAN:  Timestep too small\n")
    assert main([str(tmp_path)]) == 1
    assert "pattern/sf_cold has no accounting" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, capsys):
    assert main([str(tmp_path / "nothing")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_wall_time_on_fewer_cores():
    # 10 and 6 on one core, then 4 on the other
    assert wall_time([10.0, 4.0, 6.0], 2) == 10.0
    assert wall_time([4.0, 10.0, 6.0], 2) == 10.0
    assert wall_time([6.0, 4.0, 10.0], 2) == 14.0
    assert wall_time([6.0, 4.0, 10.0], 1) == 20.0
    assert wall_time([6.0, 4.0, 10.0], 8) == 10.0


def test_wall_time_refuses_a_nan_or_no_core():
    with pytest.raises(ValueError):
        wall_time([3.0, float("nan")], 2)
    with pytest.raises(ValueError):
        wall_time([3.0], 0)


def test_estimate_from_run_files(tmp_path):
    for run, (start, end) in {"a": (100, 160), "b": (100, 130), "c": (101, 131)}.items():
        write_log(tmp_path, "pattern", run, FINISHED.format(seconds=1.0, points=10))
        folder = tmp_path / "spec" / "pattern" / run
        (folder / "run.log.cmd").write_text("cd x && ngspice\n")
        os.utime(folder / "run.log.cmd", (start, start))
        os.utime(folder / "run.log", (end, end))
    text = estimate(tmp_path, (1, 2))
    assert text.splitlines()[2] == "| 1 | 2 |"
    assert text.splitlines()[3] == "| 2 | 1 |"


def test_estimate_without_start_fails(tmp_path, capsys):
    write_log(tmp_path, "pattern", "tt", FINISHED.format(seconds=2400.0, points=38000))
    assert main([str(tmp_path)]) == 1
    assert "start is not known" in capsys.readouterr().err


def test_estimate_counts_command_benches(tmp_path):
    write_log(tmp_path, "pattern", "tt", FINISHED.format(seconds=1.0, points=10))
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    for name, moment in (("command.log.cmd", 100), ("command.log", 700), ):
        (folder / name).write_text("x\n")
        os.utime(folder / name, (moment, moment))
    pattern = tmp_path / "spec" / "pattern" / "tt"
    (pattern / "run.log.cmd").write_text("x\n")
    os.utime(pattern / "run.log.cmd", (100, 100))
    os.utime(pattern / "run.log", (1300, 1300))
    assert estimate(tmp_path, (1,)).splitlines()[2] == "| 1 | 30 |"
