# ------------------------------------------------------------------------------
# test_blocks.py  read access, write cycles and half-select figures
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from sram_measure.blocks import (BlockError, halfselect, input_margin, output_timing, pulse_width, read_access,
                                 write_cycles)
from sram_measure.post import accounting

VDD = 0.9
TIME = np.linspace(0, 100e-9, 100001)


def ramp(start, rise=0.1e-9, low=0.0, high=VDD):
    return low + (high - low) * np.clip((TIME - start) / rise, 0, 1)


def test_read_access_picks_the_slowest_column_in_both_orders():
    signals = {"wl": ramp(10e-9), "a": ramp(11e-9), "b": ramp(13e-9)}
    for outputs in ({"a": "a", "b": "b"}, {"b": "b", "a": "a"}):
        name, worst, delays = read_access(TIME, signals, "wl", outputs, VDD)
        assert name == "b"
        assert worst == pytest.approx(3e-9, abs=1e-12)
        assert delays["a"] == pytest.approx(1e-9, abs=1e-12)


def test_read_access_ignores_an_output_edge_before_the_word_line():
    signals = {"wl": ramp(10e-9), "early": ramp(5e-9) - ramp(8e-9) + ramp(12e-9)}
    _, worst, _ = read_access(TIME, signals, "wl", {"early": "early"}, VDD)
    assert worst == pytest.approx(2e-9, abs=1e-12)


def test_read_access_without_a_sense_edge_fails():
    signals = {"wl": ramp(10e-9), "flat": np.zeros_like(TIME)}
    with pytest.raises(BlockError):
        read_access(TIME, signals, "wl", {"flat": "flat"}, VDD)


def word_line(pulses):
    # pulses in the write phase of 20 ns cycles whose edges are at 10, 30, 50 ns ...
    wave = np.zeros_like(TIME)
    for k in pulses:
        start = 10e-9 + k * 20e-9 + 11e-9
        wave += ramp(start) - ramp(start + 4e-9)
    return wave


def test_write_in_the_second_pulse():
    flip = 10e-9 + 20e-9 + 11e-9 + 0.7e-9
    q = ramp(flip, rise=0.2e-9)
    qb = VDD - q
    written = write_cycles(TIME, q, qb, word_line([0, 1, 2, 3]), 10e-9, 20e-9, 4, True, VDD)
    assert written.pulses == 2
    # Q crosses QB 0.8 ns after the word line starts, which is at VDD/4 after 0.025 ns
    assert written.write_time == pytest.approx(0.775e-9, abs=0.005e-9)


def test_write_direction_matters():
    q = ramp(10e-9 + 11e-9 + 0.5e-9)
    qb = VDD - q
    assert write_cycles(TIME, q, qb, word_line([0]), 10e-9, 20e-9, 4, True, VDD).pulses == 1
    assert write_cycles(TIME, q, qb, word_line([0]), 10e-9, 20e-9, 4, False, VDD).pulses == 5


def test_pulse_width():
    assert pulse_width(TIME, ramp(20e-9) - ramp(23e-9), 15e-9, 30e-9, VDD) == pytest.approx(3e-9, abs=1e-12)
    with pytest.raises(BlockError):
        pulse_width(TIME, np.zeros_like(TIME), 15e-9, 30e-9, VDD)


def test_halfselect_counts_a_flip_and_the_smallest_margin_in_both_orders():
    steady = (np.full_like(TIME, VDD), np.zeros_like(TIME))
    dip = VDD - 0.6 * (ramp(40e-9) - ramp(45e-9))
    disturbed = (dip, np.zeros_like(TIME))
    flipped = (VDD - ramp(50e-9), ramp(50e-9))
    checks = [30e-9, 60e-9]
    for cells in ({"steady": steady, "disturbed": disturbed}, {"disturbed": disturbed, "steady": steady}):
        flips, name, margin = halfselect(TIME, cells, checks, (10e-9, 90e-9))
        assert flips == 0
        assert name == "disturbed"
        assert margin == pytest.approx(VDD - 0.6 * VDD, abs=1e-6)
    flips, name, margin = halfselect(TIME, {"steady": steady, "flipped": flipped}, checks, (10e-9, 90e-9))
    assert flips == 1
    assert name == "flipped"
    assert margin == pytest.approx(-VDD, abs=1e-6)


