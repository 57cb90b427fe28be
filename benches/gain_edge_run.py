"""gain_low edges under a 6 GHz tone, parallel fingers merged"""
import math
import os
import pathlib
import re
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import iip3_run  # noqa: E402
from iip3_run import BenchError  # noqa: E402
from mistwine import rf  # noqa: E402

DECK = ROOT / "benches" / "gain_edge.sp"
VCAS = "xdut.xcore.xcas.vcas"

# Timing in 6 GHz periods, handed to the deck
TONE = 6e9
PERIODS_BEFORE = 120
PERIODS_HELD = 720
STEPS_PER_PERIOD = 64

# Windows in periods: the reference before each edge and the settled end of each mode
PERIODS_REFERENCE = 60
TOLERANCE_DB = 0.5


def vcas_probe(netlist_text):
    """vcas as the deck must name it: hierarchical in the schematic, flat (xcas_vcas) once extracted."""
    match = re.search(r"^\.subckt\s+lna_core\b(.*?)^\.ends", netlist_text, re.M | re.S | re.I)
    if not match:
        raise BenchError("the netlist holds no .subckt lna_core")
    body = match.group(1)
    if re.search(r"(?<![\w/])xcas_vcas(?![\w/])", body, re.I):
        return "xdut.xcore.xcas_vcas"
    if re.search(r"^\s*xcas\s.*\bcascode\s*$", body, re.M | re.I):
        return VCAS
    raise BenchError("lna_core has neither a cascode instance xcas nor a net xcas_vcas")


def figures(data, vdd):
    """The edge figures from the deck's waveforms."""
    period = 1.0 / TONE
    edge_low = PERIODS_BEFORE * period
    edge_high = (PERIODS_BEFORE + PERIODS_HELD) * period
    stop = (PERIODS_BEFORE + 2 * PERIODS_HELD) * period
    window = PERIODS_REFERENCE * period

    print(f"reading {data}")
    time_s, (out_diff, i_m1, vcas, i_supply) = rf.read_wrdata_waves(
        data, ["out_diff", "i_m1", "vcas", "i_supply"])

    # Take the tone amplitude and the bias waveforms period by period
    ends, amplitude = rf.tone_envelope(time_s, out_diff, TONE, 0.0, stop)
    current = rf.period_means(time_s, i_m1, TONE, 0.0, stop)[1]
    vcas = rf.period_means(time_s, vcas, TONE, 0.0, stop)[1]
    supply = rf.period_means(time_s, i_supply, TONE, 0.0, stop)[1]

    def settled_before(edge):
        return (ends > edge - window) & (ends <= edge)

    def between(start, end):
        return (ends > start) & (ends <= end)

    high, low, high_again = settled_before(edge_low), settled_before(edge_high), settled_before(stop)

    # Settling of the tone after each edge
    first_mode = between(0.0, edge_high)
    settle_low = rf.settling_time(ends[first_mode], amplitude[first_mode], edge_low,
                                  amplitude[low].mean(), TOLERANCE_DB)
    settle_high = rf.settling_time(ends, amplitude, edge_high, amplitude[high_again].mean(), TOLERANCE_DB)
    print(f"tone into the mixer gates {20 * math.log10(amplitude[high].mean() / amplitude[low].mean()):.2f} dB "
          "lower in low gain")

    # Compare M1's current with its value before each edge and keep the worse edge
    current_high, current_low = current[high].mean(), current[low].mean()
    edge, deviation = rf.worst({
        "rising edge": abs(rf.peak_deviation(current[between(edge_low, edge_high)], current_high)),
        "falling edge": abs(rf.peak_deviation(current[between(edge_high, stop)], current_low)),
    }, "max")
    print(f"M1 current {current_high * 1e3:.4f} mA in high gain, {current_low * 1e3:.4f} mA in low gain, "
          f"worst deviation on the {edge}")

    # Measure vcas from its value before the first edge
    vcas_before = vcas[high].mean()
    vcas_move = abs(rf.peak_deviation(vcas[ends > edge_low], vcas_before)) * vcas_before

    return {
        "settle_low_ns": settle_low * 1e9,
        "settle_high_ns": settle_high * 1e9,
        "i_m1_peak_pct": 100.0 * deviation,
        "i_m1_step_pct": 100.0 * abs(current_low - current_high) / current_high,
        "vcas_mv": vcas_move * 1e3,
        "power_step_mw": vdd * (supply[low].mean() - supply[high].mean()) * 1e3,
    }


def main():
    sys.stdout.reconfigure(line_buffering=True)
    try:
        header, netlist, run = iip3_run.signoff_paths()
        if "SIGNOFF_VDD" not in os.environ:
            raise BenchError("SIGNOFF_VDD is not set; run this through signoff")
        vdd = float(os.environ["SIGNOFF_VDD"])
        includes = iip3_run.fold_core(header, netlist, run)
        params = {"tone": TONE, "periods_before": PERIODS_BEFORE, "periods_held": PERIODS_HELD,
                  "steps_per_period": STEPS_PER_PERIOD}
        body = iip3_run.bench_body(DECK, params).replace(VCAS, vcas_probe(netlist.read_text()))
        deck = run / "gain_edge_run.sp"
        deck.write_text("Mistwine gain_low edges under a 6 GHz tone\n" + includes + body)

        # Run both edges in one transient
        print(f"running ngspice on {deck}")
        start = time.monotonic()
        iip3_run.run_ngspice(deck, run / "gain_edge.data", run / "ngspice.log")
        print(f"transient took {time.monotonic() - start:.0f} s")
        results = figures(run / "gain_edge.data", vdd)
    except (BenchError, OSError, ValueError) as error:
        print(f"gain_edge_run: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
