#!/usr/bin/env python3
"""Plots for the datasheet: the eye at the output and the gain curves."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

UI = 1e-9


def eye(source, output, start, bits):
    data = np.loadtxt(source)
    time, value = data[:, 0], data[:, 1]
    keep = (time >= start) & (time < start + bits * UI)
    phase = ((time[keep] - start) % (2 * UI)) / 1e-12
    figure, axes = plt.subplots(figsize=(6, 3.6))
    order = np.argsort(time[keep])
    folded_time, folded_value = phase[order], value[keep][order] * 1e3
    breaks = np.nonzero(np.diff(folded_time) < 0)[0] + 1
    for piece_time, piece_value in zip(np.split(folded_time, breaks), np.split(folded_value, breaks)):
        axes.plot(piece_time, piece_value, color="tab:blue", linewidth=0.4, alpha=0.5)
    axes.set_xlabel("time in two unit intervals (ps)")
    axes.set_ylabel("OUTP - OUTN (mV)")
    axes.set_title("Eye at 1 Gb/s, PRBS7 10 mVpp, tt, cascade extracted")
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def gain(folder, output):
    figure, axes = plt.subplots(figsize=(6, 3.6))
    runs = sorted(Path(folder).glob("*/gain.txt"), key=lambda path: float(path.parent.name.split("igc_")[1].rstrip("u")))
    if not runs:
        raise SystemExit(f"plot: no gain.txt under {folder}")
    for path in runs:
        data = np.loadtxt(path)
        label = "I_gc = " + path.parent.name.split("igc_")[1].replace("u", " uA")
        axes.semilogx(data[:, 0], data[:, 1], label=label)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("gain (dB)")
    axes.set_title("Differential gain, input pins to output, tt, cascade extracted")
    axes.set_ylim(-60, 50)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["eye", "gain"])
    parser.add_argument("source")
    parser.add_argument("output")
    parser.add_argument("--start", type=float, default=475e-9)
    parser.add_argument("--bits", type=int, default=254)
    args = parser.parse_args(argv)
    if args.kind == "eye":
        eye(args.source, args.output, args.start, args.bits)
    else:
        gain(args.source, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
