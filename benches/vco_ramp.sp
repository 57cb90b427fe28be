Mistwine VCO start-up from a supply ramp through the package, lowest band
.include circuits/vco_core.spice
.include circuits/vco_bias.spice
.include circuits/lo_buffer.spice
.include circuits/coils.spice
.include benches/mixer_quad.spice
.param coil_metal_r=1.0
.csparam vdd_level={vdd}

* Timing
* Every supply starts at 0 V and reaches vdd after ramp_time.
.param ramp_time=100n
.param ramp_window=500n
.csparam ramp_stop={ramp_window}

* Supply through the package
Vsupply vbat 0 dc 0 pwl(0 0 {ramp_time} {vdd})
Rpkg vbat vpkg 0.2
Lpkg vpkg vdd_die 1n

* Drivers' own supply
* The drivers ramp with the die, and i(vsupply) carries the macro's current alone.
Vdriver vdrv 0 dc 0 pwl(0 0 {ramp_time} {vdd})

* Power-down driver
* pd is held low through two small inverters, as in the amplifier's benches
Vpd pd_ctl 0 dc 0
Rpd pd_ctl pd_in 1k
XMdrv_in_p pd_b pd_in vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMdrv_in_n pd_b pd_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMdrv_out_p pd pd_b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMdrv_out_n pd pd_b 0 0 sg13_lv_nmos w=0.3u l=0.13u

* Lowest band
* band[2:0] = 7 through 1 kohm each, and vtune at its low-frequency end through 1 kohm
Rband2 vdrv band2 1k
Rband1 vdrv band1 1k
Rband0 vdrv band0 1k
Etune tune_ctl 0 vdrv 0 {1 - 0.1/vdd}
Rtune tune_ctl vtune 1k

* Macro blocks, joined as in mistwine_vco
* The blocks are placed here rather than through mistwine_vco, so that the seed below reaches
* the tank nodes.
Xcore tank_p tank_n vtune band2 band1 band0 pd ibias vvar vmid vdd_die 0 vco_core
Xbias ibias vvar vmid pd vdd_die 0 vco_bias
Xtank tank_p tank_n 0 0 tank_coils
Xbuffer tank_p tank_n lo_p lo_n pd vdd_die 0 lo_buffer
Xmixer lo_p lo_n vdd_die 0 mixer_quad

* Tank noise seed
* A symmetric circuit never leaves its operating point in simulation. This current carries the
* thermal noise of a 390 ohm tank resistance (4kT/R, one-sided, 0.74 of it left at 5 GHz after
* the hold), 0.76 uA rms in 50 ps samples. The devices' own noise is left out, so start-up reads
* slow rather than fast.
Iseed tank_p tank_n dc 0 trrandom(1 50p 0 0.76u 0)

* Gear at 3 ps steps at most. Trapezoidal steps stopped with 'timestep too small' as the tail
* came up, and gear at 20 ps damped the tank so that it never started. A raised trtol (20 or 50)
* stopped the pd release run at ff_cold 51 ns in, so trtol keeps its default. At 5 ps steps at
* most, the 300 ns runs stopped with 'timestep too small' at ff_cold and at ss_cold_high.
.options method=gear reltol=1e-3 chgtol=1e-13
.control
save v(tank_p) v(tank_n) i(vsupply)
set wr_singlescale
set wr_vecnames

* Run the ramp from rest
* ngspice 45 takes each pwl at time zero for the operating point, so every node starts at 0 V.
echo "vco_ramp: supply ramp"
tran 3p $&ramp_stop 0 3p
let stop_reached = time[length(time) - 1]
if stop_reached < ramp_stop - 1p
  echo "vco_ramp: the ramp run stopped early"
  quit 1
end
if abs(v(tank_p)[0]) > 1e-6 | abs(i(vsupply)[0]) > 1e-9
  echo "vco_ramp: the ramp run does not start from rest"
  quit 1
end
let tank = v(tank_p) - v(tank_n)
wrdata vco_ramp.data tank
echo "start_ns = 0"
.endc
.end
