"""Behavioural model tests"""

import json
import math

import numpy as np
import pytest

from mistwine import model

F0 = model.F0_HZ
W0 = 2 * math.pi * F0
FREQS = np.array([5.0e9, 6.0e9, 7.0e9])

# Ideal degenerated device
GM = 0.05
CGS = 0.2e-12
LS = 0.2e-9
CC = 2.4e-12


def ideal(**changes):
    """A lossless degenerated device behind Cc, with a gate coil that resonates at 6 GHz."""
    w = 2 * np.pi * FREQS
    wt = GM / CGS
    z_gate = 1 / (1j * w * CGS) + 1j * w * LS + wt * LS
    z_in_g = 1 / (1j * w * CC) + z_gate
    l_coil = (1 / (W0 * CGS) + 1 / (W0 * CC) - W0 * LS) / W0
    v_gs = (1 / (1j * w * CGS)) / z_in_g
    arrays = {
        "z_in_g": z_in_g,
        "transfer": GM * v_gs,
        "gate_ratio": z_gate / z_in_g,
        "z_gate0": 1 / (1j * w * CGS),
        "y_source0": GM + 1j * w * CGS,
        "z_gate_coil": 1j * w * l_coil,
        "z_gate_coil_cm": 1j * w * l_coil / 3,
        "z_source_coil": 1j * w * LS,
        "y_load_coil": 0 * w + 0j,
        "y_mixer": 0 * w + 0j,
        "y_out": 0 * w + 0j,
    }
    arrays.update({k: v for k, v in changes.items() if k in arrays})
    reals = dict(temperature_c=16.85, vdd=1.2, c_couple=CC, g1=GM, g3=-GM, drain_noise_psd=0.0,
                 g_feed=0.0)
    reals.update({k: v for k, v in changes.items() if k in reals})
    data = {"corner": "ideal", "freqs_hz": list(FREQS)}
    for name in model.COMPLEX_FIELDS:
        data[name] = [[v.real, v.imag] for v in arrays[name]]
    data.update(reals)
    return data


def test_degenerated_device_by_hand():
    # Re(Zin) = wT Ls = 0.25e12 * 0.2e-9 = 50 ohm, and Gm = wT / (w0 (Rs + 50)) = 0.0663 S
    p = model.parameters_from_dict(ideal())
    assert model.wt_eff(p) == pytest.approx(GM / CGS, rel=1e-9)
    assert model.input_impedance(p, F0)[0] == pytest.approx(50.0 + 0j, abs=1e-9)
    gm_total = GM / CGS / (W0 * 100.0)
    print(f"Gm {abs(model.transconductance(p, F0)[0]) * 1e3:.3f} mS against {gm_total * 1e3:.3f} mS")
    assert abs(model.transconductance(p, F0)[0]) == pytest.approx(gm_total, rel=1e-9)
    # Into the 50 ohm side alone, Sdd21 = 2 Gm 50
    assert model.sdd21_db(p, F0)[0] == pytest.approx(20 * math.log10(2 * gm_total * 50.0), abs=1e-9)
    assert model.s11_db(p, F0)[0] < -200


def test_lossless_noiseless_match_has_no_noise():
    p = model.parameters_from_dict(ideal())
    print(model.nf_shares(p))
    assert model.nf_db(p) == pytest.approx(0.0, abs=1e-12)


def test_known_coil_loss_adds_its_share():
    # 5 ohm in series with 50 ohm at 290 K adds 0.1 to F - 1
    data = ideal()
    data["z_gate_coil"] = [[5.0, z[1]] for z in data["z_gate_coil"]]
    p = model.parameters_from_dict(data)
    assert model.nf_shares(p)["gate coil"] == pytest.approx(0.1, rel=1e-6)
    assert model.nf_db(p) == pytest.approx(10 * math.log10(1.1), abs=1e-6)


def test_iip3_and_p1db_of_a_cubic_stage():
    # Gate intercept sqrt(4/3 g1/|g3|) = 1.1547 V; the gate gain at match is 2 * 0.5 * |Zgate/Zin_g|
    p = model.parameters_from_dict(ideal(vdd=1e6, y_out=np.full(3, 1e-3 + 0j)))
    gain = model.gate_gain(p, F0)[0]
    intercept = math.sqrt(4 / 3) / gain
    expected = 10 * math.log10(intercept**2 / 50.0 / 1e-3)
    print(f"gate gain {gain:.4f}, IIP3 {model.iip3_dbm(p, F0)[0]:.3f} dBm against {expected:.3f} dBm")
    assert model.iip3_dbm(p, F0)[0] == pytest.approx(expected, abs=1e-6)
    # A cubic compresses by 1 dB 9.64 dB below its intercept
    assert model.p1db_dbm(p) == pytest.approx(expected - 9.636, abs=0.02)


def test_missing_field_fails(tmp_path):
    data = ideal()
    del data["transfer"]
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(data))
    with pytest.raises(model.ModelError, match="missing field transfer"):
        model.load_parameters(path)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(model.ModelError, match="no such parameter file"):
        model.load_parameters(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{corner: tt")
    with pytest.raises(model.ModelError, match="not valid JSON"):
        model.load_parameters(garbled)


def test_frequency_outside_the_grid_fails():
    p = model.parameters_from_dict(ideal())
    with pytest.raises(model.ModelError, match="outside the run's grid"):
        model.sdd21_db(p, 20e9)
