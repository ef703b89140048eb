# ------------------------------------------------------------------------------
# test_transactions.py  transaction checker on synthetic monitors
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from sram_measure.transactions import (SAMPLE_AFTER, Operation, ProgramError, TransactionError,
                                       check_transactions, count_operations, measure_retry,
                                       parse_program, read_program)
from synthetic import Run

CASES = Path(__file__).parent / "cases"


def program(name):
    return (CASES / name).read_text()


def check(run, **options):
    time, signals = run.waveforms(**options)
    return check_transactions(time, signals, count_operations(run.operations))


# ------------------------------------------------------------------------------
# Program files
# ------------------------------------------------------------------------------

def test_program_parses():
    operations = read_program(CASES / "clean.txt")
    assert operations[0] == Operation("W", 0x05, 0xA)
    assert operations[4] == Operation("R", 0x00)
    assert operations[5] == Operation("I", cycles=2)
    assert count_operations(operations) == 7


@pytest.mark.parametrize("line", ["W 40 1", "W 05 10", "R", "R zz", "I 0", "I x", "X 05", "W 05"])
def test_bad_program_line_raises(line):
    with pytest.raises(ProgramError):
        parse_program(f"R 01\n{line}\n")


def test_missing_program_raises(tmp_path):
    with pytest.raises(ProgramError):
        read_program(tmp_path / "nokit.txt")


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def test_clean_run():
    result = check(Run(program("clean.txt")))
    assert result.problems == []
    figures = result.figures()
    assert figures["errors"] == 0
    assert figures["checked_reads"] == 4
    assert figures["writes"] == 3
    assert figures["max_write_cycles"] == 1
    assert figures["cycles_per_write"] == pytest.approx(2.0)
    assert figures["finished"] == 1


def test_longest_write_sets_max_cycles():
    result = check(Run(program("clean.txt"), pulses={1: 3}))
    assert result.errors == 0
    assert result.max_write_cycles == 3
    assert result.cycles_per_write == pytest.approx(8 / 3)


def test_write_of_two_pulses_takes_three_cycles():
    result = check(Run(program("retry.txt"), pulses={0: 2}))
    assert result.errors == 0
    assert result.checked_reads == 1
    assert result.max_write_cycles == 2
    assert result.cycles_per_write == pytest.approx(3.0)


def test_read_mismatch_is_one_error():
    result = check(Run(program("clean.txt"), wrong_reads={1}))
    assert result.errors == 1
    assert result.checked_reads == 4
    assert "gave 0x7, expected 0x3" in result.problems[0]


def test_failed_write_is_one_error_and_five_cycles():
    result = check(Run(program("clean.txt"), failing={0}))
    assert result.errors == 1
    assert result.max_write_cycles == 5
    # the first read of 0x05 is unknown, the last follows a good write
    assert result.checked_reads == 3
    assert result.unchecked_reads == 1


@pytest.mark.parametrize("after_last_edge, errors", [(SAMPLE_AFTER + 1e-9, 1), (SAMPLE_AFTER - 1e-9, 2)])
def test_run_cut_short_counts_reads_never_completed(after_last_edge, errors):
    run = Run(program("readback.txt"))
    result = check(run, end=run.edge_time(run.last_edge) + after_last_edge)
    assert result.errors == errors
    assert all("never completed" in problem for problem in result.problems)
    assert result.finished is False


def test_run_without_clock_raises():
    with pytest.raises(TransactionError, match="no rising CLK edge"):
        check(Run(program("clean.txt")), clock=False)


def test_fewer_operations_than_program_raises():
    run = Run(program("clean.txt"))
    time, signals = run.waveforms()
    with pytest.raises(TransactionError, match="issued 7 operations, the program has 8"):
        check_transactions(time, signals, 8)


def test_missing_monitor_raises():
    run = Run(program("clean.txt"))
    time, signals = run.waveforms()
    del signals["m_rdata2"]
    with pytest.raises(TransactionError, match="m_rdata2"):
        check_transactions(time, signals, 7)


# ------------------------------------------------------------------------------
# Retried write
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("later", [0.9, 0.6])
def test_retry_peak_skips_first_pulse(later):
    # a retry that lost its boost must read low, not the first pulse's 0.75 V
    run = Run(program("retry.txt"), pulses={0: 2})
    time, signals = run.waveforms()
    signals["v(xdut.xwwl1.wwl)"] = run.wwl(time, 0, first=0.75, later=later)
    signals["v(xdut.xwwl2.wwl)"] = 0 * time
    retry = measure_retry(time, signals, 0, ["v(xdut.xwwl1.wwl)", "v(xdut.xwwl2.wwl)"])
    assert retry.write_cycles == 2
    assert retry.pulses_seen == 2
    assert retry.wwl_peak_v == pytest.approx(later)


def test_single_pulse_write_reads_as_a_missing_retry():
    run = Run(program("retry.txt"))
    time, signals = run.waveforms()
    signals["v(xdut.xwwl1.wwl)"] = run.wwl(time, 0, first=0.75, later=0.9)
    retry = measure_retry(time, signals, 0, ["v(xdut.xwwl1.wwl)"])
    assert retry.write_cycles == 1
    assert retry.wwl_peak_v < 0.1
