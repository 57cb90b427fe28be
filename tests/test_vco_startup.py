"""Start-up measurement of the VCO start-up bench"""
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import vco_startup_post as post  # noqa: E402

FREQUENCY = 5e9
STEP = 2e-12


def growing_tank(start, rise, stop, amplitude=0.8):
    """A tone that is flat before start and grows linearly to full amplitude over rise."""
    time = np.arange(0.0, stop, STEP)
    scale = np.clip((time - start) / rise, 0.0, 1.0)
    return time, amplitude * scale * np.sin(2 * np.pi * FREQUENCY * time)


def write_tank(path, time, tank):
    np.savetxt(path, np.column_stack([time, tank]), header="time tank", comments="")


def test_linear_growth_gives_the_ninety_percent_point():
    print("start-up of a tone that grows from 10 ns over 20 ns")
    time, tank = growing_tank(10e-9, 20e-9, 60e-9)
    delay, swing = post.startup_time(time, tank, 5e-9)
    # 90% is reached 18 ns into the rise, 23 ns after the start; one cycle is 0.2 ns
    assert delay == pytest.approx(23e-9, abs=0.3e-9)
    assert swing == pytest.approx(1.6, rel=0.01)


def test_start_instant_is_subtracted():
    print("the same tone measured from two start instants")
    time, tank = growing_tank(10e-9, 20e-9, 60e-9)
    early, _ = post.startup_time(time, tank, 2e-9)
    late, _ = post.startup_time(time, tank, 8e-9)
    assert early - late == pytest.approx(6e-9, abs=1e-12)


def test_a_tank_that_never_starts_fails():
    print("a tank that stays at its operating point")
    time = np.arange(0.0, 60e-9, STEP)
    tank = 1e-6 * np.sin(2 * np.pi * FREQUENCY * time) + 1e-9 * (time > 30e-9)
    with pytest.raises((post.BenchError, post.oscillation.OscillationError)):
        post.startup_time(time, tank, 5e-9)


def test_a_run_that_ends_while_growing_fails():
    print("a tone still growing at the end of the run")
    time, tank = growing_tank(10e-9, 60e-9, 60e-9)
    with pytest.raises(post.BenchError, match="too short"):
        post.startup_time(time, tank, 5e-9)


def test_a_run_that_ends_while_drifting_slowly_fails():
    print("a tone that grows from 90 ns and then creeps up with a 30 ns time constant")
    time = np.arange(0.0, 150e-9, STEP)
    # 5% short of its final swing at the end, so the last 20 cycles alone look settled
    scale = np.clip((time - 90e-9) / 10e-9, 0.0, 1.0) * (1 - 0.25 * np.exp(-(time - 100e-9) / 30e-9))
    tank = 0.8 * scale * np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(post.BenchError, match="too short"):
        post.startup_time(time, tank, 5e-9)


def test_missing_and_garbled_files_fail(tmp_path):
    print("missing and garbled envelope files")
    with pytest.raises(post.BenchError, match="missing"):
        post.read_tank(tmp_path / "none.data")
    garbled = tmp_path / "garbled.data"
    garbled.write_text("time tank\n0 0.1\n1e-12 nonsense\n")
    with pytest.raises(post.BenchError, match="garbled"):
        post.read_tank(garbled)
    one_column = tmp_path / "one.data"
    one_column.write_text("time\n0\n1e-12\n2e-12\n")
    with pytest.raises(post.BenchError, match="two columns"):
        post.read_tank(one_column)


def test_file_round_trip(tmp_path):
    print("envelope file written and read back")
    time, tank = growing_tank(10e-9, 20e-9, 60e-9)
    path = tmp_path / "tank.data"
    write_tank(path, time, tank)
    read_time, read_tank = post.read_tank(path)
    assert np.allclose(read_time, time) and np.allclose(read_tank, tank)


def test_start_instant_is_read_from_the_log():
    print("start instant from the deck's log")
    assert post.start_time("x = 1\nstart_ns = 2.0\n") == pytest.approx(2e-9)
    with pytest.raises(post.BenchError):
        post.start_time("power_mw = 4.1\n")


def test_whole_run_from_a_folder(tmp_path, monkeypatch, capsys):
    print("figure printed from a run folder")
    time, tank = growing_tank(10e-9, 20e-9, 60e-9)
    write_tank(tmp_path / "vco_ramp.data", time, tank)
    (tmp_path / "run.log").write_text("start_ns = 5\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main(["vco_ramp", "ramp_start_us"])
    printed = capsys.readouterr().out
    value = float(printed.split("ramp_start_us = ")[1].split()[0])
    assert value == pytest.approx(0.023, abs=0.0003)
    (tmp_path / "run.log").write_text("power_mw = 4\n")
    with pytest.raises(post.BenchError):
        post.main(["vco_ramp", "ramp_start_us"])


def test_lo_swing_takes_the_smaller_side_at_the_end(tmp_path):
    print("LO swing of two sides, 1.0 and 0.9 V peak to peak at the end")
    time, tank = growing_tank(10e-9, 20e-9, 60e-9, amplitude=0.5)
    path = tmp_path / "vco_startup_lo.data"
    np.savetxt(path, np.column_stack([time, 0.6 + tank, 0.6 - 0.9 * tank]), header="time v(lo_p) v(lo_n)",
               comments="")
    assert post.lo_swing(path) == pytest.approx(0.9, rel=0.01)
    np.savetxt(path, np.column_stack([time, tank]), header="time v(lo_p)", comments="")
    with pytest.raises(post.BenchError, match="three columns"):
        post.lo_swing(path)
    with pytest.raises(post.BenchError, match="missing"):
        post.lo_swing(tmp_path / "nothing.data")


def test_repeated_time_points_in_the_tank_file_are_left_out(tmp_path):
    print("a growing tone with one time point printed three times")
    time, tank = growing_tank(10e-9, 20e-9, 60e-9)
    time = np.insert(time, 5000, [time[5000]] * 2)
    tank = np.insert(tank, 5000, [tank[5000]] * 2)
    write_tank(tmp_path / "vco_startup.data", time, tank)
    read_time, read_tank = post.read_tank(tmp_path / "vco_startup.data")
    assert np.all(np.diff(read_time) > 0) and read_time.size == time.size - 2
    delay, _ = post.startup_time(read_time, read_tank, 5e-9)
    assert delay == pytest.approx(23e-9, abs=0.3e-9)


def test_end_swing_of_a_running_and_a_dead_tank():
    print("swing over the last 5 ns of a running and of a dead tank")
    time, tank = growing_tank(10e-9, 20e-9, 60e-9)
    assert post.end_swing(time, tank) == pytest.approx(1.6, rel=0.01)
    assert post.end_swing(time, 1e-4 * tank) == pytest.approx(1.6e-4, rel=0.01)
    with pytest.raises(post.BenchError, match="shorter"):
        post.end_swing(time[time < 3e-9], tank[time < 3e-9])


def test_dead_tank_prints_its_swing_and_no_start_up(tmp_path, monkeypatch, capsys):
    print("a dead tank gives its end swing and leaves the start-up figure out")
    time = np.arange(0.0, 60e-9, STEP)
    tank = 1e-4 * np.sin(2 * np.pi * FREQUENCY * time)
    write_tank(tmp_path / "vco_startup.data", time, tank)
    (tmp_path / "run.log").write_text("start_ns = 2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.main(["vco_startup", "pd_start_us"])
    printed = capsys.readouterr().out
    assert float(printed.split("vco_startup_end_pp_v = ")[1].split()[0]) == pytest.approx(2e-4, rel=0.01)
    assert "pd_start_us =" not in printed
