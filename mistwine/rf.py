"""RF measurements"""

import math
import pathlib

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23


class TouchstoneError(ValueError):
    pass


class SpectrumError(ValueError):
    pass


# Touchstone files

def read_touchstone(path):
    """Network from an .sNp file; a missing, empty or garbled file raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(2, f"Touchstone file not found: {path}", str(path))
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"Touchstone file {path} is garbled: {error}") from error

    frequency = network.f
    if frequency.size == 0:
        raise TouchstoneError(f"Touchstone file {path} holds no data")
    if not np.all(np.isfinite(network.s)) or not np.all(np.isfinite(frequency)):
        raise TouchstoneError(f"Touchstone file {path} holds values that are not numbers")
    if np.any(np.diff(frequency) <= 0):
        raise TouchstoneError(f"Touchstone file {path} has frequencies that do not rise")
    return network


def write_touchstone(path, freqs_hz, s_matrices, z0=50.0):
    """Write S data of shape (F, N, N) as path, which must end in .sNp."""
    path = pathlib.Path(path)
    s = np.asarray(s_matrices, dtype=complex)
    freqs = np.asarray(freqs_hz, dtype=float)
    if s.ndim != 3 or s.shape[1] != s.shape[2] or s.shape[0] != freqs.size:
        raise ValueError(f"S data of shape {s.shape} does not match {freqs.size} frequencies")
    expected = f".s{s.shape[1]}p"
    if path.suffix.lower() != expected:
        raise ValueError(f"{path} must end in {expected} for {s.shape[1]} ports")
    network = skrf.Network(frequency=skrf.Frequency.from_f(freqs, unit="hz"), s=s, z0=z0)
    network.write_touchstone(filename=path.stem, dir=str(path.parent), form="ri")
    return path


# ngspice wrdata tables

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of columns by name; a complex vector, which wrdata
    writes as two columns under one name, comes back complex.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise FileNotFoundError(2, f"simulation output not found: {path}", str(path))
    lines = path.read_text().splitlines()
    if len(lines) < 2:
        raise ValueError(f"{path} holds no simulation data")
    names = lines[0].split()
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path} has a line that is not numbers: {error}") from error
    if table.ndim != 2 or table.shape[1] != len(names):
        raise ValueError(f"{path}: {len(names)} names in the header but rows of another width")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path} holds values that are not numbers")

    columns = {}
    index = 1
    while index < len(names):
        name = names[index]
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = table[:, index] + 1j * table[:, index + 1]
            index += 2
        else:
            columns[name] = table[:, index]
            index += 1
    return table[:, 0], columns


def read_wrdata_sparams(path, ports):
    """Frequencies and S data of shape (F, N, N) from the S_i_j vectors of an .sp run."""
    freqs, columns = read_wrdata(path)
    s = np.zeros((freqs.size, ports, ports), dtype=complex)
    for row in range(ports):
        for column in range(ports):
            name = f"S_{row + 1}_{column + 1}".lower()
            found = [key for key in columns if key.lower() == name]
            if not found:
                raise ValueError(f"{path} lacks {name}")
            s[:, row, column] = columns[found[0]]
    return freqs, s


def read_wrdata_wave(path):
    """Time and the one waveform of a transient wrdata file."""
    time, columns = read_wrdata(path)
    if len(columns) != 1:
        raise ValueError(f"{path} holds {len(columns)} waveforms, not one")
    return time, np.real(next(iter(columns.values())))


def rising_samples(time, *columns, where="a transient"):
    """Time and columns with repeated time points left out.

    Where ngspice cuts its step far below the printed resolution, several points print with the
    same time; the first of them is kept. Time that falls raises.
    """
    time = np.asarray(time, dtype=float)
    step = np.diff(time)
    if np.any(step < 0):
        raise ValueError(f"{where}: transient time falls after {time[1:][step < 0][0]:.6e} s")
    keep = np.concatenate([[True], step > 0])
    return (time[keep],) + tuple(np.asarray(column)[keep] for column in columns)


def read_wrdata_waves(path, names):
    """Time and the named waveforms of a transient wrdata file, in the order of names."""
    time, columns = read_wrdata(path)
    by_name = {name.lower(): column for name, column in columns.items()}
    missing = [name for name in names if name.lower() not in by_name]
    if missing:
        raise ValueError(f"{path} lacks {', '.join(missing)}")
    time, *waves = rising_samples(time, *(np.real(by_name[name.lower()]) for name in names), where=str(path))
    if time.size < 2:
        raise ValueError(f"{path} holds fewer than two time points")
    return time, waves


# Mixed-mode S

def as_network(s, z0=50.0):
    """Network of S data of shape (F, N, N) or (N, N), or a copy of a Network.

    Bare S data gets placeholder frequencies of 1 to F Hz, which neither the mixed-mode
    conversion nor K reads.
    """
    if isinstance(s, skrf.Network):
        return s.copy()
    s = np.asarray(s, dtype=complex)
    if s.ndim == 2:
        s = s[np.newaxis]
    if s.ndim != 3 or s.shape[1] != s.shape[2]:
        raise ValueError(f"S data of shape {s.shape} is not square")
    frequency = skrf.Frequency.from_f(np.arange(1, s.shape[0] + 1, dtype=float), unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=z0)


def mixed_mode(s4, z0=50.0):
    """Mixed-mode blocks of a 4-port with ports in_p, in_n, out_p, out_n.

    s4 is a Network or S data of shape (F, 4, 4) or (4, 4) on z0 a port. Returns a dict of
    2x2 blocks sdd, scc, sdc, scd, indexed [output, input] as usual and shaped like the input,
    so sdd[..., 1, 0] = (S31 - S32 - S41 + S42) / 2. The modes are referred to 2 z0 and z0 / 2.
    """
    network = as_network(s4, z0)
    if network.nports != 4:
        raise ValueError(f"mixed_mode needs 4-port S data, got {network.nports} ports")

    # Convert the copy in place
    # se2gmm pairs ports 0 with 1 and 2 with 3, and orders the result d1, d2, c1, c2.
    network.se2gmm(p=2)
    mixed = network.s
    if not isinstance(s4, skrf.Network) and np.ndim(s4) == 2:
        mixed = mixed[0]
    return {"sdd": mixed[..., 0:2, 0:2], "sdc": mixed[..., 0:2, 2:4],
            "scd": mixed[..., 2:4, 0:2], "scc": mixed[..., 2:4, 2:4]}


# Stability

def rollett(s2):
    """Rollett K and |Delta| over frequency for a 2-port Network or S data of shape (F, 2, 2) or (2, 2)."""
    network = as_network(s2)
    if network.nports != 2:
        raise ValueError(f"rollett needs 2-port S data, got {network.nports} ports")
    s = network.s
    if np.any(np.abs(s[:, 0, 1] * s[:, 1, 0]) == 0):
        raise ValueError("rollett: S12 S21 is zero, so K is undefined")

    k = network.stability
    delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    if not isinstance(s2, skrf.Network) and np.ndim(s2) == 2:
        return k[0], delta[0]
    return k, delta


def band_mask(freqs, low, high):
    freqs = np.asarray(freqs, dtype=float)
    span = high - low
    if freqs.min() > low + 1e-9 * span or freqs.max() < high - 1e-9 * span:
        raise ValueError(f"data from {freqs.min():g} to {freqs.max():g} Hz do not cover "
                         f"{low:g} to {high:g} Hz")
    return (freqs >= low) & (freqs <= high)


def least_k(freqs, s2, low=0.5e9, high=20e9):
    """(least K, |Delta| at that frequency, the frequency) over low to high."""
    k, delta = rollett(s2)
    mask = band_mask(freqs, low, high)
    inside = np.flatnonzero(mask)
    worst = inside[np.argmin(k[inside])]
    return float(k[worst]), float(delta[worst]), float(np.asarray(freqs)[worst])


def s21_db_at(freqs, s21, frequency):
    """|S21| in dB at one frequency, interpolated linearly in dB."""
    freqs = np.asarray(freqs, dtype=float)
    if not freqs.min() <= frequency <= freqs.max():
        raise ValueError(f"{frequency:g} Hz lies outside the data ({freqs.min():g} to {freqs.max():g} Hz)")
    magnitude = np.abs(np.asarray(s21, dtype=complex))
    if np.any(magnitude == 0):
        raise ValueError("S21 is zero somewhere, so it has no value in dB")
    return float(np.interp(frequency, freqs, 20.0 * np.log10(magnitude)))


# Noise

def nf_db(inoise_v_per_rthz, r_source_ohm, t0=290.0):
    """NF from the input-referred noise of .noise across a source resistance R at T0."""
    inoise = np.asarray(inoise_v_per_rthz, dtype=float)
    if r_source_ohm <= 0 or t0 <= 0:
        raise ValueError("source resistance and temperature must be positive")
    source = 4.0 * BOLTZMANN * t0 * r_source_ohm
    if np.any(~np.isfinite(inoise)) or np.any(inoise**2 < source * (1.0 - 1e-9)):
        raise ValueError("input noise lies below the source's own noise, so the bench is wrong")
    return 10.0 * np.log10(inoise**2 / source)


# Two-tone intercept

def resample_uniform(time, values, start, stop, points):
    """Linear interpolation of a transient onto points steps of (stop - start) / points."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if np.any(np.diff(time) <= 0):
        raise ValueError("transient time must rise")
    if start < time[0] or stop > time[-1] or stop <= start:
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the transient "
                         f"({time[0]:g} to {time[-1]:g} s)")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def tone_amplitudes(time, values, frequencies):
    """Peak amplitudes at exact FFT bins of a uniform, coherent window."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    steps = np.diff(time)
    if steps.size < 8 or np.ptp(steps) > 1e-6 * steps.mean():
        raise SpectrumError("the waveform needs a uniform time step; resample it first")
    count = values.size
    window = count * steps.mean()
    spectrum = np.abs(np.fft.rfft(values)) * 2.0 / count
    amplitudes = []
    for frequency in frequencies:
        cycles = frequency * window
        bin_index = int(round(cycles))
        if abs(cycles - bin_index) > 1e-3:
            raise SpectrumError(f"{frequency / 1e9:.4f} GHz is not on a bin of the "
                                f"{window * 1e9:g} ns window, so the window is not coherent")
        if bin_index < 1 or bin_index >= spectrum.size - 1:
            raise SpectrumError(f"{frequency / 1e9:.4f} GHz lies outside the spectrum of the window")
        amplitudes.append(spectrum[bin_index])
    return amplitudes


def iip3_sides_dbm(time, values, f1, f2, pin_dbm):
    """(lower, upper) IIP3 from IM3 at 2f1 - f2 against f1 and 2f2 - f1 against f2."""
    if f2 <= f1:
        raise ValueError("f2 must lie above f1")
    a1, a2, low, high = tone_amplitudes(time, values, (f1, f2, 2 * f1 - f2, 2 * f2 - f1))
    floor = 1e-9 * max(a1, a2)
    if min(a1, a2) <= floor:
        raise SpectrumError("a fundamental tone is missing from the spectrum")
    if min(low, high) <= floor:
        raise SpectrumError("an IM3 product is missing from the spectrum (below the numerical floor)")
    lower = pin_dbm + (20.0 * math.log10(a1 / low)) / 2.0
    upper = pin_dbm + (20.0 * math.log10(a2 / high)) / 2.0
    return lower, upper


def incident_amplitude(power_dbm, r_ohm):
    """Peak voltage of the incident wave that carries power_dbm into r_ohm."""
    return math.sqrt(2.0 * r_ohm * 1e-3 * 10.0 ** (power_dbm / 10.0))


def iip3_dbm(time, values, f1, f2, pin_dbm):
    """IIP3 = Pin + (P_fund - P_im3) / 2, the worse (lower) of the two sides."""
    return min(iip3_sides_dbm(time, values, f1, f2, pin_dbm))


# Envelopes over whole periods

def whole_periods(time, values, frequency, start, stop, points=64):
    """Each whole period of frequency from start to stop, resampled on points steps.

    Returns the end time of each period and the samples, of shape (periods, points).
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency <= 0 or points < 8:
        raise ValueError("the frequency must be positive and a period needs at least 8 points")
    if time.shape != values.shape or time.size < 2:
        raise ValueError("a transient needs at least two samples with one value each")
    if np.any(np.diff(time) <= 0):
        raise ValueError("transient time must rise")
    if not np.all(np.isfinite(values)):
        raise ValueError("the waveform holds values that are not numbers")
    if start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the transient "
                         f"({time[0]:g} to {time[-1]:g} s)")
    period = 1.0 / frequency
    count = int(math.floor((stop - start) * frequency + 1e-6))
    if count < 1:
        raise ValueError(f"{start:g} to {stop:g} s holds no whole period of {frequency:g} Hz")

    starts = start + period * np.arange(count)
    grid = starts[:, np.newaxis] + period * np.arange(points) / points
    return starts + period, np.interp(grid, time, values)


