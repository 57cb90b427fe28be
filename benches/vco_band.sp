Mistwine VCO band table
.include circuits/mistwine_vco.spice
.include benches/mixer_quad.spice
.param coil_metal_r=1.0

* Run timing
* Each band at each vtune end runs as its own transient from its own operating point. An opened
* bank bit parks its nodes through tens of kohm and takes tens of ns to settle after a band edge,
* and a step of vtune kicks the varactor gates, which return through Rvar and the coupling
* capacitor with a time constant near 80 ns. Band 0 runs once more at each vtune end with vdd
* raised by push for the pushing figure.
.param hold=5n
.param push=0.1
.param vtune_low=0.1
.param vtune_high={vdd - 0.1}
.csparam tran_stop={hold}
.csparam vdd_level={vdd}
.csparam push_level={vdd + push}
.csparam vtune_low_level={vtune_low}
.csparam vtune_high_level={vtune_high}

* Initial coil current
* Holding tank_p and tank_n a few mV apart through the op sets a circulating current of about 23 mA
* in the windings, which starts the tank near 0.43 V a side with its centre at 0 V. An .ic at the full
* amplitude would drive amperes through the coil's DC path instead.
.param tank_ic={7.3m*coil_metal_r}
.ic v(xdut.tank_p)={tank_ic} v(xdut.tank_n)={-tank_ic}

* Supply through the package
Vsupply vbat 0 dc {vdd}
Rpkg vbat vpkg 0.2
Lpkg vpkg vdd_die 1n

* Band drivers
* The drivers have their own supply, so i(vsupply) carries the macro's current alone. Each band bit
* comes from a level behind 1 kohm and two small inverters, set for each run below.
Vdriver vdrv 0 {vdd}
Vband0 band0_ctl 0 dc 0
Vband1 band1_ctl 0 dc 0
Vband2 band2_ctl 0 dc 0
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

* vtune from a loop filter's output resistance, set for each run below
Vtune tune_ctl 0 dc {vtune_low}
Rtune tune_ctl vtune 1k

* VCO into the mixer gates
Xdut lo_p lo_n vtune band2 band1 band0 pd vdd_die 0 mistwine_vco
Xmixer lo_p lo_n vdd_die 0 mixer_quad

* Tolerances
* The quad's RF-model gates take femtosecond steps at the default charge tolerance, and 1e-13
* leaves the waveforms as they were. reltol=1e-3 halves the run and moves band 7's frequencies by
* 3 to 4 MHz against 1e-4, with the same LO swing.
.options method=gear reltol=1e-3 chgtol=1e-13

.control
save v(xdut.tank_p) v(xdut.tank_n) v(lo_p) v(lo_n) i(vsupply)
set wr_singlescale
set wr_vecnames

* Run every band at each vtune end (0 the low end, 1 the high end), band[2:0] counting up
* reset before each run restores the .ic, which ngspice otherwise applies to the first run alone.
foreach end 0 1
  foreach bit2 0 1
    foreach bit1 0 1
      foreach bit0 0 1
        reset
        let level = $bit2 * vdd_level
        alter vband2 dc = $&level
        let level = $bit1 * vdd_level
        alter vband1 dc = $&level
        let level = $bit0 * vdd_level
        alter vband0 dc = $&level
        let level = vtune_low_level + $end * (vtune_high_level - vtune_low_level)
        alter vtune dc = $&level
        tran 2p $&tran_stop 0 2p
        let tank = v(xdut.tank_p) - v(xdut.tank_n)
        let tank_cm = (v(xdut.tank_p) + v(xdut.tank_n)) / 2
        let i_supply = -i(vsupply)
        wrdata vco_band_{$bit2}{$bit1}{$bit0}_vtune{$end}.data tank tank_cm v(lo_p) v(lo_n) i_supply
        destroy all
      end
    end
  end
end

* Run band 0 again at each vtune end with vdd raised
foreach end 0 1
  reset
  alter vband2 dc = 0
  alter vband1 dc = 0
  alter vband0 dc = 0
  alter vsupply dc = $&push_level
  let level = vtune_low_level + $end * (vtune_high_level - vtune_low_level)
  alter vtune dc = $&level
  tran 2p $&tran_stop 0 2p
  let tank = v(xdut.tank_p) - v(xdut.tank_n)
  let tank_cm = (v(xdut.tank_p) + v(xdut.tank_n)) / 2
  let i_supply = -i(vsupply)
  wrdata vco_band_push_vtune{$end}.data tank tank_cm v(lo_p) v(lo_n) i_supply
  destroy all
end
.endc
.end
