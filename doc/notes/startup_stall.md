# Start-up transients that stalled

Once the steering devices M3 were added, the startup bench no longer finished. At tt it stopped
advancing 0.15 us after pd rose, and at ss_cold 0.55 us into the supply ramp, with the time step
down to a few picoseconds and no end within 30 minutes. Every other bench ran.

In both cases M1 is off. The d nodes then float up to about 0.9 V behind the cascodes, while the
off M3 keeps its gate on the park rail (0.2 to 0.5 V) or, during the ramp, still lower. Run with
the quasi-static model in M3 (rfmode=0) the same decks ended in seconds, and with M2a, M2b or M1
quasi-static they did not. The time step is set by the NQS nodes of the RF model in an M3 whose
gate sits well below its source at almost no current. Looser tolerances (abstol, gmin, chgtol,
vntol, maxord=1) did not help.

Two changes fixed it:
- gain_control turns M3 on in power-down (a NOR of gain_low and pd drives it). M3's gate then sits
  at vsw, the d nodes stay near vsw less a threshold, and the power-down transient runs through.
  It also keeps the d nodes at a defined level while the bias is off.
- The startup bench integrates with the trapezoidal rule. Gear still stalled at ss_cold during the
  ramp, before the bias starts, where M3 is off by its own driver. With the trapezoidal rule all
  eight corners ran on the schematic in under a minute each, and the figures stay within the
  spread of the earlier runs (startup_us 1.08 us at tt and 1.42 us at ss_cold).

The runs were `signoff sim signoff/mistwine.toml startup --corner CORNER --samples 0 --schematic`,
and hand runs of the same decks with one device model changed at a time.
