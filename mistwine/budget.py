"""Error budget"""

import argparse
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile
import time

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "blocks" / "m1.sp"
BIAS_BENCH = ROOT / "benches" / "blocks" / "m1_bias.sp"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
MODELS = KIT / "models"
OSDI = KIT / "osdi"


class SimulationError(RuntimeError):
    pass


# Corners

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    celsius: float
    mos: str
    res: str
    cap: str
    coil_metal_r: float

    @property
    def kelvin(self):
        return self.celsius + 273.15


CORNERS = (
    Corner("tt", 1.20, 27.0, "mos_tt", "res_typ", "cap_typ", 1.00),
    Corner("ss_hot", 1.08, 85.0, "mos_ss", "res_wcs", "cap_wcs", 1.32),
    Corner("ss_cold", 1.08, -40.0, "mos_ss", "res_wcs", "cap_wcs", 1.32),
    Corner("ff_cold", 1.32, -40.0, "mos_ff", "res_bcs", "cap_bcs", 0.68),
    Corner("ff_hot_high", 1.32, 85.0, "mos_ff", "res_bcs", "cap_bcs", 0.68),
    Corner("ff_hot_low", 1.08, 85.0, "mos_ff", "res_bcs", "cap_bcs", 0.68),
)


# Design values, with the coils retuned on the extracted core (make coils prints them)

@dataclasses.dataclass(frozen=True)
class Design:
    f0: float = 6.0e9
    rs: float = 50.0
    ls: float = 0.224e-9
    l_dm: float = 2.54e-9
    k_gate: float = 0.55
    q_coil: float = 15.0
    l_load: float = 5.58e-9
    c_couple: float = 2.4e-12
    r_feed: float = 20e3
    r_port: float = 100.0
    coil_tc: float = 0.0038
    headroom: float = 0.2

    @property
    def w0(self):
        return 2.0 * math.pi * self.f0


# Coil loss

def coil_resistance(w0, l_self, q, metal_r=1.0, celsius=27.0, tc=0.0038):
    """Series resistance R = w0 L / Q at 27 C, scaled like the coil model's metal resistors."""
    if q <= 0 or l_self <= 0:
        raise ValueError(f"coil needs a positive L and Q, got L {l_self} and Q {q}")
    return w0 * l_self / q * metal_r * (1.0 + tc * (celsius - 27.0))


def gate_coil_resistance(w0, l_dm, q, k, **scaling):
    """R per side of the coupled windings: L_self = L_dm / (1 + k), so R = w0 L_dm / ((1 + k) Q)."""
    if not 0.0 <= k < 1.0:
        raise ValueError(f"coupling k must lie in [0, 1), got {k}")
    return coil_resistance(w0, l_dm / (1.0 + k), q, **scaling)


def tank_resistance(w0, l_load, q_load):
    """Parallel loss of the load coil, Rp = Q w0 L."""
    return q_load * w0 * l_load


def parallel(*resistances):
    return 1.0 / sum(1.0 / r for r in resistances)


# Noise factor shares

def resistor_share(r_series, rs, kelvin):
    """F - 1 of a resistor in series with the source: (R / Rs) (T / T0)."""
    return r_series / rs * kelvin / T0


def feed_share(rs, reactance, r_feed, kelvin=T0):
    """F - 1 of a shunt feed resistor at the gate: (Rs^2 + X^2) / (Rb Rs) (T / T0)."""
    return (rs**2 + reactance**2) / (r_feed * rs) * kelvin / T0


def drain_noise_share(drain_psd, gm_total, rs):
    """F - 1 of a drain noise current: S_id / (Gm^2 4 k T0 Rs)."""
    return drain_psd / (gm_total**2 * 4.0 * BOLTZMANN * T0 * rs)


def load_share(r_diff, gm_total, rs, kelvin):
    """F - 1 of a differential load R_d: each half sees R_d / 2, so 2 T / (T0 Gm^2 R_d Rs)."""
    return 2.0 * kelvin / (T0 * gm_total**2 * r_diff * rs)


def noise_figure_db(shares):
    return 10.0 * math.log10(1.0 + sum(shares))


