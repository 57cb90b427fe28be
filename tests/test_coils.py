"""Coil generator tests"""

import dataclasses
import math
import pathlib
import re

import pytest

from mistwine import coils

ROOT = pathlib.Path(__file__).resolve().parent.parent
F0 = 6e9


@pytest.fixture(scope="module")
def text():
    return coils.coils_text()


@pytest.fixture(scope="module")
def table(text, tmp_path_factory):
    return coils.report(text, workdir=tmp_path_factory.mktemp("readback"))


# Wheeler formula

def test_wheeler_octagonal_by_hand():
    # n = 3, d_out = 200 um, d_in = 100 um
    # d_avg = 150 um, rho = 100 / 300 = 0.33333
    # L = 2.25 * 4 pi 1e-7 * 9 * 150e-6 / (1 + 3.55 * 0.33333)
    #   = 3.8170e-9 / 2.18333 = 1.74826e-9 H
    value = coils.wheeler_inductance(3, 200e-6, 100e-6)
    print(f"octagonal n=3, 200/100 um: {value * 1e9:.5f} nH")
    assert value == pytest.approx(1.74826e-9, rel=1e-4)


def test_wheeler_square_against_thesis_table():
    # Square coefficients K1 = 2.34, K2 = 2.75; n = 4, d_out = 274.5 um, d_in = 75.5 um
    # d_avg = 175 um, rho = 199 / 350 = 0.56857
    # L = 2.34 * 4 pi 1e-7 * 16 * 175e-6 / (1 + 2.75 * 0.56857) = 8.2328e-9 / 2.56357 = 3.2115e-9 H,
    # the 3.21 nH of Table 3.3 of the coupled-inductor thesis
    value = coils.wheeler_inductance(4, 274.5e-6, 75.5e-6, k1=2.34, k2=2.75)
    print(f"square n=4, 274.5/75.5 um: {value * 1e9:.4f} nH")
    assert value == pytest.approx(3.2115e-9, rel=1e-3)


def test_inner_diameter_by_hand():
    # 3 turns of 10 um at 5 um spacing inside 200 um: 200 - 2 * (30 + 10) = 120 um
    assert coils.inner_diameter(3, 200.0, 10.0, 5.0) == pytest.approx(120.0)


def test_wheeler_rejects_inverted_diameters():
    with pytest.raises(coils.CoilDesignError):
        coils.wheeler_inductance(3, 100e-6, 200e-6)


# Straight strip

def test_strip_inductance_by_hand():
    # TopMetal1 run, l = 36 um, w = 3 um, t = 2 um, so w + t = 5 um
    # L = 2e-7 * 36e-6 * [ln(72 / 5) + 0.50049 + 5 / 108]
    #   = 7.2e-12 * (2.66723 + 0.50049 + 0.04630) = 7.2e-12 * 3.21402 = 23.141e-12 H
    value = coils.strip_inductance(36e-6, 3e-6, 2e-6)
    print(f"strip 36 x 3 x 2 um: {value * 1e12:.3f} pH")
    assert value == pytest.approx(23.141e-12, rel=1e-4)


# Skin effect

def test_skin_ratio_by_hand():
    # rho = 11 mOhm/sq * 3 um = 33 nOhm m; at 6 GHz delta = sqrt(rho / (pi f mu0)) = 1.1803 um
    # R/Rdc = 3 / (1.1803 * (1 - exp(-3 / 1.1803))) = 2.7589
    ratio = float(coils.skin_ratio(6e9))
    print(f"skin ratio at 6 GHz: {ratio:.4f}")
    assert ratio == pytest.approx(2.7589, rel=1e-3)
    assert float(coils.skin_ratio(1e3)) == pytest.approx(1.0, rel=1e-3)


def test_skin_ladder_tracks_the_formula():
    for frequency in (0.5e9, 1e9, 3e9, 6e9, 12e9, 20e9):
        ladder = coils.ladder_resistance(1.0, frequency)
        target = float(coils.skin_ratio(frequency))
        print(f"{frequency / 1e9:5.1f} GHz ladder {ladder:.3f} formula {target:.3f}")
        assert ladder == pytest.approx(target, rel=0.06)


# Q extraction

