"""Gate-net wiring capacitance by piece"""

import argparse
import collections
import os
import pathlib
import re
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MAGICRC = KIT / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
}
CUT_LAYERS = ("Cont", "Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")

# Pieces of the drawn core
# These fit layout/lna_core.py as drawn for the split cascode (M1 columns bare of their Metal1 gate
# ring, gate buses on Metal5 below the row). To bring them to a new drawing, take the coordinates from
# the new script and move three things. NETS names the nets of the columns by one point on their
# metal. CUTS part the split nets: a cut layer loses every cut inside its box, and a metal is cleared
# over its box (GAP wide) together with any via there. PIECES gives one label point on the metal of
# each part of a piece. A piece still joined to another, a part that no label reaches, or pieces that
# miss the whole net by more than TOLERANCE stop the run. The table of the released core (e06958b) is
# kept in doc/notes/gate_wiring.md.
GAP = 0.01
P_COLUMNS = [3.9 * (c + 1) for c, side in enumerate("pnnppnnp") if side == "p"]
M1_BOTTOM, BUS, CC_P = 10.0, 9.1, -24.3

NETS = {
    "gate_p": ("Metal5", 18.0, BUS),
    "gate_n": ("Metal5", 18.0, 5.3),
    "g_p": ("TopMetal2", CC_P, -28.0),
    "d_p": ("Metal4", 20.0, 22.55),
    "d_n": ("Metal4", 20.0, 21.55),
    "vcas": ("Metal2", 18.0, 41.04),
}

PIECES = [
    ("gate_p", "PCell gate poly (fingers and bars, 4 PCells)",
     [("GatPoly", x + 0.76, M1_BOTTOM + 5.0) for x in P_COLUMNS]),
    ("gate_p", "PCell Metal1 on the gate bars (4 PCells)",
     [("Metal1", x + dx, M1_BOTTOM + 5.0) for x in P_COLUMNS for dx in (0.86, 3.42)]),
    ("gate_p", "gate leads, Metal2 to Metal4", [("Metal2", x + 0.74, M1_BOTTOM + 0.5) for x in P_COLUMNS]),
    ("gate_p", "gate bus along the row, Metal5", [("Metal5", 18.0, BUS)]),
    ("gate_p", "gate bus left of the row, to the Cc tab", [("Metal5", -1.0, BUS)]),
    ("gate_p", "TopMetal1 tab onto Cc", [("TopMetal1", -3.5, BUS)]),
    ("gate_p", "Cc top plate", [("TopMetal1", CC_P, 1.5)]),
    ("gate_p", "rppd gate feed", [("Metal2", -2.35, BUS)]),
    ("g_p", "Cc bottom plate", [("Metal5", CC_P, 1.5)]),
    ("g_p", "pin lead inside the ring", [("TopMetal2", CC_P, -24.0)]),
    ("g_p", "pin lead over the vss ring", [("TopMetal2", CC_P, -28.0)]),
]

CUTS = (
    # PCell poly from the Metal1 on its bars, the left bar from its riser, the riser from the bus
    [("Cont", (x + dx, M1_BOTTOM + 1.0, x + dx + 0.3, M1_BOTTOM + 10.0))
     for x in P_COLUMNS for dx in (0.71, 3.27)]
    + [("Via1", (x + 0.6, M1_BOTTOM + 0.95, x + 0.9, M1_BOTTOM + 1.25)) for x in P_COLUMNS]
    + [("Via4", (x + 0.55, BUS - 0.5, x + 0.95, BUS + 0.5)) for x in P_COLUMNS]

    # Bus at the row's left edge, rppd feed from the bus, tab from the bus and from the plate
    + [("Metal5", (0.0, BUS - 0.6, GAP, BUS + 0.6))]
    + [("Via4", (-2.6, BUS - 0.3, -2.1, BUS + 0.3))]
    + [("TopVia1", (-3.1, BUS - 0.5, -1.8, BUS + 0.5))]
    + [("TopMetal1", (-4.6, BUS - 1.0, -4.6 + GAP, BUS + 1.0))]

    # Bottom plate from its pin run, and that run where it meets the vss ring
    + [("TopVia1", (CC_P - 3.1, -24.5, CC_P + 3.1, -22.3))]
    + [("TopMetal2", (CC_P - 7.0, -26.0, CC_P + 7.0, -26.0 + GAP))]
)

