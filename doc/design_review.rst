Design review
=============

The plan of Mistwine was reviewed before design work by readers who had no part in it. Each finding
below has a failing case, a severity, the fix taken and the test or run that covers it. A second
reading of the plan found cases S1 to S4, which were then simulated at one corner each where that
served. The first cut, met on the schematic, was reviewed again before the core was drawn, which
gave cases C1 to C10. The plans of the gain step and of the VCO were read the same way before
they were built, which gave G1 to G5, g1, g2 and g3. F1 to F3 were found on the built design.
Where a finding is still open it says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 0.3 to 0.6 nH source coil against an M1 wT near 8 w0 gives Re(Zin) of 90 to 181 ohm a side,
       and Sdd11 of -10 to -4.8 dB.
     - serious
     - The source coil is sized from the block simulation of M1, Ls = (Re(Zin) - Rg - R_coil)/wT_eff.
       The simulated wT_eff is about 1.6e11 rad/s, so 0.17 nH gives about 27 ohm a side, which keeps
       Sdd11 near -10 dB at tt and more gain than a 50 ohm match.
     - sparam bench at every corner (s11, s21); mistwine/budget.py prints wT_eff.
   * - R2
     - The RF model adds 40 ohm of gate resistance per instance, so one instance per side gives an
       NF of 3.8 dB at typical and 4.6 dB at ss_hot.
     - serious
     - Eight rfmode=1 instances per side (Rg near 6 ohm), and Rg in the noise budget and in Re(Zin).
     - noise bench at every corner; tests/test_budget.py reads Rg from the M1 block bench.
   * - R3
     - The IIP3 budget took vgs = Q_in V_incident, though the EMF is twice the incident wave at
       match, which is 6 dB optimistic.
     - serious
     - The budget uses the EMF, and M1's intercept comes from a block bench at each corner.
     - iip3 bench at every corner and over mismatch; mistwine/budget.py.
   * - R4
     - Without the 100 ohm port the tank alone loads the cascode, and two -30 dBm tones clip it.
     - serious
     - An rppd load across the outputs, chosen with S21 and IIP3 together, and -35 dBm tones.
     - iip3 and sparam benches; the joint S21 and IIP3 columns of mistwine/budget.py.
   * - R5
     - Start-up counted from the end of the ramp reads near zero, and a failed restart leaves an old
       value.
     - serious
     - startup_us runs from the start of the ramp to the last exit from a 2% band around the live
       operating current, and restart_us from the pd release.
     - startup bench at every corner and over mismatch.
   * - R6
     - A model fed by schematic blocks against an extracted amplifier differs by 1.2 dB in S21.
     - serious
     - The model takes the g pin impedance, the degenerated stage's transfer, M1's gate admittance
       and the core's output admittance from AC runs of the extracted core that the amplifier uses.
     - model bench at every corner (row model_s21); the swapped load tap fault.
   * - R7
     - A 5 kohm gate feed adds 0.11 to F - 1.
     - minor
     - Gate feeds of 20 kohm or more, filter capacitor on the replica side.
     - noise bench; the feed share in mistwine/budget.py.
   * - R8
     - The coil loss floor was taken as 6 ohm, under the Q = 15 bound of one winding.
     - minor
     - The generator asserts Q of at most 15 for each winding, and the noise bench prints the NF
       with the coupled and with a plain coil.
     - tests/test_coils.py; noise bench (nf_db beside nf_plain_db).
   * - R9
     - A diode replica runs M1 20 to 35% off its ratio through DIBL at ss_cold.
     - minor
     - The replica sits under a 1/N copy of M2.
     - startup bench (i_m1_ma) at every corner.
   * - R10
     - K above 1 alone does not prove stability (K = 1.25 with abs(Delta) = 2).
     - minor
     - The sparam bench prints abs(Delta) beside each least K.
     - tests/test_rf.py holds that case.
   * - R11
     - Scaling every coil resistor by coil_metal_r made the substrate 0.51 times at ff_cold.
     - minor
     - Only the metal resistors scale.
     - tests/test_coils.py.
   * - R12
     - Output ports at 0 V DC drew 24 mA each through the load coil.
     - minor
     - Bench DC blocks before the output ports, and one noiseless 100 ohm resistor in the noise
       bench.
     - sparam and noise benches.
   * - R13
     - A common-mode damper from vdd to vss damps nothing.
     - minor
     - A ct port fed from vdd through a few ohms of rppd.
     - sparam bench (k_cm_min).
   * - R14
     - Reading one winding with its partner shorted cannot see a reversed winding.
     - minor
     - The read-back takes L_dm and L_cm with each winding from input to gate and asserts L(1 + k)
       and L(1 - k).
     - tests/test_coils.py; the reversed-winding fault of signoff/mistwine.toml.
   * - R15
     - One source resistor named in .noise doubles F.
     - minor
     - One balun source, 50 ohm a side, noiseless, with the source's own 4kT0R at 290 K added to the
       input-referred density, and F taken over that.
     - noise bench; tests/test_noise_bench.py.
   * - S1
     - A reference that never starts leaves M1 on leakage, which settles soon after the ramp and
       would pass a band taken around its own final value.
     - serious
     - The band is taken around M1's current at the live operating point, which must be at least
       3 mA (row live_bias). startup_us is printed only when the ramped current ends in that band
       and the bias also comes back after a pd pulse and after a held release with vdd steady,
       because a 1 us ramp alone was seen to start a reference whose start-up device was removed.
     - startup bench at every corner; rows startup, live_bias.
   * - S2
     - Power-down that does nothing, or a start-up that fires only on a supply edge, passes every
       row.
     - serious
     - Rows pd_off (M1 below 1% of its live current during pd), restart (back within 2% in 2 us
       after the release) and pd_high_start (a ramp with pd held high, then released).
     - startup bench at every corner and over mismatch.
   * - S3
     - The metal from the sixteen M1 instances to the source pins is in no model, since the core's
       extraction is capacitance only. About 50 pH of it costs 1.3 dB of S21.
     - serious
     - Each coil's core-side port is at the transistor end. The source, gate and load coil models
       carry the drawn in-core runs listed in layout/lna_core_runs.toml, with the kit's sheet
       resistance and thickness of each metal. The shared source coil takes the mean of both sides.
     - sparam bench; tests/test_coils.py; the rebuilt check of signoff/lna_core.toml compares the
       committed file with the one layout/lna_core.py writes.
   * - S4
     - The table corners pair slow devices with slow passives only. The constant-gm bias moves
       most with the resistor against the devices, and the centre-tap feed carries more current.
     - serious
     - Corners ss_hot_bcs and ff_cold_wcs are part of the sign-off configuration, so every row is
       held there. The fast, hot, low-supply crossing (ff_hot_low) is held too. It missed IIP3 with a
       7 ohm centre-tap feed and a 1.3 kohm Rload. The feed was cut to about 2 ohm and Rload to
       1.1 kohm, which gives -9.2 dBm there.
     - sparam, noise, iip3 and startup benches at ss_hot_bcs, ff_cold_wcs and ff_hot_low.
   * - C1
     - M1 ran 4.1 mA a side at ss_cold and 11.2 mA at ff, 1.32 V, 85 C, where IIP3 read -10.03 dBm
       and no configured corner held it.
     - serious
     - ff_hot_high is a corner of signoff/mistwine.toml. Two thirds of the reference resistor is rsil,
       which rises with temperature, and the PMOS mirrors run at L = 1 um, which cut the ratio of
       M1's current between the ends from 2.74 to 2.07 (doc/notes/bias_startup.md). The margin went
       to Sdd21 at the slow end and, with Rload cut to 0.9 kohm, to IIP3 at ff_hot_high
       (-8.2 dBm extracted).
     - every bench at ff_hot_high; startup bench (M1 current and power at every corner).
   * - C2
     - The extraction simulates every finger, with more gate capacitance than the schematic's
       instances, so Sdd21 would fall 1 to 1.6 dB.
     - serious
     - The pair and cascodes were drawn and extracted first. Sdd21 did not fall with the fingers
       alone (12.77 dB against 12.61 dB at tt), but 38 fF of wiring on each gate net did. The Cc
       top plates went onto the gate nets, the gate buses were moved apart, and the bias current
       rose by 10% within the 20 mW at tt (doc/notes/extracted_retune.md).
     - sparam bench on the extracted core at every corner and over mismatch.
   * - C3
     - Re(Zin) held near 27 ohm a side falls with the extraction's low gate resistance and its
       gate wiring, and Sdd11 rises above -8 dB.
     - serious
     - The source coil grew from 76 to 106 um (Ls 0.17 to 0.24 nH with the drawn runs) and the
       gate coils were retuned on the extracted core's input impedance. The least margin is at
       ss_hot_bcs (-8.33 dB).
     - sparam bench on the extracted core at every corner and over mismatch.
   * - C4
     - The budget biased its M1 block bench at 5.64 mA at ss_cold against the circuit's 4.09 mA.
     - minor
     - The budget takes each corner's bias from an operating point of the whole macro
       (doc/notes/budget_bias.md).
     - tests/test_budget.py; make budget.
   * - C5
     - XRdamp was an rppd of l = 0.4 um, under the kit's 0.5 um, which LVS would not see.
     - minor
     - l = 0.5 um and w = 5 um.
     - drc check of signoff/lna_core.toml, which runs the kit's rules on the drawn resistor.
   * - C6
     - A drain strip per stack gives eight d_p nets, and a second row of stacks cannot reach the
       source edge.
     - minor
     - One row of sixteen stacks with an end dummy on each side. Each side's drains are strapped on
       Metal4 into one d_p or d_n, and every source reaches its TopMetal1 bus below the row.
     - lvs check of signoff/lna_core.toml; the cross-strapped drain fault.
   * - C7
     - The in-core source metal was modelled as TopMetal2, at a tenth of Metal3's sheet resistance.
     - minor
     - The layout script writes the drawn runs with their metals, and the coil models take the
       kit's sheet resistance and thickness of each.
     - tests/test_coils.py; the rebuilt check of signoff/lna_core.toml.
   * - C8
     - A patch to a core block's schematic no longer reaches the simulation once the core is drawn.
     - minor
     - The circuit fault patches circuits/mistwine.spice (the gate winding). The layout fault patches
       layout/lna_core.py and is rebuilt with make layout.
     - faults of signoff/mistwine.toml and signoff/lna_core.toml.
   * - C9
     - The extracted amplifier has 339 MOS instances, and one unfolded two-tone run at ss_cold took
       36 minutes on one thread.
     - minor
     - The iip3 bench folds fingers that share their nets and sizes into one instance with m
       (benches/iip3_run.py), which leaves 29 instances and keeps the 1 ps step. The kit's
       mismatch scales with 1/sqrt(m), so the folded threshold spread equals the fingers'.
     - iip3 bench at every corner and over mismatch; the folded and unfolded runs are compared in
       doc/notes/extracted_retune.md.
   * - C10
     - The startup bench drove pd from an ideal source.
     - minor
     - pd is driven through 1 kohm and two inverters of kit devices with their own supply, and the
       transients start from rest.
     - startup bench at every corner.
   * - G1
     - With M3's drain crossed to the other output, the step comes from subtracting two large
       currents, and the partition noise of the devices that share the d node puts the low-gain NF
       at 6 to 7 dB.
     - serious
     - M3 steers to vdd. Its partition noise then reaches the output at about b/a = 2.2 times M1's
       own drain-noise share, for a low-gain NF near 4 dB at tt. A switched shunt across the
       outputs was not taken, because its step depends on the load (about 9 dB into the 100 ohm
       port against 20 dB into the mixer gates).
     - noise bench in low gain at every corner (rows nf_low and nf_low_typical); the step rows
       gain_step and gain_step_mixer; the fault that puts M3's drains on the outputs.
   * - G2
     - Charging a 1 pF switched gate net from vcas (1.35 pF) on a gain_low edge drops vcas from
       1.2 V to about 0.7 V, takes M1 into triode and needs 22 to 50 ns to recover.
     - serious
     - gain_control drives the switched gates from its own rail vsw, fed from vdd through its own
       rppd and held by a reservoir more than ten times one switched net, so vcas supplies no
       switched gate.
     - gain_edge bench at every corner (rows on the settling of the output, the peak and the step
       of M1's current, and the movement of vcas).
   * - g1
     - An off M2b or M3 with its gate at vss and its drain near vdd leaves about 0.3 V of output
       swing before the 1.6 V gate-drain limit at 1.32 V.
     - minor
     - The drivers' low rail is a diode, so an off gate is parked at 0.22 to 0.33 V. A 2 um diode
       parked it near the d nodes' DC level (0.49 to 0.51 V), but then the 1 um pull-downs took
       70 to 98 ns to turn a gate off at the slow corners; the 20 um diode is the compromise. Open
       in part: in low gain at ff_hot_high an off M2b's gate-drain voltage reads 1.41 V at -15 dBm,
       1.54 V at -12 dBm and 1.72 V at the low-gain input P1dB (about -9 dBm), so the kit's 1.6 V
       is passed near -11 dBm. The output's drain junctions pass the kit's 1.6 V drain-bulk limit
       at a smaller swing first. Neither stress is a row.
     - gain_edge and sparam benches (the park level is their operating point); the stress figures
       are from a single-tone transient of the schematic outside the benches, recorded in
       doc/notes/gain_step.md.
   * - g2
     - Cc is about 11 ohm at 6 GHz, so moving its plates does not take their capacitance off the
       gate net; halving the gate wiring is worth 1.0 to 1.2 dB, not 1.5 dB.
     - minor
     - The gain margin comes from shorter gate routes: M1 is drawn as four columns of 16 fingers a
       side, which halves the row and its gate buses (doc/notes/gate_wiring.md).
     - sparam bench on the extracted core at every corner; the gate wiring table.
   * - G3
     - The kit stops sg13_lv devices at 1.6 V between any two terminals. A varactor with its gate
       on the tank and its well on vtune sees 1.65 V at ff_hot_high, an off bank switch node
       pulled to vdd 1.66 V, and cross-coupled wells on vdd about 1.75 V from drain to well.
     - serious
     - The varactors are AC-coupled through cmim with their gates biased at vvar (0.28 of vdd),
       the bank's off switch nodes rest at vmid (half of vdd), and the pair's wells sit on its
       common source. The margins are thin at 1.32 V: in the band bench an on bank switch peaks
       at 1.575 V at ff_hot_wcs and a varactor at 1.578 V at ss_cold_high, so more tank swing
       needs the varactor's coupling or bias to change first.
     - vco_range (row vco_stress) and vco_band (row vco_stress_bands) at every corner of
       signoff/vco.toml, on the schematic.
   * - G4
     - A 75 fF varactor swing over a 50 fF LSB gives exactly the one-third band overlap at nominal
       and 27% where cmim is 10% high, and the nominal coverage leaves only 5.8% at each end.
     - serious
     - Coverage 5.43 to 6.57 GHz over the nine corners, the four crossings of passives against
       transistors among them, with varactors of about 105 to 110 fF of differential swing
       against an LSB of about 55 fF at tt. The least overlap is 0.48 of a band's span, at
       ss_cold, with each vtune end run from its own operating point. A fourth bank bit stays
       the first lever for more range.
     - vco_range (rows for the lowest and highest frequency) and vco_band (row vco_band_overlap)
       at every corner of signoff/vco.toml, on the schematic.
   * - G5
     - Seventeen ISF runs a corner, eight bands at two vtune ends, start-up and mismatch add up to
       about 43 minutes of simulation.
     - serious
     - Non-start-up benches start near their amplitude from a coil current set at the operating
       point (an .ic on the tank nodes shorts through the coil), the sixteen charges run in one
       transient beside their twin, start-up benches run at 5 ps steps or coarser, and vco_core
       writes its parallel devices with m, which runs its benches about three times faster. Even so
       the phase-noise bench takes 3 to 4 minutes a corner and the 500 ns supply-ramp start-up
       runs beside twelve mismatch samples of three benches, so those run in make long-vco
       (benches/long/vco_long.toml, 81 minutes on 8 cores, partly shared), recorded in
       doc/long_runs.md.
     - the CI time in the README; doc/long_runs.md.
   * - g3
     - A PMOS pair with 2.5 times start-up margin at ss_hot needs 12.9 mS a device, about 0.15 to
       0.2 pF differential of fixed tank capacitance on its own.
     - minor
     - The pair, the coil and the quad came to only about 0.25 pF, so the first cut ran up to
       10.1 GHz at tt; a 156 fF cmim across the tank, larger varactors and a smaller bank set the
       range near 5.1 to 6.9 GHz. The wider bank switches, and later the range at the crossings of
       passives against transistors, took the fixed cmim down to 91 fF.
       Open in part: before the tail was raised by a tenth the start-up margin at ss_hot read
       about 1.5 times 2/R_p, not 2.5 (doc/notes/vco_core.md). The tank reaches 90% of its
       settled swing within 0.18 us of the pd release at ss_hot.
     - vco_range and vco_startup at every corner of signoff/vco.toml, on the schematic.
   * - F1
     - With wcs cmim at fast devices band 0 reached 6.41 GHz, since no VCO corner crossed passives
       against transistors.
     - minor
     - 91 fF fixed cmim, bank 15% larger, varactor gates at 0.28 of vdd.
     - vco_range and vco_band at four crossing corners.
   * - F2
     - The noise bench's source resistors sat at 317 K, so every NF read about 0.3 dB high.
     - minor
     - Noiseless source resistors, with 4kT0R at 290 K added.
     - tests/test_noise_bench.py, a noiseless through at -40 and 85 C.
   * - F3
     - The VCO's phase-noise estimate omits the varactor bias resistors' low-frequency noise, and no
       document warned that output drains pass 1.6 V below P1dB.
     - serious
     - Both phase-noise rows stand as failing, and the datasheet states the stress.
     - signoff/pending, README, datasheet.
