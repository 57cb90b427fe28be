"""VCO band table from a run of each band"""
import os
import pathlib
import re
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import iip3_run  # noqa: E402
from iip3_run import BenchError  # noqa: E402
from mistwine import oscillation, rf  # noqa: E402

DECK = ROOT / "benches" / "vco_band.sp"
MACRO = ROOT / "circuits" / "mistwine_vco.spice"
KIT_MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SUPPLY_NETS = {"vss": "0", "0": "0", "gnd": "0"}

# Timing of each run (one band at one vtune end), handed to the deck
HOLD = 5e-9
PUSH = 0.1
BANDS = 8
ENDS = 2

# Part of each run left out while the tank settles from its initial condition
SETTLE = 2.5e-9

# Pins of mistwine_vco as the deck connects them
TOP_NETS = {"lo_p": "lo_p", "lo_n": "lo_n", "vtune": "vtune", "band2": "band2", "band1": "band1",
            "band0": "band0", "pd": "pd", "vdd": "vdd_die", "vss": "0"}


# Netlist reading

def subcircuits(text):
    """{name: (pins, body lines)} of every .subckt in text, names lowercased."""
    found, current = {}, None
    for line in iip3_run.logical_lines(text):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            pins = [field.lower() for field in fields[2:] if "=" not in field]
            current = (fields[1].lower(), pins, [])
        elif keyword == ".ends" and current:
            found[current[0]] = (current[1], current[2])
            current = None
        elif current and not keyword.startswith("."):
            current[2].append(line)
    return found


def instance(line):
    """(name, nodes, subcircuit) of an X line, or None for any other element."""
    fields = [field for field in line.split("$")[0].split() if field]
    if not fields or fields[0][0] not in "Xx":
        return None
    positional = [field.lower() for field in fields[1:] if "=" not in field]
    if len(positional) < 2:
        raise BenchError(f"instance line without nodes and a subcircuit: {line}")
    return fields[0].lower(), positional[:-1], positional[-1]


def node_path(prefix, node, mapping):
    """Hierarchical ngspice name of a node seen inside the instance at prefix."""
    if node in mapping:
        return mapping[node]
    if node in SUPPLY_NETS:
        return SUPPLY_NETS[node]
    return f"{prefix}.{node}"


def core_devices(cells, top="mistwine_vco", core="vco_core", dut="xdut"):
    """{device path: four terminal nets} of every kit MOS device inside vco_core, however deep."""
    if top not in cells or core not in cells:
        raise BenchError(f"the netlist defines no .subckt {top if top not in cells else core}")
    top_pins, top_body = cells[top]
    top_map = {pin: TOP_NETS[pin] for pin in top_pins}
    cores = [found for found in map(instance, top_body) if found and found[2] == core]
    if len(cores) != 1:
        raise BenchError(f"{top} holds {len(cores)} instances of {core}, not one")
    name, nodes, _ = cores[0]
    pins = cells[core][0]
    if len(nodes) != len(pins):
        raise BenchError(f"{name} connects {len(nodes)} nodes to the {len(pins)} pins of {core}")
    mapping = {pin: node_path(dut, node, top_map) for pin, node in zip(pins, nodes)}

    devices = {}

    def walk(prefix, cell, mapping):
        for line in cells[cell][1]:
            found = instance(line)
            if not found:
                continue
            child, nodes, model = found
            paths = [node_path(prefix, node, mapping) for node in nodes]
            if model in KIT_MOS:
                devices[f"{prefix}.{child}"] = paths[:4]
            elif model in cells:
                walk(f"{prefix}.{child}", model, dict(zip(cells[model][0], paths)))

    walk(f"{dut}.{name}", core, mapping)
    if not devices:
        raise BenchError(f"{core} holds no sg13_lv device")
    return devices


def tank_nets(cells, top="mistwine_vco", core="vco_core", dut="xdut"):
    """Hierarchical names of the nets on vco_core's tank_p and tank_n pins."""
    top_pins, top_body = cells[top]
    top_map = {pin: TOP_NETS[pin] for pin in top_pins}
    for found in map(instance, top_body):
        if found and found[2] == core:
            pins = dict(zip(cells[core][0], found[1]))
            return tuple(node_path(dut, pins[pin], top_map) for pin in ("tank_p", "tank_n"))
    raise BenchError(f"{top} holds no instance of {core}")


