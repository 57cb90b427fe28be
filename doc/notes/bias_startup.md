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

The reference is a constant-gm loop, so its current follows 1/(mu R^2), and M1 (L = 0.13 um) needs
less extra current when hot than the long-channel pair asks for. The degeneration resistor is now
two thirds rsil, whose +3100 ppm/K raises R with temperature and cancels part of the mobility's
fall. The PMOS mirrors run at L = 1 um, in 20 um units that the layout interleaves. The table lists one M1 side and the supply power, from the
operating point and the averaged supply current of the startup testbench on the schematic
(`signoff sim signoff/mistwine.toml startup --corner CORNER --samples 0`).

| Corner | M1 current, rppd alone | Power, rppd alone | M1 current, now | Power, now |
|---|---|---|---|---|
| tt, 1.20 V, 27 C | 7.00 mA | 17.6 mW | 7.00 mA | 17.6 mW |
| ss_cold, 1.08 V, -40 C | 4.09 mA | 9.3 mW | 4.88 mA | 11.0 mW |
| ss_hot, 1.08 V, 85 C | 6.64 mA | 15.0 mW | 5.80 mA | 13.1 mW |
| ff_cold, 1.32 V, -40 C | 7.03 mA | 19.4 mW | 8.47 mA | 23.4 mW |
| ss_hot_bcs, 1.08 V, 85 C | 8.46 mA | 19.2 mW | 8.02 mA | 18.1 mW |
| ff_cold_wcs, 1.32 V, -40 C | 5.41 mA | 14.9 mW | 6.12 mA | 16.9 mW |
| ff_hot_low, 1.08 V, 85 C | 9.67 mA | 21.9 mW | 8.83 mA | 20.0 mW |
| ff_hot_high, 1.32 V, 85 C | 11.20 mA | 31.0 mW | 9.99 mA | 27.6 mW |
| ratio ff_hot_high / ss_cold | 2.74 | | 2.05 | |

The binding rows moved as follows. All figures are from the schematic, run with `signoff sim` at
one corner each and no mismatch samples.

| Figure | Corner | rppd alone | Now | Limit |
|---|---|---|---|---|
| Sdd21 | ss_cold | 10.68 dB | 11.33 dB | at least 10 dB |
| Sdd21 | ss_hot | 11.00 dB | 10.70 dB | at least 10 dB |
| Sdd21 | tt | 12.61 dB | 12.61 dB | at least 12 dB |
| IIP3 | ff_hot_high | -10.03 dBm | -9.53 dBm | at least -10 dBm |
| IIP3 | ff_hot_low | -9.19 dBm | -8.91 dBm | at least -10 dBm |
| IIP3 | ff_cold | -7.10 dBm | -8.10 dBm | at least -10 dBm |
| startup_us | ss_cold | 1.38 us | 1.43 us | at most 2 us |

The least Sdd21 is now at ss_hot rather than ss_cold, at the same 10.7 dB, while IIP3 at
ff_hot_high gained 0.5 dB. Start-up, restart and pd_high_start stay between 0.42 and 1.43 us at
every corner, and pd_off stays below 0.003% of the live current. NF reads 2.42 dB at ss_hot, the
corner with the least current, with the noise bench's source then at 317 K rather than 290 K, which
adds 0.093 to F.

### Current raised for the drawn core

The drawn core lost gain to its wiring, and IIP3 had room once Rload was cut to 0.9 kohm, so the
two rsil strips were shortened from 24.5 to 21 um, which raises M1's current by about 10%. The
figures below are from the startup testbench on the extracted core
(`signoff sim signoff/mistwine.toml startup --samples 0`). The power at tt is 19.3 mW against the
20 mW limit, and 18.7 to 20.0 mW over the twelve mismatch samples at tt.

| Corner | M1 current | Power |
|---|---|---|
| tt | 7.69 mA | 19.3 mW |
| ss_cold | 5.33 mA | 12.1 mW |
| ss_hot | 6.36 mA | 14.4 mW |
| ff_cold | 9.26 mA | 25.6 mW |
| ss_hot_bcs | 8.67 mA | 19.7 mW |
| ff_cold_wcs | 6.64 mA | 18.4 mW |
| ff_hot_low | 9.75 mA | 22.1 mW |
| ff_hot_high | 11.03 mA | 30.5 mW |
| ratio ff_hot_high / ss_cold | 2.07 | |

### What sets the remaining spread

