# Gain against IIP3

With the first Rload of about 170 ohm the amplifier gave 12.2 dB of S21 at tt, too little margin
over the 12 dB row. Raising Rload lifts S21 only slowly, because the 100 ohm port dominates the
load, but it raises the gain into the mixer gates alone almost one for one.

IIP3 is set at the output. Sweeping Rload at tt moved the gain into the mixer gates from 23.8 to
30.8 dB and IIP3 from -1.7 to -8.7 dBm, so their sum stayed at 22.1 dB. Replacing the mixer quad
with linear capacitors changed IIP3 by only 0.2 dB, so the mixer gates are not the source.

The worst case is ff at 1.08 V and 85 C, where the constant-gm bias runs 9.7 mA a side and the
headroom is least. With l = 10 um that corner read -10.5 dBm. Rload is now an rppd of w = 2 um and
l = 8 um (about 1.1 kohm), which gives 12.6 dB of S21 and -6.7 dBm of IIP3 at tt, and -9.2 dBm at
ff, 1.08 V, 85 C.

On the extracted core redrawn for the gain step (the 48/80/80 cascode and gain_control's NOR),
l = 6.5 um read -9.23 dBm at ff_hot_high with 29.46 dB into the mixer gates, short of the -9 dBm
that the gain margin aims for. Rload is now l = 6 um (about 0.8 kohm), which reads -8.60 dBm with
29.04 dB, and costs 0.07 dB of Sdd21 at tt (12.89 to 12.83 dB). The runs are
`signoff sim signoff/mistwine.toml iip3 --corner ff_hot_high --samples 0` and the sparam bench at
tt, both on the extracted core.

The first IIP3 runs used 2 ps steps. At ss_cold that read -9.9 dBm, against -5.8 dBm at 1 ps and
-5.8 dBm from -30 dBm tones at 2 ps, so the numerical floor was reaching the IM3 products. The
bench now steps at 1 ps.
