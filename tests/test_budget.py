"""Error budget tests"""

import math

import numpy as np
import pytest

from mistwine import budget

W0 = 2 * math.pi * 6e9


# Intercepts

def test_two_equal_intercepts_lose_3_db():
    value = budget.combine_intercepts_dbm(-5.0, -5.0)
    print(f"two -5 dBm intercepts combine to {value:.3f} dBm")
    assert value == pytest.approx(-5.0 - 10 * math.log10(2), abs=1e-9)


def test_intercept_combination_is_held_by_the_lower_one():
    # 1/P = 1/1 mW + 1/10 mW, so P = 0.909 mW or -0.414 dBm, in either order
    forward = budget.combine_intercepts_dbm(0.0, 10.0)
    backward = budget.combine_intercepts_dbm(10.0, 0.0)
    print(f"0 and 10 dBm combine to {forward:.3f} dBm")
    assert forward == pytest.approx(-0.4139, abs=1e-3)
    assert backward == pytest.approx(forward, abs=1e-12)


def test_gate_intercept_of_a_cubic_sweep():
    # i = 5 mA + 50 mS v + 30 mA/V^2 v^2 - 20 mA/V^3 v^3, A_IIP3 = sqrt(4/3 * 2.5) = 1.8257 V
    vgs = np.arange(0.45, 1.0, 1e-3)
    v = vgs - 0.72
    current = 5e-3 + 0.05 * v + 0.03 * v**2 - 0.02 * v**3
    g1, g3 = budget.fit_g1_g3(vgs, current, 0.72)
    amplitude = budget.gate_intercept(g1, g3)
    print(f"g1 {g1 * 1e3:.3f} mS, g3 {g3 * 1e3:.3f} mA/V^3, A_IIP3 {amplitude:.4f} V")
    assert g1 == pytest.approx(0.05, rel=1e-6)
    assert g3 == pytest.approx(-0.02, rel=1e-6)
    assert amplitude == pytest.approx(1.8257, abs=1e-3)


def test_gate_intercept_without_g3_fails():
    with pytest.raises(ValueError):
        budget.gate_intercept(0.05, 0.0)


def test_fit_needs_points_around_the_bias():
    with pytest.raises(ValueError):
        budget.fit_g1_g3([0.1, 0.2, 0.3], [1.0, 2.0, 3.0], 0.72)


def test_output_intercept_from_1db_compression_of_a_cubic():
    # y = x - x^3/3: the intercept output is a1 * sqrt(4/3 * 3) = 2 V
    a1, a3 = 1.0, -1.0 / 3.0
    amplitudes = np.linspace(0.01, 1.5, 150001)
    output = a1 * amplitudes + 0.75 * a3 * amplitudes**3
    at_1db = np.argmin(np.abs(output / (a1 * amplitudes) - 10 ** (-1 / 20)))
    value = budget.intercept_from_compression(output[at_1db])
    print(f"output at 1 dB compression {output[at_1db]:.4f} V, intercept {value:.4f} V")
    assert value == pytest.approx(2.0, abs=2e-3)


def test_differential_power_of_the_incident_wave():
    # 0.125 V peak a side is 0.156 mW a side, -5.05 dBm for both
    value = budget.differential_power_dbm(0.125, 50.0)
    print(f"0.125 V a side is {value:.3f} dBm")
    assert value == pytest.approx(-5.051, abs=1e-3)


# Noise

def test_gate_feed_share():
    # (50^2 + 160^2) / (20 k * 50) = 0.0281
    value = budget.feed_share(50.0, 160.0, 20e3)
    print(f"gate feed share {value:.4f}")
    assert value == pytest.approx(0.0281, abs=1e-4)


def test_resistor_share_follows_temperature():
    cold = budget.resistor_share(5.0, 50.0, budget.T0)
    hot = budget.resistor_share(5.0, 50.0, 358.15)
    print(f"5 ohm share {cold:.4f} at 290 K, {hot:.4f} at 85 C")
    assert cold == pytest.approx(0.1, rel=1e-12)
    assert hot == pytest.approx(0.1235, abs=1e-4)


def test_load_share_of_each_half():
    # Rd = 1 kOhm, Gm = 50 mS, Rs = 50 ohm at 290 K: 2 / (2.5e-3 * 1000 * 50) = 0.016
    value = budget.load_share(1000.0, 0.05, 50.0, budget.T0)
    print(f"load share {value:.4f}")
    assert value == pytest.approx(0.016, rel=1e-9)


def test_drain_noise_share():
    # gamma 1 at gm 50 mS referred through Gm 50 mS from 50 ohm: 4 k T0 gm / (Gm^2 4 k T0 Rs) = 0.4
    psd = 4 * budget.BOLTZMANN * budget.T0 * 0.05
    value = budget.drain_noise_share(psd, 0.05, 50.0)
    print(f"drain noise share {value:.4f}")
    assert value == pytest.approx(0.4, rel=1e-9)


# Coils and gain

def test_coupled_coil_loses_less_than_a_plain_one():
    # 2.8 nH at Q 15: 7.04 ohm plain, 4.54 ohm from windings of 2.8 / 1.55 nH
    plain = budget.coil_resistance(W0, 2.8e-9, 15.0)
    coupled = budget.gate_coil_resistance(W0, 2.8e-9, 15.0, 0.55)
    print(f"plain {plain:.3f} ohm, coupled {coupled:.3f} ohm")
    assert plain == pytest.approx(7.037, abs=1e-3)
    assert coupled == pytest.approx(plain / 1.55, rel=1e-12)


