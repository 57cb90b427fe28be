# Gate-net wiring capacitance

Each gate net of the released core carries about 72 fF of wiring capacitance in its extraction, and
most of it shunts the gate, which is why the input behaves as wT_eff = 84 Grad/s at tt against
M1's 155 Grad/s. This note splits that wiring by where it sits, on gate_p and on g_p (the coil
side of Cc), so that a redrawn core can be compared with the released one piece by piece. Every
figure is in fF per side, from Magic's capacitance extraction of the drawn layout. Nothing was
simulated for it.

## Method

`layout/gate_wiring.py` flattens the GDS as signoff does and extracts it twice with Magic, with the
kit's magicrc and the extraction commands that `signoff extract` writes. The first run keeps every
net whole. In the second run each piece of a split net carries its own label, and the vias between
pieces are removed (or a 10 nm gap is cleared where one metal runs on), so Magic reports each piece
as a node of its own. Capacitance between two pieces of the same net lies inside that net and is
left out, as it is in the whole run. The pieces, their label points and the cuts are one table at
the top of the script, and the script says how to move them to a new drawing.

The two columns come from these runs:

| Item | Before | After |
|---|---|---|
| GDS | build/gds/lna_core.gds, `make layout` at e06958b (layout/lna_core.py is unchanged up to f3005fa) | build/gds/lna_core.gds, `make layout` at 71852a4 (the 48/80/80 cascode and the NOR in gain_control) |
| Command | `python3 layout/gate_wiring.py build/gds/lna_core.gds`, with the tables of e06958b | `python3 layout/gate_wiring.py build/gds/lna_core.gds`, with the tables as committed |
| Tools | Magic 8.3 revision 629, IHP SG13G2 kit under /opt/pdk | the same |

The script's tables now fit the redrawn core only, so the Before column stays as recorded. In each
run the whole net gives the same capacitance on gate_p and g_p, net by net, as
build/extracted/lna_core.spice from `signoff extract signoff/lna_core.toml lna_core` at the same
commit: 71.85 fF and 30.97 fF before, 34.64 fF and 23.06 fF after. The pieces add up to 72.04 fF
and 31.19 fF before, 34.69 fF and 23.12 fF after, from the fringe that the cut edges add. gate_n
reads 34.69 fF whole after the redraw, and is not split.

The pieces differ between the two drawings. M1 has no Metal1 gate ring any more, only the Metal1
that the PCell draws on its two poly bars. Each lead now drops from the left bar straight onto a
Metal5 gate bus just below the row, so the Metal4 bus and the run under the vss strap are gone, and
a short TopMetal1 tab takes the bus onto Cc's top plate.

## gate_p by piece

| Piece of gate_p | Before | After |
|---|---|---|
| PCell gate poly, fingers and bars (8 PCells before, 4 after) | 12.19 | 11.86 |
| PCell Metal1: gate ring before, Metal1 on the two gate bars after | 29.84 | 10.07 |
| gate leads (Metal2 and Metal3 before, Metal2 to Metal4 after) | 4.38 | 1.19 |
| gate bus along the row, Metal4 | 7.45 | none |
| gate bus along the row, Metal5 | 4.48 | 2.41 |
| gate bus under the vss strap | 0.67 | none |
| gate bus from the row to the Cc tab | 1.07 | 0.28 |
| link or tab onto Cc | 0.67 | 0.39 |
| Cc top plate | 9.81 | 8.16 |
| rppd gate feed | 1.46 | 0.33 |
| whole net | 71.85 | 34.64 |
| to vss | 38.21 | 18.72 |
| to s_p | 15.40 | 5.43 |
| to d_p | 6.27 | 4.69 |
| to g_p, across Cc | 5.46 | 3.05 |
| to gate_n | 4.28 | 2.08 |
| to s_n | 1.69 | 0.42 |
| to other nets | 0.53 | 0.26 |

The released core by piece and net:

| Piece of gate_p | vss | s_p | d_p | g_p | gate_n | s_n | other | total |
|---|---|---|---|---|---|---|---|---|
| PCell gate poly | 8.97 | 1.37 | 1.35 | 0.00 | 0.45 | 0.01 | 0.05 | 12.19 |
| PCell Metal1 gate ring | 14.47 | 10.41 | 4.78 | 0.00 | 0.02 | 0.08 | 0.07 | 29.84 |
| gate leads, Metal2 and Metal3 | 1.77 | 2.21 | 0.00 | 0.00 | 0.32 | 0.08 | 0.00 | 4.38 |
| gate bus along the row, Metal4 | 3.07 | 1.04 | 0.07 | 0.00 | 1.89 | 1.30 | 0.07 | 7.45 |
| gate bus along the row, Metal5 | 2.15 | 0.36 | 0.07 | 0.00 | 1.60 | 0.23 | 0.08 | 4.48 |
| gate bus under the vss strap | 0.67 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.67 |
| gate bus from the Cc tab | 0.74 | 0.00 | 0.00 | 0.34 | 0.00 | 0.00 | 0.00 | 1.07 |
| link from the tab to Cc | 0.52 | 0.00 | 0.00 | 0.15 | 0.00 | 0.00 | 0.00 | 0.67 |
| Cc top plate | 4.79 | 0.00 | 0.00 | 4.82 | 0.00 | 0.00 | 0.19 | 9.81 |
| rppd gate feed | 1.25 | 0.00 | 0.00 | 0.15 | 0.00 | 0.00 | 0.06 | 1.46 |
| sum of the pieces | 38.41 | 15.40 | 6.26 | 5.46 | 4.28 | 1.69 | 0.52 | 72.04 |
| whole net | 38.21 | 15.40 | 6.27 | 5.46 | 4.28 | 1.69 | 0.53 | 71.85 |

