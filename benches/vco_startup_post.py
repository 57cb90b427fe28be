"""VCO start-up times from the tank envelope"""
import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from mistwine import oscillation, rf  # noqa: E402

FRACTION = 0.9
TAIL_CYCLES = 10
SETTLED_TOLERANCE = 0.03

# The tail's bias settles over tens of ns after the tank has grown, so the swing at the end is
# also held against the swing this long before the end
LOOKBACK_S = 25e-9
DRIFT_TOLERANCE = 0.02

# Least settled swing that counts as oscillation; the noise seed alone stays near a millivolt
MIN_SWING_V = 0.2

# Window for the swing at the end of a run
END_WINDOW_S = 5e-9


class BenchError(RuntimeError):
    pass


def read_columns(path, count):
    """Time and count - 1 waveforms from a wrdata file with vector names, time rising."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing, so the deck's run did not finish")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError as error:
        raise BenchError(f"{path.name} is garbled: {error}") from error
    if data.ndim != 2 or data.shape[1] != count or data.shape[0] < 2:
        raise BenchError(f"{path.name} does not hold {('two', 'three')[count - 2]} columns of samples")
    try:
        return rf.rising_samples(*data.T, where=path.name)
    except ValueError as error:
        raise BenchError(str(error)) from error


def read_tank(path):
    """Time and differential tank voltage from a wrdata file with vector names."""
    return read_columns(path, 2)


def startup_time(time, tank, start):
    """Time from start until the envelope stays at 90% of its settled peak to peak."""
    ends, swings = oscillation.envelope(time, tank, start=start)
    if swings.size < 2 * TAIL_CYCLES:
        raise BenchError(f"only {swings.size} cycles after {start * 1e9:.1f} ns, the tank did not "
                         f"start")
    final = oscillation.settled_value(swings, TAIL_CYCLES)
    if final < MIN_SWING_V:
        raise BenchError(f"the tank settles at {final * 1e3:.2f} mV peak to peak, below "
                         f"{MIN_SWING_V:g} V, so it does not oscillate")
    before = float(swings[-2 * TAIL_CYCLES:-TAIL_CYCLES].mean())
    if abs(final - before) > SETTLED_TOLERANCE * final:
        raise BenchError(f"the envelope still moves by {abs(final - before) / final:.1%} over the "
                         f"last {2 * TAIL_CYCLES} cycles, so the run is too short to settle")
    earlier = ends <= ends[-1] - LOOKBACK_S
    if np.count_nonzero(earlier) < TAIL_CYCLES:
        raise BenchError(f"the envelope holds under {TAIL_CYCLES} cycles {LOOKBACK_S * 1e9:g} ns "
                         f"before its end, so the run is too short to settle")
    drift = abs(final - float(swings[earlier][-TAIL_CYCLES:].mean())) / final
    if drift > DRIFT_TOLERANCE:
        raise BenchError(f"the envelope still moves by {drift:.1%} over the last "
                         f"{LOOKBACK_S * 1e9:g} ns, so the run is too short to settle")
    settled = oscillation.settle_time(ends, swings, FRACTION, final=final)
    return settled - start, final


def end_swing(time, tank, window=END_WINDOW_S):
    """Peak to peak of the tank over the last window of the run, oscillating or not."""
    last = time >= time[-1] - window
    if time[-1] - time[0] < window or np.count_nonzero(last) < 2:
        raise BenchError(f"the run is shorter than the {window * 1e9:g} ns end window")
    return float(tank[last].max() - tank[last].min())


def lo_swing(path, window=END_WINDOW_S):
    """Least peak to peak of either LO side over the whole cycles of the last window of the run."""
    path = pathlib.Path(path)
    time, lo_p, lo_n = read_columns(path, 3)
    if time[-1] - time[0] < window:
        raise BenchError(f"{path.name} is shorter than the {window * 1e9:g} ns end window")
    last = [(time[-1] - window, time[-1])]
    return float(min(oscillation.step_swings(time, lo_p, last)[0],
                     oscillation.step_swings(time, lo_n, last)[0]))


def start_time(log_text):
    """Instant that the deck printed as the start of the count, in seconds."""
    match = re.search(r"^start_ns\s*=\s*(\S+)", log_text, re.M)
    if not match:
        raise BenchError("run.log holds no start_ns")
    return float(match.group(1)) * 1e-9


def main(arguments):
    if len(arguments) not in (2, 3) or arguments[2:] not in ([], ["--lo"]):
        raise BenchError("usage: vco_startup_post.py DATA_STEM FIGURE [--lo]")
    stem, figure = arguments[:2]
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    log = folder / "run.log"
    if not log.is_file():
        raise BenchError("run.log is missing")
    start = start_time(log.read_text())

    print(f"{stem}: tank envelope from {start * 1e9:g} ns")
    time, tank = read_tank(folder / f"{stem}.data")
    print(f"{stem}_end_pp_v = {end_swing(time, tank):.6g}")

    # A tank that never starts has no start-up time, so that figure is left out and its row fails
    try:
        delay, swing = startup_time(time, tank, start)
    except (BenchError, oscillation.OscillationError) as error:
        print(f"{stem}: no {figure}: {error}")
        return
    print(f"{figure} = {delay * 1e6:.4f}")
    print(f"{stem}_tank_pp_v = {swing:.4f}")

    # LO swing at the quad gates once settled, from the deck's second data file
    if arguments[2:] == ["--lo"]:
        print(f"{stem}_lo_swing_v = {lo_swing(folder / f'{stem}_lo.data'):.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, oscillation.OscillationError) as error:
        print(f"vco_startup: {error}", file=sys.stderr)
        sys.exit(1)