def test_q_of_ideal_series_rl(tmp_path):
    # Q = 2 pi 6e9 * 2e-9 / 5 = 15.080, L = 2 nH
    deck = ".subckt rl a b\nR1 a m 5\nL1 m b 2n\n.ends rl\n"
    sweep = coils.read_single(deck, "rl", ("a", "b"), grounds=(), workdir=tmp_path)
    inductance, quality = sweep.at(F0)
    print(f"series RL read back: L {inductance * 1e9:.4f} nH, Q {quality:.3f}")
    assert quality == pytest.approx(2 * math.pi * F0 * 2e-9 / 5, rel=0.01)
    assert inductance == pytest.approx(2e-9, rel=0.01)


def test_failing_ngspice_run_raises(tmp_path):
    deck = ".subckt rl a b\nR1 a m 5\nL1 m b\n.ends rl\n"
    with pytest.raises(coils.ReadbackError):
        coils.read_single(deck, "rl", ("a", "b"), grounds=(), workdir=tmp_path)


# Coupling sign

@pytest.mark.parametrize("name", ["gate_coils", "tank_coils"])
def test_coupling_sign(text, tmp_path, name):
    block = coils.subckt_of(text, name)
    readback = coils.read_pair(block, name, coils.WINDINGS[name], workdir=tmp_path)
    figures = coils.check_coupling(readback, coils.GEOMETRY[name].coupling)
    print(f"{name}: L_self {figures['l_self'] * 1e9:.3f} L_dm {figures['l_dm'] * 1e9:.3f} "
          f"L_cm {figures['l_cm'] * 1e9:.3f} nH")
    assert figures["l_dm"] > figures["l_cm"]


@pytest.mark.parametrize("name", ["gate_coils", "tank_coils"])
def test_reversed_winding_is_caught(text, tmp_path, name):
    block = coils.subckt_of(text, name)
    reversed_block, count = re.subn(r"^(Lw_w2) (\S+) (\S+) ", r"\1 \3 \2 ", block, flags=re.M)
    assert count == 1
    readback = coils.read_pair(reversed_block, name, coils.WINDINGS[name], workdir=tmp_path)
    figures = readback.figures()
    print(f"{name} reversed: L_dm {figures['l_dm'] * 1e9:.3f} L_cm {figures['l_cm'] * 1e9:.3f} nH")
    assert figures["l_dm"] < figures["l_cm"]
    with pytest.raises(coils.CouplingError):
        coils.check_coupling(readback, coils.GEOMETRY[name].coupling)


# Coil targets at 6 GHz

def test_every_single_winding_q_at_most_15(table):
    for name, row in table.items():
        print(f"{name}: Q_self {row['q_self']:.2f}")
        assert 0 < row["q_self"] <= 15.0


def test_gate_coils_targets(table):
    row = table["gate_coils"]
    # Retuned on the extracted core (doc/notes/extracted_retune.md), with the gate runs
    assert 1.4e-9 <= row["l_self"] <= 2.1e-9
    assert 0.5 <= row["k"] <= 0.6
    assert 2.2e-9 <= row["l_dm"] <= 3.3e-9
    assert row["l_cm"] < row["l_self"] < row["l_dm"]


def test_plain_coils_match_gate_coils(table):
    plain, gate = table["plain_coils"], table["gate_coils"]
    assert plain["l_dm"] == pytest.approx(gate["l_dm"], rel=0.01)
    assert abs(plain["k"]) < 0.01


def test_plain_coils_alone_at_the_q_limit():
    # The fit leaves out the core's gate runs, which only the amplifier sees
    runs = {**coils.load_runs(), "g_p": (), "g_n": ()}
    plain = coils.design(runs)["plain_coils"][1]
    z = coils.one_port_impedance(plain.elements, {"in_p": 1.0}, ("g_p", "vss"), coils.F0_HZ)
    print(f"plain coil alone: Q {z.imag / z.real:.3f}")
    assert z.imag / z.real == pytest.approx(coils.PLAIN_Q_TARGET, abs=0.01)


def test_source_and_load_targets(table):
    # The source coil grew past 0.22 nH when it was retuned on the extracted core
    assert 0.10e-9 <= table["source_coil"]["l_self"] <= 0.30e-9
    assert 4.2e-9 <= 2.0 * table["load_coil"]["l_dm"] <= 6.0e-9
    assert 0.0 < table["load_coil"]["k"] <= 0.6


