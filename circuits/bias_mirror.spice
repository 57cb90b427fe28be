* Bias mirror
.subckt bias_mirror pbias gate_p gate_n pd vdd vss

* Mirror PMOS
* Four times the reference diode puts about 0.48 mA in the replica. L = 1 um as in the reference.
XMp_mirror_1 top pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMp_mirror_2 top pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMp_mirror_3 top pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMp_mirror_4 top pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMp_mirror_5 top pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMp_mirror_6 top pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMp_mirror_7 top pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMp_mirror_8 top pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* Cascode copy and replica, 1/16 of M2 and M1
* Same 2 um fingers and l as M2 and M1, so M1 carries 16 times the replica current.
* Both use the quasi-static model, which has the same DC as rfmode=1. The RF model's NQS
* nodes stalled the transient (timestep too small) when power-down reversed this pair.
XM2_copy top vdd mid vss sg13_lv_nmos w=8u l=0.13u ng=4
XM1_replica mid top vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* Replica filter
* 5 kOhm and 1.35 pF, a corner near 24 MHz
XRfilter top filtered vss rppd w=0.5u l=9.5u b=0
XCfilter filtered vss cap_cmim w=30u l=30u

* Gate feeds
* About 22.5 kOhm each, and 20.2 kOhm at the low resistor corner, keeps the feed noise near 0.03
* of F - 1.
XRfeed_p filtered gate_p vss rppd w=0.5u l=44u b=0
XRfeed_n filtered gate_n vss rppd w=0.5u l=44u b=0

* Power-down clamp
* Only the filtered node is clamped. The reference lifts pbias to vdd, which stops the mirror,
* and the replica then drains through the filter resistor.
XMoff filtered pd vss vss sg13_lv_nmos w=1u l=0.13u
.ends bias_mirror