TOLERANCE = 0.03
COLUMN_LEAST = 1.0

# Extraction commands as signoff writes them
EXTRACT = """crashbackups stop
drc off
gds read "{gds}"
if {{[cellname list exists "flat"] eq 0}} {{ error {{the cell was not read}} }}
load "flat"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract do aliases
extract all
ext2spice -o flat.spice
puts "SCRIPT FINISHED"
quit -noprompt
"""

SCALE = {"": 1e15, "a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpn]?)")


class WiringError(Exception):
    pass


def read_capacitances(path):
    """Capacitance in fF between each pair of nodes of an ext2spice netlist."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    capacitance = collections.defaultdict(float)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] not in "Cc":
            continue
        match = VALUE.fullmatch(fields[-1])
        if len(fields) != 4 or not match:
            raise WiringError(f"{path}:{number}: not a capacitor: {line.strip()}")
        if fields[1] != fields[2]:
            capacitance[tuple(sorted(fields[1:3]))] += float(match.group(1)) * SCALE[match.group(2)]
    if not capacitance:
        raise WiringError(f"{path}: no capacitors")
    return dict(capacitance)


def piece_labels(pieces):
    """Label of every part of every piece, mapped to its net, piece and label point."""
    return {f"{net}__{row}__{k}": (net, piece, point)
            for row, (net, piece, points) in enumerate(pieces) for k, point in enumerate(points)}


def tabulate(whole, split, pieces):
    """Capacitance of each piece to every other net, beside the whole net's, in fF."""
    labels = piece_labels(pieces)

    def net_of(node):
        return labels[node][0] if node in labels else node

    # Check that each part is a node of its own and that no scrap went unlabelled
    nodes = {node for pair in split for node in pair}
    missing = sorted({labels[name][1] for name in labels if name not in nodes})
    if missing:
        raise WiringError(f"not found as nodes of their own: {', '.join(missing)}")
    scraps = sorted(nodes - {node for pair in whole for node in pair} - set(labels))
    if scraps:
        raise WiringError(f"nodes that no label names: {', '.join(scraps)}")

    tables = {}
    for net in dict.fromkeys(net for net, _, _ in pieces):
        totals = collections.defaultdict(float)
        for pair, value in whole.items():
            if net in pair:
                totals[pair[1] if pair[0] == net else pair[0]] += value
        if not totals:
            raise WiringError(f"{net} is not a node of the whole extraction")
        columns = [other for other in sorted(totals, key=totals.get, reverse=True)
                   if totals[other] >= COLUMN_LEAST]

        def column(other):
            return net_of(other) if net_of(other) in columns else "other"

        rows = {piece: dict.fromkeys(columns + ["other"], 0.0) for owner, piece, _ in pieces if owner == net}
        rows["whole net"] = dict.fromkeys(columns + ["other"], 0.0)
        for other, value in totals.items():
            rows["whole net"][column(other)] += value
        between = 0.0
        for pair, value in split.items():
            for node, other in (pair, pair[::-1]):
                if node not in labels or labels[node][0] != net:
                    continue
                if net_of(other) == net:
                    between += value / 2
                else:
                    rows[labels[node][1]][column(other)] += value

        summed = sum(sum(row.values()) for piece, row in rows.items() if piece != "whole net")
        total = sum(rows["whole net"].values())
        if abs(summed - total) > TOLERANCE * total:
            raise WiringError(f"the pieces of {net} add up to {summed:.2f} fF against {total:.2f} fF "
                              f"for the whole net")
        tables[net] = (rows, between)
    return tables


def markdown(tables):
    lines = []
    for net, (rows, between) in tables.items():
        columns = list(rows["whole net"])
        parts = [piece for piece in rows if piece != "whole net"]
        rows = dict(rows)
        rows["sum of the pieces"] = {c: sum(rows[piece][c] for piece in parts) for c in columns}
        lines += [f"| Piece of {net} | " + " | ".join(columns) + " | total |",
                  "|---" * (len(columns) + 2) + "|"]
        for piece in parts + ["sum of the pieces", "whole net"]:
            values = [rows[piece][c] for c in columns] + [sum(rows[piece].values())]
            lines.append(f"| {piece} | " + " | ".join(f"{value:.2f}" for value in values) + " |")
        lines += ["", f"Between the pieces of {net}, inside the net: {between:.2f} fF", ""]
    return "\n".join(lines)


