* Cascode and load
.subckt cascode d_p d_n out_p out_n ct vdd vss

* M2p and M2n, gates on the filtered vcas
* Same 128 um as M1 keeps Vgs(M2) near 0.64 V, so M1 keeps about 0.44 V of Vds at 1.2 V and 0.32 V
* at ss_cold.
XM2p_1 out_p vcas d_p vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM2p_2 out_p vcas d_p vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM2p_3 out_p vcas d_p vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM2p_4 out_p vcas d_p vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM2p_5 out_p vcas d_p vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM2p_6 out_p vcas d_p vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM2p_7 out_p vcas d_p vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM2p_8 out_p vcas d_p vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM2n_1 out_n vcas d_n vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM2n_2 out_n vcas d_n vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM2n_3 out_n vcas d_n vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM2n_4 out_n vcas d_n vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM2n_5 out_n vcas d_n vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM2n_6 out_n vcas d_n vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM2n_7 out_n vcas d_n vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XM2n_8 out_n vcas d_n vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1

* Cascode gate filter
* The gates must see vss, not the package: fed straight from vdd, the bond inductance made the
* common-gate stage show negative resistance near 1.2 GHz in common mode (K down to 0.04).
* About 2.1 kohm and 1.35 pF put the corner near 55 MHz; the gates draw no DC.
XRcas vdd vcas vss rppd w=1u l=8u b=0
XCcas vss vcas cap_cmim w=30u l=30u

* Load resistor across the outputs
* About 0.9 kohm: IIP3 is set at the output and falls one for one with the gain into the mixer gates
* alone, while S21 into the 100 ohm port hardly sees Rload beside the port. The lighter load paid
* for 10% more bias current, which S21 does see (fast, hot corners are the IIP3 worst case).
XRload out_p out_n vss rppd w=2u l=6.5u b=0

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