The redrawn core by piece and net (s_n, 0.42 fF of the whole net, falls under other here, because
the script gives a net its own column only from 1 fF):

| Piece of gate_p | vss | s_p | d_p | g_p | gate_n | other | total |
|---|---|---|---|---|---|---|---|
| PCell gate poly, fingers and bars | 8.48 | 1.49 | 1.33 | 0.00 | 0.41 | 0.15 | 11.86 |
| PCell Metal1 on the gate bars | 2.03 | 3.64 | 3.32 | 0.00 | 0.92 | 0.15 | 10.07 |
| gate leads, Metal2 to Metal4 | 1.04 | 0.02 | 0.00 | 0.00 | 0.13 | 0.01 | 1.19 |
| gate bus along the row, Metal5 | 1.35 | 0.21 | 0.04 | 0.00 | 0.61 | 0.19 | 2.41 |
| gate bus from the row to the Cc tab | 0.18 | 0.00 | 0.00 | 0.09 | 0.00 | 0.01 | 0.28 |
| TopMetal1 tab onto Cc | 0.23 | 0.00 | 0.00 | 0.14 | 0.00 | 0.02 | 0.39 |
| Cc top plate | 5.20 | 0.06 | 0.00 | 2.81 | 0.00 | 0.09 | 8.16 |
| rppd gate feed | 0.26 | 0.00 | 0.00 | 0.02 | 0.00 | 0.05 | 0.33 |
| sum of the pieces | 18.77 | 5.43 | 4.69 | 3.05 | 2.08 | 0.68 | 34.69 |
| whole net | 18.72 | 5.43 | 4.69 | 3.05 | 2.08 | 0.68 | 34.64 |

No piece of gate_p runs over the vss ring itself. Before the redraw the nearest was the gate bus
where the TopMetal1 strap from the row's guard ring to the ring crossed it, 0.67 fF. After it, no
strap crosses the bus.

## g_p by piece

| Piece of g_p | vss | gate_p | vcas | other | Before, total | After, total |
|---|---|---|---|---|---|---|
| Cc bottom plate | 17.72 | 3.40 | 1.23 | 0.06 | 22.41 | 19.91 |
| lead from the plate, inside the ring | 3.97 | 2.06 | 0.00 | 0.00 | 6.03 | 1.78 |
| lead over the vss ring | 2.75 | 0.00 | 0.00 | 0.00 | 2.75 | 1.43 |
| whole net | 24.22 | 5.46 | 1.23 | 0.06 | 30.97 | 23.06 |

The columns by net are the released core's. After the redraw the connection from the plate is the TopVia
stack at the plate's lower edge, its TopMetal1 pad and the TopMetal2 pin lead down to the ring's
inner edge, and the split by net is:

| Piece of g_p, after | vss | gate_p | other | total |
|---|---|---|---|---|
| Cc bottom plate | 16.82 | 2.71 | 0.38 | 19.91 |
| lead from the plate, inside the ring | 1.44 | 0.34 | 0.00 | 1.78 |
| lead over the vss ring | 1.43 | 0.00 | 0.00 | 1.43 |
| sum of the pieces | 19.68 | 3.05 | 0.38 | 23.12 |
| whole net | 19.62 | 3.05 | 0.38 | 23.06 |

## Where cutting paid in the released core

The PCells' own gate wiring held 42 fF of the 72 fF. The rfnmos PCell draws a Metal1 gate ring
around its fingers, 0.18 um from the ends of the source and drain strips and 0.36 um inside the
guard ring, and that ring alone carried 29.8 fF, of which 10.4 fF was to s_p and 4.8 fF to d_p. The
poly bars that join the fingers added 12.2 fF, mostly to the substrate. No change to the routing
reaches this share. It is set by how the fingers are grouped into PCells and by the PCell's own
drawing (its gat_ring option, which the redraw turned off for M1). A whole net of 35 fF or less
therefore needed the PCells' share to come down, because routing cuts alone stop above 42 fF.

The routing that layout/lna_core.py drew held the other 30 fF:
- The gate bus along the row, 11.9 fF on Metal4 and Metal5 together, with 3.5 fF of it to gate_n.
  It runs 11 um past the last p lead, to the end of the row. Its Metal5 holds 4.5 fF, but the
  coil models count both metals in parallel for the bus's resistance.
- The Cc top plate, 9.8 fF. Half of it (4.8 fF) is to g_p, across Cc, where it only adds to
  2.4 pF and costs the gate nothing. The other half is the plate's fringe to vss.
- The gate leads, 4.4 fF, half of it to s_p where each lead runs beside its column's source bar.
- The tab, link and rppd feed, 3.2 fF together, and the run under the vss strap, 0.7 fF. These are
  too small to be worth a change of their own.

Capacitance to vss shunts the gate. Capacitance to d_p is doubled by the Miller effect, since the
gain from the gate to d_p is about -1, and to gate_n it counts twice in differential mode. To s_p
it stands beside Cgs. On the coil side, the 24 fF of g_p to vss sits mostly under the Cc bottom
plate (17.7 fF), where the match absorbs it, and 2.75 fF is where the pin lead crosses the vss
ring.

## After the redraw

The redraw took each gate net from 72 to 35 fF, and the PCells now hold 21.9 fF of it: 11.9 fF in
the poly fingers and bars, much as before, and 10.1 fF in the Metal1 on the two bars, against
29.8 fF for the gate ring. That Metal1 runs along the ends of every source and drain strip,
0.23 um away, so it carries most of what is left to s_p (3.6 fF) and d_p (3.3 fF). Cc's top plate
holds 8.2 fF, of which 2.8 fF is across Cc to g_p. Everything the script routes (leads, bus, tab
and feed) comes to 4.6 fF, so a further cut has to come from the PCells or from Cc's plate, not
from the routing.
