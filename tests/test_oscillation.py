"""Oscillator waveform measurements"""

import numpy as np
import pytest

from mistwine import oscillation
from mistwine.oscillation import OscillationError


def sine(freq=6.0e9, amplitude=0.4, offset=0.0, stop=20e-9, step=2e-12, phase=0.3):
    time = np.arange(0.0, stop, step)
    return time, offset + amplitude * np.sin(2 * np.pi * freq * time + phase)


# Frequency

def test_frequency_of_a_sine():
    time, values = sine(6.123e9)
    assert oscillation.frequency(time, values, 1e-9, 19e-9) == pytest.approx(6.123e9, rel=1e-4)


def test_frequency_about_an_offset():
    time, values = sine(5.5e9, amplitude=0.5, offset=0.6)
    assert oscillation.frequency(time, values) == pytest.approx(5.5e9, rel=1e-4)


def test_crossings_count_whole_cycles():
    time, values = sine(1e9, stop=10.5e-9, phase=0.0, step=1e-12)
    crossings = oscillation.rising_crossings(time, values, level=0.0)
    assert crossings.size == 10
    assert crossings[1] - crossings[0] == pytest.approx(1e-9, rel=1e-4)


def test_ripple_near_the_level_adds_no_crossing():
    time, values = sine(1e9, stop=8e-9)
    values = values + 0.01 * np.sin(2 * np.pi * 40e9 * time)
    crossings = oscillation.rising_crossings(time, values, level=0.0)
    assert np.diff(crossings) == pytest.approx(np.full(crossings.size - 1, 1e-9), rel=2e-3)


def test_too_few_cycles_raise():
    time, values = sine(1e9, stop=4.5e-9)
    with pytest.raises(OscillationError, match="whole cycles"):
        oscillation.frequency(time, values, min_cycles=5)


def test_flat_waveform_raises():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(OscillationError, match="flat"):
        oscillation.frequency(time, np.zeros_like(time))


def test_garbled_waveforms_raise():
    time, values = sine()
    broken = values.copy()
    broken[10] = np.nan
    with pytest.raises(OscillationError, match="not numbers"):
        oscillation.frequency(time, broken)
    with pytest.raises(OscillationError, match="rise"):
        oscillation.frequency(time[::-1], values)
    with pytest.raises(OscillationError, match="two samples"):
        oscillation.frequency(time, values[:-1])
    with pytest.raises(OscillationError, match="outside"):
        oscillation.frequency(time, values, 0, 30e-9)


def test_window_start_rounded_below_the_first_sample():
    print("a window start a rounding error before time zero, and one a step before it")
    time, values = sine()
    whole = oscillation.frequency(time, values)
    assert oscillation.frequency(time, values, -4e-25, None) == pytest.approx(whole, rel=1e-9)
    with pytest.raises(OscillationError, match="outside"):
        oscillation.frequency(time, values, -2e-12, None)


# Envelope and settling

def growing(tau=3e-9, freq=2e9, final=0.8, stop=40e-9):
    time = np.arange(0.0, stop, 2e-12)
    amplitude = final * (1 - np.exp(-time / tau)) / 2
    return time, amplitude * np.sin(2 * np.pi * freq * time)


def test_envelope_of_a_steady_sine_is_its_peak_to_peak():
    time, values = sine(6e9, amplitude=0.45)
    ends, swings = oscillation.envelope(time, values)
    assert swings == pytest.approx(np.full(swings.size, 0.9), rel=1e-3)
    assert np.diff(ends) == pytest.approx(np.full(ends.size - 1, 1 / 6e9), rel=1e-3)


def test_settle_time_of_a_growing_sine():
    tau = 3e-9
    time, values = growing(tau)
    ends, swings = oscillation.envelope(time, values)
    assert oscillation.settled_value(swings) == pytest.approx(0.8, rel=1e-3)

    # Reach 90% at tau ln 10; a cycle reads its middle and reports at its end, so allow 1.5 cycles
    for fraction, expected in ((0.9, tau * np.log(10)), (0.5, tau * np.log(2))):
        measured = oscillation.settle_time(ends, swings, fraction=fraction)
        assert expected <= measured <= expected + 0.75e-9


def test_settle_time_counts_a_later_dip():
    times = np.arange(20) * 1e-9
    swings = np.full(20, 1.0)
    swings[:3] = 0.2
    assert oscillation.settle_time(times, swings) == pytest.approx(3e-9)
    swings[8] = 0.85
    assert oscillation.settle_time(times, swings) == pytest.approx(9e-9)