# Input match and gain

def input_resistance(rg, r_coil, wt_eff, ls):
    """Re(Zin) per side = Rg + R_coil + wT_eff Ls."""
    return rg + r_coil + wt_eff * ls


def transconductance(wt_eff, w0, rs, r_in):
    """Gm at resonance = wT_eff / (w0 (Rs + Re Zin)), which is wT_eff / (2 w0 Rs) at match."""
    return wt_eff / (w0 * (rs + r_in))


def reflection_db(r_in, rs):
    return 20.0 * math.log10(abs((r_in - rs) / (r_in + rs)))


def cascode_factor(w0, c_node, gm_cascode):
    """Share of the M1 drain current that reaches the output, |gm2 / (gm2 + j w0 Cx)|."""
    return abs(gm_cascode / complex(gm_cascode, w0 * c_node))


# Intercepts

def gate_intercept(g1, g3):
    """Peak amplitude of the input intercept of i = g1 v + g3 v^3, sqrt(4/3 |g1/g3|)."""
    if g3 == 0.0:
        raise ValueError("g3 is zero, so the intercept is unbounded")
    return math.sqrt(4.0 / 3.0 * abs(g1 / g3))


def intercept_from_compression(swing_1db):
    """Output intercept amplitude of a cubic stage from its output amplitude at 1 dB compression."""
    linear = swing_1db / 10.0 ** (-1.0 / 20.0)
    return linear / math.sqrt(1.0 - 10.0 ** (-1.0 / 20.0))


def differential_power_dbm(incident_peak, rs):
    """Available power of both sides, each carrying an incident wave of the given peak: V^2 / Rs."""
    return 10.0 * math.log10(incident_peak**2 / rs / 1e-3)


def combine_intercepts_dbm(*intercepts_dbm):
    """Cascade of intercepts: 1/P = sum of 1/P_i."""
    total = sum(10.0 ** (-p / 10.0) for p in intercepts_dbm)
    return -10.0 * math.log10(total)


def fit_g1_g3(vgs, drain_current, center, window=0.05, order=5):
    """Taylor coefficients g1 and g3 of Id(Vgs) around center, from a polynomial fit over +-window."""
    vgs = np.asarray(vgs, dtype=float)
    drain_current = np.asarray(drain_current, dtype=float)
    inside = np.abs(vgs - center) <= window + 1e-12
    if inside.sum() < order + 3:
        raise ValueError(f"only {inside.sum()} sweep points within {window} V of {center} V")
    coefficients = np.polynomial.polynomial.polyfit(vgs[inside] - center, drain_current[inside], order)
    return coefficients[1], coefficients[3]


# Block benches

BIAS_FIGURES = ("i_m1", "vg_m1", "vd_m1", "vs_m1", "i_m1_ramp")
FIGURES = (
    "vgs_bias", "id_bias", "r_load", "gm_ac", "cgg", "re_zin_0", "re_zin_ls", "im_zin_ls", "l_res",
    "gm_match", "im_loop", "id_noise", "vn_match", "cdd",
)

# The constant-gm reference also rests at zero current, so less than this per side is its dead state.
LIVE_CURRENT = 1e-3


