"""Oscillator waveform measurements"""

import itertools

import numpy as np


class OscillationError(ValueError):
    pass


# Checks on a transient

def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise OscillationError("a waveform needs at least two samples with one value each")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(values)):
        raise OscillationError("the waveform holds values that are not numbers")
    if np.any(np.diff(time) <= 0):
        raise OscillationError("transient time must rise")
    return time, values


def _window(time, values, start, stop):
    start = time[0] if start is None else float(start)
    stop = time[-1] if stop is None else float(stop)
    if not stop > start:
        raise OscillationError(f"window {start:g} to {stop:g} s is empty")

    # Let a start computed back to the first sample land on it despite rounding
    slack = 1e-12 * (time[-1] - time[0])
    if time[0] - slack <= start < time[0]:
        start = time[0]
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise OscillationError(f"window {start:g} to {stop:g} s lies outside the transient "
                               f"({time[0]:g} to {time[-1]:g} s)")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise OscillationError(f"window {start:g} to {stop:g} s holds fewer than two samples")
    return time[inside], values[inside]


# Zero crossings

def rising_crossings(time, values, start=None, stop=None, level=None, hysteresis=0.05):
    """Interpolated instants at which the waveform rises through level inside the window.

    level defaults to the midpoint of the waveform's range in the window. A crossing counts only
    after the waveform has been below level by hysteresis times that range, so ripple near the
    level gives no extra crossings.
    """
    time, values = _checked(time, values)
    time, values = _window(time, values, start, stop)
    span = values.max() - values.min()
    if span <= 0:
        raise OscillationError("the waveform is flat in the window, so it has no crossings")
    if level is None:
        level = 0.5 * (values.max() + values.min())
    low = level - hysteresis * span

    # Walk the samples, arming below the band and firing at the next rise through level
    crossings = []
    armed = False
    for index in range(1, values.size):
        if values[index - 1] < low:
            armed = True
        if armed and values[index - 1] < level <= values[index]:
            fraction = (level - values[index - 1]) / (values[index] - values[index - 1])
            crossings.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            armed = False
    return np.array(crossings)


def frequency(time, values, start=None, stop=None, level=None, min_cycles=5):
    """Frequency from the first and last rising crossings in the window, over whole cycles."""
    crossings = rising_crossings(time, values, start, stop, level)
    cycles = crossings.size - 1
    if cycles < min_cycles:
        raise OscillationError(f"the window holds {max(cycles, 0)} whole cycles, fewer than "
                               f"the {min_cycles} that a frequency needs")
    return cycles / (crossings[-1] - crossings[0])


# Envelope and settling

def envelope(time, values, start=None, stop=None, level=0.0, hysteresis=0.05):
    """(end of each cycle, peak to peak over that cycle), cycles taken between rising crossings.

    level defaults to 0 V, the centre of a differential tank voltage; pass None for the midpoint
    of the waveform's range in the window.
    """
    time, values = _checked(time, values)
    crossings = rising_crossings(time, values, start, stop, level, hysteresis)
    if crossings.size < 2:
        raise OscillationError("the window holds no whole cycle, so it has no envelope")
    ends = crossings[1:]
    swings = np.empty(ends.size)
    for index, (begin, end) in enumerate(zip(crossings[:-1], crossings[1:])):
        inside = (time > begin) & (time < end)
        cycle = np.concatenate(([np.interp(begin, time, values)], values[inside],
                                [np.interp(end, time, values)]))
        swings[index] = cycle.max() - cycle.min()
    return ends, swings


def settled_value(swings, tail=10):
    """Mean of the last tail cycles of an envelope."""
    swings = np.asarray(swings, dtype=float)
    if swings.size < tail:
        raise OscillationError(f"the envelope holds {swings.size} cycles, fewer than the "
                               f"{tail} that its settled value needs")
    return float(swings[-tail:].mean())


