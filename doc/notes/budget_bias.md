# Bias of the error budget

The error budget (`make budget`) takes M1's figures from a block bench of the input pair, so that
bench must run M1 exactly where the amplifier runs it. At each corner the budget first solves the
operating point of the whole macro (benches/blocks/m1_bias.sp, with the package, the 50 ohm sources,
the mixer quad and pd held low by a CMOS buffer). It reads M1's current per side in the first lead
of each source coil, and its gate, drain and source voltages. The block bench then finds the gate
voltage that gives that current at the same Vds.

The budget stops with an error when the macro's operating point prints no value, when M1 carries
less than 1 mA a side (the dead state of the constant-gm reference), when the current 3 us after a
supply ramp from rest differs from the operating point by more than 2%, or when the block bench
lands more than 1% off the macro's current.

## Block bench off the amplifier's bias

The first budget biased tt at 7 mA and every other corner at the tt gm scaled by the rppd corner,
on the view that a constant-gm reference holds gm as 1/R. It also took M1's Vds as vdd - 0.76 V.
The reference runs in moderate inversion, so M1's gm does not follow 1/R across process and
temperature. At ss_cold the block bench ran 5.64 mA while the macro runs 4.09 mA, and the budget's
Sdd21 read 11.84 dB against the sparam bench's 10.68 dB.

The bias now comes from the macro at each corner, as described above. Because the bias circuits
are read through M1's terminals only, the budget follows any change to gm_reference or bias_mirror
without an edit.

| Corner | M1 in the macro | Vds | Budget Sdd21 | sparam bench Sdd21 |
|---|---|---|---|---|
| tt | 7.00 mA | 0.439 V | 12.34 dB | 12.61 dB |
| ss_hot | 6.64 mA | 0.303 V | 10.93 dB | 11.00 dB |
| ss_cold | 4.09 mA | 0.321 V | 10.72 dB | 10.68 dB |
| ff_cold | 7.03 mA | 0.575 V | 12.98 dB | 13.42 dB |
| ff_hot_high | 11.20 mA | 0.548 V | 13.45 dB | 13.93 dB |
| ff_hot_low | 9.67 mA | 0.353 V | 12.43 dB | 12.76 dB |

Note that the budget still reads up to 0.5 dB below the sparam bench at the fast corners. That gap
does not come from the bias, since the block bench now carries the macro's current within 0.01%
and its Vgs within 1 mV.
