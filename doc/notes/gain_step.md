# Gain step

The gain step steers part of M1's signal current into vdd. Each M2 is split into M2a (48 um, gate
on vcas, always on) and M2b (80 um, on in high gain), and a steering device M3 (80 um) sits on the
same d node with its drain on vdd. gain_control drives the gates of M2b and M3 from its own rail
vsw and parks the off gate on a diode rail. Every figure below is from the schematic, with the
command `signoff sim signoff/mistwine.toml BENCH --corner CORNER --samples 0 --schematic`, where
BENCH is sparam (step, Sdd11, K), noise (NF), iip3 (mixer step, IIP3) or gain_edge (edges).

| Corner | Step, Sdd21 | Step, mixer gates | Sdd11, low | Least K, low, dm / cm | NF, low | IIP3, low | Settling, to low / to high | M1, peak / change | vcas |
|---|---|---|---|---|---|---|---|---|---|
| tt | 8.48 dB | 9.18 dB | -11.3 dB | 29 / 4.6 | 4.69 dB | 1.5 dBm | 5.7 / 4.5 ns | 1.34 / 0.10 % | 1.6 mV |
| ss_hot | 8.47 dB | 8.78 dB | -10.7 dB | 39 / 5.7 | 5.94 dB | 0.6 dBm | 11.5 / 10.5 ns | 2.43 / 0.15 % | 1.6 mV |
| ff_cold | 8.48 dB | 9.51 dB | -12.0 dB | 24 / 4.2 | 3.64 dB | 1.3 dBm | 4.2 / 2.5 ns | 1.08 / 0.06 % | 1.5 mV |
| ff_hot_high | 8.51 dB | 9.40 dB | -11.1 dB | 23 / 3.9 | 5.08 dB | 1.3 dBm | 3.0 / 2.5 ns | 1.54 / 0.11 % | 2.0 mV |
| ss_cold | 8.45 dB | | -11.7 dB | 38 / 5.6 | 4.19 dB | | 21.7 / 20.5 ns | 2.63 / 0.07 % | 1.6 mV |

At the other three corners the Sdd21 step reads 8.40 dB (ff_cold_wcs) to 8.49 dB and NF in low
gain 3.85 to 5.93 dB (ss_hot_bcs). The power changes by 0.01 to 0.03 mW between the modes.
Against the first cut, high-gain Sdd21 rose by up to 0.07 dB, Sdd11 moved by 0.04 dB or less, the
common-mode K rose (2.88 to 3.31 at tt) and IIP3 at tt fell from -4.91 to -4.98 dBm.

The NF figures in this note were read with the noise bench's source at 317 K rather than 290 K,
which adds 0.093 to F, and on the schematic before Rload was lowered for the drawn core. The
schematic as it stands reads NF in low gain from 2.83 dB (ff_cold) to 5.21 dB (ss_hot), referred
to 290 K (`signoff sim signoff/mistwine.toml noise --schematic --samples 0` at the eight corners).

## Noise in low gain

The first cut split each side 40/88/88, a share a = 0.31 for the output in low gain. It gave a step
of 9.5 to 9.8 dB, but NF in low gain read 5.12 dB at tt, 6.50 dB at ss_hot, 6.53 dB at ss_hot_bcs
and 6.01 dB at ff_hot_low, against 5 dB at tt and 6 dB elsewhere.

The noise of M2a and M3 is not cancelled in low gain, since both devices carry signal from the
same d node. At tt it was 40% of the output noise, against 12% for M1. A differential current of
1 A across M2a gives 31.6 ohm at the output, across M3 11.2 ohm, and across M1 only 7.3 ohm,
because M1's drain noise is partly returned through its source coil and the input match. The
partition noise therefore costs about three times what scaling M1's drain noise by b/a predicts.
The d node's capacitance (about 0.5 pF, differential) adds to the share of M2a.

Neither the total width of the cascode nor the gate capacitors moved NF at a given step. A
narrower cascode (104 um) lowered the d nodes and cost 0.4 dB of Sdd21 at ss_hot, a wider one
(144 to 160 um) raised Sdd21 but worsened Sdd11 by up to 1.1 dB and lay on the same curve of NF
against step.
Doubling the local cmims changed nothing. NF in low gain is therefore set by a alone:

| Split, M2a / M2b, M3 | Step, least | NF, low, ss_hot |
|---|---|---|
| 40 / 88 | 9.94 dB | 6.56 dB |
| 44 / 84 | 9.10 dB | 6.20 dB |
| 46 / 82 | 8.75 dB | 6.04 dB |
| 48 / 80 | 8.40 dB | 5.94 dB |

These are with the final gain_control, whose lower park rail turns an off M2b fully off and adds
about 0.3 dB to the step. The 48/80 split meets both rows, with 0.4 dB of step and 0.06 dB of NF
to spare. The schematic's NF is the conservative figure (each RF instance carries 40 ohm of gate
resistance, about 14% of the low-gain noise at ss_hot), so the extracted core should read lower.

## Edges

In the first cut an off gate fell slowly. The pull-down drivers have their sources on the park
rail, which a 2 um diode held at 0.49 to 0.51 V. At ss_cold that leaves the driver with 0.57 V of
gate drive against its raised threshold, and the off gate took 70 ns to fall there (98 ns at
ss_hot, 29 ns at tt). Until it fell both M2b and M3 conducted.

A 20 um diode puts park at 0.22 to 0.33 V, and the off gate then falls in 5 to 20 ns. Faster
pull-downs showed two more failures, both from the d nodes dipping while the modes change:

- break before make: with 2 um pull-downs M1's current dipped 4% at ff_hot_high (7.4% with 4 um),
  because the falling gate led the rising one. The pull-ups are 16 um and the pull-downs stay at
  1 um, which still lets an off gate fall at ss_cold.
- vsw sag: the rising gate draws about 1.3 pC from vsw, and the on gates follow vsw down. With
  4 um pull-ups and the first reservoir vsw sagged 55 mV and M1's current dipped 4.2% at tt and
  5.7% at ff_hot_high. With 8 um pull-ups and a reservoir of two or four times the first it dipped
  2.1% and 3.0%, and with 16 um pull-ups 1.4% and 1.7%. The reservoir is doubled (about 30 pF) and
  its feed cut to about 260 ohm. Halving the local cmims in place of a larger reservoir worked as
  well, but cut the common-mode K from 2.9 to 2.3 at tt.

## Gate stress

The lower park rail raises the gate-to-drain voltage of an off M2b. A single-tone transient outside
the benches, in low gain at ff_hot_high (one 6 GHz tone from the iip3 bench's balun, its supply and
mixer load) gave 1.41 V at -15 dBm, 1.54 V at -12 dBm and 1.72 V at the low-gain input P1dB (about
-9 dBm), so the kit's 1.6 V is reached near -11 dBm. ff_cold read the same within 0.01 V. The first
cut's rail sat 0.26 V higher there, which would give about 1.46 V at P1dB, but it could not switch
at ss_cold. Note that the output's drain junctions reach the kit's 1.6 V between drain and bulk at
a smaller swing (0.31 V above a DC level of 1.29 V), so the off gate is not the first device past
the kit's limits. The stress is not a row of signoff/mistwine.toml.
