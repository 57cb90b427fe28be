# Mistwine

Mistwine is a 6 GHz differential low-noise amplifier hard macro for IHP SG13G2. It is an
inductively degenerated cascode on sg13_lv devices, driven from 50 ohm per side and loaded by the
gates of a receiver's mixer switching quad. Its two gate-matching coils are intertwined, so their
positive differential-mode mutual inductance gives the matching inductance from shorter metal with
less loss, which raises the coils' differential Q and lowers the noise figure.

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
finger by finger), with the generated coil models. Where the schematic differs it stands beside in
parentheses. The runs are `signoff sim signoff/mistwine.toml BENCH --samples 0` for the extracted
core and the same with `--schematic` for the schematic.

| Corner | Sdd21 | Sdd11 | NF | NF, plain coil | IIP3 | Least K, dm / cm | Power | M1 current |
|---|---|---|---|---|---|---|---|---|
| Limit | 12 dB at tt, else 10 dB | -8 dB | 4.0 dB (3.0 dB stretch at tt) | none | -10 dBm | 1 / 1 | 20 mW at tt | 3 mA |
| tt | 12.23 dB (12.25) | -10.0 dB (-11.3) | 1.64 dB (2.04) | 1.72 dB (2.10) | -5.5 dBm (-5.6) | 4.2 / 2.6 | 19.3 mW | 7.7 mA |
| ss_cold | 11.07 dB (11.22) | -9.2 dB (-11.3) | 1.49 dB (1.80) | 1.56 dB (1.85) | -4.2 dBm (-5.0) | 5.0 / 3.1 | 12.1 mW | 5.3 mA |
| ss_hot | 10.16 dB (10.36) | -9.9 dB (-10.6) | 2.34 dB (2.73) | 2.46 dB (2.82) | -4.3 dBm (-4.6) | 5.3 / 3.3 | 14.4 mW | 6.4 mA |
| ff_cold | 13.75 dB (13.65) | -10.1 dB (-12.1) | 1.15 dB (1.49) | 1.19 dB (1.53) | -6.8 dBm (-6.9) | 3.5 / 2.2 | 25.6 mW | 9.3 mA |
| ss_hot_bcs | 10.76 dB (10.93) | -8.3 dB (-9.7) | 2.13 dB (2.53) | 2.22 dB (2.59) | -4.7 dBm (-5.0) | 4.3 / 2.8 | 19.7 mW | 8.7 mA |
| ff_cold_wcs | 12.39 dB (12.41) | -10.2 dB (-12.7) | 1.35 dB (1.68) | 1.41 dB (1.73) | -5.4 dBm (-5.8) | 4.2 / 2.6 | 18.4 mW | 6.6 mA |
| ff_hot_low | 12.00 dB (12.08) | -9.3 dB (-11.3) | 1.88 dB (2.32) | 1.96 dB (2.39) | -7.6 dBm (-7.7) | 3.5 / 2.3 | 22.1 mW | 9.7 mA |
| ff_hot_high | 13.12 dB (13.05) | -10.4 dB (-11.4) | 1.71 dB (2.19) | 1.80 dB (2.25) | -8.2 dBm (-8.2) | 3.3 / 2.2 | 30.5 mW | 11.0 mA |

The power and M1 current come from the startup bench, whose start-up figures on the extracted core
are 0.98 to 1.44 us from the start of the ramp (limit 2 us, worst at ss_cold) and 0.42 to 0.68 us
after a pd pulse. Over the twelve mismatch samples at tt, Sdd21 reads 12.01 to 12.36 dB, Sdd11
-10.1 to -9.9 dB, NF 1.63 to 1.66 dB and IIP3 -5.8 to -5.3 dBm. `signoff run` prints every row at
every corner.

The schematic's NF is the conservative figure. Its RF instances carry the model's own gate
resistance, while the extraction connects every finger and gives a lower gate resistance, so the
extracted NF reads 0.3 to 0.5 dB lower. The schematic has no wiring capacitance, so its Sdd11 reads
better than the drawn core's.

On the drawn core, `make rules` measures the farthest N+ area outside a well at 17.06 um from a
substrate tie (LU.b, limit 20 um). The least space beside a wide line is 0.36 um on Metal1 (limit
0.22 um) and 0.24 to 0.40 um on Metal2 to Metal5 (limit 0.24 um). No line passes the 10 um width
and run of the 0.6 um rule with a neighbour under 1.2 um, and no TopMetal2 line passes the 5 um
width and 50 um run with a neighbour under 10 um.

