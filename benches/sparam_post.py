"""S-parameter figures from the sparam bench."""
import os
import sys

import numpy as np

from mistwine import rf

F0 = 6e9


def read_network(run, name):
    """Network of one mode's wrdata file, written beside it as Touchstone."""
    data = os.path.join(run, f"{name}.data")
    print(f"reading {data}", file=sys.stderr)
    freqs, s4 = rf.read_wrdata_sparams(data, ports=4)
    touchstone = os.path.join(run, f"{name}.s4p")
    rf.write_touchstone(touchstone, freqs, s4)
    return rf.read_touchstone(touchstone)


def main():
    run = os.environ.get("SIGNOFF_DIR", ".")
    network = read_network(run, "sparam")
    network_low = read_network(run, "sparam_low")

    # Mixed-mode figures at 6 GHz
    modes = rf.mixed_mode(network)
    sdd, scc, scd = modes["sdd"], modes["scc"], modes["scd"]
    freqs = network.f
    s21_db = rf.s21_db_at(freqs, sdd[:, 1, 0], F0)
    s11_db = rf.s21_db_at(freqs, sdd[:, 0, 0], F0)
    s22_db = rf.s21_db_at(freqs, sdd[:, 1, 1], F0)
    s12_db = rf.s21_db_at(freqs, sdd[:, 0, 1], F0)
    scd21_db = rf.s21_db_at(freqs, scd[:, 1, 0], F0)
    scc21_db = rf.s21_db_at(freqs, scc[:, 1, 0], F0)

    # Stability over the band
    k_dm, delta_dm, f_dm = rf.least_k(freqs, sdd, 0.5e9, 20e9)
    k_cm, delta_cm, f_cm = rf.least_k(freqs, scc, 0.5e9, 20e9)

    # Output imbalance between the halves, differential drive
    s = network.s[np.argmin(abs(freqs - F0))]
    out_p = abs(s[2, 0] - s[2, 1])
    out_n = abs(s[3, 0] - s[3, 1])
    imbalance_db = 20 * np.log10(out_p / out_n) + 0.0

    # Low gain
    modes_low = rf.mixed_mode(network_low)
    freqs_low = network_low.f
    s21_low_db = rf.s21_db_at(freqs_low, modes_low["sdd"][:, 1, 0], F0)
    s11_low_db = rf.s21_db_at(freqs_low, modes_low["sdd"][:, 0, 0], F0)
    k_dm_low, _, _ = rf.least_k(freqs_low, modes_low["sdd"], 0.5e9, 20e9)
    k_cm_low, _, _ = rf.least_k(freqs_low, modes_low["scc"], 0.5e9, 20e9)

    print(f"s21_db = {s21_db:.4f}")
    print(f"s11_db = {s11_db:.4f}")
    print(f"s22_db = {s22_db:.4f}")
    print(f"k_dm_min = {k_dm:.4f}")
    print(f"delta_dm_at_k_min = {delta_dm:.4f}")
    print(f"k_dm_min_ghz = {f_dm / 1e9:.3f}")
    print(f"k_cm_min = {k_cm:.4f}")
    print(f"delta_cm_at_k_min = {delta_cm:.4f}")
    print(f"k_cm_min_ghz = {f_cm / 1e9:.3f}")
    print(f"imbalance_db = {imbalance_db:.4f}")
    print(f"s12_db = {s12_db:.4f}")
    print(f"scd21_db = {scd21_db:.4f}")
    print(f"scc21_db = {scc21_db:.4f}")
    print(f"s21_low_db = {s21_low_db:.4f}")
    print(f"s11_low_db = {s11_low_db:.4f}")
    print(f"k_dm_low_min = {k_dm_low:.4f}")
    print(f"k_cm_low_min = {k_cm_low:.4f}")
    print(f"step_db = {s21_db - s21_low_db:.4f}")


if __name__ == "__main__":
    main()
