# Input capacitance larger than planned

The plan sized the gate coils for L_dm of 3.5 to 4.4 nH from an M1 gate capacitance of about
0.17 pF and took the source coil from wT of about 8.5 w0. In the amplifier the input resonated
near 5 GHz, and 0.13 nH of source coil gave only 24 ohm of Re(Zin) a side.

Two effects cause it. The cascode node swings nearly as much as vgs, so Cgd appears about twice
at the gate, and the wire loads add to Cgg (0.19 pF from the M1 block bench). The real part follows
wT_eff = (Re(Zin) - Rg)/Ls, which the block bench puts at 1.6e11 rad/s at tt, not gm/Cgg at
2.5e11 rad/s.

The gate coils were retuned to L_dm of about 2.85 nH (L_self 1.83 nH, k 0.55) and the source coil
to 0.17 nH, including a 70 um in-core run that is estimated until the core is drawn. Re(Zin) is
kept near 27 ohm a side instead of 50, because a lower input resistance keeps more gain while
Sdd11 stays below -8 dB. The coil tests hold the retuned ranges.

The 70 um estimate has since been replaced by the drawn in-core runs (TopMetal1, then TopMetal2)
from layout/lna_core_runs.toml, which the gate and load coils now carry too. With the coils' own
geometry unchanged, Ls fell from 0.173 to 0.163 nH and its Q from 8.9 to 5.2, L_dm of the gate
coils rose from 2.845 to 2.849 nH and the load from 4.885 to 5.059 nH between out_p and out_n.
At tt on the schematic, Sdd21 moved from 12.61 to 12.57 dB and Sdd11 from -10.10 to -9.67 dB.
Ls and the gate coils will be retuned on the extracted core.
