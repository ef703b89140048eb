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

# A write of two or three pulses taken at edge 1: the second pulse's WEN
# rises at 62.35 ns and the next CLK crosses at 69.95 ns, so the window runs
# from 65.35 to 68.95 ns and its mean sits 4.8 ns up the ramp. Starting 3 ns
# after CLK fall, or ending 1 ns before WEN fall, would move it by 12 or 6 mV
# at 10 mV/ns.
FIRST, LATER, THIRD = 0.71, 0.86, 0.95
SLOPE, KICK = 10e6, 0.02
PLATEAU = LATER + SLOPE * 4.8e-9
PEAK = LATER + SLOPE * 8.8e-9 + KICK


def retried_run(pulses=2, levels=(FIRST, LATER, THIRD), slope=SLOPE, kick=KICK):
    run = Run(program("retry.txt"), pulses={0: pulses})
    time, signals = run.waveforms()
    signals["v(xdut.wwl1)"] = run.wwl(time, 0, levels, slope, kick)
    signals["v(xdut.wwl2)"] = 0 * time
    signals["v(xdut.wen)"] = run.wen(time, 0)
    return run, time, signals


@pytest.mark.parametrize("pulses", [2, 3])
@pytest.mark.parametrize("order", [1, -1])
def test_retry_plateau_is_the_window_mean(pulses, order):
    _, time, signals = retried_run(pulses)
    retry = measure_retry(time, signals, 0, ["v(xdut.wwl1)", "v(xdut.wwl2)"][::order])
    assert retry.write_cycles == pulses
    assert retry.pulses_seen == pulses
    assert retry.window == pytest.approx((65.35e-9, 68.95e-9), abs=1e-15)
    assert retry.wwl_plateau_v == pytest.approx(PLATEAU, abs=1e-6)
    second = signals["v(xdut.wwl1)"][(time > 50e-9) & (time < 72e-9)]
    assert second.max() == pytest.approx(PEAK, abs=1e-6)
    assert PEAK - retry.wwl_plateau_v > 0.05


@pytest.mark.parametrize("later", [0.9, 0.6])
def test_retry_plateau_skips_first_pulse(later):
    # a retry that lost its boost must read low, not the first pulse's 0.71 V
    _, time, signals = retried_run(levels=(FIRST, later), slope=0.0)
    retry = measure_retry(time, signals, 0, ["v(xdut.wwl1)"])
    assert retry.wwl_plateau_v == pytest.approx(later, abs=1e-9)


def test_single_pulse_write_has_no_plateau():
    _, time, signals = retried_run(pulses=1)
    with pytest.raises(TransactionError, match="WEN does not rise in the second cycle"):
        measure_retry(time, signals, 0, ["v(xdut.wwl1)"])


def test_missing_wen_raises():
    _, time, signals = retried_run()
    del signals["v(xdut.wen)"]
    with pytest.raises(TransactionError, match="xdut.wen"):
        measure_retry(time, signals, 0, ["v(xdut.wwl1)"])


def test_wen_falling_inside_the_window_raises():
    _, time, signals = retried_run()
    signals["v(xdut.wen)"][(time > 67e-9) & (time < 80e-9)] = 0.0
    with pytest.raises(TransactionError, match="inside the plateau window"):
        measure_retry(time, signals, 0, ["v(xdut.wwl1)"])


def test_late_wen_leaves_an_empty_window():
    _, time, signals = retried_run()
    signals["v(xdut.wen)"][(time > 60e-9) & (time < 67.05e-9)] = 0.0
    with pytest.raises(TransactionError, match="window of write 0 is empty"):
        measure_retry(time, signals, 0, ["v(xdut.wwl1)"])


@pytest.mark.parametrize("at", [65.3e-9, 67.2e-9, 69.0e-9])
def test_nan_in_the_window_raises_wherever_it_stands(at):
    _, time, signals = retried_run()
    signals["v(xdut.wwl1)"][int(round(at / 0.1e-9))] = float("nan")
    with pytest.raises(TransactionError, match="not finite"):
        measure_retry(time, signals, 0, ["v(xdut.wwl1)"])
