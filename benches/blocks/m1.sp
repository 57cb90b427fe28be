M1 block bench
* The corner header sits in the run folder and sets the model sections, .temp and the parameters below.
* The bias header next to it holds M1's current and Vds in the macro at the same corner.
.include corner.spice
.include bias.spice
.include circuits/input_pair.spice

* Gate bias and drain supply
Vbias vb 0 0.7
Vdrain vd 0 {vds}

* Copy A, p side: Cc shorted and the gate driven at the device for Y-parameters, the DC sweep and channel noise
* Copy A, n side: input impedance through Cc with no source coil
Xa gp_a gn_a gp_a gate_n_a dp_a dn_a 0 0 0 input_pair
Vy gp_a vb dc 0 ac 1
Vdp_a dp_a vd dc 0 ac 0
Hdrain_a nout_a 0 Vdp_a 1
Rfeed_a gate_n_a vb 1meg noisy=0
Vdn_a dn_a vd 0
Iin_c 0 gn_a dc 0 ac 1
Rdc_c gn_a 0 1g noisy=0

* Copy B, p side: input impedance through Cc with the source coil
* Copy B, n side: M1 at its match, from a noiseless source, coil resistance and resonating coil
Xb gp_b gn_b gate_p_b gate_n_b dp_b dn_b sp_b sn_b 0 input_pair
Iin_b 0 gp_b dc 0 ac 1
Rdc_b gp_b 0 1g noisy=0
Rfeed_b gate_p_b vb 1meg noisy=0
Vdp_b dp_b vd 0
Ls_b sp_b 0 {ls}
Vsource src 0 dc 0 ac 1
Rsource src src_r {rs} noisy=0
Rcoil src_r src_l {rcoil} noisy=0
Lres src_l gn_b 3n
Rfeed_d gate_n_b vb 1meg noisy=0
Vdn_b dn_b vd 0
Ls_d sn_b 0 {ls}
Hdrain_d nout_d 0 Vdn_b 1

* Load resistor at the corner
XRload vr 0 0 rppd w=2u l=8u b=0
Vr vr 0 1

.csparam id_target={id_target}
.csparam f0={f0}
.csparam ls={ls}

.control
let w0 = 2*pi*f0

* Read the load resistor
op
let r_load = 1/(-i(vr))
echo "r_load = $&r_load"

* Find the gate voltage for the macro's M1 current
dc vbias 0.45 1.0 1m
let idrain = -i(vdp_a)
meas dc vgs_bias find v(vb) when idrain=id_target cross=1
echo "vgs_bias = $&vgs_bias"
wrdata m1_sweep.data idrain
alter vbias dc = vgs_bias
op
let id_bias = -i(vdp_a)
echo "id_bias = $&id_bias"

* Y-parameters and input impedances at f0
ac lin 1 $&f0 $&f0
let y11 = -i(vy)
let y21 = -i(vdp_a)
let gm_ac = real(y21)
let cgg = imag(y11)/w0
let re_zin_0 = real(v(gn_a))
let re_zin_ls = real(v(gp_b))
let im_zin_ls = imag(v(gp_b))
echo "gm_ac = $&gm_ac"
echo "cgg = $&cgg"
echo "re_zin_0 = $&re_zin_0"
echo "re_zin_ls = $&re_zin_ls"
echo "im_zin_ls = $&im_zin_ls"

* Tune the coil to the input reactance
let l_res = -im_zin_ls/w0
echo "l_res = $&l_res"
alter lres = l_res
ac lin 1 $&f0 $&f0
let gm_match = mag(-i(vdn_b))
let im_loop = imag(v(src_r)/(-i(vsource)))
echo "gm_match = $&gm_match"
echo "im_loop = $&im_loop"

* Drain noise with the gate held
noise v(nout_a) vy lin 1 $&f0 $&f0
echo "id_noise = $&onoise_spectrum"

* Noise of M1 at its match
noise v(nout_d) vsource lin 1 $&f0 $&f0
echo "vn_match = $&inoise_spectrum"

* Drain capacitance
alter @vy[acmag] = 0
alter @vdp_a[acmag] = 1
ac lin 1 $&f0 $&f0
let cdd = imag(-i(vdp_a))/w0
echo "cdd = $&cdd"
.endc
.end
