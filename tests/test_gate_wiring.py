"""Gate-net wiring capacitance tests"""

import pathlib
import sys

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parent.parent / "layout" / "gate_wiring.py"
sys.path.insert(0, str(SCRIPT.parent))
import gate_wiring  # noqa: E402

NETLIST = """\
* NGSPICE file created from flat.ext - technology: ihp-sg13g2

.subckt flat g_p vss
X0 d_p gate_p s_p vss sg13_lv_nmos w=2u l=0.13u
C0 gate_p s_p 1.5f
C1 s_p gate_p 250a
C2 gate_p vss 3e-15 $ **FLOATING
C3 vss d_p 0.002p
C4 d_p d_p 9f
.ends
"""

PIECES = [
    ("gate", "rings", [("Metal1", 0.0, 0.0), ("Metal1", 4.0, 0.0)]),
    ("gate", "bus", [("Metal4", 2.0, -1.0)]),
]


def write(tmp_path, text):
    path = tmp_path / "flat.spice"
    path.write_text(text)
    return path


# Reading Magic's netlist

def test_reads_a_known_netlist(tmp_path):
    capacitance = gate_wiring.read_capacitances(write(tmp_path, NETLIST))
    print(capacitance)

    # Both orders of a pair add up, units scale to fF, and a node to itself is dropped
    assert capacitance == pytest.approx({("gate_p", "s_p"): 1.75, ("gate_p", "vss"): 3.0, ("d_p", "vss"): 2.0})


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(gate_wiring.WiringError, match="no such netlist"):
        gate_wiring.read_capacitances(tmp_path / "flat.spice")


@pytest.mark.parametrize("line", ["C0 gate_p s_p", "C0 gate_p s_p 1.5x", "C0 gate_p s_p 1.5f 2f", "C0 gate_p s_p f"])
def test_garbled_capacitor_fails(tmp_path, line):
    print(line)
    with pytest.raises(gate_wiring.WiringError, match="not a capacitor"):
        gate_wiring.read_capacitances(write(tmp_path, NETLIST.replace("C3 vss d_p 0.002p", line)))


def test_netlist_without_capacitors_fails(tmp_path):
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("C"))
    with pytest.raises(gate_wiring.WiringError, match="no capacitors"):
        gate_wiring.read_capacitances(write(tmp_path, text))


# Pieces against the whole net

WHOLE = {("gate", "vss"): 10.0, ("gate", "s"): 4.0, ("gate", "x"): 0.5, ("s", "vss"): 20.0}
SPLIT = {
    ("gate__0__0", "vss"): 2.0,
    ("vss", "gate__0__1"): 4.0,
    ("gate__1__0", "vss"): 4.2,
    ("gate__0__0", "s"): 3.0,
    ("s", "gate__0__1"): 1.0,
    ("gate__1__0", "x"): 0.5,
    ("gate__0__0", "gate__1__0"): 7.0,
    ("s", "vss"): 20.0,
}


def test_pieces_add_up_by_net():
    rows, between = gate_wiring.tabulate(WHOLE, SPLIT, PIECES)["gate"]
    for piece, row in rows.items():
        print(piece, row)
    assert rows["rings"] == pytest.approx({"vss": 6.0, "s": 4.0, "other": 0.0})
    assert rows["bus"] == pytest.approx({"vss": 4.2, "s": 0.0, "other": 0.5})
    assert rows["whole net"] == pytest.approx({"vss": 10.0, "s": 4.0, "other": 0.5})
    assert between == pytest.approx(7.0)

    text = gate_wiring.markdown({"gate": (rows, between)})
    print(text)
    assert "| rings | 6.00 | 4.00 | 0.00 | 10.00 |" in text
    assert "| sum of the pieces | 10.20 | 4.00 | 0.50 | 14.70 |" in text


def test_piece_joined_to_another_fails():
    split = {pair: value for pair, value in SPLIT.items() if "gate__0__1" not in pair}
    with pytest.raises(gate_wiring.WiringError, match="not found as nodes of their own: rings"):
        gate_wiring.tabulate(WHOLE, split, PIECES)


def test_unlabelled_scrap_fails():
    split = dict(SPLIT)
    split[("a_100_200#", "vss")] = 0.3
    with pytest.raises(gate_wiring.WiringError, match="no label names: a_100_200#"):
        gate_wiring.tabulate(WHOLE, split, PIECES)


def test_pieces_short_of_the_whole_net_fail():
    split = dict(SPLIT)
    split[("gate__1__0", "vss")] = 2.0
    with pytest.raises(gate_wiring.WiringError, match="add up to 12.50 fF against 14.50 fF for the whole net"):
        gate_wiring.tabulate(WHOLE, split, PIECES)


def test_net_missing_from_the_whole_extraction_fails():
    whole = {("s", "vss"): 20.0, ("s", "x"): 0.1}
    with pytest.raises(gate_wiring.WiringError, match="gate is not a node"):
        gate_wiring.tabulate(whole, SPLIT, PIECES)
