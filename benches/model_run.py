"""Model bench: block runs of the core netlist, the model, and the amplifier's own Sdd21"""
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from iip3_run import BenchError, macro_without_core, signoff_paths  # noqa: E402
from mistwine import budget, model, rf  # noqa: E402

GRID = "lin 196 0.5G 20G"
SWEEP_V = 0.15


def core_with_gates(netlist_text):
    """The netlist with lna_core copied as lna_core_gates, whose ports add M1's gate nets."""
    match = re.search(r"^\.subckt\s+lna_core\s+([^\n]*)\n(.*?)^\.ends\s+lna_core\b", netlist_text,
                      re.M | re.S | re.I)
    if not match:
        raise BenchError("the netlist holds no .subckt lna_core")
    ports, body = match.group(1).split(), match.group(2)
    if "gate_p" not in body or "gate_n" not in body:
        raise BenchError("lna_core has no nets named gate_p and gate_n")
    return (f".subckt lna_core_gates {' '.join(ports)} gate_p gate_n\n{body}"
            ".ends lna_core_gates\n")


def deck(run, name, circuit, control, macro=False):
    # The amplifier deck takes the coils through the macro, the block decks directly
    blocks = f".include {run / 'macro.spice'}\n" if macro else (
        f".include {run / 'gates.spice'}\n.include {ROOT / 'circuits' / 'coils.spice'}\n")
    text = (f"Mistwine model run {name}\n.include {run / 'header.spice'}\n.include {run / 'cells.spice'}\n"
            f"{blocks}.include {ROOT / 'benches' / 'mixer_quad.spice'}\n"
            f"{circuit}\n.control\n{control}\n.endc\n.end\n")
    path = run / f"{name}.sp"
    path.write_text(text)
    print(f"running {name}")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.M):
        tail = "\n".join(log.splitlines()[-15:])
        raise BenchError(f"ngspice failed on {name} (exit {result.returncode}):\n{tail}")
    return log


def columns(run, name):
    freqs, data = rf.read_wrdata(run / f"{name}.data")
    return freqs, data


# Circuits

SUPPLY = "Vsupply vdd 0 {vdd}\nVpd pd 0 0\nVgain gain_ctl 0 0\nRgain gain_ctl gain_low 1k\n"
CORE = "Xcore g_p g_n s_p s_n out_p out_n ct pd gain_low vdd 0 gate_p gate_n lna_core_gates\n"
GATES_DRIVEN = "Vg_p g_p 0 dc 0 ac 0.5\nVg_n g_n 0 dc 0 ac 0.5 180\n"
GATES_QUIET = "Vg_p g_p 0 dc 0 ac 0\nVg_n g_n 0 dc 0 ac 0\n"
SOURCES_GROUNDED = "Vs_p s_p 0 0\nVs_n s_n 0 0\n"
SOURCE_COILS = "Xsource_p s_p 0 source_coil\nXsource_n s_n 0 source_coil\n"
OUTPUTS_HELD = "Vo_p out_p vdd 0\nVo_n out_n vdd 0\nVct ct vdd 0\n"
OUTPUTS_DRIVEN = "Vo_p out_p vdd dc 0 ac 0.5\nVo_n out_n vdd dc 0 ac 0.5 180\nVct ct vdd 0\n"
WRITE = "set wr_singlescale\nset wr_vecnames\n"


