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
RUNS = ROOT / "build" / "gds" / "lna_core_runs.toml"

LAYERS = dict(Activ=(1, 0), GatPoly=(5, 0), Cont=(6, 0), pSD=(14, 0), NWell=(31, 0), Metal1=(8, 0), Via1=(19, 0),
              Metal2=(10, 0), Via2=(29, 0), Metal3=(30, 0), Via3=(49, 0), Metal4=(50, 0), Via4=(66, 0), Metal5=(67, 0),
              TopVia1=(125, 0), TopMetal1=(126, 0), TopVia2=(133, 0), TopMetal2=(134, 0))
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

# Via size, space, lower and upper metal enclosure
VIAS = dict({f"Via{n}": (0.19, 0.29, 0.05, 0.05) for n in range(1, 5)},
            TopVia1=(0.42, 0.42, 0.10, 0.42), TopVia2=(0.90, 1.06, 0.50, 0.50))
VIA_BETWEEN = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]

# Row geometry: an rfnmos of 2 um fingers is 4.28 um wide, 2.80 + 0.52 ng um tall, and shares its guard ring
PITCH_X, OVERLAP = 3.90, 0.38
STRIP_Y0, STRIP_PITCH, STRIP_HEIGHT = 1.30, 0.52, 0.20
LEFT_BAR, RIGHT_BAR, GATE_RING, GATE_LEAD = (1.30, 1.70), (2.64, 3.04), (0.71, 3.57), (0.595, 0.885)

# One column, bottom to top: device, fingers, gate, source and drain nets, gate exit edge; side nets take _p or _n
STACK = (("M1", 16, "gate", "s", "d", "bottom"),
         ("M3", 10, "steer_gate", "d", "vdd", "top"),
         ("M2b", 10, "cascode_gate", "d", "out", "bottom"),
         ("M2a", 6, "vcas", "d", "out", "top"))
SIDE_NETS = ("gate", "s", "d", "out")


