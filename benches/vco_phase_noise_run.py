"""VCO phase noise at 1 MHz, an estimate from the impulse sensitivity function"""
import math
import pathlib
import re
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from iip3_run import BenchError, logical_lines, signoff_paths  # noqa: E402
from mistwine import oscillation, phase_noise, rf  # noqa: E402
from mistwine.oscillation import OscillationError  # noqa: E402
from mistwine.phase_noise import PhaseNoiseError  # noqa: E402

DECK = ROOT / "benches" / "vco_phase_noise.sp"
MACRO = ROOT / "circuits" / "mistwine_vco.spice"
COILS = ROOT / "circuits" / "coils.spice"
TANK = ("xkicked.xdut.tank_p", "xkicked.xdut.tank_n")
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}

OFFSET_HZ = 1e6
CHARGE_SHARE = 0.01
NOISE_PHASES = 32

# Injections, handed to the deck: cycles before the first and between each
LEAD_CYCLES = 20
GAP_CYCLES = 20
INJECTIONS = 16

# Short run from rest: cycles run, and the settled cycles kept at its end
PRE_CYCLES = 40
PRE_KEPT = 12


# Netlist reading

def project_text(path, seen=None):
    """A netlist file with its .include files spliced in, apart from the kit's."""
    seen = set() if seen is None else seen
    path = pathlib.Path(path).resolve()
    if path in seen:
        return ""
    seen.add(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
        if found:
            included = pathlib.Path(found.group(1).strip("'\""))
            if not included.is_absolute():
                included = path.parent / included
            if str(included).startswith(str(ROOT)) or included.parent == path.parent:
                lines.append(project_text(included, seen))
                continue
        lines.append(line)
    return "\n".join(lines)


def subckts(text):
    """{name: (ports, element lines)} of every .subckt in text."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif key == ".ends":
            current = None
        elif current and not key.startswith("."):
            found[current][1].append([w.lower() for w in words])
    return found


def device_nodes(definitions, name, prefix, nets):
    """Hierarchical names of the nets that touch a MOS device, below the instance prefix of name."""
    ports, elements = definitions[name]
    touched = set()

    def net(local):
        if local in nets:
            return nets[local]
        return "0" if local in ("0", "gnd") else f"{prefix}.{local}"

    for words in elements:
        if words[0][0] != "x":
            continue
        positional = [w for w in words[1:] if "=" not in w]
        model, pins = positional[-1], positional[:-1]
        if model in definitions:
            inner = dict(zip(definitions[model][0], (net(pin) for pin in pins)))
            touched |= device_nodes(definitions, model, f"{prefix}.{words[0]}", inner)
        elif model in MOS_MODELS:
            touched |= {net(pin) for pin in pins}
    return touched - {"0"}


# Decks

def includes(header, netlist, run):
    """The deck's includes: models, the cells that signoff hands over, and the macro around them."""
    defined = subckts(project_text(netlist))
    lines = [f".include {header}", f".include {netlist}"]
    if "mistwine_vco" not in defined:
        macro = []
        for line in MACRO.read_text().splitlines():
            found = re.match(r"\s*\.include\s+(\S+)", line, re.I)
            if found:
                target = (MACRO.parent / found.group(1)).resolve()
                if set(subckts(project_text(target))) <= set(defined):
                    continue
                line = f".include {target}"
            macro.append(line)
        (run / "macro.spice").write_text("\n".join(macro) + "\n")
        lines.append(f".include {run / 'macro.spice'}")
    lines.append(f".include {ROOT / 'benches' / 'mixer_quad.spice'}")
    return "\n".join(lines) + "\n"


def bench_parts(params):
    """The deck's body split after the fixture, with the .param lines named in params set anew."""
    params = dict(params)
    head, tail, inside_tail = [], [], False
    for line in DECK.read_text().splitlines()[1:]:
        if re.match(r"\s*\.include\s+circuits/mistwine_vco\.spice", line):
            continue
        if re.match(r"\s*\.param\s+coil_metal_r\s*=", line):
            continue
        found = re.fullmatch(r"\s*\.param\s+(\w+)\s*=\s*\S+\s*", line)
        if found and found.group(1) in params:
            line = f".param {found.group(1)}={params.pop(found.group(1))}"
        line = line.replace(".include benches/", f".include {ROOT / 'benches'}/")
        if re.match(r"\s*\.include\s+\S*mixer_quad", line):
            continue
        (tail if inside_tail else head).append(line)
        if re.match(r"\s*\.ends\s+vco_fixture", line):
            inside_tail = True
    if params:
        raise BenchError(f"{DECK.name} sets no .param {', '.join(params)}")
    if not inside_tail:
        raise BenchError(f"{DECK.name} holds no .subckt vco_fixture")
    return "\n".join(head) + "\n", "\n".join(tail) + "\n"


def definitions_of(deck_includes, head):
    """The subcircuits of every project file that the deck includes, and of its own head."""
    paths = [path for path in re.findall(r"^\.include\s+(\S+)", deck_includes, re.M)
             if "/ngspice/models/" not in path]
    return subckts("\n".join(project_text(path) for path in paths) + "\n" + head)


def deck_line(tail, pattern, what):
    found = re.search(pattern, tail, re.M | re.I)
    if not found:
        raise BenchError(f"{DECK.name} holds no {what} after the fixture")
    return found.group(0)


def run_ngspice(deck, log):
    print(f"running ngspice on {deck.name}")
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0 or re.search(r"^\s*Error|aborted", output, re.M | re.I):
        tail = "\n".join(output.splitlines()[-20:])
        raise BenchError(f"ngspice failed on {deck.name} (exit {result.returncode}):\n{tail}")
    print(f"{deck.name} took {time.monotonic() - started:.0f} s")
    return output


def vector(node):
    return f"v({node})"


# Steps

def settled_cycle(run, deck_includes, head, start, nodes, carrier):
    """Run the kicked copy alone from rest; frequency, amplitude and node voltages over one cycle."""
    period = 1 / carrier
    step = period / 32
    names = " ".join(vector(node) for node in nodes)
    analysis = (
        "Xkicked vco_fixture\n"
        f"{start}\n"
        ".control\n"
        f"save {names}\n"
        f"tran {step:.6e} {PRE_CYCLES * period:.6e} {(PRE_CYCLES - PRE_KEPT) * period:.6e} {step:.6e}\n"
        f"let tank = {vector(TANK[0])} - {vector(TANK[1])}\n"
        "set wr_singlescale\nset wr_vecnames\n"
        f"wrdata settled.data tank {names}\n"
        ".endc\n.end\n")
    deck = run / "vco_phase_noise_settled.sp"
    deck.write_text("Mistwine VCO phase noise, settled cycle\n" + deck_includes + head + analysis)
    run_ngspice(deck, run / "settled.log")

    time_s, waves = rf.read_wrdata_waves(run / "settled.data", ["tank"] + [vector(n) for n in nodes])
    tank = waves[0]
    frequency = oscillation.frequency(time_s, tank, level=0.0)
    swings = oscillation.envelope(time_s, tank)[1]
    amplitude = 0.5 * swings[-4:].mean()
    if swings.min() < 0.9 * swings.max():
        print(f"tank swing still moves by {1 - swings.min() / swings.max():.0%} at the end of the short run")

    # Sample the last whole cycle at evenly spaced phases
    crossings = oscillation.rising_crossings(time_s, tank, level=0.0)
    begin, end = crossings[-2], crossings[-1]
    instants = begin + (end - begin) * np.arange(NOISE_PHASES) / NOISE_PHASES
    phases = phase_noise.tank_phase(time_s, tank, instants)
    values = {node: np.interp(instants, time_s, wave) for node, wave in zip(nodes, waves[1:])}
    return frequency, amplitude, phases, values


def injected_run(run, deck_includes, head, tail, carrier, charge):
    """The kicked run and its twin; the ISF samples and the injection instants."""
    deck = run / "vco_phase_noise_run.sp"
    deck.write_text("Mistwine VCO phase noise, injected charges\n" + deck_includes + head + tail)
    run_ngspice(deck, run / "ngspice.log")
    time_s, (kicked, twin) = rf.read_wrdata_waves(run / "phase_noise.data", ["kicked", "twin"])
    period = 1 / carrier
    spacing = (GAP_CYCLES + 1 / INJECTIONS) * period
    instants = LEAD_CYCLES * period + spacing * np.arange(INJECTIONS)
    return time_s, kicked, twin, instants


def noise_densities(run, deck_includes, head, nodes, values, carrier, coils):
    """Noise current across the tank at each sampled phase, from .noise with every device node held.

    The tank nodes sit on ideal sources at the waveform's values and carry the noise out, half the
    difference of their currents being the noise current across the tank. Every other net that
    touches a MOS device is held at its value through 1 H, an open circuit at the carrier, so each
    device sees the operating point that the waveform passes through and the network around it.
    """
    held = [node for node in nodes if node not in TANK]
    lines = [
        "Xkicked vco_fixture",
        f"Vtank_p {TANK[0]} 0 dc 0",
        f"Vtank_n {TANK[1]} 0 dc 0",
        "Hhalf_p noise_out noise_mid Vtank_p 0.5",
        "Hhalf_n noise_mid 0 Vtank_n -0.5",
        "Vquiet quiet 0 dc 0 ac 1",
        "Rquiet quiet 0 1k noisy=0",
    ]
    for index, node in enumerate(held):
        lines += [f"Lhold{index} {node} hold{index}_l 1",
                  f"Rhold{index} hold{index}_l hold{index} 1m noisy=0",
                  f"Vhold{index} hold{index} 0 dc 0"]

    # Coil alone, for the tank's inductance at the carrier
    lines += ["Xcoil coil_p coil_n 0 0 tank_coils", "Icoil coil_n coil_p dc 0 ac 1"]

    control = [".control", f"ac lin 1 {carrier:.6e} {carrier:.6e}",
               f"let coil_nh = imag(v(coil_p, coil_n)) / (2 * 3.141592653589793 * {carrier:.6e}) * 1e9",
               'echo "coil_nh = $&coil_nh"']
    for index in range(NOISE_PHASES):
        control.append(f"alter vtank_p dc = {values[TANK[0]][index]:.6e}")
        control.append(f"alter vtank_n dc = {values[TANK[1]][index]:.6e}")
        for number, node in enumerate(held):
            control.append(f"alter vhold{number} dc = {values[node][index]:.6e}")
        control.append(f"noise v(noise_out) vquiet lin 1 {carrier:.6e} {carrier:.6e}")
        control.append("let density = onoise_spectrum * onoise_spectrum")
        control.append(f'echo "density{index} = $&density"')
        control.append("destroy all")
    control += [".endc", ".end"]

    deck = run / "vco_phase_noise_densities.sp"
    deck.write_text("Mistwine VCO phase noise, densities along the waveform\n" + deck_includes
                    + coils + head + "\n".join(lines + control) + "\n")
    print(f"{NOISE_PHASES} operating points with {len(held)} nets held")
    output = run_ngspice(deck, run / "densities.log")

    found = dict(re.findall(r"^(density\d+|coil_nh) = (\S+)", output, re.M))
    try:
        densities = np.array([float(found[f"density{index}"]) for index in range(NOISE_PHASES)])
        coil = float(found["coil_nh"]) * 1e-9
    except (KeyError, ValueError) as error:
        raise BenchError(f"the density run printed no value for {error}") from None
    if not (np.all(np.isfinite(densities)) and np.all(densities > 0) and coil > 0):
        raise BenchError("the density run gave a noise density or inductance that is not positive")
    return densities, coil


def main():
    sys.stdout.reconfigure(line_buffering=True)
    started = time.monotonic()
    try:
        header, netlist, run = signoff_paths()
        deck_includes = includes(header, netlist, run)
        head, tail = bench_parts({})
        start = "\n".join((deck_line(tail, r"^\.ic\s+v\(xkicked\..*$", "start of the kicked copy"),
                           deck_line(tail, r"^\.options\b.*$", ".options line")))

        # Nets that touch a MOS device in one copy of the fixture
        definitions = definitions_of(deck_includes, head)
        coils = "" if "tank_coils" in definitions else f".include {COILS}\n"
        if "vco_fixture" not in definitions or "mistwine_vco" not in definitions:
            raise BenchError("the deck lacks vco_fixture or the netlist lacks mistwine_vco")
        nodes = sorted(device_nodes(definitions, "vco_fixture", "xkicked", {}) | set(TANK))

        # Settle one copy to find the carrier, the amplitude and the waveform's operating points
        frequency, amplitude, phases, values = settled_cycle(run, deck_includes, head, start, nodes, 6e9)
        print(f"settled at {frequency / 1e9:.4f} GHz, {amplitude:.3f} V differential peak")

        # Place the charges, about a hundredth of the tank's peak charge
        inductance_guess = 1.0e-9
        charge = CHARGE_SHARE * amplitude / ((2 * math.pi * frequency) ** 2 * inductance_guess)
        params = {"carrier": f"{frequency:.9e}", "amplitude": f"{amplitude:.4f}", "charge": f"{charge:.4e}",
                  "lead_cycles": LEAD_CYCLES, "gap_cycles": GAP_CYCLES}
        head, tail = bench_parts(params)
        time_s, kicked, twin, instants = injected_run(run, deck_includes, head, tail, frequency, charge)

        # Densities along the waveform, and the coil for the tank's capacitance
        densities, coil = noise_densities(run, deck_includes, head, nodes, values, frequency, coils)

        carrier = oscillation.frequency(time_s, twin, instants[0] - 20 / frequency, level=0.0)
        tank_amplitude = 0.5 * oscillation.envelope(time_s, twin, instants[0] - 20 / frequency)[1].mean()
        q_max = tank_amplitude / ((2 * math.pi * carrier) ** 2 * coil)
        isf, _ = phase_noise.isf_from_injections(time_s, kicked, twin, instants, charge, q_max)
        noise = phase_noise.phase_noise_dbc(isf, q_max, OFFSET_HZ, [(phases, densities)])
    except (BenchError, OscillationError, PhaseNoiseError, OSError, ValueError) as error:
        print(f"vco_phase_noise_run: {error}", file=sys.stderr)
        return 1

    print(f"charge {charge * 1e15:.3f} fC, {charge / q_max:.2%} of q_max; coil {coil * 1e9:.4f} nH")
    print("phase/deg  gamma  density/(pA^2/Hz)")
    grid = np.arange(16) * 2 * math.pi / 16
    for phase, gamma, density in zip(grid, isf(grid), np.interp(grid, phases, densities, period=2 * math.pi)):
        print(f"{math.degrees(phase):8.1f} {gamma:7.3f} {density * 1e24:10.3f}")
    print(f"bench took {time.monotonic() - started:.0f} s")
    results = {
        "phase_noise_1mhz_dbc": noise,
        "isf_rms": isf.rms,
        "isf_dc": isf.dc,
        "q_max_pc": q_max * 1e12,
        "carrier_ghz": carrier / 1e9,
        "tank_amplitude_v": tank_amplitude,
        "tank_noise_pa2_hz": float(densities.mean()) * 1e24,
    }
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
