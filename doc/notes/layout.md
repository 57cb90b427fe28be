# Drawing the core

layout/lna_core.py draws lna_core in one pass with the PDK's PCells. The pair and cascode devices
stand in one row of ten columns: eight active columns in the order pnnppnnp, which puts both
sides' centroids at the row's centre, and a dummy column at each end whose devices are all tied to
the guard ring. Each active column stacks the devices of one side, bottom to top: M1 (w 32 um,
ng 16), M3 (20 um, ng 10), M2b (20 um, ng 10) and M2a (12 um, ng 6), every PCell sharing its guard
ring segments with its neighbours. The table `STACK` at the top of the script gives each device's
gate, source and drain net, so a drain net is chosen in one place.

M3 sits directly above M1 rather than at the top of the column. That puts the gates of M3 and M2b
on the two gate ring edges that face each other across one seam, where steer_gate and cascode_gate
run through the row as Metal2 buses, and it keeps both output devices together at the top, so one
bar collects the outputs and vcas runs along M2a's top gate ring. With M3 at the top, the output
bar would have been shut in between the source and vdd bars.

Every column straps its strips with two Metal3 bars. The right bar is the column's d node, from
M1's drains through every cascode source, so M3's source sits on it with no wiring of its own. The
left bar carries the other net of each device and leaves the row on a bus of that net.

| Net | In the column | Out of the row |
|---|---|---|
| d_p, d_n | right bar, whole column | Metal4 strap a side over M3's bottom edge |
| s_p, s_n | left bar over M1 | TopMetal1 bus over M1, TopMetal2 pin at the bottom edge |
| vdd | left bar over M3 | TopMetal1 band over M3, up the row's left side to the vdd bar |
| out_p, out_n | left bar over M2b and M2a | TopMetal1 bus over M2b, TopMetal2 pin at the top edge |
| gate_p, gate_n | Metal2 lead from M1's left gate bar | Metal5 bus below the row, TopMetal1 stub onto the Cc top plate |
| steer_gate, cascode_gate | Metal2 on M3's top and M2b's bottom gate ring | Metal2 buses to gain_control on the right |
| vcas | Metal2 on M2a's top gate ring | Metal2 bus to Rcas and Ccas on the left |

gain_control sits right of the row. Ccas (cascode_gate) is next to the row's right end, where its
net leaves the row, and Csteer beside it; both bottom plates are on vss and strapped to the right
dummy column. The twelve vsw reservoir capacitors (nmos w 14 um, l 14 um, gate bar drawn by the
script) stand in three rows of four with a substrate tie in every gap. The lower two rows lie under
Ccas and Csteer, whose vss bottom plates take the ties, and the top row above them; the middle
row's gate line runs through Rpark's vsw end. The two park reservoir capacitors (20 um by 20 um)
lie under the lower decoupling capacitors, their gate line fed straight from Rpark's park end and
their ties stacked onto the outer capacitor's bottom plate, which is on vss (the inner one is on
damp). `bank()` draws both reservoirs.

The switches sit beside the decoupling on a channel of ten tracks. Mpark (w 20 um, l 1 um) stands
below the channel at its left end, and the four small NMOS (the NOR's two 3 um devices, the two
1 um pull-downs) below it further right. The PMOS stand above the channel, clear of the NMOS in x,
so that no riser from below meets one from above: the NOR's two series 12 um PMOS in a well on
vdd, joined through nor_mid on a track of its own, and the two 16 um pull-ups in a well on vsw.
Rsw (w 2 um, l 2 um) sits right of the vsw well, and Rpark is drawn straight, 70 um up the right
edge of that area. Each switch's size is its entry in the device table.

pd comes from its pin on Metal4 at the core's left edge. Its Metal4 track through the bias blocks
runs on to the right at y = 80 um, above the row, and turns down on Metal4 at x = 114 um to the top
track of gain_control's channel. On that way it crosses out_p and out_n at right angles, under
their TopMetal2 pins (0.09 fF to each), and no other RF net. Past the bias blocks it keeps 24 um
from the vdd bar and 27 um or more from the vss ring. gain_low is labelled on Metal4 at the bottom edge.

