# Phase noise, an estimate from the ISF

ngspice has no periodic steady-state noise, so the VCO's phase noise is an estimate. The
phase_noise bench (`benches/vco_phase_noise_run.py` around `benches/vco_phase_noise.sp`) takes the
impulse sensitivity function Γ(x) of the tank from a transient, the noise current across the tank
from `.noise` at the operating points that the waveform passes through, and combines them for
white noise as in Hajimiri and Lee, "A general theory of phase noise in electrical oscillators":

L(Δf) = 10 log10( mean over x of Γ(x)² S(x) / (2 q_max² (2π Δf)²) )

S(x) is the one-sided density of the noise current across the tank at the phase x of the cycle, so
each source counts where Γ is large and not where it is small. Phase 0 is the positive peak of
v(tank_p) − v(tank_n). The routine is `mistwine/phase_noise.py`, and its tests compare it with a
sinusoidal Γ and with Leeson's formula on an RLC tank.

## How the bench runs

The bench runs mistwine_vco in band 4 with vtune at vdd/2, near 6 GHz, fed through the package model
and loaded by the mixer quad's gates, in three ngspice runs a corner:

1. One copy runs 40 cycles from an initial condition at the expected amplitude. Its last 12 cycles
   give the carrier, the amplitude and the voltage of every net that touches a MOS device at 32
   phases of one cycle.
2. Two copies of the fixture run in one transient, so the twin takes exactly the steps and
   breakpoints of the kicked copy. Sixteen charges of 1% of q_max are injected across the kicked
   tank as triangles a twentieth of a cycle wide, the first after 20 cycles and each 20 1/16 cycles
   after the last, which spreads them evenly over the phase. The phase by which the kicked tank
   runs ahead of its twin is read at every rising crossing, and each injection's shift is the
   settled advance after it less the settled advance after the one before. Γ = Δφ q_max / Δq, fitted with a Fourier
   series.
3. `.noise` at the carrier, once for each of the 32 phases. The tank nodes sit on ideal sources at
   the waveform's values, and half the difference of their currents is the noise current across
   the tank. Every other net that touches a MOS device is held at its value through 1 H, which is
   open at the carrier, so each device has the bias that the waveform gives it and the network
   around it. The same run reads the coil's inductance at the carrier.

q_max is the tank's peak differential voltage times its capacitance, 1/(ω0² L_coil). It scales Γ
but cancels in L, which depends on Δφ/Δq alone.

The densities come from `.noise` rather than from the kit's noise equations because `.noise` takes
every source of the kit models (channel noise, the RF model's gate and substrate resistances, the
rppd resistors, the coil's metal) with its own path to the tank, at the bias of each phase, and
needs no copy of the PSP equations.

## What the estimate leaves out

- Flicker noise, so the 1/f³ corner is not known. Γ's DC value is printed as isf_dc (-0.015 at
  tt), small because Γ(x + π) is close to -Γ(x) across a differential tank, but a pair device's
  flicker counts through Γ times that device's own modulation, whose DC value is not small.
- Low-frequency noise that tunes the tank directly: the vtune source resistance, the varactor
  gate-bias resistors and the tail's low-frequency noise through the tank's AM-to-PM conversion.
  This term is not small. The varactor gates hang on about 41 kohm a side, and their thermal noise
  alone puts the phase noise at 1 MHz above -115 dBc/Hz at tt, so both phase-noise rows are
  failing whatever the estimate reads, and they stand in signoff/pending.
- Noise that reaches the tank in common mode, which is taken to shift no phase. Only the
  differential Γ is measured.
- The densities are quasi-static. Each phase's bias is held as DC, so the displacement currents of
  the waveform do not bias the devices, and the density at the carrier stands for the noise near
  every harmonic.
- One band and one vtune. Band 4 at mid vtune stands for the range.

## Results

Every figure is from the schematic of vco_core at commit 7a48338, with the LO buffer and the tank
coils of the same tree, and is an estimate.

| Corner | Carrier | Tank amplitude, differential peak | Γ rms | Γ dc | q_max | L(1 MHz), estimate | Bench time |
|---|---|---|---|---|---|---|---|
| Limit | | | | | | -112 dBc/Hz, -115 at tt | |
| tt | 5.860 GHz | 0.744 V | 0.773 | -0.015 | 0.545 pC | -113.77 dBc/Hz | 836 s |
| ss_cold | 5.819 GHz | 0.578 V | 0.711 | -0.010 | 0.430 pC | -114.74 dBc/Hz | 563 s |
| ss_hot | 5.775 GHz | 0.493 V | 0.712 | -0.012 | 0.369 pC | -110.71 dBc/Hz | 422 s |
| ff_hot_high | 5.859 GHz | 0.962 V | 0.769 | -0.006 | 0.708 pC | -113.93 dBc/Hz | 897 s |

