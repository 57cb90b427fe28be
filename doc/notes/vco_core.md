# VCO core

vco_core is a cross-coupled sg13_lv PMOS pair on a PMOS tail, with the tank held at 0 V DC by the
centre tap of tank_coils. The tank carries AC-coupled inversion-mode PMOS varactors, a 3-bit bank
of cmim pairs with NMOS switches, and a fixed 91 fF cmim across it. vco_bias holds the amplifier's
constant-gm reference by instance, a master diode for the tail, and two dividers, one for the
varactor gates (vvar, 0.28 of vdd) and one for the bank's park level (vmid, half of vdd).

| Pin between vco_bias and vco_core | Level at tt | Use |
|---|---|---|
| ibias | 0.57 V | gate of the tail's 20/1 um master diode, about 0.06 mA |
| vvar | 0.33 V | varactor gate bias, through 41 kohm a side |
| vmid | 0.60 V | high level of the bank's park drivers, so an off switch node rests at vdd/2 |

## Figures of the first cut

The README gives the figures of the design as it stands, from the sign-off run. Every figure in
this section and the next two is from the schematic (vco_core, vco_bias and lo_buffer with tank_coils), with
the mixer quad on lo_p and lo_n and the supply through the package model. The benches place the
blocks as mistwine_vco does, because their seed and kick sources need the tank nodes.

| Figure | tt | Command |
|---|---|---|
| lowest frequency, band 7, vtune at vdd - 0.1 V | 5.10 GHz | `signoff sim signoff/vco.toml vco_range --corner tt --samples 0` |
| highest frequency, band 0, vtune at 0.1 V | 6.93 GHz | same run |
| peak voltage between two terminals of a core device | 1.39 V | same run |
| start-up after the pd release, band 7 | 0.094 us | `signoff sim signoff/vco.toml vco_startup --corner tt --samples 0` |
| supply power, oscillating in band 7, with the LO buffer | 5.46 mW | same run |
| start-up from the 100 ns supply ramp, band 7 | 0.163 us | `signoff sim signoff/vco.toml vco_ramp --corner tt --samples 0` |

At tt the tank swings 1.33 V peak to peak (differential) in band 7 and 1.89 V in band 0. One tt
run took 1.1 minutes for vco_range, 5.7 minutes for vco_startup (trtol=20) and 11.1 minutes for
vco_ramp (trtol=50), each on one thread beside one other run, and the start-up benches are slower
at the default trtol. The two start-up benches do not fit the CI budget at
twelve mismatch samples, and the mismatch rows were not run.

vco_range at every corner (`signoff sim signoff/vco.toml vco_range --corner NAME --samples 0`):

| Corner | Band 7, vtune vdd - 0.1 V | Band 0, vtune 0.1 V | Swing, band 7 / band 0 | Peak terminal voltage |
|---|---|---|---|---|
| Limit | 5.5 GHz or less | 6.5 GHz or more | | 1.6 V |
| tt | 5.10 GHz | 6.93 GHz | 1.33 / 1.89 V | 1.39 V |
| ss_cold | 5.00 GHz | 6.92 GHz | 0.91 / 1.69 V | 1.23 V |
| ss_hot | 4.97 GHz | 6.88 GHz | 0.67 / 1.60 V | 1.25 V |
| ff_cold | 5.21 GHz | 6.95 GHz | 1.96 / 2.26 V | 1.52 V |
| ff_hot_high | 5.19 GHz | 6.92 GHz | 1.83 / 2.22 V | 1.55 V |

The peak terminal voltage is set in band 0 by a varactor's gate against its well on vdd, and in
band 7 by an on bank switch, whose nodes swing about 0.2 V below vss against its gate on vdd. At
ff_hot_high that leaves 55 mV below the 1.6 V limit.

vco_startup and vco_ramp at the corners that were run (`signoff sim signoff/vco.toml vco_startup
--corner NAME --samples 0`, and vco_ramp likewise):

