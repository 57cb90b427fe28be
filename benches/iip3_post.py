"""IIP3 from the two-tone run."""
import math
import os
import sys

from mistwine import rf

PIN_DBM = -35.0
F1 = 6.00e9
F2 = 6.05e9
WINDOW = (10e-9, 30e-9)
LOW_GAIN = "low_gain"


def figures(data, f1=F1, f2=F2, pin_dbm=PIN_DBM):
    """IIP3 and the gain into the mixer gates from a two-tone wrdata file."""
    # Read the coherent window
    print(f"reading {data}", file=sys.stderr)
    time, out_diff = rf.read_wrdata_wave(data)
    time, out_diff = rf.resample_uniform(time, out_diff, WINDOW[0], WINDOW[1], 10000)
    iip3 = rf.iip3_dbm(time, out_diff, f1, f2, pin_dbm)

    # Gain from the incident wave into the mixer gates
    incident = rf.incident_amplitude(pin_dbm, 100.0)
    fundamental = min(rf.tone_amplitudes(time, out_diff, (f1, f2)))
    gain_db = 20 * math.log10(fundamental / incident)
    return iip3, gain_db


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    iip3, gain_db = figures(os.path.join(run, "iip3.data"))
    iip3_low, gain_low_db = figures(os.path.join(run, LOW_GAIN, "iip3.data"))
    print(f"iip3_dbm = {iip3:.4f}")
    print(f"gain_mixer_db = {gain_db:.4f}")
    print(f"iip3_low_dbm = {iip3_low:.4f}")
    print(f"gain_mixer_low_db = {gain_low_db:.4f}")
    print(f"step_mixer_db = {gain_db - gain_low_db:.4f}")


if __name__ == "__main__":
    main()
