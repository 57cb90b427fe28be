"""RF measurement tests"""

import math
import pathlib

import numpy as np
import pytest

from mistwine import rf

CASES = pathlib.Path(__file__).resolve().parent / "cases"
F1, F2 = 6.00e9, 6.05e9


# Two-tone intercept

def cubic_two_tone(amplitude, a1, a3, points=4096, window=20e-9):
    time = window * np.arange(points) / points
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    return time, a1 * x + a3 * x**3


def dbm(peak_volts, resistance=50.0):
    return 10.0 * math.log10(peak_volts**2 / (2.0 * resistance) / 1e-3)


def test_iip3_of_cubic_amplifier():
    # A_IIP3 = sqrt(4/3 * |a1/a3|) = sqrt(40/3) = 3.6515 V peak, 21.25 dBm in 50 Ohm
    a1, a3, amplitude = 10.0, -1.0, 0.02
    expected = dbm(math.sqrt(4.0 / 3.0 * abs(a1 / a3)))
    time, output = cubic_two_tone(amplitude, a1, a3)
    value = rf.iip3_dbm(time, output, F1, F2, dbm(amplitude))
    print(f"IIP3 {value:.3f} dBm, expected {expected:.3f} dBm")
    assert value == pytest.approx(expected, abs=0.05)


def test_iip3_after_resampling_a_nonuniform_transient():
    a1, a3, amplitude = 10.0, -1.0, 0.02
    rng = np.random.default_rng(7)
    steps = rng.uniform(0.5, 1.5, 100000)
    time = np.concatenate(([0.0], np.cumsum(steps))) * (25e-9 / steps.sum())
    x = amplitude * (np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time))
    output = a1 * x + a3 * x**3
    grid, uniform = rf.resample_uniform(time, output, 5e-9, 25e-9, 8192)
    value = rf.iip3_dbm(grid, uniform, F1, F2, dbm(amplitude))
    expected = dbm(math.sqrt(4.0 / 3.0 * abs(a1 / a3)))
    print(f"resampled IIP3 {value:.3f} dBm, expected {expected:.3f} dBm")
    assert value == pytest.approx(expected, abs=0.1)


def test_iip3_takes_the_lower_side():
    a1, a3, amplitude = 10.0, -1.0, 0.02
    time, output = cubic_two_tone(amplitude, a1, a3)
    # Raise the upper IM3 product sixfold
    output = output - 3e-5 * np.cos(2 * np.pi * (2 * F2 - F1) * time)
    lower, upper = rf.iip3_sides_dbm(time, output, F1, F2, dbm(amplitude))
    print(f"sides {lower:.2f} / {upper:.2f} dBm")
    assert upper < lower - 1.0
    assert rf.iip3_dbm(time, output, F1, F2, dbm(amplitude)) == pytest.approx(upper)


def test_incoherent_window_fails():
    time, output = cubic_two_tone(0.02, 10.0, -1.0, points=4096, window=21.3e-9)
    with pytest.raises(rf.SpectrumError, match="coherent"):
        rf.iip3_dbm(time, output, F1, F2, -35.0)


def test_missing_tone_fails():
    time = 20e-9 * np.arange(4096) / 4096
    output = np.cos(2 * np.pi * F1 * time) + np.cos(2 * np.pi * F2 * time)
    with pytest.raises(rf.SpectrumError, match="IM3"):
        rf.iip3_dbm(time, output, F1, F2, -35.0)


def test_nonuniform_waveform_is_refused():
    time = np.sort(np.random.default_rng(3).uniform(0, 20e-9, 4096))
    with pytest.raises(rf.SpectrumError, match="uniform"):
        rf.iip3_dbm(time, np.cos(2 * np.pi * F1 * time), F1, F2, -35.0)


# Compression

def cubic_gain_sweep(a1, a3, powers_dbm, points=4096, window=20e-9):
    time = window * np.arange(points) / points
    gains = []
    for power in powers_dbm:
        amplitude = math.sqrt(2 * 50.0 * 1e-3 * 10 ** (power / 10))
        x = amplitude * np.cos(2 * np.pi * F1 * time)
        (fundamental,) = rf.tone_amplitudes(time, a1 * x + a3 * x**3, (F1,))
        gains.append(20 * math.log10(fundamental / amplitude))
    return gains


