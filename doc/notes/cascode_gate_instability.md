# Common-mode instability through the cascode gates

The first cut tied the gates of M2 straight to the die's vdd. In the sparam bench at tt the
common-mode Rollett K fell to 0.04 near 1.2 GHz, with the common-mode input reflection above 1.

The cause is the package. vdd reaches the die through 1 nH, so the cascode gates saw an inductive
impedance in common mode, and a common-gate stage with an inductive gate shows negative resistance
at its source. The differential mode does not see it, because the gates are a virtual ground there.

The fix is a local filter: the M2 gates sit on vcas, fed from vdd through an 8 um rppd and held to
vss by a 1.35 pF cmim inside the cascode block. K in common mode then rose to 0.66, and the next
note took it above 1.