def test_tank_coils_targets(table):
    row = table["tank_coils"]
    print(f"tank_coils: L_diff {2.0 * row['l_dm'] * 1e9:.3f} nH, k {row['k']:.3f}, "
          f"Q_self {row['q_self']:.2f}, Q_dm {row['q_dm']:.2f}")
    assert 0.9e-9 <= 2.0 * row["l_dm"] <= 1.1e-9
    assert 0.4 <= row["k"] <= 0.6
    assert row["l_cm"] < row["l_self"] < row["l_dm"]
    # The coupling raises the differential Q above a lone winding's
    assert row["q_dm"] > 1.3 * row["q_self"]


def test_tank_wheeler_by_hand():
    # n = 2, 20 um wide at 3 um spacing in 210 um: d_in = 210 - 2 * (40 + 3) = 124 um
    # d_avg = 167 um, rho = 86 / 334 = 0.25749
    # L = 2.25 * 4 pi 1e-7 * 4 * 167e-6 / (1 + 3.55 * 0.25749) = 1.88871e-9 / 1.91407
    #   = 0.98675e-9 H for the whole spiral, so L_self = 0.98675 / (2 * 1.55) = 0.31831 nH
    l_self, _ = coils.split_spiral(coils.GEOMETRY["tank_coils"])
    print(f"tank_coils L_self from Wheeler: {l_self * 1e9:.5f} nH")
    assert l_self == pytest.approx(0.31831e-9, rel=1e-4)


def test_q_floor_rejects_a_wide_trace():
    wide = dataclasses.replace(coils.GEOMETRY["gate_coils"], width_um=20.0, outer_um=400.0)
    with pytest.raises(coils.CoilDesignError, match="narrow the trace"):
        coils.gate_netlist(wide)


# Generated file

def test_metal_resistors_scale_and_substrate_does_not(text):
    assert ".param coil_metal_r" not in text
    for line in text.splitlines():
        if line.startswith(("Rlead", "Rrun", "Rw_", "Rskin")):
            assert re.search(r" r=\{[0-9.e+-]+\*coil_metal_r\} tc1=0.0038$", line), line
        if line.startswith("Rsub"):
            assert "coil_metal_r" not in line and "tc1" not in line, line
        if line.startswith("K"):
            assert 0.0 < float(line.split()[-1]) <= 0.6, line


def test_subckt_ports(text):
    ports = re.findall(r"^\.subckt (.+)$", text, re.M)
    assert ports == ["gate_coils in_p g_p in_n g_n vss", "plain_coils in_p g_p in_n g_n vss",
                     "source_coil s vss", "load_coil out_p out_n ct vss",
                     "tank_coils tank_p tank_n ct vss"]


def test_committed_file_is_regenerated_exactly(text):
    committed = (ROOT / "circuits" / "coils.spice").read_bytes()
    assert text.splitlines()[0].startswith("* ") and "mistwine/coils.py" in text.splitlines()[0]
    assert committed == text.encode()


# In-core runs

RUNS = {
    "s_p": [("TopMetal2", 20.0, 5.0)],
    "s_n": [("TopMetal2", 30.0, 5.0)],
    "g_p": [("TopMetal1", 30.0, 3.0)],
    "g_n": [("TopMetal1", 30.0, 3.0)],
    "out_p": [("Metal1", 11.0, 1.0), ("TopMetal2", 50.0, 5.0)],
    "out_n": [("Metal1", 11.0, 1.0), ("TopMetal2", 50.0, 5.0)],
}


def write_runs(path, runs=RUNS):
    blocks = [f'[[run]]\nnet = "{net}"\nmetal = "{metal}"\n'
              f'length_um = {length!r}\nwidth_um = {width!r}\n'
              for net, sections in runs.items() for metal, length, width in sections]
    path.write_text("# Generated by layout/lna_core.py; rerun $PYTHON_EXE layout/lna_core.py\n"
                    + "\n".join(blocks))
    return path


def test_missing_runs_file_is_named(tmp_path):
    with pytest.raises(coils.RunsFileError, match="absent_runs.toml: no such file") as error:
        coils.load_runs(tmp_path / "absent_runs.toml")
    print(error.value)