def run_blocks(run):
    # Sources grounded: M1's gate admittance, its source current and Cc
    deck(run, "grounded", SUPPLY + CORE + GATES_DRIVEN + SOURCES_GROUNDED + OUTPUTS_HELD,
         f"ac {GRID}\n{WRITE}let ig = -i(vg_p)\nlet is = i(vs_p)\nlet vgate = v(gate_p)\n"
         "wrdata grounded.data ig is vgate")
    freqs, grounded = columns(run, "grounded")

    # Source coils in place: the g pin, the gate and the output current
    deck(run, "degenerated", SUPPLY + CORE + GATES_DRIVEN + SOURCE_COILS + OUTPUTS_HELD,
         f"ac {GRID}\n{WRITE}let ig = -i(vg_p)\nlet iout = -i(vo_p)\nlet vgate = v(gate_p)\n"
         "wrdata degenerated.data ig iout vgate")
    _, degenerated = columns(run, "degenerated")

    # Output admittance with the input at rest
    deck(run, "output", SUPPLY + CORE + GATES_QUIET + SOURCE_COILS + OUTPUTS_DRIVEN,
         f"ac {GRID}\n{WRITE}let io = -i(vo_p)\nwrdata output.data io")
    _, output = columns(run, "output")

    # Coils and mixer gates, each alone
    deck(run, "coils",
         "Vi_p in_p 0 dc 0 ac 0.5\nVi_n in_n 0 dc 0 ac 0.5 180\nXgate in_p g_p in_n g_n 0 gate_coils\n"
         "Vgd_p g_p 0 0\nVgd_n g_n 0 0\n"
         "Vc_p cin_p 0 dc 0 ac 0.5\nVc_n cin_n 0 dc 0 ac 0.5\nXgate_cm cin_p cg_p cin_n cg_n 0 gate_coils\n"
         "Vgc_p cg_p 0 0\nVgc_n cg_n 0 0\n"
         "Vs s 0 dc 0 ac 1\nXsource s 0 source_coil\n"
         "Vl_p lo_p 0 dc 0 ac 0.5\nVl_n lo_n 0 dc 0 ac 0.5 180\nVlc lct 0 0\nXload lo_p lo_n lct 0 load_coil\n"
         "Vsupply vdd 0 {vdd}\nVm_p mo_p vdd dc 0 ac 0.5\nVm_n mo_n vdd dc 0 ac 0.5 180\n"
         "Xmixer mo_p mo_n vdd 0 mixer_quad\n",
         f"ac {GRID}\n{WRITE}let igate = -i(vi_p)\nlet igate_cm = -i(vc_p)\nlet isource = -i(vs)\n"
         "let iload = -i(vl_p)\nlet imixer = -i(vm_p)\n"
         "wrdata coils.data igate igate_cm isource iload imixer")
    _, coils = columns(run, "coils")

    # Drain noise at 6 GHz in the held outputs, input at rest
    # Noiseless current-controlled sources read the output currents, so no sense resistor adds noise.
    deck(run, "noise", SUPPLY + CORE + GATES_QUIET + SOURCE_COILS + OUTPUTS_HELD +
         "Hsense_p sense_p 0 vo_p 1\nHsense_n sense_n 0 vo_n 1\n",
         f"noise v(sense_p, sense_n) vg_p lin 2 6G 6.001G\n{WRITE}setplot noise1\n"
         "wrdata noise.data onoise_spectrum")
    _, noise = columns(run, "noise")

    # M1's gate bias, then its differential current over a swept gate voltage
    log = deck(run, "bias", SUPPLY + CORE + GATES_QUIET + SOURCE_COILS + OUTPUTS_HELD,
               "op\nlet vgp = v(gate_p)\nlet vgn = v(gate_n)\nprint vgp\nprint vgn")
    bias = budget.read_figures(log, ["vgp", "vgn"], "the gate bias", run / "bias.log")
    vb = (bias["vgp"] + bias["vgn"]) / 2
    deck(run, "transfer", SUPPLY + CORE + SOURCE_COILS + OUTPUTS_HELD +
         f"Vg_p g_p 0 0\nVg_n g_n 0 0\nVb bias 0 {vb}\nVd gate_p bias 0\nEn gate_n bias bias gate_p 1\n",
         f"dc vd {-SWEEP_V} {SWEEP_V} 0.002\n{WRITE}let idiff = i(vo_n) - i(vo_p)\n"
         "wrdata transfer.data idiff")
    sweep, transfer = columns(run, "transfer")

    return freqs, grounded, degenerated, output, coils, noise, sweep, transfer


def parameters(run, corner):
    freqs, grounded, degenerated, output, coils, noise, sweep, transfer = run_blocks(run)
    w = 2 * np.pi * freqs
    vg = 0.5

    # Cc from the grounded run at 6 GHz
    i6 = np.argmin(abs(freqs - model.F0_HZ))
    c_couple = (grounded["ig"][i6] / (1j * w[i6] * (vg - grounded["vgate"][i6]))).real

    # M1's differential current: g1 and g3 per side of the gate offset
    g1, g3 = budget.fit_g1_g3(sweep, np.real(transfer["idiff"]) / 2, 0.0, window=0.1)

    onoise = np.real(noise["onoise_spectrum"])
    arrays = {
        "z_in_g": vg / degenerated["ig"],
        "transfer": degenerated["iout"] / vg,
        "gate_ratio": degenerated["vgate"] / vg,
        "z_gate0": grounded["vgate"] / grounded["ig"],
        "y_source0": grounded["is"] / grounded["vgate"],
        "z_gate_coil": 0.5 / coils["igate"],
        "z_gate_coil_cm": 0.5 / coils["igate_cm"],
        "z_source_coil": 1.0 / coils["isource"],
        "y_load_coil": coils["iload"] / 0.5,
        "y_mixer": coils["imixer"] / 0.5,
        "y_out": output["io"] / 0.5,
    }
    reals = dict(temperature_c=float(os.environ["SIGNOFF_TEMP"]), vdd=float(os.environ["SIGNOFF_VDD"]),
                 c_couple=c_couple, g1=g1, g3=g3, drain_noise_psd=float(onoise[0] ** 2 / 2),
                 g_feed=model.G_FEED)
    path = run / "model_parameters.json"
    model.save_parameters(path, corner, freqs, arrays, **reals)
    return model.load_parameters(path)


