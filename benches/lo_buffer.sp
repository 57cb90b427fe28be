Mistwine LO buffer driven like a tank
.include circuits/lo_buffer.spice
.include benches/mixer_quad.spice

* Tank drive
* A stiff differential tone of 0.43 V a side, the tank's planned amplitude, behind 5 ohm a side,
* so the buffer's input admittance can be read from the current it draws.
.param amplitude=0.43
.param f0=6G

* Supply through the package
Vsupply vbat 0 {vdd}
Rpkg vbat vpkg 0.2
Lpkg vpkg vdd_die 1n
.csparam vdd_level={vdd}

Vtank_p drive_p 0 sin(0 {amplitude} {f0})
Vtank_n drive_n 0 sin(0 {-amplitude} {f0})
Rtank_p drive_p tank_p 5
Rtank_n drive_n tank_n 5

* pd held low behind 1 kohm
Vpd pd_ctl 0 0
Rpd pd_ctl pd 1k

* Buffer into the mixer gates
Xdut tank_p tank_n lo_p lo_n pd vdd_die 0 lo_buffer
Xmixer lo_p lo_n vdd_die 0 mixer_quad

* The quad's RF-model gates need chgtol=1e-13, as in the band bench.
.options method=gear reltol=1e-4 chgtol=1e-13

.control
save v(tank_p) v(lo_p) v(lo_n) i(vsupply) i(vtank_p)
let swing_least = 10

* Run the band's ends and its centre
* Each run is 4 ns, and 2 to 4 ns holds a whole number of periods at 5, 6 and 7 GHz.
foreach freq 5e9 7e9 6e9
  alterparam f0 = $freq
  reset
  tran 1p 4n 0 1p
  meas tran lo_p_high max v(lo_p) from=2n to=4n
  meas tran lo_p_low min v(lo_p) from=2n to=4n
  meas tran lo_n_high max v(lo_n) from=2n to=4n
  meas tran lo_n_low min v(lo_n) from=2n to=4n
  let swing_p = lo_p_high - lo_p_low
  let swing_n = lo_n_high - lo_n_low
  if swing_p < swing_least
    let swing_least = swing_p
  end
  if swing_n < swing_least
    let swing_least = swing_n
  end
end

* Read the input admittance at 6 GHz, the last run, from the fundamental of v and i
meas tran supply_current avg i(vsupply) from=2n to=4n
let power_mw = -supply_current * vdd_level * 1e3
echo "lo_swing_v = $&swing_least"
echo "power_mw = $&power_mw"
linearize v(tank_p) i(vtank_p)
let tone = 6e9
let window = time ge 2e-9
let phase = 2 * pi * tone * time
let v_re = mean(v(tank_p) * cos(phase) * window)
let v_im = -mean(v(tank_p) * sin(phase) * window)
let i_re = -mean(i(vtank_p) * cos(phase) * window)
let i_im = mean(i(vtank_p) * sin(phase) * window)
let magnitude = v_re * v_re + v_im * v_im
let gin_ms = 1e3 * (i_re * v_re + i_im * v_im) / magnitude
let cin_ff = 1e15 * (i_im * v_re - i_re * v_im) / magnitude / (2 * pi * tone)

echo "cin_ff = $&cin_ff"
echo "gin_ms = $&gin_ms"
.endc
.end