def test_p1db_of_cubic_amplifier():
    # 1 + 3/4 (a3/a1) A^2 = 10^(-1/20) at A^2 = 4/3 (1 - 10^(-1/20)) |a1/a3| = 1.4500 V^2, 11.61 dBm
    a1, a3 = 10.0, -1.0
    expected = dbm(math.sqrt(4.0 / 3.0 * (1 - 10 ** -0.05) * abs(a1 / a3)))
    powers = np.arange(-10.0, 21.0, 1.0)
    p1db, small = rf.p1db_dbm(powers, cubic_gain_sweep(a1, a3, powers))
    print(f"P1dB {p1db:.3f} dBm, expected {expected:.3f} dBm, small-signal gain {small:.3f} dB")
    assert p1db == pytest.approx(expected, abs=0.05)
    assert small == pytest.approx(20.0, abs=0.01)


def test_p1db_needs_compression_and_a_small_signal_start():
    powers = np.arange(-10.0, 21.0, 1.0)
    gains = cubic_gain_sweep(10.0, -1.0, powers)
    with pytest.raises(ValueError, match="above the sweep"):
        rf.p1db_dbm(powers[:15], gains[:15])
    with pytest.raises(ValueError, match="small signal"):
        rf.p1db_dbm(powers[18:], gains[18:])
    with pytest.raises(ValueError, match="rise"):
        rf.p1db_dbm(powers[::-1], gains[::-1])
    with pytest.raises(ValueError, match="not a number"):
        rf.p1db_dbm(powers, gains[:-1] + [float("nan")])


def test_p1db_ignores_expansion_before_compression():
    # Gain rises 0.05 dB, then falls through 1 dB below the first point between -14 and -13 dBm
    powers = [-20.0, -18.0, -16.0, -15.0, -14.0, -13.0]
    gains = [20.0, 20.03, 20.05, 19.6, 19.2, 18.6]
    p1db, small = rf.p1db_dbm(powers, gains)
    assert small == 20.0
    assert p1db == pytest.approx(-14.0 + 0.2 / 0.6)


# Stability and gain

def test_rollett_from_tabulated_cases():
    network = rf.read_touchstone(CASES / "stability.s2p")
    k, delta = rf.rollett(network.s)
    # 0.5 GHz: K = (1 - 0.25 - 0.25 + 0.15^2) / (2 * 0.1) = 2.6125, |Delta| = |0.25 - 0.1| = 0.15
    # 6 GHz: S11 = S22 = 0, S21 S12 = 2: K = (1 + 4) / 4 = 1.25, |Delta| = 2
    # 20 GHz: K = (1 - 0.81 - 0.81 + 0.21^2) / (2 * 0.6) = -0.47992, |Delta| = 0.21
    print(f"K {k}, |Delta| {delta}")
    assert k == pytest.approx([2.6125, 1.25, -0.479917], rel=1e-5)
    assert delta == pytest.approx([0.15, 2.0, 0.21], rel=1e-6)


def test_least_k_and_its_delta():
    network = rf.read_touchstone(CASES / "stability.s2p")
    assert rf.least_k(network.f, network.s) == pytest.approx((-0.479917, 0.21, 20e9), rel=1e-5)
    assert rf.least_k(network.f, network.s, 0.5e9, 6e9) == pytest.approx((1.25, 2.0, 6e9))
    with pytest.raises(ValueError, match="cover"):
        rf.least_k(network.f, network.s, 0.1e9, 20e9)


def test_s21_db_interpolates():
    network = rf.read_touchstone(CASES / "stability.s2p")
    s21 = network.s[:, 1, 0]
    # |S21| = 2 at 6 GHz and 3 at 20 GHz: 6.0206 dB + 0.5 * (9.5424 - 6.0206) dB at 13 GHz
    assert rf.s21_db_at(network.f, s21, 6e9) == pytest.approx(6.0206, abs=1e-3)
    assert rf.s21_db_at(network.f, s21, 13e9) == pytest.approx(7.7815, abs=1e-3)
    with pytest.raises(ValueError):
        rf.s21_db_at(network.f, s21, 21e9)


# Mixed mode

def ideal_differential_amplifier(gain, reflect, couple):
    s = np.zeros((4, 4), dtype=complex)
    s[0, 0] = s[1, 1] = reflect
    s[0, 1] = s[1, 0] = couple
    s[2, 0] = s[3, 1] = gain / 2
    s[2, 1] = s[3, 0] = -gain / 2
    return s


