* Mistwine macro
.include circuits/lna_core.spice
.include circuits/coils.spice

.subckt mistwine in_p in_n out_p out_n pd gain_low vdd vss

* Core
Xcore g_p g_n s_p s_n out_p out_n ct pd gain_low vdd vss lna_core

* Coupled gate coils
Xgate in_p g_p in_n g_n vss gate_coils

* Source coils
Xsource_p s_p vss source_coil
Xsource_n s_n vss source_coil

* Centre-tapped load
Xload out_p out_n ct vss load_coil
.ends mistwine
