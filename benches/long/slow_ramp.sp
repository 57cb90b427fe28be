Mistwine bias start-up from a 100 us supply ramp
.include circuits/mistwine.spice
.include benches/mixer_quad.spice
.param coil_metal_r=1.0
.csparam vdd_level={vdd}

* Supply through the package, ramped over 100 us
Vsupply vbat 0 dc {vdd} pwl(0 0 100u {vdd})
Rpkg vbat vpkg 0.2
Lpkg vpkg vdd_die 1n
Vpd pd 0 0

* Amplifier, its sources and its load
Xdut in_p in_n out_p out_n pd vdd_die 0 mistwine
Xmixer out_p out_n vdd_die 0 mixer_quad
Rsource_p in_p 0 50
Rsource_n in_n 0 50

.options method=gear reltol=1e-4

.control
save i(vsupply) l.xdut.xsource_p.llead_si#branch l.xdut.xsource_n.llead_si#branch

* Take the live current from the operating point
op
let live = (@l.xdut.xsource_p.llead_si[i] + @l.xdut.xsource_n.llead_si[i]) / 2
let live_ma = live * 1e3
echo "i_m1_ma = $&live_ma"
if live < 3e-3
  echo "slow_ramp: live current $&live_ma mA is below 3 mA, the bias is not running"
  quit
end
set live_current = $&live

* Ramp and hold
tran 20n 110u 0 50n
let current = (l.xdut.xsource_p.llead_si#branch + l.xdut.xsource_n.llead_si#branch) / 2
let deviation = abs(current - $live_current) / $live_current

* Find the last exit from the 2% band, counted from the start of the ramp
meas tran deviation_end find deviation at=110u
meas tran settle when deviation=0.02 cross=last from=0 to=110u
if deviation_end < 0.02
  let settle_us = settle * 1e6
  echo "settle_us = $&settle_us"
else
  echo "slow_ramp: M1 current is outside its 2% band 10 us after the ramp, no settle_us"
end
.endc
.end