def test_mixed_mode_of_ideal_differential_four_port():
    gain = 4.0 * np.exp(1j * 0.7)
    blocks = rf.mixed_mode(ideal_differential_amplifier(gain, 0.2, 0.05))
    # Sdd21 = (S31 - S32 - S41 + S42) / 2 = (g/2 + g/2 + g/2 + g/2) / 2 = g
    assert blocks["sdd"][1, 0] == pytest.approx(gain)
    assert blocks["scc"][1, 0] == pytest.approx(0.0)
    # Sdd11 = S11 - S12 = 0.15 and Scc11 = S11 + S12 = 0.25
    assert blocks["sdd"][0, 0] == pytest.approx(0.15)
    assert blocks["scc"][0, 0] == pytest.approx(0.25)
    assert np.allclose(blocks["scd"], 0.0) and np.allclose(blocks["sdc"], 0.0)


def test_mixed_mode_sees_swapped_outputs():
    s = ideal_differential_amplifier(4.0, 0.2, 0.05)
    swapped = s[[0, 1, 3, 2]][:, [0, 1, 3, 2]]
    assert rf.mixed_mode(swapped)["sdd"][1, 0] == pytest.approx(-4.0)


def test_four_port_touchstone_round_trip(tmp_path):
    freqs = np.array([1e9, 6e9, 20e9])
    s = np.stack([ideal_differential_amplifier(g, 0.1, 0.02) for g in (2.0, 4.0, 1.0)])
    path = rf.write_touchstone(tmp_path / "amplifier.s4p", freqs, s)
    network = rf.read_touchstone(path)
    assert np.allclose(network.f, freqs)
    sdd21 = rf.mixed_mode(network.s)["sdd"][:, 1, 0]
    assert np.allclose(sdd21, [2.0, 4.0, 1.0])


def test_mixed_mode_leaves_its_network_alone():
    network = rf.read_touchstone(CASES / "sparam_tt.s4p")
    before = network.s.copy()
    rf.mixed_mode(network)
    assert np.array_equal(network.s, before)
    assert np.allclose(network.z0, 50.0)


def test_mixed_mode_and_rollett_refuse_other_port_counts():
    with pytest.raises(ValueError, match="4-port"):
        rf.mixed_mode(np.zeros((3, 2, 2)))
    with pytest.raises(ValueError, match="2-port"):
        rf.rollett(np.ones((3, 4, 4)))


# Library against the textbook formulas

def bockelman(s4):
    half = 1.0 / math.sqrt(2.0)
    transform = half * np.array([[1, -1, 0, 0],
                                 [0, 0, 1, -1],
                                 [1, 1, 0, 0],
                                 [0, 0, 1, 1]], dtype=complex)
    mixed = transform @ s4 @ transform.T
    return mixed[..., 0:2, 0:2], mixed[..., 2:4, 2:4]


def textbook_least_k(freqs, s2):
    s11, s12, s21, s22 = s2[:, 0, 0], s2[:, 0, 1], s2[:, 1, 0], s2[:, 1, 1]
    delta = np.abs(s11 * s22 - s12 * s21)
    k = (1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta**2) / (2.0 * np.abs(s12 * s21))
    worst = np.argmin(k)
    return k[worst], delta[worst], freqs[worst]


def test_library_agrees_with_textbook_on_a_sparam_run():
    network = rf.read_touchstone(CASES / "sparam_tt.s4p")
    freqs = network.f
    modes = rf.mixed_mode(network.s)
    sdd, scc = bockelman(network.s)

    # Compare each printed figure
    figures = {
        "Sdd21 dB": (rf.s21_db_at(freqs, modes["sdd"][:, 1, 0], 6e9), rf.s21_db_at(freqs, sdd[:, 1, 0], 6e9)),
        "Sdd11 dB": (rf.s21_db_at(freqs, modes["sdd"][:, 0, 0], 6e9), rf.s21_db_at(freqs, sdd[:, 0, 0], 6e9)),
    }
    for mode, library, textbook in (("dm", modes["sdd"], sdd), ("cm", modes["scc"], scc)):
        least, delta, frequency = rf.least_k(freqs, library)
        reference = textbook_least_k(freqs, textbook)
        figures[f"least K {mode}"] = (least, reference[0])
        figures[f"Delta {mode}"] = (delta, reference[1])
        figures[f"least K {mode} GHz"] = (frequency / 1e9, reference[2] / 1e9)
    for name, (library, textbook) in figures.items():
        print(f"{name}: library {library:.4f}, textbook {textbook:.4f}")
        assert library == pytest.approx(textbook, abs=1e-6)

    # Check the figures that the sparam bench printed at tt
    printed = {"Sdd21 dB": 12.2315, "Sdd11 dB": -10.0253, "least K dm": 4.1506, "Delta dm": 0.6904,
               "least K dm GHz": 2.85, "least K cm": 2.5977, "Delta cm": 0.5452, "least K cm GHz": 1.5}
    for name, value in printed.items():
        assert figures[name][0] == pytest.approx(value, abs=1e-4), name


