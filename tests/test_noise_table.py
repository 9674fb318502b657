import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import noise_table  # noqa: E402

# gain 100: output densities are 100 times the input ones
LOG = """inoise_spectrum = 5.0000000000e-09
onoise_spectrum = 5.0000000000e-07
onoise.m.xdut.xa.msky130_fd_pr__nfet_01v8 = 5.0000000000e-07
onoise.m.xdut.xa.msky130_fd_pr__nfet_01v8.1overf = 4.0000000000e-07
onoise.m.xdut.xa.msky130_fd_pr__nfet_01v8.id = 3.0000000000e-07
onoise_r.xdut.xr.rbody = 1.0000000000e-07
onoise_r.xdut.xr.rbody_thermal = 1.0000000000e-07
onoise_r.xdut.xr.rbody_1overf = 0.0000000000e+00
"""


def test_known_answer():
    rows, inputs = noise_table.table(*noise_table.read_generators(LOG))
    assert inputs == pytest.approx(5e-9)
    first, second = rows
    assert first[0] == "xdut.xa"
    assert first[1:] == pytest.approx((5e-9, 3e-9, 4e-9))
    assert second[0] == "xdut.xr"
    assert second[1:] == pytest.approx((1e-9, 1e-9, 0.0))


def test_largest_first_in_both_orders():
    lines = LOG.splitlines()
    swapped = "\n".join(lines[:2] + lines[5:] + lines[2:5])
    for text in (LOG, swapped):
        rows, _ = noise_table.table(*noise_table.read_generators(text))
        assert [row[0] for row in rows] == ["xdut.xa", "xdut.xr"]


def test_missing_totals_fail():
    with pytest.raises(noise_table.NoiseError, match="inoise_spectrum"):
        noise_table.read_generators(LOG.replace("inoise_spectrum", "other"))


def test_run_without_generators_fails():
    with pytest.raises(noise_table.NoiseError, match="no device generator"):
        noise_table.read_generators("\n".join(LOG.splitlines()[:2]))


def test_garbled_value_fails():
    with pytest.raises(noise_table.NoiseError, match="unreadable"):
        noise_table.read_generators(LOG.replace("4.0000000000e-07", "4.0e-07x"))
