# ------------------------------------------------------------------------------
# test_waves.py  crossings, samples, buses and delays
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from sram_measure.waves import WaveError, bus_at, crossings, delay, levels_at, values_at, window_mean


def test_ramp_crossing_is_exact():
    # 0 V at 0 ns to 1 V at 10 ns on a coarse, uneven grid
    time = np.array([0.0, 1.3e-9, 6.1e-9, 10e-9])
    ramp = time / 10e-9
    assert crossings(time, ramp, 0.45, "rising") == pytest.approx([4.5e-9], abs=1e-18)
    assert crossings(time, ramp, 0.45, "falling").size == 0
    assert crossings(time, 1 - ramp, 0.45, "falling") == pytest.approx([5.5e-9], abs=1e-18)


def test_sine_crossings_rising_and_falling():
    # sin crosses 0.5 rising at 1/12 and falling at 5/12 of each period
    period = 10e-9
    time = np.linspace(0, 3 * period, 30001)
    wave = np.sin(2 * np.pi * time / period)
    rising = crossings(time, wave, 0.5, "rising")
    falling = crossings(time, wave, 0.5, "falling")
    assert rising == pytest.approx(period * (np.arange(3) + 1 / 12), abs=1e-14)
    assert falling == pytest.approx(period * (np.arange(3) + 5 / 12), abs=1e-14)
    both = crossings(time, wave, 0.5, "either")
    assert both == pytest.approx(np.sort(np.concatenate([rising, falling])), abs=1e-14)


def test_touching_the_threshold_is_no_crossing():
    time = np.arange(5.0)
    assert crossings(time, np.array([0, 0.5, 0, 0.5, 0]), 0.5).size == 0


def test_bad_direction_raises():
    with pytest.raises(WaveError):
        crossings(np.arange(3.0), np.arange(3.0), 1.0, "up")


def test_values_and_levels_at():
    time = np.array([0.0, 10e-9])
    ramp = np.array([0.0, 0.9])
    assert values_at(time, ramp, [2.5e-9, 7.5e-9]) == pytest.approx([0.225, 0.675])
    assert list(levels_at(time, ramp, [2.5e-9, 7.5e-9], 0.45)) == [False, True]
    with pytest.raises(WaveError):
        values_at(time, ramp, [11e-9])


def test_bus_bit_order():
    time = np.array([0.0, 1.0, 2.0])
    bit0 = np.array([0.9, 0.9, 0.0])
    bit1 = np.array([0.0, 0.9, 0.9])
    bit2 = np.array([0.0, 0.0, 0.9])
    assert list(bus_at(time, [bit0, bit1, bit2], [0.0, 1.0, 2.0], 0.45)) == [1, 3, 6]


def test_delay_sign_follows_edge_order():
    # a rises at 2 ns, b falls at 5 ns and rises again at 9 ns
    time = np.arange(0, 12.01e-9, 0.5e-9)
    a = np.interp(time, [0, 1.5e-9, 2.5e-9, 12e-9], [0, 0, 0.9, 0.9])
    b = np.interp(time, [0, 4.5e-9, 5.5e-9, 8.5e-9, 9.5e-9, 12e-9], [0.9, 0.9, 0, 0, 0.9, 0.9])
    assert delay(time, a, b, 0.45, 1, "rising", "falling") == pytest.approx(3e-9, abs=1e-15)
    assert delay(time, a, b, 0.45, 1, "rising", "rising") == pytest.approx(7e-9, abs=1e-15)
    # swapped, the delay would be -3 ns; a has no rising edge after 5 ns
    with pytest.raises(WaveError):
        delay(time, b, a, 0.45, 1, "falling", "rising")
    with pytest.raises(WaveError):
        delay(time, a, b, 0.45, 2, "rising", "falling")


def test_window_mean_weights_uneven_steps():
    # 0.8 V, a 0.2 V kick from 3 to 4 ns, then 0.8 V; the uneven grid must not weigh the kick twice
    time = np.array([0.0, 1e-9, 2.9e-9, 3e-9, 4e-9, 4.1e-9, 6e-9, 8e-9])
    wave = np.array([0.8, 0.8, 0.8, 1.0, 1.0, 0.8, 0.8, 0.8])
    # 6 ns at 0.8 V, 1 ns at 1.0 V and two 0.1 ns ramps at 0.9 V over 7.2 ns
    assert window_mean(time, wave, 0.5e-9, 7.7e-9) == pytest.approx((0.8 * 6 + 1.0 + 0.9 * 0.2) / 7.2)


def test_window_mean_of_a_ramp_is_its_midpoint():
    time = np.linspace(0, 10e-9, 101)
    ramp = 0.1 * time / 1e-9
    assert window_mean(time, ramp, 2.25e-9, 7.05e-9) == pytest.approx(0.465, abs=1e-12)
    assert window_mean(time, ramp[::-1], 2.25e-9, 7.05e-9) == pytest.approx(0.535, abs=1e-12)


@pytest.mark.parametrize("start, end", [(5e-9, 5e-9), (6e-9, 5e-9), (-1e-9, 5e-9), (5e-9, 11e-9),
                                        (5e-9, 5.15e-9), (float("nan"), 5e-9)])
def test_window_mean_rejects_bad_windows(start, end):
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(WaveError):
        window_mean(time, np.ones_like(time), start, end)


@pytest.mark.parametrize("index", [20, 50, 80])
def test_window_mean_nan_raises_wherever_it_stands(index):
    time = np.linspace(0, 10e-9, 101)
    wave = np.ones_like(time)
    wave[index] = np.nan
    with pytest.raises(WaveError, match="not finite"):
        window_mean(time, wave, 2.05e-9, 7.95e-9)