# Gain-step edges

TONE = 6e9


def stepped_tone(amplitude, stop=60e-9, seed=11):
    """A 6 GHz tone of amplitude(t) on a transient grid of random steps up to 5 ps."""
    steps = np.random.default_rng(seed).uniform(1e-12, 5e-12, int(stop / 2e-12))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < stop], stop)
    return time, amplitude(time) * np.sin(2 * np.pi * TONE * time + 0.3)


def test_envelope_of_a_tone_that_steps_by_three():
    edge = 120 / TONE
    time, wave = stepped_tone(lambda t: np.where(t < edge, 0.2, 0.2 / 3.0), stop=40e-9)
    ends, amplitude = rf.tone_envelope(time, wave, TONE, 0.0, 40e-9)
    print(f"{ends.size} periods, {amplitude[0]:.5f} V before the edge, {amplitude[-1]:.5f} V after")
    assert ends.size == 240
    assert amplitude[ends <= edge] == pytest.approx(0.2, rel=2e-3)
    assert amplitude[ends > edge] == pytest.approx(0.2 / 3.0, rel=2e-3)


def test_period_means_drop_the_tone():
    time, wave = stepped_tone(lambda t: 1e-3, stop=10e-9)
    ends, means = rf.period_means(time, 7.6e-3 + wave, TONE, 0.0, 10e-9)
    assert ends[-1] == pytest.approx(10e-9)
    assert means == pytest.approx(7.6e-3, abs=1e-6)


def test_envelope_refuses_a_window_outside_the_run():
    time, wave = stepped_tone(lambda t: 0.2, stop=5e-9)
    with pytest.raises(ValueError, match="outside"):
        rf.tone_envelope(time, wave, TONE, 0.0, 6e-9)
    with pytest.raises(ValueError, match="no whole period"):
        rf.tone_envelope(time, wave, TONE, 1e-9, 1.1e-9)


def two_edge_envelope():
    # Low gain from 20 ns with a decaying overshoot (tau 4 ns), high gain from 100 ns with a slower
    # rise (tau 10 ns). Outside 0.5 dB until d exp(-t / tau) = 10^(0.5/20) - 1 = 0.05925 from
    # above, and 1 - 10^(-0.5/20) = 0.05594 from below: 4 ln(1 / 0.05925) = 11.31 ns and
    # 10 ln(0.8 / 0.05594) = 26.60 ns.
    low, high = 0.06, 0.2
    edge_low, edge_high = 20e-9, 100e-9

    def amplitude(t):
        after_low = np.clip(t - edge_low, 0, None)
        after_high = np.clip(t - edge_high, 0, None)
        return np.where(t < edge_low, high,
                        np.where(t < edge_high, low * (1 + np.exp(-after_low / 4e-9)),
                                 high * (1 - 0.8 * np.exp(-after_high / 10e-9))))

    time, wave = stepped_tone(amplitude, stop=200e-9)
    ends, envelope = rf.tone_envelope(time, wave, TONE, 0.0, 200e-9)
    return ends, envelope, edge_low, edge_high, low, high


def test_settling_after_each_edge():
    ends, envelope, edge_low, edge_high, low, high = two_edge_envelope()
    window = ends < edge_high
    settle_low = rf.settling_time(ends[window], envelope[window], edge_low, low)
    settle_high = rf.settling_time(ends, envelope, edge_high, high)
    print(f"settled {settle_low * 1e9:.2f} ns after the falling step, {settle_high * 1e9:.2f} ns after the rising one")
    assert settle_low == pytest.approx(11.31e-9, abs=0.5e-9)
    assert settle_high == pytest.approx(26.60e-9, abs=0.5e-9)


