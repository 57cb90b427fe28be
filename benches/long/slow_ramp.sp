Mistwine bias start-up from a 100 us supply ramp
.include circuits/mistwine.spice
.include benches/mixer_quad.spice
.param coil_metal_r=1.0
.csparam vdd_level={vdd}

* Supply through the package, ramped over 100 us
Vsupply vbat 0 dc {vdd} pwl(0 0 100u {vdd})
Rpkg vbat vpkg 0.2
Lpkg vpkg vdd_die 1n

* Power-down driver, held low
* The buffer has its own supply, ramped like the die's, so i(vsupply) carries the macro's current alone.
Vdriver vdrv 0 dc {vdd} pwl(0 0 100u {vdd})
Vpd pd_ctl 0 0
Rpd pd_ctl pd_in 1k

* Two inverters, so pd follows Vpd
XMdrv_in_p pd_b pd_in vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMdrv_in_n pd_b pd_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMdrv_out_p pd pd_b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMdrv_out_n pd pd_b 0 0 sg13_lv_nmos w=0.3u l=0.13u

* Amplifier, its sources and its load
Xdut in_p in_n out_p out_n pd gain_low vdd_die 0 mistwine
Xmixer out_p out_n vdd_die 0 mixer_quad
Rsource_p in_p 0 50
Rsource_n in_n 0 50

* High gain, gain_low held low
Rgain gain_low 0 1k

.options method=gear reltol=1e-4

.control
save v(vdd_die) i(vsupply) l.xdut.xsource_p.llead_si#branch l.xdut.xsource_n.llead_si#branch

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

* Start the transient from rest
* ngspice 45 takes each ramp at time zero for a transient's operating point, which is already 0 V.
* The dc values go to 0 as well, so the run starts with every node at 0 V on any version.
alter vsupply dc = 0
alter vdriver dc = 0

* Ramp and hold
tran 20n 110u 0 50n
let current = (l.xdut.xsource_p.llead_si#branch + l.xdut.xsource_n.llead_si#branch) / 2
if abs(v(vdd_die)[0]) > 1e-6 | abs(current[0]) > 1e-9
  echo "slow_ramp: the ramp does not start from rest, no settle_us"
  quit
end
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
