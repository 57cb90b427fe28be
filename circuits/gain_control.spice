* Gain control
.subckt gain_control gain_low cascode_gate steer_gate vdd vss

* Switch rail
* The drivers take their charge from vsw, never from vcas: charging a switched gate net from vcas
* would pull the cascode gates and the d nodes down with it.
XRsw vdd vsw vss rppd w=1u l=4u b=0

* vsw reservoir, MOS capacitors of about 15 pF
* Ten times one switched net (about 1.2 pF) keeps vsw within 10% on an edge.
XMres_1 vss vsw vss vss sg13_lv_nmos w=10u l=10u
XMres_2 vss vsw vss vss sg13_lv_nmos w=10u l=10u
XMres_3 vss vsw vss vss sg13_lv_nmos w=10u l=10u
XMres_4 vss vsw vss vss sg13_lv_nmos w=10u l=10u
XMres_5 vss vsw vss vss sg13_lv_nmos w=10u l=10u
XMres_6 vss vsw vss vss sg13_lv_nmos w=10u l=10u
XMres_7 vss vsw vss vss sg13_lv_nmos w=10u l=10u
XMres_8 vss vsw vss vss sg13_lv_nmos w=10u l=10u
XMres_9 vss vsw vss vss sg13_lv_nmos w=10u l=10u
XMres_10 vss vsw vss vss sg13_lv_nmos w=10u l=10u
XMres_11 vss vsw vss vss sg13_lv_nmos w=10u l=10u
XMres_12 vss vsw vss vss sg13_lv_nmos w=10u l=10u

* Park rail for the off gates
* A diode near the d nodes' DC level keeps an off M2b or M3 at about zero Vgs, and keeps the gate
* to drain voltage of an off M2b under 1.6 V with the output swing on top of vdd.
XRpark vsw park vss rppd w=0.5u l=70u b=0
XMpark park park vss vss sg13_lv_nmos w=2u l=1u
XMpark_res_1 vss park vss vss sg13_lv_nmos w=10u l=10u
XMpark_res_2 vss park vss vss sg13_lv_nmos w=10u l=10u

* Input inverter
XMin_p gain_low_b gain_low vdd vdd sg13_lv_pmos w=1u l=0.13u
XMin_n gain_low_b gain_low vss vss sg13_lv_nmos w=0.5u l=0.13u

* M2b gate driver, high in high gain
XMcas_p cascode_gate gain_low vsw vsw sg13_lv_pmos w=2u l=0.13u
XMcas_n cascode_gate gain_low park vss sg13_lv_nmos w=1u l=0.13u

* M3 gate driver, high in low gain
XMsteer_p steer_gate gain_low_b vsw vsw sg13_lv_pmos w=2u l=0.13u
XMsteer_n steer_gate gain_low_b park vss sg13_lv_nmos w=1u l=0.13u

* Local gate capacitors
* A cascode gate must see a low impedance to vss at 6 GHz, not a driver's output resistance.
XCcas cascode_gate vss cap_cmim w=26u l=26u
XCsteer steer_gate vss cap_cmim w=26u l=26u
.ends gain_control
