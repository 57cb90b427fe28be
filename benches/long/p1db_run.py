"""Input power sweep for P1dB on the extracted core"""
import math
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import iip3_run  # noqa: E402
from iip3_run import BenchError  # noqa: E402
from mistwine import rf  # noqa: E402

DECK = ROOT / "benches" / "long" / "p1db.sp"
TONE = 6.00e9
WINDOW = (10e-9, 30e-9)
POWERS_DBM = list(range(-40, -24, 2)) + list(range(-24, -9))


def gain_db(data, pin_dbm):
    """Gain from the incident wave into the mixer gates at the tone."""
    time_s, out_diff = rf.read_wrdata_wave(data)
    time_s, out_diff = rf.resample_uniform(time_s, out_diff, WINDOW[0], WINDOW[1], 10000)
    (fundamental,) = rf.tone_amplitudes(time_s, out_diff, (TONE,))
    return 20 * math.log10(fundamental / rf.incident_amplitude(pin_dbm, 100.0))


def sweep(includes, run):
    gains = []
    table = run / "gain.csv"
    table.write_text("pin_dbm,gain_db\n")
    for pin in POWERS_DBM:
        folder = run / f"pin_{pin}dbm"
        folder.mkdir(exist_ok=True)

        # Run one power in its own folder
        deck = folder / "p1db_run.sp"
        deck.write_text("Mistwine single-tone compression into the mixer gates, extracted core\n"
                        + includes + iip3_run.bench_body(DECK, {"pin_dbm": pin}))
        start = time.monotonic()
        iip3_run.run_ngspice(deck, folder / "p1db.data", folder / "ngspice.log")

        # Read the gain from the coherent window
        gain = gain_db(folder / "p1db.data", pin)
        gains.append(gain)
        with table.open("a") as stream:
            stream.write(f"{pin},{gain:.5f}\n")
        print(f"{pin:+d} dBm: gain {gain:.3f} dB ({time.monotonic() - start:.0f} s)")
    return gains


def main():
    sys.stdout.reconfigure(line_buffering=True)
    try:
        header, netlist, run = iip3_run.signoff_paths()
        includes = iip3_run.fold_core(header, netlist, run)
        gains = sweep(includes, run)
    except (BenchError, OSError, ValueError) as error:
        print(f"p1db_run: {error}", file=sys.stderr)
        return 1

    # Find the 1 dB point
    try:
        p1db, small = rf.p1db_dbm(POWERS_DBM, gains)
    except ValueError as error:
        print(f"p1db_run: no P1dB: {error}", file=sys.stderr)
        return 1
    print(f"gain_small_signal_db = {small:.4f}")
    print(f"p1db_dbm = {p1db:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