def write_run_folder(folder, corner, design, r_coil):
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("m1_sweep.data", "bias.spice"):
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\n"
        "set ng_nomodcheck\n"
        "set norefvalue\n"
        "set numdgt=10\n"
        + "".join(f"osdi {OSDI / name}\n" for name in
                  ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"))
        + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (folder / "corner.spice").write_text(
        f"* corner {corner.name}\n"
        f".lib {MODELS / 'cornerMOSlv.lib'} {corner.mos}\n"
        f".lib {MODELS / 'cornerRES.lib'} {corner.res}\n"
        f".lib {MODELS / 'cornerCAP.lib'} {corner.cap}\n"
        f".temp {corner.celsius}\n"
        f".option seed=1\n"
        f".param vdd={corner.vdd} coil_metal_r={corner.coil_metal_r}\n"
        f".param ls={design.ls} rs={design.rs}\n"
        f".param rcoil={r_coil:.6g} f0={design.f0}\n")


def write_bias(folder, bias):
    """Bias header of the block bench: the macro's M1 current and its Vds."""
    vds = bias["vd_m1"] - bias["vs_m1"]
    if bias["i_m1"] <= 0.0 or vds <= 0.0:
        raise SimulationError(f"M1 has no forward bias to copy: {bias['i_m1'] * 1e3:.3f} mA at "
                              f"Vds {vds:.3f} V")
    (folder / "bias.spice").write_text(
        "* M1 in the macro\n"
        f".param id_target={bias['i_m1']:.8g} vds={vds:.6f}\n")


def run_deck(bench, folder, log_name):
    log = folder / log_name
    try:
        result = subprocess.run(["ngspice", "-b", str(bench)], cwd=folder, capture_output=True,
                                text=True)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on the PATH") from error
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"ngspice failed on {bench} in {folder} (exit {result.returncode}), "
                              f"see {log}")
    return result.stdout


def read_figures(text, names, what, log):
    """Values printed as 'name = number'. A missing, garbled or infinite value raises."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)\s*$", line.strip())
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise SimulationError(f"{what}: {match.group(1)} is not a number: {line!r}, "
                                      f"see {log}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise SimulationError(f"{what} printed no value for {', '.join(missing)}, see {log}")
    if not all(math.isfinite(v) for v in values.values()):
        raise SimulationError(f"{what} printed a value that is not finite: {values}, see {log}")
    return values


def read_operating_point(text, log="the log"):
    """M1's current and terminal voltages in the macro, checked against a start from rest."""
    bias = read_figures(text, BIAS_FIGURES, "the macro's operating point", log)
    if bias["i_m1"] < LIVE_CURRENT:
        raise SimulationError(f"M1 carries {bias['i_m1'] * 1e3:.3f} mA a side at the operating point, "
                              f"so the bias reference is dead, see {log}")
    if abs(bias["i_m1_ramp"] - bias["i_m1"]) > 0.02 * bias["i_m1"]:
        raise SimulationError(f"M1 carries {bias['i_m1'] * 1e3:.3f} mA at the operating point but "
                              f"{bias['i_m1_ramp'] * 1e3:.3f} mA after a supply ramp, see {log}")
    return bias


def run_operating_point(folder):
    text = run_deck(BIAS_BENCH, folder, "m1_bias.log")
    return read_operating_point(text, folder / "m1_bias.log")


def run_block_bench(folder):
    log = folder / "m1.log"
    text = run_deck(BENCH, folder, "m1.log")
    values = read_figures(text, FIGURES, "the M1 block bench", log)
    if abs(values["im_loop"]) > 1.0:
        raise SimulationError(f"the match bench is {values['im_loop']:.2f} ohm off resonance")

    sweep_file = folder / "m1_sweep.data"
    if not sweep_file.is_file():
        raise SimulationError(f"the M1 block bench wrote no DC sweep to {sweep_file}")
    sweep = np.loadtxt(sweep_file)
    if sweep.ndim != 2 or sweep.shape[0] < 20:
        raise SimulationError(f"the DC sweep in {sweep_file} is too short")
    values["sweep_vgs"], values["sweep_id"] = sweep[:, 0], sweep[:, 1]
    return values


# Extracted input pair
# signoff extract of one w = 16 um, ng = 8 rfnmos at tt gave 26.9 fF of Cgg against 23.9 fF for the
# schematic instance, and the extraction of the drawn lna_core puts 72 fF of wiring on gate_p (38 fF
# of it to vss). The extracted columns scale the bench's Cgg by the first and add the second.
EXTRACTED_CGG_RATIO = 26.9 / 23.9
GATE_WIRING_F = 72e-15


# Budget of one corner

