# ------------------------------------------------------------------------------
# test_cost.py  bench cost summed from a signoff output folder
# ------------------------------------------------------------------------------
from sram_measure.cost import bench_costs, main, table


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
