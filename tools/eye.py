#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

MIN_CROSSINGS = 5  # per half window; fewer means the pattern is not toggling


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


def measure(time, value, ui=1e-9, start=None, bits=254):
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
    ones = level[level >= 0]
    zeros = level[level <= 0]
    if len(ones) == 0 or len(zeros) == 0:
        raise EyeError("every sample at the eye centre falls on one side of zero")
    return {
        "eye_mv": (ones.min() - zeros.max()) * 1e3,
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
        result = measure(time, value, args.ui, args.start, args.bits)
    except EyeError as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1

    for name in ("eye_mv", "jitter_pp_ps", "jitter_first_ps", "jitter_second_ps", "crossings"):
        print(f"{name} = {result[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
