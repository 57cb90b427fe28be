Mistwine VCO tuning range, band 0 at its high-frequency end and band 7 at its low-frequency end
.include circuits/vco_core.spice
.include circuits/vco_bias.spice
.include circuits/lo_buffer.spice
.include circuits/coils.spice
.include benches/mixer_quad.spice
.param coil_metal_r=1.0
.csparam vdd_level={vdd}

* Supply through the package
Vsupply vbat 0 dc {vdd}
Rpkg vbat vpkg 0.2
Lpkg vpkg vdd_die 1n

* Control levels
* band[2:0] and vtune through 1 kohm each from their own rail, pd held low through 1 kohm
.param band_level=0
.param tune_level=0.1
Vband band_ctl 0 dc {band_level}
Rband2 band_ctl band2 1k
Rband1 band_ctl band1 1k
Rband0 band_ctl band0 1k
Vtune tune_ctl 0 dc {tune_level}
Rtune tune_ctl vtune 1k
Rpd pd 0 1k

* Macro blocks, joined as in mistwine_vco
Xcore tank_p tank_n vtune band2 band1 band0 pd ibias vvar vmid vdd_die 0 vco_core
Xbias ibias vvar vmid pd vdd_die 0 vco_bias
Xtank tank_p tank_n 0 0 tank_coils
Xbuffer tank_p tank_n lo_p lo_n pd vdd_die 0 lo_buffer
Xmixer lo_p lo_n vdd_die 0 mixer_quad

* Start at the expected amplitude
* .ic on the tank nodes drives amperes through the coil at the operating point. This source puts
* 22 mA in the coil instead and falls to zero over 50 ps, so the tank starts near a zero crossing
* with about 0.8 V of differential peak.
Ikick tank_n tank_p pwl(0 22m 50p 0)

* Gear, as in the start-up benches: the trapezoidal rule stopped at the first step with the package
* model in the supply. trtol=50 stopped at ff_cold with 'timestep too small', 20 does not.
.options method=gear reltol=1e-3 trtol=20
.control
save v(tank_p) v(tank_n) v(vdd_die) v(vtune) v(xcore.source) v(xcore.tail_gate) v(xcore.var_p) v(xcore.var_n) v(xcore.bank0_p) v(xcore.bank0_n) v(xcore.bank1_p) v(xcore.bank1_n) v(xcore.bank2_p) v(xcore.bank2_n) v(xcore.bit0) v(xcore.bit1) v(xcore.bit2)
set wr_singlescale
set wr_vecnames

* Run band 0 with vtune low
echo "vco_range: band 0, vtune 0.1 V"
tran 3p 6n 0 3p
let stop_reached = time[length(time) - 1]
if stop_reached < 6n - 1p
  echo "vco_range: the band 0 run stopped early"
  quit 1
end
let tank = v(tank_p) - v(tank_n)
wrdata vco_range_high.data tank
wrdata vco_range_high_nets.data v(tank_p) v(tank_n) v(vdd_die) v(vtune) v(xcore.source) v(xcore.tail_gate) v(xcore.var_p) v(xcore.var_n) v(xcore.bank0_p) v(xcore.bank0_n) v(xcore.bank1_p) v(xcore.bank1_n) v(xcore.bank2_p) v(xcore.bank2_n) v(xcore.bit0) v(xcore.bit1) v(xcore.bit2)

* Run band 7 with vtune high
echo "vco_range: band 7, vtune vdd - 0.1 V"
* The circuit is read again, so the operating point starts afresh. An alter of the sources left
* the second operating point unconverged, and its transient began from nonsense.
let tune_high = vdd_level - 0.1
alterparam band_level = $&vdd_level
alterparam tune_level = $&tune_high
reset
tran 3p 6n 0 3p
let stop_reached = time[length(time) - 1]
if stop_reached < 6n - 1p
  echo "vco_range: the band 7 run stopped early"
  quit 1
end
let tank = v(tank_p) - v(tank_n)
wrdata vco_range_low.data tank
wrdata vco_range_low_nets.data v(tank_p) v(tank_n) v(vdd_die) v(vtune) v(xcore.source) v(xcore.tail_gate) v(xcore.var_p) v(xcore.var_n) v(xcore.bank0_p) v(xcore.bank0_n) v(xcore.bank1_p) v(xcore.bank1_n) v(xcore.bank2_p) v(xcore.bank2_n) v(xcore.bit0) v(xcore.bit1) v(xcore.bit2)
.endc
.end
