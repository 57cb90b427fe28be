"""Phase noise from the impulse sensitivity function"""

import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from mistwine import phase_noise
from mistwine.phase_noise import Isf, PhaseNoiseError

# Parallel RLC tank near 6 GHz, held oscillating by a noiseless cubic conductance
INDUCTANCE = 1e-9
CAPACITANCE = 0.7e-12
RESISTANCE = 450.0
NEGATIVE = 2.0 / RESISTANCE
AMPLITUDE = 0.85
CUBIC = 4 * (NEGATIVE - 1 / RESISTANCE) / (3 * AMPLITUDE ** 2)
TEMPERATURE = 300.0


def tank_runs(kicks, charge, gap_cycles=20, lead_cycles=30, tail_cycles=20, points=64):
    """Tank voltage of a run kicked at the given phases and of its twin, on one time base."""
    carrier = 1 / (2 * math.pi * math.sqrt(INDUCTANCE * CAPACITANCE))
    period = 1 / carrier

    def slope(_, state):
        volts, amps = state
        drive = NEGATIVE * volts - CUBIC * volts ** 3 - volts / RESISTANCE
        return [(drive - amps) / CAPACITANCE, volts / INDUCTANCE]

    # Kick at instants where A cos(x) has the requested phase
    instants = (lead_cycles + gap_cycles * np.arange(len(kicks)) + np.asarray(kicks) / (2 * math.pi)) * period
    stop = instants[-1] + tail_cycles * period
    time = np.arange(0.0, stop, period / points)

    def run(kick_charge):
        state = [AMPLITUDE, 0.0]
        pieces = []
        bounds = np.concatenate(([0.0], instants, [stop]))
        for index, (begin, end) in enumerate(zip(bounds[:-1], bounds[1:])):
            solution = solve_ivp(slope, (begin, end), state, method="DOP853", rtol=1e-10,
                                 atol=1e-14, dense_output=True)
            inside = (time >= begin) & (time < end)
            pieces.append(solution.sol(time[inside])[0])
            state = solution.y[:, -1].copy()
            if index < len(instants):
                state[0] += kick_charge / CAPACITANCE
        return np.concatenate(pieces)

    return time, run(charge), run(0.0), instants


# ISF series

def test_sinusoidal_isf_has_its_rms_and_dc():
    phases = np.arange(16) * 2 * math.pi / 16
    isf = Isf(phases, 0.7 * np.sin(phases) + 0.2 * np.cos(2 * phases))
    assert isf.rms == pytest.approx(math.sqrt(0.49 / 2 + 0.04 / 2), rel=1e-9)
    assert isf.dc == pytest.approx(0.0, abs=1e-12)
    assert isf(np.array([math.pi / 2]))[0] == pytest.approx(0.7 - 0.2, rel=1e-9)


def test_offset_isf_has_its_dc():
    phases = np.linspace(0.1, 2 * math.pi + 0.1, 16, endpoint=False)
    isf = Isf(phases, 0.1 - 0.5 * np.sin(phases))
    assert isf.dc == pytest.approx(0.1, rel=1e-9)
    assert isf.rms == pytest.approx(math.sqrt(0.01 + 0.125), rel=1e-9)


def test_clustered_phases_raise():
    with pytest.raises(PhaseNoiseError, match="spread"):
        Isf(np.repeat([0.0, 1.0], 8), np.arange(16.0))


# Phase of an instant and settled phase shifts

def test_tank_phase_is_zero_at_the_peak():
    time = np.arange(0, 10e-9, 1e-12)
    tank = 0.8 * np.cos(2 * math.pi * 1e9 * time)
    instants = np.array([3.0e-9, 3.25e-9, 4.5e-9, 5.75e-9])
    expected = np.array([0.0, 0.5 * math.pi, math.pi, 1.5 * math.pi])
    error = np.angle(np.exp(1j * (phase_noise.tank_phase(time, tank, instants) - expected)))
    assert error == pytest.approx(np.zeros(4), abs=1e-3)


def test_settled_lead_extrapolates_a_relaxing_phase():
    cycles = np.arange(2, 20, dtype=float)
    assert phase_noise.settled_lead(cycles, -1e-3 + 4e-3 * 0.82 ** cycles) == pytest.approx(-1e-3, abs=1e-7)
    assert phase_noise.settled_lead(cycles, 2e-3 - 1e-3 * 0.5 ** cycles) == pytest.approx(2e-3, abs=1e-7)
    assert phase_noise.settled_lead(cycles, np.full(cycles.size, 5e-4)) == pytest.approx(5e-4, abs=1e-9)


# Phase noise from the ISF

def test_stationary_white_noise_gives_the_formula():
    phases = np.arange(16) * 2 * math.pi / 16
    isf = Isf(phases, -np.sin(phases))
    density, q_max = 4e-24, 0.6e-12
    expected = 10 * math.log10(0.5 * density / (2 * q_max ** 2 * (2 * math.pi * 1e6) ** 2))
    assert phase_noise.phase_noise_dbc(isf, q_max, 1e6, [density]) == pytest.approx(expected, abs=1e-6)