class Drawing:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu, self.layout.technology_name = 0.001, "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {name: self.layout.layer(*spec) for name, spec in LAYERS.items()}
        self.runs = []

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def draw(self, *items):
        """Draw boxes (layer, x1, y1, x2, y2), point vias ("Metal1>Metal3", x, y) and ("vias" | "stack", ...)."""
        for kind, *args in items:
            if ">" in kind:
                self.via(*args, *kind.split(">"))
            elif kind in ("vias", "stack"):
                getattr(self, kind)(*args)
            else:
                self.box(kind, *args)

    def pcell(self, name, x, y, mirror=False, rotation=0, **params):
        cell = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        if cell is None:
            raise RuntimeError(f"the kit has no PCell {name}")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1.0, rotation, mirror, x, y)))
        return cell

    def vias(self, via, x1, y1, x2, y2, margin=None):
        size, space, lower, upper = VIAS[via]
        margin = max(lower, upper) if margin is None else margin
        x1, x2, y1, y2 = min(x1, x2) + margin, max(x1, x2) - margin, min(y1, y2) + margin, max(y1, y2) - margin
        columns, rows = int((x2 - x1 + space) // (size + space)), int((y2 - y1 + space) // (size + space))
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {via} in {x1:.3f},{y1:.3f} to {x2:.3f},{y2:.3f}")
        x0 = x1 + (x2 - x1 - columns * size - (columns - 1) * space) / 2
        y0 = y1 + (y2 - y1 - rows * size - (rows - 1) * space) / 2
        for i in range(columns):
            for j in range(rows):
                x, y = round(x0 + i * (size + space), 3), round(y0 + j * (size + space), 3)
                self.box(via, x, y, x + size, y + size)

    def stack(self, bottom, top, x1, y1, x2, y2, onto_bus=False):
        """Metal on every level from bottom to top, with vias between; onto_bus leaves the top metal out."""
        first, last = METALS.index(bottom), METALS.index(top)
        for level in range(first, last + (0 if onto_bus else 1)):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            via = VIA_BETWEEN[level]
            self.vias(via, x1, y1, x2, y2, VIAS[via][2] if onto_bus and level == last - 1 else None)

    def via(self, x, y, lower, upper):
        """Drop vias from one metal up to another at one point, with pads on the way."""
        for level in range(METALS.index(lower), METALS.index(upper) + 1):
            height = 0.3 if level == METALS.index(lower) else 0.5
            self.box(METALS[level], x - 0.15, y - height / 2, x + 0.15, y + height / 2)
            if level < METALS.index(upper):
                self.box(VIA_BETWEEN[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def mos(self, kind, x, y, gate="below", contacts=None, **params):
        """Place a device and join its gates with a contacted poly bar, which the kit's PCell leaves out."""
        cell = self.pcell(kind, x, y, **params)
        found = {layer: set() for layer in ("Metal1", "GatPoly")}
        for layer, boxes in found.items():
            shapes = cell.begin_shapes_rec(self.index[layer])
            while not shapes.at_end():
                box = shapes.shape().dbbox().transformed(shapes.dtrans())
                boxes.add((round(box.left, 3), round(box.right, 3), round(box.bottom, 3), round(box.top, 3)))
                shapes.next()
        strips, gates = found["Metal1"], found["GatPoly"]
        columns = sorted({(left + right) / 2 for left, right, _, _ in strips})
        span = (min(b for _, _, b, _ in strips) + y, max(t for _, _, _, t in strips) + y)
        fingers = sorted({(left, right) for left, right, _, _ in gates})
        edge = min(b for _, _, b, _ in gates) if gate == "below" else max(t for _, _, _, t in gates)
        sign = -1 if gate == "below" else 1
        self.box("GatPoly", x + fingers[0][0] - 0.1, y + edge, x + fingers[-1][1] + 0.1, y + edge + sign * 0.42)
        centres = contacts or [(left + right) / 2 for left, right in fingers]
        contact = y + edge + sign * 0.25
        for centre in centres:
            self.box("Cont", x + centre - 0.08, contact - 0.08, x + centre + 0.08, contact + 0.08)
        self.box("Metal1", x + centres[0] - 0.13, contact - 0.13, x + centres[-1] + 0.13, contact + 0.13)
        return [x + c for c in columns], span, (x + centres[0], contact)

    def label(self, layer, text, x1, y1, x2, y2):
        pin, name = (self.layout.layer(LAYERS[layer][0], datatype) for datatype in (2, 25))
        self.top.shapes(pin).insert(pya.DBox(x1, y1, x2, y2))
        self.top.shapes(name).insert(pya.DText(text, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

    def run(self, net, metal, length, width):
        self.runs.append((net, metal, round(length, 2), round(width, 2)))
        print(f"run {net}: {metal}, {length:.2f} um long, {width:.2f} um wide")

    def write_runs(self, path):
        lines = ["# Generated by layout/lna_core.py; rerun $PYTHON_EXE layout/lna_core.py"]
        for net, metal, length, width in self.runs:
            lines += ["[[run]]", f'net = "{net}"', f'metal = "{metal}"', f"length_um = {length}",
                      f"width_um = {width}", ""]
        path.write_text("\n".join(lines[:-1]) + "\n")
        print(f"wrote {path}")


# Input pair and cascodes

def strip_y(k):
    return STRIP_Y0 + k * STRIP_PITCH


def device_height(fingers):
    return 2.80 + STRIP_PITCH * fingers


def rf_rows(drawing, order, x_origin, y_origin, buses):
    """Dummy, the columns in order, dummy; returns the row's box, each device's bottom and each gate exit."""
    draw, edges = drawing.draw, {}
    bottoms = [y_origin + sum(device_height(f) - OVERLAP for _, f, *_ in STACK[:i]) for i in range(len(STACK))]
    top, columns = bottoms[-1] + device_height(STACK[-1][1]), ["dummy"] + list(order) + ["dummy"]
    for c, side in enumerate(columns):
        x0, bars = x_origin + c * PITCH_X, {LEFT_BAR: [], RIGHT_BAR: []}
        for (_, fingers, gate, source, drain, edge), y0 in zip(STACK, bottoms):
            # M1 has no Metal1 gate ring or side guard rings, which gave its gate 1.1 and 1.0 fF to vss
            bare = gate in SIDE_NETS
            drawing.pcell("rfnmos", x0, y0, w=f"{2 * fingers}u", ws="2u", l="0.13u", ng=fingers,
                          gat_ring="No" if bare else "Yes", guard_ring="Top+Bottom" if bare else "Yes",
                          Met2Cont="Yes" if side == "dummy" else "No")
            if side == "dummy":
                # Tie the gate to the guard ring and every strip to the column's plate
                jumper = (0.76, 0.20, 0.96, 1.50) if bare else (0.30, 3.2, 0.76, 3.7)
                drawing.box("Metal1", x0 + jumper[0], y0 + jumper[1], x0 + jumper[2], y0 + jumper[3])
                for y in (y0 + strip_y(k) for k in range(fingers + 1)):
                    drawing.vias("Via2", x0 + LEFT_BAR[0], y - 0.05, x0 + RIGHT_BAR[1], y + STRIP_HEIGHT + 0.05)
                continue

            # Take the gate ring onto Metal2 at its exit edge, or M1's left gate bar down to its gate bus
            y = edges[gate] = y0 + 0.71 if edge == "bottom" else y0 + device_height(fingers) - 1.01
            if bare:
                lower, upper, metal = buses[f"{gate}_{side}"]
                middle = (lower + upper) / 2
                draw(("Metal1", x0 + 0.60, y0 + 0.95, x0 + 0.96, y0 + 1.40),
                     ("Via1", x0 + 0.645, y0 + 1.0, x0 + 0.835, y0 + 1.19),
                     ("Metal2", x0 + GATE_LEAD[0], lower, x0 + GATE_LEAD[1], y0 + 1.24),
                     ("stack", "Metal2", metal, x0 + 0.59, middle - 0.25, x0 + 0.89, middle + 0.25, True))
            else:
                draw(("Metal2", x0 + GATE_RING[0], y, x0 + GATE_RING[1], y + 0.30),
                     ("vias", "Via1", x0 + GATE_RING[0], y, x0 + GATE_RING[1], y + 0.30))

            # Collect the strips into runs along the bars, d on the right one, each through a Metal2 pad,
            # since whole Metal2 strips nearly doubled the drain-source coupling
            for k in range(fingers + 1):
                net = source if k % 2 == 0 else drain
                net = f"{net}_{side}" if net in SIDE_NETS else net
                bar, y = RIGHT_BAR if net == f"d_{side}" else LEFT_BAR, y0 + strip_y(k)
                draw(("Metal2", x0 + bar[0] - 0.1, y - 0.05, x0 + bar[1] + 0.1, y + STRIP_HEIGHT + 0.05),
                     ("Via1", x0 + bar[0] + 0.105, y + 0.005, x0 + bar[0] + 0.295, y + 0.195),
                     ("vias", "Via2", x0 + bar[0], y - 0.05, x0 + bar[1], y + STRIP_HEIGHT + 0.05))
                if bars[bar] and bars[bar][-1][0] == net:
                    bars[bar][-1][2] = y + STRIP_HEIGHT
                else:
                    bars[bar].append([net, y, y + STRIP_HEIGHT])

        if side == "dummy":
            plate = (x0 + LEFT_BAR[0], y_origin + 0.03, x0 + RIGHT_BAR[1])
            draw(("Metal3", *plate, top - 1.0), ("Metal2", *plate, y_origin + 0.35),
                 ("vias", "Via1", *plate, y_origin + 0.35), ("vias", "Via2", *plate, y_origin + 0.35))
            continue

        # Draw the bars and stack each one onto every bus of its net that it passes
        for bar, runs in bars.items():
            for net, y1, y2 in runs:
                drawing.box("Metal3", x0 + bar[0], y1 - 0.05, x0 + bar[1], y2 + 0.05)
                for lower, upper, metal in (buses[name] for name in buses if name == net):
                    if not y1 <= lower < upper <= y2:
                        continue
                    if metal == "Metal4":
                        drawing.stack("Metal3", metal, x0 + bar[0], lower, x0 + bar[1], upper)
                    else:
                        drawing.stack("Metal3", metal, x0 + bar[0], lower + 0.42, x0 + bar[0] + 0.71,
                                      upper - 0.42, True)
    return pya.DBox(x_origin, y_origin, x_origin + (len(columns) - 1) * PITCH_X + 4.28, top), bottoms, edges


def collected(taps, pin):
    """Length of a bus from equal taps to one pin, weighted by the square of its current."""
    length = 0.0
    for branch in ([x for x in taps if x < pin], [x for x in taps if x >= pin]):
        position, remaining = pin, len(branch)
        for x in sorted(branch, key=lambda x: abs(x - pin)):
            length += abs(x - position) * (remaining / len(taps)) ** 2
            position, remaining = x, remaining - 1
    return length


# Passives and small devices

def resistor(drawing, x, y, w, l, bottom_stack, top_stack, pad=0.35):
    """Vertical rppd at (x, y) with each end contact stacked from Metal1 up to the metal named."""
    drawing.pcell("rppd", x, y, w=f"{w}u", l=f"{l}u", b=0)
    for (y1, y2), metal in (((y - 0.43, y - 0.13), bottom_stack), ((y + l + 0.13, y + l + 0.43), top_stack)):
        drawing.vias("Via1", x + 0.02, y1 - 0.05, x + w - 0.02, y2 + 0.05, margin=0.0)
        drawing.stack("Metal2", metal, x + 0.02, y1 - pad, x + w - 0.02, y2 + pad)


def tracked(drawing, tracks, reach, devices=(), taps=()):
    """Place small devices beside a channel of tracks, with every terminal and tap on a riser to its track."""
    taps = list(taps)
    for kind, x, y, side, params, (gate_net, source_net, drain_net) in devices:
        strips, span, (gate_x, gate_y) = drawing.mos(kind, x, y, gate=side, **dict(dict(l="0.13u", ng=1), **params))
        end = span[1] - 0.15 if side == "below" else span[0] + 0.15

        # Bring the gate to a riser beside the device
        drawing.draw(("Metal1>Metal2", gate_x, gate_y),
                     ("Metal2", x - 0.55, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15))
        taps += [(x - 0.42, gate_y, "Metal2", gate_net)]
        taps += [(strip, end, "Metal1", net) for strip, net in zip(strips, (source_net, drain_net))]
    for x, y, metal, net in taps:
        track, track_metal = tracks[net]
        if metal != "Metal2":
            drawing.via(x, y, metal, "Metal2")
        drawing.draw(("Metal2", x - 0.13, min(y, track) - 0.15, x + 0.13, max(y, track) + 0.15),
                     (f"Metal2>{track_metal}", x, track))
        reach.setdefault(net, []).append(x)
    for net, xs in reach.items():
        y, metal = tracks[net]
        drawing.box(metal, min(xs) - 0.15, y - 0.2, max(xs) + 0.15, y + 0.2)


def bank(drawing, x0, y0, count, rows, size, feed, plates):
    """Square MOS capacitors in rows with a substrate tie in every gap, each row's gates on Metal2 out to feed."""
    columns, pitch, height, contact = -(-count // rows), size + 2.6, size + 2.4, size / 2 + 0.34
    for k in range(count):
        x, y = x0 + (k % columns) * pitch, y0 + (k // columns) * height
        drawing.mos("nmos", x, y, contacts=[contact], w=f"{size}u", l=f"{size}u")
        drawing.via(x + contact, y - 0.43, "Metal1", "Metal2")
    for x in (x0 + j * pitch - 2.15 for j in range(columns + 1)):
        for i in range(rows):
            drawing.pcell("ptap1", x + 0.65, y0 + i * height, w="1u", l=f"{size}u")
        drawing.box("Metal1", x, y0 - 3.0, x + 2.38, y0 + rows * height - 1.85)
        if any(left < x < right - 2.4 for left, right in plates):
            drawing.stack("Metal1", "Metal5", x + 0.15, y0 - 2.95, x + 2.25, y0 - 2.4)
    for y in (y0 + i * height for i in range(rows)):
        drawing.draw(("Metal2", min(x0, feed), y - 0.58, max(feed, x0 + columns * pitch), y - 0.28),
                     ("Metal1", x0 - 1.6, y + size + 0.25, x0 + columns * pitch, y + size + 0.55))
    return [y0 + i * height - 0.43 for i in range(rows)]


# Bias blocks

def bias_blocks(drawing):
    """Draw gm_reference and bias_mirror, less the two gate feeds, in x -56 to -6 and y 62 to 101."""
    draw, via, mos = drawing.draw, drawing.via, drawing.mos

    # Place the filter capacitor over the mirrors, its bottom plate strapped onto the vss ring, and extend the
    # vdd bar towards the ring, stopping 2 um short of it since a bar drawn up to the ring shorts them
    drawing.pcell("cmim", -36.7, 65.6, w="30u", l="30u")
    draw(("Metal5", -59.9, 62.2, -36.5, 65.6), ("vias", "TopVia1", -60.0, 62.2, -56.0, 65.6, 0.42),
         ("TopMetal1", -54.0, 104.0, -4.0, 110.0), ("stack", "Metal3", "TopMetal1", -35.0, 104.4, -32.6, 106.6, True))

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
        draw(("pSD", -33.18, row_y - 0.3, -11.46, row_y + 10.3), ("Metal1", -34.85, row_y - 0.56, -11.8, row_y - 0.30),
             ("Metal1>Metal3", -34.6, row_y - 0.43))

    # Tap the well above each row, so every P+ area lies within 20 um of a tap (LU.a), and run the columns
    for y in (79.1, 91.6):
        drawing.pcell("ntap1", -33.0, y, w="21.36u", l="1u")
    draw(("Metal1", -34.0, 79.3, -32.7, 79.9), ("Metal1>Metal3", -33.8, 79.6), ("Metal2", -34.0, 91.95, -32.4, 92.25),
         ("Metal1>Metal2", -32.6, 92.1), ("Metal2>Metal3", -33.8, 92.1), ("NWell", -33.62, 67.8, -11.02, 92.9))
    for net, (x1, x2) in rails.items():
        drawing.box("Metal3", x1, 62.3 if net == "ndiode" else 65.8, x2, 104.4 if net == "vdd" else 84.8)
    for net, (x1, x2) in right.items():
        drawing.box("Metal3", x1, 68.92 if net == "top" else 69.6, x2, 86.0 if net == "top" else 82.4)

    # Interleave the 1:4 NMOS pair, diode unit in the middle, and tie its substrate and vss to the strap
    pair_y = {"nsource": 64.0, "vss": 65.0, "pbias": 66.0, "ndiode": 67.0}
    pair_ends = {"nsource": (-52.1, -35.5), "vss": (-55.9, -42.2), "pbias": (-52.2, -34.4), "ndiode": (-45.6, -35.2)}
    for net, (x1, x2) in pair_ends.items():
        drawing.box("Metal2", x1, pair_y[net] - 0.2, x2, pair_y[net] + 0.2)
    for k, unit in enumerate("WWDWW"):
        strips, _, _ = mos("nmos", -52.2 + 3.4 * k, 63.0, w="10u", l="1u", ng=2)
        source, drain = ("nsource", "pbias") if unit == "W" else ("vss", "ndiode")
        for strip, net in zip(strips, (source, drain, source)):
            via(strip, pair_y[net], "Metal1", "Metal2")
    draw(("Metal2>Metal3", -34.6, pair_y["pbias"]), ("Metal2>Metal3", -35.4, pair_y["ndiode"]),
         ("Metal1", -52.2, 62.44, -35.15, 62.7), ("Metal1>Metal3", -35.4, 62.57),
         ("Metal1>Metal2", -53.1, pair_y["vss"]), ("stack", "Metal2", "Metal5", -55.9, 63.9, -54.9, 65.2))
    drawing.pcell("ptap1", -53.6, 63.0, w="1u", l="5u")

    # Chain the degeneration resistor, rppd into two rsil
    silicide = 21.0
    for x in (-55.5, -54.3):
        drawing.pcell("rsil", x, 69.8, w="0.5u", l=f"{silicide}u")
    drawing.pcell("rppd", -52.9, 70.6, w="2u", l="3.2u", b=0)
    draw(("Metal1", -55.48, 69.87 + silicide, -53.82, 70.13 + silicide), ("Metal1", -54.28, 69.47, -52.6, 70.47),
         ("Metal1>Metal2", -55.25, 69.6), ("Metal2", -55.38, 64.8, -55.12, 69.75), ("Metal1>Metal3", -51.8, 74.08),
         ("Metal3", -52.0, 63.85, -51.6, 74.23), ("Metal2>Metal3", -51.8, pair_y["nsource"]))

    # Tie the start-up pull-up's source up to its well tap
    strips, span, (gate_x, gate_y) = mos("pmos", -52.4, 86.0, gate="above", contacts=[1.0], w="0.15u", l="10u")
    drawing.pcell("ntap1", -52.4, 87.6, w="10.4u", l="1u")
    draw(("Metal1", strips[0] - 0.2, span[0], strips[0] + 0.3, 87.7), ("Metal1>Metal2", gate_x, gate_y),
         ("Metal2", -52.95, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15), ("NWell", -53.0, 82.2, -37.1, 88.9))

    # Route the start-up and power-down devices through a channel of tracks between their rows, pd on to gain_control
    tracks = {"vss": (77.2, "Metal3"), "ndiode": (77.9, "Metal3"), "kick": (78.6, "Metal3"),
              "pd_b": (79.3, "Metal3"), "pd": (80.0, "Metal4"), "vdd": (80.7, "Metal4"),
              "pbias": (81.4, "Metal4")}
    reach = {"vss": [-50.4], "ndiode": [-35.2], "pd": [-59.85, -9.3, 114.0], "vdd": [-33.6], "pbias": [-34.4]}
    devices = [
        ("nmos", -48.3, 72.0, "below", dict(w="4u"), ("ndiode", "vss", "kick")),
        ("nmos", -46.7, 72.0, "below", dict(w="0.5u"), ("pd", "vss", "kick")),
        ("nmos", -45.1, 72.0, "below", dict(w="1u"), ("kick", "ndiode", "vdd")),
        ("nmos", -43.5, 72.0, "below", dict(w="1u"), ("pd", "vss", "ndiode")),
        ("nmos", -41.9, 72.0, "below", dict(w="0.5u"), ("pd", "vss", "pd_b")),
        ("pmos", -40.3, 82.6, "above", dict(w="1u"), ("pd", "vdd", "pd_b")),
        ("pmos", -38.7, 82.6, "above", dict(w="1u", l="0.5u"), ("pd_b", "vdd", "pbias")),
    ]
    pull_up = [(-52.82, gate_y, "Metal2", "pd"), (strips[1], span[0] + 0.13, "Metal1", "kick"),
               (-46.0, 88.1, "Metal1", "vdd")]
    tracked(drawing, tracks, reach, devices, pull_up)

    # Drop vss to the pair's bus and label pd where its track meets the core edge

    draw(("Metal3", -50.4, 64.8, -50.0, 77.4), ("Metal2>Metal3", -50.2, pair_y["vss"]),
         ("Metal3>Metal4", -34.6, tracks["pbias"][0]), ("Metal3>Metal4", -33.8, tracks["vdd"][0]))
    drawing.label("Metal4", "pd", -60.0, 79.8, -59.6, 80.2)

    # Clamp the filter output in power-down, beside a substrate tie
    drawing.pcell("ptap1", -7.9, 66.4, w="1.6u", l="1u")
    strips, _, (gate_x, gate_y) = mos("nmos", -9.0, 66.4, w="1u", l="0.13u", ng=1)
    draw(("stack", "Metal1", "Metal5", -7.7, 66.45, -6.8, 67.35), ("Metal1", strips[1] - 0.08, 66.6, -7.6, 67.2),
         ("Metal1>Metal2", gate_x, gate_y), ("Metal2", -9.6, gate_y - 0.15, gate_x + 0.15, gate_y + 0.15),
         ("Metal2>Metal4", -9.45, gate_y), ("Metal4", -9.6, gate_y - 0.15, -9.3, 80.2),
         ("Metal1>Metal2", strips[0], 67.25), ("Metal2", strips[0] - 0.13, 67.1, strips[0] + 0.13, 68.3),
         ("Metal2>Metal3", strips[0], 68.15),
         ("Metal3", strips[0] - 0.15, 68.0, -7.6, 68.3), ("Metal3", -8.0, 68.0, -7.6, 99.5))

    # Stack the replica and its cascode copy beside the mirrors
    replica = ((69.5, "top", ("vss", "mid")), (74.0, "vdd", ("mid", "top")))
    for y, gate_net, (source_net, drain_net) in replica:
        strips, _, (gate_x, gate_y) = mos("nmos", -9.3, y, w="8u", l="0.13u", ng=4)
        bus_y = {source_net: y + 0.4, drain_net: y + 1.6}
        for net, bus in bus_y.items():
            ends = {"vss": (-9.3, -7.0), "mid": (-9.3, -6.1), "top": (-11.0, -6.96)}[net]
            drawing.box("Metal2", ends[0], bus - 0.15, ends[1], bus + 0.15)
            if net != "vss":
                via(-6.3 if net == "mid" else -10.8, bus, "Metal2", "Metal3")
        for k, strip in enumerate(strips):
            via(strip, bus_y[(source_net, drain_net)[k % 2]], "Metal1", "Metal2")
        column = right[gate_net]
        draw(("Metal1>Metal2", gate_x, gate_y), ("Metal2", column[0], gate_y - 0.15, gate_x + 0.15, gate_y + 0.15),
             ("Metal2>Metal3", (column[0] + column[1]) / 2, gate_y))
    draw(("Metal3", -6.5, 70.85, -6.1, 74.55), ("Metal2", -7.3, 67.1, -7.0, 70.05))

    # Run the filter resistor from top up to the filter output, and that from the top plate down to the Metal3 stub
    drawing.pcell("rppd", -8.05, 78.0, w="0.5u", l="9.5u", b=0)
    draw(("Metal1>Metal2", -7.8, 77.72), ("Metal2", -11.0, 77.57, -7.65, 77.87), ("Metal2>Metal3", -10.8, 77.72),
         ("Metal1>Metal3", -7.8, 87.78), ("TopMetal1", -9.6, 94.9, -7.2, 100.9), ("Metal5", -9.6, 97.0, -7.2, 100.9),
         ("vias", "TopVia1", -9.6, 97.0, -7.2, 99.0, 0.42), ("stack", "Metal3", "Metal5", -9.6, 99.3, -7.2, 100.7),
         ("Metal3", -8.0, 99.5, -6.0, 100.5))


# Gain control

def gain_control(drawing, core, row, exits):
    """Draw gain_control right of the row, with its gate capacitors at the row's exits."""
    draw, gate_caps = drawing.draw, {"cascode_gate": (46.0, 26.0), "steer_gate": (75.6, 26.0)}

    # Local gate capacitors, bottom plates on vss and joined to the row's right dummy column
    for x_mim, size in gate_caps.values():
        drawing.pcell("cmim", x_mim, 31.0, w=f"{size}u", l=f"{size}u")
    plates = [(x - 0.6, x + size + 0.6) for x, size in gate_caps.values()]
    (left, right), plate = (row.right - 2.98, row.right - 1.24), plates[0][0]
    draw(("Metal5", plates[0][1], 45.0, plates[1][0], 50.0), ("stack", "Metal3", "Metal4", left, 34.0, right, 37.0),
         ("Metal4", left, 34.0, plate + 0.6, 37.0), ("vias", "Via4", plate, 34.0, plate + 0.6, 37.0))

    # cascode_gate up to its top plate beside the row, steer_gate up between the two capacitors, on
    # TopMetal1 tabs level with the top plates, out of reach of the Cc_n top plate
    tab, steer = (31.5, 33.14), exits["steer_gate"][2]
    ends = (((row.right + 2.72, row.right + 4.02), "Metal2", "cascode_gate", plates[0]),
            ((plates[0][1] + 0.7, plates[1][0] - 0.4), "Metal3", "steer_gate", plates[1]))
    for (x1, x2), bottom, net, plate in ends:
        y = exits[net][2] - (0.4 if bottom == "Metal2" else 0.85)
        draw(("stack", bottom, "Metal5", x1, y, x2, tab[1]), ("vias", "TopVia1", x1, tab[0], x2, tab[1], 0.42),
             ("TopMetal1", x1, tab[0], plate[0] + 3.0, tab[1]))
    draw(("Metal2", x1, y, x2, steer + 0.3), ("vias", "Via2", x1, y, x2, steer + 0.3))

    # vsw reservoir under and over the gate capacitors, one row's gates through the park resistor's vsw end;
    # park reservoir under the decoupling from the resistor's park end, tied to the outer, vss plate
    rows = bank(drawing, plates[0][0] + 0.6, 34.31, 12, 3, 14.0, 121.5, plates)
    bank(drawing, 126.0, -19.5, 2, 1, 20.0, 122.3, [(167.4, 208.6)])

    # Switch rail resistor from the vdd band, park resistor up the right edge
    resistor(drawing, 110.0, 21.3, 2.0, 2.0, "Metal2", "Metal5")
    resistor(drawing, 122.3, -20.0, 0.5, 70.0, "Metal3", "Metal2")
    draw(("vias", "TopVia1", 110.02, 23.08, 111.98, 24.08, 0.1), ("TopMetal1", 109.5, 22.7, 125.0, 25.7),
         ("Metal2", 121.1, rows[1] - 0.2, 122.8, rows[1] + 0.2), *(("Metal2>Metal3", 121.3, y) for y in rows))

    # Leave the channel of tracks: vss to the ring, gain_low to its pin, park down to its resistor, the rest up,
    # pd on Metal4 to the end of its track through the bias blocks
    tracks = {net: (-4.5 + 0.7 * k, ("Metal3", "Metal4")[k % 2]) for k, net in enumerate(
        ("vss", "gain_low", "park", "vsw", "gain_low_b", "cascode_gate", "steer_gate", "vdd", "nor_mid", "pd"))}
    leaving = {"vss": (87.0, -28.0), "gain_low": (85.3, core.bottom), "park": (122.55, -20.3),
               "vsw": (121.3, rows[-1]), "vdd": (116.8, 25.5), "pd": (114.0, 80.0),
               "cascode_gate": (119.8, exits["cascode_gate"][2] + 0.3), "steer_gate": (118.3, steer + 0.3)}
    for net, (x, y) in leaving.items():
        (track, metal), riser = tracks[net], "Metal4" if net in ("gain_low", "pd") else "Metal3"
        drawing.box(riser, x - 0.2, min(y, track) - 0.2, x + 0.2, max(y, track) + 0.2)
        if metal != riser:
            drawing.via(x, track, "Metal3", "Metal4")
        if net.endswith("_gate"):
            drawing.via(x, y - 0.15, "Metal2", "Metal3")
    draw(("stack", "Metal3", "TopMetal1", 116.1, 22.9, 117.5, 25.5),
         ("stack", "Metal3", "TopMetal1", 86.3, -29.6, 87.7, -26.4))
    drawing.label("Metal4", "gain_low", 85.1, core.bottom, 85.5, core.bottom + 0.4)

    # Switches beside the decoupling, Mpark and the small NMOS below the tracks and PMOS in two wells above,
    # with the taps of the wells, of a substrate tie under the small NMOS and of the switch rail resistor
    devices = [
        ("nmos", 88.0, -26.5, "below", dict(w="20u", l="1u"), ("park", "vss", "park")),
        ("nmos", 103.0, -9.5, "below", dict(w="3u"), ("gain_low", "vss", "gain_low_b")),
        ("nmos", 105.0, -9.5, "below", dict(w="3u"), ("pd", "vss", "gain_low_b")),
        ("nmos", 107.0, -7.5, "below", dict(w="1u"), ("gain_low", "park", "cascode_gate")),
        ("nmos", 109.0, -7.5, "below", dict(w="1u"), ("gain_low_b", "park", "steer_gate")),
        ("pmos", 89.9, 3.9, "above", dict(w="12u"), ("pd", "vdd", "nor_mid")),
        ("pmos", 91.9, 3.9, "above", dict(w="12u"), ("gain_low", "nor_mid", "gain_low_b")),
        ("pmos", 97.3, 3.9, "above", dict(w="16u"), ("gain_low", "vsw", "cascode_gate")),
        ("pmos", 99.6, 3.9, "above", dict(w="16u"), ("gain_low_b", "vsw", "steer_gate")),
    ]
    taps = [(88.8, 18.3, "Metal1", "vdd"), (101.0, 22.3, "Metal1", "vsw"), (98.0, -12.5, "Metal1", "vss"),
            (110.5, 21.0, "Metal2", "vsw")]
    for x1, x2, y in ((87.8, 94.4, 17.8), (96.2, 102.0, 21.8)):
        drawing.box("NWell", x1, 3.3, x2, y + 1.5)
        drawing.pcell("ntap1", x1 + 0.5, y, w=f"{x2 - x1 - 1.0:.2f}u", l="1u")
    drawing.pcell("ptap1", 90.5, -13.0, w="20u", l="1u")
    tracked(drawing, tracks, {net: [x] for net, (x, _) in leaving.items()}, devices, taps)


def main():
    drawing = Drawing("lna_core")
    draw = drawing.draw
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    core = pya.DBox(-60.0, -30.0, 214.0, 118.0)

    # Pair and cascode row, TopMetal1 buses over it and Metal4 straps joining each side's d bars
    order = "pnnppnnp"
    buses = {"gate_n": (4.8, 5.8, "Metal5"), "gate_p": (8.6, 9.6, "Metal5"),
             "s_p": (13.96, 16.16, "TopMetal1"), "s_n": (17.8, 19.8, "TopMetal1"),
             "d_p": (22.3, 22.8, "Metal4"), "d_n": (21.3, 21.8, "Metal4"), "vdd": (23.2, 26.2, "TopMetal1"),
             "out_p": (31.0, 34.0, "TopMetal1"), "out_n": (35.7, 38.7, "TopMetal1")}
    row, bottoms, edges = rf_rows(drawing, order, 0.0, 10.0, buses)
    columns = {side: [row.left + (c + 1) * PITCH_X for c, s in enumerate(order) if s == side] for side in "pn"}
    for side in "pn":
        (s1, s2, metal), (o1, o2, _), (d1, d2, strap) = (buses[f"{net}_{side}"] for net in ("s", "out", "d"))
        draw((metal, row.left + 0.5, s1, row.right - 0.5, s2), (metal, row.left + 0.5, o1, row.right - 0.5, o2),
             (strap, columns[side][0] + RIGHT_BAR[0], d1, columns[side][-1] + RIGHT_BAR[1], d2))

    # Shared gate buses on the gate ring edges: vcas leaves on the left, the switched gates on the right
    first, last = row.left + PITCH_X + GATE_RING[0], row.right - 4.28 - PITCH_X + GATE_RING[1]
    exits = {"vcas": (-7.8, last), "cascode_gate": (first, 120.0), "steer_gate": (first, 118.5)}
    for gate, (x1, x2) in exits.items():
        exits[gate] += (edges[gate],)
        drawing.box("Metal2", x1, edges[gate], x2, edges[gate] + 0.30)

    # Coupling capacitors beside the row ends, top plates on the gate nets so that the bottom plate loads
    # the coil side, each gate bus onto its top plate by a TopMetal1 stub over the bottom plate's edge
    plates = {"p": row.left - 44.3, "n": row.right + 4.32}
    ends = {"p": plates["p"] + 41.2, "n": plates["n"] - 1.2}
    reach = {"p": (ends["p"], columns["p"][-1] + 1.0), "n": (columns["n"][0] + 0.49, ends["n"])}
    for side, x_mim in plates.items():
        (lower, upper, metal), end = buses[f"gate_{side}"], ends[side]
        stub = (x_mim + 39.0, end + 1.3) if side == "p" else (end - 1.3, x_mim + 1.0)
        (lo, hi), middle = sorted((end, stub[1] if side == "p" else stub[0])), (lower + upper) / 2
        drawing.pcell("cmim", x_mim, -18.5, w="40u", l="40u")
        draw((metal, reach[side][0], lower, reach[side][1], upper),
             ("TopMetal1", stub[0], middle - 0.82, stub[1], middle + 0.82),
             ("vias", "TopVia1", lo + 0.32, middle - 0.32, hi - 0.32, middle + 0.32, 0.1))

        # Bottom plate down to the coil pin on TopMetal2
        x1, x2, pad = x_mim + 14.0, x_mim + 26.0, (x_mim + 17.0, -24.36, x_mim + 23.0, -22.36)
        draw(("Metal5", *pad[:3], -18.5), ("TopMetal1", *pad), ("vias", "TopVia1", *pad, 0.42),
             ("vias", "TopVia2", *pad), ("TopMetal2", x1, core.bottom, x2, -22.36))
        drawing.label("TopMetal2", f"g_{side}", x1, core.bottom, x2, core.bottom + 2.0)

        # Gate feed from the bias filter, its gate end on the gate bus
        x = row.left - 2.6 if side == "p" else row.right + 1.62
        resistor(drawing, x, middle + 0.28, 0.5, 44, metal, "Metal3", pad=0.1)
        drawing.box("Metal3", x + 0.02, middle + 44.31, x + 0.48, 100.5)
    drawing.box("Metal3", -8.0, 99.5, x + 0.48, 100.5)

    # Source pins below the source buses, necked across the gate buses and 9 um clear of the Cc top plates,
    # the reach of their side coupling; output pins above the output buses
    pins = {"s_n": row.left + 6.0, "s_p": row.right - 5.7, "out_p": row.left + 3.5, "out_n": row.right - 3.5}
    neck = (buses["gate_n"][0] - 1.0, buses["gate_p"][1] + 1.0)
    for net, x in pins.items():
        lower, upper, _ = buses[net]
        draw(("vias", "TopVia2", x - 3.0, lower, x + 3.0, upper), ("TopMetal2", x - 3.0, lower, x + 3.0, upper))
        if net.startswith("out"):
            draw(("TopMetal2", x - 3.0, lower, x + 3.0, core.top))
            drawing.label("TopMetal2", net, x - 1.0, core.top - 2.0, x + 1.0, core.top)
            continue
        draw(("TopMetal2", x - 1.4, core.bottom, x + 1.4, neck[0]), ("TopMetal2", x - 1.0, neck[0], x + 1.0, neck[1]),
             ("TopMetal2", x - 1.4, neck[1], x + 1.4, upper))
        drawing.label("TopMetal2", net, x - 1.0, core.bottom, x + 1.0, core.bottom + 2.0)

    # In-core RF runs for the coil models: a collecting bus counts as the length that dissipates as much,
    # and the four parallel bars or leads of a side as one strip of their summed width
    for side in "pn":
        x = columns[side]
        bars, taps = (LEFT_BAR[1] - LEFT_BAR[0]) * len(x), [c + LEFT_BAR[0] + 0.355 for c in x]
        gate, source, out = (buses[f"{net}_{side}"] for net in ("gate", "s", "out"))
        sources = [bottoms[0] + strip_y(k) + STRIP_HEIGHT / 2 for k in range(0, 17, 2)]
        drains = [y0 + strip_y(k) + STRIP_HEIGHT / 2 for (_, fingers, _, _, drain, _), y0 in zip(STACK, bottoms)
                  if drain == "out" for k in range(1, fingers + 1, 2)]
        for net, metal, length, width in (
                ("g", "Metal2", bottoms[0] + 1.1 - sum(gate[:2]) / 2, (GATE_LEAD[1] - GATE_LEAD[0]) * len(x)),
                ("g", gate[2], collected([c + sum(GATE_LEAD) / 2 for c in x], ends[side]), gate[1] - gate[0]),
                ("g", "TopMetal2", -23.36 - core.bottom, 12.0),
                ("s", "Metal3", abs(sum(sources) / len(sources) - sum(source[:2]) / 2), bars),
                ("s", "TopMetal1", collected(taps, pins[f"s_{side}"]), source[1] - source[0]),
                ("s", "TopMetal2", sum(source[:2]) / 2 - core.bottom - (neck[1] - neck[0]), 2.8),
                ("s", "TopMetal2", neck[1] - neck[0], 2.0),
                ("out", "Metal3", abs(sum(drains) / len(drains) - sum(out[:2]) / 2), bars),
                ("out", "TopMetal1", collected(taps, pins[f"out_{side}"]), out[1] - out[0]),
                ("out", "TopMetal2", core.top - sum(out[:2]) / 2, 6.0)):
            drawing.run(f"{net}_{side}", metal, length, width)

    # Tuning capacitor and load resistor above the row, out_p reached on Metal5 and out_n on TopMetal1
    (p1, p2, _), (n1, _, _) = buses["out_p"], buses["out_n"]
    x, y, load = 22.0, 45.5, 6.0
    drawing.pcell("cmim", 14.0, 44.0, w="5u", l="5u")
    resistor(drawing, x, y, 2, load, "Metal5", "Metal5")
    draw(("TopMetal1", 14.47, n1, 16.5, 44.6), ("Metal5", 18.4, p1 + 0.4, 19.4, 44.0),
         ("vias", "TopVia1", 18.4, p1 + 0.4, 19.4, p2 - 0.4, 0.1), ("Metal5", x + 0.02, p1 + 0.4, x + 1.98, y),
         ("vias", "TopVia1", x + 0.02, p1 + 0.4, x + 1.98, p2 - 0.4, 0.1),
         ("vias", "TopVia1", x + 0.02, y + load - 0.22, x + 1.98, y + load + 0.78, 0.1),
         ("TopMetal1", x - 0.5, y + load - 0.6, x + 4.5, y + load + 1.2),
         ("TopMetal1", x + 2.5, n1, x + 4.5, y + load + 1.2))

    # Centre-tap feed, four rppd in parallel between comb straps, under the vdd bar
    comb_x, comb_rows = 80.0, (89.5, 92.5, 95.5, 98.5)
    ct_bus, vdd_bus, ct_pin = (87.0, 88.0), (100.4, 102.0), (comb_x + 17.0, comb_x + 23.0)
    for y in comb_rows:
        drawing.pcell("rppd", comb_x, y, w="40u", l="0.8u", b=0)
        for y1 in (y - 0.43, y + 0.93):
            draw(("Metal2", comb_x + 0.02, y1 - 0.05, comb_x + 39.98, y1 + 0.35),
                 ("vias", "Via1", comb_x + 0.02, y1 - 0.05, comb_x + 39.98, y1 + 0.35, 0.05))
    for c, v in ((comb_x + 0.5 + 4.0 * k, comb_x + 2.5 + 4.0 * k) for k in range(10)):
        draw(("Metal3", c, ct_bus[0], c + 1.0, comb_rows[3] - 0.08), ("vias", "Via3", c, ct_bus[0], c + 1.0, ct_bus[1]),
             ("Metal3", v, comb_rows[0] + 0.88, v + 1.0, vdd_bus[1]),
             ("vias", "Via3", v, vdd_bus[0], v + 1.0, vdd_bus[1]),
             *(("vias", "Via2", c, y - 0.48, c + 1.0, y - 0.08) for y in comb_rows),
             *(("vias", "Via2", v, y + 0.88, v + 1.0, y + 1.28) for y in comb_rows))
    draw(("Metal4", comb_x, ct_bus[0], comb_x + 40.0, ct_bus[1]),
         ("Metal4", comb_x, vdd_bus[0], comb_x + 40.0, vdd_bus[1]),
         ("stack", "Metal4", "TopMetal2", ct_pin[0], ct_bus[1] - 4.0, ct_pin[1], ct_bus[1]),
         ("TopMetal2", ct_pin[0], ct_bus[1] - 4.0, ct_pin[1], core.top),
         ("stack", "Metal4", "TopMetal1", comb_x, vdd_bus[0], comb_x + 3.0, vdd_bus[1]),
         ("TopMetal1", comb_x, vdd_bus[0], comb_x + 3.0, 105.0))
    drawing.label("TopMetal2", "ct", ct_pin[0], core.top - 2.0, ct_pin[1], core.top)

    # Supply: vss ring and vdd bar on TopMetal1, the vdd band from the steering drains up the row's left
    ring, (v1, v2, _) = 4.0, buses["vdd"]
    left, bottom, right, top = core.left, core.bottom, core.right, core.top
    for x1, y1, x2, y2 in ((left, bottom, right, bottom + ring), (left, top - ring, right, top),
                           (left, bottom, left + ring, top), (right - ring, bottom, right, top),
                           (-4.0, 104.0, 207.53, 110.0), (row.left - 5.0, v1, row.right - 0.5, v2),
                           (row.left - 5.0, v1, row.left - 3.0, 104.0)):
        drawing.box("TopMetal1", x1, y1, x2, y2)
    drawing.label("TopMetal1", "vss", core.left, core.bottom, core.left + ring, core.bottom + ring)
    drawing.label("TopMetal1", "vdd", 100.0, 104.0, 104.0, 110.0)

    # Cascode gate filter: Rcas from the vdd band up to vcas, Ccas beside the row, its top plate on vss
    # and on the row's guard rings through the left dummy column
    resistor(drawing, row.left - 4.6, 25.3, 1, 8, "Metal5", "Metal2")
    drawing.pcell("cmim", -40.0, 29.5, w="30u", l="30u")
    draw(("vias", "TopVia1", row.left - 4.58, 24.52, row.left - 3.62, 25.52, 0.1),
         ("Metal2", row.left - 4.58, 33.08, row.left - 3.62, exits["vcas"][2] + 0.30),
         ("Metal5", -9.4, 41.06, -7.0, 42.06), ("stack", "Metal2", "Metal5", -7.8, 41.06, -7.0, 42.06),
         ("TopMetal1", core.left, 36.0, -39.0, 40.0), ("Metal3", -8.8, 35.0, row.left + LEFT_BAR[0] + 0.4, 39.0),
         ("stack", "Metal3", "TopMetal1", -8.8, 35.0, -7.0, 39.0), ("TopMetal1", -11.0, 35.0, -7.0, 39.0))

    # Decoupling: bottom plates on vss next to the ring, on damp in the inner column
    for x in (124.0, 168.0):
        for y in (-22.0, 22.0):
            drawing.pcell("cmim", x, y, w="40u", l="40u")
        draw(("TopMetal1", x + 1.0, -21.53, x + 13.0, 110.0), ("Metal5", x - 0.6, 17.0, x + 40.6, 23.0),
             ("TopMetal1", x + 27.0, -21.53, x + 39.0, 110.0))
    resistor(drawing, 140.0, -24.0, 5, 0.5, "Metal5", "Metal5", pad=0.1)
    draw(("Metal5", 208.0, -20.0, right - 0.5, 60.0),
         ("vias", "TopVia1", right - ring, -20.0, right - 0.5, 60.0, 0.42),
         ("Metal5", 140.02, -29.6, 144.98, -24.03), ("Metal5", 140.02, -23.47, 144.98, -21.0),
         ("vias", "TopVia1", 140.02, bottom, 144.98, bottom + ring, 0.42))

    bias_blocks(drawing)
    gain_control(drawing, core, row, exits)
    drawing.layout.write(str(OUTPUT))
    print(f"wrote {OUTPUT}")
    drawing.write_runs(RUNS)


if __name__ == "__main__":
    main()
