# Mistwine

Mistwine is a 6 GHz differential low-noise amplifier hard macro for IHP SG13G2. It is an
inductively degenerated cascode on sg13_lv devices, driven from 50 ohm per side and loaded by the
gates of a receiver's mixer switching quad. Its two gate-matching coils are intertwined, so their
positive differential-mode mutual inductance gives the matching inductance from shorter metal with
less loss, which raises the coils' differential Q and lowers the noise figure.

```
            gate_coils (k = 0.55)                           load_coil (centre tap ct)
 in_p ──┤ Lg_p ├── g_p ─┤Cc├─ M1p ── M2p ─────────── out_p ──┬── mixer quad gates
                   ▲          │        │                      │
 in_n ──┤ Lg_n ├── g_n ─┤Cc├─ M1n ── M2n ─────────── out_n ──┴──
          (coupled)           │        vcas (RC from vdd)   Ctune, Rload across the outputs
                      s_p/s_n ── source_coil x2 ── vss      ct ── rppd feed ── vdd
 gm_reference ──► bias_mirror (cascoded replica, 20 kohm feeds, pd) ──► gates of M1
```

The core (lna_core) holds the input pair, the cascode with its load resistor and tuning capacitor,
the constant-gm reference, the bias mirror, the supply decoupling and, until it is drawn, estimated
wire loads. The coils sit outside the core as lumped models made by `mistwine/coils.py`.

## Results

Every figure below is from the schematic (transistors with the kit's models, the generated coil
models and estimated wire loads). Nothing is extracted yet, because the core is not drawn. The
runs are `signoff sim signoff/mistwine.toml BENCH --corner CORNER --samples 0`.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | Bench |
|---|---|---|---|---|---|---|
| Sdd21 at 6 GHz | 12 dB at tt, 10 dB | 12.6 dB | 10.7 dB | 11.0 dB | 13.4 dB | sparam |
| Sdd11 at 6 GHz | -8 dB | -10.1 dB | -8.9 dB | -9.7 dB | -10.0 dB | sparam |
| NF at 6 GHz, coupled gate coils | 4.0 dB (3.0 dB stretch at tt) | 1.83 dB | 1.67 dB | 2.41 dB | 1.40 dB | noise |
| NF at 6 GHz, plain coil of the same L_dm and Q = 15 | none | 1.92 dB | 1.75 dB | 2.55 dB | 1.46 dB | noise |
| IIP3, tones at 6.00 and 6.05 GHz | -10 dBm | -6.7 dBm | -5.1 dBm | -5.8 dBm | -7.1 dBm | iip3 |
| Least Rollett K, differential, 0.5 to 20 GHz | 1 | 2.9 | 3.9 | 3.8 | 2.4 | sparam |
| Least Rollett K, common mode | 1 | 2.1 | 2.8 | 2.7 | 1.8 | sparam |
| Bias start-up from the start of the ramp | 2 us | 1.08 us | 1.38 us | 1.23 us | 0.99 us | startup |
| Restart after a pd pulse, vdd steady | 2 us | 0.52 us | 0.66 us | 0.62 us | 0.42 us | startup |
| Supply power | 20 mW at tt | 17.6 mW | 9.3 mW | 15.0 mW | 19.4 mW | startup |
| M1 current per side | 3 mA at least | 7.0 mA | 4.1 mA | 6.6 mA | 7.0 mA | startup |

The same rows are held at three crossings. There, the least S21 is 11.6 dB (ss_hot_bcs), the highest
S11 is -9.2 dB (ss_hot_bcs), and the lowest IIP3 is -9.2 dBm (ff_hot_low, where the bias runs
9.7 mA a side from 1.08 V and the supply power is 21.9 mW). `signoff run` prints every row at every
corner, with the twelve mismatch samples at tt.

| Crossing | Process | Supply | Temperature | Passives and coil metal |
|---|---|---|---|---|
| ss_hot_bcs | ss | 1.08 V | 85 C | fast |
| ff_cold_wcs | ff | 1.32 V | -40 C | slow |
| ff_hot_low | ff | 1.08 V | 85 C | fast |

The coupled gate coils are worth about 0.1 dB of NF at typical against a plain coil of the same
differential inductance at Q = 15, because the coil loss is a small share of the noise here. The
error budget (`make budget`) prints each share per corner.

Each winding's Q is held at or below 15 at 6 GHz, 27 C and typical metal, which the coil generator
asserts. At ff_cold the metal resistance is about half of that, so the model's Q rises above 15
there. The records too long for CI are in doc/long_runs.md.

## Ports

| Port | Direction | Description |
|---|---|---|
| in_p, in_n | input | RF input, 100 ohm differential, DC-blocked inside the core |
| out_p, out_n | output | RF output to the mixer gates, DC near vdd through the load coil |
| pd | input | power-down, active high, CMOS levels |
| vdd, vss | supply | 1.08 to 1.32 V, -40 to 85 C |

## Getting started

You need the tools of the chip machine on PATH (ngspice 45, the IHP SG13G2 kit under
`$PDK_ROOT`) and `signoff`, the project's sign-off command. Both commands below install the
Python packages first (numpy, scipy, scikit-rf, matplotlib and pytest, from PyPI).

Run every bench of the amplifier once at the typical corner and print its figures:

    make typical

Pass the tests, then sign off every configuration in `signoff/`:

    make check

`make check` is the test command that CI runs. It runs pytest and then `signoff run` whole on each
configuration. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`, which holds
every row not met and every part not built yet, each with its reason.

Other targets: `make coils` regenerates `circuits/coils.spice` from `mistwine/coils.py` and
prints the in-core runs of `layout/lna_core_runs.toml`, which the coil models carry between each
core-side port and the coil's own lead.
`make budget` prints the error budget from block benches of M1, each biased at the current and
drain voltage that M1 has in the whole macro at that corner.

## Layout of the repository

| Path | Contents |
|---|---|
| circuits/ | one block a file: input_pair, cascode, gm_reference, bias_mirror, lna_core, mistwine, and the generated coils |
| benches/ | ngspice decks (sparam, noise, iip3, startup), their post scripts, the mixer_quad load and the M1 block bench |
| mistwine/ | coil generator, RF measurements, error budget |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, self-made inputs in tests/cases, planted faults in tests/faults |
| doc/ | the design review table and short notes on each design failure |
