import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import model_bench  # noqa: E402
from model_bench import BenchError  # noqa: E402

POINTS = model_bench.COMPARE_POINTS_UA


def write_response(path, gain, zero_hz, pole_hz, upper_hz):
    """A (s + w_z) / (s + w_p) with three real poles at upper_hz, as ngspice's wrdata writes it."""
    frequency = np.logspace(2, math.log10(20e9), 351)
    s = 2j * np.pi * frequency
    response = gain * (s + 2 * np.pi * zero_hz) / (s + 2 * np.pi * pole_hz) / (1 + s / (2 * np.pi * upper_hz)) ** 3
    np.savetxt(path, np.column_stack([frequency, response.real, response.imag]))
    return upper_hz * math.sqrt(2 ** (1 / 3) - 1)


# LOWER CORNER AND BANDWIDTH

@pytest.mark.parametrize("t0", [60.0, 0.07])
def test_response_corners_find_the_closed_loop_pole(tmp_path, t0):
    zero = 6e3
    bandwidth = write_response(tmp_path / "r.txt", 80.0, zero, zero * (1 + t0), 3e9)
    lower, upper = model_bench.response_corners(tmp_path / "r.txt")
    assert lower == pytest.approx(zero * (1 + t0), rel=0.02)
    assert upper == pytest.approx(bandwidth, rel=0.02)


def test_response_corners_need_a_phase_lead(tmp_path):
    # a low-pass alone has no offset loop to read
    write_response(tmp_path / "r.txt", 80.0, 6e3, 6e3, 3e9)
    with pytest.raises(BenchError):
        model_bench.response_corners(tmp_path / "r.txt")


@pytest.mark.parametrize("name", ["response_garbled.txt", "response_empty.txt", "response_missing.txt"])
def test_response_corners_refuse_bad_files(name):
    with pytest.raises(BenchError):
        model_bench.response_corners(CASES / name)


# GAIN ERROR

def gains(values):
    return {f"gain_{point}u": value for point, value in zip(POINTS, values)}


def test_gain_error_takes_the_largest_difference_of_either_sign():
    transistors = gains([-33.0, -17.0, 10.0, 37.0, 38.5])
    high = gains([-32.4, -17.0, 10.0, 37.0, 38.5])    # model 0.6 dB high at 1 uA
    low = gains([-33.0, -17.0, 10.0, 36.1, 38.5])     # model 0.9 dB low at 30 uA
    both = gains([-32.4, -17.0, 10.0, 36.1, 38.5])
    assert model_bench.gain_error(high, transistors) == pytest.approx(0.6)
    assert model_bench.gain_error(low, transistors) == pytest.approx(0.9)
    assert model_bench.gain_error(both, transistors) == pytest.approx(0.9)
    assert model_bench.gain_error(transistors, both) == pytest.approx(0.9)


def test_gain_error_needs_every_point():
    transistors = gains([-33.0, -17.0, 10.0, 37.0, 38.5])
    model = gains([-33.0, -17.0, 10.0, 37.0, 38.5])
    del model["gain_30u"]
    with pytest.raises(BenchError):
        model_bench.gain_error(model, transistors)
    model["gain_30u"] = float("nan")
    with pytest.raises(BenchError):
        model_bench.gain_error(model, transistors)


# FITS

IGC = np.array(model_bench.FIT_POINTS_UA) * 1e-6


def test_tail_law_recovers_a_line_and_its_clamp():
    k, floor, top = 1.42, 4.0e-6, 48e-6
    isig = np.minimum(k * IGC + floor, top)
    slope, offset, clamp, _ = model_bench.tail_law(isig, IGC)
    assert slope == pytest.approx(k, rel=0.01)
    assert offset == pytest.approx(floor, rel=0.01)
    assert clamp == pytest.approx(top, rel=0.01)


def test_tail_law_needs_points_on_both_sides_of_the_knee():
    with pytest.raises(BenchError):
        model_bench.tail_law(np.full(len(IGC), 48e-6), IGC)


def test_cell_law_recovers_the_gain():
    c, spec, beta = 1.3e5, 14e-6, 0.25
    isig = np.array([4.7, 6.9, 11.2, 25.4, 32.3, 39.2, 47.7, 47.8, 47.9, 48.0]) * 1e-6
    a0 = c * model_bench.ekv_current(isig, spec)
    gain = a0 ** 2 / (1 + a0 * beta)
    error, fitted_c, fitted_spec, fitted_beta = model_bench.cell_law(isig, gain)
    assert error < 0.05
    fitted = fitted_c * model_bench.ekv_current(isig, fitted_spec)
    assert np.allclose(20 * np.log10(fitted ** 2 / (1 + fitted * fitted_beta)), 20 * np.log10(gain), atol=0.05)


def test_figures_refuse_a_garbled_value():
    assert model_bench.figures("gain_1u = -33.2\nDoing analysis\n") == {"gain_1u": -33.2}
    with pytest.raises(BenchError):
        model_bench.figures("gain_1u = -33.2x\n")
