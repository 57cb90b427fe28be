Mistwine gain_low edges under a 6 GHz tone
.include circuits/mistwine.spice
.include benches/mixer_quad.spice
.param coil_metal_r=1.0

* One tone of -35 dBm, available from 100 ohm differential
.param pin_dbm=-35
.param emf={sqrt(8*100*1e-3*pow(10, pin_dbm/10))}

* Timing in 6 GHz periods
* gain_low rises after periods_before and falls periods_held later, and high gain is then held as
* long again. Each step is a 64th of a period (2.6 ps).
.param tone=6G
.param periods_before=120
.param periods_held=720
.param steps_per_period=64
.param edge_low={periods_before/tone}
.param edge_high={(periods_before + periods_held)/tone}
.param stop={(periods_before + 2*periods_held)/tone}
.param step={1/(tone*steps_per_period)}
.csparam tran_step={step}
.csparam tran_stop={stop}

* Supply through the package
Vsupply vbat 0 {vdd}
Rpkg vbat vpkg 0.2
Lpkg vpkg vdd_die 1n
Vpd pd 0 0

* gain_low driver
* The driver has its own supply, so i(vsupply) carries the macro's current alone. Its control
* edges are 300 ps behind 1 kohm, and two small inverters give gain_low edges near 200 ps.
Vdriver vdrv 0 {vdd}
Vgain gain_ctl 0 pwl(0 0 {edge_low} 0 {edge_low + 300p} {vdd} {edge_high} {vdd} {edge_high + 300p} 0)
Rgain gain_ctl gain_in 1k
XMdrv_in_p gain_b gain_in vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMdrv_in_n gain_b gain_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMdrv_out_p gain_low gain_b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMdrv_out_n gain_low gain_b 0 0 sg13_lv_nmos w=0.3u l=0.13u

* Source balun, 50 ohm a side
Vtone src 0 dc 0 sin(0 {emf} {tone})
Ep ep 0 src 0 0.5
En en 0 src 0 -0.5
Rsp ep in_p 50
Rsn en in_n 50

* Amplifier into the mixer gates alone
Xdut in_p in_n out_p out_n pd gain_low vdd_die 0 mistwine
Xmixer out_p out_n vdd_die 0 mixer_quad

.options method=gear reltol=1e-4
.control
* M1's current is read in the first lead of each source coil, as in the startup bench.
save v(out_p) v(out_n) v(xdut.xcore.xcas.vcas) i(vsupply) l.xdut.xsource_p.llead_si#branch l.xdut.xsource_n.llead_si#branch
tran $&tran_step $&tran_stop 0 $&tran_step
let out_diff = v(out_p) - v(out_n)
let i_m1 = (l.xdut.xsource_p.llead_si#branch + l.xdut.xsource_n.llead_si#branch) / 2
let vcas = v(xdut.xcore.xcas.vcas)
let i_supply = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata gain_edge.data out_diff i_m1 vcas i_supply
.endc
.end
