Mistwine two-tone IIP3 into the mixer gates
.include circuits/mistwine.spice
.include benches/mixer_quad.spice
.param coil_metal_r=1.0

* Two tones of -35 dBm each, available from 100 ohm differential
.param pin_dbm=-35
.param emf={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}

* Gain mode, 0 for high gain or {vdd} for low gain
.param gain_level=0

* Supply through the package
Vsupply vbat 0 {vdd}
Rpkg vbat vpkg 0.2
Lpkg vpkg vdd_die 1n
Vpd pd 0 0
Vgain gain_ctl 0 {gain_level}
Rgain gain_ctl gain_low 1k

* Source balun, 50 ohm a side
Vtone_1 tone_1 0 dc 0 sin(0 {emf} 6.00G)
Vtone_2 src tone_1 dc 0 sin(0 {emf} 6.05G)
Ep ep 0 src 0 0.5
En en 0 src 0 -0.5
Rsp ep in_p 50
Rsn en in_n 50

* Amplifier into the mixer gates alone
Xdut in_p in_n out_p out_n pd gain_low vdd_die 0 mistwine
Xmixer out_p out_n vdd_die 0 mixer_quad

.options method=gear reltol=1e-4
.control
* Settle 10 ns, then one 20 ns beat period, which is coherent for both tones.
* Steps of 1 ps keep the numerical floor under the IM3 products: at 2 ps, ss_cold read 4 dB low.
tran 1p 30n 10n 1p
linearize v(out_p) v(out_n)
let out_diff = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata iip3.data out_diff
.endc
.end