The script prints every in-core RF run (metal, length, width) and writes them to
build/gds/lna_core_runs.toml. `make runs` copies that file into layout/, where the coil models read
it, and the rebuilt check of signoff/lna_core.toml fails when the two differ. A bus that collects
from all four columns of a side is counted as the length that dissipates as much as the bus, each
segment weighted by the square of the share of current it carries.

## Wiring on the gate nets

Every figure below is the sum of the Cw elements on one net in build/extracted/lna_core.spice
(`signoff extract signoff/lna_core.toml lna_core`), split by the other net. "Before" is the released
core of commit e06958b with its own schematic, "after" the core as drawn now.

| Other net | gate_p before | gate_p after | gate_n before | gate_n after |
|---|---|---|---|---|
| vss | 38.2 fF | 18.7 fF | 39.3 fF | 18.8 fF |
| own source (s_p, s_n) | 15.4 fF | 5.4 fF | 15.9 fF | 5.2 fF |
| own drain (d_p, d_n) | 6.3 fF | 4.7 fF | 6.0 fF | 4.7 fF |
| coil side (g_p, g_n) | 5.5 fF | 3.1 fF | 5.5 fF | 3.1 fF |
| other gate | 4.3 fF | 2.1 fF | 4.3 fF | 2.1 fF |
| other source | 1.7 fF | 0.4 fF | 4.3 fF | 0.4 fF |
| vdd, vcas, others | 0.5 fF | 0.3 fF | 1.8 fF | 0.4 fF |
| total | 71.8 fF | 34.6 fF | 77.2 fF | 34.7 fF |

On the coil side, g_p went from 31.0 to 23.1 fF (24.2 to 19.6 fF of it to vss) and g_n from 30.5 to
23.9 fF. The d nodes carry 94 and 92 fF of wiring with M3 on them, against 112 fF for M1 and M2
alone before. gain_control's nets reach gate_n with 0.15 fF in all (gain_low, park and steer_gate)
and g_n with 0.6 fF, mostly gain_low's pin lead past Cc_n. doc/notes/gate_wiring.md splits gate_p
and g_p by piece.

Most of what is left is the devices themselves. One M1 column in the row gives its gate about
2.5 fF to vss, 1.3 fF to its source, 1.2 fF to its drain and 0.35 fF to each neighbouring gate,
about 22 fF a side, and each Cc gives about 8.5 fF (5 fF from its top plate's fringe past the bottom
plate, 3 fF to g). What was cut, and by how much a side:

- M1 is drawn without its Metal1 gate ring (`gat_ring=No`), which took 10 fF, and without side
  guard ring segments (`guard_ring=Top+Bottom`), which took another 3 fF. The gate connection takes the left gate bar, and the right bar
  is fed through the fingers' poly, so each finger's gate resistance is fed from one end. The
  extraction carries no wiring resistance, and the RF model's own gate resistance is unchanged.
- Strips reach the bars through Metal2 pads under the bars instead of whole Metal2 strips
  (`Met2Cont=No`), which nearly halved the drain-source coupling of every active device (9.8 to
  5.3 fF for one M1 column).
- The gate buses are Metal5, 1 um wide, just below the row, and the source buses sit high over M1.
  TopMetal1 couples strongly sideways: two TopMetal1 lines 32 um long and 3.6 um apart share
  1.3 fF, and Magic finds nothing beyond about 9 um.
- The vdd band first ran past Cc_n on its way to the decoupling and gave gate_n 2.6 fF to vdd. It
  now climbs the row's left side to the vdd bar.
- The source leads neck to 2 um across the gate buses and keep 9 um from the Cc top plates. The
  feed resistors have their gate ends on the gate buses; the resistor bodies carry no extracted
  wiring.

## Failures while drawing

### vcas bus short of the last column

LVS split M2a's gate in the last active column from vcas, because the vcas bus ended one column
early. The shared gate buses now run from the first to the last active column's gate ring.

### Overlapping TopVia1 arrays

