# ------------------------------------------------------------------------------
# test_bank_post.py  figures of the bank bench from its raw file
# ------------------------------------------------------------------------------
from pathlib import Path

import numpy as np
import pytest

from sram_measure import post
from sram_measure.transactions import BANK_ADDRESS_BITS, TransactionError
from sram_measure.rawfile import read_raw
from synthetic import VDD, Run, write_binary_raw

CASES = Path(__file__).parent / "cases"
BANKS = 4


def bank_raw(path, rd_high=(0,), done_level=None, requests=True):
    """Bank raw file: monitors of tests/cases/bank.txt with a retried first write."""
    run = Run((CASES / "bank.txt").read_text(), pulses={0: 2}, address_bits=BANK_ADDRESS_BITS)
    time, signals = run.waveforms()
    if not requests:
        signals["m_req"] = np.zeros_like(time)
    signals["vdd"] = np.full_like(time, VDD)
    signals["xbank.xm0.wen"] = run.wen(time, 0)
    signals["xbank.xm0.wwl5"] = run.wwl(time, 0, (0.71, 0.9))
    for macro in range(BANKS):
        for bit in range(4):
            signals[f"dout{macro}_{bit}"] = np.full_like(time, VDD * (bit % 2))
        signals[f"done{macro}"] = np.full_like(time, VDD if done_level is None else done_level)
        signals[f"rd{macro}"] = np.full_like(time, VDD if macro in rd_high else 0.0)
        signals[f"wr{macro}"] = np.zeros_like(time)
    write_binary_raw(path, time, signals)
    return read_raw(path)


def test_clean_bank_run(tmp_path):
    raw = bank_raw(tmp_path / "bank.raw")
    figures, problems = post.bank_figures(raw, 4)
    assert problems == []
    assert figures["errors"] == 0
    assert figures["checked_reads"] == 2
    assert figures["retry_write_cycles"] == 2
    assert figures["retry_wwl_plateau_v"] == pytest.approx(0.9)
    assert figures["output_midlevel_samples"] == 0
    assert figures["select_conflicts"] == 0
    assert figures["level_samples"] > 0


def test_done_between_rails_is_counted(tmp_path):
    # a DONE pin of every macro at VDD/2, as two tied outputs fighting would leave it
    raw = bank_raw(tmp_path / "bank.raw", done_level=VDD / 2)
    figures, _ = post.bank_figures(raw, 4)
    assert figures["output_midlevel_samples"] == BANKS * figures["level_samples"] / (4 * BANKS + BANKS)


def test_two_read_selects_are_a_conflict(tmp_path):
    raw = bank_raw(tmp_path / "bank.raw", rd_high=(0, 2))
    figures, _ = post.bank_figures(raw, 4)
    assert figures["select_conflicts"] > 0


def test_no_request_taken_fails(tmp_path):
    raw = bank_raw(tmp_path / "bank.raw", requests=False)
    with pytest.raises(TransactionError):
        post.bank_figures(raw, 4)


def test_bank_command_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(post, "BANK_PROGRAM", CASES / "bank.txt")
    (tmp_path / "run.log").write_text("Transient timepoints = 4321\nTotal analysis time (seconds) = 12.5\n")
    bank_raw(tmp_path / "bank.raw")
    assert post.main(["bank"]) == 0
    printed = capsys.readouterr().out
    assert "output_midlevel_samples = 0" in printed
    assert "points = 4321" in printed


def test_bank_command_without_raw_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["bank"]) == 1
    assert "bank.raw" in capsys.readouterr().err