def test_coil_resistance_follows_the_corner():
    hot = budget.coil_resistance(W0, 2.0e-9, 15.0, metal_r=1.32, celsius=85.0)
    print(f"2 nH coil at ss_hot {hot:.3f} ohm")
    assert hot == pytest.approx(W0 * 2e-9 / 15 * 1.32 * (1 + 0.0038 * 58), rel=1e-12)


def test_coupling_out_of_range_fails():
    with pytest.raises(ValueError):
        budget.gate_coil_resistance(W0, 2.8e-9, 15.0, -0.2)


def test_transconductance_at_match():
    # wT 2.5e11 rad/s at 6 GHz into 50 + 50 ohm: 2.5e11 / (3.77e10 * 100) = 66.3 mS
    value = budget.transconductance(2.5e11, W0, 50.0, 50.0)
    print(f"Gm at match {value * 1e3:.2f} mS")
    assert value == pytest.approx(2.5e11 / (2 * W0 * 50.0), rel=1e-12)
    assert value == pytest.approx(0.0663, abs=1e-4)


def test_input_resistance_and_reflection():
    r_in = budget.input_resistance(6.0, 4.5, 1.6e11, 0.2e-9)
    print(f"Re Zin {r_in:.2f} ohm, S11 {budget.reflection_db(r_in, 50.0):.2f} dB")
    assert r_in == pytest.approx(42.5, abs=1e-9)
    assert budget.reflection_db(r_in, 50.0) == pytest.approx(20 * math.log10(7.5 / 92.5), abs=1e-9)


# Block benches

def test_bench_without_a_corner_header_fails(tmp_path):
    print(f"running the M1 block bench in an empty folder {tmp_path}")
    with pytest.raises(budget.SimulationError):
        budget.run_block_bench(tmp_path)


def test_operating_point_without_a_corner_header_fails(tmp_path):
    print(f"running the macro's operating point in an empty folder {tmp_path}")
    with pytest.raises(budget.SimulationError):
        budget.run_operating_point(tmp_path)


def test_operating_point_reader_fails_on_a_log_without_values():
    # An operating point that stopped after the analysis line printed nothing to read
    log = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\nNo. of Data Rows : 1\n"
    with pytest.raises(budget.SimulationError, match="printed no value for i_m1, vg_m1") as error:
        budget.read_operating_point(log)
    print(f"empty log: {error.value}")


def test_operating_point_reader_fails_on_a_missing_ramp_value():
    log = "i_m1 = 0.007\nvg_m1 = 0.725\nvd_m1 = 0.441\nvs_m1 = 0.0022\n"
    with pytest.raises(budget.SimulationError, match="no value for i_m1_ramp") as error:
        budget.read_operating_point(log)
    print(f"log without the ramp: {error.value}")


def test_operating_point_reader_fails_on_a_garbled_value():
    log = "i_m1 = 0.007\nvg_m1 = 0.7.25\nvd_m1 = 0.441\nvs_m1 = 0.0022\ni_m1_ramp = 0.007\n"
    with pytest.raises(budget.SimulationError, match="vg_m1 is not a number") as error:
        budget.read_operating_point(log)
    print(f"garbled log: {error.value}")


def test_operating_point_reader_refuses_a_dead_reference():
    log = "i_m1 = 2e-12\nvg_m1 = 0.02\nvd_m1 = 1.2\nvs_m1 = 0\ni_m1_ramp = 2e-12\n"
    with pytest.raises(budget.SimulationError, match="dead") as error:
        budget.read_operating_point(log)
    print(f"dead reference: {error.value}")


def test_operating_point_reader_refuses_a_state_the_ramp_does_not_reach():
    log = "i_m1 = 0.007\nvg_m1 = 0.725\nvd_m1 = 0.441\nvs_m1 = 0.0022\ni_m1_ramp = 0.0064\n"
    with pytest.raises(budget.SimulationError, match="after a supply ramp") as error:
        budget.read_operating_point(log)
    print(f"operating point off the ramp: {error.value}")


def test_operating_point_reader_takes_a_full_log():
    log = "i_m1 = 0.00700443\nvg_m1 = 0.724994\nvd_m1 = 0.441327\nvs_m1 = 0.0022092\n" \
          "i_m1_ramp = 0.00700443\n"
    bias = budget.read_operating_point(log)
    print(f"read {bias}")
    assert bias["i_m1"] == pytest.approx(7.00443e-3, rel=1e-9)
    assert bias["vd_m1"] - bias["vs_m1"] == pytest.approx(0.4391178, abs=1e-9)


# M1 block bench at tt

def test_block_bench_reads_rg_of_eight_instances(tmp_path):
    # Each RF instance carries 40 ohm of gate resistance, so eight in parallel read near 5 ohm
    # and a single instance would read 40 ohm or more.
    design = budget.Design()
    corner = budget.CORNERS[0]
    budget.write_run_folder(tmp_path, corner, design, r_coil=4.5)
    print(f"running the macro's operating point at {corner.name} in {tmp_path}")
    bias = budget.run_operating_point(tmp_path)
    budget.write_bias(tmp_path, bias)
    print(f"running the M1 block bench at {bias['i_m1'] * 1e3:.2f} mA")
    bench = budget.run_block_bench(tmp_path)
    assert bench["id_bias"] == pytest.approx(bias["i_m1"], rel=1e-2)
    result = budget.corner_budget(corner, design, bench)
    block = result["block"]
    print(f"Rg {block['rg']:.2f} ohm, wT_eff {block['wt_eff'] / 1e9:.0f} Grad/s")
    assert 4.0 < block["rg"] < 9.0
    assert 1.2e11 < block["wt_eff"] < 2.2e11
