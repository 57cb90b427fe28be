# Two corners and four rows for the datasheet tests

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
about = "Sdd21 at 6 GHz, every corner"

[[spec]]
name = "s11"
figure = "sparam.s11_db"
max = -8.0
unit = "dB"
about = "Sdd11 at 6 GHz, every corner"

[[spec]]
name = "nf_typical_stretch"
figure = "noise.nf_db"
max = 3.0
unit = "dB"
stretch = true
corners = ["tt"]
reason = "the stretch goal is set at the typical corner alone"
about = "NF at 6 GHz, typical (stretch)"

[[spec]]
name = "iip3"
figure = "iip3.iip3_dbm"
min = -10.0
unit = "dBm"
about = "IIP3, every corner"

[[spec]]
name = "p1db_stretch"
figure = "model.p1db_dbm"
min = -18.0
unit = "dBm"
stretch = true
about = "input P1dB at 6 GHz, from the model (stretch)"