At ff and 85 C the supply alone still moves M1 by 13% between 1.08 and 1.32 V (16% before). It
comes from the NMOS pair of the reference, not from the PMOS mirrors. The drain of XMn_wide follows
the supply through pbias, and these halo devices keep a high output conductance even when long: at
ff_hot_high gds/ids was 0.27 /V on XMn_wide at L = 2 um against 0.026 /V on XMp_copy at L = 1 um.
In the rppd design the reference current rose 10.8%, the 4x mirror ratio 3.7% and the M1 to
replica ratio 0.7% over that supply step.

rsil spreads 6.02 to 7.98 ohm/sq over the resistor corners against 234 to 286 ohm/sq for rppd, so
the resistor corner now moves M1 by 1.38 (ss_hot against ss_hot_bcs) where it moved it by 1.27.
The corner table pairs slow devices with high resistors, which puts that spread on top of the
process spread at both ends.

### Attempts

Each attempt below was run at all eight corners from the operating point of the same testbench
netlist, with the current at tt brought back near 7 mA where it moved.

| Change | Ratio | Result |
|---|---|---|
| PMOS mirrors at L = 1 um, same W | 2.64 | supply step at ff, 85 C grew to 17.6%, because the 4x copy lost headroom at 1.08 V |
| PMOS mirrors at L = 1 um, W doubled | 2.66 | supply step 13.3%, kept |
| NMOS pair at L = 2 um as well | 2.75 | supply step 11.4%, but ss_cold fell to 3.9 mA, dropped |
| NMOS pair as stacked pairs of L = 1 um devices | 2.85 | ndiode rose to 0.8 V and the upper device of the wide side left saturation at 1.08 V (tt 10.3 mA, ff_hot_high 16.7 mA), dropped |
| NMOS pair at 1:16, R scaled | 2.70 | the larger drop on R left XMn_wide less Vds, supply step 25%, dropped |
| NMOS cascode over XMn_wide, its gate from a diode fed by a PMOS copy | 2.75 to 3.51 | see below, dropped |
| rppd with rsil in series, rsil share 0.3, 0.5 and 0.7 | 2.42, 2.24, 2.08 | kept at two thirds with the wider PMOS |

The NMOS cascode failed for a reason worth knowing. With a small bias diode its gate followed the
supply and nothing was gained (2.75). With wider bias diodes the cascode held the drain of XMn_wide
at 0.12 to 0.22 V at ss_cold, well below the 0.5 V of the diode side, and the pair's effective
ratio then fell most at the cold corners (ss_cold 2.7 to 3.5 mA). Holding the drain near 0.5 V instead needs a cascode gate near
1.0 V, which 1.08 V does not allow. Its gate node also needed its own kick device, since a cascode
gate fed from the reference has a dead state of its own.

A larger rsil share cuts the ratio further (2.08 at 0.7 with the 0.5 um mirrors) but lowers Sdd21 at
ss_hot, which was 10.52 dB there. The two thirds kept hold ss_cold and ss_hot near the same margin.

## Layout

layout/lna_core.py draws both blocks, less the gate feeds XRfeed_p and XRfeed_n, in the box x -56
to -6 um and y 62 to 101 um of the core. The filter capacitor sits over the PMOS mirrors with its
bottom plate on vss. The twelve PMOS units are interleaved in two rows (MMDCMM over MMCDMM), so the
reference diode, its copy and the replica mirror share one centroid. The NMOS pair is one row of
five units with the diode unit in the middle. The schematic repeats the same units, so every drawn
device has its own instance with the same w, l and ng.

| Net | Where it leaves the blocks |
|---|---|
| vdd | a stack onto the TopMetal1 vdd bar, which now reaches x = -54 um |
| vss | a Metal5 strap from the capacitor's bottom plate onto the left ring |
| pd | a Metal4 track to the core edge at x = -60 um, labelled there |
| filtered | a Metal3 stub at x -8 to -6 um, y 99.5 to 100.5 um, for the gate feeds |

The vdd bar must stop short of the ring. Drawn up to x = -56 um it touches the vss ring and shorts
the supplies, which DRC does not report but extraction does.

The blocks add no DRC error (`signoff run signoff/lna_core.toml --only drc`). The core still has 27
M5.c1 errors at the cascode gate filter and 2 Slt.c.TM1 errors on the decoupling plates, which were
there before the bias blocks were drawn. LVS of the whole core cannot pass until the gate feeds are
drawn. A scratch run of `signoff extract` against a copy of the schematic without the feeds matched
only after the plates of XCcas and XCtune were also swapped in that copy, because the layout draws
both capacitors with their plates the other way round from circuits/cascode.spice.
