# ------------------------------------------------------------------------------
# test_model.py  write times, fits and netlist probes of the model bench
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from sram_measure.model import (ModelError, array_signature, cell_nodes, error_pct, fit, mismatch_header, phase,
                                pulse_write, read_figures, share_error_pp, starts_opposite)

CASES = Path(__file__).resolve().parent / "cases"
NS = 1e-9
RAIL = 0.75
VDD = 0.9
TIME = np.linspace(0, 30 * NS, 30001)


def ramp(start, rise=0.2 * NS, low=0.0, high=VDD):
    return low + (high - low) * np.clip((TIME - start) / rise, 0, 1)


def word_line(start=10 * NS, end=14 * NS):
    # half of the rail is reached 0.1 ns after each edge starts
    return ramp(start, high=RAIL) - ramp(end, high=RAIL)


def cell(flip=None, to_one=True):
    """Q and QB of a cell that crosses at time flip, or never."""
    q = np.zeros_like(TIME) if to_one else np.full_like(TIME, VDD)
    if flip is not None:
        edge = ramp(flip - 0.1 * NS)
        q = edge if to_one else VDD - edge
    return q, VDD - q


# ------------------------------------------------------------------------------
# Mismatch header
# ------------------------------------------------------------------------------

def test_mismatch_header_swaps_every_section_but_the_diodes():
    header = mismatch_header((CASES / "model_header.spice").read_text(), 42)
    assert "cornerMOSlv.lib mos_ss_mismatch" in header
    assert "cornerMOShv.lib mos_ss_mismatch" in header
    assert "cornerRES.lib res_wcs_mismatch" in header
    assert "cornerCAP.lib cap_wcs_mismatch" in header
    assert "cornerHBT.lib hbt_wcs_mismatch" in header
    assert "cornerDIO.lib dio_ss\n" in header
    assert ".option seed=42\n" in header
    assert "seed=1" not in header
    assert ".param vwwl_low=vdd-0.15" in header


def test_mismatch_header_adds_a_missing_seed():
    text = (CASES / "model_header.spice").read_text().replace(".option seed=1 \n", "")
    assert mismatch_header(text, 7).count(".option seed=7") == 1


@pytest.mark.parametrize("change", [
    lambda text: text.replace("mos_ss\n", "mos_ss_mismatch\n"),
    lambda text: "\n".join(line for line in text.splitlines() if "cornerMOSlv" not in line),
    lambda text: text + ".option seed=3\n",
    lambda text: "",
])
def test_mismatch_header_refuses_a_header_it_cannot_read(change):
    with pytest.raises(ModelError):
        mismatch_header(change((CASES / "model_header.spice").read_text()), 5)


def test_mismatch_header_seed_counts_from_one():
    with pytest.raises(ModelError):
        mismatch_header((CASES / "model_header.spice").read_text(), 0)


# ------------------------------------------------------------------------------
# Write time of one pulse
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("to_one", [True, False])
def test_write_time_runs_from_half_the_rail_to_the_crossing(to_one):
    q, qb = cell(11.6 * NS, to_one)
    pulse = pulse_write(TIME, word_line(), q, qb, RAIL, to_one)
    assert pulse.written
    assert pulse.write_time == pytest.approx(1.5 * NS, abs=2e-12)
    assert pulse.width == pytest.approx(4.0 * NS, abs=2e-12)


def test_write_time_follows_the_rail_given():
    # at a 0.9 V rail the 0.75 V pulse crosses half of it later, 0.12 ns into its edge
    q, qb = cell(11.6 * NS)
    pulse = pulse_write(TIME, word_line(), q, qb, VDD, True)
    assert pulse.write_time == pytest.approx(1.48 * NS, abs=2e-12)


def test_a_cell_that_never_crosses_is_a_miss():
    q, qb = cell(None)
    pulse = pulse_write(TIME, word_line(), q, qb, RAIL, True)
    assert not pulse.written
    assert math.isnan(pulse.write_time)


