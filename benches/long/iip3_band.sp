Mistwine two-tone IIP3 into the mixer gates across the band
.include circuits/mistwine.spice
.include benches/mixer_quad.spice
.param coil_metal_r=1.0

* Two tones of -35 dBm each, available from 100 ohm differential
.param pin_dbm=-35
.param emf={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}
.param f1=5.50e9
.param f2=5.55e9

* Supply through the package
Vsupply vbat 0 {vdd}
Rpkg vbat vpkg 0.2
Lpkg vpkg vdd_die 1n
Vpd pd 0 0
Vgain gain_ctl 0 0
Rgain gain_ctl gain_low 1k

* Source balun, 50 ohm a side
Vtone_1 tone_1 0 dc 0 sin(0 {emf} {f1})
Vtone_2 src tone_1 dc 0 sin(0 {emf} {f2})
Ep ep 0 src 0 0.5
En en 0 src 0 -0.5
Rsp ep in_p 50
Rsn en in_n 50

* Amplifier into the mixer gates alone
Xdut in_p in_n out_p out_n pd gain_low vdd_die 0 mistwine
Xmixer out_p out_n vdd_die 0 mixer_quad

.options method=gear reltol=1e-4
.control
* Settle 10 ns, then one 20 ns beat period of the 50 MHz spacing
tran 1p 30n 10n 1p
linearize v(out_p) v(out_n)
let out_diff = v(out_p) - v(out_n)
set wr_singlescale
set wr_vecnames
wrdata iip3.data out_diff
.endc
.end
