"""Behavioural model of the amplifier"""

import dataclasses
import json
import math
import pathlib

import numpy as np

from mistwine import budget

RS = 50.0
R_PORT = 50.0
F0_HZ = 6.0e9
T0 = 290.0
BOLTZMANN = 1.380649e-23
HEADROOM_V = 0.2
IIP3_BAND_HZ = (5.5e9, 6.5e9)

# Gate feed of bias_mirror (rppd w = 0.5 um, l = 44 um), about 20 kohm at the low resistor corner
G_FEED = 1 / 20.0e3


class ModelError(ValueError):
    pass


# Parameters
# Every array is one side of the differential half circuit, on the frequency grid of the run.

COMPLEX_FIELDS = (
    "z_in_g",        # impedance at the g pin, source coils in place
    "transfer",      # output short-circuit current over the g pin voltage, source coils in place
    "gate_ratio",    # M1 gate voltage over the g pin voltage, source coils in place
    "z_gate0",       # impedance at M1's gate with the sources grounded
    "y_source0",     # source current over M1's gate voltage with the sources grounded
    "z_gate_coil",   # gate coil, differential mode, one side
    "z_gate_coil_cm",  # gate coil, common mode, one side
    "z_source_coil",
    "y_load_coil",   # load coil, differential mode, one side to the centre
    "y_mixer",       # mixer gates, one side
    "y_out",         # core output with the input at rest
)
REAL_FIELDS = ("temperature_c", "vdd", "c_couple", "g1", "g3", "drain_noise_psd", "g_feed")


@dataclasses.dataclass(frozen=True)
class Parameters:
    corner: str
    freqs_hz: np.ndarray
    arrays: dict
    temperature_c: float
    vdd: float
    c_couple: float
    g1: float
    g3: float
    drain_noise_psd: float
    g_feed: float

    def at(self, name, freqs_hz):
        """One array interpolated to the given frequencies, which must lie inside the grid."""
        freqs = np.atleast_1d(np.asarray(freqs_hz, dtype=float))
        if freqs.min() < self.freqs_hz[0] * (1 - 1e-9) or freqs.max() > self.freqs_hz[-1] * (1 + 1e-9):
            raise ModelError(f"{freqs.min():g} to {freqs.max():g} Hz lies outside the run's grid "
                             f"{self.freqs_hz[0]:g} to {self.freqs_hz[-1]:g} Hz")
        values = self.arrays[name]
        return np.interp(freqs, self.freqs_hz, values.real) + 1j * np.interp(freqs, self.freqs_hz, values.imag)

    @property
    def kelvin(self):
        return self.temperature_c + 273.15


