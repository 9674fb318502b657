import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import optable  # noqa: E402

PRINTED = """state = on
@m.xdut.xbuf.xm3.msky130_fd_pr__nfet_01v8[vds] = 6.000000e-01
@m.xdut.xbuf.xm3.msky130_fd_pr__nfet_01v8[vdsat] = 2.500000e-01
@m.xdut.xbuf.xm3.msky130_fd_pr__nfet_01v8[id] = 1.000000e-03
@m.xdut.xdcoc.xmrep.msky130_fd_pr__pfet_01v8[vds] = -4.000000e-01
@m.xdut.xdcoc.xmrep.msky130_fd_pr__pfet_01v8[vdsat] = -3.200000e-01
state = off
@m.xdut.xbuf.xm3.msky130_fd_pr__nfet_01v8[vds] = 5.000000e-01
@m.xdut.xbuf.xm3.msky130_fd_pr__nfet_01v8[vdsat] = 2.500000e-01
"""


def test_parse_keeps_each_state_apart():
    table = optable.parse(PRINTED)
    assert table["on"]["xdut.xbuf.xm3"]["vds"] == pytest.approx(0.6)
    assert table["off"]["xdut.xbuf.xm3"]["vds"] == pytest.approx(0.5)
    assert "xdut.xdcoc.xmrep" not in table["off"]


def test_margin_of_nfet_and_pfet():
    table = optable.parse(PRINTED)
    assert optable.margin_mv(table["on"]["xdut.xbuf.xm3"]) == pytest.approx(350)
    assert optable.margin_mv(table["on"]["xdut.xdcoc.xmrep"]) == pytest.approx(80)
    assert optable.margin_mv({"vds": 0.1, "vdsat": 0.3}) == pytest.approx(-200)


def test_value_before_state_fails():
    with pytest.raises(ValueError):
        optable.parse(PRINTED.split("\n", 1)[1].replace("state = off\n", ""))


NETLIST = """* two levels
.subckt leaf VDD VSS A Y
XM1 Y A mid VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 $ continued line
XM2 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
XR1 mid VSS VSS sky130_fd_pr__res_high_po w=1 l=4
.ends
.subckt top VDD VSS IN OUT
Xa VDD VSS IN n1 leaf
Xb VDD VSS n1 OUT leaf
.ends
"""


def test_every_transistor_is_found_with_its_nets():
    cells = optable.read_subcircuits(NETLIST)
    found = list(optable.transistors(cells, "top", "xdut", ["vdd", "0", "inp", "outp"]))
    assert [device.path for device in found] == ["xdut.xa.xm1", "xdut.xa.xm2", "xdut.xb.xm1", "xdut.xb.xm2"]
    assert found[0] == ("xdut.xa.xm1", "nfet_01v8", "xdut.n1", "inp", "xdut.xa.mid")
    assert found[3] == ("xdut.xb.xm2", "pfet_01v8", "outp", "xdut.n1", "vdd")


def test_a_rail_named_first_is_shown_as_the_source():
    cells = optable.read_subcircuits(".subckt top VSS A\nX0 VSS A n1 VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n")
    found = list(optable.transistors(cells, "top", "xdut", ["0", "a"]))
    assert found[0][2:] == ("xdut.n1", "a", "0")


def device(drain, gate, source, path="xdut.x1.xm1"):
    return optable.Device(path, "nfet_01v8", drain, gate, source)


def test_stack_is_told_by_nets():
    assert not optable.outside_stack(device("xdut.xvga.xc1.s1", "xdut.xvga.xc1.isig", "0"))
    assert not optable.outside_stack(device("xdut.xbias.gsense", "xdut.xbias.gsense", "xdut.xbias.clamp"))
    assert optable.outside_stack(device("xdut.xbias.gsense", "igc", "0"))
    assert optable.outside_stack(device("snsp", "xdut.xdcoc.vg", "xdut.xdcoc.bp0"))
    assert optable.outside_stack(device("xdut.xdcoc.bp0", "segn", "dcp"))
    assert optable.outside_stack(device("0", "dcp", "0"))


def rows(first, second):
    devices = [device("a", "g", "0", "xdut.xm1"), device("b", "g", "0", "xdut.xm2")]
    table = {state: {"xdut.xm1": {"vds": first, "vdsat": 0.2, "id": 1e-3},
                     "xdut.xm2": {"vds": second, "vdsat": 0.2, "id": 1e-3}} for state in ("on", "off")}
    return optable.rows_by_nets(devices, table)


def test_worst_is_found_in_either_order():
    assert optable.worst(rows(0.25, 0.5), "on") == (("a", "g", "0"), pytest.approx(50))
    assert optable.worst(rows(0.5, 0.25), "on") == (("b", "g", "0"), pytest.approx(50))


def test_fingers_on_the_same_nets_keep_the_worst():
    devices = [device("a", "g", "0", "xdut.xm1"), device("a", "g", "0", "xdut.xm2")]
    table = {state: {"xdut.xm1": {"vds": 0.5, "vdsat": 0.2, "id": 1e-3},
                     "xdut.xm2": {"vds": 0.3, "vdsat": 0.2, "id": 2e-3}} for state in ("on", "off")}
    row = optable.rows_by_nets(devices, table)[("a", "g", "0")]
    assert row["fingers"] == 2
    assert row["on"] == pytest.approx(100)
    assert row["current"] == pytest.approx(3000)


def test_no_stack_device_fails():
    devices = [device("0", "dcp", "0")]
    table = {state: {"xdut.x1.xm1": {"vds": 0.0, "vdsat": 0.1, "id": 0.0}} for state in ("on", "off")}
    with pytest.raises(ValueError):
        optable.worst(optable.rows_by_nets(devices, table), "on")