def test_garbled_runs_file_is_rejected(tmp_path):
    path = tmp_path / "garbled_runs.toml"
    path.write_text('[[run]\nnet = "s_p\n')
    with pytest.raises(coils.RunsFileError, match="garbled_runs.toml: not valid TOML") as error:
        coils.load_runs(path)
    print(error.value)


def test_unknown_metal_is_rejected(tmp_path):
    runs = dict(RUNS, g_p=[("Metal6", 30.0, 3.0)])
    with pytest.raises(coils.RunsFileError, match="unknown metal 'Metal6'") as error:
        coils.load_runs(write_runs(tmp_path / "runs.toml", runs))
    print(error.value)


def test_zero_width_is_rejected(tmp_path):
    runs = dict(RUNS, s_n=[("TopMetal2", 30.0, 0.0)])
    with pytest.raises(coils.RunsFileError, match="width_um 0.0 must be positive") as error:
        coils.load_runs(write_runs(tmp_path / "runs.toml", runs))
    print(error.value)


def test_missing_net_is_rejected(tmp_path):
    runs = {net: sections for net, sections in RUNS.items() if net != "out_n"}
    with pytest.raises(coils.RunsFileError, match="no run for out_n") as error:
        coils.load_runs(write_runs(tmp_path / "runs.toml", runs))
    print(error.value)


def test_shared_source_needs_matching_metals(tmp_path):
    runs = dict(RUNS, s_n=[("TopMetal1", 30.0, 5.0)])
    loaded = coils.load_runs(write_runs(tmp_path / "runs.toml", runs))
    with pytest.raises(coils.RunsFileError, match="same metals") as error:
        coils.source_netlist(coils.GEOMETRY["source_coil"], loaded)
    print(error.value)


def test_run_sections_in_netlist(tmp_path):
    runs = coils.load_runs(write_runs(tmp_path / "runs.toml"))
    text = coils.coils_text(runs)
    # g_p: 18 mOhm/sq * 30 / 3 = 0.18 ohm, from the port to the gate coil's lead
    # s: mean of 11 mOhm/sq * 20 / 5 = 0.044 and * 30 / 5 = 0.066, so 0.055 ohm
    # out_p: Metal1 110 mOhm/sq * 11 / 1 = 1.21 ohm, then TopMetal2 11 mOhm/sq * 50 / 5 = 0.11 ohm
    expected = [
        "Rrun_g_p1 g_p run_g_p1_l r={0.18*coil_metal_r} tc1=0.0038",
        "Rlead_w1o run_g_p1 w1o_l ",
        "Rrun_g_n1 g_n run_g_n1_l r={0.18*coil_metal_r} tc1=0.0038",
        "Rrun_s1 s run_s1_l r={0.055*coil_metal_r} tc1=0.0038",
        "Rlead_si run_s1 si_l ",
        "Rrun_out_p1 out_p run_out_p1_l r={1.21*coil_metal_r} tc1=0.0038",
        "Rrun_out_p2 run_out_p1 run_out_p2_l r={0.11*coil_metal_r} tc1=0.0038",
        "Rlead_pi run_out_p2 pi_l ",
        "Rrun_out_n2 run_out_n1 run_out_n2_l r={0.11*coil_metal_r} tc1=0.0038",
    ]
    for line in expected:
        print(f"looking for {line}")
        assert re.search(rf"^{re.escape(line)}", text, re.M), line


def test_runs_in_netlist():
    # s: TopMetal1 36 x 3 um on both sides, 18 mOhm/sq * 12 = 0.216 ohm and 23.141 pH
    section = coils.run_section("s_p", "TopMetal1", 36.0, 3.0)
    runs = {**coils.load_runs(), "s_p": (section,), "s_n": (section,)}
    source = coils.subckt_text("source_coil", coils.SOURCE_PORTS,
                               coils.source_netlist(coils.GEOMETRY["source_coil"], runs), [])
    print(source)
    assert "Rrun_s1 s run_s1_l r={0.216*coil_metal_r} tc1=0.0038" in source
    assert "Lrun_s1 run_s1_l run_s1 23.141p" in source

