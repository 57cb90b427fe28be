Mistwine VCO band table
.include circuits/mistwine_vco.spice
.include benches/mixer_quad.spice
.param coil_metal_r=1.0

* Step timing
* band counts up from 0 to 7 every two holds with vtune low then high in each band, and the two holds
* of band 0 are repeated at the end with vdd raised by push for the pushing figure.
.param hold=5n
.param edge=300p
.param push=0.1
.param steps=18
.param vtune_low=0.1
.param vtune_high={vdd - 0.1}
.param stop={steps*hold}
.csparam tran_stop={stop}
.csparam push_start={16*hold}

* Initial coil current
* Holding tank_p and tank_n a few mV apart through the op sets a circulating current of about 23 mA
* in the windings, which starts the tank near 0.43 V a side with its centre at 0 V. An .ic at the full
* amplitude would drive amperes through the coil's DC path instead.
.param tank_ic={7.3m*coil_metal_r}
.ic v(xdut.tank_p)={tank_ic} v(xdut.tank_n)={-tank_ic}

* Supply through the package
Vsupply vbat 0 pwl(0 {vdd} {16*hold - edge} {vdd} {16*hold} {vdd + push})
Rpkg vbat vpkg 0.2
Lpkg vpkg vdd_die 1n

* Control drivers
* The drivers have their own supply, so i(vsupply) carries the macro's current alone. Each control
* edge is 300 ps behind 1 kohm, and two small inverters give edges near 200 ps.
Vdriver vdrv 0 {vdd}
Vband0 band0_ctl 0 pulse(0 {vdd} {2*hold} {edge} {edge} {2*hold - edge} {4*hold})
Vband1 band1_ctl 0 pulse(0 {vdd} {4*hold} {edge} {edge} {4*hold - edge} {8*hold})
Vband2 band2_ctl 0 pulse(0 {vdd} {8*hold} {edge} {edge} {8*hold - edge} {16*hold})
Rband0 band0_ctl band0_in 1k
Rband1 band1_ctl band1_in 1k
Rband2 band2_ctl band2_in 1k
XMband0_in_p band0_b band0_in vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMband0_in_n band0_b band0_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMband0_out_p band0 band0_b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMband0_out_n band0 band0_b 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMband1_in_p band1_b band1_in vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMband1_in_n band1_b band1_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMband1_out_p band1 band1_b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMband1_out_n band1 band1_b 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMband2_in_p band2_b band2_in vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMband2_in_n band2_b band2_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMband2_out_p band2 band2_b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMband2_out_n band2 band2_b 0 0 sg13_lv_nmos w=0.3u l=0.13u

* pd held low behind 1 kohm
Vpd pd_ctl 0 0
Rpd pd_ctl pd 1k

* vtune from a loop filter's output resistance
Vtune tune_ctl 0 pulse({vtune_low} {vtune_high} {hold} {edge} {edge} {hold - edge} {2*hold})
Rtune tune_ctl vtune 1k

* VCO into the mixer gates
Xdut lo_p lo_n vtune band2 band1 band0 pd vdd_die 0 mistwine_vco
Xmixer lo_p lo_n vdd_die 0 mixer_quad

* The quad's RF-model gates take femtosecond steps at the default charge tolerance, with no
* change in the waveforms at 1e-13.
.options method=gear reltol=1e-4 chgtol=1e-13

.control
save v(xdut.tank_p) v(xdut.tank_n) v(lo_p) v(lo_n) i(vsupply)
tran 2p $&tran_stop 0 2p
let tank = v(xdut.tank_p) - v(xdut.tank_n)
let tank_cm = (v(xdut.tank_p) + v(xdut.tank_n)) / 2
let i_supply = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata vco_band.data tank tank_cm v(lo_p) v(lo_n) i_supply
.endc
.end