def settle_time(times, swings, fraction=0.9, final=None, tail=10):
    """First instant from which the envelope stays at or above fraction of its settled value.

    final defaults to the mean of the last tail cycles. An envelope below the threshold at its end
    raises, since it never settles in the run.
    """
    times = np.asarray(times, dtype=float)
    swings = np.asarray(swings, dtype=float)
    if times.shape != swings.shape or times.size == 0:
        raise OscillationError("an envelope needs one swing for each time")
    if not np.all(np.isfinite(swings)):
        raise OscillationError("the envelope holds values that are not numbers")
    if final is None:
        final = settled_value(swings, tail)
    if not final > 0:
        raise OscillationError(f"settling needs a positive settled value, not {final}")

    below = swings < fraction * final
    if below[-1]:
        raise OscillationError(f"the envelope ends at {swings[-1] / final:.0%} of its settled "
                               f"value, below {fraction:.0%}, so it never settles")
    if not below.any():
        return float(times[0])
    return float(times[np.flatnonzero(below)[-1] + 1])


# Band table

def step_windows(edges, stop, settle):
    """(start, stop) of the held part of each step of a PWL run.

    edges are the instants at which each step begins, stop the end of the last step, and settle the
    time left out after each edge.
    """
    bounds = np.append(np.asarray(edges, dtype=float), float(stop))
    if bounds.size < 2 or np.any(np.diff(bounds) <= settle):
        raise OscillationError("every step must last longer than its settling time")
    return [(float(begin + settle), float(end)) for begin, end in zip(bounds[:-1], bounds[1:])]


def step_frequencies(time, values, windows, level=None, min_cycles=5):
    """Frequency in each (start, stop) window of a stepped run."""
    return np.array([frequency(time, values, begin, end, level, min_cycles)
                     for begin, end in windows])


def step_swings(time, values, windows, level=None):
    """Least peak to peak over the whole cycles of each window of a stepped run."""
    return np.array([envelope(time, values, begin, end, level)[1].min()
                     for begin, end in windows])


def band_overlaps(bands):
    """Overlap of each pair of neighbouring bands as a fraction of the smaller tuning span.

    bands holds the frequencies at the two vtune ends of each band, in band order. A gap between
    two bands comes back negative.
    """
    bands = np.asarray(bands, dtype=float)
    if bands.ndim != 2 or bands.shape[1] != 2 or bands.shape[0] < 2:
        raise OscillationError("band overlap needs two or more bands with two frequencies each")
    if not np.all(np.isfinite(bands)):
        raise OscillationError("a band frequency is not a number")
    low = bands.min(axis=1)
    high = bands.max(axis=1)
    spans = high - low
    if np.any(spans <= 0):
        raise OscillationError("a band has no tuning span")
    overlap = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    return overlap / np.minimum(spans[:-1], spans[1:])


def kvco(frequencies, vtunes):
    """Tuning gain in Hz per volt between two vtune points."""
    (f_first, f_second), (v_first, v_second) = frequencies, vtunes
    if v_second == v_first:
        raise OscillationError("Kvco needs two different vtune values")
    return (f_second - f_first) / (v_second - v_first)


# Device stress

def peak_terminal_voltage(terminals):
    """(largest |V(a) - V(b)| over every pair of terminals and instants, the pair).

    terminals maps each terminal's name to its waveform, all on one time base.
    """
    if len(terminals) < 2:
        raise OscillationError("stress needs at least two terminals")
    waves = {name: np.asarray(wave, dtype=float) for name, wave in terminals.items()}
    sizes = {wave.shape for wave in waves.values()}
    if len(sizes) != 1 or next(iter(sizes))[0] == 0:
        raise OscillationError("every terminal needs a waveform of the same length")
    if not all(np.all(np.isfinite(wave)) for wave in waves.values()):
        raise OscillationError("a terminal waveform holds values that are not numbers")
    worst = (-1.0, None)
    for first, second in itertools.combinations(waves, 2):
        peak = float(np.max(np.abs(waves[first] - waves[second])))
        if peak > worst[0]:
            worst = (peak, (first, second))
    return worst