def test_settling_to_a_wrong_final_value_fails():
    ends, envelope, edge_low, edge_high, low, high = two_edge_envelope()
    with pytest.raises(ValueError, match="never settles"):
        rf.settling_time(ends, envelope, edge_high, 2 * high)
    with pytest.raises(ValueError, match="no value after"):
        rf.settling_time(ends, envelope, 300e-9, high)


@pytest.mark.parametrize("order", [1, -1])
def test_peak_deviation_takes_the_larger_side(order):
    dip_first = np.array([7.60, 7.30, 7.62, 7.79, 7.60])[::order] * 1e-3
    assert rf.peak_deviation(dip_first, 7.6e-3) == pytest.approx(-0.3 / 7.6)
    rise_first = np.array([7.60, 8.10, 7.62, 7.40, 7.60])[::order] * 1e-3
    assert rf.peak_deviation(rise_first, 7.6e-3) == pytest.approx(0.5 / 7.6)


@pytest.mark.parametrize("order", [1, -1])
def test_worse_edge_in_both_orders(order):
    edges = list({"rising edge": 0.028, "falling edge": 0.017}.items())[::order]
    assert rf.worst(dict(edges), "max") == ("rising edge", 0.028)


def test_peak_deviation_refuses_bad_input():
    with pytest.raises(ValueError):
        rf.peak_deviation([], 1.0)
    with pytest.raises(ValueError):
        rf.peak_deviation([1.0, float("nan")], 1.0)
    with pytest.raises(ValueError):
        rf.peak_deviation([1.0], 0.0)


def test_missing_or_garbled_waveforms_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.data"):
        rf.read_wrdata_waves(tmp_path / "absent.data", ["out_diff"])
    with pytest.raises(ValueError, match="not numbers"):
        rf.read_wrdata_waves(CASES / "garbled_wave.data", ["out_diff", "i_m1"])
    short = tmp_path / "short.data"
    short.write_text("time out_diff\n0 0\n1e-12 0.01\n")
    with pytest.raises(ValueError, match="lacks i_m1"):
        rf.read_wrdata_waves(short, ["out_diff", "i_m1"])


def test_repeated_time_points_are_left_out_and_falling_time_fails(tmp_path):
    # ngspice printed four points at 2.8180000000e-07 where its step fell far below the resolution
    wave = tmp_path / "repeated.data"
    wave.write_text("time tank\n2.8179905e-07 0.8007\n2.8180000e-07 0.8106\n2.8180000e-07 0.8107\n"
                    "2.8180000e-07 0.8108\n2.8180100e-07 0.8200\n")
    time, (tank,) = rf.read_wrdata_waves(wave, ["tank"])
    assert list(time) == [2.8179905e-07, 2.8180000e-07, 2.8180100e-07]
    assert list(tank) == [0.8007, 0.8106, 0.8200]
    wave.write_text("time tank\n1e-9 0.1\n2e-9 0.2\n1.5e-9 0.3\n")
    with pytest.raises(ValueError, match="falls after 1.5"):
        rf.read_wrdata_waves(wave, ["tank"])


# Noise figure

def test_nf_of_a_3_db_amplifier():
    # Twice the source noise across 100 Ohm at 290 K is 3.0103 dB
    source = math.sqrt(4 * 1.380649e-23 * 290 * 100)
    assert rf.nf_db(source * math.sqrt(2), 100.0) == pytest.approx(3.0103, abs=1e-3)
    with pytest.raises(ValueError):
        rf.nf_db(source / 2, 100.0)


# Worst-case picking

@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    values = list({"tt": 13.1, "ss_hot": 11.4, "ff_cold": 14.0}.items())[::order]
    assert rf.worst(dict(values), "min") == ("ss_hot", 11.4)
    assert rf.worst(dict(values), "max") == ("ff_cold", 14.0)


def test_worst_refuses_bad_input():
    with pytest.raises(ValueError):
        rf.worst({}, "min")
    with pytest.raises(ValueError):
        rf.worst({"tt": float("nan")}, "min")
    with pytest.raises(ValueError):
        rf.worst({"tt": 1.0}, "lowest")


# Bad files

def test_garbled_touchstone_fails():
    for name in ("garbled.s2p", "truncated.s2p"):
        with pytest.raises(rf.TouchstoneError, match=name):
            rf.read_touchstone(CASES / name)


def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.s2p"):
        rf.read_touchstone(tmp_path / "absent.s2p")