def test_a_cell_that_flips_back_is_a_miss():
    q = ramp(11.5 * NS) - ramp(13 * NS)
    pulse = pulse_write(TIME, word_line(), q, VDD - q, RAIL, True)
    assert not pulse.written


def test_the_wrong_direction_is_refused():
    q, qb = cell(11.6 * NS, to_one=True)
    with pytest.raises(ModelError):
        pulse_write(TIME, word_line(), q, qb, RAIL, to_one=False)


def test_a_run_without_a_pulse_or_its_end_fails():
    q, qb = cell(11.6 * NS)
    with pytest.raises(ModelError):
        pulse_write(TIME, np.zeros_like(TIME), q, qb, RAIL, True)
    with pytest.raises(ModelError):
        pulse_write(TIME, ramp(10 * NS, high=RAIL), q, qb, RAIL, True)


def test_a_nan_or_empty_waveform_fails():
    q, qb = cell(11.6 * NS)
    broken = q.copy()
    broken[20000] = math.nan
    with pytest.raises(ModelError):
        pulse_write(TIME, word_line(), broken, qb, RAIL, True)
    with pytest.raises(ModelError):
        pulse_write(TIME[:0], word_line()[:0], q[:0], qb[:0], RAIL, True)


# ------------------------------------------------------------------------------
# Write phases of one sample run
# ------------------------------------------------------------------------------

def test_a_phase_is_timed_from_its_own_start():
    q, qb = cell(11.6 * NS)
    time, line, q_phase, qb_phase = phase(TIME, [word_line(), q, qb], 5 * NS, 13.5 * NS)
    assert time[0] == pytest.approx(0) and time[-1] == pytest.approx(13.5 * NS)
    assert pulse_write(time, line, q_phase, qb_phase, RAIL, True).write_time == pytest.approx(1.5 * NS, rel=1e-3)


def test_the_second_phase_of_a_run_stands_alone():
    up, _ = cell(11.6 * NS)
    down = VDD - ramp(21.5 * NS)
    q = np.where(TIME < 20 * NS, up, down)
    line = word_line() + word_line(21 * NS, 25 * NS)
    time, line_phase, q_phase, qb_phase = phase(TIME, [line, q, VDD - q], 20 * NS, 8 * NS)
    assert starts_opposite(q_phase, qb_phase, False)
    assert pulse_write(time, line_phase, q_phase, qb_phase, RAIL, False).write_time == pytest.approx(0.5 * NS, rel=1e-3)


@pytest.mark.parametrize("start, length", [(25 * NS, 13.5 * NS), (-1 * NS, 5 * NS), (5 * NS, 0.0)])
def test_a_phase_outside_the_run_fails(start, length):
    with pytest.raises(ModelError):
        phase(TIME, [word_line()], start, length)


def test_a_phase_of_an_empty_run_fails():
    with pytest.raises(ModelError):
        phase(TIME[:0], [word_line()[:0]], 0.0, 1 * NS)


@pytest.mark.parametrize("to_one", [True, False])
def test_a_cell_already_at_the_new_value_does_not_start_opposite(to_one):
    q, qb = cell(None, to_one)
    assert starts_opposite(q, qb, to_one)
    assert not starts_opposite(q, qb, not to_one)


def test_a_nan_at_the_phase_start_fails():
    q, qb = cell(11.6 * NS)
    broken = q.copy()
    broken[0] = math.nan
    with pytest.raises(ModelError):
        starts_opposite(broken, qb, True)


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_fit_of_known_times_in_both_orders(order):
    law = fit([1 * NS, 2 * NS, 4 * NS][::order])
    assert law.samples == 3 and law.misses == 0
    assert law.median == pytest.approx(2 * NS, rel=1e-12)
    assert law.sigma == pytest.approx(math.log(2), rel=1e-12)


