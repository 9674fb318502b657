#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

MIN_CROSSINGS = 5  # per half window; fewer means the pattern is not toggling
SENT_DEFAULT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)),
                                            "..", "benches", "prbs7.inc"))
SENT_SOURCE = "VDP"  # the PRBS source on the positive input
SENT_LEVELS = {"0": 0.0, "{vpp/4}": 1.0, "{-vpp/4}": -1.0}


class EyeError(Exception):
    pass


def read_waveform(path):
    """Time and the first vector from a wrdata file (time, value, then any further columns)."""
    if not os.path.isfile(path):
        raise EyeError(f"no waveform file {path}")
    times = []
    values = []
    width = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if width is None:
                width = len(fields)
            if len(fields) < 2 or len(fields) != width:
                raise EyeError(f"{path}:{number}: expected {width} columns, found {len(fields)}")
            try:
                row = [float(field) for field in fields]
            except ValueError:
                raise EyeError(f"{path}:{number}: not a number in '{line.strip()}'") from None
            if not all(math.isfinite(x) for x in row):
                raise EyeError(f"{path}:{number}: non-finite value in '{line.strip()}'")
            times.append(row[0])
            values.append(row[1])
    if len(times) < 2:
        raise EyeError(f"{path}: no waveform data")
    time = np.array(times)
    value = np.array(values)
    steps = np.diff(time)
    if np.any(steps <= 0):
        index = int(np.argmax(steps <= 0)) + 1
        raise EyeError(f"{path}: time does not increase at sample {index} ({time[index]:.6e} s)")
    return time, value


def read_sent(path):
    """Times and signed levels of the positive-input PWL, relative to its td."""
    if not os.path.isfile(path):
        raise EyeError(f"no sent-bit file {path}")
    with open(path) as handle:
        lines = handle.read().splitlines()
    text = None
    for line in lines:
        fields = line.split()
        if text is None:
            if fields and fields[0].upper() == SENT_SOURCE:
                text = line
        elif fields and fields[0] == "+":
            text += " " + line.strip()[1:]
        else:
            break
    if text is None:
        raise EyeError(f"{path}: no {SENT_SOURCE} source")
    opening = text.upper().find("PWL(")
    closing = text.find(")", opening)
    if opening < 0 or closing < 0:
        raise EyeError(f"{path}: {SENT_SOURCE} is not a PWL source")
    tokens = text[opening + 4:closing].split()
    if len(tokens) < 4 or len(tokens) % 2:
        raise EyeError(f"{path}: {SENT_SOURCE} has an odd or short list of PWL points")
    try:
        times = np.array([float(token) for token in tokens[0::2]])
    except ValueError:
        raise EyeError(f"{path}: {SENT_SOURCE} has a PWL time that is not a number") from None
    unknown = sorted(set(tokens[1::2]) - set(SENT_LEVELS))
    if unknown:
        raise EyeError(f"{path}: {SENT_SOURCE} has an unknown PWL level {unknown[0]}")
    levels = np.array([SENT_LEVELS[token] for token in tokens[1::2]])
    if np.any(np.diff(times) <= 0):
        raise EyeError(f"{path}: {SENT_SOURCE} PWL times do not increase")
    return times, levels


def find_crossings(time, value, begin, end):
    """Zero crossings in [begin, end) by linear interpolation, as (times, rising flags)."""
    above = value >= 0
    edge = np.nonzero(above[1:] != above[:-1])[0]
    t0, t1 = time[edge], time[edge + 1]
    v0, v1 = value[edge], value[edge + 1]
    at = t0 - v0 * (t1 - t0) / (v1 - v0)
    rising = v1 > v0
    keep = (at >= begin) & (at < end)
    return at[keep], rising[keep]


def centred_phase(times, ui):
    """Crossing phases in s, centred on their circular mean, and that mean phase."""
    angle = 2 * np.pi * np.mod(times, ui) / ui
    mean = math.atan2(np.mean(np.sin(angle)), np.mean(np.cos(angle)))
    mean_phase = (mean / (2 * np.pi)) % 1.0 * ui
    offset = np.mod((times - mean_phase) / ui + 0.5, 1.0) - 0.5
    return offset * ui, mean_phase


def sent_phase(times, levels, ui):
    """Phase in s of the sent crossings within a bit, from the PWL's own edges."""
    edge = np.nonzero(levels[:-1] * levels[1:] < 0)[0]
    if len(edge) == 0:
        raise EyeError("the sent bits never change")
    t0, t1 = times[edge], times[edge + 1]
    v0, v1 = levels[edge], levels[edge + 1]
    _, phase = centred_phase(t0 - v0 * (t1 - t0) / (v1 - v0), ui)
    return phase


