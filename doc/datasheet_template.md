# Mistwine datasheet

Mistwine is a 6 GHz differential low-noise amplifier hard macro for IHP SG13G2, built to sit
directly in front of a receiver's mixer. It is an inductively degenerated cascode on sg13_lv
devices, driven from 50 ohm per side and loaded by the gates of the mixer's switching quad. The
two gate-matching coils are intertwined, so their positive differential-mode mutual inductance
gives the matching inductance from shorter metal with less loss. This raises the coils'
differential Q and lowers the noise figure that the input match costs.

The drawn core (lna_core) contains the input pair, the cascode with its load resistor and tuning
capacitor, the steering devices of the gain step with gain_control, the constant-gm bias reference
with its start-up, the bias mirror with its power-down switch and the supply decoupling. The gate, source and load coils are placed outside the core and
connect to its coil pins.

![lna_core as drawn, from the layout script](lna_core.png)

{{core_area}}

Mistwine has no logic, so it has no logic testbench, no logic flow and no planted logic fault. The
pd pin switches the bias reference and the bias mirror directly. The gain_low pin lowers the gain
by steering part of M1's signal current to vdd at the cascode, so the input match and the bias
stay put. It drives the steering devices through inverters on a rail of their own and holds no
state.

## Ports

| Port | Direction | Description |
|---|---|---|
| in_p, in_n | input | RF input, 100 ohm differential, DC-blocked inside the core |
| out_p, out_n | output | RF output to the mixer gates, DC near vdd through the load coil |
| pd | input | power-down, active high, CMOS levels |
| gain_low | input | low-gain mode, active high, CMOS levels, no state |
| vdd, vss | supply | 1.08 to 1.32 V |

The core's own pins to the coils are listed below. You connect them to the coil models of
circuits/coils.spice as the macro (circuits/mistwine.spice) does.

| Core pin | Connects to |
|---|---|
| g_p, g_n | the coupled gate coils, whose other ends are in_p and in_n |
| s_p, s_n | one source coil a side, to vss |
| out_p, out_n | the ends of the centre-tapped load coil |
| ct | the load coil's centre tap, fed from vdd through an rppd resistor inside the core |

## Operating conditions

The macro works from a supply of 1.08 to 1.32 V at -40 to 85 C. Every figure below was simulated
with the supply fed through a package model of 1 nH and 0.2 ohm, the inputs driven through 50 ohm
per side and the outputs loaded by the mixer quad. The S-parameter and noise testbenches add a
100 ohm differential port beside the mixer gates. Mismatch is run as twelve fixed-seed samples at
tt, which are held to the every-corner limits.

{{corners}}

The coil metal R column scales the coils' metal resistance with the corner of the TopMetal2 sheet
resistance. Temperature enters the coils through their own temperature coefficient.

The outputs sit near vdd through the load coil and swing above it, so the drains of the output
devices, whose bulk is vss, pass the kit's 1.6 V rating from drain to bulk at inputs below the
input P1dB. At a DC level of 1.29 V that takes a swing of only 0.31 V above it
(doc/notes/gain_step.md, Gate stress). The P1dB and desense figures below describe compression,
not a safe input level. No run of this project has yet found the largest input that keeps every
device within its rating, so none is given here.

## Results

The sign-off runs simulate the extraction of the drawn core (capacitance only, finger by finger),
with the generated coil models outside it, and the table names the netlist that judged each row.
The figures were made by these runs:

{{runs}}

The table holds every row of the specification. Worst is the value nearest the limit over the
row's corners or samples, and Where names that corner or sample. A stretch row is printed and
gates nothing. The status is judged here from the same limits as the sign-off run.

{{specification}}

The next table gives both gain modes at every corner, as the benches print them in their logs.
The steps are high gain less low gain.

{{gain_modes}}

The reverse gain, the mode conversion and the outputs' DC level follow. Sdd12, Scd21 and Scc21 are
taken in high gain.

{{port_figures}}

The next table gives every other figure at every corner. The supply power at every corner and the
NF with plain gate coils of the same differential inductance are read from the startup and noise
runs' logs, because the specification limits the power at tt alone and sets no limit on the plain
coils. `live_bias` is the current of M1 per side, in the source coil's lead.

{{corner_figures}}

Over the mismatch samples at tt, the figures spread as follows.

{{mismatch}}

The two-tone testbench runs the extracted core with the fingers that share their nets and sizes
folded into one instance each, because the unfolded run takes over half an hour a corner. The
Results section of the README compares one unfolded run with the folded one.

## Curves of the extracted core

{{sparam_curves}}

{{gain_mode_curves}}

{{noise_curves}}

## Curves of the behavioural model

The behavioural model takes its parameters from block simulations of the extracted core at each
corner. It carries the figures that are too long to simulate on transistors at every corner:
P1dB, IIP3 across the band, NF against the gate coils' Q and blocker desense.

{{model}}

## Regenerating this datasheet

You regenerate this file and its plots after a sign-off run with `make datasheet`, which reads
build/signoff/mistwine and, for the core's area, build/signoff/lna_core by default. You can name
other folders, such as the `signoff sim` folders of every bench, with
`make datasheet DATASHEET_RUNS="FOLDER ..."`, where the folder of `signoff run
signoff/lna_core.toml` must stay among them. You leave the model's curves out with
`DATASHEET_OPTIONS=--no-model`. The prose is kept in doc/datasheet_template.md.
