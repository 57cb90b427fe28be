Mistwine noise figure at 6 GHz, coupled and plain gate coils
.include circuits/mistwine.spice
.include benches/mixer_quad.spice
.param coil_metal_r=1.0
.csparam vdd_level={vdd}

* Macro with plain gate coils, for comparison
.subckt mistwine_plain in_p in_n out_p out_n pd gain_low vdd vss
Xcore g_p g_n s_p s_n out_p out_n ct pd gain_low vdd vss lna_core
Xgate in_p g_p in_n g_n vss plain_coils
Xsource_p s_p vss source_coil
Xsource_n s_n vss source_coil
Xload out_p out_n ct vss load_coil
.ends mistwine_plain

* Supplies through the package, one for each amplifier
Vsupply vbat 0 {vdd}
Rpkg vbat vpkg 0.2
Lpkg vpkg vdd_die 1n
Rpkg_plain vbat vpkg_plain 0.2
Lpkg_plain vpkg_plain vdd_plain 1n
Vpd pd 0 0
Vgain gain_ctl 0 0
Rgain gain_ctl gain_low 1k

* Source balun, 50 ohm a side
* The source resistors are noiseless, and each NF line below adds the source's own 4kT0R at 290 K.
* ngspice 45 adds an instance temp= to 27 C at every corner, so it cannot hold them at 290 K.
Vs src 0 dc 0 ac 1
Ep ep 0 src 0 0.5
En en 0 src 0 -0.5
Rsp ep in_p 50 noisy=0
Rsn en in_n 50 noisy=0
Vs_plain src_plain 0 dc 0 ac 1
Ep_plain ep_plain 0 src_plain 0 0.5
En_plain en_plain 0 src_plain 0 -0.5
Rsp_plain ep_plain in_p_plain 50 noisy=0
Rsn_plain en_plain in_n_plain 50 noisy=0

* Amplifiers, mixer loads and noiseless 100 ohm ports
Xdut in_p in_n out_p out_n pd gain_low vdd_die 0 mistwine
Xmixer out_p out_n vdd_die 0 mixer_quad
Rport out_p out_n 100 noisy=0
Xdut_plain in_p_plain in_n_plain out_p_plain out_n_plain pd gain_low vdd_plain 0 mistwine_plain
Xmixer_plain out_p_plain out_n_plain vdd_plain 0 mixer_quad
Rport_plain out_p_plain out_n_plain 100 noisy=0

.control
* Refer the output noise to the balun's EMF, F = 1 + amplifier noise / source noise at 290 K
noise v(out_p,out_n) Vs lin 1 6G 6G
setplot noise1
let nf_coupled = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*100) + 1)
echo "nf_db = $&nf_coupled"
noise v(out_p_plain,out_n_plain) Vs_plain lin 1 6G 6G
setplot noise2
let nf_plain = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*100) + 1)
echo "nf_plain_db = $&nf_plain"

* Sweep both amplifiers from 4 to 8 GHz for the datasheet
* A noise run of more than one point adds an integrated-noise plot after its spectrum, so the
* spectra land in noise3 and noise5.
noise v(out_p,out_n) Vs lin 21 4G 8G
setplot noise3
let nf_sweep = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*100) + 1)
noise v(out_p_plain,out_n_plain) Vs_plain lin 21 4G 8G
setplot noise5
let nf_coupled_db = noise3.nf_sweep
let nf_plain_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*100) + 1)
set wr_singlescale
set wr_vecnames
wrdata noise_sweep.data nf_coupled_db nf_plain_db

* Coupled amplifier in low gain
* A one-point run leaves its own spectrum as the current plot, whatever number it was given.
alter vgain dc = $&vdd_level
noise v(out_p,out_n) Vs lin 1 6G 6G
let nf_low = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*100) + 1)
echo "nf_low_db = $&nf_low"
.endc
.end