def load_parameters(path):
    """Parameters from the model bench's JSON file; a missing or malformed field raises."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ModelError(f"{path}: no such parameter file; run the model bench first")
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ModelError(f"{path}: not valid JSON ({error})") from None
    return parameters_from_dict(data, str(path))


def parameters_from_dict(data, where="parameters"):
    needed = ("corner", "freqs_hz") + COMPLEX_FIELDS + REAL_FIELDS
    missing = [name for name in needed if name not in data]
    if missing:
        raise ModelError(f"{where}: missing field {', '.join(missing)}")

    freqs = np.asarray(data["freqs_hz"], dtype=float)
    if freqs.ndim != 1 or freqs.size < 2 or np.any(np.diff(freqs) <= 0):
        raise ModelError(f"{where}: freqs_hz must be a rising list of frequencies")
    arrays = {}
    for name in COMPLEX_FIELDS:
        pairs = np.asarray(data[name], dtype=float)
        if pairs.shape != (freqs.size, 2):
            raise ModelError(f"{where}: {name} must hold one [real, imaginary] pair per frequency")
        arrays[name] = pairs[:, 0] + 1j * pairs[:, 1]
    reals = {}
    for name in REAL_FIELDS:
        value = data[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{where}: {name} {value!r} is not a finite number")
        reals[name] = float(value)
    for name, values in arrays.items():
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{where}: {name} holds values that are not numbers")
    return Parameters(str(data["corner"]), freqs, arrays, **reals)


def save_parameters(path, corner, freqs_hz, arrays, **reals):
    data = {"corner": corner, "freqs_hz": [float(f) for f in freqs_hz]}
    for name in COMPLEX_FIELDS:
        data[name] = [[float(v.real), float(v.imag)] for v in arrays[name]]
    data.update({name: float(reals[name]) for name in REAL_FIELDS})
    parameters_from_dict(data, str(path))
    pathlib.Path(path).write_text(json.dumps(data, indent=1) + "\n")


# Input network
# The source drives Rs, the gate coil and the core's g pin in series. The g pin impedance holds Cc,
# M1 with its degeneration (Re(Zin) = Rg + wT_eff Ls) and the gate wiring.

def gate_coil(p, freqs_hz, q=None, plain=False):
    """Gate coil impedance of one side; with q, its resistance is set by a winding Q instead."""
    z = p.at("z_gate_coil", freqs_hz)
    if q is None:
        return z
    l_dm = z.imag / (2 * np.pi * np.atleast_1d(freqs_hz))
    k = coupling(p, freqs_hz)
    # A winding of L_self = L_dm / (1 + k) at Q gives R = w L_self / Q; a plain coil has k = 0.
    l_winding = l_dm if plain else l_dm / (1.0 + k)
    return 2 * np.pi * np.atleast_1d(freqs_hz) * l_winding / q + 1j * z.imag


def coupling(p, freqs_hz):
    l_dm = p.at("z_gate_coil", freqs_hz).imag
    l_cm = p.at("z_gate_coil_cm", freqs_hz).imag
    return (l_dm - l_cm) / (l_dm + l_cm)


def input_impedance(p, freqs_hz, z_coil=None):
    """Zin seen from the source, one side: gate coil plus the g pin."""
    z_coil = gate_coil(p, freqs_hz) if z_coil is None else z_coil
    return z_coil + p.at("z_in_g", freqs_hz)


def pin_division(p, freqs_hz, z_coil=None):
    """v_g / e, the g pin voltage over the source EMF of one side."""
    return p.at("z_in_g", freqs_hz) / (RS + input_impedance(p, freqs_hz, z_coil))


def s11_db(p, freqs_hz):
    z = input_impedance(p, freqs_hz)
    return 20 * np.log10(np.abs((z - RS) / (z + RS)))


def wt_eff(p, frequency=F0_HZ):
    """wT that sets Re(Zin): (Re Zgate(Ls) - Re Zgate(0)) / Ls."""
    z_gate_ls = p.at("z_in_g", frequency) * p.at("gate_ratio", frequency)
    ls = p.at("z_source_coil", frequency).imag / (2 * np.pi * frequency)
    return float(((z_gate_ls.real - p.at("z_gate0", frequency).real) / ls)[0])


def device(p, frequency=F0_HZ):
    """M1's small-signal figures at one frequency, from the run with grounded sources."""
    w = 2 * np.pi * frequency
    y_gate = 1 / p.at("z_gate0", frequency)[0]
    y_source = p.at("y_source0", frequency)[0]
    return {
        "gm": y_source.real,
        "cgs": y_source.imag / w,
        "cgg": y_gate.imag / w,
        "rg": p.at("z_gate0", frequency)[0].real,
        "c_couple": p.c_couple,
        "ls": p.at("z_source_coil", frequency)[0].imag / w,
        "wt_eff": wt_eff(p, frequency),
    }


# Transconductance, cascode and output

def transconductance(p, freqs_hz, z_coil=None):
    """Gm = i_out / e: pin division times the degenerated stage's transfer through the cascode."""
    return pin_division(p, freqs_hz, z_coil) * p.at("transfer", freqs_hz)


def output_admittance(p, freqs_hz, port=True):
    """Core output (Rload, Ctune, M2), load coil, mixer gates and, with port, the 50 ohm side."""
    y = p.at("y_out", freqs_hz) + p.at("y_load_coil", freqs_hz) + p.at("y_mixer", freqs_hz)
    return y + 1 / R_PORT if port else y


def sdd21_db(p, freqs_hz):
    """Sdd21 into the 100 ohm port: 2 v_out / e of the half circuit."""
    v_out = transconductance(p, freqs_hz) / output_admittance(p, freqs_hz)
    return 20 * np.log10(np.abs(2 * v_out))


def mixer_gain_db(p, freqs_hz):
    """Gain into the mixer gates alone, from the incident wave e / 2."""
    v_out = transconductance(p, freqs_hz) / output_admittance(p, freqs_hz, port=False)
    return 20 * np.log10(np.abs(2 * v_out))


# Noise
# Shares of F - 1 at one frequency, each referred to the source's 4 k T0 Rs.

def nf_shares(p, frequency=F0_HZ, z_coil=None):
    kelvin = p.kelvin
    z_coil = gate_coil(p, frequency) if z_coil is None else np.atleast_1d(z_coil)
    gm_total = abs(transconductance(p, frequency, z_coil)[0])
    source_reactance = (z_coil + 1 / (2j * np.pi * frequency * p.c_couple))[0].imag
    y_tank = p.at("y_load_coil", frequency)[0]
    return {
        "gate coil": budget.resistor_share(z_coil[0].real, RS, kelvin),
        "Rg": budget.resistor_share(device(p, frequency)["rg"], RS, kelvin),
        "M1, cascode and Rload": budget.drain_noise_share(p.drain_noise_psd, gm_total, RS),
        # A shunt conductance G at the gate adds (Rs^2 + X^2) G / Rs, as feed_share does for 1 / G
        "gate feed": (RS**2 + source_reactance**2) * p.g_feed / RS * kelvin / T0,
        # The load coil's parallel loss G_p on each side adds G_p / (Gm^2 Rs), as load_share does
        "load coil": y_tank.real / (gm_total**2 * RS) * kelvin / T0,
    }


