import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import rails  # noqa: E402

NETLIST_RC = ".subckt vga_cascade VDD VSS\nRw0 VSS VSS__label1 0.5\n.ends\n"


def operating_point(first, second):
    return (f"xdut.xcore.xvga.vss__label1 = {first}\n"
            f"xdut.xcore.xvga.vss__label7 = {second}\n"
            "xdut.xcore.xvga.xc1_xp = 1.500000e+00\n")


def test_largest_piece_in_either_order():
    assert rails.largest_drop(operating_point("2.0e-03", "5.0e-03"), NETLIST_RC) == pytest.approx(5e-3)
    assert rails.largest_drop(operating_point("5.0e-03", "2.0e-03"), NETLIST_RC) == pytest.approx(5e-3)


def test_other_nets_are_not_read():
    assert rails.largest_drop(operating_point("1e-03", "1e-03"), NETLIST_RC) == pytest.approx(1e-3)


def test_capacitance_only_netlist_has_no_drop():
    assert rails.largest_drop("xdut.xcore.xvga.xc1_xp = 1.5\n", ".subckt vga_cascade VDD VSS\n.ends\n") == 0.0


def test_missing_pieces_of_an_rc_netlist_fail():
    with pytest.raises(ValueError):
        rails.largest_drop("xdut.xcore.xvga.xc1_xp = 1.5\n", NETLIST_RC)
