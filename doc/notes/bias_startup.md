# Bias start-up and power-down

The bias is a constant-gm reference (gm_reference) whose PMOS gate, pbias, feeds a 4x mirror into a
cascoded replica of M1 at 1/16 size (bias_mirror). The replica gate is filtered and fed to the M1
gates through rppd resistors of about 20.7 kOhm. The startup bench ramps the supply through the
package model, pulses pd, and ramps again with pd held high. This note records what went wrong
while the blocks were brought up and how each case was fixed.

## Timestep too small at pd assertion

The first transient stopped with "timestep too small" a few nanoseconds after pd rose. The failing
nodes were the internal NQS nodes of the replica and its cascode copy. With rfmode=1 both use the
kit's non-quasi-static RF model, and power-down pulled the replica gate below the replica drain, so
the cascode copy ran reversed. Small changes to unrelated devices moved the failure around, so it
was treated as a model hazard rather than tuned away.

The replica and its cascode copy now use the quasi-static model (rfmode=0). The DC model is the same
(the drain currents agree to eight digits at the replica's bias point), and neither device is in
the signal path. The clamp on the replica gate was also removed. Only the filtered node is clamped
in power-down, and the replica drains through the filter resistor.

## Start-up left on at ss_cold

At ss_cold (1.08 V, -40 C) the reference diode sits only about 0.49 V up, and a 1 um sense device
could not pull the start-up node down against its weak pull-up. The kick device stayed on after the
reference had started. The sense device was widened to 4 um, which holds the node below 15 mV at
every corner. The pull-up then draws 0.3 to 1.1 uA, well under the 5 uA allowed after start.

## A ramp can start a broken reference

With the kick device removed, the 1 us supply ramp still started the reference through its junction
and gate capacitances, and the ramp alone settled in 1.07 us at tt. A figure taken from the ramp
therefore cannot show that the start-up works. The reference stayed dead after the held release,
and after the pd pulse it came back only through leakage (2.9 us at tt, never at ss_cold).

The bench prints startup_us only when the bias also returns into its band after the pd pulse and
after the held release, both with vdd steady. With the kick device removed it prints no startup_us
at tt or ss_cold and says why.

## Current over corners

The reference holds the replica ratio to within 1% of 16 at every corner, but the M1 current still
follows the reference, which runs in moderate inversion. The table lists the operating point of one
M1 side.

| Corner | M1 current | M1 gm, eight instances |
|---|---|---|
| tt, 1.20 V, 27 C | 7.0 mA | 49 mS |
| ss_cold, 1.08 V, -40 C | 4.1 mA | 38 mS |
| ss_hot, 1.08 V, 85 C | 6.6 mA | 42 mS |
| ff_cold, 1.32 V, -40 C | 7.0 mA | 54 mS |
| ff, 1.08 V, 85 C (hand run) | 9.7 mA | not measured |

Short-channel reference pairs (L = 0.13 and 0.3 um) were also tried. None held M1's gm closer at
the slow corners, and they raised the ff_cold current to 7.7 to 8.7 mA, so the long-channel pair was
kept.
