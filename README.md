# Mistwine

Mistwine is a 6 GHz differential low-noise amplifier hard macro for IHP SG13G2. It is an
inductively degenerated cascode on sg13_lv devices, driven from 50 ohm per side and loaded by the
gates of a receiver's mixer switching quad. Its two gate-matching coils are intertwined, so their
positive differential-mode mutual inductance gives the matching inductance from shorter metal with
less loss, which raises the coils' differential Q and lowers the noise figure. A second macro for
the same receiver, mistwine_vco, is a coupled-coil LC VCO whose tank coil comes from the same coil
generator; it is described in its own section below and is not drawn yet.

```
            gate_coils (k = 0.55)                                load_coil (centre tap ct)
 in_p ──┤ Lg_p ├── g_p ─┤Cc├─ M1p ──d_p──┬── M2ap, M2bp ──────── out_p ──┬── mixer quad gates
                   ▲          │          └── M3p ── vdd                   │
 in_n ──┤ Lg_n ├── g_n ─┤Cc├─ M1n ──d_n──┬── M2an, M2bn ──────── out_n ──┴──
          (coupled)           │          └── M3n ── vdd        Ctune, Rload across the outputs
                      s_p/s_n ── source_coil x2 ── vss          ct ── rppd feed ── vdd
 gm_reference ──► bias_mirror (cascoded replica, 20 kohm feeds, pd) ──► gates of M1
 vcas (RC from vdd) ──► gates of M2a
 gain_low, pd ──► gain_control (drivers on their own rail vsw) ──► gates of M2b and M3
```

The core (lna_core) holds the input pair, the cascode with its load resistor and tuning capacitor,
the steering devices of the gain step with their gain_control, the constant-gm reference, the bias
mirror and the supply decoupling. It is drawn by `layout/lna_core.py` with the PDK's PCells
(picture below) and signed off from its extraction. The coils sit outside the core as lumped models
made by `mistwine/coils.py`, which also carry the drawn metal runs inside the core from the
transistors to the coil pins.

![lna_core as drawn](doc/lna_core.png)

## Results

Every figure below is from the extracted layout of lna_core (Magic's capacitance extraction,
finger by finger), with the generated coil models, in the run `signoff run signoff/mistwine.toml`
(each bench alone is `signoff sim signoff/mistwine.toml BENCH --samples 0`). High gain is gain_low
low, the mode that the specification's rows judge; low gain is gain_low high. The step is Sdd21 in
high gain minus Sdd21 in low gain, both at 6 GHz from the sparam bench.

| Corner | Sdd21, high / low | Step | Sdd11, high / low | NF, high / low | IIP3, high / low | Least K, dm / cm, high | Least K, dm / cm, low | Power | M1 current |
|---|---|---|---|---|---|---|---|---|---|
| Limit | 12 dB at tt, else 10 dB / none | 8 to 12 dB | -8 dB / -8 dB | 4.0 dB (3.0 stretch at tt) / 6 dB (5 at tt) | -10 dBm / -6 dBm | 1 / 1 | 1 / 1 | 20 mW at tt | 3 mA |
| tt | 12.81 / 4.38 dB | 8.43 dB | -12.95 / -12.86 dB | 1.38 / 3.22 dB | -6.05 / 0.37 dBm | 4.19 / 3.77 | 28.8 / 4.70 | 19.47 mW | 7.73 mA |
| ss_cold | 11.60 / 3.20 dB | 8.40 dB | -11.62 / -11.62 dB | 1.21 / 2.92 dB | -4.54 / -1.23 dBm | 5.25 / 4.60 | 32.7 / 5.58 | 12.15 mW | 5.35 mA |
| ss_hot | 10.70 / 2.28 dB | 8.42 dB | -12.91 / -12.81 dB | 2.13 / 4.56 dB | -4.78 / -0.37 dBm | 5.51 / 4.67 | 35.3 / 5.85 | 14.53 mW | 6.40 mA |
| ff_cold | 14.36 / 5.94 dB | 8.42 dB | -12.69 / -12.68 dB | 0.84 / 2.18 dB | -7.30 / 0.13 dBm | 3.45 / 3.39 | 24.5 / 4.27 | 25.73 mW | 9.29 mA |
| ss_hot_bcs | 11.30 / 2.88 dB | 8.43 dB | -10.40 / -10.41 dB | 1.86 / 4.41 dB | -5.03 / -0.08 dBm | 4.37 / 4.08 | 29.8 / 5.07 | 19.73 mW | 8.69 mA |
| ff_cold_wcs | 12.95 / 4.60 dB | 8.35 dB | -13.08 / -13.04 dB | 1.07 / 2.53 dB | -6.02 / 0.53 dBm | 4.21 / 3.99 | 28.2 / 4.94 | 18.50 mW | 6.68 mA |
| ff_hot_low | 12.56 / 4.12 dB | 8.43 dB | -11.61 / -11.62 dB | 1.61 / 3.88 dB | -7.88 / -0.81 dBm | 3.46 / 3.27 | 24.7 / 4.15 | 22.18 mW | 9.78 mA |
| ff_hot_high | 13.72 / 5.28 dB | 8.45 dB | -13.45 / -13.27 dB | 1.46 / 3.43 dB | -8.60 / 0.04 dBm | 3.29 / 3.14 | 23.8 / 4.03 | 30.70 mW | 11.08 mA |

