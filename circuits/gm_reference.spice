* Constant-gm reference
.subckt gm_reference pbias pd vdd vss

* PMOS mirror, 1:1
* L = 1 um halves the output conductance of the 0.5 um devices, so the 4x copy in the bias mirror
* holds its ratio over the supply. W doubles with L to keep the gate drive and the headroom at 1.08 V.
* Units of 20 um match the bias mirror's, which the layout interleaves with these.
XMp_diode_1 pbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMp_diode_2 pbias pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMp_copy_1 ndiode pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMp_copy_2 ndiode pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* NMOS pair, 1:4
* Long channels keep the pair near square law, so its gm follows 1/R.
XMn_diode ndiode ndiode vss vss sg13_lv_nmos w=10u l=1u ng=2
XMn_wide_1 pbias ndiode nsource vss sg13_lv_nmos w=10u l=1u ng=2
XMn_wide_2 pbias ndiode nsource vss sg13_lv_nmos w=10u l=1u ng=2
XMn_wide_3 pbias ndiode nsource vss sg13_lv_nmos w=10u l=1u ng=2
XMn_wide_4 pbias ndiode nsource vss sg13_lv_nmos w=10u l=1u ng=2

* Degeneration resistor
* About 1 kOhm sets 0.12 mA at typical, so M1 gets 7.7 mA through the 4x and 16x mirrors.
* Two thirds of it is rsil (+3100 ppm/K), so the resistor rises with temperature and cancels part
* of the mobility's fall. rppd alone let M1 run 4.1 mA at ss_cold and 11.2 mA at ff_hot_high.
XR nsource nsilicide vss rppd w=2u l=3.2u b=0
XRsil_1 nsilicide nsilicide_mid vss rsil w=0.5u l=21u b=0
XRsil_2 nsilicide_mid vss vss rsil w=0.5u l=21u b=0

* Power-down inverter
XMinv_p pd_b pd vdd vdd sg13_lv_pmos w=1u l=0.13u
XMinv_n pd_b pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* Power-down clamps
XMoff_p pbias pd_b vdd vdd sg13_lv_pmos w=1u l=0.5u
XMoff_n ndiode pd vss vss sg13_lv_nmos w=1u l=0.13u

* Start-up
* The weak pull-up holds kick high whenever ndiode is below threshold, so the reference starts on
* a level (supply ramp or pd release alike), and running it costs only the pull-up's 0.3 to 1.1 uA.
* The sense device is wide because ndiode sits only about 0.49 V up at ss_cold.
XMs_pull kick pd vdd vdd sg13_lv_pmos w=0.15u l=10u
XMs_sense kick ndiode vss vss sg13_lv_nmos w=4u l=0.13u
XMs_hold kick pd vss vss sg13_lv_nmos w=0.5u l=0.13u
XMs_kick vdd kick ndiode vss sg13_lv_nmos w=1u l=0.13u
.ends gm_reference