| Corner | Start-up after pd | Start-up from the ramp | Power, band 7 | Tank swing, band 7 |
|---|---|---|---|---|
| Limit | 1 us | 2 us | 6 mW at tt | |
| tt | 0.094 us | 0.163 us | 5.46 mW | 1.29 V |
| ss_cold | 0.117 us | not run | 2.80 mW | 0.86 V |
| ss_hot | 0.143 us | 0.206 us | 3.36 mW | 0.60 V |
| ff_cold | 0.071 us | not run | 7.50 mW | 1.95 V |
| ff_hot_high | 0.077 us | not run | 8.62 mW | 1.80 V |

The benches now run gear at reltol=1e-3 with trtol at its default. The ss_cold, ss_hot and
ff_hot_high rows and both vco_ramp rows were run at trtol=50 and the tt vco_startup row at trtol=20,
before that change (below). The ff_cold row is from the signoff deck of that corner run by hand
with trtol at its default (8.6 minutes), since both raised values stopped it. The tt vco_startup
run took 5.7 minutes at trtol=20. Start-up is set by the bias: the tail reaches its current
about 100 ns after pd falls, and the tank then grows from the seed within a few nanoseconds.

Hand decks with the mixer quad straight on the tank also gave, at tt, band 0 from 6.99 to 6.37 GHz
and band 7 from 5.45 to 5.13 GHz over vtune, about 105 fF and 110 fF of differential varactor swing
against an LSB of about 48 fF. Neighbouring bands then overlap by about half a band's span. The
band table itself was not run.

## Swing at the ss corners

The tables above are from the first cut, with bank switches of 20, 40 and 80 um, a 156 fF fixed
capacitor, a 920 um tail and a 600 fF buffer coupling capacitor. In that cut the tank swung only
0.32 V peak to peak a side in band 7 at ss_hot, and the vco_lo_swing row (0.8 V) was missed at
both ss corners. The attempts below were each run at ss_hot in band 7 first, one change at a time,
and every figure is from the schematic. The band figures come from `signoff sim signoff/vco.toml
vco_band --corner ss_hot --samples 0` and the range figures from `signoff sim signoff/vco.toml
vco_range --corner ss_hot --samples 0`.

| Attempt | Change | Least LO swing, ss_hot | Other figures at ss_hot | Kept |
|---|---|---|---|---|
| First cut | | 0.365 V, band 7 | band 0 6.87 GHz (vco_band) | |
| 1 | bank switches four times as wide (80, 160 and 320 um) | 0.623 V, band 7 | band 0 6.39 GHz in vco_range, below the 6.5 GHz row | yes, with attempt 2 |
| 2 | fixed capacitor from 156 to 123 fF (9 by 9 um) | 0.625 V, band 7 | vco_range: band 0 6.60 GHz, band 7 5.07 GHz, stress 1.25 V | yes |
| 3 | tail 2 x 505 um on a 20/1 um master, and the master's copy branch halved | 0.739 V, band 7 | band power 4.19 mW | yes |
| 4 | buffer coupling capacitors from 600 fF to 1.2 pF | 0.761 V, band 7 | band 0 6.59 GHz, stress 1.26 V | yes |

The on resistance of the bank switches was the largest loss in band 7 at the ss corners, where their
gates see only 1.08 V. Hand decks of band 7 at ss_hot gave 0.32, 0.45, 0.52 and 0.56 V of tank swing
a side with switches one, two, four and eight times as wide. Four times was kept, because the off
switches add capacitance that pulled band 0 down to 6.39 GHz, which the smaller fixed capacitor
recovers.

In a hand deck the tail had headroom in band 7 at ss_hot (0.50 V across it with the common source at
0.57 V), so its current was raised rather than its width at the same current. Its master and copy branches
were halved to pay for part of it. In a hand deck of band 7 the tail carries 3.41 mA at tt and
2.74 mA at ss_hot. The wider tail raised the supply power in band 7 at tt from 5.46 to 5.55 mW
(`signoff sim signoff/vco.toml vco_startup --corner tt --samples 0`, with attempt 3 alone).

Two changes were tried in hand decks and not kept. Splitting each buffer inverter into four or eight
instances, to cut the RF model's gate resistance, left the LO swing at 0.74 V with four and lowered
it to 0.70 V with eight. A 15% wider tail on the old master branches would have cost about 0.6 mW
at tt.

