import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import symmetry  # noqa: E402

NETLIST = """* extracted
.subckt cell VDD VSS INP INN OUTP OUTN
C0 INP xn 2.0f
C1 INN xp 1.6f
C2 INP VSS 3.0f
C3 INN 0 3.0f
C4 xp xn 5.0f
C5 bp0 DCP 0.5f
C6 bn0 DCN 0.5f
C7 INP xn 0.1f
C8 OUTP VSS 0.15f
.ends cell
"""


def test_known_couplings_and_mismatch():
    couplings = symmetry.read_capacitors(NETLIST, "cell")
    assert couplings[frozenset(("INP", "xn"))] == pytest.approx(2.1)
    assert couplings[frozenset(("INN", "VSS"))] == pytest.approx(3.0)
    found = [row for row in symmetry.compare(couplings) if ("INP", "xn") in (row[0], row[2])]
    assert len(found) == 1
    key, value, mirror, other, mismatch = found[0]
    assert sorted((value, other)) == [pytest.approx(1.6), pytest.approx(2.1)]
    assert mismatch == pytest.approx(100 * 0.5 / 2.1)


def test_twin_of_a_middle_letter():
    twin = symmetry.twin_namer({"bp0", "bn0", "DCP", "DCN", "vlow"})
    assert twin("bp0") == "bn0" and twin("DCN") == "DCP" and twin("vlow") == "vlow"
    rows = symmetry.compare(symmetry.read_capacitors(NETLIST, "cell"))
    assert all(row[4] == pytest.approx(0) for row in rows if "DCP" in row[0] or "DCN" in row[0])


def test_worst_in_both_orders():
    for first, second in (("2.1f", "1.6f"), ("1.6f", "2.1f")):
        text = NETLIST.replace("C0 INP xn 2.0f", f"C0 INP xn {first}").replace("C7 INP xn 0.1f", "")
        text = text.replace("C1 INN xp 1.6f", f"C1 INN xp {second}")
        worst = max(row[4] for row in symmetry.compare(symmetry.read_capacitors(text, "cell")))
        assert worst == pytest.approx(100 * 0.5 / 2.1)


def test_small_couplings_left_out():
    rows = symmetry.compare(symmetry.read_capacitors(NETLIST, "cell"))
    assert not any("OUTP" in row[0] for row in rows)


def test_wiring_sums_every_capacitor():
    couplings = symmetry.read_capacitors(NETLIST, "cell")
    assert symmetry.wiring(couplings, ["xp"])["xp"] == pytest.approx(6.6)


def test_missing_cell_fails():
    with pytest.raises(symmetry.SymmetryError, match="no subcircuit"):
        symmetry.read_capacitors(NETLIST, "other")


def test_garbled_capacitor_fails():
    with pytest.raises(symmetry.SymmetryError, match="unreadable"):
        symmetry.read_capacitors(NETLIST.replace("3.0f", "three"), "cell")


def test_no_polar_coupling_fails():
    with pytest.raises(symmetry.SymmetryError):
        symmetry.compare({frozenset(("a", "b")): 1.0})
