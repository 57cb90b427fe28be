# Gain against IIP3

With the first Rload of about 170 ohm the amplifier gave 12.2 dB of S21 at tt, too little margin
over the 12 dB row. Raising Rload lifts S21 only slowly, because the 100 ohm port dominates the
load, but it raises the gain into the mixer gates alone almost one for one.

IIP3 is set at the output. Sweeping Rload at tt moved the gain into the mixer gates from 23.8 to
30.8 dB and IIP3 from -1.7 to -8.7 dBm, so their sum stayed at 22.1 dB. Replacing the mixer quad
with linear capacitors changed IIP3 by only 0.2 dB, so the mixer gates are not the source.

Rload is an rppd of w = 2 um and l = 10 um (about 1.3 kohm). That gives 12.7 dB of S21 and about
-7.9 dBm of IIP3 at tt.