After attempt 4 the row is still missed at both ss corners, by band 7 at vtune high (`signoff sim
signoff/vco.toml vco_band --corner NAME --samples 0`, with the band table's earlier vtune step,
whose vtune-high half was not settled; Power at tt, below):

| Corner | Least LO swing | Band 0, vtune 0.1 V | Band 7, vtune vdd - 0.1 V | Least overlap | Stress (band table) |
|---|---|---|---|---|---|
| ss_hot | 0.761 V | 6.586 GHz | 5.119 GHz | 0.51 | 1.26 V |
| ss_cold | 0.772 V | 6.620 GHz | 5.183 GHz | 0.44 | 1.41 V |
| ff_cold | 1.336 V | 6.632 GHz | 5.315 GHz | 0.67 | 1.59 V |
| tt | 1.209 V | 6.617 GHz | 5.220 GHz | 0.60 | 1.41 V |
| ff_hot_high | 1.314 V | 6.611 GHz | 5.282 GHz | 0.68 | 1.57 V |

At the ss corners the LO swing falls from 0.86 V in band 0 to its least in band 7, which holds the
largest bank capacitance and the most switch loss. The tank still swings below the plan's 0.43 V
peak a side there, because the tank's loss in band 7 remains well above the plan's R_p of 450 ohm
and the tail carries 20% less at ss_hot than at tt, as the reference tracks the ss devices and the
wcs resistors, and the coil's metal is 1.32 times its typical resistance. The buffer gains only
about 1.2 at that swing. A tenth more tail current raised the least LO swing at ss_hot by 18%, and
in a hand deck of band 7 with the tail at 2 x 550 um the LO swing at vtune high rose from 0.77 to
0.86 V at ss_hot for 0.30 mA more at tt (about 0.36 mW). That looked affordable against the 5.56 mW
that the start-up bench then read in band 7, but that figure was not settled, and settled, band 0
already draws more than 6 mW at tt (Power at tt, below), so no power is left for it. More swing also
raises the stress at ff_cold, where a varactor is 8 mV below the 1.6 V row.

vco_range with attempts 1 to 4 (`signoff sim signoff/vco.toml vco_range --corner NAME --samples 0`):

| Corner | Band 7, vtune vdd - 0.1 V | Band 0, vtune 0.1 V | Swing, band 7 / band 0 | Peak terminal voltage |
|---|---|---|---|---|
| Limit | 5.5 GHz or less | 6.5 GHz or more | | 1.6 V |
| tt | 5.17 GHz | 6.62 GHz | 1.77 / 2.04 V | 1.40 V |
| ss_cold | 5.12 GHz | 6.63 GHz | 1.37 / 1.78 V | 1.24 V |
| ss_hot | 5.07 GHz | 6.59 GHz | 1.19 / 1.70 V | 1.25 V |
| ff_cold | 5.26 GHz | 6.64 GHz | 2.32 / 2.44 V | 1.53 V |
| ff_hot_high | 5.25 GHz | 6.62 GHz | 2.23 / 2.41 V | 1.56 V |

With attempts 1 to 4 and the start-up bench's first 150 ns window (too short to settle, Power at
tt below) the supply power in band 7 at tt read 5.56 mW, and the tank started 0.122 us
after the pd release at tt and 0.140 us at ss_hot (`signoff sim signoff/vco.toml vco_startup
--corner NAME --samples 0`). From the supply ramp it starts in 0.198 us at tt (`signoff sim
signoff/vco.toml vco_ramp --corner tt --samples 0`). At ff_hot_high the peak terminal voltage leaves 45 mV below the 1.6 V
limit. In the band table at ff_cold the varactor xmvar_p_1 peaks at 1.592 V, 8 mV below it.

## Power at tt

The power row first judged band 7 in the start-up bench, 5.56 mW at tt, while the band table's mean
over every band read 6.08 mW. Hand decks of the band table's circuit, each held 200 ns at one band
and one vtune level from its operating point (merged core, one thread each), and the start-up deck
run to 300 ns at tt gave the settled figures:

