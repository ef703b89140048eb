# ------------------------------------------------------------------------------
# test_post.py  command line of the bench post script
# ------------------------------------------------------------------------------
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from sram_measure import post
from sram_measure.rawfile import read_raw
from synthetic import Run, write_binary_raw

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text("Transient timepoints = 1234\nTotal analysis time (seconds) = 56.5\n")
    return tmp_path


def figures(text):
    pairs = [line.split(" = ") for line in text.splitlines() if " = " in line]
    return {name: float(value) for name, value in pairs}


def test_pattern_figures(run_folder, capsys):
    time, signals = Run((CASES / "clean.txt").read_text(), pulses={2: 2}).waveforms()
    write_binary_raw(run_folder / "pattern.raw", time, signals)
    assert post.main(["pattern", "--program", str(CASES / "clean.txt")]) == 0
    printed = figures(capsys.readouterr().out)
    assert printed == {"errors": 0, "checked_reads": 4, "unchecked_reads": 0, "writes": 3,
                       "max_write_cycles": 2, "cycles_per_write": pytest.approx(7 / 3, rel=1e-5), "finished": 1,
                       "points": 1234, "analysis_seconds": 56.5}


def retried_raw(pulses=3, wen=True):
    """Smoke raw file of a retried write whose second pulse ramps 10 mV/ns and is kicked 20 mV."""
    run = Run((CASES / "retry.txt").read_text(), pulses={0: pulses})
    time, signals = run.waveforms()
    signals["xdut.xwwl4.wwl"] = run.wwl(time, 0, (0.71, 0.86), slope=10e6, kick=0.02)
    if wen:
        signals["xdut.wen"] = run.wen(time, 0)
    return time, signals


def retry_command(*options):
    return ["retry", "smoke", "--write", "0", "--wwl", "V(xdut.xwwl4.wwl)", *options,
            "--program", str(CASES / "retry.txt")]


def test_retry_figures(run_folder, capsys):
    # window 65.35 to 68.95 ns, 4.8 ns up the ramp; the second pulse peaks at 0.968 V
    time, signals = retried_raw()
    write_binary_raw(run_folder / "smoke.raw", time, signals)
    assert post.main(retry_command()) == 0
    captured = capsys.readouterr()
    printed = figures(captured.out)
    assert printed["retry_write_cycles"] == 3
    assert printed["retry_wwl_plateau_v"] == pytest.approx(0.908, abs=1e-5)
    assert "retry_wwl_peak_v" not in printed
    assert printed["errors"] == 0
    assert "averaged from 65.35 to 68.95 ns" in captured.err


def test_retry_without_wen_prints_no_figure(run_folder, capsys):
    time, signals = retried_raw(wen=False)
    write_binary_raw(run_folder / "smoke.raw", time, signals)
    assert post.main(retry_command()) == 1
    captured = capsys.readouterr()
    assert "xdut.wen" in captured.err
    assert " = " not in captured.out


def test_retry_of_one_pulse_prints_no_figure(run_folder, capsys):
    time, signals = retried_raw(pulses=1)
    write_binary_raw(run_folder / "smoke.raw", time, signals)
    assert post.main(retry_command()) == 1
    captured = capsys.readouterr()
    assert "WEN does not rise" in captured.err
    assert " = " not in captured.out


