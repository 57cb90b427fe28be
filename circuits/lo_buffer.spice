* LO buffer
.subckt lo_buffer tank_p tank_n lo_p lo_n pd vdd vss

* Supply switch and local rail
* pd high opens the header and the pull-downs hold both LO outputs low, so the quad is off.
* Header: 60 um, several times the inverters' PMOS, for the buffer's 1.3 mA at tt
* Decoupling: two MOS capacitors of about 1.5 pF carry the switching peaks inside the header
XMhead vbuf pd vdd vdd sg13_lv_pmos w=60u l=0.13u ng=12
XMdecap_1 vss vbuf vss vss sg13_lv_nmos w=10u l=10u
XMdecap_2 vss vbuf vss vss sg13_lv_nmos w=10u l=10u

* Side fed by tank_p, driving lo_n
* One inverting stage drives the quad directly: at a 0.6 V trip point an sg13_lv inverter gains
* about one at 6 GHz, so a smaller first stage loses more swing than it saves in input capacitance.
* Coupling: 1.2 pF, about eighteen times the stage's 68 fF input capacitance at tt, so nearly all
* of the tank swing reaches the gates at the ss corners, where the swing is short
* Feedback: 42 kohm holds the gates at the trip point with a corner far below the band
* Inverter: 16 um NMOS for 0.85 V peak to peak into the quad's 50 fF at ss_cold from the tank's planned
* 0.43 V a side, PMOS twice as wide for a trip point near vdd/2, 2 um fingers
* Pull-down: small, since its drain loads the output
XCin_p tank_p in_p cap_cmim w=28u l=28u
XRfb_p in_p lo_n vss rppd w=0.5u l=80u b=0
XMinv_p_p lo_n in_p vbuf vbuf sg13_lv_pmos w=32u l=0.13u ng=16 rfmode=1
XMinv_n_p lo_n in_p vss vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XMoff_p lo_n pd vss vss sg13_lv_nmos w=0.5u l=0.13u

* Side fed by tank_n, driving lo_p
XCin_n tank_n in_n cap_cmim w=28u l=28u
XRfb_n in_n lo_p vss rppd w=0.5u l=80u b=0
XMinv_p_n lo_p in_n vbuf vbuf sg13_lv_pmos w=32u l=0.13u ng=16 rfmode=1
XMinv_n_n lo_p in_n vss vss sg13_lv_nmos w=16u l=0.13u ng=8 rfmode=1
XMoff_n lo_p pd vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends lo_buffer