| Run, schematic | At 2 to 7 ns | Settled (195 to 200 ns) |
|---|---|---|
| tt, band 0, vtune 0.1 V | 6.6170 GHz, 6.28 mW, LO 1.227 V | 6.6197 GHz, 6.22 mW, LO 1.231 V |
| tt, band 7, vtune 1.1 V | 5.1721 GHz, 5.93 mW, LO 1.212 V | 5.1731 GHz, 5.85 mW, LO 1.214 V |
| ss_hot, band 7, vtune 0.98 V | 5.0749 GHz, 4.04 mW, LO 0.780 V | 5.0745 GHz, 3.98 mW, LO 0.762 V |
| ss_hot, band 0, vtune 0.1 V | 6.5859 GHz, 4.41 mW, LO 0.918 V | 6.5887 GHz, 4.35 mW, LO 0.934 V |
| pd release at tt, band 7 (start-up deck) | 5.56 mW at 147 to 152 ns | 5.86 mW at 297 to 302 ns |

Two bench faults hid the power:
- The start-up bench stopped 150 ns after pd, while the tail's gate was still settling. The
  reference starts about 30 ns after pd falls, and the gate then settles with a time constant near
  30 ns, the master's 1/gm plus the 1 kohm feed into the tail's 11.6 pF. At 150 ns the tank had
  94% of its final swing and the supply was 0.3 mW low. The bench now runs 300 ns, its post script
  holds the end swing against the swing 25 ns earlier (2% at most), and it prints the settled LO
  swing (row vco_lo_swing_settled). The start-up time rose from 0.121 to 0.135 us at tt, since 90%
  is now taken of the settled swing.
- The band table stepped vtune from low to high halfway through each 10 ns run. The step kicks the
  varactor gates through their capacitance, and they return through Rvar and the coupling
  capacitor with a time constant near 80 ns, so the vtune-high half read band 7 at 5.220 GHz
  against 5.173 GHz settled. Each vtune end now runs as its own 5 ns transient from its own
  operating point, and the bench prints each band's power. The power row judges the most of any
  band at tt.

The short runs from the operating point read power about 1% high, which is on the safe side, and
LO swing 2 to 6% high at the ss corners, which is not. The CI run gave 0.780 V at ss_hot and
0.785 V at ss_cold from the band table and 0.757 and 0.741 V settled from the start-up bench
(`signoff run signoff/vco.toml`, at 3 ps steps), so both LO swing rows are kept.

Supply current by block at tt, band 0 and band 7 (hand deck with a 0 V source in each block's vdd,
50 to 60 ns after the operating point): the core draws 3.36 mA in both bands, the bias 0.40 mA
(the reference's two branches at 0.134 mA, the copy branch and the tail's master diode at 0.067 mA
each), and the buffer 1.44 mA in band 0 and 1.14 mA in band 7. The buffer's current follows the
frequency, so band 0 draws the most. Against the plan's 3.6, 2.0 and 0.3 mW, the core is at
4.04 mW (its tail raised for swing at the ss corners), the buffer at 1.73 mW and the bias at
0.47 mW.

Attempts on power, each a hand deck held 30 ns from the operating point and read over 20 to 30 ns,
at tt in band 0 with vtune at 0.1 V and at ss_hot in band 7 with vtune at 0.98 V. The short runs
read the LO swing about 1% above the settled value at ss_hot.

| Attempt | Change | Power, tt, band 0 | LO swing, ss_hot, band 7 | Kept |
|---|---|---|---|---|
| none | the design as it stands | 6.25 mW | 0.771 V | |
| 1 | tail master and copy branch halved (tail 101 times the master) | 6.19 mW | 0.774 V | no |
| 2 | attempt 1 and buffer inverters at 0.85 of their width | 6.09 mW | 0.749 V | no |
| 3 | attempt 1 and buffer inverters at 0.75 of their width | 6.02 mW | 0.732 V | no |
| 4 | attempt 1 and the tail at 2 x 470 um (93%) | 5.90 mW | 0.705 V | no |

