# Drawing the core

layout/lna_core.py draws lna_core in one pass with the PDK's PCells. The sixteen M1 stacks stand in
one row in the order pnnppnnpnppnnppn, which puts both sides' centroids at the row's centre, with
a dummy stack at each end whose terminals are all tied to the guard ring. Each M2 sits directly
above its M1 and shares the Metal3 bar that straps M1's drain strips and M2's source strips. The
source bars run down to one TopMetal1 bus a side, the output bars up to another, and each side's
drain bars are joined on Metal4. The plan's two mirrored rows of eight were not needed, because a
single row lets every source reach the edge that faces the source coils.

The script prints every in-core RF run (metal, length, width) and writes them to
build/gds/lna_core_runs.toml. `make runs` copies that file into layout/, where the coil models read
it, and the rebuilt check of signoff/lna_core.toml fails when the two differ. A bus that collects
from all eight columns is counted as the length that dissipates as much as the bus, each segment
weighted by the square of the share of current it carries.

The rest of this note lists what failed while the core was drawn, with its cause and fix.

## Via4 outside its Metal5 tab

DRC reported M5.c1 at the cascode gate filter capacitor. The Via4 array was placed by the Metal4
route's outline, which reached 1.2 um below the Metal5 tab. The array is now placed inside the tab
with 0.1 um to spare.

## TopMetal1 straps over 30 um wide

The decoupling capacitors' top plates were first joined to the vdd bar by 39 um wide TopMetal1
columns, which need slits (Slt.c.TM1). Each column is now two 12 um straps.

## TopVia1 too close to the strap's end

After Rload was shortened to 6.5 um, its upper TopVia1 sat 0.2 um from the end of its TopMetal1
strap, under the 0.42 um that TV1.d asks. The strap now ends 1.3 um past the resistor's contact.

## vdd bar on the vss ring

Extending the vdd bar on TopMetal1 to the inner edge of the vss ring made the two one shape. DRC
does not flag two nets merged, but the extraction did, as a short from vdd to vss. The bar now stops
2 um inside the ring.

## Capacitor plates the wrong way round

LVS compares a MIM's top plate first. Ccas and Ctune were drawn with their plates the other way
round from the schematic, and the Cc top plates were later moved onto the gate nets (the bottom
plate's capacitance to the substrate then loads the coil side, where the match absorbs it). Each
time the schematic's terminal order was changed to follow the drawing.