def test_accounting_reads_rusage_lines(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Transient timepoints = 3175\nTotal analysis time (seconds) = 54.98\nnoise = 1\n")
    assert accounting(log) == {"points": 3175.0, "analysis_seconds": 54.98}
    with pytest.raises(FileNotFoundError):
        accounting(tmp_path / "missing.log")


# ------------------------------------------------------------------------------
# Input margin before RE rise
# ------------------------------------------------------------------------------

def clocked(rises, offset, width=5e-9):
    return sum(ramp(rise + offset) - ramp(rise + offset + width) for rise in rises)


def test_input_margin_takes_the_latest_pin_in_both_orders():
    clock = clocked([10e-9, 30e-9], 0, 10e-9)
    enable = clocked([10e-9, 30e-9], 2e-9)
    early, late = ramp(10.3e-9), ramp(30.8e-9)
    for pins in ({"row0": early, "wsel1": late}, {"wsel1": late, "row0": early}):
        found = input_margin(TIME, clock, enable, pins, VDD)
        assert found.margin == pytest.approx(1.2e-9, abs=1e-12)
        assert found.pin == "wsel1"
        assert found.re_delay == pytest.approx(2e-9, abs=1e-12)
        assert found.arrival == pytest.approx(0.8e-9, abs=1e-12)


def test_input_margin_gives_the_shortest_re_delay():
    clock = clocked([10e-9, 30e-9], 0, 10e-9)
    enable = ramp(12.5e-9) - ramp(17e-9) + ramp(31.8e-9) - ramp(37e-9)
    found = input_margin(TIME, clock, enable, {"rd": ramp(10.3e-9)}, VDD)
    assert found.re_delay == pytest.approx(1.8e-9, abs=1e-12)
    assert found.margin == pytest.approx(2.2e-9, abs=1e-12)


def test_input_margin_ignores_edges_after_re():
    clock = clocked([10e-9], 0, 10e-9)
    enable = clocked([10e-9], 2e-9)
    found = input_margin(TIME, clock, enable, {"din0": ramp(10.5e-9), "din1": ramp(14e-9)}, VDD)
    assert found.margin == pytest.approx(1.5e-9, abs=1e-12)


def test_input_margin_without_re_fails():
    clock = clocked([10e-9], 0, 10e-9)
    with pytest.raises(BlockError):
        input_margin(TIME, clock, np.zeros_like(TIME), {"rd": ramp(10.3e-9)}, VDD)


def test_input_margin_without_input_edges_fails():
    clock = clocked([10e-9], 0, 10e-9)
    enable = clocked([10e-9], 2e-9)
    with pytest.raises(BlockError):
        input_margin(TIME, clock, enable, {"rd": np.zeros_like(TIME)}, VDD)


def test_input_margin_skips_a_cycle_without_re():
    clock = clocked([10e-9, 30e-9, 50e-9], 0, 10e-9)
    enable = clocked([10e-9, 50e-9], 2e-9)
    pins = {"row0": ramp(10.3e-9) - ramp(30.4e-9) + ramp(50.5e-9)}
    found = input_margin(TIME, clock, enable, pins, VDD)
    assert found.arrival == pytest.approx(0.5e-9, abs=1e-12)
    assert found.margin == pytest.approx(1.5e-9, abs=1e-12)


def test_output_timing_takes_the_latest_and_earliest_edge_in_both_orders():
    clock = clocked([10e-9, 30e-9], 0, 10e-9)
    slow = ramp(13.4e-9) - ramp(32.9e-9)
    fast = ramp(12.2e-9) - ramp(32.6e-9)
    for outputs in ({"dout0": slow, "dout1": fast}, {"dout1": fast, "dout0": slow}):
        found = output_timing(TIME, clock, outputs, VDD)
        assert found.settled == pytest.approx(3.4e-9, abs=1e-12)
        assert found.settled_pin == "dout0"
        assert found.hold == pytest.approx(2.2e-9, abs=1e-12)
        assert found.hold_pin == "dout1"


def test_output_timing_ignores_edges_after_clk_fall():
    clock = clocked([10e-9], 0, 10e-9)
    found = output_timing(TIME, clock, {"done": ramp(12e-9) - ramp(21e-9)}, VDD)
    assert found.settled == pytest.approx(2.0e-9, abs=1e-12)
    assert found.hold == pytest.approx(2.0e-9, abs=1e-12)


def test_output_timing_takes_the_last_edge_of_a_glitch():
    clock = clocked([10e-9], 0, 10e-9)
    glitch = ramp(12e-9) - ramp(12.5e-9) + ramp(14e-9)
    found = output_timing(TIME, clock, {"dout2": glitch}, VDD)
    assert found.settled == pytest.approx(4.0e-9, abs=1e-12)
    assert found.hold == pytest.approx(2.0e-9, abs=1e-12)


@pytest.mark.parametrize("position", [0, 50000, 100000])
def test_output_timing_with_nan_fails_wherever_it_stands(position):
    clock = clocked([10e-9], 0, 10e-9)
    output = ramp(12e-9)
    output[position] = math.nan
    with pytest.raises(BlockError):
        output_timing(TIME, clock, {"dout0": output}, VDD)


def test_output_timing_without_outputs_fails():
    clock = clocked([10e-9], 0, 10e-9)
    with pytest.raises(BlockError):
        output_timing(TIME, clock, {}, VDD)


def test_output_timing_without_an_output_edge_fails():
    clock = clocked([10e-9], 0, 10e-9)
    with pytest.raises(BlockError):
        output_timing(TIME, clock, {"done": np.zeros_like(TIME), "dout0": ramp(25e-9)}, VDD)