Only attempt 4 meets 6 mW, and it takes the LO swing at ss_hot down by 9%. Across the four the LO
swing at ss_hot falls by about 0.2 V for each milliwatt saved at tt, so meeting 0.8 V settled at
the ss corners on this bias would need about 6.6 mW at tt. The two rows cannot both be met by
sizing: the tail's current falls about 20% from tt to the ss corners, where the coil's metal is
also 32% more resistive and vdd is 1.08 V. None was kept, because each trades one missed row for a
deeper miss of the other. Attempt 1 alone saves 65 uW at no cost in swing, but it doubles the
master's share of the tail's noise and its settling time, and the phase noise at tt meets its row
by 0.03 dB, so it waits for a phase-noise run. The lever that would serve both rows is a tail
current that does not fall at the ss corners (an amplitude loop, or a reference that tracks the
tank's loss), which is left for a later cut.

## Design failures

### The tank cannot start from .ic on its nodes

`.ic` on tank_p and tank_n holds them apart during the operating point, but the coil joins them
through 0.3 ohm a winding, so the operating point drove 0.95 A through the coil. The transient then
stopped at 20 ps with 'timestep too small'. vco_range instead lets a 22 mA bench current source
through the coil at the operating point (13 mV across it) and brings it to zero over 50 ps, so the
tank starts near a zero crossing with about the expected energy and settles within a few
nanoseconds.

### The RF model's step size

With every signal-path device on rfmode=1, gear at reltol=1e-4 took 0.35 ps steps, and 20 ns of
oscillation cost 5 minutes. The benches run gear at reltol=1e-3, vco_range with trtol=20 and the
start-up benches with trtol at its default. trtol=50 was faster, but stopped at ff_cold with
'timestep too small' in vco_range, and both 50 and 20 stopped the pd release run of vco_startup
51 ns in at ff_cold. The frequency moved by under 0.1% against the tight run. The trapezoidal rule stopped with 'timestep
too small' in the start-up benches as the tail came up and at the first step of vco_range, and gear
at 20 ps steps damped the tank so that it never started.

### Varactor Q

A single wide varactor instance (w = 80 um, ng = 32) read Q of about 5 at 6 GHz, since the RF
model adds a fixed gate resistance to every instance. Instances of w = 10 um, ng = 4, L = 0.2 um
read Q of 12 to 30 over vtune. L = 0.13 um gave Q above 60 with a capacitance ratio of only 1.5,
and L = 0.3 um a ratio near 3 with Q of 4 to 11.

### Range of the first cut

The first cut ran from 5.6 to 10.1 GHz at tt, because the pair, the coil and the quad add only
about 0.25 pF. A 156 fF cmim across the tank, varactors half as large again (24 instances a side)
and a bank about 30% smaller set the range near 5.1 to 7.0 GHz.

### Range at crossings of passives against transistors

The fixed capacitor, the bank and the varactor coupling are all cmim, so the cap corner moves the
whole band table by about 5%. The range was first centred on the VCO's five corners, which pair fast
devices only with fast passives and slow with slow, and no bench ran the crossings. With wcs cmim
at fast devices, band 0 at vtune 0.1 V read 6.438 GHz at ff_cold_wcs and 6.413 GHz at ff at 1.32 V
and 85 C (ff_hot_wcs), below the 6.5 GHz row. With bcs cmim at slow devices band 7 at vtune high
read 5.488 GHz at ss at 1.08 V and -40 C (ss_cold_bcs), 12 MHz inside 5.5 GHz, so the table could
not simply move up. The four crossings are now corners of signoff/vco.toml.

The span was widened with the fixed capacitor and the bank, each attempt run with `signoff sim
signoff/vco.toml vco_range` at the nine corners. The first row was run at the four crossings, and
its swing at ss_hot is from the range table of attempts 1 to 4 above.

| Attempt | Change | Band 0, ff_hot_wcs | Band 7, ss_cold_bcs | Tank swing, band 7, ss_hot | Kept |
|---|---|---|---|---|---|
| none | 121 fF fixed cmim, bank as before | 6.413 GHz | 5.488 GHz | 1.19 V | |
| A | 91 fF fixed (7.8 um), bank cmims 14.6% larger | 6.571 GHz | 5.416 GHz | 1.138 V | yes |
| B | 84 fF fixed (7.5 um), bank cmims 20% larger | 6.606 GHz | 5.380 GHz | 1.116 V | no |
| C | A with bank switches 15% wider | 6.505 GHz | 5.415 GHz | 1.163 V | no |

B gave the most range but the least swing in band 7, where the LO swing is already short at the
ss corners. The wider switches of C add off capacitance, which pulls band 0 back to 6.505 GHz.

A raised band 0's frequency and with it the tank's swing, and the band table at ss, 1.32 V, -40 C
(ss_cold_high, benches/long/vco_crossings.toml) read a varactor's gate 1.613 V below its well in
band 0, against 1.599 V before. The varactor gates now sit at 0.28 of vdd (the divider's bottom
rppd 115 um long in place of 100 um), which gave 1.578 V there and 1.5675 V at ff_cold, and moved
band 7 at ss_cold_bcs up by 13 MHz to 5.429 GHz. A divider at 0.29 of vdd (120 um) gave 1.5725 V
and 5.434 GHz.

The sign-off run of the change (`signoff run signoff/vco.toml` within `.ci/run` on a clean clone
of commit de1c29a) met both range rows at all nine corners, with band 0 at 6.574 GHz at ff_hot_wcs and band 7 at
5.429 GHz at ss_cold_bcs. It cost the two missed rows a little. The settled LO swing in band 7 fell
from 0.741 to 0.705 V at ss_cold and from 0.757 to 0.721 V at ss_hot, because the larger bank adds
loss in the low bands, and the power at tt rose from 6.28 to 6.32 mW, because band 0 runs higher
and the buffer's current follows the frequency. The least overlap fell from 0.58 to 0.48 (ss_cold)
with the larger LSB, and the largest stress at the nine corners is 1.575 V (the on switch of bit 2
at ff_hot_wcs).

### Start-up margin

With 50 um a side the pair gave 9.7 mS at 1.56 mA, 1.9 times 2/R_p in the lowest band at tt.
100 um a side gives 12.7 mS at 1.47 mA at tt. At ss_hot the pair gives 10.3 mS at 1.19 mA a side, about 1.5
times 2/R_p with the coil metal at 1.32 times, short of the plan's 2.5. The tail leaves saturation
there as the common source rises with the swing, and the tank swings only 0.63 V peak to peak in
band 7 (vco_range at ss_hot). It still starts.

### Tail settling after pd

The tail's gate (about 10 pF at 920 um by 1 um) hung on the reference's pbias behind 10 kohm, so
the supply current reached 2.5 mA only 300 ns after pd fell. vco_bias now copies the reference
into the tail's own master diode, and the gate feed is 1 kohm, so the tail settles about 100 ns
after pd.

### Supply bounce with no decoupling

vco_range stopped at ff_cold with 'timestep too small'. The macro had no decoupling of its own, so
the tail's current at twice the tank frequency ran through the package's 1 nH. vco_core now holds
9.6 pF, half of it behind a damping rppd as in lna_core. That alone did not end the stop at
ff_cold, which trtol=20 did (above).

### A second operating point after alter

In vco_range the band 7 run followed the band 0 run with the band and vtune sources altered. Its
operating point did not converge, ngspice went on from a transient operating point, and the tank
read 4 V peak to peak. The deck now sets both levels with alterparam and reset, so the circuit is
read again and the operating point starts afresh.

### A noise floor taken for oscillation

The envelope counts a cycle relative to the waveform's own range, so a tank resting at a few
microvolts of seed noise gave a start-up time. The post script now needs a settled swing of at
least 0.2 V peak to peak, and its test holds that case.

### Timestep too small in the 300 ns start-up runs

Once the start-up benches ran 300 ns (Power at tt, above), the pd release run stopped with
'timestep too small' at ff_cold 62 ns in (on the branch of the vtune driver) and at ss_cold_high
119 ns in (on vdd_die), and the supply-ramp run at ff_cold 122 ns in, all at gear with 5 ps steps
at most. The same decks with 3 ps steps at most ran to the end at ff_cold and at ss_cold_high, and
both start-up benches now take 3 ps at most.

### Repeated time points in a tank table

One mismatch sample of the pd release run gave no start-up time: its table printed four points at
281.8 ns, where ngspice had cut its step far below the eleven printed digits, and the envelope
refused time that does not rise. The readers of transient tables (mistwine/rf.py and the start-up
post script) now keep the first of such points and still refuse time that falls.