def transistor_s21(run):
    """Sdd21 at 6 GHz of the whole amplifier on the same netlist, as the sparam bench runs it."""
    (run / "macro.spice").write_text(macro_without_core())
    deck(run, "amplifier",
         "Vsupply vbat 0 {vdd}\nRpkg vbat vpkg 0.2\nLpkg vpkg vdd_die 1n\nVpd pd 0 0\nVgain gain_ctl 0 0\nRgain gain_ctl gain_low 1k\n"
         "Xdut in_p in_n out_p out_n pd gain_low vdd_die 0 mistwine\nXmixer out_p out_n vdd_die 0 mixer_quad\n"
         "V1 in_p 0 dc 0 ac 1 portnum 1 z0 50\nV2 in_n 0 dc 0 ac 1 portnum 2 z0 50\n"
         "Cblock_p out_p port_p 1u\nCblock_n out_n port_n 1u\n"
         "V3 port_p 0 dc 0 ac 1 portnum 3 z0 50\nV4 port_n 0 dc 0 ac 1 portnum 4 z0 50\n",
         f"sp lin 3 5.9G 6.1G 0\n{WRITE}wrdata amplifier.data " +
         " ".join(f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5)), macro=True)
    freqs, s4 = rf.read_wrdata_sparams(run / "amplifier.data", ports=4)
    sdd = rf.mixed_mode(s4)["sdd"]
    return rf.s21_db_at(freqs, sdd[:, 1, 0], model.F0_HZ)


def main():
    sys.stdout.reconfigure(line_buffering=True)
    try:
        header, netlist, run = signoff_paths()
    except BenchError as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        print("model_run: SIGNOFF_CORNER is not set; run this through signoff", file=sys.stderr)
        return 2

    try:
        (run / "header.spice").write_text(header.read_text())
        text = netlist.read_text()
        (run / "cells.spice").write_text(text)
        (run / "gates.spice").write_text(core_with_gates(text))

        params = parameters(run, corner)
        measured = transistor_s21(run)
    except (BenchError, budget.SimulationError, ValueError, OSError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        return 1

    # Figures of the model at 6 GHz
    band = np.linspace(*model.IIP3_BAND_HZ, 21)
    s21 = float(model.sdd21_db(params, model.F0_HZ)[0])
    figures = model.device(params)
    print(f"gm_ms = {figures['gm'] * 1e3:.3f}")
    print(f"cgs_ff = {figures['cgs'] * 1e15:.2f}")
    print(f"cgg_ff = {figures['cgg'] * 1e15:.2f}")
    print(f"rg_ohm = {figures['rg']:.3f}")
    print(f"cc_pf = {figures['c_couple'] * 1e12:.4f}")
    print(f"ls_nh = {figures['ls'] * 1e9:.4f}")
    print(f"wt_eff_grad_s = {figures['wt_eff'] * 1e-9:.2f}")
    print(f"s21_db = {s21:.4f}")
    print(f"transistor_s21_db = {measured:.4f}")
    print(f"s21_error_db = {abs(s21 - measured):.4f}")
    print(f"s11_db = {float(model.s11_db(params, model.F0_HZ)[0]):.4f}")
    print(f"mixer_gain_db = {float(model.mixer_gain_db(params, model.F0_HZ)[0]):.4f}")
    for share, value in model.nf_shares(params).items():
        print(f"nf_share_{share.replace(',', '').replace(' ', '_').lower()} = {value:.5f}")
    print(f"nf_db = {model.nf_db(params):.4f}")
    print(f"iip3_min_dbm = {float(np.min(model.iip3_dbm(params, band))):.4f}")
    print(f"p1db_dbm = {model.p1db_dbm(params):.4f}")
    for offset in (100e6, 500e6):
        name = f"{offset / 1e6:.0f}mhz"
        print(f"desense_{name}_at_m20dbm_db = {float(model.desense_db(params, -20.0, offset)[0]):.4f}")
        print(f"blocker_1db_{name}_dbm = {model.blocker_for_desense_dbm(params, offset):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
