"""Phase noise from the impulse sensitivity function"""

import math

import numpy as np

from mistwine import oscillation
from mistwine.oscillation import OscillationError

BOLTZMANN = 1.380649e-23
MIN_INJECTIONS = 8


class PhaseNoiseError(ValueError):
    pass


# Impulse sensitivity function

class Isf:
    """Gamma(x) sampled at phases x (radians, 0 at the positive peak of the tank voltage).

    The samples are fitted with a Fourier series, so the rms and DC values and any value between
    samples come from that series. Its order is the highest that the samples determine and that
    the widest gap between phases still resolves (pi over the gap).
    """

    def __init__(self, phases, values):
        phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
        values = np.asarray(values, dtype=float)
        if phases.ndim != 1 or phases.shape != values.shape:
            raise PhaseNoiseError("the ISF needs exactly one value for each phase")
        if phases.size < MIN_INJECTIONS:
            raise PhaseNoiseError(f"the ISF holds {phases.size} samples, fewer than the "
                                  f"{MIN_INJECTIONS} that its rms value needs")
        if not (np.all(np.isfinite(phases)) and np.all(np.isfinite(values))):
            raise PhaseNoiseError("the ISF holds values that are not numbers")
        self.phases = phases
        self.values = values
        spaced = np.sort(phases)
        widest = np.diff(np.append(spaced, spaced[0] + 2 * math.pi)).max()
        self.order = max(1, min((phases.size - 1) // 2, int(math.pi / widest)))

        # Fit the series by least squares and check that the samples span the cycle
        basis = self._basis(phases)
        if np.linalg.matrix_rank(basis) < basis.shape[1]:
            raise PhaseNoiseError("the injection phases do not spread over the cycle")
        self.coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]

    def _basis(self, phases):
        columns = [np.ones_like(phases)]
        for harmonic in range(1, self.order + 1):
            columns += [np.cos(harmonic * phases), np.sin(harmonic * phases)]
        return np.column_stack(columns)

    def __call__(self, phases):
        phases = np.asarray(phases, dtype=float)
        return self._basis(phases.ravel()) @ self.coefficients

    @property
    def dc(self):
        return float(self.coefficients[0])

    @property
    def rms(self):
        return math.sqrt(self.coefficients[0] ** 2 + 0.5 * np.sum(self.coefficients[1:] ** 2))


def tank_phase(time, twin, instants):
    """Phase of the twin's tank voltage at each instant, 0 at its positive peak.

    Each instant is placed between the twin's rising zero crossings around it, where the phase is
    -pi/2, so the result suits a tank voltage near A cos(x).
    """
    crossings = oscillation.rising_crossings(time, twin, level=0.0)
    instants = np.asarray(instants, dtype=float)
    after = np.searchsorted(crossings, instants)
    if np.any(after == 0) or np.any(after == crossings.size):
        raise PhaseNoiseError("an instant lies outside the twin's whole cycles")
    begin, end = crossings[after - 1], crossings[after]
    return np.mod(2 * math.pi * (instants - begin) / (end - begin) - math.pi / 2, 2 * math.pi)


def crossing_leads(time, kicked, twin, start, stop):
    """(twin's rising crossings in the window, phase in radians by which kicked leads at each)."""
    twin_crossings = oscillation.rising_crossings(time, twin, start, stop, level=0.0)
    kicked_crossings = oscillation.rising_crossings(time, kicked, start, stop, level=0.0)
    if twin_crossings.size < 3 or kicked_crossings.size < 2:
        raise PhaseNoiseError(f"the window {start:g} to {stop:g} s holds fewer than three "
                              "crossings of each run")
    period = np.diff(twin_crossings).mean()

    # Pair each twin crossing with the nearest crossing of the kicked run
    nearest = np.clip(np.searchsorted(kicked_crossings, twin_crossings), 1, kicked_crossings.size - 1)
    before, after = kicked_crossings[nearest - 1], kicked_crossings[nearest]
    paired = np.where(np.abs(before - twin_crossings) < np.abs(after - twin_crossings), before, after)
    delay = paired - twin_crossings
    if np.any(np.abs(delay) > period / 4):
        raise PhaseNoiseError("the kicked run drifts more than a quarter cycle from its twin")
    return twin_crossings, -2 * math.pi * delay / period


def settled_lead(cycles, leads, slowest=0.9):
    """Final value of a lead that relaxes as a + b r^n over the cycles n after an injection.

    The amplitude that an injection disturbs relaxes geometrically, and through the tank's
    AM-to-PM conversion the phase follows it, so the settled phase is the fit's a. The ratio r is
    searched up to slowest, about ten cycles a time constant.
    """
    cycles = np.asarray(cycles, dtype=float)
    leads = np.asarray(leads, dtype=float)
    if cycles.size < 4:
        raise PhaseNoiseError("a settled phase needs four crossings or more after an injection")
    best = None
    for ratio in np.arange(0.0, slowest + 1e-9, 0.005):
        basis = np.column_stack((np.ones_like(cycles), ratio ** cycles))
        coefficients = np.linalg.lstsq(basis, leads, rcond=None)[0]
        error = np.sum((basis @ coefficients - leads) ** 2)
        if best is None or error < best[0]:
            best = (error, coefficients[0])
    return float(best[1])


def isf_from_injections(time, kicked, twin, instants, charge, q_max, skip_cycles=1.5):
    """The ISF from a run with charge injected at instants beside a twin run with none.

    kicked and twin are the differential tank voltages of both runs on one time base. Each
    injection's phase shift is the settled lead of the kicked run after it less the settled lead
    after the one before, and Gamma = shift * q_max / charge. Returns the Isf and the frequency of
    the twin.
    """
    time = np.asarray(time, dtype=float)
    kicked = np.asarray(kicked, dtype=float)
    twin = np.asarray(twin, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if not (time.shape == kicked.shape == twin.shape):
        raise PhaseNoiseError(f"time, kicked run and twin differ in length ({time.size}, "
                              f"{kicked.size}, {twin.size})")
    if instants.ndim != 1 or instants.size < MIN_INJECTIONS:
        raise PhaseNoiseError(f"{instants.size} injections are too few; the ISF needs "
                              f"{MIN_INJECTIONS} or more")
    if np.any(np.diff(instants) <= 0):
        raise PhaseNoiseError("the injection instants must rise")
    if not (charge > 0 and q_max > 0):
        raise PhaseNoiseError("the injected charge and q_max must be positive")

    # Check that the twin oscillates steadily from a few cycles before the first injection
    try:
        period = 1.0 / oscillation.frequency(time, twin, level=0.0, min_cycles=20)
    except OscillationError as error:
        raise PhaseNoiseError(f"the twin run does not oscillate: {error}") from error
    bounds = np.concatenate((instants, [time[-1]]))
    if np.diff(bounds).min() < (skip_cycles + 8) * period:
        raise PhaseNoiseError(f"injections must lie at least {skip_cycles + 8:g} cycles apart "
                              "and before the end of the run")
    start = instants[0] - 8 * period
    if start < time[0]:
        raise PhaseNoiseError("the run needs eight cycles or more before the first injection")
    swing = oscillation.envelope(time, twin, start)[1]
    if swing.min() < 0.5 * swing.max():
        raise PhaseNoiseError("the twin's amplitude moves by more than half, so it is not "
                              "oscillating steadily")

    # Settled lead before the first injection and after each
    leads = [crossing_leads(time, kicked, twin, start, instants[0] - 0.5 * period)[1].mean()]
    for begin, end in zip(bounds[:-1], bounds[1:]):
        crossings, lead = crossing_leads(time, kicked, twin, begin + skip_cycles * period,
                                         end - 0.5 * period)
        leads.append(settled_lead((crossings - begin) / period, lead))

    shifts = np.diff(leads)
    phases = tank_phase(time, twin, instants)
    return Isf(phases, shifts * q_max / charge), 1.0 / period


# Phase noise

def _cyclic_density(phases, density, grid):
    phases = np.mod(np.asarray(phases, dtype=float), 2 * math.pi)
    density = np.asarray(density, dtype=float)
    if phases.ndim != 1 or phases.shape != density.shape or phases.size < 2:
        raise PhaseNoiseError("a noise density needs one value for each of two or more phases")
    if not (np.all(np.isfinite(density)) and np.all(density >= 0)):
        raise PhaseNoiseError("a noise density must be a number and not negative")
    order = np.argsort(phases)
    return np.interp(grid, phases[order], density[order], period=2 * math.pi)


def phase_noise_dbc(isf, q_max, offset_hz, white, flicker=()):
    """L(offset) in dBc/Hz from the ISF and the noise current densities across the tank.

    white holds (phases, density) pairs or plain numbers: one-sided densities in A^2/Hz of the
    noise currents across the tank near the carrier and its harmonics, sampled over the cycle
    where they are cyclostationary. flicker holds the same at the offset frequency, upconverted
    through the DC value of Gamma times the noise's own modulation.
    """
    if not (q_max > 0 and offset_hz > 0):
        raise PhaseNoiseError("q_max and the offset must be positive")
    if not white:
        raise PhaseNoiseError("phase noise needs at least one white noise density")
    grid = np.linspace(0.0, 2 * math.pi, 720, endpoint=False)
    gamma = isf(grid)

    def over_cycle(source):
        if np.isscalar(source):
            if not (math.isfinite(source) and source >= 0):
                raise PhaseNoiseError("a noise density must be a number and not negative")
            return np.full_like(grid, float(source))
        return _cyclic_density(*source, grid)

    # Weight each source by Gamma over its own cycle, as Gamma_eff = Gamma * alpha
    weighted = sum(np.mean(gamma ** 2 * over_cycle(source)) for source in white)
    weighted += sum(np.mean(gamma * np.sqrt(over_cycle(source))) ** 2 for source in flicker)
    if not weighted > 0:
        raise PhaseNoiseError("the noise densities add up to nothing")
    offset = 2 * math.pi * offset_hz
    return 10 * math.log10(weighted / (2 * q_max ** 2 * offset ** 2))


def leeson_dbc(offset_hz, carrier_hz, quality, power_w, temperature=300.0, noise_factor=1.0):
    """Leeson's L(offset) without its flicker corner, 10 log10(2FkT/P (f0 / 2Q df)^2)."""
    ratio = carrier_hz / (2 * quality * offset_hz)
    return 10 * math.log10(2 * noise_factor * BOLTZMANN * temperature / power_w * ratio ** 2)
