"""Kit rule measurement tests"""

import os
import pathlib
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
LAYER_TABLE = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

sys.path.insert(0, str(SCRIPT.parent))
import rules  # noqa: E402


def write_gds(path, shapes, cell_name="lna_core"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(cell_name)
    for name, boxes in shapes.items():
        index = layout.layer(*rules.LAYERS[name])
        for left, bottom, right, top in boxes:
            cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def measure(path, *options):
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, end="")
    print(result.stderr, end="")
    return result


def figure(output, pattern):
    match = re.search(pattern, output)
    assert match, f"no line matching {pattern!r}"
    return float(match.group(1))


# Layer table

def test_layers_match_the_kit_layer_table():
    assert LAYER_TABLE.is_file(), f"kit layer table {LAYER_TABLE} is missing"
    table = {}
    for entry in ElementTree.parse(LAYER_TABLE).getroot().iter("properties"):
        name = entry.findtext("name")
        source = entry.findtext("source")
        if name and source:
            table[name] = source.split("@")[0].strip()
    for name, (layer, datatype) in rules.LAYERS.items():
        key = name if "." in name else f"{name}.drawing"
        print(f"{key}: {layer}/{datatype}, kit {table.get(key)}")
        assert table.get(key) == f"{layer}/{datatype}"


# LU.b

def substrate_tie(left, bottom, contacted=True):
    shapes = {
        "Activ": [(left, bottom, left + 2, bottom + 2)],
        "pSD": [(left - 0.2, bottom - 0.2, left + 2.2, bottom + 2.2)],
    }
    if contacted:
        shapes["Cont"] = [(left + 0.92, bottom + 0.92, left + 1.08, bottom + 1.08)]
    return shapes


def merge(*groups):
    shapes = {}
    for group in groups:
        for name, boxes in group.items():
            shapes.setdefault(name, []).extend(boxes)
    return shapes


@pytest.mark.parametrize("reach, passes", [(19.0, True), (21.0, False)])
def test_lu_b_farthest_n_plus(tmp_path, reach, passes):
    # tie from x = 0 to 2, N+ active from x = 12 to 2 + reach
    shapes = merge(substrate_tie(0, 0), {"Activ": [(12, 0, 2 + reach, 2)]})
    result = measure(write_gds(tmp_path / "lu_b.gds", shapes))
    distance = figure(result.stdout, r"LU\.b farthest N\+ from a substrate tie = ([\d.]+) um")
    print(f"measured {distance:.3f} um against {reach:.3f} um")
    assert distance == pytest.approx(reach, abs=0.05)
    assert (result.returncode == 0) == passes
    if not passes:
        assert result.returncode == 1
        assert "LU.b" in result.stdout.splitlines()[-1]


def test_lu_b_measures_diagonals_round(tmp_path):
    # farthest corner (14, 14) to the tie corner (2, 2) is 12 * sqrt(2) = 16.97 um
    shapes = merge(substrate_tie(0, 0), {"Activ": [(10, 10, 14, 14)]})
    result = measure(write_gds(tmp_path / "diagonal.gds", shapes))
    distance = figure(result.stdout, r"LU\.b farthest N\+ from a substrate tie = ([\d.]+) um")
    print(f"measured {distance:.3f} um against 16.971 um")
    assert distance == pytest.approx(16.971, abs=0.05)
    assert result.returncode == 0


def test_lu_b_tie_without_contact_does_not_count(tmp_path):
    shapes = merge(substrate_tie(0, 0, contacted=False), {"Activ": [(4, 0, 6, 2)]})
    result = measure(write_gds(tmp_path / "floating_tie.gds", shapes))
    assert "no contacted substrate tie" in result.stdout
    assert result.returncode == 1


def test_lu_b_skips_n_plus_in_nwell(tmp_path):
    # an N+ tap 50 um away inside NWell is not judged, the N+ active 5 um away is
    shapes = merge(substrate_tie(0, 0), {
        "Activ": [(4, 0, 7, 2), (50, 0, 52, 2)],
        "NWell": [(49, -1, 53, 3)],
    })
    result = measure(write_gds(tmp_path / "nwell_tap.gds", shapes))
    distance = figure(result.stdout, r"LU\.b farthest N\+ from a substrate tie = ([\d.]+) um")
    assert distance == pytest.approx(5.0, abs=0.05)
    assert result.returncode == 0


def test_lu_b_p_plus_in_nwell_is_no_tie(tmp_path):
    shapes = merge(substrate_tie(0, 0), {"Activ": [(4, 0, 6, 2)], "NWell": [(-1, -1, 3, 3)]})
    result = measure(write_gds(tmp_path / "nwell_tie.gds", shapes))
    assert "no contacted substrate tie" in result.stdout
    assert result.returncode == 1


# Space beside wide lines

def beside(layer, wide, narrow, space, run):
    # a wide line with a second line of the given width above it
    return {layer: [(0, 0, run, wide), (0, wide + space, run, wide + space + narrow)]}


def least_space(output, rule):
    return figure(output, rf"{re.escape(rule)} .*: least ([\d.]+) um")


