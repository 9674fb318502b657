import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = ROOT / "tools" / "eye.py"
CASES = ROOT / "tests" / "cases"
SENT = CASES / "eye_prbs7.inc"
sys.path.insert(0, str(ROOT / "tools"))

import eye  # noqa: E402
from prbs import prbs7  # noqa: E402

UI = 1e-9
RAMP = 40e-12  # each side of a crossing


def waveform(bits, one=0.30, zero=-0.28, late_rise=20e-12, early_fall=30e-12,
             levels=None, shifts=None):
    """Piecewise-linear NRZ whose crossings sit exactly at the shifted bit edges.

    levels maps bit index to a level that replaces one or zero; shifts maps a
    bit index to (late_rise, early_fall) for the edge that starts that bit.
    """
    levels = levels or {}
    shifts = shifts or {}
    level = [levels.get(k, one if b else zero) for k, b in enumerate(bits)]
    time = [0.0]
    value = [level[0]]
    for k in range(1, len(bits)):
        rise, fall = shifts.get(k, (late_rise, early_fall))
        if bits[k] != bits[k - 1]:
            cross = k * UI + (rise if bits[k] else -fall)
            time += [cross - RAMP, cross, cross + RAMP]
            value += [level[k - 1], 0.0, level[k]]
        else:
            time.append(k * UI)
            value.append(level[k])
        time.append((k + 0.5) * UI)
        value.append(level[k])
    time.append(len(bits) * UI)
    value.append(level[-1])
    return np.array(time), np.array(value)


def write(path, time, value, extra=False):
    with open(path, "w") as handle:
        for t, v in zip(time, value):
            if extra:
                handle.write(f" {t:.8e}  {v:.8e}  {t:.8e}  {2 * v:.8e} \n")
            else:
                handle.write(f" {t:.8e}  {v:.8e} \n")


def run(*args):
    return subprocess.run([sys.executable, str(TOOL), *map(str, args)],
                          capture_output=True, text=True)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        result[name] = float(value)
    return result


# KNOWN EYE

def test_known_eye_and_jitter(tmp_path):
    bits = prbs7(300)
    ones = [k for k in range(20, 274) if bits[k]]
    time, value = waveform(bits, levels={ones[10]: 0.26})
    path = tmp_path / "eye.txt"
    write(path, time, value)
    result = run(path, "--start", 20 * UI)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    assert got["eye_mv"] == pytest.approx(540.0, abs=0.01)
    assert got["jitter_pp_ps"] == pytest.approx(50.0, abs=0.01)


def test_crossing_edges_and_centre():
    bits = prbs7(300)
    time, value = waveform(bits)
    crossings, rising = eye.find_crossings(time, value, 20 * UI, 274 * UI)
    offset = crossings - np.round(crossings / UI) * UI
    assert np.allclose(offset[rising], 20e-12, atol=1e-15)
    assert np.allclose(offset[~rising], -30e-12, atol=1e-15)
    _, mean_phase = eye.centred_phase(crossings, UI)
    expected = np.mean(offset)  # the edges split close to evenly
    assert ((mean_phase - expected + UI / 2) % UI) - UI / 2 == pytest.approx(0, abs=1e-13)


def test_extra_columns_are_ignored(tmp_path):
    bits = prbs7(300)
    time, value = waveform(bits)
    path = tmp_path / "eye.txt"
    write(path, time, value, extra=True)
    got = figures(run(path, "--start", 20 * UI).stdout)
    assert got["eye_mv"] == pytest.approx(580.0, abs=0.01)


def test_default_window_ends_at_last_sample(monkeypatch, tmp_path):
    bits = prbs7(300)
    time, value = waveform(bits)
    write(tmp_path / "eye.txt", time, value)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    result = run()
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["eye_mv"] == pytest.approx(580.0, abs=0.01)


# WORST OF UNEQUAL VALUES

@pytest.mark.parametrize("place", ["first", "last"])
def test_worst_levels_in_both_orders(tmp_path, place):
    bits = prbs7(300)
    window = range(20, 274)
    ones = [k for k in window if bits[k]]
    zeros = [k for k in window if not bits[k]]
    if place == "first":
        levels = {ones[0]: 0.26, zeros[-1]: -0.20}
    else:
        levels = {ones[-1]: 0.26, zeros[0]: -0.20}
    levels.update({ones[5]: 0.29, zeros[5]: -0.25})
    time, value = waveform(bits, levels=levels)
    path = tmp_path / "eye.txt"
    write(path, time, value)
    got = figures(run(path, "--start", 20 * UI).stdout)
    assert got["eye_mv"] == pytest.approx(460.0, abs=0.01)


@pytest.mark.parametrize("wide_half", ["first", "second"])
def test_half_window_jitter(tmp_path, wide_half):
    bits = prbs7(300)
    quiet = range(20, 147) if wide_half == "second" else range(147, 274)
    shifts = {k: (5e-12, 5e-12) for k in quiet}
    time, value = waveform(bits, shifts=shifts)
    path = tmp_path / "eye.txt"
    write(path, time, value)
    got = figures(run(path, "--start", 20 * UI).stdout)
    wide, narrow = ("jitter_first_ps", "jitter_second_ps")[:: 1 if wide_half == "first" else -1]
    assert got[wide] == pytest.approx(50.0, abs=0.01)
    assert got[narrow] == pytest.approx(10.0, abs=0.01)
    assert got["jitter_pp_ps"] == pytest.approx(50.0, abs=0.01)


# ALIGNMENT WITH THE SENT BITS

