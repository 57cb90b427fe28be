# Two corners and the gain-step figures for the datasheet tests

kind = "models"
kit = "ihp-sg13g2"

[library]
cells = ["lna_core"]
schematic = "circuits/{cell}.spice"
layout = "build/gds/{cell}.gds"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27
params = { coil_metal_r = 1.0 }

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
res = "wcs"
cap = "wcs"
params = { coil_metal_r = 1.32 }

[[spec]]
name = "s21"
figure = "sparam.s21_db"
min = 10.0
unit = "dB"
about = "Sdd21 at 6 GHz, high gain, every corner"

[[spec]]
name = "s11"
figure = "sparam.s11_db"
max = -8.0
unit = "dB"
about = "Sdd11 at 6 GHz, high gain, every corner"

[[spec]]
name = "step"
figure = "sparam.step_db"
min = 8.0
max = 12.0
unit = "dB"
about = "Sdd21 high gain less low gain, every corner"

[[spec]]
name = "nf"
figure = "noise.nf_db"
max = 4.0
unit = "dB"
about = "NF at 6 GHz, high gain, every corner"

[[spec]]
name = "nf_low"
figure = "noise.nf_low_db"
max = 6.0
unit = "dB"
about = "NF at 6 GHz, low gain, every corner"

[[spec]]
name = "iip3"
figure = "iip3.iip3_dbm"
min = -10.0
unit = "dBm"
about = "IIP3, high gain, every corner"

[[spec]]
name = "k_differential"
figure = "sparam.k_dm_min"
min = 1.0
about = "least Rollett K, differential mode, high gain, every corner"

[[spec]]
name = "power"
figure = "startup.power_mw"
max = 20.0
unit = "mW"
corners = ["tt"]
reason = "the power is limited at the typical corner alone"
about = "supply power, idle, typical"