# Deck

def macro_text(netlist):
    """mistwine_vco and the blocks it includes, with vco_core taken from the sign-off netlist."""
    lines = []
    for line in MACRO.read_text().splitlines():
        found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if not found:
            lines.append(line)
            continue
        name = found.group(1).strip("\"'")
        if pathlib.Path(name).name == "vco_core.spice":
            lines.append(f".include {netlist}")
            continue
        for base in (MACRO.parent, ROOT):
            if (base / name).is_file():
                lines.append(f".include {base / name}")
                break
        else:
            raise BenchError(f"{MACRO.name} includes {name}, which is missing")
    return "\n".join(lines) + "\n"


def all_text(macro):
    """The macro's text with every file it includes, for reading subcircuits."""
    texts = [macro]
    for name in re.findall(r"^\s*\.include\s+(\S+)", macro, re.M | re.I):
        texts.append(pathlib.Path(name).read_text())
    return "\n".join(texts)


def stress_lines(devices):
    """Control lines that echo the peak voltage between each pair of a device's terminals."""
    lines = []
    for device, terminals in devices.items():
        waves = [f"v({node})" if node != "0" else "0" for node in terminals]
        for first in range(4):
            for second in range(first + 1, 4):
                if terminals[first] == terminals[second]:
                    continue
                lines.append(f"let pair = vecmax(abs({waves[first]} - {waves[second]}))")
                lines.append(f'echo "stress {device} $&pair"')
    return lines


def deck_text(header, macro, devices, tanks, params):
    body = iip3_run.bench_body(DECK, params).replace(".include circuits/mistwine_vco.spice", "")
    body = body.replace("xdut.tank_p", tanks[0]).replace("xdut.tank_n", tanks[1])
    nodes = sorted({node for terminals in devices.values() for node in terminals if node != "0"})

    # Save the core's terminals and echo the stress after each band's run
    extra_save = "save " + " ".join(f"v({node})" for node in nodes)
    body = re.sub(r"^save .*$", lambda match: match.group(0) + "\n" + extra_save, body, count=1, flags=re.M)
    body = re.sub(r"^(\s*)(tran .*)$", lambda match: match.group(0) + "\n"
                  + "\n".join(match.group(1) + line for line in stress_lines(devices)),
                  body, count=1, flags=re.M)
    return f"Mistwine VCO band table\n.include {header}\n{macro}\n{body}"


# Figures

def read_stress(log):
    text = pathlib.Path(log).read_text()
    found = re.findall(r"^stress (\S+) ([-+0-9.eE]+)\s*$", text, re.M)
    if not found:
        raise BenchError(f"{log} holds no stress figures")
    stress = {}
    for device, value in found:
        stress[device] = max(stress.get(device, 0.0), float(value))
    return stress


def band_files(run):
    """Data files of each band's runs at the two vtune ends in band order, and of the pushed runs."""
    return ([[run / f"vco_band_{band:03b}_vtune{end}.data" for end in range(ENDS)] for band in range(BANDS)],
            [run / f"vco_band_push_vtune{end}.data" for end in range(ENDS)])


def run_figures(paths):
    """Frequency, least LO swing of either side, tank common mode and supply current of each run."""
    rows = []
    window = [SETTLE, HOLD]
    for end, path in enumerate(paths):
        time_s, (tank, tank_cm, lo_p, lo_n, supply) = rf.read_wrdata_waves(
            path, ["tank", "tank_cm", "v(lo_p)", "v(lo_n)", "i_supply"])
        if time_s[-1] < HOLD * (1 - 1e-6):
            raise BenchError(f"{path.name} stops at {time_s[-1] * 1e9:.2f} ns, before {HOLD * 1e9:.1f} ns")
        try:
            inside = (time_s >= window[0]) & (time_s <= window[1])
            rows.append((oscillation.step_frequencies(time_s, tank, [window], level=0.0)[0],
                         min(oscillation.step_swings(time_s, lo_p, [window])[0],
                             oscillation.step_swings(time_s, lo_n, [window])[0]),
                         tank_cm[inside].mean(), supply[inside].mean()))
        except oscillation.OscillationError as error:
            raise BenchError(f"{path.name}, vtune {('low', 'high')[end]} ({window[0] * 1e9:.1f} to "
                             f"{window[1] * 1e9:.1f} ns): {error}") from error
    return np.array(rows)


