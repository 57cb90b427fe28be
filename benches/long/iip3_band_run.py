"""Two-tone IIP3 across the band on the extracted core"""
import pathlib
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import iip3_post  # noqa: E402
import iip3_run  # noqa: E402
from iip3_run import BenchError  # noqa: E402

DECK = ROOT / "benches" / "long" / "iip3_band.sp"
PIN_DBM = -35.0

# Tone pairs 50 MHz apart, so 20 ns is one beat period and every tone and IM3 product lies on a bin
PAIRS = [(5.50e9, 5.55e9), (6.00e9, 6.05e9), (6.50e9, 6.55e9)]


def main():
    sys.stdout.reconfigure(line_buffering=True)
    results = []
    try:
        header, netlist, run = iip3_run.signoff_paths()
        includes = iip3_run.fold_core(header, netlist, run)
        for f1, f2 in PAIRS:
            label = f"{f1 / 1e9:.2f}".replace(".", "p")
            folder = run / f"tones_{label}ghz"
            folder.mkdir(exist_ok=True)

            # Run one tone pair in its own folder
            deck = folder / "iip3_band_run.sp"
            deck.write_text("Mistwine two-tone IIP3 into the mixer gates across the band, extracted core\n"
                            + includes
                            + iip3_run.bench_body(DECK, {"pin_dbm": PIN_DBM, "f1": f1, "f2": f2}))
            start = time.monotonic()
            iip3_run.run_ngspice(deck, folder / "iip3.data", folder / "ngspice.log")

            # Take IIP3 and gain from the coherent window
            iip3, gain = iip3_post.figures(folder / "iip3.data", f1, f2, PIN_DBM)
            print(f"{f1 / 1e9:.2f} and {f2 / 1e9:.2f} GHz: IIP3 {iip3:.2f} dBm, gain {gain:.2f} dB "
                  f"({time.monotonic() - start:.0f} s)")
            results.append((label, iip3, gain))
    except (BenchError, OSError, ValueError) as error:
        print(f"iip3_band_run: {error}", file=sys.stderr)
        return 1

    for label, iip3, gain in results:
        print(f"iip3_{label}ghz_dbm = {iip3:.4f}")
        print(f"gain_mixer_{label}ghz_db = {gain:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