def test_cyclostationary_weighting_follows_gamma():
    phases = np.arange(16) * 2 * math.pi / 16
    isf = Isf(phases, -np.sin(phases))
    grid = np.linspace(0, 2 * math.pi, 360, endpoint=False)
    stationary = phase_noise.phase_noise_dbc(isf, 1e-12, 1e6, [1e-24])

    # Noise where Gamma peaks counts 1.5 times the stationary source, where it vanishes half
    at_peak = phase_noise.phase_noise_dbc(isf, 1e-12, 1e6, [(grid, 2e-24 * np.sin(grid) ** 2)])
    at_zero = phase_noise.phase_noise_dbc(isf, 1e-12, 1e6, [(grid, 2e-24 * np.cos(grid) ** 2)])
    assert at_peak - stationary == pytest.approx(10 * math.log10(1.5), abs=0.01)
    assert at_zero - stationary == pytest.approx(10 * math.log10(0.5), abs=0.01)


def test_flicker_needs_a_dc_term():
    phases = np.arange(16) * 2 * math.pi / 16
    white = phase_noise.phase_noise_dbc(Isf(phases, -np.sin(phases)), 1e-12, 1e6, [1e-24])
    symmetric = phase_noise.phase_noise_dbc(Isf(phases, -np.sin(phases)), 1e-12, 1e6, [1e-24], [1e-22])
    offset = phase_noise.phase_noise_dbc(Isf(phases, 0.1 - np.sin(phases)), 1e-12, 1e6, [1e-24], [1e-22])
    assert symmetric == pytest.approx(white, abs=1e-9)
    assert offset > white + 3


def test_rlc_tank_meets_leeson():
    # Leeson without its flicker corner, 10 log10(2FkT/P (f0/(2Q df))^2), with F = 1 and P the
    # power that the resistor takes, A^2/(2R), since the resistor's 4kT/R is the only noise. The
    # factor is 2 and not 4 because the limited amplitude drops the half of that noise that
    # would go into AM.
    kicks = np.arange(16) * 2 * math.pi / 16
    q_max = CAPACITANCE * AMPLITUDE
    time, kicked, twin, instants = tank_runs(kicks, 0.01 * q_max)
    isf, carrier = phase_noise.isf_from_injections(time, kicked, twin, instants, 0.01 * q_max, q_max)
    grid = np.linspace(0, 2 * math.pi, 8, endpoint=False)
    print(f"ISF rms {isf.rms:.4f}, dc {isf.dc:.4f}")
    assert isf(grid) == pytest.approx(-np.sin(grid), abs=0.05)
    assert isf.rms == pytest.approx(1 / math.sqrt(2), rel=0.03)

    estimate = phase_noise.phase_noise_dbc(isf, q_max, 1e6, [4 * phase_noise.BOLTZMANN * TEMPERATURE / RESISTANCE])
    quality = 2 * math.pi * carrier * RESISTANCE * CAPACITANCE
    leeson = phase_noise.leeson_dbc(1e6, carrier, quality, AMPLITUDE ** 2 / (2 * RESISTANCE), TEMPERATURE)
    print(f"ISF estimate {estimate:.2f} dBc/Hz, Leeson {leeson:.2f} dBc/Hz")
    assert estimate == pytest.approx(leeson, abs=0.3)


# Bad input

def test_too_few_injections_raise():
    q_max = CAPACITANCE * AMPLITUDE
    time, kicked, twin, instants = tank_runs(np.arange(4) * math.pi / 2, 0.01 * q_max)
    with pytest.raises(PhaseNoiseError, match="too few"):
        phase_noise.isf_from_injections(time, kicked, twin, instants, 0.01 * q_max, q_max)


def test_run_with_no_oscillation_raises():
    time = np.linspace(0, 50e-9, 20000)
    flat = np.zeros_like(time)
    instants = np.linspace(5e-9, 45e-9, 16)
    with pytest.raises(PhaseNoiseError, match="does not oscillate"):
        phase_noise.isf_from_injections(time, flat, flat, instants, 1e-15, 1e-13)


def test_mismatched_lengths_raise():
    time = np.linspace(0, 50e-9, 20000)
    wave = np.sin(2 * math.pi * 6e9 * time)
    with pytest.raises(PhaseNoiseError, match="differ in length"):
        phase_noise.isf_from_injections(time, wave[:-1], wave, np.linspace(5e-9, 45e-9, 16), 1e-15, 1e-13)
    with pytest.raises(PhaseNoiseError, match="one value for each phase"):
        Isf(np.arange(16.0), np.arange(15.0))


def test_garbled_densities_raise():
    phases = np.arange(16) * 2 * math.pi / 16
    isf = Isf(phases, -np.sin(phases))
    with pytest.raises(PhaseNoiseError, match="not negative"):
        phase_noise.phase_noise_dbc(isf, 1e-12, 1e6, [(phases, np.full(16, np.nan))])
    with pytest.raises(PhaseNoiseError, match="at least one"):
        phase_noise.phase_noise_dbc(isf, 1e-12, 1e6, [])