def figures(run, vdd):
    bands, pushed = band_files(run)
    print(f"reading {len(bands) + 1} runs in {run}")
    rows = np.array([run_figures(path) for path in bands])
    push_rows = run_figures(pushed)
    vtune_low, vtune_high = 0.1, vdd - 0.1

    # Band table at the two vtune ends
    table = rows[:, :, 0]
    print("band  vtune low (GHz)  vtune high (GHz)  Kvco (MHz/V)  LO swing (V pp)  tank cm (V)  power (mW)")
    kvcos = []
    for band, (low, high) in enumerate(table):
        kvco = oscillation.kvco((low, high), (vtune_low, vtune_high))
        kvcos.append(kvco)
        print(f"{band:4d}  {low / 1e9:15.4f}  {high / 1e9:16.4f}  {kvco / 1e6:12.1f}"
              f"  {rows[band, :, 1].min():15.3f}  {rows[band, :, 2].mean():11.4f}"
              f"  {rows[band, :, 3].max() * vdd * 1e3:10.3f}")
    overlaps = oscillation.band_overlaps(table)
    print("overlap of neighbouring bands: " + " ".join(f"{value:.2f}" for value in overlaps))

    # Pushing from band 0 at both vtune ends
    pushes = (push_rows[:, 0] - table[0]) / PUSH
    kvcos = np.array(kvcos)
    return {
        "f_low_ghz": table[-1].min() / 1e9,
        "f_high_ghz": table[0].max() / 1e9,
        "overlap_min": overlaps.min(),
        "lo_swing_min_v": rows[:, :, 1].min(),
        "kvco_min_mhz_per_v": kvcos[np.argmin(np.abs(kvcos))] / 1e6,
        "kvco_max_mhz_per_v": kvcos[np.argmax(np.abs(kvcos))] / 1e6,
        "pushing_mhz_per_v": pushes[np.argmax(np.abs(pushes))] / 1e6,
        "tank_cm_v": rows[:, :, 2].mean(),
        "power_mw": rows[:, :, 3].mean() * vdd * 1e3,
        "power_max_mw": rows[:, :, 3].max() * vdd * 1e3,
    }


def main():
    sys.stdout.reconfigure(line_buffering=True)
    try:
        header, netlist, run = iip3_run.signoff_paths()
        if "SIGNOFF_VDD" not in os.environ:
            raise BenchError("SIGNOFF_VDD is not set; run this through signoff")
        vdd = float(os.environ["SIGNOFF_VDD"])
        if not MACRO.is_file():
            raise BenchError(f"{MACRO} is missing")

        # Fold the core's parallel devices and find its terminals
        merged, count = iip3_run.merge_fingers(netlist.read_text())
        print(f"merged {iip3_run.count_mos(netlist.read_text())} MOS instances of {netlist.name} into {count}")
        (run / "vco_core_merged.spice").write_text(merged)
        macro = macro_text(run / "vco_core_merged.spice")
        cells = subcircuits(all_text(macro))
        devices = core_devices(cells)
        tanks = tank_nets(cells)
        print(f"stress on {len(devices)} devices of vco_core, tank on {tanks[0]} and {tanks[1]}")

        params = {"hold": HOLD, "push": PUSH}
        deck = run / "vco_band_run.sp"
        deck.write_text(deck_text(header, macro, devices, tanks, params))

        # Run every band and both vtune ends
        bands, pushed = band_files(run)
        for path in [path for paths in bands for path in paths] + pushed:
            path.unlink(missing_ok=True)
        print(f"running ngspice on {deck}")
        start = time.monotonic()
        iip3_run.run_ngspice(deck, pushed[-1], run / "ngspice.log")
        print(f"transient took {time.monotonic() - start:.0f} s")
        results = figures(run, vdd)

        # Report the worst device
        stress = read_stress(run / "ngspice.log")
        worst = max(stress, key=stress.get)
        print(f"largest stress on {worst}")
        results["stress_max_v"] = stress[worst]
    except (BenchError, OSError, ValueError) as error:
        print(f"vco_band_run: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
