#!/usr/bin/env python3
"""Largest voltage on the cascade's VSS pieces, from the operating points that rails.sp wrote."""

import os
import re
import sys
from pathlib import Path

PIECE = re.compile(r"^\s*xdut\.xcore\.xvga\.vss__\S*\s*=\s*(\S+)", re.IGNORECASE)


def largest_drop(text, netlist):
    """A capacitance-only extraction leaves VSS as one node, which reads as no drop."""
    values = [float(match[1]) for line in text.splitlines() if (match := PIECE.match(line))]
    if not values:
        if re.search(r"\bvss__", netlist, re.IGNORECASE):
            raise ValueError("the netlist has VSS pieces that the operating point lacks")
        return 0.0
    return max(values)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    netlist = (folder / "cells.spice").read_text()
    for state in ("high", "low"):
        path = folder / f"op_{state}.txt"
        if not path.exists():
            print(f"rails: {path} is missing", file=sys.stderr)
            return 1
        print(f"vss_drop_{state}_mv = {largest_drop(path.read_text(), netlist) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
