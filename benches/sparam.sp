Mistwine S-parameters, 0.5 to 20 GHz, high and low gain
.include circuits/mistwine.spice
.include benches/mixer_quad.spice
.param coil_metal_r=1.0
.csparam vdd_level={vdd}

* Supply through the package
Vsupply vbat 0 {vdd}
Rpkg vbat vpkg 0.2
Lpkg vpkg vdd_die 1n
Vpd pd 0 0
Vgain gain_ctl 0 0
Rgain gain_ctl gain_low 1k

* Amplifier and its load
Xdut in_p in_n out_p out_n pd gain_low vdd_die 0 mistwine
Xmixer out_p out_n vdd_die 0 mixer_quad

* Input ports, 50 ohm a side
V1 in_p 0 dc 0 ac 1 portnum 1 z0 50
V2 in_n 0 dc 0 ac 1 portnum 2 z0 50

* Output ports behind bench DC blocks
* The outputs sit near vdd, so the blocks keep DC out of the 50 ohm ports.
Cblock_p out_p port_p 1u
Cblock_n out_n port_n 1u
V3 port_p 0 dc 0 ac 1 portnum 3 z0 50
V4 port_n 0 dc 0 ac 1 portnum 4 z0 50

.control
set wr_singlescale
set wr_vecnames

* High gain, gain_low held low
op
let out_dc = (v(out_p) + v(out_n)) / 2
echo "out_dc_v = $&out_dc"
sp lin 391 0.5G 20G 0
wrdata sparam.data S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* Low gain, gain_low at the supply
alter vgain dc = $&vdd_level
op
let out_dc = (v(out_p) + v(out_n)) / 2
echo "out_dc_low_v = $&out_dc"
sp lin 391 0.5G 20G 0
wrdata sparam_low.data S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
