#!/usr/bin/env python3
"""Each extracted coupling of a P net against its N twin, and the wiring on the signal nodes.

Reads the capacitors of one cell from an extracted netlist ($SIGNOFF_NETLIST when it runs as
a signoff command bench, or a path given). The twin of a net is the net of the other polarity
(INP and INN, xp and xn, bp0 and bn0); couplings of at least 0.2 fF are compared, both
directions.
"""

import argparse
import os
import re
import sys
from pathlib import Path

SMALLEST_FF = 0.2
GROUND = {"VSS", "0", "GND"}


class SymmetryError(Exception):
    pass


def read_capacitors(text, cell):
    """{frozenset of two nets: fF} over the cell's capacitors; a net to ground pairs with VSS."""
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\b(.*?)^\.ends", text)
    if body is None:
        raise SymmetryError(f"no subcircuit {cell}")
    couplings = {}
    for line in body.group(1).splitlines():
        if not line[:1].upper() == "C":
            continue
        fields = line.split()
        if len(fields) < 4:
            raise SymmetryError(f"unreadable capacitor: {line.strip()}")
        first, second = ("VSS" if net.upper() in GROUND else net for net in fields[1:3])
        try:
            value = float(re.sub(r"(?i)f$", "e-15", fields[3])) * 1e15
        except ValueError:
            raise SymmetryError(f"unreadable capacitor: {line.strip()}") from None
        if first == second:
            continue
        key = frozenset((first, second))
        couplings[key] = couplings.get(key, 0.0) + value
    if not couplings:
        raise SymmetryError(f"{cell} holds no capacitor")
    return couplings


def twin_namer(nets):
    """The net of the other polarity, or the net itself where there is none: the name with one
    P swapped for N or the other way (INP and INN, bp0 and bn0), the last such letter first."""
    swap = {"P": "N", "N": "P", "p": "n", "n": "p"}

    def twin(net):
        for k in range(len(net) - 1, -1, -1):
            if net[k] in swap:
                other = net[:k] + swap[net[k]] + net[k + 1:]
                if other in nets:
                    return other
        return net
    return twin


def compare(couplings):
    """Rows (net pair, fF, twin pair, fF, mismatch %), each unordered pair of twins once."""
    nets = {net for key in couplings for net in key}
    twin = twin_namer(nets)
    rows, seen = [], set()
    for key, value in sorted(couplings.items(), key=lambda item: sorted(item[0])):
        mirror = frozenset(twin(net) for net in key)
        if mirror == key or key in seen:
            continue
        seen.update((key, mirror))
        other = couplings.get(mirror, 0.0)
        if max(value, other) < SMALLEST_FF:
            continue
        rows.append((tuple(sorted(key)), value, tuple(sorted(mirror)), other,
                     100.0 * abs(value - other) / max(value, other)))
    if not rows:
        raise SymmetryError("no coupling of a P net reaches 0.2 fF")
    return rows


def wiring(couplings, nodes):
    """Sum of every capacitor on each node."""
    return {node: sum(value for key, value in couplings.items() if node in key) for node in nodes}


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("cell")
    parser.add_argument("netlist", nargs="?", help="extracted netlist; $SIGNOFF_NETLIST by default")
    parser.add_argument("--nodes", default="xp,xn,OUTP,OUTN", help="nodes whose wiring is printed")
    args = parser.parse_args()
    path = args.netlist or os.environ.get("SIGNOFF_NETLIST")
    try:
        if not path or not Path(path).is_file():
            raise SymmetryError(f"no netlist at {path}")
        couplings = read_capacitors(Path(path).read_text(), args.cell)
        rows = compare(couplings)
        totals = wiring(couplings, args.nodes.split(","))
    except SymmetryError as error:
        print(f"symmetry: {error}", file=sys.stderr)
        return 1
    lines = ["| nets | fF | twin | fF | mismatch |", "|---|---|---|---|---|"]
    for key, value, mirror, other, mismatch in sorted(rows, key=lambda row: -row[4]):
        lines.append(f"| {'-'.join(key)} | {value:.2f} | {'-'.join(mirror)} | {other:.2f} | {mismatch:.1f} % |")
    if "SIGNOFF_DIR" in os.environ:
        (Path(os.environ["SIGNOFF_DIR"]) / "symmetry.md").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    for node, total in totals.items():
        print(f"wire_{node.lower()}_ff = {total:.2f}")
    print(f"wire_max_ff = {max(totals.values()):.2f}")
    print(f"pn_mismatch_pct = {max(row[4] for row in rows):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