def tone_envelope(time, values, frequency, start, stop, points=64):
    """(end of each whole period, peak amplitude of the tone over that period)."""
    ends, samples = whole_periods(time, values, frequency, start, stop, points)
    phasor = np.exp(-2j * np.pi * np.arange(points) / points)
    return ends, 2.0 * np.abs(samples @ phasor) / points


def period_means(time, values, frequency, start, stop, points=64):
    """(end of each whole period, mean of the waveform over that period)."""
    ends, samples = whole_periods(time, values, frequency, start, stop, points)
    return ends, samples.mean(axis=1)


def settling_time(times, values, edge, final, tolerance_db=0.5):
    """Time from edge until values stay within tolerance_db of final.

    times are the instants at which each value is known. The answer is the first of them after
    which no value leaves the band, less edge; a value outside the band at the end raises.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.shape != values.shape:
        raise ValueError("times and values differ in length")
    if not final > 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"settling needs a positive final value and finite values, not {final}")
    after = times > edge
    if not after.any():
        raise ValueError(f"no value after the edge at {edge:g} s")

    # Compare in dB, counting a value at or below zero as outside
    ratio = values[after] / final
    error_db = 20.0 * np.log10(np.maximum(ratio, 1e-30))
    outside = (ratio <= 0) | (np.abs(error_db) > tolerance_db)
    if outside[-1]:
        raise ValueError(f"the value is {error_db[-1]:+.2f} dB from its final value at the end, "
                         "so it never settles")
    if not outside.any():
        return float(times[after][0] - edge)
    return float(times[after][np.flatnonzero(outside)[-1] + 1] - edge)


def peak_deviation(values, reference):
    """Largest departure of values from reference, either sign, as a signed fraction of reference."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("peak deviation needs finite values")
    if reference == 0 or not math.isfinite(reference):
        raise ValueError(f"peak deviation needs a finite, nonzero reference, not {reference}")
    deviation = (values - reference) / reference
    return float(deviation[np.argmax(np.abs(deviation))])


