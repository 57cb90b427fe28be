"""VCO tuning range from the two range runs"""
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from mistwine import oscillation  # noqa: E402
from vco_startup_post import BenchError, read_tank  # noqa: E402

# Frequency over the last 2 ns of each 6 ns run, after the start from the kick has settled
WINDOW = 2e-9
MIN_SWING_V = 0.2


def end_frequency(path):
    """Frequency and differential peak to peak over the run's last WINDOW."""
    time, tank = read_tank(path)
    start = time[-1] - WINDOW
    _, swings = oscillation.envelope(time, tank, start=start)
    swing = float(swings.mean())
    if swing < MIN_SWING_V:
        raise BenchError(f"{pathlib.Path(path).name}: the tank swings {swing * 1e3:.2f} mV peak to "
                         f"peak, so it does not oscillate")
    return oscillation.frequency(time, tank, start=start), swing


# Terminals of each core device, as the deck names the nets; vss is 0 V
DEVICES = {
    "pair": ["tank_p", "tank_n", "xcore.source"],
    "tail": ["xcore.source", "xcore.tail_gate", "vdd_die"],
    "varactor_p": ["vtune", "xcore.var_p", "vdd_die"],
    "varactor_n": ["vtune", "xcore.var_n", "vdd_die"],
    "switch_0": ["xcore.bank0_p", "xcore.bit0", "xcore.bank0_n", "vss"],
    "switch_1": ["xcore.bank1_p", "xcore.bit1", "xcore.bank1_n", "vss"],
    "switch_2": ["xcore.bank2_p", "xcore.bit2", "xcore.bank2_n", "vss"],
}


def read_nets(path):
    """Net waveforms from a wrdata file with vector names, by net name; vss added at 0 V."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name} is missing, so the deck's run did not finish")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path.name} holds no samples")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path.name} is garbled: {error}") from error
    if data.shape[1] != len(names):
        raise BenchError(f"{path.name} has {data.shape[1]} columns for {len(names)} names")
    nets = {}
    for name, column in zip(names[1:], data[:, 1:].T):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        nets[name] = column
    nets["vss"] = np.zeros(data.shape[0])
    return nets


def peak_stress(nets):
    """(largest voltage between two terminals of one core device, that device and its pair)."""
    worst = (-1.0, None, None)
    for device, terminals in DEVICES.items():
        missing = [name for name in terminals if name not in nets]
        if missing:
            raise BenchError(f"the run saved no {', '.join(missing)} for {device}")
        peak, pair = oscillation.peak_terminal_voltage({name: nets[name] for name in terminals})
        if peak > worst[0]:
            worst = (peak, device, pair)
    return worst


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    print("vco_range: band 0 at vtune 0.1 V")
    high, high_swing = end_frequency(folder / "vco_range_high.data")
    print("vco_range: band 7 at vtune vdd - 0.1 V")
    low, low_swing = end_frequency(folder / "vco_range_low.data")
    if not high > low:
        raise BenchError(f"band 0 runs at {high / 1e9:.3f} GHz, not above band 7 at "
                         f"{low / 1e9:.3f} GHz")
    print(f"f_high_ghz = {high / 1e9:.4f}")
    print(f"f_low_ghz = {low / 1e9:.4f}")
    print(f"tank_pp_high_v = {high_swing:.4f}")
    print(f"tank_pp_low_v = {low_swing:.4f}")

    print("vco_range: peak voltage between terminals of the core devices")
    stress = []
    for name in ("vco_range_high_nets.data", "vco_range_low_nets.data"):
        peak, device, pair = peak_stress(read_nets(folder / name))
        print(f"vco_range: {name}: {peak:.3f} V on {device}, {pair[0]} to {pair[1]}")
        stress.append(peak)
    print(f"stress_v = {max(stress):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, oscillation.OscillationError) as error:
        print(f"vco_range: {error}", file=sys.stderr)
        sys.exit(1)