def align(samples, level, sent, ui, data_start):
    """Whole-bit latency with the fewest errors, and the sent bit of every sample.

    samples are the eye centres; sent is the (times, levels) pair from read_sent. The
    fractional part of the latency comes from the sampling phase, the rest is searched.
    """
    sent_time, sent_level = sent
    centre = sent_phase(sent_time, sent_level, ui) + ui / 2
    relative = samples - data_start - centre
    fraction = (relative[0] + ui / 2) % ui - ui / 2
    latest = math.floor((relative[0] - fraction) / ui + 1e-6)
    if latest < 0:
        raise EyeError("the window starts before the first sent bit can reach the output")

    # WHOLE-BIT SEARCH
    # A PRBS7 window matches again 127 bits later, so the shortest latency wins a tie.
    received = level >= 0
    best = None
    for shift in range(latest + 1):
        ideal = np.interp(relative - fraction - shift * ui + centre, sent_time, sent_level)
        if np.any(np.abs(ideal) < 0.5):
            continue  # a sample before the data started
        bits = ideal > 0
        errors = int(np.count_nonzero(received != bits))
        matches = len(bits) - errors
        if best is None or min(errors, matches) < min(best[1], best[2]):
            best = (shift, errors, matches, bits)
    if best is None:
        raise EyeError("no latency puts the whole window after the first sent bit")
    shift, errors, matches, bits = best
    latency = fraction + shift * ui
    if matches < errors:
        raise EyeError(f"the output is inverted against the sent bits "
                       f"({errors} of {len(bits)} bits flipped at a latency of "
                       f"{latency * 1e9:.3f} ns)")
    if errors:
        first = samples[np.argmax(received != bits)]
        raise EyeError(f"{errors} bit error{'s' if errors > 1 else ''} in the window at a "
                       f"latency of {latency * 1e9:.3f} ns, the first sampled at {first:.6e} s")
    return latency, bits


def measure(time, value, ui=1e-9, start=None, bits=254, sent=None, data_start=0.0):
    if ui <= 0:
        raise EyeError("the bit period must be positive")
    if bits < 2:
        raise EyeError("the window needs at least 2 bits")
    if start is None:
        start = time[-1] - bits * ui
    end = start + bits * ui
    if start < time[0] or end > time[-1]:
        raise EyeError(f"window {start:.6e} to {end:.6e} s lies outside the data "
                       f"({time[0]:.6e} to {time[-1]:.6e} s)")

    # CROSSINGS
    crossings, _ = find_crossings(time, value, start, end)
    if len(crossings) == 0:
        raise EyeError("no crossings in the window")
    middle = start + (bits // 2) * ui
    halves = [crossings < middle, crossings >= middle]
    if min(np.count_nonzero(half) for half in halves) < MIN_CROSSINGS:
        raise EyeError(f"fewer than {MIN_CROSSINGS} crossings in a half window "
                       f"({np.count_nonzero(halves[0])} and {np.count_nonzero(halves[1])})")
    phase, mean_phase = centred_phase(crossings, ui)
    jitter = [np.ptp(phase)] + [np.ptp(phase[half]) for half in halves]

    # EYE HEIGHT
    centre = (mean_phase + ui / 2) % ui
    first = math.ceil((start - centre) / ui)
    samples = centre + (first + np.arange(bits)) * ui
    samples = samples[(samples >= start) & (samples < end)]
    level = np.interp(samples, time, value)
    if sent is None:
        sent = read_sent(SENT_DEFAULT)
    latency, classes = align(samples, level, sent, ui, data_start)
    if classes.all() or not classes.any():
        raise EyeError("the sent bits in the window are all ones or all zeros")
    ones = level[classes]
    zeros = level[~classes]
    return {
        "eye_mv": (ones.min() - zeros.max()) * 1e3,
        "latency_ns": latency * 1e9,
        "jitter_pp_ps": jitter[0] * 1e12,
        "jitter_first_ps": jitter[1] * 1e12,
        "jitter_second_ps": jitter[2] * 1e12,
        "crossings": len(crossings),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Eye opening and crossing jitter of a wrdata waveform.")
    parser.add_argument("path", nargs="?", help="wrdata file (default $SIGNOFF_DIR/eye.txt)")
    parser.add_argument("--ui", type=float, default=1e-9, help="bit period in s")
    parser.add_argument("--start", type=float, default=None,
                        help="window start in s (default: the window ends at the last sample)")
    parser.add_argument("--bits", type=int, default=254, help="bits in the window")
    parser.add_argument("--sent", default=SENT_DEFAULT,
                        help="PRBS include whose VDP source holds the sent bits "
                             "(default benches/prbs7.inc)")
    parser.add_argument("--data-start", type=float, default=0.0,
                        help="time in s at which the first sent bit starts (the include's td)")
    args = parser.parse_args(argv)

    path = args.path
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("eye: no path given and SIGNOFF_DIR is not set", file=sys.stderr)
            return 2
        path = os.path.join(folder, "eye.txt")

    try:
        time, value = read_waveform(path)
        sent = read_sent(args.sent)
        result = measure(time, value, args.ui, args.start, args.bits, sent, args.data_start)
    except EyeError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1

    for name in ("eye_mv", "latency_ns", "jitter_pp_ps", "jitter_first_ps", "jitter_second_ps",
                 "crossings"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
