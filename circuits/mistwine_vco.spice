* Mistwine VCO macro
.include vco_core.spice
.include vco_bias.spice
.include lo_buffer.spice
.include coils.spice

.subckt mistwine_vco lo_p lo_n vtune band2 band1 band0 pd vdd vss

* Core and its bias
Xcore tank_p tank_n vtune band2 band1 band0 pd ibias vvar vmid vdd vss vco_core
Xbias ibias vvar vmid pd vdd vss vco_bias

* Tank coils, centre tap on vss
* The tap holds the tank at 0 V DC, so no tank node rises above vdd.
Xtank tank_p tank_n vss vss tank_coils

* LO buffer into the mixer quad
Xbuffer tank_p tank_n lo_p lo_n pd vdd vss lo_buffer
.ends mistwine_vco
