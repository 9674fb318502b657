#!/usr/bin/env python3
"""Plots for the datasheet: the eye, the gain curves, gain against I_gc and f_L against code."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from model_bench import figures

UI = 1e-9


CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]


def eye(source, output, start, bits, corner):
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
    axes.set_title(f"Eye at 1 Gb/s, PRBS7 10 mVpp, {corner}, cascade extracted")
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


def gain_igc(folder, output):
    """Gain at 20 MHz against I_gc from the model bench: transistors as points, model as lines."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    found = False
    for index, corner in enumerate(CORNERS):
        log = Path(folder) / corner / "command.log"
        if not log.exists():
            continue
        values = figures(log.read_text())
        points = sorted(int(name.split("_")[1].rstrip("u")) for name in values if name.endswith("u_model_db"))
        if not points:
            raise SystemExit(f"plot: no gain figures in {log}")
        colour = f"C{index}"
        curve = np.array([[float(word) for word in line.split()[1:]]
                          for line in (Path(folder) / corner / "model.log").read_text().splitlines()
                          if line.startswith("curve ")])
        if curve.size == 0:
            raise SystemExit(f"plot: no model curve in {log.parent / 'model.log'}")
        axes.semilogx(curve[:, 0] * 1e6, curve[:, 1], color=colour, label=f"{corner} model")
        axes.semilogx(points, [values[f"gain_{p}u_transistors_db"] for p in points], "o", color=colour,
                      markersize=4, label=f"{corner} transistors")
        found = True
    if not found:
        raise SystemExit(f"plot: no model bench runs under {folder}")
    axes.set_xlabel("I_gc (uA)")
    axes.set_ylabel("gain at 20 MHz (dB)")
    axes.set_title("Gain against I_gc, real-number model and extracted cascade")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def fl_codes(folder, output):
    """Lower corner against the FL code at each corner that the fl_codes bench ran."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    found = False
    for index, corner in enumerate(CORNERS):
        log = Path(folder) / corner / "run.log"
        if not log.exists():
            continue
        values = figures(log.read_text())
        codes = list(range(8))
        if any(f"fl_code{code}_khz" not in values for code in codes):
            raise SystemExit(f"plot: {log} lacks a code")
        axes.semilogy(codes, [values[f"fl_code{code}_khz"] for code in codes], "o-", color=f"C{index}", label=corner)
        found = True
    if not found:
        raise SystemExit(f"plot: no fl_codes runs under {folder}")
    # the specification's windows for codes 0 and 7
    axes.fill_between([-0.25, 0.25], 150, 600, color="0.8", zorder=0, label="limits")
    axes.fill_between([6.75, 7.25], 2500, 10000, color="0.8", zorder=0)
    axes.set_xlabel("FL code")
    axes.set_ylabel("lower corner f_L (kHz)")
    axes.set_title("Lower corner at I_gc = 100 uA, cascade extracted")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["eye", "gain", "gain-igc", "fl-codes"])
    parser.add_argument("source")
    parser.add_argument("output")
    parser.add_argument("--start", type=float, default=475e-9)
    parser.add_argument("--bits", type=int, default=254)
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    if args.kind == "eye":
        eye(args.source, args.output, args.start, args.bits, args.corner)
    elif args.kind == "gain":
        gain(args.source, args.output)
    elif args.kind == "gain-igc":
        gain_igc(args.source, args.output)
    else:
        fl_codes(args.source, args.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
