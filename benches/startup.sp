Mistwine bias start-up and power-down
.include circuits/mistwine.spice
.include benches/mixer_quad.spice
.param coil_metal_r=1.0
.csparam vdd_level={vdd}

* Supply through the package
* The dc value serves the live operating point, the ramp the transient.
Vsupply vbat 0 dc {vdd} pwl(0 0 1u {vdd})
Rpkg vbat vpkg 0.2
Lpkg vpkg vdd_die 1n

* Power-down driver
* The buffer has its own supply, ramped like the die's, so i(vsupply) carries the macro's current
* alone. Below about 0.4 V on that supply the buffer cannot hold pd, which then floats a little.
Vdriver vdrv 0 dc {vdd} pwl(0 0 1u {vdd})
Vpd pd_ctl 0 dc 0 pwl(0 0 1u 0)
Rpd pd_ctl pd_in 1k

* Two inverters, so pd follows Vpd
* Small devices give pd edges near 200 ps at tt from the 300 ps control edges.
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
* M1's current is read in the first lead of each source coil, which carries the whole source
* current of its half and nothing else.
save v(vbat) v(vdd_die) i(vsupply) v(pd) l.xdut.xsource_p.llead_si#branch l.xdut.xsource_n.llead_si#branch

* Take the live current from the operating point
* The constant-gm reference also rests at zero current, so a live value below 3 mA per side
* means the operating point found the dead state and nothing below can be trusted.
echo "startup: operating point"
op
let live = (@l.xdut.xsource_p.llead_si[i] + @l.xdut.xsource_n.llead_si[i]) / 2
let live_minimum = 3e-3
let live_ma = live * 1e3
echo "i_m1_ma = $&live_ma"
if live < live_minimum
  echo "startup: live current $&live_ma mA is below 3 mA, the bias is not running"
  quit
end
set live_current = $&live

* Start the transients from rest
* ngspice 45 takes each ramp at time zero for a transient's operating point, which is already 0 V.
* The dc values go to 0 as well, so both runs start with every node at 0 V on any version.
alter vsupply dc = 0
alter vdriver dc = 0

* Shape the ramp run
* pd stays low through the ramp, is raised at 3.5 us and released at 5.5 us, with 300 ps edges.
alter @vpd[pwl] = [ 0 0 3.5u 0 3.5003u $&vdd_level 5.5u $&vdd_level 5.5003u 0 ]

* Run the supply ramp and the pd pulse
echo "startup: ramp with pd low, then a pd pulse"
tran 2n 8.5u 0 5n
let ramp_end = time[length(time) - 1]
if ramp_end < 8.49e-6
  echo "startup: the ramp run stopped early, no figures from it"
  quit
end
let current = (l.xdut.xsource_p.llead_si#branch + l.xdut.xsource_n.llead_si#branch) / 2
if abs(v(vdd_die)[0]) > 1e-6 | abs(current[0]) > 1e-9
  echo "startup: the ramp run does not start from rest, no figures from it"
  quit
end
let deviation = abs(current - $live_current) / $live_current

* Measure idle power once settled, before the pulse
meas tran supply_ma avg i(vsupply) from=2.5u to=3.5u
let power_mw = -vdd_level * supply_ma * 1e3
echo "power_mw = $&power_mw"

* Find the last exit from the 2% band before the pulse
meas tran deviation_before find deviation at=3.49u
set ramp_ok = 0
if deviation_before < 0.02
  meas tran settle_ramp when deviation=0.02 cross=last from=0 to=3.49u
  let startup_us = settle_ramp * 1e6
  set ramp_ok = 1
  set startup_value = $&startup_us
end

* Check the current during the pulse
meas tran off_peak max current from=4.5u to=5.5u
let pd_off_pct = 100 * off_peak / $live_current
echo "pd_off_pct = $&pd_off_pct"

* Find the last exit from the band after the release
meas tran deviation_end find deviation at=8.5u
set restart_ok = 0
if deviation_end < 0.02
  set restart_ok = 1
  meas tran settle_restart when deviation=0.02 cross=last from=5.5u to=8.5u
  let restart_us = (settle_restart - 5.5e-6) * 1e6
  echo "restart_us = $&restart_us"
else
  echo "startup: M1 current does not return into its 2% band after the pd release, no restart_us"
end

* Shape the held run
* pd follows the supply up, as a transceiver holds it, and is released at 1.5 us.
alter @vpd[pwl] = [ 0 0 1u $&vdd_level 1.5u $&vdd_level 1.5003u 0 ]

* Run the ramp with pd held high
echo "startup: ramp with pd high, then release"
tran 2n 3.5u 0 5n
let held_end = time[length(time) - 1]
if held_end < 3.49e-6
  echo "startup: the held run stopped early, no pd_high_start_us"
  quit
end
let current = (l.xdut.xsource_p.llead_si#branch + l.xdut.xsource_n.llead_si#branch) / 2
if abs(v(vdd_die)[0]) > 1e-6 | abs(current[0]) > 1e-9
  echo "startup: the held run does not start from rest, no pd_high_start_us"
  quit
end
let deviation = abs(current - $live_current) / $live_current

* Find the last exit from the band after the release
meas tran deviation_held find deviation at=3.5u
set held_ok = 0
if deviation_held < 0.02
  set held_ok = 1
  meas tran settle_held when deviation=0.02 cross=last from=1.5u to=3.5u
  let pd_high_start_us = (settle_held - 1.5e-6) * 1e6
  echo "pd_high_start_us = $&pd_high_start_us"
else
  echo "startup: M1 current does not reach its 2% band after the held release, no pd_high_start_us"
end

* Report the ramp figure only after a start from rest
* A fast ramp can kick a reference whose start-up is broken, so startup_us also needs the bias to
* come back after the pulse and after the held release, with vdd steady.
if $ramp_ok = 0
  echo "startup: M1 current is outside its 2% band at the end of the ramp, no startup_us"
else
  if $restart_ok + $held_ok = 2
    echo "startup_us = $startup_value"
  else
    echo "startup: the bias does not start from rest with vdd steady, no startup_us"
  end
end
.endc
.end
