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

The Before column comes from this run:

| Item | Value |
|---|---|
| GDS | build/gds/lna_core.gds, `make layout` at e06958b (layout/lna_core.py is unchanged up to f3005fa) |
| Command | `python3 layout/gate_wiring.py build/gds/lna_core.gds` |
| Tools | Magic 8.3 revision 629, IHP SG13G2 kit under /opt/pdk |

The whole run gives the same capacitance on gate_p and g_p, net by net, as
build/extracted/lna_core.spice from `signoff extract signoff/lna_core.toml lna_core` at the same
commit: 71.85 fF on gate_p and 30.97 fF on g_p. The pieces add up to 72.04 fF and 31.19 fF, 0.3%
and 0.7% more, from the fringe that the cut edges add.

## gate_p by piece

| Piece of gate_p | Before | After |
|---|---|---|
| PCell gate poly (bars and finger ends, 8 PCells) | 12.19 | |
| PCell Metal1 gate ring (8 PCells) | 29.84 | |
| gate leads, Metal2 and Metal3 | 4.38 | |
| gate bus along the row, Metal4 | 7.45 | |
| gate bus along the row, Metal5 | 4.48 | |
| gate bus under the vss strap | 0.67 | |
| gate bus from the Cc tab | 1.07 | |
| link from the tab to Cc | 0.67 | |
| Cc top plate | 9.81 | |
| rppd gate feed | 1.46 | |
| whole net | 71.85 | |
| to vss | 38.21 | |
| to s_p | 15.40 | |
| to d_p | 6.27 | |
| to g_p, across Cc | 5.46 | |
| to gate_n | 4.28 | |
| to s_n | 1.69 | |
| to other nets | 0.53 | |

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

No piece of gate_p runs over the vss ring itself. The nearest is the gate bus where the TopMetal1
strap from the row's guard ring to the ring crosses it, 0.67 fF.

## g_p by piece

| Piece of g_p | vss | gate_p | vcas | other | Before, total | After, total |
|---|---|---|---|---|---|---|
| Cc bottom plate | 17.72 | 3.40 | 1.23 | 0.06 | 22.41 | |
| lead from the plate | 3.97 | 2.06 | 0.00 | 0.00 | 6.03 | |
| lead over the vss ring | 2.75 | 0.00 | 0.00 | 0.00 | 2.75 | |
| whole net | 24.22 | 5.46 | 1.23 | 0.06 | 30.97 | |

## Where cutting pays

The PCells' own gate wiring holds 42 fF of the 72 fF. The rfnmos PCell draws a Metal1 gate ring
around its fingers, 0.18 um from the ends of the source and drain strips and 0.36 um inside the
guard ring, and that ring alone carries 29.8 fF, of which 10.4 fF is to s_p and 4.8 fF to d_p. The
poly bars that join the fingers add 12.2 fF, mostly to the substrate. No change to the routing
reaches this share. It is set by how the fingers are grouped into PCells and by the PCell's own
drawing (its gat_ring option has not been tried). A whole net of 35 fF or less therefore needs the
PCells' share to come down, because routing cuts alone stop above 42 fF.

The routing that layout/lna_core.py draws holds the other 30 fF:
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