Sdd21 peaks below the band, near 5.1 GHz at every corner (13.47 dB at tt, 0.66 dB above its value
at 6 GHz, from the tt sparam run's sparam.s4p), while Sdd11 has its least value at 6.0 GHz. The
input match sets the band here; the gain's peak was not moved to 6 GHz, and what sets it was not
broken down. The sparam bench gives Sdd21, Sdd11, the step and K, the noise bench NF, the iip3 bench IIP3 (two
-35 dBm tones at 6.00 and 6.05 GHz, the lower side), and the startup bench the power and M1's
current. With a plain coil of the same differential inductance in place of the coupled gate coils,
NF in high gain reads 1.48 dB at tt and 0.90 to 2.27 dB over the corners (noise bench), 0.06 to
0.15 dB above the coupled coils. The step
into the mixer gates (iip3 bench, gain at -35 dBm) is 8.47 to 8.86 dB over the corners, 8.69 dB at
tt. Over the twelve mismatch samples at tt, Sdd21 reads 12.69 to 12.89 dB, the step 8.33 to 8.45 dB,
Sdd11 -13.02 to -12.85 dB, NF 1.37 to 1.39 dB and IIP3 -6.31 to -5.87 dBm. `signoff run` prints
every row at every corner and sample.

The outputs swing above vdd, so the output drains pass the kit's 1.6 V rating from drain to bulk
at inputs below the input P1dB. The P1dB and desense figures (Model, below) describe compression,
not a safe input level, and no run of the project has found the largest input that keeps every
device within its rating.

The margin targets for the drawn core (Sdd21 at least 12.7 dB at tt and 10.5 dB at every
corner, IIP3 at least -9 dBm at every corner, power at most 20 mW at tt) are met in this run, by
0.11 dB at tt, 0.20 dB at ss_hot, 0.40 dB at ff_hot_high and 0.53 mW.

The gain_edge bench feeds a -35 dBm tone at 6 GHz through the package model and steps gain_low
both ways: a 300 ps control edge behind 1 kohm drives two small kit inverters on their own supply,
which give gain_low edges near 200 ps. Settling is the time until the output amplitude stays within
0.5 dB of its final value.

| Corner | Settling after gain_low rises / falls | M1 current, peak deviation / step | vcas movement |
|---|---|---|---|
| Limit | 50 ns / 50 ns | 5% / 1% | 20 mV |
| tt | 5.7 / 4.7 ns | 1.31 / 0.10% | 1.55 mV |
| ss_cold | 22.3 / 21.3 ns | 2.56 / 0.08% | 1.69 mV |
| ss_hot | 12.0 / 11.0 ns | 2.42 / 0.15% | 1.64 mV |
| ff_cold | 3.7 / 2.5 ns | 1.16 / 0.06% | 1.47 mV |
| ss_hot_bcs | 12.0 / 11.3 ns | 4.29 / 0.18% | 2.34 mV |
| ff_cold_wcs | 7.5 / 2.5 ns | 1.25 / 0.08% | 1.68 mV |
| ff_hot_low | 5.0 / 4.5 ns | 2.31 / 0.17% | 2.21 mV |
| ff_hot_high | 3.0 / 2.5 ns | 1.40 / 0.11% | 2.09 mV |

The tightest of these is M1's peak deviation at ss_hot_bcs, 4.29% against 5%: on either edge the
switched gates draw their charge from vsw, and the on gates follow vsw's sag
(doc/notes/gain_step.md).

The startup bench gives start-up figures on the extracted core of 0.98 to 1.43 us from the start of
the ramp (limit 2 us, worst at ss_cold) and 0.42 to 0.67 us after a pd pulse.

The schematic's NF is the conservative figure. Its RF instances carry the model's own gate
resistance, while the extraction connects every finger and gives a lower gate resistance. The
schematic figures of the gain step, from the same benches with `--schematic`, are in
doc/notes/gain_step.md (step 8.40 dB at its least). The schematic as it stands reads NF 1.82 dB at
tt in high gain and 5.21 dB at ss_hot in low gain (`signoff sim signoff/mistwine.toml noise
--schematic --samples 0`).

On the drawn core, `make rules` measures the farthest N+ area outside a well at 17.06 um from a
substrate tie (LU.b, limit 20 um). The least space beside a wide line is 0.36 um on Metal1 (limit
0.22 um) and 0.30 to 0.40 um on Metal2 to Metal5 (limit 0.24 um). No line passes the 10 um width
and run of the 0.6 um rule with a neighbour under 1.2 um, and no TopMetal2 line passes the 5 um
width and 50 um run with a neighbour under 10 um. `signoff run signoff/lna_core.toml` passes DRC,
LVS and the extraction, and gives the core's area as 40607 um2.

The iip3 bench runs the extracted core with the fingers that share their nets and sizes folded into
one instance each (`benches/iip3_run.py`), which keeps the 1 ps step that the IM3 floor needs.
Before the redraw, one unfolded two-tone run at ss_cold took 36 minutes on one thread, against
under a minute folded, and read -4.57 dBm against -4.44 dBm folded on the same netlist. The whole of
`.ci/run` on a clean clone with an empty HOME, with both of the amplifier's sign-off runs at the
release bars and the VCO's run at its nine corners, took 72 minutes on 8 cores with nothing else
running. The VCO's run took 39 minutes of it (mistwine_vco, below), and the amplifier's part, with
the setup, the rules and pytest, the rest.

| Corner | Process | Supply | Temperature | Passives and coil metal |
|---|---|---|---|---|
| tt | tt | 1.20 V | 27 C | typical |
| ss_cold, ss_hot | ss | 1.08 V | -40 C, 85 C | slow |
| ff_cold | ff | 1.32 V | -40 C | fast |
| ss_hot_bcs | ss | 1.08 V | 85 C | fast |
| ff_cold_wcs | ff | 1.32 V | -40 C | slow |
| ff_hot_low | ff | 1.08 V | 85 C | fast |
| ff_hot_high | ff | 1.32 V | 85 C | fast |

The coupled gate coils are worth about 0.08 dB of NF at typical against a plain coil of the same
differential inductance at Q = 15, because the coil loss is a small share of the noise here. The
error budget (`make budget`) prints each share per corner.

The sparam bench takes the mixed-mode blocks and Rollett K from scikit-rf (`Network.se2gmm` with
p = 2, and `Network.stability`), with the modes referred to 100 ohm and 25 ohm. On the extracted
sparam runs at tt, ss_cold and ff_hot_low these gave the same Sdd21, Sdd11 and least K in both
modes as the Bockelman transform and the Rollett formula written out by hand, to four decimals.
tests/test_rf.py keeps those formulas as the reference on six frequencies of the tt run
(tests/cases/sparam_tt.s4p).

Each winding's Q is held at or below 15 at 6 GHz, 27 C and typical metal, which the coil generator
asserts. At ff_cold the metal resistance is about half of that, so the model's Q rises above 15
there. The records too long for CI are in doc/long_runs.md.

## Model

`mistwine/model.py` gives the amplifier's gain, match, noise and distortion from the equations of
its half circuit. The source drives Rs, the gate coil and the core's g pin in series, the degenerated
stage turns the g pin voltage into an output current, and that current sees the core's output
(Rload, Ctune, M2), the load coil, the mixer gates and, for Sdd21, the 50 ohm side of the port. NF
adds the shares of the gate coil, Rg, the drain noise of M1 with the cascode and Rload, the gate
feed and the load coil. IIP3 and P1dB come from M1's cubic in its gate voltage and from the output
swing, taken as a cubic with its 1 dB compression at vdd - 0.2 V.

Its parameters come from the model bench (`signoff sim signoff/mistwine.toml model`), which runs
AC, noise and DC runs of the extracted core with M1's gate nets brought out, and AC runs of the
coils and the mixer gates alone, at the same corner. The bench then runs the whole amplifier for
the transistors' own Sdd21. The table is from that bench at every corner, in the run
`signoff run signoff/mistwine.toml`. The model reads IIP3 up to 2.2 dB higher than the transistors
at the fast corners (ff_hot_high), because its output cubic takes a fixed 0.2 V of headroom, so the
IIP3 row is judged on the transistors alone.

| Corner | Sdd21, model | Sdd21, transistors | Difference (limit 1 dB) | NF | Least IIP3, 5.5 to 6.5 GHz | P1dB | Blocker for 1 dB desense, 100 MHz away | wT_eff |
|---|---|---|---|---|---|---|---|---|
| tt | 13.17 dB | 12.81 dB | 0.36 dB | 1.88 dB | -7.2 dBm | -16.6 dBm | -19.4 dBm | 110 Grad/s |
| ss_cold | 11.94 dB | 11.60 dB | 0.34 dB | 1.66 dB | -8.2 dBm | -17.4 dBm | -20.2 dBm | 93 Grad/s |
| ss_hot | 11.11 dB | 10.70 dB | 0.41 dB | 2.68 dB | -7.1 dBm | -16.3 dBm | -19.1 dBm | 87 Grad/s |
| ff_cold | 14.68 dB | 14.36 dB | 0.32 dB | 1.24 dB | -7.0 dBm | -16.6 dBm | -19.5 dBm | 131 Grad/s |
| ss_hot_bcs | 11.72 dB | 11.30 dB | 0.42 dB | 2.40 dB | -6.9 dBm | -16.2 dBm | -19.1 dBm | 90 Grad/s |
| ff_cold_wcs | 13.30 dB | 12.95 dB | 0.34 dB | 1.50 dB | -6.6 dBm | -16.0 dBm | -18.7 dBm | 111 Grad/s |
| ff_hot_low | 12.99 dB | 12.56 dB | 0.43 dB | 2.15 dB | -7.6 dBm | -17.0 dBm | -19.9 dBm | 105 Grad/s |
| ff_hot_high | 14.11 dB | 13.72 dB | 0.39 dB | 1.99 dB | -6.4 dBm | -15.9 dBm | -18.8 dBm | 123 Grad/s |

The model describes the high-gain mode alone. P1dB is a stretch row (at least -18 dBm, from the
model), met at every corner. The wT_eff that sets Re(Zin) is 110 Grad/s at tt against M1's gm/Cgg
of 155 Grad/s, because about 35 fF of wiring on each gate net (doc/notes/gate_wiring.md) still
shunts the gate instead of sitting across gate and source. Before the redraw the gate nets held
about 72 fF each and wT_eff read 84 Grad/s.

Mistwine has no logic, so it has no logic bench, no digital flow and no logic fault.

## Ports

| Port | Direction | Description |
|---|---|---|
| in_p, in_n | input | RF input, 100 ohm differential, DC-blocked inside the core |
| out_p, out_n | output | RF output to the mixer gates, DC near vdd through the load coil |
| pd | input | power-down, active high, CMOS levels |
| gain_low | input | low-gain mode, active high, CMOS levels, no state |
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 85 C |

## mistwine_vco

mistwine_vco is the receiver's LO source, a second macro beside the amplifier. It is an LC
oscillator whose tank inductor (tank_coils) is an intertwined, centre-tapped pair made by the same
coil builder as the amplifier's load coil, so the windings' positive coupling raises the tank's Q
for the same metal loss. A cross-coupled sg13_lv PMOS pair on a PMOS tail drives the tank, which
sits at 0 V DC through the centre tap, and an AC-coupled CMOS inverter a side drives the gates of
the mixer's switching quad.

```
                 vdd
                  │
          tail (PMOS, L 1 um) ── Ctail to vdd        vco_bias: gm_reference copy ──► tail
                  │
          ┌── M5p ╳ M5n ──┐          cross-coupled PMOS pair, wells on the common source
   tank_p ┤               ├ tank_n ──► lo_buffer ──► lo_p, lo_n (mixer quad gates)
          │ tank_coils    │          1.0 nH across, centre tap to vss
          │ varactors     │ ◄── vtune (gates at vvar through cmim)
          │ band bank     │ ◄── band[2:0] (switch nodes parked at vmid)
                 vss
```

| Port | Direction | Description |
|---|---|---|
| lo_p, lo_n | output | LO to the gates of a mixer switching quad |
| vtune | input | analog tuning, 0.1 V to vdd - 0.1 V, frequency falls as vtune rises |
| band2, band1, band0 | input | band[2:0], static CMOS, 0 is the highest band and 7 the lowest |
| pd | input | power-down, active high, CMOS levels |
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 85 C |

| Block | File |
|---|---|
| vco_core | circuits/vco_core.spice |
| vco_bias | circuits/vco_bias.spice |
| lo_buffer | circuits/lo_buffer.spice |
| tank_coils | circuits/coils.spice, generated by mistwine/coils.py |
| mistwine_vco | circuits/mistwine_vco.spice |

The VCO is not drawn yet, so every figure below is from the schematic, in the run
`signoff run signoff/vco.toml` (each bench alone is `signoff sim signoff/vco.toml BENCH --corner
CORNER --samples 0`). The vco_range bench gives the two ends of the range and the stress in those
runs. vco_band runs every band at both vtune ends, each as its own 5 ns transient from its own
operating point, and gives the overlap, the LO swing, the stress, Kvco, pushing and each band's
power. vco_startup releases pd in band 7 with vtune high and runs 300 ns, long enough for the tail's
bias to settle, and gives the start-up time and the settled LO swing and power. The benches feed
vdd through the package model, drive vtune, band and pd through 1 kohm and kit inverters, and load
lo_p and lo_n with the mixer quad's gates.

| Corner | Band 7 low end / band 0 high end | Least overlap | Least LO swing, band table / settled in band 7 | Start-up after pd | Stress, range / bands | Power, most of any band | Power, settled in band 7 | Kvco, band 7 / band 0 | Pushing |
|---|---|---|---|---|---|---|---|---|---|
| Limit | 5.5 / 6.5 GHz | 0.333 | 0.8 V | 1 us | 1.6 V | 6 mW at tt | none | none | none |
| tt | 5.11 / 6.78 GHz | 0.60 | 1.21 / 1.21 V | 0.136 us | 1.40 / 1.415 V | 6.32 mW | 5.85 mW | -311 / -573 MHz/V | -126 MHz/V |
| ss_cold | 5.05 / 6.80 GHz | 0.48 | 0.746 / 0.705 V | 0.169 us | 1.24 / 1.398 V | 3.88 mW | 3.32 mW | -304 / -565 MHz/V | +381 MHz/V |
| ss_hot | 5.01 / 6.76 GHz | 0.52 | 0.746 / 0.721 V | 0.178 us | 1.25 / 1.261 V | 4.43 mW | 3.93 mW | -320 / -604 MHz/V | +284 MHz/V |
| ff_cold | 5.20 / 6.77 GHz | 0.67 | 1.34 / 1.34 V | 0.102 us | 1.53 / 1.567 V | 8.48 mW | 7.96 mW | -303 / -530 MHz/V | -100 MHz/V |
| ff_hot_high | 5.19 / 6.75 GHz | 0.66 | 1.31 / 1.31 V | 0.111 us | 1.55 / 1.574 V | 9.48 mW | 9.05 mW | -299 / -524 MHz/V | -64 MHz/V |
| ff_cold_wcs | 4.89 / 6.60 GHz | 0.61 | 1.31 / 1.31 V | 0.129 us | 1.53 / 1.561 V | 6.96 mW | 6.40 mW | -279 / -539 MHz/V | -94 MHz/V |
| ff_hot_wcs | 4.88 / 6.57 GHz | 0.60 | 1.27 / 1.27 V | 0.142 us | 1.56 / 1.575 V | 7.70 mW | 7.36 mW | -274 / -528 MHz/V | -59 MHz/V |
| ss_hot_bcs | 5.38 / 6.96 GHz | 0.56 | 1.12 / 1.13 V | 0.143 us | 1.31 / 1.308 V | 5.87 mW | 5.52 mW | -322 / -558 MHz/V | +225 MHz/V |
| ss_cold_bcs | 5.43 / 6.99 GHz | 0.52 | 1.17 / 1.17 V | 0.136 us | 1.31 / 1.403 V | 5.16 mW | 4.77 mW | -300 / -522 MHz/V | +205 MHz/V |

The last four corners cross passives against transistors: ff_cold_wcs and ff_hot_wcs are ff at
1.32 V with wcs resistors and cmim and the coil metal at 1.32 times, ss_hot_bcs and ss_cold_bcs
are ss at 1.08 V with bcs passives and the coil metal at 0.68 times. Since every tank capacitor is
cmim, they set the ends of the range. Band 0 reaches 6.57 GHz at ff_hot_wcs, 1.1% above its row,
and band 7 reaches 5.43 GHz at ss_cold_bcs, 1.3% below its row.

Three rows on two figures are missed, and they stand in signoff/pending with their best figures.
The power at tt is 6.32 mW in band 0 with vtune at 0.1 V, against 6 mW: the buffer's current
follows the frequency, so band 0 draws 0.33 mW more than band 7. The LO swing misses 0.8 V at the
ss corners in bands 4 to 7, least in band 7 with vtune high, 0.705 V settled at ss_cold and
0.721 V at ss_hot. The short runs of the band table read it 3 to 6% higher there, so the settled
row (vco_lo_swing_settled) is the one to read. In band 7 the bank's switches add the most loss,
the coil's metal is a third more resistive at the ss corners, and the tail carries about a fifth
less current than at tt, so the buffer gains only about 1.2. The two rows pull against each other:
four attempts on power (doc/notes/vco_core.md, Power at tt) met 6 mW only by taking the LO swing
at ss_hot down to about 0.71 V, and about 6.6 mW at tt would be needed for 0.8 V at the ss corners
on this bias. Four earlier attempts raised the LO swing from 0.365 V (same note, Swing at the ss
corners), and the bank widened for the range at the crossings took about 5% of it back (same note,
Range at crossings of passives against transistors). The stress is thin at 1.32 V: the on switch of bit 2 peaks at
1.575 V at ff_hot_wcs and ff_hot_high, and a varactor's gate against its well at 1.567 V at
ff_cold and at 1.578 V at ss with 1.32 V and -40 C (benches/long/vco_crossings.toml). Kvco falls from about
-550 MHz/V in band 0 to -300 MHz/V in band 7, and the tank's common mode stays within 3 mV of 0 V.

`signoff run signoff/vco.toml` with its planted fault took 39 minutes (1812 s for the rows and
510 s for the fault) in a run of `.ci/run` on 8 cores with nothing else running. The start-up bench
at the nine corners takes most of it, and its run at ss_cold_bcs alone about 17 minutes. make check
runs it after the amplifier's two configurations.

The phase-noise estimate at 1 MHz from the carrier, in band 4 at mid vtune, counts white noise at
the carrier alone. It leaves out the low-frequency noise of the varactor gates' bias resistors,
which alone puts the phase noise at 1 MHz above -115 dBc/Hz at tt, so both phase-noise rows
(-115 dBc/Hz at tt and -112 dBc/Hz at every corner) are failing, and they stand in
signoff/pending. The white part of the estimate reads -114.94 dBc/Hz at tt, -117.11 at ss_cold,
-113.78 at ss_hot, -116.26 at ff_cold and -114.72 at ff_hot_high, from `signoff run
benches/long/vco_long.toml` (`make long-vco`). The same run gives the start-up from a 100 ns supply
ramp within 0.237 us at every corner (ss_hot) and holds the pd release start-up (0.134 to
0.137 us), the ramp start-up (0.197 to 0.201 us) and the LO swing (at least 1.204 V) over the
twelve mismatch samples at tt, where the band ends move by under 0.3%. Every other row of that run
is met. It took 81 minutes on 8 cores and is recorded in doc/long_runs.md. How the phase-noise estimate is made is in doc/notes/phase_noise.md.

## Getting started

You need the tools of the chip machine on PATH (ngspice 45, the IHP SG13G2 kit under
`$PDK_ROOT`) and `signoff`, the project's sign-off command. Both commands below install the
Python packages first (numpy, scipy, scikit-rf, matplotlib, klayout and pytest, from PyPI). The
layout script runs in `$PYTHON_EXE`, whose klayout module loads the PDK's PCells.

Run every bench of the amplifier once at the typical corner and print its figures:

    make typical

Pass the tests, then sign off every configuration in `signoff/`:

    make check

`make check` is the test command that CI runs. It draws the core and measures the two kit rules
that the specification names on it (`make rules`, which first runs `make layout` to write
build/gds/lna_core.gds), runs pytest, and then runs `signoff run --release` on the amplifier's two
configurations and `signoff run` on the VCO's. signoff/mistwine.toml holds every row of the
specification on the extracted core, with the model, the gain step's rows and the circuit faults,
and signoff/lna_core.toml holds DRC, LVS, the extraction, the start-up row and the layout fault.
signoff/vco.toml holds the VCO's benches, its own rows on its schematic, its planted fault and the
four corners that cross passives against transistors, and it includes the locked limits of
signoff/vco.limits.toml (the five table corners and the range, overlap, typical LO swing and
start-up rows).

`signoff` is a tool that the project needs, and the last line of each `signoff run` is its verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list
in `signoff/pending`, which holds every row not met and every part not built yet, each with its
reason. With `--release` nothing may be open, and nothing of the amplifier is. The rows that the
VCO misses stand there with their best figures, and its configuration runs without the release
bars until they are met.

Other targets: `make runs` copies the in-core runs that the layout script measured into
`layout/lna_core_runs.toml` and regenerates the coils, and `make picture` redraws
`doc/lna_core.png`. `make coils` regenerates `circuits/coils.spice` from `mistwine/coils.py` and
prints the in-core runs of `layout/lna_core_runs.toml`, which the coil models carry between each
core-side port and the coil's own lead.
`make budget` prints the error budget from block benches of M1, each biased at the current and
drain voltage that M1 has in the whole macro at that corner.
`make datasheet` writes the datasheet (doc/datasheet.md) and its plots in doc/datasheet/ from the
last `signoff run signoff/mistwine.toml`, and the core's area from the last
`signoff run signoff/lna_core.toml`, with its prose taken from doc/datasheet_template.md. It
needs the model bench's parameters, or `DATASHEET_OPTIONS=--no-model`, which leaves the model's
curves out and says so. `DATASHEET_RUNS` names other sign-off folders, such as the `signoff sim`
folders of every bench.

`make long` runs the records too long for CI, which doc/long_runs.md keeps: `make long-ramp` (the
slow supply ramp on the schematic), `make long-p1db` (input P1dB at 6 GHz on the extracted core,
about 45 minutes), `make long-iip3` (IIP3 at 5.5, 6.0 and 6.5 GHz on the extracted core) and
`make long-vco` (the VCO's supply-ramp start-up, phase noise, fast-corner start-up and mismatch
samples, benches/long/vco_long.toml) and `make long-vco-crossings` (the VCO's band table and
start-up at slow and cold at 1.32 V and fast and hot at 1.08 V, benches/long/vco_crossings.toml).

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one block a file: input_pair, cascode, gain_control, gm_reference, bias_mirror, lna_core, mistwine, vco_core, vco_bias, lo_buffer, mistwine_vco, and the generated coils |
| benches/ | ngspice decks (sparam, noise, iip3, gain_edge, startup, vco_range, vco_band, vco_startup, vco_ramp, vco_phase_noise, lo_buffer), their post scripts and run scripts, the mixer_quad load and the M1 block bench |
| benches/long/ | the records too long for CI, with their own configurations |
| mistwine/ | coil generator, RF measurements, oscillation and phase-noise measurements, error budget, behavioural model, datasheet generator |
| layout/ | the layout script of lna_core, its measured in-core runs, the rule script, the gate-wiring script and the picture script |
| signoff/ | the sign-off configurations, the locked limits of the amplifier, the VCO's corners and the pending list |
| tests/ | pytest tests, self-made inputs in tests/cases, planted faults in tests/faults |
| doc/ | the datasheet with its template and plots, the design review table, the records too long for CI and short notes on each design failure |
