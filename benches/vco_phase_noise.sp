Mistwine VCO phase noise, charges injected beside a twin
.include circuits/mistwine_vco.spice
.include benches/mixer_quad.spice
.param coil_metal_r=1.0

* Carrier and amplitude that the run starts from
* benches/vco_phase_noise_run.py sets carrier, amplitude and charge from a short run of its own.
.param carrier=6G
.param amplitude=0.85
.param charge=6f

* Injections in carrier periods
* Sixteen charges, each gap_cycles and a sixteenth of a cycle after the last, so they land at
* phases spread evenly over the cycle. Each is a triangle a twentieth of a cycle wide. A step of a
* 32nd of a cycle keeps one copy's run near a minute and a half at tt.
.param lead_cycles=20
.param gap_cycles=20
.param steps_per_cycle=32
.param period={1/carrier}
.param first={lead_cycles*period}
.param spacing={(gap_cycles + 1/16)*period}
.param width={period/40}
.param peak={charge/width}
.param tank_inductance=1.0n
.param coil_dc_r=0.631
.param tank_ic={amplitude/(2*3.14159265*carrier*tank_inductance)*coil_dc_r*coil_metal_r/2}
.csparam tran_step={period/steps_per_cycle}
.csparam tran_stop={first + 16*spacing - period/2}

* Band 4 near the middle of the range, vtune at mid supply
.param vtune_level={vdd/2}

.subckt vco_fixture

* Supply through the package
Vsupply vbat 0 {vdd}
Rpkg vbat vpkg 0.2
Lpkg vpkg vdd_die 1n

* Control drivers on their own supply
* Each band pin and pd is driven by two small inverters behind 1 kohm, as the receiver's logic
* would; band[2:0] = 100 and pd low.
Vdriver vdrv 0 {vdd}
Vhigh ctl_high 0 {vdd}
Vlow ctl_low 0 0
Rband2 ctl_high band2_in 1k
Rband1 ctl_low band1_in 1k
Rband0 ctl_low band0_in 1k
Rpd ctl_low pd_in 1k
XMband2_in_p band2_b band2_in vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMband2_in_n band2_b band2_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMband2_out_p band2 band2_b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMband2_out_n band2 band2_b 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMband1_in_p band1_b band1_in vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMband1_in_n band1_b band1_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMband1_out_p band1 band1_b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMband1_out_n band1 band1_b 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMband0_in_p band0_b band0_in vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMband0_in_n band0_b band0_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMband0_out_p band0 band0_b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMband0_out_n band0 band0_b 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMpd_in_p pd_b pd_in vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMpd_in_n pd_b pd_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMpd_out_p pd pd_b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMpd_out_n pd pd_b 0 0 sg13_lv_nmos w=0.3u l=0.13u

* Tuning voltage behind 1 kohm
Vtune vtune_set 0 {vtune_level}
Rtune vtune_set vtune 1k

* VCO into the mixer gates
Xdut lo_p lo_n vtune band2 band1 band0 pd vdd_die 0 mistwine_vco
Xmixer lo_p lo_n vdd_die 0 mixer_quad
.ends vco_fixture

* Kicked copy and its twin
* Both copies sit in one transient, so the twin shares every time point and breakpoint of the
* kicked run and differs from it only by the charges.
Xkicked vco_fixture
Xtwin vco_fixture

* Start both tanks at the expected amplitude, centred on 0 V
* Holding tank_p and tank_n a few mV apart through the operating point sets the coil's peak
* current in the windings (0.631 ohm of DC path in tank_coils), so each tank starts at a zero
* crossing with the energy of the expected amplitude. An .ic at the amplitude itself would drive
* amperes through the coil's DC path instead.
.ic v(xkicked.xdut.tank_p)={tank_ic} v(xkicked.xdut.tank_n)={-tank_ic}
.ic v(xtwin.xdut.tank_p)={tank_ic} v(xtwin.xdut.tank_n)={-tank_ic}

* Charges across the kicked tank
Ikick xkicked.xdut.tank_n xkicked.xdut.tank_p pwl(0 0
+ {first-width} 0 {first} {peak} {first+width} 0
+ {first+1*spacing-width} 0 {first+1*spacing} {peak} {first+1*spacing+width} 0
+ {first+2*spacing-width} 0 {first+2*spacing} {peak} {first+2*spacing+width} 0
+ {first+3*spacing-width} 0 {first+3*spacing} {peak} {first+3*spacing+width} 0
+ {first+4*spacing-width} 0 {first+4*spacing} {peak} {first+4*spacing+width} 0
+ {first+5*spacing-width} 0 {first+5*spacing} {peak} {first+5*spacing+width} 0
+ {first+6*spacing-width} 0 {first+6*spacing} {peak} {first+6*spacing+width} 0
+ {first+7*spacing-width} 0 {first+7*spacing} {peak} {first+7*spacing+width} 0
+ {first+8*spacing-width} 0 {first+8*spacing} {peak} {first+8*spacing+width} 0
+ {first+9*spacing-width} 0 {first+9*spacing} {peak} {first+9*spacing+width} 0
+ {first+10*spacing-width} 0 {first+10*spacing} {peak} {first+10*spacing+width} 0
+ {first+11*spacing-width} 0 {first+11*spacing} {peak} {first+11*spacing+width} 0
+ {first+12*spacing-width} 0 {first+12*spacing} {peak} {first+12*spacing+width} 0
+ {first+13*spacing-width} 0 {first+13*spacing} {peak} {first+13*spacing+width} 0
+ {first+14*spacing-width} 0 {first+14*spacing} {peak} {first+14*spacing+width} 0
+ {first+15*spacing-width} 0 {first+15*spacing} {peak} {first+15*spacing+width} 0)

* The trapezoidal rule keeps the tank's energy, and both copies take the same steps, so a loose
* truncation tolerance costs the phase difference little. With reltol=1e-3 the start did not
* converge.
.options method=trap reltol=1e-4 trtol=50
.control
save v(xkicked.xdut.tank_p) v(xkicked.xdut.tank_n) v(xtwin.xdut.tank_p) v(xtwin.xdut.tank_n)
tran $&tran_step $&tran_stop 0 $&tran_step
let kicked = v(xkicked.xdut.tank_p) - v(xkicked.xdut.tank_n)
let twin = v(xtwin.xdut.tank_p) - v(xtwin.xdut.tank_n)
set wr_singlescale
set wr_vecnames
wrdata phase_noise.data kicked twin
.endc
.end
