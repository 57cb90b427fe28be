"""VCO band bench: netlist reading and figures"""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "benches")]

import vco_band_run  # noqa: E402
from iip3_run import BenchError  # noqa: E402

NETLIST = """
.subckt switch a b gate vss
XMsw a gate b vss sg13_lv_nmos w=10u l=0.13u ng=5
XCa a vss cap_cmim w=5u l=5u
.ends switch
.subckt vco_core tank_p tank_n vtune band2 band1 band0 pd ibias vdd vss
XMpair_p tank_p tank_n source source sg13_lv_pmos w=10u l=0.13u
+ ng=4 rfmode=1
XMtail source ibias vdd vdd sg13_lv_pmos w=100u l=1u
Xbit0 tank_p tank_n band0 vss switch
.ends vco_core
.subckt mistwine_vco lo_p lo_n vtune band2 band1 band0 pd vdd vss
Xcoils t_p t_n vss vss tank_coils
Xcore t_p t_n vtune band2 band1 band0 pd bias vdd vss vco_core
.ends mistwine_vco
"""


# Netlist reading

def test_core_devices_map_every_terminal():
    cells = vco_band_run.subcircuits(NETLIST)
    devices = vco_band_run.core_devices(cells)
    assert devices == {
        "xdut.xcore.xmpair_p": ["xdut.t_p", "xdut.t_n", "xdut.xcore.source", "xdut.xcore.source"],
        "xdut.xcore.xmtail": ["xdut.xcore.source", "xdut.bias", "vdd_die", "vdd_die"],
        "xdut.xcore.xbit0.xmsw": ["xdut.t_p", "band0", "xdut.t_n", "0"],
    }
    assert vco_band_run.tank_nets(cells) == ("xdut.t_p", "xdut.t_n")


def test_missing_core_raises():
    cells = vco_band_run.subcircuits(NETLIST.replace("vco_core", "other_core"))
    with pytest.raises(BenchError, match="vco_core"):
        vco_band_run.core_devices(cells)


def test_stress_takes_the_worst_pair_in_either_order(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("stress xdut.xcore.xm1 1.20\nstress xdut.xcore.xm1 1.45\nstress xdut.xcore.xm2 0.9\n")
    assert vco_band_run.read_stress(log) == {"xdut.xcore.xm1": 1.45, "xdut.xcore.xm2": 0.9}
    log.write_text("stress xdut.xcore.xm1 1.45\nstress xdut.xcore.xm1 1.20\n")
    assert vco_band_run.read_stress(log) == {"xdut.xcore.xm1": 1.45}
    log.write_text("no figures here\n")
    with pytest.raises(BenchError):
        vco_band_run.read_stress(log)


# Figures from the band runs

def band_run(paths, freqs, swing=0.9, step=4e-12, supply=(1e-3, 1e-3)):
    time = np.arange(0.0, vco_band_run.HOLD + step / 2, step)
    for path, freq, current in zip(paths, freqs, supply):
        phase = 2 * np.pi * freq * time
        tank = 0.8 * np.sin(phase)
        lo_p = 0.6 + swing / 2 * np.sin(phase)
        lo_n = 0.6 - swing / 2 * np.sin(phase)
        columns = [time, tank, np.full_like(time, 0.01), lo_p, lo_n, np.full_like(time, current)]
        header = "time tank tank_cm v(lo_p) v(lo_n) i_supply"
        np.savetxt(path, np.column_stack(columns), header=header, comments="")


def write_runs(folder, swings=None):
    # Bands fall by 200 MHz and span 300 MHz each, falling with vtune; band 0 draws the most
    bands, pushed = vco_band_run.band_files(folder)
    for band, paths in enumerate(bands):
        top = 7.0e9 - 200e6 * band
        supply = (1.5e-3, 1e-3) if band == 0 else (1e-3, 1e-3)
        band_run(paths, (top, top - 300e6), swing=(swings or {}).get(band, 0.9), supply=supply)
    band_run(pushed, (7.0e9 + 50e6, 6.7e9 + 50e6))
    return bands


def test_figures_of_a_known_band_table(tmp_path):
    write_runs(tmp_path, swings={5: 0.85})
    results = vco_band_run.figures(tmp_path, 1.2)
    assert results["f_high_ghz"] == pytest.approx(7.0, abs=1e-3)
    assert results["f_low_ghz"] == pytest.approx(7.0 - 1.4 - 0.3, abs=1e-3)
    assert results["overlap_min"] == pytest.approx(1 / 3, abs=0.01)
    assert results["kvco_max_mhz_per_v"] == pytest.approx(-300.0, rel=0.01)
    assert results["pushing_mhz_per_v"] == pytest.approx(500.0, rel=0.02)
    assert results["lo_swing_min_v"] == pytest.approx(0.85, rel=0.01)
    assert results["tank_cm_v"] == pytest.approx(0.01)
    assert results["power_mw"] == pytest.approx(1.2 * (1 + 0.5 / 16))
    assert results["power_max_mw"] == pytest.approx(1.8)


def test_figures_of_a_missing_or_short_run_raise(tmp_path):
    bands = write_runs(tmp_path)
    bands[3][1].unlink()
    with pytest.raises(FileNotFoundError):
        vco_band_run.figures(tmp_path, 1.2)
    band_run(bands[3], (6.4e9, 6.1e9), step=4e-12)
    table = np.loadtxt(bands[3][1], skiprows=1)
    np.savetxt(bands[3][1], table[: len(table) // 2], header="time tank tank_cm v(lo_p) v(lo_n) i_supply",
               comments="")
    with pytest.raises(BenchError, match="stops at 2.50 ns"):
        vco_band_run.figures(tmp_path, 1.2)


def test_a_run_without_oscillation_names_its_band(tmp_path):
    bands = write_runs(tmp_path)
    table = np.loadtxt(bands[4][1], skiprows=1)
    table[:, 1] = 0.0
    np.savetxt(bands[4][1], table, header="time tank tank_cm v(lo_p) v(lo_n) i_supply", comments="")
    with pytest.raises(BenchError, match="vco_band_100_vtune1.data, vtune high"):
        vco_band_run.figures(tmp_path, 1.2)