# Compression

def p1db_dbm(pin_dbm, gain_db, small_signal_tolerance_db=0.1):
    """(input P1dB, small-signal gain) from the gain at rising input powers.

    The small-signal gain is the gain at the lowest power, and P1dB is where the gain first lies
    1 dB below it, interpolated linearly between the two powers around that point.
    """
    pin = np.asarray(pin_dbm, dtype=float)
    gain = np.asarray(gain_db, dtype=float)
    if pin.ndim != 1 or pin.shape != gain.shape or pin.size < 3:
        raise ValueError(f"need at least three powers with one gain each, got {pin.shape} and {gain.shape}")
    if not np.all(np.isfinite(pin)) or not np.all(np.isfinite(gain)):
        raise ValueError("a power or a gain is not a number")
    if np.any(np.diff(pin) <= 0):
        raise ValueError("the input powers must rise")

    # Check that the sweep starts in small signal
    small = gain[0]
    if abs(gain[1] - small) > small_signal_tolerance_db:
        raise ValueError(f"the gain moves {gain[1] - small:+.3f} dB from {pin[0]:g} to {pin[1]:g} dBm, "
                         "so the sweep does not start in small signal")

    # Interpolate at the first point 1 dB down
    target = small - 1.0
    below = np.flatnonzero(gain <= target)
    if below.size == 0:
        raise ValueError(f"the gain falls at most {small - gain.min():.3f} dB up to {pin[-1]:g} dBm, "
                         "so P1dB lies above the sweep")
    index = below[0]
    share = (gain[index - 1] - target) / (gain[index - 1] - gain[index])
    return float(pin[index - 1] + share * (pin[index] - pin[index - 1])), float(small)


# Worst-case picking

def worst(values_by_label, sense):
    """(label, value) of the least value for sense "min", the largest for "max"."""
    if sense not in ("min", "max"):
        raise ValueError(f"sense must be 'min' or 'max', not {sense!r}")
    items = list(values_by_label.items()) if hasattr(values_by_label, "items") else list(values_by_label)
    if not items:
        raise ValueError("no values to pick from")
    for label, value in items:
        if value is None or not math.isfinite(value):
            raise ValueError(f"value for {label} is {value}")
    pick = min if sense == "min" else max
    return pick(items, key=lambda item: item[1])
