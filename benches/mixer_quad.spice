* Mixer quad load
.subckt mixer_quad out_p out_n vdd vss

* Switching quad, frozen with half of it on
* The on pair has its channel at vss, so its gates show their full inversion capacitance, and the off pair
* has its channel at vdd, so it shows overlap capacitance only.
XMon_p vss out_p vss vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
XMoff_p vdd out_p vdd vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
XMon_n vss out_n vss vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
XMoff_n vdd out_n vdd vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
.ends mixer_quad