def test_settle_time_of_an_envelope_that_never_settles_raises():
    times = np.arange(20) * 1e-9
    swings = np.full(20, 1.0)
    swings[-1] = 0.5
    with pytest.raises(OscillationError, match="never settles"):
        oscillation.settle_time(times, swings, final=1.0)
    with pytest.raises(OscillationError, match="fewer than"):
        oscillation.settle_time(times[:5], swings[:5])
    with pytest.raises(OscillationError, match="not numbers"):
        oscillation.settle_time(times, np.full(20, np.nan))


# Band table

def stepped(frequencies, hold=10e-9, step=2e-12):
    time = np.arange(0.0, hold * len(frequencies), step)
    index = np.minimum((time // hold).astype(int), len(frequencies) - 1)
    phase = np.cumsum(np.take(frequencies, index)) * step
    return time, 0.5 * np.sin(2 * np.pi * phase)


def test_step_frequencies_read_each_held_step():
    frequencies = [5.2e9, 5.9e9, 6.8e9]
    time, values = stepped(frequencies)
    windows = oscillation.step_windows([0, 10e-9, 20e-9], 30e-9, settle=1e-9)
    assert windows[1] == pytest.approx((11e-9, 20e-9))
    measured = oscillation.step_frequencies(time, values, windows)
    assert measured == pytest.approx(frequencies, rel=2e-4)


def test_step_swings_take_the_least_cycle():
    time, values = sine(6e9, amplitude=0.4, offset=0.6)
    values = np.where(time > 12e-9, 0.6 + 0.5 * (values - 0.6), values)
    swings = oscillation.step_swings(time, values, [(0, 10e-9), (13e-9, 19e-9)])
    assert swings == pytest.approx([0.8, 0.4], rel=1e-3)


def test_step_windows_shorter_than_settling_raise():
    with pytest.raises(OscillationError, match="longer"):
        oscillation.step_windows([0, 1e-9], 2e-9, settle=1e-9)


def test_band_overlaps():
    # Spans 1.0 and 0.5 GHz sharing 0.25 GHz; the third band leaves a 0.1 GHz gap
    bands = [(7.0e9, 6.0e9), (6.25e9, 5.75e9), (5.65e9, 5.15e9)]
    assert oscillation.band_overlaps(bands) == pytest.approx([0.5, -0.2])
    assert oscillation.band_overlaps(bands[::-1]) == pytest.approx([-0.2, 0.5])


def test_band_overlaps_raise_on_bad_bands():
    with pytest.raises(OscillationError, match="no tuning span"):
        oscillation.band_overlaps([(6e9, 6e9), (5e9, 5.5e9)])
    with pytest.raises(OscillationError, match="two or more"):
        oscillation.band_overlaps([(6e9, 6.5e9)])
    with pytest.raises(OscillationError, match="not a number"):
        oscillation.band_overlaps([(6e9, np.nan), (5e9, 5.5e9)])


def test_kvco_sign_follows_the_tuning():
    assert oscillation.kvco((6.0e9, 6.3e9), (0.1, 1.1)) == pytest.approx(0.3e9)
    assert oscillation.kvco((6.3e9, 6.0e9), (0.1, 1.1)) == pytest.approx(-0.3e9)
    with pytest.raises(OscillationError):
        oscillation.kvco((6.0e9, 6.3e9), (0.5, 0.5))


# Device stress

def test_peak_terminal_voltage_finds_the_worst_pair_in_either_order():
    time = np.linspace(0, 1e-9, 200)
    swing = 0.45 * np.sin(2 * np.pi * 6e9 * time)
    terminals = {"d": swing, "g": -swing, "s": np.full_like(time, 1.0), "b": np.full_like(time, 1.2)}
    peak, pair = oscillation.peak_terminal_voltage(terminals)
    assert peak == pytest.approx(1.2 + 0.45, rel=1e-3)
    assert set(pair) in ({"d", "b"}, {"g", "b"})
    reversed_terminals = dict(reversed(list(terminals.items())))
    assert oscillation.peak_terminal_voltage(reversed_terminals)[0] == pytest.approx(peak)


def test_peak_terminal_voltage_raises_on_bad_waves():
    with pytest.raises(OscillationError):
        oscillation.peak_terminal_voltage({"d": np.zeros(3)})
    with pytest.raises(OscillationError):
        oscillation.peak_terminal_voltage({"d": np.zeros(3), "g": np.zeros(4)})
    with pytest.raises(OscillationError):
        oscillation.peak_terminal_voltage({"d": np.zeros(3), "g": np.array([0, np.nan, 0])})
