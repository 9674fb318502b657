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


def test_every_transistor_of_a_hierarchy_is_found():
    cells = {"top": [("xa", "leaf"), ("xb", "leaf"), ("xr", "sky130_fd_pr__res_high_po")],
             "leaf": [("xm1", "sky130_fd_pr__nfet_01v8"), ("xm2", "sky130_fd_pr__pfet_01v8")]}
    found = list(optable.transistors(cells, "top", "xdut"))
    assert found == [("xdut.xa.xm1", "nfet_01v8"), ("xdut.xa.xm2", "pfet_01v8"),
                     ("xdut.xb.xm1", "nfet_01v8"), ("xdut.xb.xm2", "pfet_01v8")]
