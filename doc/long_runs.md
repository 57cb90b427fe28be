# Records too long for CI

These records are make targets outside CI, and `make long` runs all of them. The last section,
the gain step at the crossings, is the exception: its corners are in CI's own run. The start-up record
runs the schematic (benches/long/long.toml). The compression and band IIP3 records run the extracted
lna_core through signoff (benches/long/long_core.toml) with its parallel fingers folded into one
instance each, as the iip3 bench does, and with the 1 ps step that the IM3 floor needs. The
behavioural model is compared on the same figures. Its column is from the model bench's parameters
at tt in `signoff run signoff/mistwine.toml` (mistwine/model.py, with the tones' centre frequency).

## Input P1dB at 6 GHz

One tone at 6 GHz is fed from a 100 ohm differential source at available powers from -40 to
-10 dBm, in 2 dB steps up to -24 dBm and 1 dB steps above. Each power is its own 30 ns transient.
The gain is the fundamental of v(out_p) - v(out_n) at the mixer gates over the 20 ns window after
10 ns, referred to the peak voltage of the incident wave. The small-signal gain is the gain at
-40 dBm, and P1dB is the input power at which the gain has fallen 1 dB below it, interpolated
between the two powers around it.

The figures below are from the extracted core at tt, made by `make long-p1db`, which runs
`signoff sim benches/long/long_core.toml p1db --corner tt --samples 0`.

| Figure | Extracted core | Model |
|---|---|---|
| Small-signal gain into the mixer gates | 29.03 dB | 30.22 dB |
| Input P1dB | -17.84 dBm | -16.58 dBm |

| Available power | Gain, extracted core |
|---|---|
| -40 dBm | 29.025 dB |
| -30 dBm | 28.999 dB |
| -24 dBm | 28.889 dB |
| -20 dBm | 28.525 dB |
| -18 dBm | 28.072 dB |
| -17 dBm | 27.775 dB |
| -15 dBm | 27.079 dB |
| -10 dBm | 24.868 dB |

The whole target took 81 minutes, one ngspice run at a time on one thread each, while other
simulations shared the machine (alone, on the core before the redraw, it took 42 minutes). Powers
from -21 dBm upward take several times longer than the lower ones, because ngspice cuts its step
below 1 ps there. Allow an hour and a half for the target (the bench's own limit is 90 minutes).
The specification's stretch row holds the model's P1dB to -18 dBm, and the transistors clear it by
0.16 dB at tt. The model reads P1dB 1.3 dB higher than the transistors here. Its gain into the
mixer gates is 1.2 dB higher, and it takes the output's 1 dB compression at a fixed vdd - 0.2 V,
which the transistors do not reach, so the stretch row's margin on the model (0.6 dB at ss_cold)
is wider than on the transistors.

## IIP3 across the band

Two tones of -35 dBm each, 50 MHz apart, are fed as in the iip3 bench, and IIP3 is taken from the
same coherent 20 ns window. The lower of the two sides is reported. The 6.00 GHz pair repeats the
iip3 bench and reads the same as it does.

The figures below are from the extracted core at tt, made by `make long-iip3`, which runs
`signoff sim benches/long/long_core.toml iip3_band --corner tt --samples 0`.

| Tones | IIP3, extracted core | Gain into the mixer gates, extracted core | IIP3, model |
|---|---|---|---|
| 5.50 and 5.55 GHz | -6.47 dBm | 29.20 dB | -6.65 dBm |
| 6.00 and 6.05 GHz | -6.05 dBm | 28.86 dB | -7.06 dBm |
| 6.50 and 6.55 GHz | -3.35 dBm | 26.73 dB | -5.32 dBm |

The model follows the band's trend but reads 0.2 to 2.0 dB lower at tt, the most at 6.5 GHz, so
it is the conservative figure across the band at this corner. At ff_hot_high the model reads higher
than the iip3 bench (-6.4 against -8.6 dBm), and the IIP3 row is judged on the transistors.

The target took about 3 minutes, 57 to 62 s for each pair, while other runs shared the machine.
IIP3 is set at the output, so it falls as the gain into the mixer gates rises toward the low end
of the band. Their sum stays between 22.7 and 23.4 dB.

No run of either target has failed.

## Start-up from a 100 us supply ramp

The supply ramps from 0 to vdd in 100 us through the package model, with pd low. The figure is the
last exit of M1's current from a 2% band around its live operating current, counted from the start
of the ramp. The figures are from the schematic, made by `make long-ramp`, which runs
`signoff sim benches/long/long.toml slow_ramp --corner CORNER --samples 0`.

| Corner | M1 current | Last band exit |
|---|---|---|
| tt | 7.00 mA | 97.4 us |
| ss_cold | 4.09 mA | 98.1 us |
| ss_hot | 6.64 mA | 98.2 us |
| ff_cold | 7.03 mA | 97.4 us |

The bias is inside its band before the ramp ends at every corner, because the constant-gm
reference holds its current once vdd has passed about 1.05 V.

## Gain step at the crossings

The specification's crossings of supply and temperature are slow and cold at 1.08 V (ss_cold), and
fast and hot at 1.08 V (ff_hot_low) and at 1.32 V (ff_hot_high). All three are corners of
signoff/mistwine.toml, so CI runs the gain_edge bench and the sparam bench in low gain there on
every run, and no separate target is needed. The figures below are from the extracted core, in the
run `signoff run signoff/mistwine.toml` (each bench alone is
`signoff sim signoff/mistwine.toml BENCH --corner CORNER --samples 0`).

| Figure | ss_cold | ff_hot_low | ff_hot_high | Limit |
|---|---|---|---|---|
| Sdd21, low gain | 3.20 dB | 4.12 dB | 5.28 dB | none |
| Step, Sdd21 high minus low | 8.40 dB | 8.43 dB | 8.45 dB | 8 to 12 dB |
| Sdd11, low gain | -11.62 dB | -11.62 dB | -13.27 dB | -8 dB |
| Least K in low gain, 0.5 to 20 GHz, dm / cm | 32.7 / 5.58 | 24.7 / 4.15 | 23.8 / 4.03 | 1 / 1 |
| Settling after gain_low rises | 22.3 ns | 5.0 ns | 3.0 ns | 50 ns |
| Settling after gain_low falls | 21.3 ns | 4.5 ns | 2.5 ns | 50 ns |
| M1 current, peak deviation over both edges | 2.56% | 2.31% | 1.40% | 5% |
| M1 current, step between the modes | 0.08% | 0.17% | 0.11% | 1% |
| vcas, peak movement | 1.69 mV | 2.21 mV | 2.09 mV | 20 mV |
| Supply power, low gain minus high gain | 0.009 mW | 0.036 mW | 0.032 mW | none |

Settling is slowest at ss_cold, where the 1 um pull-downs of gain_control have the least gate drive
over their raised threshold and an off gate takes longest to fall. No run at these corners failed.


## VCO at the crossings

The VCO's crossings are slow and cold at 1.32 V (ss_cold_high) and fast and hot at 1.08 V
(ff_hot_low), which benches/long/vco_crossings.toml adds to the VCO's corners. `make
long-vco-crossings` runs the band table and the start-up after the pd release there, on the
schematic, with the commands `signoff sim benches/long/vco_crossings.toml vco_band --corner
ss_cold_high,ff_hot_low --samples 0` and the same for vco_startup. The limits are those of
signoff/vco.toml.

| Figure | ss_cold_high | ff_hot_low | Limit |
|---|---|---|---|
| Lowest frequency, band 7 at vtune high | 4.99 GHz | 5.24 GHz | 5.5 GHz or less |
| Highest frequency, band 0 at vtune low | 6.77 GHz | 6.77 GHz | 6.5 GHz or more |
| Least overlap of neighbouring bands | 0.58 | 0.63 | 0.333 |
| Least LO swing, each side, band table | 1.32 V | 1.10 V | 0.8 V |
| LO swing, each side, settled in band 7 | 1.32 V | 1.10 V | 0.8 V |
| Peak voltage between two terminals of a core device | 1.578 V | 1.27 V | 1.6 V |
| Kvco, band 7 / band 0 | -275 / -535 MHz/V | -356 / -617 MHz/V | none |
| Pushing | -138 MHz/V | +125 MHz/V | none |
| Supply power, most of any band | 6.28 mW | 6.51 mW | 6 mW at tt only |
| Supply power, settled in band 7 | 5.64 mW | 6.18 mW | none |
| Start-up after the pd release, band 7 | 0.144 us | 0.123 us | 1 us |
| Tank swing after start-up, band 7, differential | 1.52 V | 1.94 V | none |

These figures are from the band table, with each vtune end run from its own operating point, and
the pd release run over 300 ns at 3 ps steps at most, both on commit de1c29a. Every figure meets its
limit. The stress at ss_cold_high, 22 mV under 1.6 V, is set by a varactor's gate against its well
in band 0, so any change that raises the tank's swing there must first lower the varactors'
stress. The band table took about 8 minutes a corner and the start-up about 12, both corners at
once while a sign-off run shared the machine. No run failed.

## VCO phase noise, supply-ramp start-up and mismatch

`make long-vco` runs benches/long/vco_long.toml: the phase-noise estimate at every VCO corner, the
start-up from a 100 ns supply ramp at every corner, the range bench, and the twelve mismatch
samples at tt of the pd release start-up, the supply-ramp start-up and the band table. It was run
whole, `signoff run benches/long/vco_long.toml` on commit de1c29a, on the schematic. It took 4853 s
(81 minutes) on 8 cores, which a sign-off run shared for its first quarter hour, and ended SIGNOFF
FAIL on the typical phase-noise row alone.

The phase-noise estimate counts white noise at the carrier alone. It leaves out the low-frequency
noise of the varactor gates' bias resistors, which alone puts the phase noise at 1 MHz above
-115 dBc/Hz at tt, so both phase-noise rows are failing whatever the estimate reads, and they stand
in signoff/pending. The table gives the estimate as its white part.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot_high | Limit |
|---|---|---|---|---|---|---|
| Phase noise at 1 MHz, band 4, vtune at vdd/2, white part of the estimate | -114.94 dBc/Hz | -117.11 dBc/Hz | -113.78 dBc/Hz | -116.26 dBc/Hz | -114.72 dBc/Hz | -112 dBc/Hz (-115 at tt) |
| rms of the ISF | 0.798 | 0.723 | 0.720 | 0.866 | 0.797 | none |
| Carrier | 5.818 GHz | 5.802 GHz | 5.757 GHz | 5.863 GHz | 5.819 GHz | none |
| Tank amplitude, differential peak | 0.922 V | 0.767 V | 0.691 V | 1.174 V | 1.133 V | none |
| Start-up from the supply ramp, band 7 | 0.199 us | 0.236 us | 0.237 us | 0.163 us | 0.154 us | 2 us |

Over the twelve mismatch samples at tt:

| Figure | Least | Greatest | Limit |
|---|---|---|---|
| Start-up after the pd release, band 7 | 0.134 us | 0.137 us | 1 us |
| Start-up from the supply ramp, band 7 | 0.197 us | 0.201 us | 2 us |
| Least LO swing, each side, band table | 1.204 V | 1.212 V | 0.8 V |
| LO swing, each side, settled in band 7 | 1.206 V | 1.214 V | none in this run |
| Band 7 at vtune high (5.109 GHz without mismatch) | 5.099 GHz | 5.116 GHz | none |
| Band 0 at vtune low (6.771 GHz without mismatch) | 6.762 GHz | 6.786 GHz | none |
| Supply power, most of any band | 6.14 mW | 6.39 mW | none in this run |

The white part alone misses the typical row by 0.06 dB. The phase-noise bench took 315 to 513 s a
corner while the mismatch samples shared the machine. The mismatch samples move the band ends by
under 0.3%, and the power by about 2%, so the power row's miss at tt (6.32 mW, signoff/pending)
holds over mismatch too. Every other row of the run is met, and no run stopped.
