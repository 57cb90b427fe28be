# LO buffer and band bench

The LO buffer takes each tank node through a 1.2 pF cmim to one self-biased sg13_lv inverter
(16 um NMOS, 32 um PMOS, 2 um fingers, 42 kohm rppd from output to input), which drives the quad's
gates on one side. The side fed by tank_p drives lo_n and the side fed by tank_n drives lo_p, so
lo_p follows tank_p. A 60 um PMOS header cuts both inverters in power-down while two 0.5 um NMOS
hold lo_p and lo_n low.

## Figures

Every figure below is from the schematic, with the first cut's 600 fF coupling capacitors and the
first cut of vco_core. The capacitors were later doubled for swing at the ss corners
(doc/notes/vco_core.md, "Swing at the ss corners"). The buffer bench drives the buffer alone with
a stiff tone of 0.43 V a side, the tank's planned amplitude, at 5, 6 and 7 GHz (`signoff sim
signoff/vco.toml lo_buffer --corner tt,ss_cold,ss_hot,ff_cold,ff_hot_high --samples 0`). The LO
swing is the least peak to peak of either side over the three tones. The power and the input
admittance a side are read at 6 GHz.

| Corner | LO swing | Buffer power | C a side | G a side |
|---|---|---|---|---|
| tt | 1.15 V | 1.54 mW | 68.5 fF | 1.30 mS |
| ss_cold | 0.85 V | 0.93 mW | 53.3 fF | 0.98 mS |
| ss_hot | 0.90 V | 1.02 mW | 55.1 fF | 1.02 mS |
| ff_cold | 1.30 V | 2.12 mW | 84.8 fF | 1.37 mS |
| ff_hot_high | 1.26 V | 2.33 mW | 84.7 fF | 1.28 mS |

The conductance is the Miller current of the inverter's lagging output. Across the tank it is about
1.5 kohm differential at tt, which the tank's R_p and the start-up margin must allow for.

The band bench runs the whole macro (`signoff sim signoff/vco.toml vco_band --corner CORNER
--samples 0`). In the first cut's runs below each band was its own 10 ns transient with vtune
stepped from 0.1 V to vdd - 0.1 V halfway through; the bench now runs each vtune end from its own
operating point, since the step's kick on the varactor gates takes about 80 ns to settle
(doc/notes/vco_core.md, Power at tt). The figures are from vco_core with its 9.6 pF of supply decoupling and the
2.9 mA tail. One tt run took about 3 minutes on one core, 176 s of it in ngspice, and the other
corners 2 to 3.5 minutes. Kvco is given for band 7 and band 0, and the stress is the largest peak
voltage between two terminals of any vco_core device.

| Corner | Lowest / highest frequency | Least overlap | Least LO swing | Kvco | Pushing | Tank common mode | Stress | Power |
|---|---|---|---|---|---|---|---|---|
| tt | 5.129 / 6.921 GHz | 0.50 | 1.127 V | -288 / -532 MHz/V | -167 MHz/V | 0.8 mV | 1.40 V | 5.72 mW |
| ss_cold | 5.062 / 6.909 GHz | 0.30 | 0.379 V | -263 / -492 MHz/V | +348 MHz/V | 0.4 mV | 1.44 V | 3.14 mW |
| ss_hot | 5.003 / 6.875 GHz | 0.39 | 0.365 V | -295 / -554 MHz/V | +339 MHz/V | 0.5 mV | 1.25 V | 3.70 mW |
| ff_cold | 5.243 / 6.939 GHz | 0.57 | 1.316 V | -274 / -497 MHz/V | -135 MHz/V | 0.2 mV | 1.614 V | 7.77 mW |
| ff_hot_high | 5.212 / 6.915 GHz | 0.59 | 1.286 V | -282 / -516 MHz/V | -98 MHz/V | -0.2 mV | 1.56 V | 8.81 mW |

The rows missed on this schematic are the LO swing at ss_cold and ss_hot, the overlap at ss_cold
(0.30 between bands 0 and 1) and the stress at ff_cold (1.614 V on the varactor xmvar_p_1). At tt
the LO swing lies between 1.13 V (band 7) and 1.17 V (band 0). At the ss corners it falls from
0.70 to 0.72 V in band 0 to 0.37 to 0.38 V in band 7. In band 7 the tank swings only 0.49 V
(ss_cold) and 0.38 V (ss_hot) peak to peak a side, against the plan's 0.86 V, and the buffer gains
0.88 and 1.13 there.

## LO swing at the ss corners

The vco_lo_swing row (0.8 V at every band and corner) is missed at ss_hot, 0.37 V in band 7, and
at ss_cold. Three attempts were recorded, each a run of the buffer bench's circuit at ss_hot with
the tone set to 0.21 V a side (the tank's swing in band 7 before the core's tail was lowered to
2.9 mA) at 5.0 GHz, and the sizes changed. These runs are not kept as a bench.

| Attempt | LO swing | C / G a side |
|---|---|---|
| One stage, 16 um NMOS (as built) | 0.52 V | 51 fF / 0.81 mS |
| One stage, 24 um NMOS | 0.58 V | 72 fF / 1.32 mS |
| Two self-biased stages, 8 um then 16 um | 0.27 V | 31 fF / 0.26 mS |

PMOS-to-NMOS ratios of 1.5 and 2.5 moved the swing by less than 4%. A wider stage buys little
swing for much more load on the tank, and a second stage loses its bias at this small an input. The
row needs the tank to keep about 0.75 V peak to peak a side in every band at the ss corners, which
is the core's amplitude to set.

## Design failures

### A tapered inverter chain loses swing at 6 GHz

The first cut was a chain of self-biased inverters growing from 1 or 2 um of NMOS to 8 um. Driven
as in the buffer bench with 0.43 V a side at 6 GHz, it gave only 0.3 to 0.7 V peak to peak at the quad gates
at tt. An sg13_lv inverter at a trip point of vdd/2 has its gates only about 0.15 V above
threshold, and with the RF model an inverter loaded by its own copy gains -0.7 dB at 7 GHz
(against +1.5 dB with rfmode=0). Each stage of the chain therefore passes on less swing than it
receives, and more fingers on the same width made it worse. The fix is one stage a side, wide
enough to drive the quad's 41 to 55 fF a side by itself.

### Neutralizing capacitors cost swing

Capacitors from each input to the other side's output (13.5 fF and 24 fF cmim) cut the input
conductance at tt from 1.22 mS to 0.54 and 0.14 mS a side, but lowered the swing at ss_cold from
0.80 V to 0.59 and 0.49 V. They were not kept.

### An .ic at the full amplitude rings at tens of volts

With `.ic` holding tank_p at +0.43 V and tank_n at -0.43 V, the operating point drives about
1.4 A through the coil's DC path (0.32 ohm a winding), and the tank rang at 30 V. The band bench
holds the two nodes at +7.3 mV and -7.3 mV times coil_metal_r instead. That sets a circulating coil
current of about 23 mA with the tank's centre at 0 V, and the tank starts from a zero crossing near
its expected amplitude.

### ngspice applies the .ic to the first run alone

The band bench runs its bands one after another in one ngspice session, with the band levels
changed by `alter`. Only the first run started near its amplitude: the later ones started at 0.1
to 0.3 V differential and were still growing in the measured window, which read 0.14 V of LO swing
at ss_hot. A `reset` before each run's `alter` restores the .ic.

### The quad's RF model takes femtosecond steps

A 3 ns run of the buffer into mixer_quad took 41070 time points. With `rfmode=0` in the quad it
took 2742. Raising chgtol from 1e-14 to 1e-13 brought it to 3284 points with the LO swing and power
unchanged to the fourth digit, so every deck that loads lo_p and lo_n with the quad sets it. The
band bench also runs at reltol=1e-3, which halves its time and moves band 7's frequencies by 3 to
4 MHz against reltol=1e-4.

### A stepped band run reads wrong frequencies after a band edge

The first band bench stepped band[2:0] from 0 to 7 in one transient, 10 ns a band. At tt it read
6.44 GHz in band 4 at vtune low, between bands 1 and 2, and 0.29 V of LO swing there. A bank bit
that opens parks its nodes at vmid through 41 kohm, about 18 ns on the largest bit, and until then
the switch still conducts on the tank's low peaks. The bench now runs each band as its own
transient from its own operating point, with the band levels set behind the drivers before each
run.
