# Retune on the extracted core

The first extraction of the drawn core moved the input well away from the schematic. Re(Zin) fell
from about 27 to 20 ohm a side and the input resonated low, so Sdd11 read -6.8 dB at tt. This note
records each attempt that brought the match and the gain back, in order, with the run that gave
its figures. Every figure is Sdd21 and Sdd11 at 6 GHz from the sparam bench
(`signoff sim signoff/mistwine.toml sparam --corner CORNER --samples 0`).

Attempts 0 to 4 were run before the bias blocks were drawn. Their netlist is the extraction of the
rest of the core, with the schematic of gm_reference and bias_mirror beside it. From attempt 5 on,
every figure is from the extraction of the whole core.

## Where the input went

The extraction simulates every finger on its own and carries the wiring capacitance. On the gate
nets that came to about 38 fF to vss a side, of which about 27 fF sits inside the row (the
PCells' gate rings and the gate bus over the row). A shunt capacitance at the gate divides the
source degeneration's real part down, so Re(Zin) fell faster than wT. Removing wiring
capacitance net by net in the extracted netlist showed which nets cost the most.

| Wiring capacitance removed (attempt 2 netlist) | Sdd21 peak | Least Sdd11 |
|---|---|---|
| none | 12.87 dB | -8.82 dB |
| on d_p and d_n | 12.97 dB | -8.98 dB |
| on out_p and out_n | 12.68 dB | -8.93 dB |
| on s_p and s_n | 13.07 dB | -9.33 dB |
| on gate_p and gate_n | 13.16 dB | -15.4 dB |

The drain to source (40 fF) and drain to output (40 fF) couplings sit between the PCells' own
alternating strips. Narrowing the Metal3 bars that strap them from 0.71 to 0.40 um moved them by
only 3 fF and Sdd21 by 0.02 dB (attempt 3), so they were left as drawn.

## Attempts

| Attempt | Change | tt Sdd21 / Sdd11 | Worst other corner | Kept |
|---|---|---|---|---|
| 0 | first extraction, coils as on the schematic (gate coils outer 232 um, source coil 76 um, load 310 um) | 12.48 / -6.78 dB, Zin 20.3+14.1j | not run | no |
| 1 | gate coils 210 um, source coil 95 um | 12.25 / -8.10 dB, Zin 22.3-7.4j | not run | no |
| 2 | Cc top plates on the gate nets (the bottom plate's substrate capacitance moves to the coil side), gate buses 1.4 um apart instead of 0.6 um, gate coils 216 um | 12.37 / -8.71 dB | ss_cold 10.61 / -7.78 dB | layout kept |
| 3 | Metal3 bars 0.40 um wide | 12.01 / -9.24 dB (source coil 110 um) | not run | kept, no effect |
| 4 | drawn in-core runs in the coil models (source coil Q 8.9 to 5.5, gate coil Q 12.6 to 9.3), source coil 100 um, load 330 um | 12.14 / -8.92 dB | ss_cold 10.37 / -8.10 dB | yes |
| 5 | whole core extracted, bias drawn with the narrower current spread | 12.14 / -8.91 dB | ss_hot_bcs -7.75 dB (Sdd11), ss_hot 10.13 dB | no, Sdd11 missed |
| 6 | Rload 1.1 to 0.9 kohm and 10% more bias current (rsil 24.5 to 21 um) | 12.34 / -9.12 dB | ss_hot_bcs -7.64 dB | yes |
| 7 | gate_n bus 2.6 um from gate_p and clear of the s_p source bus, which removed 6.6 fF gate to gate and 7.3 fF gate_n to s_p | 12.37 / -9.38 dB | ss_hot_bcs -7.86 dB | yes |
| 8 | gate coils 220 um, source coil 106 um | 12.23 / -10.03 dB | ss_hot_bcs 10.75 / -8.33 dB, ss_hot 10.16 dB | yes |

Attempt 6 trades the load for current. Sdd21 into the 100 ohm port hardly depends on Rload, because
the port loads the output far more, but the gain into the mixer gates alone does, and IIP3 follows
it. On the schematic, IIP3 at ff_hot_high rose from -9.49 to -8.42 dBm with the two changes
together, while Sdd21 at tt rose by 0.2 dB and the power at tt went from 17.2 to 19.4 mW.

Sdd11 at ss_hot_bcs is the least margin of the match. That corner pairs slow transistors with the
low resistor corner, so the coils' own resistance (coil_metal_r = 0.68) adds least to Re(Zin).

## Two-tone run time

The extracted amplifier has 339 MOS instances (312 NMOS and 27 PMOS), one a finger. The first
two-tone run on it, at ss_cold, did not end within the bench's 15 minutes. Run by hand on one
thread, the same deck took 36.0 minutes, because its PSP NQS fingers cost about 30 ms a time step
and the 1 ps step that the IM3 floor needs gives about 46,000 steps. The KLU solver only halved the
time.

Fingers on the same four nets with the same sizes are exact parallel copies, so benches/iip3_run.py
folds them into one instance with m before the run. That leaves 29 instances. The kit's mismatch
model divides the threshold and mobility spread by sqrt(m), so the folded spread equals that of the
separate fingers. On the same netlist at ss_cold (before attempt 6), the unfolded run read
-4.57 dBm and 29.09 dB into the mixer gates, and the folded run -4.44 dBm and 29.09 dB. The
0.13 dB between them comes from the different time steps that the two matrices take, and is small
against the 1.8 dB of margin at ff_hot_high.

## Retune on the redrawn rows

The rows were redrawn for the split cascode (M2a, M2b and the steering device M3 on each d node),
and each gate net's wiring fell from 72 to 77 fF to 35 fF (doc/notes/layout.md). With the coils as
they were, the extracted core read 12.39 dB and -11.41 dB at tt, with Zin_dd at 67.5-32.3j: the
smaller shunt capacitance had moved the input resonance up to about 6.6 GHz. Every figure below is
from the extracted core with gain_low held low, Sdd21 and Sdd11 at 6 GHz from
`signoff sim signoff/mistwine.toml sparam --corner CORNER --samples 0`, and outer diameters in um.

| Attempt | Gate coils | Source coil | Load coil | tt Sdd21 / Sdd11 | tt Zin_dd | Other corners | Kept |
|---|---|---|---|---|---|---|---|
| 0 | 220 | 106 | 330 | 12.39 / -11.41 dB | 67.5-32.3j | not run | no |
| 1 | 245 | 106 | 330 | 12.44 / -14.05 dB | 69.6+14.6j | not run | no, resonance at 5.8 GHz |
| 2 | 236 | 106 | 330 | 12.50 / -14.61 dB | 68.7-2.7j | not run | no |
| 3 | 236 | 106 | 310, 300 | 12.48 / -14.56 dB, 12.46 / -14.53 dB | 68.6-2.8j | not run | no |
| 4 | 236 | 95 | 330 | 12.78 / -13.20 dB | 64.1-0.3j | ss_hot_bcs 11.23 / -10.51 dB, ss_hot 10.66 dB, ff_cold 14.33 / -13.04 dB | no |
| 5 | 236 | 95 | 350 | 12.79 / -13.24 dB | 64.2-0.3j | not run | no |
| 6 | 238 | 88 | 330 | 12.96 / -12.34 dB | 61.3+4.9j | not run | no |
| 7 | 237 | 92 | 330 | 12.86 / -12.84 dB | 62.9+2.2j | ss_hot_bcs 11.29 / -10.24 dB, ss_hot 10.72 / -12.77 dB | yes |

The load coil hardly moves Sdd21 at 6 GHz, because the 100 ohm port sets the output's bandwidth.
The source coil trades match for gain: a smaller one lowers Re(Zin), and Sdd21 rises because the
input's effective transconductance goes as wT / (Rs + Re(Zin)). Attempt 7 keeps 2.8 dB of Sdd11
margin at tt and 2.2 dB at ss_hot_bcs, the corner with the least. At attempt 7, the noise bench
read NF 1.66 dB at tt (with its source then at 317 K, which adds 0.093 to F) and the two-tone bench
-8.81 dBm at ff_hot_high
(`signoff sim signoff/mistwine.toml noise --corner tt --samples 0`, and `iip3` at ff_hot_high). The
other corners, the mismatch samples and the gain-step rows were not run.

## Check after the gain step's redraw

gain_control was redrawn for its new sizes and the NOR, and the cascode for the 48/80/80 split,
with the coils of attempt 7 above. Every figure below is from the extracted core with gain_low held
low (`signoff sim signoff/mistwine.toml sparam --corner CORNER --samples 0`).

| Attempt | Gate coils | Source coil | Load coil | Rload | tt Sdd21 / Sdd11 | tt Zin_dd | Other corners | Kept |
|---|---|---|---|---|---|---|---|---|
| 8 | 237 | 92 | 330 | l = 6.5 um | 12.89 / -12.89 dB | 63.1+2.0j | ss_hot 10.78 / -12.84 dB, ss_hot_bcs 11.39 / -10.35 dB, ff_cold 14.45 / -12.64 dB | no, IIP3 -9.23 dBm at ff_hot_high |
| 9 | 237 | 92 | 330 | l = 6 um | 12.83 / -12.89 dB | 63.1+2.0j | ss_hot 10.72 / -12.84 dB, ss_hot_bcs 11.31 / -10.35 dB, ff_cold 14.37 / -12.64 dB | yes |

Every target holds without a change to the coils: 12.7 dB or more at tt, 10.5 dB or more at every
corner run, and Sdd11 with 2.3 dB of margin at ss_hot_bcs. Attempt 9 lowers Rload for IIP3
(doc/notes/gain_against_iip3.md), which reads -8.60 dBm at ff_hot_high. ss_cold, ff_cold_wcs,
ff_hot_low and the mismatch samples were not run.