def test_sent_bits_and_phase():
    times, levels = eye.read_sent(SENT)
    assert eye.sent_phase(times, levels, UI) == pytest.approx(50e-12, abs=1e-15)
    centres = (np.arange(400) + 0.55) * UI
    assert list(np.interp(centres, times, levels) > 0) == [bool(b) for b in prbs7(400)]


def delayed_record(path, output_bits, data_start, delay, levels=None, sign=1):
    time, value = waveform(output_bits, late_rise=0, early_fall=0, levels=levels)
    write(path, time + data_start + delay, sign * value)


def run_aligned(path, data_start, start):
    return run(path, "--sent", SENT, "--data-start", data_start, "--start", start)


def test_known_aligned_eye_and_latency(tmp_path):
    bits = prbs7(300)
    ones = [k for k in range(30, 284) if bits[k]]
    zeros = [k for k in range(30, 284) if not bits[k]]
    path = tmp_path / "eye.txt"
    delayed_record(path, bits, 100 * UI, 3.35 * UI, levels={ones[40]: 0.21, zeros[70]: -0.19})
    result = run_aligned(path, 100 * UI, 133 * UI)
    assert result.returncode == 0, result.stderr
    got = figures(result.stdout)
    # the sent crossings sit 50 ps into each bit, half the PWL ramp
    assert got["latency_ns"] == pytest.approx(3.30, abs=1e-3)
    assert got["eye_mv"] == pytest.approx(400.0, abs=0.01)


def test_inverted_output_fails(tmp_path):
    bits = prbs7(300)
    path = tmp_path / "eye.txt"
    delayed_record(path, bits, 100 * UI, 3.35 * UI, sign=-1)
    result = run_aligned(path, 100 * UI, 133 * UI)
    assert_fails(result)
    assert "inverted" in result.stderr


@pytest.mark.parametrize("place", [0, 127, 253])
def test_single_bit_error_fails(tmp_path, place):
    bits = prbs7(300)
    wrong = list(bits)
    wrong[30 + place] ^= 1  # the window starts at output bit 30
    path = tmp_path / "eye.txt"
    delayed_record(path, wrong, 100 * UI, 3.35 * UI)
    result = run_aligned(path, 100 * UI, 133 * UI)
    assert_fails(result)
    assert "1 bit error " in result.stderr


def test_sent_polarity_comes_from_include(tmp_path):
    swapped = SENT.read_text().replace("VDP ", "VDX ").replace("VDN ", "VDP ")
    sent = tmp_path / "prbs7.inc"
    sent.write_text(swapped)
    bits = prbs7(300)
    path = tmp_path / "eye.txt"
    delayed_record(path, bits, 100 * UI, 3.35 * UI)
    result = run(path, "--sent", sent, "--data-start", 100 * UI, "--start", 133 * UI)
    assert_fails(result)
    assert "inverted" in result.stderr


def test_window_before_data_reaches_output(tmp_path):
    bits = prbs7(300)
    path = tmp_path / "eye.txt"
    delayed_record(path, bits, 0, 0.35 * UI)
    assert_fails(run_aligned(path, 100 * UI, 20 * UI))


# BAD INPUT

def assert_fails(result):
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert len(result.stderr.strip().splitlines()) == 1


def test_missing_file(tmp_path):
    assert_fails(run(tmp_path / "absent.txt"))


def test_missing_signoff_dir(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert_fails(run())


def test_empty_file():
    assert_fails(run(CASES / "eye_empty.txt"))


def test_garbled_file():
    assert_fails(run(CASES / "eye_garbled.txt", "--bits", 2))


def test_short_line(tmp_path):
    bits = prbs7(300)
    time, value = waveform(bits)
    path = tmp_path / "eye.txt"
    write(path, time, value)
    with open(path, "a") as handle:
        handle.write(" 3.01e-07\n")
    assert_fails(run(path, "--start", 20 * UI))


def test_time_not_increasing(tmp_path):
    bits = prbs7(300)
    time, value = waveform(bits)
    time[100] = time[99]
    path = tmp_path / "eye.txt"
    write(path, time, value)
    assert_fails(run(path, "--start", 20 * UI))


@pytest.mark.parametrize("start", [-1e-9, 47e-9, 300e-9])
def test_window_outside_data(tmp_path, start):
    bits = prbs7(300)
    time, value = waveform(bits)
    path = tmp_path / "eye.txt"
    write(path, time, value)
    assert_fails(run(path, f"--start={start}"))


def test_no_crossings(tmp_path):
    time = np.linspace(0, 300 * UI, 601)
    path = tmp_path / "eye.txt"
    write(path, time, np.full_like(time, 0.3))
    assert_fails(run(path, "--start", 20 * UI))


def test_too_few_crossings(tmp_path):
    bits = [0] * 150 + [1] * 150
    time, value = waveform(bits)
    path = tmp_path / "eye.txt"
    write(path, time, value)
    assert_fails(run(path, "--start", 20 * UI))


def test_missing_sent_file(tmp_path):
    bits = prbs7(300)
    time, value = waveform(bits)
    path = tmp_path / "eye.txt"
    write(path, time, value)
    assert_fails(run(path, "--start", 20 * UI, "--sent", tmp_path / "absent.inc"))


def test_garbled_sent_file(tmp_path):
    bits = prbs7(300)
    time, value = waveform(bits)
    path = tmp_path / "eye.txt"
    write(path, time, value)
    assert_fails(run(path, "--start", 20 * UI, "--sent", CASES / "eye_sent_garbled.inc"))