@pytest.mark.parametrize("space, passes", [(0.21, False), (0.23, True)])
def test_metal1_beside_wide_line(tmp_path, space, passes):
    result = measure(write_gds(tmp_path / "metal1.gds", beside("Metal1", 1.0, 0.2, space, 20.0)))
    least = least_space(result.stdout, "M1.e")
    print(f"M1.e least {least:.3f} um against {space:.3f} um")
    assert least == pytest.approx(space, abs=0.001)
    assert (result.returncode == 0) == passes


@pytest.mark.parametrize("space, passes", [(0.23, False), (0.25, True)])
def test_metal2_beside_wide_line(tmp_path, space, passes):
    result = measure(write_gds(tmp_path / "metal2.gds", beside("Metal2", 1.0, 0.2, space, 20.0)))
    least = least_space(result.stdout, "M2.e")
    print(f"M2.e least {least:.3f} um against {space:.3f} um")
    assert least == pytest.approx(space, abs=0.001)
    assert (result.returncode == 0) == passes


@pytest.mark.parametrize("number", range(1, 6))
@pytest.mark.parametrize("space, passes", [(0.5, False), (0.65, True)])
def test_space_between_lines_wider_than_10_um(tmp_path, number, space, passes):
    rule = f"M{number}.f"
    result = measure(write_gds(tmp_path / "planes.gds", beside(f"Metal{number}", 12.0, 12.0, space, 20.0)))
    least = least_space(result.stdout, rule)
    print(f"{rule} least {least:.3f} um against {space:.3f} um")
    assert least == pytest.approx(space, abs=0.001)
    assert (result.returncode == 0) == passes
    if not passes:
        assert rule in result.stdout.splitlines()[-1]


@pytest.mark.parametrize("run, passes", [(60.0, False), (40.0, True)])
def test_topmetal2_beside_wide_line(tmp_path, run, passes):
    result = measure(write_gds(tmp_path / "topmetal2.gds", beside("TopMetal2", 6.0, 2.0, 4.9, run)))
    assert (result.returncode == 0) == passes
    if passes:
        assert re.search(r"TM2\.bR .*: none under", result.stdout)
    else:
        assert least_space(result.stdout, "TM2.bR") == pytest.approx(4.9, abs=0.001)


def test_topmetal2_inside_ind_is_not_judged(tmp_path):
    shapes = merge(beside("TopMetal2", 6.0, 2.0, 4.9, 60.0), {"IND": [(-5, -5, 65, 20)]})
    result = measure(write_gds(tmp_path / "coil.gds", shapes))
    assert re.search(r"TM2\.bR .*: none$", result.stdout, re.MULTILINE)
    assert result.returncode == 0


def test_narrow_pair_is_not_judged(tmp_path):
    result = measure(write_gds(tmp_path / "narrow.gds", beside("Metal1", 0.2, 0.2, 0.18, 20.0)))
    assert re.search(r"M1\.e .*: none$", result.stdout, re.MULTILINE)
    assert result.returncode == 0


def test_short_run_is_not_judged(tmp_path):
    # a 0.2 um stub 0.21 um off the side of a wide line runs only 0.2 um along it
    shapes = {"Metal1": [(0, 0, 20, 1), (5, 1.21, 5.2, 5)]}
    result = measure(write_gds(tmp_path / "stub.gds", shapes))
    assert re.search(r"M1\.e .*: none under", result.stdout)
    assert result.returncode == 0


# Unusable input

def test_missing_gds_fails(tmp_path):
    result = measure(tmp_path / "lna_core.gds")
    assert result.returncode != 0
    assert "no such GDS file" in result.stderr


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(os.urandom(4096))
    result = measure(path)
    assert result.returncode != 0
    assert "not a GDSII stream" in result.stderr


def test_truncated_gds_fails(tmp_path):
    whole = write_gds(tmp_path / "whole.gds", beside("Metal1", 1.0, 0.2, 0.3, 20.0)).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[: len(whole) // 2])
    result = measure(path)
    assert result.returncode != 0
    assert "unreadable GDS" in result.stderr


def test_empty_layout_fails(tmp_path):
    result = measure(write_gds(tmp_path / "empty.gds", {}))
    assert result.returncode != 0
    assert "holds no shapes" in result.stderr


def test_layout_without_cells_fails(tmp_path):
    path = tmp_path / "no_cells.gds"
    db.Layout().write(str(path))
    result = measure(path)
    assert result.returncode != 0
    assert "no top cell" in result.stderr


def test_two_top_cells_need_a_name(tmp_path):
    layout = db.Layout()
    index = layout.layer(*rules.LAYERS["Metal1"])
    for name in ("lna_core", "spare"):
        layout.create_cell(name).shapes(index).insert(db.DBox(0, 0, 20, 1))
    path = tmp_path / "two_tops.gds"
    layout.write(str(path))

    result = measure(path)
    assert result.returncode != 0
    assert "2 top cells" in result.stderr

    result = measure(path, "--cell", "lna_core")
    assert result.returncode == 0

    result = measure(path, "--cell", "lna_top")
    assert result.returncode != 0
    assert "no cell named lna_top" in result.stderr