def flat_copy(gds, labels, cuts=(), drop=()):
    """Flat copy of the core with metal labels only, as signoff makes it, then cut and labelled."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise WiringError(f"{gds}: unreadable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise WiringError(f"{gds}: {len(tops)} top cells, expected one")
    top = tops[0]
    top.flatten(-1, True)
    top.name = "flat"

    # Drop every text but the metal labels
    metals = {LAYERS[name][0] for name in LAYERS if "Metal" in name}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        keep = info.datatype == 25 and info.layer in metals
        for shape in [shape for shape in top.shapes(index).each() if shape.is_text()]:
            if not keep or shape.text_string in drop:
                top.shapes(index).erase(shape)

    def replace(index, region):
        top.shapes(index).clear()
        top.shapes(index).insert(region)

    # Make the cuts
    # A metal gap loses its vias too, because Magic's via joins the metal on both sides.
    for layer, box in cuts:
        area = db.Region(db.DBox(*box).to_itype(layout.dbu))
        if not db.Region(top.shapes(layout.layer(*LAYERS[layer]))).overlapping(area):
            raise WiringError(f"the cut on {layer} at {box} meets no shape")
        for name in [layer] if layer in CUT_LAYERS else CUT_LAYERS:
            index = layout.layer(*LAYERS[name])
            replace(index, db.Region(top.shapes(index)).not_overlapping(area))
        if layer not in CUT_LAYERS:
            for datatype in (0, 2):
                index = layout.layer(LAYERS[layer][0], datatype)
                replace(index, db.Region(top.shapes(index)) - area)

    # Label poly on its drawing layer, metal on its text layer
    for name, (layer, x, y) in labels:
        index = layout.layer(LAYERS[layer][0], 0 if layer == "GatPoly" else 25)
        top.shapes(index).insert(db.DText(name, db.DTrans(x, y)))
    return layout


def extract(layout, folder):
    """Magic's capacitance extraction of a flat copy, with the kit's magicrc."""
    folder.mkdir(parents=True, exist_ok=True)
    gds = folder / "flat.gds"
    layout.write(str(gds))
    (folder / "extract.tcl").write_text(EXTRACT.format(gds=gds.resolve()))
    (folder / "flat.spice").unlink(missing_ok=True)
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(MAGICRC), "extract.tcl"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "extract.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "SCRIPT FINISHED" not in result.stdout:
        raise WiringError(f"Magic failed, see {folder / 'extract.log'}")
    return read_capacitances(folder / "flat.spice")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=pathlib.Path, help="drawn core, such as build/gds/lna_core.gds")
    parser.add_argument("--work", type=pathlib.Path, default=ROOT / "build" / "gate_wiring",
                        help="folder for Magic's runs")
    args = parser.parse_args(argv)

    try:
        if shutil.which("magic") is None:
            raise WiringError("magic is not on PATH")
        if not MAGICRC.is_file():
            raise WiringError(f"{MAGICRC}: no such file, set PDK_ROOT")
        if not args.gds.is_file():
            raise WiringError(f"{args.gds}: no such GDS file")
        split_nets = {net for net, _, _ in PIECES}

        print(f"extracting {args.gds} with every net whole", flush=True)
        whole = extract(flat_copy(args.gds, NETS.items()), args.work / "whole")

        print(f"extracting it again in {len(PIECES)} pieces along {len(CUTS)} cuts", flush=True)
        labels = [(name, point) for name, point in NETS.items() if name not in split_nets]
        labels += [(name, point) for name, (_, _, point) in piece_labels(PIECES).items()]
        split = extract(flat_copy(args.gds, labels, CUTS, drop=split_nets), args.work / "pieces")

        print("wiring capacitance in fF, each piece against every other net\n")
        print(markdown(tabulate(whole, split, PIECES)))
    except WiringError as error:
        print(f"gate_wiring: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
