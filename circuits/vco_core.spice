* VCO core
.subckt vco_core tank_p tank_n vtune band2 band1 band0 pd ibias vvar vmid vdd vss

* Cross-coupled pair
* 100 um a side gives 12.7 mS at 1.47 mA at tt, 2.5 times 2/R_p (R_p about 390 ohm at 5.1 GHz).
* The wells sit on the common source, so drain to well stays near 1.2 V while the tank swings
* below vss. Five devices a side in parallel (m = 5) bring the RF model's 40 ohm gate resistance
* down to 8 ohm.
XMpair_p tank_p tank_n source source sg13_lv_pmos w=20u l=0.13u ng=8 rfmode=1 m=5
XMpair_n tank_n tank_p source source sg13_lv_pmos w=20u l=0.13u ng=8 rfmode=1 m=5

* Tail
* 50 times the bias block's 20/1 um master diode, 10% above the first cut's current, for swing at
* the ss corners within the 6 mW at tt. L = 1 um for output resistance.
XMtail source tail_gate vdd vdd sg13_lv_pmos w=505u l=1u ng=50 m=2

* Tail filters
* 1 kohm into the tail's 11 pF of gate and 0.6 pF, a corner near 14 MHz. With the master diode's
* 1/gm of about 2 kohm in series the gate settles with a time constant near 30 ns after pd, so the
* start-up bench runs 300 ns. 10 kohm held the tail off for 300 ns after pd.
* The source capacitor to vdd shunts the tail's noise at twice the tank frequency.
XRtail ibias tail_gate vss rppd w=2u l=8u b=0
XCtail_gate tail_gate vdd cap_cmim w=20u l=20u
XCtail_source source vdd cap_cmim w=25u l=25u

* Power-down
* pd lifts the tail gate to vdd here, since the reference alone would release it through Rtail.
XMpd_inv_p pd_b pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XMpd_inv_n pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMtail_off tail_gate pd_b vdd vdd sg13_lv_pmos w=2u l=0.13u

* Supply decoupling
* The tail and the bank drivers draw current at twice the tank frequency through the package's
* 1 nH. With no decoupling the die's supply bounced until the transient stopped at ff_cold. As in
* lna_core, half of the 9.6 pF sits behind about 26 ohm to damp its ring with the package.
XCdec_1 vdd vss cap_cmim w=40u l=40u
XCdec_2 vdd vss cap_cmim w=40u l=40u
XCdec_3 vdd damp cap_cmim w=40u l=40u
XCdec_4 vdd damp cap_cmim w=40u l=40u
XRdamp damp vss vss rppd w=5u l=0.5u b=0

* Fixed tank capacitor
* 91 fF across the tank. Every tank capacitor is cmim, so the cap corner moves the whole band table
* by about 5%. This size keeps band 0 above 6.5 GHz with wcs cmim at ff and 85 C, where band 0 is
* lowest.
XCfixed tank_p tank_n cap_cmim w=7.8u l=7.8u

* Varactor coupling and gate bias
* 1.9 pF a side, about five times the varactors' largest capacitance. The gates sit at vvar
* (0.28 of vdd) through 41 kohm. The swing's low peak sets the stress from gate to well, which is
* largest in band 0 at 1.32 V.
XCcouple_p tank_p var_p cap_cmim w=36u l=36u
XCcouple_n tank_n var_n cap_cmim w=36u l=36u
XRvar_p vvar var_p vss rppd w=0.5u l=80u b=0
XRvar_n vvar var_n vss rppd w=0.5u l=80u b=0

* Varactors
* Inversion-mode PMOS with the well on vdd and source and drain on vtune. The gate never rises
* above the well, so the device never accumulates, and its C-V step lies near vtune = 0.8 V.
* L = 0.2 um trades capacitance ratio (2.2) against channel Q. Small instances keep the RF
* model's fixed gate resistance from spoiling Q. About 110 fF of differential swing at tt.
XMvar_p vtune var_p vtune vdd sg13_lv_pmos w=10u l=0.2u ng=4 rfmode=1 m=24
XMvar_n vtune var_n vtune vdd sg13_lv_pmos w=10u l=0.2u ng=4 rfmode=1 m=24

* Band bank
* A high bit closes its switch and parks its nodes at vss. A low bit opens the switch and parks the
* nodes at vmid (vdd/2), so an off node peaks near 1.1 V from the switch's gate and body. Only
* cmim plates touch the tank. The LSB is about 55 fF differential at tt, scaled by area from the
* 48 fF that a hand deck gave for 72 um2 a side. The bank is sized with
* the fixed capacitor so that band 7 stays below 5.5 GHz with bcs cmim at slow and cold.
* The switches are four times the first cut's width. At ss_hot in band 7 the first cut's on
* resistance held the tank to 0.32 V peak to peak a side, and four times as wide gave 0.52 V.

* Bank bit 0
* 83 um2 a side, an 80 um switch
XCbank0_p tank_p bank0_p cap_cmim w=9.1u l=9.1u
XCbank0_n tank_n bank0_n cap_cmim w=9.1u l=9.1u
XMsw0 bank0_p bit0 bank0_n vss sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1 m=2
XRbank0_p bank0_p park0 vss rppd w=0.5u l=80u b=0
XRbank0_n bank0_n park0 vss rppd w=0.5u l=80u b=0

* Drive bit 0
XMinv0_p bit0_b band0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMinv0_n bit0_b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMdrv0_p bit0 bit0_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMdrv0_n bit0 bit0_b vss vss sg13_lv_nmos w=1u l=0.13u
XMpark0_p park0 bit0 vmid vdd sg13_lv_pmos w=0.5u l=0.13u
XMpark0_n park0 bit0 vss vss sg13_lv_nmos w=0.5u l=0.13u

* Bank bit 1
* 165 um2 a side, a 160 um switch
XCbank1_p tank_p bank1_p cap_cmim w=12.85u l=12.85u
XCbank1_n tank_n bank1_n cap_cmim w=12.85u l=12.85u
XMsw1 bank1_p bit1 bank1_n vss sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1 m=4
XRbank1_p bank1_p park1 vss rppd w=0.5u l=80u b=0
XRbank1_n bank1_n park1 vss rppd w=0.5u l=80u b=0

* Drive bit 1
XMinv1_p bit1_b band1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMinv1_n bit1_b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMdrv1_p bit1 bit1_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMdrv1_n bit1 bit1_b vss vss sg13_lv_nmos w=1u l=0.13u
XMpark1_p park1 bit1 vmid vdd sg13_lv_pmos w=0.5u l=0.13u
XMpark1_n park1 bit1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* Bank bit 2
* 331 um2 a side, a 320 um switch
XCbank2_p tank_p bank2_p cap_cmim w=18.2u l=18.2u
XCbank2_n tank_n bank2_n cap_cmim w=18.2u l=18.2u
XMsw2 bank2_p bit2 bank2_n vss sg13_lv_nmos w=40u l=0.13u ng=20 rfmode=1 m=8
XRbank2_p bank2_p park2 vss rppd w=0.5u l=80u b=0
XRbank2_n bank2_n park2 vss rppd w=0.5u l=80u b=0

* Drive bit 2
XMinv2_p bit2_b band2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMinv2_n bit2_b band2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMdrv2_p bit2 bit2_b vdd vdd sg13_lv_pmos w=2u l=0.13u
XMdrv2_n bit2 bit2_b vss vss sg13_lv_nmos w=1u l=0.13u
XMpark2_p park2 bit2 vmid vdd sg13_lv_pmos w=0.5u l=0.13u
XMpark2_n park2 bit2 vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends vco_core
