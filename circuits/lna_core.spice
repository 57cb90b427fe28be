* LNA core
.include input_pair.spice
.include cascode.spice
.include gm_reference.spice
.include bias_mirror.spice
.include gain_control.spice

.subckt lna_core g_p g_n s_p s_n out_p out_n ct pd gain_low vdd vss

* Blocks
Xpair g_p g_n gate_p gate_n d_p d_n s_p s_n vss input_pair
Xcas d_p d_n out_p out_n ct cascode_gate steer_gate vdd vss cascode
Xgain gain_low pd cascode_gate steer_gate vdd vss gain_control
Xref pbias pd vdd vss gm_reference
Xmirror pbias gate_p gate_n pd vdd vss bias_mirror

* Supply decoupling
* Half of the 9.6 pF sits behind a damping resistor, because the package inductance and a bare
* decoupling capacitor ring near 1.6 GHz and pulled the common-mode K below 1.
XCdec_1 vdd vss cap_cmim w=40u l=40u
XCdec_2 vdd vss cap_cmim w=40u l=40u
XCdec_3 vdd damp cap_cmim w=40u l=40u
XCdec_4 vdd damp cap_cmim w=40u l=40u
XRdamp damp vss vss rppd w=5u l=0.5u b=0

.ends lna_core
