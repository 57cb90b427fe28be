* Cascode and load
.subckt cascode d_p d_n out_p out_n ct cascode_gate steer_gate vdd vss

* Cascode, split for the gain step
* Each side is four columns of M2a, M2b and M3 stacked over its M1 column. M2a (48 um) is always
* on and M2b (80 um) is on in high gain, M3 (80 um) in low gain, so 128 um is on in both modes and
* the d nodes keep their DC level. In low gain the output takes 48/128 of the signal current, a
* step near 8.5 dB. The partition noise of M2a and M3 grows as b/a, so 40/128 put the low-gain NF
* at 6.5 dB at ss_hot. M3 steers into vdd, not into the other output, which is noisier still.
XM2ap_1 out_p vcas d_p vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
XM2ap_2 out_p vcas d_p vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
XM2ap_3 out_p vcas d_p vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
XM2ap_4 out_p vcas d_p vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
XM2an_1 out_n vcas d_n vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
XM2an_2 out_n vcas d_n vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
XM2an_3 out_n vcas d_n vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1
XM2an_4 out_n vcas d_n vss sg13_lv_nmos w=12u l=0.13u ng=6 rfmode=1

* M2b, on in high gain
XM2bp_1 out_p cascode_gate d_p vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
XM2bp_2 out_p cascode_gate d_p vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
XM2bp_3 out_p cascode_gate d_p vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
XM2bp_4 out_p cascode_gate d_p vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
XM2bn_1 out_n cascode_gate d_n vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
XM2bn_2 out_n cascode_gate d_n vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
XM2bn_3 out_n cascode_gate d_n vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
XM2bn_4 out_n cascode_gate d_n vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1

* M3, steering to vdd in low gain
* The quasi-static model, since the drain sits on vdd and the gate on its 1 pF cmim. The RF
* model's NQS nodes stalled every transient in which M1 was off and the d nodes floated above an
* off M3's gate (doc/notes/startup_stall.md).
XM3p_1 vdd steer_gate d_p vss sg13_lv_nmos w=20u l=0.13u ng=10
XM3p_2 vdd steer_gate d_p vss sg13_lv_nmos w=20u l=0.13u ng=10
XM3p_3 vdd steer_gate d_p vss sg13_lv_nmos w=20u l=0.13u ng=10
XM3p_4 vdd steer_gate d_p vss sg13_lv_nmos w=20u l=0.13u ng=10
XM3n_1 vdd steer_gate d_n vss sg13_lv_nmos w=20u l=0.13u ng=10
XM3n_2 vdd steer_gate d_n vss sg13_lv_nmos w=20u l=0.13u ng=10
XM3n_3 vdd steer_gate d_n vss sg13_lv_nmos w=20u l=0.13u ng=10
XM3n_4 vdd steer_gate d_n vss sg13_lv_nmos w=20u l=0.13u ng=10

* Cascode gate filter
* The gates must see vss, not the package: fed straight from vdd, the bond inductance made the
* common-gate stage show negative resistance near 1.2 GHz in common mode (K down to 0.04).
* About 2.1 kohm and 1.35 pF put the corner near 55 MHz; the gates draw no DC.
XRcas vdd vcas vss rppd w=1u l=8u b=0
XCcas vss vcas cap_cmim w=30u l=30u

* Load resistor across the outputs
* About 0.8 kohm: IIP3 is set at the output and falls one for one with the gain into the mixer gates
* alone, while S21 into the 100 ohm port hardly sees Rload beside the port. The lighter load paid
* for 10% more bias current, which S21 does see (fast, hot corners are the IIP3 worst case). With
* the 48/80/80 cascode drawn, l = 6.5 um left the extracted core at -9.2 dBm at ff_hot_high.
XRload out_p out_n vss rppd w=2u l=6u b=0

* Tank tuning across the outputs
* 37 fF trims the resonance, with the M2 drains and the mixer gates at about 0.2 pF a side
XCtune out_n out_p cap_cmim w=5u l=5u

* Centre-tap feed
* About 2 ohm damps the load coil's common mode with a drop of about 30 mV. Seven ohm cost 0.8 dB of
* IIP3 at ff, 1.08 V, 85 C, where the constant-gm bias runs 9.6 mA a side and the headroom is least.
* Drawn as a comb of four 40 um strips between Metal3 straps
XRct_1 vdd ct vss rppd w=40u l=0.8u b=0
XRct_2 vdd ct vss rppd w=40u l=0.8u b=0
XRct_3 vdd ct vss rppd w=40u l=0.8u b=0
XRct_4 vdd ct vss rppd w=40u l=0.8u b=0
.ends cascode
