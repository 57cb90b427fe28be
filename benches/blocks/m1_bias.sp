M1 operating point in the macro
* The corner header sits in the run folder and sets the model sections, .temp, vdd and coil_metal_r.
.include corner.spice
.include circuits/input_pair.spice
.include circuits/cascode.spice
.include circuits/gm_reference.spice
.include circuits/bias_mirror.spice
.include circuits/mistwine.spice
.include benches/mixer_quad.spice

* Supply through the package
* The dc value serves the operating point, the ramp the check below.
Vsupply vbat 0 dc {vdd} pwl(0 0 1u {vdd})
Rpkg vbat vpkg 0.2
Lpkg vpkg vdd_die 1n

* Power-down driver, held low
Vdriver vdrv 0 dc {vdd} pwl(0 0 1u {vdd})
Vpd pd_ctl 0 0
Rpd pd_ctl pd_in 1k
XMdrv_in_p pd_b pd_in vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMdrv_in_n pd_b pd_in 0 0 sg13_lv_nmos w=0.3u l=0.13u
XMdrv_out_p pd pd_b vdrv vdrv sg13_lv_pmos w=0.6u l=0.13u
XMdrv_out_n pd pd_b 0 0 sg13_lv_nmos w=0.3u l=0.13u

* Amplifier, its sources and its load
Xdut in_p in_n out_p out_n pd gain_low vdd_die 0 mistwine
Xmixer out_p out_n vdd_die 0 mixer_quad
Rsource_p in_p 0 50
Rsource_n in_n 0 50

* High gain, gain_low held low
Rgain gain_low 0 1k

.options method=gear reltol=1e-4

.control
* Solve the operating point
op

* Read M1 at the mean of both sides
* The current is taken in the first lead of each source coil, which carries M1's whole source
* current and nothing else.
let i_m1 = (@l.xdut.xsource_p.llead_si[i] + @l.xdut.xsource_n.llead_si[i]) / 2
let vg_m1 = (v(xdut.xcore.gate_p) + v(xdut.xcore.gate_n)) / 2
let vd_m1 = (v(xdut.xcore.d_p) + v(xdut.xcore.d_n)) / 2
let vs_m1 = (v(xdut.s_p) + v(xdut.s_n)) / 2
echo "i_m1 = $&i_m1"
echo "vg_m1 = $&vg_m1"
echo "vd_m1 = $&vd_m1"
echo "vs_m1 = $&vs_m1"

* Check the operating point against a start from rest
* An operating point that failed can fall back to a transient one and land in a wrong state, so
* the current is also read 3 us after a 1 us supply ramp.
alter vsupply dc = 0
alter vdriver dc = 0
save l.xdut.xsource_p.llead_si#branch l.xdut.xsource_n.llead_si#branch
tran 2n 4u 0 5n
let ramp_end = time[length(time) - 1]
if ramp_end < 3.99e-6
  echo "m1_bias: the ramp run stopped early"
  quit
end
let current = (l.xdut.xsource_p.llead_si#branch + l.xdut.xsource_n.llead_si#branch) / 2
let i_m1_ramp = current[length(current) - 1]
echo "i_m1_ramp = $&i_m1_ramp"
.endc
.end
