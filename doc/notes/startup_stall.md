# Start-up transients that stalled

Once the steering devices M3 were added, the startup bench no longer finished. On the schematic at
tt it stopped advancing 0.15 us after pd rose, and at ss_cold 0.55 us into the supply ramp. On the
extracted core it also stopped after pd was released from a ramp held in power-down. Each time the
time step fell to a few picoseconds and the run did not end within 30 minutes. Every other bench ran.

In each case M1 is off or just starting. The d nodes then float up to about 0.9 V behind the
cascodes, while an off M3 keeps its gate on the park rail (0.2 to 0.5 V) or lower. Run with the
quasi-static model in M3 (rfmode=0) the same decks ended in seconds, and with M2a, M2b or M1
quasi-static they did not. The time step is set by the NQS nodes of the RF model in an M3 whose gate
sits well below its source at almost no current. Looser tolerances (abstol, gmin, chgtol, vntol,
maxord=1) did not help, and the trapezoidal rule only moved the stall to a later edge.

The fixes:
- M3 uses the quasi-static model. Its drain is on vdd and its gate on a 1 pF cmim, so the RF
  model's gate and substrate networks add little there. signoff gives an extracted finger the RF
  model when its gate net drives RF instances in the schematic, so the extraction follows. With it
  the extracted startup bench ran in 1.7 minutes at tt and 2.1 minutes at ss_cold with gear
  (startup_us 1.11 and 1.43 us).
- gain_control turns M3 on in power-down as well (a NOR of gain_low and pd drives it), which was the
  first fix tried. It keeps the d nodes near vsw less a threshold while the bias is off, instead of
  floating.

The runs were `signoff sim signoff/mistwine.toml startup --corner CORNER --samples 0` (with and
without `--schematic`), and hand runs of the same decks with one device model changed at a time.