def corner_budget(corner, design, bench, rppd_ratio=1.0):
    w0, rs, kelvin = design.w0, design.rs, corner.kelvin
    scaling = dict(metal_r=corner.coil_metal_r, celsius=corner.celsius, tc=design.coil_tc)

    # block figures
    gm = bench["gm_ac"]
    wt = gm / bench["cgg"]
    rg = bench["re_zin_0"]
    wt_eff = (bench["re_zin_ls"] - rg) / design.ls
    cgg_extracted = bench["cgg"] * EXTRACTED_CGG_RATIO + GATE_WIRING_F
    g1, g3 = fit_g1_g3(bench["sweep_vgs"], bench["sweep_id"], bench["vgs_bias"])
    a_gate = gate_intercept(g1, g3)

    # coils and load
    r_coupled = gate_coil_resistance(w0, design.l_dm, design.q_coil, design.k_gate, **scaling)
    r_plain = coil_resistance(w0, design.l_dm, design.q_coil, **scaling)
    q_load = design.q_coil / (corner.coil_metal_r * (1.0 + design.coil_tc * (corner.celsius - 27.0)))
    r_tank = tank_resistance(w0, design.l_load, q_load)
    r_load = bench["r_load"]
    r_out = parallel(r_load, r_tank)
    r_port = parallel(r_out, design.r_port)

    # match and transconductance
    # Gm follows wT_eff, not gm/Cgg. The drain-held bench overstates Gm because in the amplifier the
    # cascode node swings with the gate, and Cgd then loads the input like a Miller capacitance.
    r_in = input_resistance(rg, r_coupled, wt_eff, design.ls)
    gm_total = transconductance(wt_eff, w0, rs, r_in)
    gm_lossless = transconductance(wt_eff, w0, rs, r_in - r_coupled)
    # M2 is M1's size, so its source side is taken as M1's Cgg.
    c_node = bench["cdd"] + bench["cgg"]
    cascode = cascode_factor(w0, c_node, gm)

    # gain into the 100 ohm port
    gain = {
        "input": 20.0 * math.log10(gm_lossless * design.r_port),
        "coil": 20.0 * math.log10(gm_total / gm_lossless),
        "load": 20.0 * math.log10(r_port / design.r_port),
        "cascode": 20.0 * math.log10(cascode),
        "mixer": 0.0,
    }
    gain["s21"] = sum(gain.values())
    gain["s11"] = reflection_db(r_in, rs)
    gain["mixer_gain"] = 20.0 * math.log10(gm_total * r_out * cascode)

    # noise factor shares
    # The match bench refers M1's noise through its own Gm (drain held), so rescale it to the budget's Gm.
    vn_match_sq = bench["vn_match"] ** 2
    m1_total = vn_match_sq / (4.0 * BOLTZMANN * T0 * rs)
    rg_share = resistor_share(rg, rs, kelvin)
    m1_share = (m1_total - rg_share) * (bench["gm_match"] / gm_total) ** 2
    reactance = w0 * design.l_dm - 1.0 / (w0 * design.c_couple)
    channel_psd = bench["id_noise"] ** 2 - gm**2 * 4.0 * BOLTZMANN * kelvin * rg

    # M2 passes the share (w0 Cx)^2 / (gm2^2 + (w0 Cx)^2) of its drain noise to the output
    cascode_psd = channel_psd * (1.0 - cascode**2)
    noise = {
        "coil": resistor_share(r_coupled, rs, kelvin),
        "m1": m1_share,
        "rg": rg_share,
        "feed": feed_share(rs, reactance, design.r_feed * rppd_ratio, kelvin),
        "load": load_share(r_out, gm_total, rs, kelvin) + drain_noise_share(cascode_psd, gm_total, rs),
        "mixer": 0.0,
    }
    nf = noise_figure_db(noise.values())
    plain = dict(noise, coil=resistor_share(r_plain, rs, kelvin))
    noise["nf"] = nf
    noise["nf_plain"] = noise_figure_db(plain.values())
    noise["gamma"] = channel_psd / (4.0 * BOLTZMANN * kelvin * gm)

    # intercepts
    # At match the EMF is twice the incident wave, and vgs / EMF = Gm / gm.
    gate_gain = 2.0 * gm_total / gm
    swing = corner.vdd - design.headroom
    mixer_gain = gm_total * r_out * cascode
    linearity = {
        "a_gate": a_gate,
        "gate_gain": gate_gain,
        "input": differential_power_dbm(a_gate / gate_gain, rs),
        "swing": swing,
        "output": differential_power_dbm(intercept_from_compression(swing) / mixer_gain, rs),
    }
    linearity["iip3"] = combine_intercepts_dbm(linearity["input"], linearity["output"])

    block = {
        "gm": gm, "cgg": bench["cgg"], "wt": wt, "wt_eff": wt_eff, "rg": rg, "r_in": r_in,
        "cgg_extracted": cgg_extracted, "wt_extracted": gm / cgg_extracted,
        "gm_total": gm_total, "r_coupled": r_coupled, "r_plain": r_plain, "r_load": r_load,
        "r_tank": r_tank, "l_res": bench["l_res"], "gm_match": bench["gm_match"],
    }
    return dict(block=block, gain=gain, noise=noise, linearity=linearity)