@pytest.mark.parametrize("position", [0, 1, 2, 3])
def test_a_nan_is_a_miss_wherever_it_stands(position):
    times = [1 * NS, 2 * NS, 4 * NS]
    times.insert(position, math.nan)
    law = fit(times)
    assert (law.samples, law.misses, law.writers) == (4, 1, 3)
    assert law.median == pytest.approx(2 * NS, rel=1e-12)


def test_fit_of_nothing_fails():
    with pytest.raises(ModelError):
        fit([])


def test_fit_when_every_sample_missed():
    law = fit([math.nan, math.nan])
    assert (law.samples, law.misses) == (2, 2)
    assert math.isnan(law.median)


@pytest.mark.parametrize("bad", [0.0, -1 * NS, math.inf])
def test_fit_refuses_an_impossible_time(bad):
    with pytest.raises(ModelError):
        fit([1 * NS, bad])


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def test_share_error_in_points():
    assert share_error_pp(3900, 4096, 290, 300) == pytest.approx(abs(3900 / 4096 - 290 / 300) * 100)
    assert share_error_pp(290, 300, 3900, 4096) == pytest.approx(share_error_pp(3900, 4096, 290, 300))


@pytest.mark.parametrize("counts", [(1, 0, 1, 1), (1, 1, 1, 0), (5, 4, 1, 1), (-1, 4, 1, 1)])
def test_share_error_refuses_impossible_counts(counts):
    with pytest.raises(ModelError):
        share_error_pp(*counts)


def test_error_pct_both_ways():
    assert error_pct(1.1, 1.0) == pytest.approx(10.0)
    assert error_pct(0.9, 1.0) == pytest.approx(10.0)
    with pytest.raises(ModelError):
        error_pct(1.0, 0.0)
    with pytest.raises(ModelError):
        error_pct(math.nan, 1.0)


def test_read_figures_takes_numbers_only():
    figures = read_figures("a = 1\narray simulated: layout\nb = 2.5e-3\nname = word\n  c=4\n")
    assert figures == {"a": 1.0, "b": 2.5e-3, "c": 4.0}


def test_read_figures_refuses_a_figure_printed_twice():
    with pytest.raises(ModelError):
        read_figures("a = 1\na = 2\n")


# ------------------------------------------------------------------------------
# Netlist probes
# ------------------------------------------------------------------------------

def test_signature_of_a_flat_extraction():
    signature = array_signature((CASES / "model_array_layout.spice").read_text())
    assert signature.kind == "layout"
    assert (signature.devices, signature.capacitors) == (9, 3)
    assert len(signature.digest) == 12


def test_signature_of_a_schematic_counts_through_its_levels():
    signature = array_signature((CASES / "model_array_schematic.spice").read_text())
    assert signature.kind == "schematic"
    assert (signature.devices, signature.capacitors) == (32, 2)


def test_signature_hash_follows_the_array_text_only():
    text = (CASES / "model_array_layout.spice").read_text()
    first = array_signature(text).digest
    assert array_signature(text.replace("X1 Y A VDD", "X1 Y A  VDD")).digest == first
    assert array_signature(text.replace("Cw0 WWL5 VSS 1.2f", "Cw0 WWL5 VSS 1.3f")).digest != first


def test_signature_without_an_array_fails():
    with pytest.raises(ModelError):
        array_signature(".subckt inv A Y\nX0 Y A 0 0 sg13_lv_nmos\n.ends inv\n")
    with pytest.raises(ModelError):
        array_signature(".subckt array A\nX0 A 0 0 0 sg13_lv_nmos\n")


def test_cell_nodes_of_both_arrays():
    assert cell_nodes((CASES / "model_array_layout.spice").read_text(), 5, 1) == ("xr5_xc1_q", "xr5_xc1_qb")
    assert cell_nodes((CASES / "model_array_schematic.spice").read_text(), 5, 1) == ("xr5.xc1.q", "xr5.xc1.qb")


@pytest.mark.parametrize("case", ["model_array_layout.spice", "model_array_schematic.spice"])
def test_a_missing_cell_fails(case):
    with pytest.raises(ModelError):
        cell_nodes((CASES / case).read_text(), 6, 1)
