* Gain control
.subckt gain_control gain_low pd cascode_gate steer_gate vdd vss

* Switch rail
* The drivers take their charge from vsw, never from vcas: charging a switched gate net from vcas
* would pull the cascode gates and the d nodes down with it. About 260 ohm refills vsw in a few ns.
XRsw vdd vsw vss rppd w=2u l=2u b=0

* vsw reservoir, MOS capacitors of about 30 pF
* Twenty-five times one switched net (about 1.2 pF) holds the sag under 50 mV. The on gates follow
* vsw, so a deeper sag lowers the d nodes and M1's current with them.
XMres_1 vss vsw vss vss sg13_lv_nmos w=14u l=14u
XMres_2 vss vsw vss vss sg13_lv_nmos w=14u l=14u
XMres_3 vss vsw vss vss sg13_lv_nmos w=14u l=14u
XMres_4 vss vsw vss vss sg13_lv_nmos w=14u l=14u
XMres_5 vss vsw vss vss sg13_lv_nmos w=14u l=14u
XMres_6 vss vsw vss vss sg13_lv_nmos w=14u l=14u
XMres_7 vss vsw vss vss sg13_lv_nmos w=14u l=14u
XMres_8 vss vsw vss vss sg13_lv_nmos w=14u l=14u
XMres_9 vss vsw vss vss sg13_lv_nmos w=14u l=14u
XMres_10 vss vsw vss vss sg13_lv_nmos w=14u l=14u
XMres_11 vss vsw vss vss sg13_lv_nmos w=14u l=14u
XMres_12 vss vsw vss vss sg13_lv_nmos w=14u l=14u

* Park rail for the off gates
* A wide diode holds park at 0.22 to 0.33 V, at or below the d nodes' DC level, so an off M2b or M3
* is off and the pull-down drivers keep enough gate drive at ss_cold. With the diode at 2 um, park
* sat at 0.51 V there and an off gate took 70 ns to fall. The cost is gate stress: at 1.32 V an off
* M2b reaches 1.6 V from gate to drain once the output swings 0.5 V above its DC level.
XRpark vsw park vss rppd w=0.5u l=70u b=0
XMpark park park vss vss sg13_lv_nmos w=20u l=1u
XMpark_res_1 vss park vss vss sg13_lv_nmos w=20u l=20u
XMpark_res_2 vss park vss vss sg13_lv_nmos w=20u l=20u

* Input NOR, sized for the 16 um pull-up it drives
* M3 is turned on in power-down as well, so the d nodes sit near vsw less a threshold while M1 is
* off instead of floating up behind the cascodes.
XMin_p gain_low_b gain_low nor_mid vdd sg13_lv_pmos w=12u l=0.13u
XMin_pd_p nor_mid pd vdd vdd sg13_lv_pmos w=12u l=0.13u
XMin_n gain_low_b gain_low vss vss sg13_lv_nmos w=3u l=0.13u
XMin_pd_n gain_low_b pd vss vss sg13_lv_nmos w=3u l=0.13u

* Gate drivers
* Each edge must turn a gate on before the other gate falls, or the d nodes dip and M1's current
* with them. The pull-ups are strong and the pull-downs weak. A 2 um pull-down broke before make
* at ff_hot_high (4% on M1), while 1 um still lets an off gate fall within 25 ns at ss_cold.

* M2b gate driver, high in high gain
XMcas_p cascode_gate gain_low vsw vsw sg13_lv_pmos w=16u l=0.13u
XMcas_n cascode_gate gain_low park vss sg13_lv_nmos w=1u l=0.13u

* M3 gate driver, high in low gain
XMsteer_p steer_gate gain_low_b vsw vsw sg13_lv_pmos w=16u l=0.13u
XMsteer_n steer_gate gain_low_b park vss sg13_lv_nmos w=1u l=0.13u

* Local gate capacitors
* A cascode gate must see a low impedance to vss at 6 GHz, not a driver's output resistance.
* Half of this (0.5 pF) cut the common-mode K from 2.9 to 2.3 at tt.
XCcas cascode_gate vss cap_cmim w=26u l=26u
XCsteer steer_gate vss cap_cmim w=26u l=26u
.ends gain_control