def nf_db(p, frequency=F0_HZ, z_coil=None):
    return budget.noise_figure_db(list(nf_shares(p, frequency, z_coil).values()))


def nf_against_q(p, q_values, frequency=F0_HZ):
    """NF with gate windings of each Q, for the coupled pair and for a plain coil of the same L_dm."""
    coupled = [nf_db(p, frequency, gate_coil(p, frequency, q)) for q in q_values]
    plain = [nf_db(p, frequency, gate_coil(p, frequency, q, plain=True)) for q in q_values]
    return np.array(coupled), np.array(plain)


# Distortion
# M1's differential current follows i = g1 v + g3 v^3 in its gate voltage. The output swing is
# taken as a cubic too, with its 1 dB compression at vdd - 0.2 V.

def gate_gain(p, freqs_hz):
    """M1 gate amplitude over the incident amplitude e / 2."""
    return np.abs(2 * pin_division(p, freqs_hz) * p.at("gate_ratio", freqs_hz))


def incident_power_dbm(amplitude):
    return 10 * np.log10(np.asarray(amplitude) ** 2 / RS / 1e-3)


def output_intercept(p):
    return budget.intercept_from_compression(p.vdd - HEADROOM_V)


def iip3_dbm(p, freqs_hz):
    """Input IIP3 of both sides, gate and output intercepts in cascade."""
    gate_intercept = budget.gate_intercept(p.g1, p.g3)
    incident_gate = gate_intercept / gate_gain(p, freqs_hz)
    incident_output = output_intercept(p) / 10 ** (mixer_gain_db(p, freqs_hz) / 20)
    gate = incident_power_dbm(incident_gate)
    output = incident_power_dbm(incident_output)
    return -10 * np.log10(10 ** (-gate / 10) + 10 ** (-output / 10))


def compression(p, pin_dbm, frequency=F0_HZ):
    """Gain into the mixer gates against the input power of both sides, from both cubics."""
    incident = np.sqrt(10 ** (np.atleast_1d(np.asarray(pin_dbm, dtype=float)) / 10) * 1e-3 * RS)
    small = 10 ** (mixer_gain_db(p, frequency)[0] / 20)

    # Gate cubic, then the output cubic on what it passes
    gate = incident * gate_gain(p, frequency)[0]
    gate_factor = 1 + 0.75 * (p.g3 / p.g1) * gate**2
    output = incident * small * np.abs(gate_factor)
    output_factor = 1 - output**2 / output_intercept(p) ** 2
    gain = small * np.abs(gate_factor) * np.maximum(output_factor, 1e-9)
    return 20 * np.log10(gain)


def p1db_dbm(p, frequency=F0_HZ):
    """Input power of both sides where the gain has fallen 1 dB."""
    pin = np.arange(-60.0, 20.0, 0.01)
    loss = compression(p, pin, frequency)[0] - compression(p, pin, frequency)
    beyond = np.nonzero(loss >= 1.0)[0]
    if beyond.size == 0:
        raise ModelError("the gain never falls 1 dB below +20 dBm")
    index = beyond[0]
    return float(np.interp(1.0, loss[index - 1:index + 1], pin[index - 1:index + 1]))


def desense_db(p, blocker_dbm, offset_hz, frequency=F0_HZ):
    """Gain lost by a small wanted tone at frequency under a blocker at frequency + offset.

    A blocker of gate amplitude B multiplies the wanted tone's g1 by 1 + (3/2)(g3/g1) B^2, and its
    output amplitude acts alike on the output cubic.
    """
    blocker = frequency + offset_hz
    incident = np.sqrt(10 ** (np.atleast_1d(np.asarray(blocker_dbm, dtype=float)) / 10) * 1e-3 * RS)
    gate = incident * gate_gain(p, blocker)[0]
    gate_factor = 1 + 1.5 * (p.g3 / p.g1) * gate**2
    output = incident * 10 ** (mixer_gain_db(p, blocker)[0] / 20) * np.abs(gate_factor)
    output_factor = 1 - 2 * output**2 / output_intercept(p) ** 2
    return -20 * np.log10(np.abs(gate_factor) * np.maximum(output_factor, 1e-9))


def blocker_for_desense_dbm(p, offset_hz, loss_db=1.0, frequency=F0_HZ):
    power = np.arange(-60.0, 20.0, 0.01)
    lost = desense_db(p, power, offset_hz, frequency)
    beyond = np.nonzero(lost >= loss_db)[0]
    if beyond.size == 0:
        raise ModelError(f"a blocker below +20 dBm does not take {loss_db:g} dB")
    index = beyond[0]
    return float(np.interp(loss_db, lost[index - 1:index + 1], power[index - 1:index + 1]))