The tt and ss_hot rows are from `signoff sim signoff/vco.toml phase_noise --corner CORNER
--samples 0`. The ss_cold and ff_hot_high rows are from the same script run outside signoff with
each corner's models, temperature, supply and coil_metal_r in its header, since two `signoff sim`
runs of one bench share an output folder. ff_cold was not run. On the core before 7a48338
(f0d2380), tt read -113.94 dBc/Hz and ss_hot -111.35 dBc/Hz.

At tt the estimate meets -112 dBc/Hz and misses -115 dBc/Hz by 1.23 dB. Three things set it. The
tank swings 0.744 V differential peak against the 0.85 V of the plan, which costs 1.2 dB of carrier
power. Γ rms is 0.773 against 1/√2 for an ideal tank, 0.8 dB more, because a charge also moves the
amplitude, which the varactors turn into phase (Γ has a cosine part, and its zeros sit about 20°
before the voltage peaks). The noise across the tank averages 185 pA²/Hz, about 5 times the 4kT/R
of a 450 Ω tank. It is largest near the voltage peaks, where Γ is small, and least near the zero
crossings, where Γ peaks, which is worth 0.5 dB against stationary noise of the same mean.
ss_cold reads lower than tt although its amplitude is smaller, because its tank noise is 116
pA²/Hz and its Γ has almost no AM-to-PM part. At ss_hot the tank swings only 0.493 V and its
noise is 195 pA²/Hz, so the estimate misses -112 dBc/Hz by 1.29 dB. The amplitude is the lever at
both rows that are missed: at a fixed noise, each dB of tank swing is a dB of phase noise. At
ff_hot_high the swing is 0.962 V but the tank noise rises to 278 pA²/Hz, so it reads as tt does.

## Failures met

- An `.ic` of the full amplitude on tank_p and tank_n holds the coil, a short at DC, across the
  amplitude through the operating point, so the tank starts with amperes in its windings and rings
  at tens of volts. A current pulse across the tank in the first eighth of a cycle was tried first.
  The bench now holds the tank nodes a few mV apart instead, as the band bench does, which sets the
  coil's peak current through its 0.631 Ω of DC path and starts the tank at a zero crossing with
  the expected energy.
- The phase did not settle within a gap. After a charge at the voltage peak the advance jumped by
  3.2 mrad and then crept back by about 4 mrad over 20 cycles, at about 0.82 a cycle: the charge
  moves the amplitude, and as the amplitude relaxes the varactors turn it into phase. A mean over
  the end of each gap read the shift short. The settled advance is now the a of a fit a + b r^n over
  the crossings of the gap.
- With `reltol=1e-3` the start stopped with "timestep too small" about 0.3 ns into the run, on both
  the pulse start and the `.ic` start. The bench runs the trapezoidal rule at `reltol=1e-4` with
  `trtol=50`, and both copies share every step.
- Run time, not fixed. The transient takes steps near 1 ps all through the cycle, not the 32nd of
  a cycle that the step limit allows, so one copy costs about 1.2 s a cycle at tt and the bench
  runs 7 to 15 minutes a corner against about 3. In 10-cycle runs at tt the step count fell by a
  third with a quasi-static mixer quad and by a fifth without the LO buffer, and did not move with
  quasi-static varactors or a quasi-static pair, so no one device sets the step. `trtol=500` and
  `reltol=1e-3` stopped the start. The gaps of 20 cycles and the two copies are what the estimate
  needs, so the bench is over its share of the CI time.

## After the swing changes

With the wider bank switches, the smaller fixed capacitor, the raised tail and the larger buffer
coupling of doc/notes/vco_core.md, the estimate reads -115.03 dBc/Hz at tt (0.932 V differential
peak, 0.797 rms of the ISF, 1002 s) and -113.89 dBc/Hz at ss_hot (0.705 V, 0.724, 1024 s), from
`signoff sim benches/long/vco_long.toml phase_noise --corner NAME --samples 0`. The other corners
were not run again then.

With vco_core's parallel devices written with m (the same circuit, about three times faster to
simulate), the whole long run (`signoff run benches/long/vco_long.toml`, doc/long_runs.md) gave at
every corner:

| Corner | Carrier | Differential peak | rms of the ISF | Estimate at 1 MHz | Bench time |
|---|---|---|---|---|---|
| tt | 5.816 GHz | 0.932 V | 0.796 | -115.03 dBc/Hz | 253 s |
| ss_cold | 5.808 GHz | 0.779 V | 0.736 | -117.01 dBc/Hz | 207 s |
| ss_hot | 5.760 GHz | 0.705 V | 0.724 | -113.88 dBc/Hz | 155 s |
| ff_cold | 5.860 GHz | 1.180 V | 0.860 | -116.38 dBc/Hz | 230 s |
| ff_hot_high | 5.815 GHz | 1.140 V | 0.792 | -114.83 dBc/Hz | 225 s |

Every corner meets -112 dBc/Hz, and tt meets -115 dBc/Hz by 0.03 dB, inside the estimate's own
error. ss_cold reads better than tt at a smaller swing; that was not analysed.