# Table

def print_tables(results, design):
    print()
    print("Simulated per corner: M1's current and voltages in the macro (benches/blocks/m1_bias.sp), "
          "then at that current and Vds in the M1 block bench (benches/blocks/m1.sp) its gm, Cgg, Rg, "
          "wT_eff, g1/g3, drain noise, noise at match, and Rload (rppd).")
    print(f"Assumed: Ls {design.ls * 1e9:.2f} nH, gate coils L_dm {design.l_dm * 1e9:.1f} nH at "
          f"k {design.k_gate}, load coil {design.l_load * 1e9:.1f} nH differential, coil Q "
          f"{design.q_coil:.0f} at 27 C scaled by coil_metal_r and {design.coil_tc * 1e6:.0f} ppm/K, "
          f"feed {design.r_feed / 1e3:.0f} kOhm, output swing at 1 dB compression vdd - "
          f"{design.headroom} V per side, mixer load retuned into the tank.")

    rows = [
        ("Bias", "bias", [
            ("I_M1 mA", "i_m1", 1e3, "{:.2f}"), ("Vg V", "vg_m1", 1, "{:.3f}"),
            ("Vd V", "vd_m1", 1, "{:.3f}"), ("Vs mV", "vs_m1", 1e3, "{:.1f}"),
            ("Vgs V", "vgs_m1", 1, "{:.3f}"), ("Vds V", "vds_m1", 1, "{:.3f}"),
            ("Bench Vgs", "vgs_bench", 1, "{:.3f}"), ("Bench mA", "id_bench", 1e3, "{:.2f}"),
        ]),
        ("Block", "block", [
            ("gm mS", "gm", 1e3, "{:.1f}"),
            ("Cgg fF", "cgg", 1e15, "{:.0f}"), ("wT G/s", "wt", 1e-9, "{:.0f}"),
            ("wT_eff G/s", "wt_eff", 1e-9, "{:.0f}"), ("Cgg ext fF", "cgg_extracted", 1e15, "{:.0f}"),
            ("wT ext G/s", "wt_extracted", 1e-9, "{:.0f}"), ("Rg", "rg", 1, "{:.2f}"),
            ("R_coil", "r_coupled", 1, "{:.2f}"), ("R_plain", "r_plain", 1, "{:.2f}"),
            ("Re Zin", "r_in", 1, "{:.1f}"), ("Gm mS", "gm_total", 1e3, "{:.1f}"),
            ("Gm held mS", "gm_match", 1e3, "{:.1f}"), ("L_res nH", "l_res", 1e9, "{:.2f}"),
            ("Rload", "r_load", 1, "{:.0f}"), ("Rp tank", "r_tank", 1, "{:.0f}"),
        ]),
        ("Gain dB", "gain", [
            ("Gm*100", "input", 1, "{:+.2f}"), ("coil loss", "coil", 1, "{:+.2f}"),
            ("load|port", "load", 1, "{:+.2f}"), ("cascode", "cascode", 1, "{:+.2f}"),
            ("mixer", "mixer", 1, "{:+.2f}"), ("Sdd21", "s21", 1, "{:.2f}"),
            ("Sdd11", "s11", 1, "{:.1f}"), ("to mixer", "mixer_gain", 1, "{:.1f}"),
        ]),
        ("NF, F-1", "noise", [
            ("gate coil", "coil", 1, "{:.3f}"), ("M1", "m1", 1, "{:.3f}"),
            ("Rg", "rg", 1, "{:.3f}"), ("gate feed", "feed", 1, "{:.3f}"),
            ("casc+load", "load", 1, "{:.3f}"), ("mixer", "mixer", 1, "{:.3f}"),
            ("NF dB", "nf", 1, "{:.2f}"), ("plain dB", "nf_plain", 1, "{:.2f}"),
            ("gamma", "gamma", 1, "{:.2f}"),
        ]),
        ("IIP3", "linearity", [
            ("A_gate V", "a_gate", 1, "{:.3f}"), ("vgs/V_inc", "gate_gain", 1, "{:.2f}"),
            ("input dBm", "input", 1, "{:.1f}"), ("swing V", "swing", 1, "{:.2f}"),
            ("output dBm", "output", 1, "{:.1f}"), ("IIP3 dBm", "iip3", 1, "{:.1f}"),
        ]),
    ]
    names = list(results)
    width = max(9, max(len(name) for name in names) + 1)
    for title, group, columns in rows:
        print()
        header = f"{title:<{width}}" + "".join(f"{label:>11}" for label, *_ in columns)
        print(header)
        print("-" * len(header))
        for name in names:
            values = results[name][group]
            cells = "".join(f"{form.format(values[key] * scale):>11}" for _, key, scale, form in columns)
            print(f"{name:<{width}}{cells}")


