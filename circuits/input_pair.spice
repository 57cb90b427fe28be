* Input pair
.subckt input_pair g_p g_n gate_p gate_n d_p d_n s_p s_n vss

* DC block from the gate coil
* 2.4 pF is about 11 ohm at 6 GHz, retuned into the gate coil
XCc_p gate_p g_p cap_cmim w=40u l=40u
XCc_n gate_n g_n cap_cmim w=40u l=40u

* M1p, eight RF instances
* The RF model adds a fixed 40 ohm gate resistance per instance, so eight instances give Rg near 5 ohm.
* 128 um in all with 2 um fingers carries 7.7 mA at tt, where gm/Cgg is near 155 Grad/s. The core
* draws it as four columns of 16 fingers, and the extraction simulates every finger on its own.
XM1p_1 d_p gate_p s_p vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM1p_2 d_p gate_p s_p vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM1p_3 d_p gate_p s_p vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM1p_4 d_p gate_p s_p vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM1p_5 d_p gate_p s_p vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM1p_6 d_p gate_p s_p vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM1p_7 d_p gate_p s_p vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM1p_8 d_p gate_p s_p vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1

* M1n, eight RF instances
XM1n_1 d_n gate_n s_n vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM1n_2 d_n gate_n s_n vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM1n_3 d_n gate_n s_n vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM1n_4 d_n gate_n s_n vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM1n_5 d_n gate_n s_n vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM1n_6 d_n gate_n s_n vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM1n_7 d_n gate_n s_n vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM1n_8 d_n gate_n s_n vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
.ends input_pair
