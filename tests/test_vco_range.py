"""Tuning range measurement of the VCO range bench"""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import vco_range_post as post  # noqa: E402
from vco_startup_post import BenchError  # noqa: E402

STEP = 2e-12


def write_tone(path, frequency, amplitude, stop=6e-9):
    time = np.arange(0.0, stop, STEP)
    tank = amplitude * np.sin(2 * np.pi * frequency * time)
    np.savetxt(path, np.column_stack([time, tank]), header="time tank", comments="")


def test_known_tone(tmp_path):
    print("frequency and swing of a 5.2 GHz tone")
    write_tone(tmp_path / "tone.data", 5.2e9, 0.6)
    frequency, swing = post.end_frequency(tmp_path / "tone.data")
    assert frequency == pytest.approx(5.2e9, rel=1e-3)
    assert swing == pytest.approx(1.2, rel=0.01)


def write_nets(path, tank_peak, source=0.6, vdd=1.2):
    """Every net that the stress check reads, the tank swinging tank_peak a side."""
    time = np.arange(0.0, 1e-9, STEP)
    wave = tank_peak * np.sin(2 * np.pi * 6e9 * time)
    nets = {name: np.zeros_like(time) for terminals in post.DEVICES.values() for name in terminals}
    nets.update({"tank_p": wave, "tank_n": -wave, "xcore.source": source + 0 * time,
                 "vdd_die": vdd + 0 * time, "xcore.tail_gate": vdd - 0.6 + 0 * time,
                 "vtune": 0.6 + 0 * time, "xcore.var_p": 0.4 + 0 * time,
                 "xcore.var_n": 0.4 + 0 * time})
    nets.pop("vss")
    names = list(nets)
    header = "time " + " ".join(f"v({name})" for name in names)
    np.savetxt(path, np.column_stack([time] + [nets[name] for name in names]), header=header,
               comments="")


def test_stress_picks_the_worst_pair(tmp_path):
    print("stress on the pair, larger in the second file than in the first")
    write_nets(tmp_path / "small.data", 0.3)
    write_nets(tmp_path / "large.data", 0.7)
    small, device, pair = post.peak_stress(post.read_nets(tmp_path / "small.data"))
    large, _, _ = post.peak_stress(post.read_nets(tmp_path / "large.data"))
    # Large: tank_p against tank_n, 1.4 V. Small: a tank node at -0.3 V against the source at 0.6 V.
    assert large == pytest.approx(1.4, abs=0.01)
    assert small == pytest.approx(0.9, abs=0.01) and device == "pair"
    assert "xcore.source" in pair and ({"tank_p", "tank_n"} & set(pair))


def test_stress_needs_every_net(tmp_path):
    print("a nets file without the varactor gates")
    path = tmp_path / "nets.data"
    time = np.arange(0.0, 1e-10, STEP)
    np.savetxt(path, np.column_stack([time, time]), header="time v(tank_p)", comments="")
    with pytest.raises(BenchError, match="saved no"):
        post.peak_stress(post.read_nets(path))
    path.write_text("time v(tank_p)\n0 0.1\n")
    with pytest.raises(BenchError, match="no samples"):
        post.read_nets(path)


def test_both_runs_in_order(tmp_path, monkeypatch, capsys):
    print("band 0 above band 7 prints both figures")
    write_tone(tmp_path / "vco_range_high.data", 6.9e9, 0.6)
    write_tone(tmp_path / "vco_range_low.data", 5.1e9, 0.4)
    write_nets(tmp_path / "vco_range_high_nets.data", 0.7)
    write_nets(tmp_path / "vco_range_low_nets.data", 0.4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main()
    printed = capsys.readouterr().out
    assert "f_high_ghz = 6.9" in printed and "f_low_ghz = 5.1" in printed
    assert float(printed.split("stress_v = ")[1].split()[0]) == pytest.approx(1.4, abs=0.01)


def test_swapped_runs_fail(tmp_path, monkeypatch):
    print("band 0 below band 7 fails")
    write_tone(tmp_path / "vco_range_high.data", 5.1e9, 0.6)
    write_tone(tmp_path / "vco_range_low.data", 6.9e9, 0.4)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BenchError, match="not above"):
        post.main()


def test_dead_tank_and_missing_run_fail(tmp_path, monkeypatch):
    print("a tank at the microvolt level, and a missing run")
    write_tone(tmp_path / "dead.data", 6e9, 1e-6)
    with pytest.raises(BenchError, match="does not oscillate"):
        post.end_frequency(tmp_path / "dead.data")
    write_tone(tmp_path / "vco_range_high.data", 6.9e9, 0.6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(BenchError, match="missing"):
        post.main()