def test_retry_garbled_raw_fails(run_folder, capsys):
    time, signals = retried_raw()
    write_binary_raw(run_folder / "smoke.raw", time, signals)
    whole = (run_folder / "smoke.raw").read_bytes()
    (run_folder / "smoke.raw").write_bytes(whole[:len(whole) // 2])
    assert post.main(retry_command()) == 1
    captured = capsys.readouterr()
    assert "truncated" in captured.err
    assert " = " not in captured.out


def test_missing_raw_fails(run_folder, capsys):
    assert post.main(["smoke", "--program", str(CASES / "clean.txt")]) == 1
    captured = capsys.readouterr()
    assert "not found" in captured.err
    assert " = " not in captured.out


def test_garbled_raw_fails(run_folder, capsys):
    (run_folder / "power.raw").write_bytes((CASES / "good_binary.raw").read_bytes()[:900])
    assert post.main(["power", "--program", str(CASES / "clean.txt")]) == 1
    assert "truncated" in capsys.readouterr().err


def test_run_without_signoff_dir_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["pattern"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_module_entry_point(tmp_path):
    time, signals = Run((CASES / "clean.txt").read_text(), wrong_reads={0}).waveforms()
    write_binary_raw(tmp_path / "pattern.raw", time, signals)
    (tmp_path / "run.log").write_text("Transient timepoints = 10\n")
    completed = subprocess.run(
        [sys.executable, "-m", "sram_measure.post", "pattern", "--program", str(CASES / "clean.txt")],
        cwd=ROOT, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert completed.returncode == 0
    assert figures(completed.stdout)["errors"] == 1
    assert "expected 0xa" in completed.stderr


def toggling(time, delay):
    """A node that changes every cycle, delay after each CLK rise from the first on."""
    return 0.9 * ((((time - 10.05e-9 - delay) // 20e-9) % 2) == 0) * (time > 10e-9 + delay)


def timing_signals(time):
    """Clock, RE 2 ns after each CLK rise, every input pin settling 0.3 ns after it,
    DONE moving 2.2 ns after it and DOUT 2.6 to 3.4 ns after it.

    Every edge falls half-way between the 0.1 ns samples, where a step crosses.
    """
    signals = {}
    clock = ((time - 10.05e-9) % 20e-9) < 10e-9
    signals["clk"] = 0.9 * clock
    signals["xdut.re"] = 0.9 * (((time - 12.05e-9) % 20e-9) < 5e-9) * (time > 12e-9)
    for name in post.INPUT_PINS:
        signals[name] = toggling(time, 0.3e-9)
    signals["done"] = toggling(time, 2.2e-9)
    for bit, delay in enumerate([2.6e-9, 3.4e-9, 2.9e-9, 3.0e-9]):
        signals[f"dout{bit}"] = toggling(time, delay)
    return signals


def test_retry_timing_figures(run_folder, capsys):
    time, signals = retried_raw()
    signals |= timing_signals(time)
    write_binary_raw(run_folder / "smoke.raw", time, signals)
    code = post.main(retry_command("--timing"))
    assert code == 0
    printed = figures(capsys.readouterr().out)
    assert printed["re_margin_ns"] == pytest.approx(1.7, abs=0.01)
    assert printed["re_delay_ns"] == pytest.approx(2.0, abs=0.01)
    assert printed["input_arrival_ns"] == pytest.approx(0.3, abs=0.01)
    assert printed["clk_to_dout_ns"] == pytest.approx(3.4, abs=0.01)
    assert printed["clk_to_done_ns"] == pytest.approx(2.2, abs=0.01)
    assert printed["output_hold_ns"] == pytest.approx(2.2, abs=0.01)


def test_timing_without_done_fails(run_folder, capsys):
    time, signals = retried_raw()
    signals |= timing_signals(time)
    del signals["done"]
    write_binary_raw(run_folder / "smoke.raw", time, signals)
    code = post.main(retry_command("--timing"))
    assert code == 1
    assert "done" in capsys.readouterr().err


def test_output_figures_of_the_bank_nodes(tmp_path):
    time = np.arange(0, 100e-9, 0.1e-9)
    signals = {"clk": timing_signals(time)["clk"], "dout0_0": np.zeros_like(time),
               "dout2_1": toggling(time, 3.1e-9), "dout3_3": toggling(time, 2.7e-9),
               "done0": np.zeros_like(time), "done2": toggling(time, 2.4e-9)}
    write_binary_raw(tmp_path / "bank.raw", time, signals)
    raw = read_raw(tmp_path / "bank.raw")
    found = post.output_figures(raw, ["dout0_0", "dout2_1", "dout3_3"], ["done0", "done2"])
    assert found["clk_to_dout_ns"] == pytest.approx(3.1, abs=0.01)
    assert found["clk_to_done_ns"] == pytest.approx(2.4, abs=0.01)
    assert found["output_hold_ns"] == pytest.approx(2.4, abs=0.01)


def test_timing_without_re_fails(run_folder, capsys):
    time, signals = retried_raw()
    signals |= timing_signals(time)
    del signals["xdut.re"]
    write_binary_raw(run_folder / "smoke.raw", time, signals)
    code = post.main(retry_command("--timing"))
    assert code == 1
    assert "xdut.re" in capsys.readouterr().err
