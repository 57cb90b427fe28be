* Input pair
.subckt input_pair g_p g_n gate_p gate_n d_p d_n s_p s_n vss

* DC block from the gate coil
* 2.4 pF is about 11 ohm at 6 GHz, retuned into the gate coil
XCc_p gate_p g_p cap_cmim w=40u l=40u
XCc_n gate_n g_n cap_cmim w=40u l=40u

* M1p, four RF instances
* Each instance is one drawn column of 16 fingers of 2 um. The extraction simulates every finger
* on its own, so these four instances stand for 64 fingers and carry 10 ohm of the RF model's
* fixed gate resistance, against the drawn gate's 0.6 ohm. 128 um in all carries 7.7 mA at tt,
* where gm/Cgg is near 155 Grad/s.
XM1p_1 d_p gate_p s_p vss sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
XM1p_2 d_p gate_p s_p vss sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
XM1p_3 d_p gate_p s_p vss sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
XM1p_4 d_p gate_p s_p vss sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1

* M1n, four RF instances
XM1n_1 d_n gate_n s_n vss sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
XM1n_2 d_n gate_n s_n vss sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
XM1n_3 d_n gate_n s_n vss sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
XM1n_4 d_n gate_n s_n vss sg13_lv_nmos w=32u l=0.13u ng=16 rfmode=1
.ends input_pair