# Command

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mistwine.budget")
    parser.add_argument("--run-folder", type=pathlib.Path,
                        help="scratch folder for the block benches (a new temporary folder if left out)")
    parser.add_argument("--corners", nargs="+", default=[c.name for c in CORNERS],
                        choices=[c.name for c in CORNERS])
    args = parser.parse_args(argv)
    try:
        return run(args)
    except (SimulationError, ValueError) as error:
        print(f"budget: error: {error}", file=sys.stderr)
        return 1


def run(args):
    design = Design()
    folder = args.run_folder or pathlib.Path(tempfile.mkdtemp(prefix="mistwine_budget_"))
    corners = [c for c in CORNERS if c.name == "tt" or c.name in args.corners]

    # bias each corner's block bench as M1 runs in the macro
    results = {}
    tt = None
    started = time.monotonic()
    for corner in corners:
        scaling = dict(metal_r=corner.coil_metal_r, celsius=corner.celsius, tc=design.coil_tc)
        r_coil = gate_coil_resistance(design.w0, design.l_dm, design.q_coil, design.k_gate, **scaling)
        run_folder = folder / corner.name
        write_run_folder(run_folder, corner, design, r_coil)

        print(f"budget: {corner.name} macro operating point in {run_folder}", flush=True)
        bias = run_operating_point(run_folder)
        write_bias(run_folder, bias)

        print(f"budget: {corner.name} block bench at {bias['i_m1'] * 1e3:.2f} mA", flush=True)
        bench = run_block_bench(run_folder)
        if abs(bench["id_bias"] - bias["i_m1"]) > 0.01 * bias["i_m1"]:
            raise SimulationError(f"the M1 block bench at {corner.name} runs "
                                  f"{bench['id_bias'] * 1e3:.3f} mA against the macro's "
                                  f"{bias['i_m1'] * 1e3:.3f} mA")
        if tt is None:
            tt = bench
        if corner.name in args.corners:
            result = corner_budget(corner, design, bench, bench["r_load"] / tt["r_load"])
            result["bias"] = dict(bias, vgs_m1=bias["vg_m1"] - bias["vs_m1"],
                                  vds_m1=bias["vd_m1"] - bias["vs_m1"],
                                  vgs_bench=bench["vgs_bias"], id_bench=bench["id_bias"])
            results[corner.name] = result
    print(f"budget: macro and block benches took {time.monotonic() - started:.1f} s", flush=True)

    print_tables(results, design)
    return 0


if __name__ == "__main__":
    sys.exit(main())
