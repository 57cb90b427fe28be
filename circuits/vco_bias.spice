* VCO bias
.include gm_reference.spice

.subckt vco_bias ibias vvar vmid pd vdd vss

* Tail reference
* The amplifier's constant-gm reference, 0.12 mA in a 40/1 um diode
Xreference pbias pd vdd vss gm_reference

* Tail master
* The tail's 10 pF of gate hung on pbias took the reference 400 ns to settle. A 1:1 copy and a
* 1:1 NMOS mirror instead draw current from the tail's own diode, which settles that gate within
* tens of ns. The copy is half the reference diode and the master 20/1 um, so the two branches
* draw 0.06 mA each and leave that power to the tail, which copies the master 50 times.
XMcopy_1 ncopy pbias vdd vdd sg13_lv_pmos w=20u l=1u ng=2
XMn_diode ncopy ncopy vss vss sg13_lv_nmos w=10u l=1u ng=2
XMn_mirror ibias ncopy vss vss sg13_lv_nmos w=10u l=1u ng=2
XMmaster ibias ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=2

* Varactor gate bias
* 0.28 of vdd (0.33 V at tt) moves the varactors' C-V step about 30 mV above vtune = 0.8 V. It keeps a
* varactor's gate within 1.6 V of its well at the swing's low peak in band 0 at 1.32 V, where a
* quarter of vdd did not.
XRvar_top_1 vdd var_mid vss rppd w=0.5u l=100u b=0
XRvar_top_2 var_mid var_low vss rppd w=0.5u l=100u b=0
XRvar_top_3 var_low vvar vss rppd w=0.5u l=100u b=0
XRvar_bottom vvar vss vss rppd w=0.5u l=115u b=0
XCvar vvar vss cap_cmim w=20u l=20u

* Bank park level
* Half of vdd keeps an off switch node's peak below 1.2 V from any terminal.
XRmid_top vdd vmid vss rppd w=0.5u l=200u b=0
XRmid_bottom vmid vss vss rppd w=0.5u l=200u b=0
XCmid vmid vss cap_cmim w=20u l=20u
.ends vco_bias