The iip3 bench runs the extracted core with the fingers that share their nets and sizes folded into
one instance each (`benches/iip3_run.py`), 29 MOS instances in place of 339. One unfolded two-tone
run at ss_cold took 36 minutes on one thread with the 1 ps step that the IM3 floor needs, against
under a minute folded, and read -4.57 dBm against -4.44 dBm folded on the same netlist. The whole of
`.ci/run`, with both sign-off runs at the release bars, took 11 minutes 54 seconds on 8 cores.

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
the transistors' own Sdd21. The table is from that bench at every corner. The model reads IIP3 1 to
2 dB higher than the transistors at the fast corners, because its output cubic takes a fixed
0.2 V of headroom, so the IIP3 row is judged on the transistors alone.

| Corner | Sdd21, model | Sdd21, transistors | Difference (limit 1 dB) | NF | Least IIP3, 5.5 to 6.5 GHz | P1dB | Blocker for 1 dB desense, 100 MHz away | wT_eff |
|---|---|---|---|---|---|---|---|---|
| tt | 12.52 dB | 12.23 dB | 0.29 dB | 1.85 dB | -7.1 dBm | -16.4 dBm | -19.1 dBm | 84 Grad/s |
| ss_cold | 11.34 dB | 11.06 dB | 0.27 dB | 1.64 dB | -8.1 dBm | -17.2 dBm | -19.8 dBm | 72 Grad/s |
| ss_hot | 10.49 dB | 10.16 dB | 0.33 dB | 2.66 dB | -6.9 dBm | -15.9 dBm | -18.6 dBm | 67 Grad/s |
| ff_cold | 14.01 dB | 13.75 dB | 0.26 dB | 1.21 dB | -7.0 dBm | -16.5 dBm | -19.4 dBm | 101 Grad/s |
| ss_hot_bcs | 11.10 dB | 10.76 dB | 0.35 dB | 2.41 dB | -6.7 dBm | -16.0 dBm | -18.8 dBm | 70 Grad/s |
| ff_cold_wcs | 12.66 dB | 12.38 dB | 0.27 dB | 1.47 dB | -6.6 dBm | -15.7 dBm | -18.3 dBm | 85 Grad/s |
| ff_hot_low | 12.35 dB | 11.99 dB | 0.36 dB | 2.14 dB | -7.5 dBm | -16.8 dBm | -19.6 dBm | 82 Grad/s |
| ff_hot_high | 13.44 dB | 13.12 dB | 0.32 dB | 1.96 dB | -6.3 dBm | -15.7 dBm | -18.5 dBm | 95 Grad/s |

P1dB is a stretch row (at least -18 dBm, from the model), met at every corner. The wT_eff that
sets Re(Zin) is about half of M1's gm/Cgg (155 Grad/s at tt), because the 72 fF of wiring on each
gate net shunts the gate instead of sitting across gate and source.

Mistwine has no logic, so it has no logic bench, no digital flow and no logic fault.

## Ports

| Port | Direction | Description |
|---|---|---|
| in_p, in_n | input | RF input, 100 ohm differential, DC-blocked inside the core |
| out_p, out_n | output | RF output to the mixer gates, DC near vdd through the load coil |
| pd | input | power-down, active high, CMOS levels |
| gain_low | input | low-gain mode, active high, CMOS levels, no state |
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 85 C |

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
build/gds/lna_core.gds), runs pytest, and then runs `signoff run --release` on each configuration.
signoff/mistwine.toml holds every row of the specification on the extracted core, with the model
and the two circuit faults, and signoff/lna_core.toml holds DRC, LVS, the extraction, the start-up
row and the layout fault.

`signoff` is a tool that the project needs, and the last line of each `signoff run` is its verdict.
Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list
in `signoff/pending`, which holds every row not met and every part not built yet, each with its
reason. With `--release` nothing may be open, and the list is empty now.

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
about 45 minutes) and `make long-iip3` (IIP3 at 5.5, 6.0 and 6.5 GHz on the extracted core).

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one block a file: input_pair, cascode, gain_control, gm_reference, bias_mirror, lna_core, mistwine, and the generated coils |
| benches/ | ngspice decks (sparam, noise, iip3, gain_edge, startup), their post scripts and run scripts, the mixer_quad load and the M1 block bench |
| benches/long/ | the records too long for CI, with their own configurations |
| mistwine/ | coil generator, RF measurements, error budget, behavioural model, datasheet generator |
| layout/ | the layout script of lna_core, its measured in-core runs, the rule script, the gate-wiring script and the picture script |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, self-made inputs in tests/cases, planted faults in tests/faults |
| doc/ | the datasheet with its template and plots, the design review table, the records too long for CI and short notes on each design failure |
