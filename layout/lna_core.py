"""lna_core layout"""

import os
import pathlib
import sys

KLAYOUT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
sys.path[:0] = [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = pathlib.Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "gds" / "lna_core.gds"

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Via size, space, lower and upper metal enclosure
VIAS = {
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}
VIA_BETWEEN = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# Input pair geometry
# One rfnmos of w = 16 um, ng = 8 is 4.28 x 6.96 um; neighbours share one guard ring segment.
PITCH_X = 3.90
PITCH_Y = 6.58
STRIP_Y0 = 1.30
STRIP_PITCH = 0.52
STRIP_HEIGHT = 0.20
LEFT_BAR = (1.30, 2.01)
RIGHT_BAR = (2.33, 3.04)
GATE_LEAD = (0.71, 1.01)


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.runs = []

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.index[layer]).insert(box)
        return box

    def pcell(self, name, x, y, mirror=False, rotation=0, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        trans = pya.DCplxTrans(1.0, rotation, mirror, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        return cell.dbbox().transformed(trans)

    def vias(self, via, x1, y1, x2, y2, margin=None):
        size, space, lower, upper = VIAS[via]
        margin = max(lower, upper) if margin is None else margin
        x1, x2 = min(x1, x2) + margin, max(x1, x2) - margin
        y1, y2 = min(y1, y2) + margin, max(y1, y2) - margin
        columns = int((x2 - x1 + space) // (size + space))
        rows = int((y2 - y1 + space) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {via} in {x1:.3f},{y1:.3f} to {x2:.3f},{y2:.3f}")
        x0 = x1 + (x2 - x1 - columns * size - (columns - 1) * space) / 2
        y0 = y1 + (y2 - y1 - rows * size - (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x = round(x0 + i * (size + space), 3)
                y = round(y0 + j * (size + space), 3)
                self.box(via, x, y, x + size, y + size)

    def stack(self, bottom, top, x1, y1, x2, y2, onto_bus=False):
        """Metal on every level from bottom to top over the box, with vias between.

        With onto_bus the top metal is a wider bus drawn elsewhere, so the last via keeps
        only its lower enclosure inside the box.
        """
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last + (0 if onto_bus else 1)):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            via = VIA_BETWEEN[level]
            margin = VIAS[via][2] if onto_bus and level == last - 1 else None
            self.vias(via, x1, y1, x2, y2, margin)

    def label(self, layer, text, x1, y1, x2, y2):
        number = LAYERS[layer][0]
        pin = self.layout.layer(number, 2)
        name = self.layout.layer(number, 25)
        self.top.shapes(pin).insert(pya.DBox(x1, y1, x2, y2))
        self.top.shapes(name).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def run(self, net, metal, length, width):
        self.runs.append((net, metal, length, width))
        print(f"run {net}: {metal}, {length:.2f} um long, {width:.2f} um wide")


# Input pair and cascodes

def strip_y(k):
    return STRIP_Y0 + k * STRIP_PITCH


def strip_vias(drawing, x0, y0, bar, strips):
    for k in strips:
        y = strip_y(k) + y0
        drawing.vias("Via2", x0 + bar[0], y - 0.05, x0 + bar[1], y + STRIP_HEIGHT + 0.05)


def rf_rows(drawing, order, x_origin, y_origin, buses):
    """Dummy, the stacks in order, dummy; returns the row's box."""
    columns = ["dummy"] + list(order) + ["dummy"]
    device = dict(w="16u", ws="2u", l="0.13u", ng=8)
    even, odd = range(0, 9, 2), range(1, 9, 2)
    for c, side in enumerate(columns):
        x0 = x_origin + c * PITCH_X
        lower = drawing.pcell("rfnmos", x0, y_origin, **device)
        upper = drawing.pcell("rfnmos", x0, y_origin + PITCH_Y, **device)
        if side == "dummy":
            # Tie every terminal to the guard ring
            drawing.box("Metal3", x0 + LEFT_BAR[0], y_origin + 0.03, x0 + RIGHT_BAR[1], upper.top - 1.0)
            strip_vias(drawing, x0, y_origin, (LEFT_BAR[0], RIGHT_BAR[1]), range(9))
            strip_vias(drawing, x0, y_origin + PITCH_Y, (LEFT_BAR[0], RIGHT_BAR[1]), range(9))
            drawing.box("Metal2", x0 + LEFT_BAR[0], y_origin + 0.03, x0 + RIGHT_BAR[1], y_origin + 0.35)
            drawing.vias("Via1", x0 + LEFT_BAR[0], y_origin + 0.03, x0 + RIGHT_BAR[1], y_origin + 0.35)
            drawing.vias("Via2", x0 + LEFT_BAR[0], y_origin + 0.03, x0 + RIGHT_BAR[1], y_origin + 0.35)
            for y in (y_origin, y_origin + PITCH_Y):
                drawing.box("Metal1", x0 + 0.30, y + 3.2, x0 + 0.76, y + 3.7)
            continue
        gate_bus, drain_bus, source_bus, out_bus = buses[side]

        # M1 source bar down to its source bus
        drawing.box("Metal3", x0 + LEFT_BAR[0], source_bus[0], x0 + LEFT_BAR[1], y_origin + strip_y(8) + 0.25)
        strip_vias(drawing, x0, y_origin, LEFT_BAR, even)
        drawing.stack("Metal3", "TopMetal1", x0 + LEFT_BAR[0], source_bus[0] + 0.42,
                      x0 + LEFT_BAR[1], source_bus[1] - 0.42, onto_bus=True)

        # M1 drain and M2 source on one bar
        drawing.box("Metal3", x0 + RIGHT_BAR[0], y_origin + strip_y(1) - 0.05,
                    x0 + RIGHT_BAR[1], y_origin + PITCH_Y + strip_y(8) + 0.25)
        strip_vias(drawing, x0, y_origin, RIGHT_BAR, odd)
        strip_vias(drawing, x0, y_origin + PITCH_Y, RIGHT_BAR, even)
        drawing.stack("Metal3", "Metal4", x0 + RIGHT_BAR[0], drain_bus[0], x0 + RIGHT_BAR[1], drain_bus[1])

        # M2 drain bar up to its output bus
        drawing.box("Metal3", x0 + LEFT_BAR[0], y_origin + PITCH_Y + strip_y(1) - 0.05,
                    x0 + LEFT_BAR[1], out_bus[1])
        strip_vias(drawing, x0, y_origin + PITCH_Y, LEFT_BAR, odd)
        drawing.stack("Metal3", "TopMetal1", x0 + LEFT_BAR[0], out_bus[0] + 0.42, x0 + LEFT_BAR[1],
                      out_bus[1] - 0.42, onto_bus=True)

        # M1 gate down to its gate bus
        drawing.box("Metal2", x0 + GATE_LEAD[0], gate_bus[0], x0 + GATE_LEAD[1], y_origin + 1.01)
        drawing.vias("Via1", x0 + GATE_LEAD[0], y_origin + 0.71, x0 + GATE_LEAD[1], y_origin + 1.01)
        drawing.stack("Metal2", "Metal4", x0 + GATE_LEAD[0] - 0.05, gate_bus[0], x0 + GATE_LEAD[1] + 0.05, gate_bus[1])

        # M2 gate up to the cascode bias bus
        vcas = buses["vcas"]
        top = y_origin + PITCH_Y
        drawing.box("Metal2", x0 + GATE_LEAD[0], top + 5.95, x0 + GATE_LEAD[1], vcas[1])
        drawing.vias("Via1", x0 + GATE_LEAD[0], top + 5.95, x0 + GATE_LEAD[1], top + 6.25)
        drawing.stack("Metal2", "Metal4", x0 + GATE_LEAD[0] - 0.05, vcas[0], x0 + GATE_LEAD[1] + 0.05, vcas[1])
    width = (len(columns) - 1) * PITCH_X + 4.28
    return pya.DBox(x_origin, y_origin, x_origin + width, y_origin + PITCH_Y + 6.96)


# Passives

def resistor(drawing, x, y, w, l, bottom_stack, top_stack):
    """Vertical rppd at (x, y) with each end contact stacked from Metal1 up to the metal named."""
    drawing.pcell("rppd", x, y, w=f"{w}u", l=f"{l}u", b=0)
    ends = {"bottom": (y - 0.43, y - 0.13), "top": (y + l + 0.13, y + l + 0.43)}
    for end, metal in (("bottom", bottom_stack), ("top", top_stack)):
        if metal is None:
            continue
        y1, y2 = ends[end]
        drawing.vias("Via1", x + 0.02, y1 - 0.05, x + w - 0.02, y2 + 0.05, margin=0.0)
        pad = (y1 - 0.35, y2 + 0.35) if end == "top" else (y1 - 0.35, y2 + 0.35)
        drawing.stack("Metal2", metal, x + 0.02, pad[0], x + w - 0.02, pad[1])
    return ends


# Bias blocks

def bias_blocks(drawing):
    """Draw gm_reference and bias_mirror, less the two gate feeds, in x -56 to -6 and y 62 to 101."""

    def pad(layer, x, y, width=0.3, height=0.3):
        drawing.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def via(x, y, lower, upper):
        """Drop vias from one metal up to another at one point, with pads on the way."""
        for level in range(METALS.index(lower), METALS.index(upper)):
            metal = METALS[level]
            pad(metal, x, y, 0.3, 0.3 if level == METALS.index(lower) else 0.5)
            drawing.box(VIA_BETWEEN[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        pad(upper, x, y, 0.3, 0.5)

    def mos(kind, x, y, gate="below", contacts=None, **params):
        """Place a device with its Activ corner at (x, y) and join its gates with a poly bar.

        The kit's nmos and pmos draw no gate contact, so the bar and its contacts are drawn here.
        Returns the strip centres, the strips' vertical span and the centre of the first gate contact.
        """
        cell = drawing.layout.create_cell(kind, "SG13_dev", {k: str(v) for k, v in params.items()})
        drawing.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        strips, gates = set(), set()
        for layer, found in (("Metal1", strips), ("GatPoly", gates)):
            shapes = cell.begin_shapes_rec(drawing.index[layer])
            while not shapes.at_end():
                box = shapes.shape().dbbox().transformed(shapes.dtrans())
                found.add((round(box.left, 3), round(box.right, 3), round(box.bottom, 3), round(box.top, 3)))
                shapes.next()
        columns = sorted({(left + right) / 2 for left, right, _, _ in strips})
        span = (min(b for _, _, b, _ in strips) + y, max(t for _, _, _, t in strips) + y)
        fingers = sorted({(left, right) for left, right, _, _ in gates})
        edge = min(b for _, _, b, _ in gates) if gate == "below" else max(t for _, _, _, t in gates)
        sign = -1 if gate == "below" else 1
        bar = sorted((y + edge, y + edge + sign * 0.42))
        drawing.box("GatPoly", x + fingers[0][0] - 0.1, bar[0], x + fingers[-1][1] + 0.1, bar[1])
        centres = contacts or [(left + right) / 2 for left, right in fingers]
        contact = y + edge + sign * 0.25
        for centre in centres:
            drawing.box("Cont", x + centre - 0.08, contact - 0.08, x + centre + 0.08, contact + 0.08)
        row = (contact - 0.13, contact + 0.13)
        drawing.box("Metal1", x + centres[0] - 0.13, row[0], x + centres[-1] + 0.13, row[1])
        return [x + c for c in columns], span, (x + centres[0], contact)

    # Place the filter capacitor over the mirrors, bottom plate on vss
    drawing.pcell("cmim", -36.7, 65.6, w="30u", l="30u")

    # Strap vss from the bottom plate onto the left ring
    drawing.box("Metal5", -59.9, 62.2, -36.5, 65.6)
    drawing.vias("TopVia1", -60.0, 62.2, -56.0, 65.6, margin=0.42)

    # Extend the vdd bar towards the ring and stack vdd onto it
    # The bar stops 2 um short of the vss ring at x = -56, since a bar drawn up to the ring shorts them.
    drawing.box("TopMetal1", -54.0, 104.0, -4.0, 110.0)
    drawing.stack("Metal3", "TopMetal1", -35.0, 104.4, -32.6, 106.6, onto_bus=True)

    # Interleave the PMOS mirrors
    # Twelve 20 um units in two rows put the reference diode (D), its copy (C) and the replica
    # mirror (M) on one centroid. Each row's buses run over the fingers to Metal3 columns at the ends.
    rails = {"vdd": (-34.0, -33.6), "pbias": (-34.8, -34.4), "ndiode": (-35.6, -35.2)}
    right = {"top": (-11.0, -10.6), "vdd": (-10.3, -9.9)}
    nets = {"D": "pbias", "C": "ndiode", "M": "top"}
    bus_ends = {"vdd": (-34.0, -9.9), "pbias": (-34.8, -11.4), "ndiode": (-35.6, -11.4), "top": (-33.2, -10.6)}
    for row_y, order in ((68.6, "MMDCMM"), (81.0, "MMCDMM")):
        bus_y = {"vdd": row_y + 1.2, "pbias": row_y + 2.4, "ndiode": row_y + 3.6, "top": row_y + 4.8}
        for net, (x1, x2) in bus_ends.items():
            drawing.box("Metal2", x1, bus_y[net] - 0.2, x2, bus_y[net] + 0.2)
            for column in (rails.get(net), right.get(net)):
                if column:
                    via((column[0] + column[1]) / 2, bus_y[net], "Metal2", "Metal3")
        for k, unit in enumerate(order):
            strips, _, _ = mos("pmos", -33.0 + 3.66 * k, row_y, w="20u", l="1u", ng=2)
            for strip, net in zip(strips, ("vdd", nets[unit], "vdd")):
                via(strip, bus_y[net], "Metal1", "Metal2")
        drawing.box("pSD", -33.18, row_y - 0.3, -11.46, row_y + 10.3)
        drawing.box("Metal1", -34.85, row_y - 0.56, -11.8, row_y - 0.30)
        via(-34.6, row_y - 0.43, "Metal1", "Metal3")

    # Tap the well above each row, so every P+ area lies within 20 um of a tap (LU.a)
    drawing.pcell("ntap1", -33.0, 79.1, w="21.36u", l="1u")
    drawing.box("Metal1", -34.0, 79.3, -32.7, 79.9)
    via(-33.8, 79.6, "Metal1", "Metal3")
    drawing.pcell("ntap1", -33.0, 91.6, w="21.36u", l="1u")
    drawing.box("Metal2", -34.0, 91.95, -32.4, 92.25)
    via(-32.6, 92.1, "Metal1", "Metal2")
    via(-33.8, 92.1, "Metal2", "Metal3")
    drawing.box("NWell", -33.62, 67.8, -11.02, 92.9)

    # Run the mirror columns
    for net, (x1, x2) in rails.items():
        drawing.box("Metal3", x1, 62.3 if net == "ndiode" else 65.8, x2, 104.4 if net == "vdd" else 84.8)
    for net, (x1, x2) in right.items():
        drawing.box("Metal3", x1, 68.92 if net == "top" else 69.6, x2, 86.0 if net == "top" else 82.4)

    # Interleave the 1:4 NMOS pair, diode unit in the middle
    pair_y = {"nsource": 64.0, "vss": 65.0, "pbias": 66.0, "ndiode": 67.0}
    pair_ends = {"nsource": (-52.1, -35.5), "vss": (-55.9, -42.2), "pbias": (-52.2, -34.4), "ndiode": (-45.6, -35.2)}
    for net, (x1, x2) in pair_ends.items():
        drawing.box("Metal2", x1, pair_y[net] - 0.2, x2, pair_y[net] + 0.2)
    via(-34.6, pair_y["pbias"], "Metal2", "Metal3")
    via(-35.4, pair_y["ndiode"], "Metal2", "Metal3")
    for k, unit in enumerate("WWDWW"):
        strips, _, _ = mos("nmos", -52.2 + 3.4 * k, 63.0, w="10u", l="1u", ng=2)
        source, drain = ("nsource", "pbias") if unit == "W" else ("vss", "ndiode")
        for strip, net in zip(strips, (source, drain, source)):
            via(strip, pair_y[net], "Metal1", "Metal2")
    drawing.box("Metal1", -52.2, 62.44, -35.15, 62.7)
    via(-35.4, 62.57, "Metal1", "Metal3")

    # Tie the pair's substrate and vss up to the strap
    drawing.pcell("ptap1", -53.6, 63.0, w="1u", l="5u")
    via(-53.1, pair_y["vss"], "Metal1", "Metal2")
    drawing.stack("Metal2", "Metal5", -55.9, 63.9, -54.9, 65.2)

    # Chain the degeneration resistor, rppd into two rsil
    drawing.pcell("rsil", -55.5, 69.8, w="0.5u", l="24.5u")
    drawing.pcell("rsil", -54.3, 69.8, w="0.5u", l="24.5u")
    drawing.pcell("rppd", -52.9, 70.6, w="2u", l="3.2u", b=0)
    drawing.box("Metal1", -55.48, 94.37, -53.82, 94.63)
    drawing.box("Metal1", -54.28, 69.47, -52.6, 70.47)
    via(-55.25, 69.6, "Metal1", "Metal2")
    drawing.box("Metal2", -55.38, 64.8, -55.12, 69.75)
    via(-51.8, 74.08, "Metal1", "Metal3")
    drawing.box("Metal3", -52.0, 63.85, -51.6, 74.23)
    via(-51.8, pair_y["nsource"], "Metal2", "Metal3")

    # Route the start-up and power-down devices through a channel of tracks between their rows
    tracks = {"vss": (77.2, "Metal3"), "ndiode": (77.9, "Metal3"), "kick": (78.6, "Metal3"),
              "pd_b": (79.3, "Metal3"), "pd": (80.0, "Metal4"), "vdd": (80.7, "Metal4"),
              "pbias": (81.4, "Metal4")}
    reach = {"vss": [-50.4], "ndiode": [-35.2], "pd": [-59.85, -9.3], "vdd": [-33.6], "pbias": [-34.4]}
    devices = [
        ("nmos", -48.3, 72.0, "below", dict(w="4u"), ("ndiode", "vss", "kick")),
        ("nmos", -46.7, 72.0, "below", dict(w="0.5u"), ("pd", "vss", "kick")),
        ("nmos", -45.1, 72.0, "below", dict(w="1u"), ("kick", "ndiode", "vdd")),
        ("nmos", -43.5, 72.0, "below", dict(w="1u"), ("pd", "vss", "ndiode")),
        ("nmos", -41.9, 72.0, "below", dict(w="0.5u"), ("pd", "vss", "pd_b")),
        ("pmos", -40.3, 82.6, "above", dict(w="1u"), ("pd", "vdd", "pd_b")),
        ("pmos", -38.7, 82.6, "above", dict(w="1u", l="0.5u"), ("pd_b", "vdd", "pbias")),
    ]
    for kind, x, y, side, params, (gate_net, source_net, drain_net) in devices:
        params = dict(dict(l="0.13u", ng=1), **params)
        strips, span, (gate_x, gate_y) = mos(kind, x, y, gate=side, **params)
        end = span[1] - 0.15 if side == "below" else span[0] + 0.15

        # Bring the gate to a riser beside the device
        via(gate_x, gate_y, "Metal1", "Metal2")
        drawing.box("Metal2", x - 0.55, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
        taps = [(x - 0.42, gate_y, gate_net)] + [(s, end, n) for s, n in zip(strips, (source_net, drain_net))]
        for tap_x, tap_y, net in taps:
            if tap_y != gate_y:
                via(tap_x, tap_y, "Metal1", "Metal2")
            drawing.box("Metal2", tap_x - 0.13, min(tap_y, tracks[net][0]) - 0.15,
                        tap_x + 0.13, max(tap_y, tracks[net][0]) + 0.15)
            via(tap_x, tracks[net][0], "Metal2", tracks[net][1])
            reach.setdefault(net, []).append(tap_x)

    # Tie the start-up pull-up's source up to its well tap
    strips, span, (gate_x, gate_y) = mos("pmos", -52.4, 86.0, gate="above", contacts=[1.0], w="0.15u", l="10u")
    drawing.box("Metal1", strips[0] - 0.2, span[0], strips[0] + 0.3, 87.7)
    via(gate_x, gate_y, "Metal1", "Metal2")
    drawing.box("Metal2", -52.95, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
    for tap_x, tap_y, net in ((-52.82, gate_y, "pd"), (strips[1], span[0] + 0.13, "kick"), (-46.0, 88.1, "vdd")):
        if tap_y != gate_y:
            via(tap_x, tap_y, "Metal1", "Metal2")
        drawing.box("Metal2", tap_x - 0.13, tracks[net][0] - 0.15, tap_x + 0.13, tap_y + 0.15)
        via(tap_x, tracks[net][0], "Metal2", tracks[net][1])
        reach[net].append(tap_x)
    drawing.pcell("ntap1", -52.4, 87.6, w="10.4u", l="1u")
    drawing.box("NWell", -53.0, 82.2, -37.1, 88.9)

    # Draw the tracks and drop vss to the pair's bus
    for net, xs in reach.items():
        y, metal = tracks[net]
        drawing.box(metal, min(xs) - 0.15, y - 0.2, max(xs) + 0.15, y + 0.2)
    drawing.box("Metal3", -50.4, 64.8, -50.0, 77.4)
    via(-50.2, pair_y["vss"], "Metal2", "Metal3")
    via(-34.6, tracks["pbias"][0], "Metal3", "Metal4")
    via(-33.8, tracks["vdd"][0], "Metal3", "Metal4")

    # Label pd where its track meets the core edge
    drawing.label("Metal4", "pd", -60.0, 79.8, -59.6, 80.2)

    # Clamp the filter output in power-down, beside a substrate tie
    drawing.pcell("ptap1", -7.9, 66.4, w="1.6u", l="1u")
    drawing.stack("Metal1", "Metal5", -7.7, 66.45, -6.8, 67.35)
    strips, _, (gate_x, gate_y) = mos("nmos", -9.0, 66.4, w="1u", l="0.13u", ng=1)
    drawing.box("Metal1", strips[1] - 0.08, 66.6, -7.6, 67.2)
    via(gate_x, gate_y, "Metal1", "Metal2")
    drawing.box("Metal2", -9.6, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
    via(-9.45, gate_y, "Metal2", "Metal4")
    drawing.box("Metal4", -9.6, gate_y - 0.15, -9.3, 80.2)
    via(strips[0], 67.25, "Metal1", "Metal2")
    drawing.box("Metal2", strips[0] - 0.13, 67.1, strips[0] + 0.13, 68.3)
    via(strips[0], 68.15, "Metal2", "Metal3")
    drawing.box("Metal3", strips[0] - 0.15, 68.0, -7.6, 68.3)
    drawing.box("Metal3", -8.0, 68.0, -7.6, 99.5)

    # Stack the replica and its cascode copy beside the mirrors
    replica = ((69.5, "top", ("vss", "mid")), (74.0, "vdd", ("mid", "top")))
    for y, gate_net, (source_net, drain_net) in replica:
        strips, _, (gate_x, gate_y) = mos("nmos", -9.3, y, w="8u", l="0.13u", ng=4)
        bus_y = {source_net: y + 0.4, drain_net: y + 1.6}
        for net, bus in bus_y.items():
            ends = {"vss": (-9.3, -7.0), "mid": (-9.3, -6.1), "top": (-11.0, -6.96)}[net]
            drawing.box("Metal2", ends[0], bus - 0.15, ends[1], bus + 0.15)
        for k, strip in enumerate(strips):
            via(strip, bus_y[(source_net, drain_net)[k % 2]], "Metal1", "Metal2")
        via(gate_x, gate_y, "Metal1", "Metal2")
        column = right[gate_net]
        drawing.box("Metal2", column[0], gate_y - 0.15, gate_x + 0.15, gate_y + 0.15)
        via((column[0] + column[1]) / 2, gate_y, "Metal2", "Metal3")
        if "mid" in bus_y:
            via(-6.3, bus_y["mid"], "Metal2", "Metal3")
        if "top" in bus_y:
            via(-10.8, bus_y["top"], "Metal2", "Metal3")
    drawing.box("Metal3", -6.5, 70.85, -6.1, 74.55)
    drawing.box("Metal2", -7.3, 67.1, -7.0, 70.05)


    # Run the filter resistor from top up to the filter output
    drawing.pcell("rppd", -8.05, 78.0, w="0.5u", l="9.5u", b=0)
    via(-7.8, 77.72, "Metal1", "Metal2")
    drawing.box("Metal2", -11.0, 77.57, -7.65, 77.87)
    via(-10.8, 77.72, "Metal2", "Metal3")
    via(-7.8, 87.78, "Metal1", "Metal3")

    # Bring the filter output from the top plate down to the Metal3 stub that the core continues
    drawing.box("TopMetal1", -9.6, 94.9, -7.2, 100.9)
    drawing.box("Metal5", -9.6, 97.0, -7.2, 100.9)
    drawing.vias("TopVia1", -9.6, 97.0, -7.2, 99.0, margin=0.42)
    drawing.stack("Metal3", "Metal5", -9.6, 99.3, -7.2, 100.7)
    drawing.box("Metal3", -8.0, 99.5, -6.0, 100.5)


def main():
    drawing = Drawing("lna_core")
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)

    # Pair row
    order = "pnnppnnpnppnnppn"
    buses = {
        "p": ((-1.8, -0.6), (7.5, 8.0), (-7.4, -4.4), (17.0, 20.0)),
        "n": ((-3.6, -2.4), (8.5, 9.0), (-12.1, -9.1), (21.7, 24.7)),
        "vcas": (14.6, 15.1),
    }
    row = rf_rows(drawing, order, 0.0, 0.0, buses)
    inner = (row.left + PITCH_X + 0.6, row.right - PITCH_X - 0.6)
    for side in "pn":
        gate, drain, source, out = buses[side]
        drawing.stack("Metal4", "Metal5", row.left, gate[0], row.right, gate[1])
        drawing.box("Metal4", inner[0], drain[0], inner[1], drain[1])
        drawing.box("TopMetal1", inner[0], source[0], inner[1], source[1])
        drawing.box("TopMetal1", inner[0], out[0], inner[1], out[1])
    drawing.box("Metal4", row.left, buses["vcas"][0], row.right, buses["vcas"][1])

    # Coupling capacitors beside the row
    bottom_edge = -16.0
    for side, x_mim, tab in (("p", row.left - 47.0, (row.left - 6.6, row.left - 3.8)),
                             ("n", row.right + 7.0, (row.right + 3.8, row.right + 6.6))):
        gate = buses[side][0]
        drawing.pcell("cmim", x_mim, -13.0, w="40u", l="40u")
        # Gate bus onto the bottom plate through a Metal5 tab
        reach = (tab[0], row.left) if side == "p" else (row.right, tab[1])
        drawing.stack("Metal4", "Metal5", reach[0], gate[0], reach[1], gate[1])
        drawing.box("Metal5", tab[0], gate[0] - 0.6, tab[1], gate[1] + 0.6)
        # Top plate down to the coil pin on TopMetal2
        x1, x2 = x_mim + 6.0, x_mim + 34.0
        drawing.vias("TopVia2", x1, -12.4, x2, -8.4)
        drawing.box("TopMetal2", x1, bottom_edge, x2, -8.4)
        drawing.label("TopMetal2", f"g_{side}", x1, bottom_edge, x2, bottom_edge + 2.0)

    # Source pins below the source buses
    centre = (row.left + row.right) / 2
    for side, x1 in (("p", centre - 10.0), ("n", centre + 4.0)):
        source = buses[side][2]
        drawing.vias("TopVia2", x1, source[0], x1 + 6.0, source[1])
        drawing.box("TopMetal2", x1, bottom_edge, x1 + 6.0, source[1])
        drawing.label("TopMetal2", f"s_{side}", x1, bottom_edge, x1 + 6.0, bottom_edge + 2.0)

    # Output pins above the output buses
    top_edge = 112.0
    for side, x1 in (("p", inner[0] + 1.5), ("n", inner[1] - 7.5)):
        out = buses[side][3]
        drawing.vias("TopVia2", x1, out[0], x1 + 6.0, out[1])
        drawing.box("TopMetal2", x1, out[0], x1 + 6.0, top_edge)
        drawing.label("TopMetal2", f"out_{side}", x1, top_edge - 2.0, x1 + 6.0, top_edge)

    # Tuning capacitor, top plate on out_n, bottom plate down to out_p in a column gap
    gap = 8 * PITCH_X
    drawing.pcell("cmim", gap - 1.6, 27.5, w="5u", l="5u")
    drawing.box("TopMetal1", gap - 1.6, buses["n"][3][1], gap + 3.4, 27.6)
    drawing.box("Metal5", gap + 2.6, buses["p"][3][0] + 0.2, gap + 4.6, 27.0)
    drawing.vias("TopVia1", gap + 2.6, buses["p"][3][0] + 0.2, gap + 4.6, buses["p"][3][1] - 0.2, margin=0.1)

    # Load resistor from out_p to out_n
    x_load = 10 * PITCH_X + 2.3
    resistor(drawing, x_load, 18.6, 2, 8, "Metal5", "Metal5")
    drawing.vias("TopVia1", x_load, 17.82, x_load + 2.0, 18.82, margin=0.1)
    drawing.box("TopMetal1", x_load - 0.5, buses["n"][3][1], x_load + 2.5, 27.9)
    drawing.vias("TopVia1", x_load, 26.38, x_load + 2.0, 27.38, margin=0.1)

    # Centre-tap feed, four rppd in parallel between comb straps
    comb_x, comb_rows = 12.0, (38.0, 41.0, 44.0, 47.0)
    for y in comb_rows:
        drawing.pcell("rppd", comb_x, y, w="40u", l="0.8u", b=0)
        for y1 in (y - 0.43, y + 0.93):
            drawing.box("Metal2", comb_x + 0.02, y1 - 0.05, comb_x + 39.98, y1 + 0.35)
            drawing.vias("Via1", comb_x + 0.02, y1 - 0.05, comb_x + 39.98, y1 + 0.35, margin=0.05)
    vdd_bus, ct_bus = (35.4, 36.4), (49.2, 50.2)
    drawing.box("Metal4", comb_x - 16.0, vdd_bus[0], comb_x + 40.0, vdd_bus[1])
    drawing.box("Metal4", comb_x, ct_bus[0], comb_x + 40.0, ct_bus[1])
    for k in range(10):
        ct_x, vdd_x = comb_x + 0.5 + 4.0 * k, comb_x + 2.5 + 4.0 * k
        drawing.box("Metal3", ct_x, comb_rows[0] - 0.6, ct_x + 1.0, ct_bus[1])
        drawing.box("Metal3", vdd_x, vdd_bus[0], vdd_x + 1.0, comb_rows[-1] + 1.4)
        for y in comb_rows:
            drawing.vias("Via2", ct_x, y - 0.48, ct_x + 1.0, y - 0.08)
            drawing.vias("Via2", vdd_x, y + 0.88, vdd_x + 1.0, y + 1.28)
        drawing.vias("Via3", ct_x, ct_bus[0], ct_x + 1.0, ct_bus[1])
        drawing.vias("Via3", vdd_x, vdd_bus[0], vdd_x + 1.0, vdd_bus[1])
    ct_pin = (comb_x + 15.0, comb_x + 21.0)
    drawing.stack("Metal4", "TopMetal2", ct_pin[0], ct_bus[0], ct_pin[1], ct_bus[0] + 4.0)
    drawing.box("TopMetal2", ct_pin[0], ct_bus[0], ct_pin[1], top_edge)
    drawing.label("TopMetal2", "ct", ct_pin[0], top_edge - 2.0, ct_pin[1], top_edge)

    # Supply: vss ring and vdd bar on TopMetal1
    core = pya.DBox(-60.0, -30.0, 214.0, 118.0)
    ring = 4.0
    for x1, y1, x2, y2 in ((core.left, core.bottom, core.right, core.bottom + ring),
                           (core.left, core.top - ring, core.right, core.top),
                           (core.left, core.bottom, core.left + ring, core.top),
                           (core.right - ring, core.bottom, core.right, core.top)):
        drawing.box("TopMetal1", x1, y1, x2, y2)
    drawing.label("TopMetal1", "vss", core.left, core.bottom, core.left + ring, core.bottom + ring)
    vdd_bar = (104.0, 110.0)
    drawing.box("TopMetal1", -4.0, vdd_bar[0], 207.53, vdd_bar[1])
    drawing.label("TopMetal1", "vdd", 100.0, vdd_bar[0], 104.0, vdd_bar[1])

    # Guard rings of the row to the ring, one strap on each side
    for x1, x2, ring_x in ((-4.0, -1.5, row.left + 0.35), (row.right + 1.5, row.right + 4.0, row.right - 0.35)):
        drawing.box("Metal1", min(x1, ring_x), 2.0, max(x2, ring_x), 11.0)
        drawing.stack("Metal1", "TopMetal1", x1, 2.0, x2, 11.0)
        drawing.box("TopMetal1", x1, core.bottom, x2, 11.0)

    # Comb supply up to the vdd bar
    drawing.stack("Metal4", "TopMetal1", -4.0, vdd_bus[0], -1.8, vdd_bus[0] + 2.6)
    drawing.box("TopMetal1", -4.0, vdd_bus[0], -1.8, vdd_bar[1])

    # Cascode gate filter: Rcas from vdd, Ccas to vss
    vcas = buses["vcas"]
    drawing.box("Metal4", -3.5, vcas[0], row.left, vcas[1])
    resistor(drawing, -3.5, 15.3, 1, 8, "Metal4", "Metal3")
    drawing.box("Metal3", -3.5, 23.08, -2.5, vdd_bus[1])
    drawing.vias("Via3", -3.5, vdd_bus[0], -2.5, vdd_bus[1])
    drawing.box("Metal4", -1.5, vcas[0], -0.5, 31.4)
    drawing.box("Metal4", -16.0, 28.4, -0.5, 31.4)
    drawing.pcell("cmim", -45.0, 30.0, w="30u", l="30u")
    drawing.box("Metal5", -14.8, 29.6, -10.0, 31.4)
    drawing.vias("Via4", -14.6, 28.4, -10.0, 31.4)
    drawing.box("TopMetal1", core.left, 36.0, -44.0, 40.0)

    # Decoupling: bottom plates on vss next to the ring, on damp in the inner column
    for x in (124.0, 168.0):
        for y in (-22.0, 22.0):
            drawing.pcell("cmim", x, y, w="40u", l="40u")
        drawing.box("TopMetal1", x + 0.47, -21.53, x + 39.53, vdd_bar[1])
        drawing.box("Metal5", x - 0.6, 17.0, x + 40.6, 23.0)
    drawing.box("Metal5", 208.0, -20.0, core.right - 0.5, 60.0)
    drawing.vias("TopVia1", core.right - ring, -20.0, core.right - 0.5, 60.0, margin=0.42)
    drawing.pcell("rppd", 140.0, -24.0, w="5u", l="0.5u", b=0)
    drawing.box("Metal2", 140.02, -24.48, 144.98, -24.08)
    drawing.vias("Via1", 140.02, -24.48, 144.98, -24.08, margin=0.05)
    drawing.box("Metal2", 140.02, -23.42, 144.98, -23.02)
    drawing.vias("Via1", 140.02, -23.42, 144.98, -23.02, margin=0.05)
    drawing.stack("Metal2", "Metal5", 140.02, -29.6, 144.98, -24.08)
    drawing.vias("TopVia1", 140.02, core.bottom, 144.98, core.bottom + ring, margin=0.42)
    drawing.stack("Metal2", "Metal5", 140.02, -23.42, 144.98, -21.0)

    bias_blocks(drawing)

    drawing.layout.write(str(OUTPUT))
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