DRC reported TV1.a and TV1.b on the out_p bus: Rload's Metal5 drop landed on the out_p stack of
the column below it, and the two TopVia1 arrays merged into vias of odd sizes. Rload moved off the
stack.

### TopVia1 at the ends of buses

TV1.d flagged TopVia1 with less than 0.42 um of TopMetal1 around it where a gate bus, the vdd band or
Rload's strap ended at a via. The TopMetal1 now runs at least 0.42 um past every TopVia1.

### TopMetal1 tabs onto the small capacitors

A TopMetal1 tab that met the 26 um cmim's top plate over 0.5 um left a 0.5 um wide notch (TM1.a),
and the steer_gate tab stood 1.6 um from Ccas's top plate (TM1.b). The 26 um cmim's top plate is
inset 0.4 um, not the 0.47 um of the 40 um one. The tabs now run 2 um into their own plate and
1.7 um clear of the other.

### Vias on neighbouring tracks

In the channel of gain_control, a well tap's Metal3 pad on the vsw track stood 0.2 um from a gate
riser's pad on the park track (M3.b), and a drain tap 0.16 um from a gate riser (M2.b). The
devices and the well taps moved, so that taps on neighbouring tracks are at least 0.5 um apart.

### cascode_gate on vss

LVS found cascode_gate merged into vss: the Metal4 strap that ties the gate capacitors' bottom
plates to the right dummy column crossed the Metal4 of cascode_gate's stack. The strap moved up by
0.86 um.

### Source bus outside its bars

With s_n's bus moved to the top of M1, it reached 0.04 um past the last source strip. The script
stacks a bar only onto the buses that lie within it, so the n-side sources floated and LVS failed.
The bus ends inside the bar.

### vdd band against the raised Cc_p

Raising Cc_p by 1.5 um put its MIM 0.2 um from the vdd band (MIM.e) and its top plate 1.2 um from it
(TM1.b). Cc_p went back down by 1 um and the band starts 0.5 um higher.

### Via arrays that fit exactly

Boxes cut to exactly one via (a 1.9 um TopMetal1 pad for TopVia2, a 0.84 um box for TopVia1) raised
"no room for" errors in the script, because rounding made the fit fall short. Such boxes keep
0.02 um of slack.

### Via4 outside its Metal5 tab

DRC reported M5.c1 at the cascode gate filter capacitor. The Via4 array was placed by the Metal4
route's outline, which reached 1.2 um below the Metal5 tab. The array is now placed inside the tab
with 0.1 um to spare.

### TopMetal1 straps over 30 um wide

The decoupling capacitors' top plates were first joined to the vdd bar by 39 um wide TopMetal1
columns, which need slits (Slt.c.TM1). Each column is now two 12 um straps.

### vdd bar on the vss ring

Extending the vdd bar on TopMetal1 to the inner edge of the vss ring made the two one shape. DRC
does not flag two nets merged, but the extraction did, as a short from vdd to vss. The bar now stops
2 um inside the ring.

### Capacitor plates the wrong way round

LVS compares a MIM's top plate first. Ccas and Ctune were drawn with their plates the other way
round from the schematic, and the Cc top plates were later moved onto the gate nets (the bottom
plate's capacitance to the substrate then loads the coil side, where the match absorbs it). Each
time the schematic's terminal order was changed to follow the drawing.

### Park reservoir's gate line short of its capacitors

`bank()` first drew each row's gate line from its first capacitor to the feed point. The park
reservoir's feed, Rpark's end, lies left of its first capacitor, so the line covered neither
capacitor, and the extraction gave each park capacitor a gate net of its own. The line now spans
both the feed and the whole row.

### Switch risers on top of each other

The NOR's NMOS first stood below the channel at the same x as its PMOS above it. The gate riser of
the pd NMOS, rising to the top track, overlapped the drain riser of the gain_low PMOS on its way
down to gain_low_b, and the gate riser of that PMOS came within 0.02 um of an NMOS drain riser.
LVS found pd, gain_low, gain_low_b, both switched gates and vss as one net. The small NMOS now
stand right of both wells, and Mpark, the only NMOS under a well, has risers that end below every
PMOS riser.
