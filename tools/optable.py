#!/usr/bin/env python3
"""Vds - Vdsat of every transistor of the analog core, with the DC-offset loop on and off.

Runs as a signoff command bench: it builds a deck from $SIGNOFF_HEADER, $SIGNOFF_NETLIST and
the levels above the leaf blocks, runs the operating point, and writes optable.md beside it.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ["spice/nelcellvga_core.sp", "spice/vga_cascade.sp"]
KIT_FET = re.compile(r"sky130_fd_pr__([np]fet_01v8)$")
MARGIN_MV = 100

# Devices that work off saturation on purpose: triode chain and switches, capacitors, the
# I_gc mirrors that the clamp pushes into triode past the knee,
# the start-up devices, and the aux pair of cells 2 and 3, which is tied off.
NOT_STACK = re.compile(r"\.xdcoc\.xm(p[b0-6]|n[b0-6]|sp\d|sn\d|cp|cn|eq|dec)$|\.xbias\.x(s\d|g|fl)$|\.xc[23]\.x(ap|an|ta)$")


def subcircuits():
    """{name: [(instance, cell or model)]} from the project's SPICE files."""
    found = {}
    for path in sorted((ROOT / "spice").glob("*.sp")):
        current = None
        for raw in path.read_text().splitlines():
            line = raw.split("$")[0].strip()
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                found[current] = []
            elif words[0].lower().startswith(".ends"):
                current = None
            elif current and words[0][0] in "xX":
                target = next(word for word in reversed(words) if "=" not in word)
                found[current].append((words[0].lower(), target.lower()))
    return found


def transistors(cells, top, path):
    for instance, target in cells.get(top, []):
        if KIT_FET.match(target):
            yield f"{path}.{instance}", KIT_FET.match(target).group(1)
        elif target in cells:
            yield from transistors(cells, target, f"{path}.{instance}")


def deck(devices, header, netlist):
    probes = []
    for path, model in devices:
        name = f"@m.{path}.msky130_fd_pr__{model}"
        probes.append(f"print {name}[vds] {name}[vdsat] {name}[id]")
    levels = "\n".join(f".include {ROOT / level}" for level in LEVELS)
    probe_text = "\n".join(probes)
    return f"""* operating point table
.include {header}
.include {netlist}
{levels}
.param igc=100u dcoc=1
VDD vdd 0 {{vdd}}
VIGS igs 0 {{vdd}}
IIGC igs igc {{igc}}
RIGC igs igc 1G
VCM cm 0 {{vdd-0.45}}
RSP cm inp 100
RSN cm inn 100
CLP outp 0 100f
CLN outn 0 100f
VSEG segr 0 {{vdd}}
RSEG segr segn 1k
VDC dcr 0 {{vdd*dcoc}}
RDC dcr dcoc_on 1k
Xdut vdd 0 inp inn outp outn igc segn segn segn segn segn segn segn dcoc_on nelcellvga_core
.control
set num_threads=1
echo "state = on"
op
{probe_text}
alterparam dcoc=0
reset
echo "state = off"
op
{probe_text}
.endc
.end
"""


def parse(text):
    """{state: {device path: {vds, vdsat, id}}} from the printed values."""
    table = {}
    state = None
    pattern = re.compile(r"^@m\.(\S+)\.msky130_fd_pr__\w+\[(vds|vdsat|id)\]\s*=\s*(\S+)")
    for line in text.splitlines():
        if line.startswith("state = "):
            state = line.split("=")[1].strip()
            table[state] = {}
        elif match := pattern.match(line.strip()):
            if state is None:
                raise ValueError("a value came before the state line")
            table[state].setdefault(match[1], {})[match[2]] = float(match[3])
    return table


def margin_mv(values):
    """Vds - Vdsat in mV, by magnitude, so a pfet reads like an nfet."""
    return (abs(values["vds"]) - abs(values["vdsat"])) * 1e3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = subcircuits()
    devices = list(transistors(cells, "nelcellvga_core", "xdut"))
    if not devices:
        print("optable: no transistor found under nelcellvga_core", file=sys.stderr)
        return 1
    (folder / "op.sp").write_text(deck(devices, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    run = subprocess.run(["ngspice", "-b", "op.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "op.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"(?m)^(Error|ERROR)", run.stdout + run.stderr):
        print("optable: ngspice failed, see op.log", file=sys.stderr)
        return 1
    table = parse(run.stdout)
    if set(table) != {"on", "off"} or any(len(table[state]) != len(devices) for state in table):
        print("optable: the operating point did not print every device in both states", file=sys.stderr)
        return 1

    corner = os.environ.get("SIGNOFF_CORNER", "?")
    rows = [f"# Vds - Vdsat at {corner}, I_gc = 100 uA, schematic", "",
            "| device | DCOC on (mV) | DCOC off (mV) | Id on (uA) | in the stack |", "|---|---|---|---|---|"]
    worst = {}
    for path, _ in devices:
        margins = {}
        for state in ("on", "off"):
            margins[state] = margin_mv(table[state][path])
        current = abs(table["on"][path]["id"]) * 1e6
        stack = not NOT_STACK.search(path) and current > 0.01
        if stack:
            for state in margins:
                worst[state] = min(worst.get(state, 1e9), margins[state])
        flag = "" if not stack or min(margins.values()) >= MARGIN_MV else " **low**"
        rows.append(f"| {path[5:]} | {margins['on']:.0f} | {margins['off']:.0f} | {current:.1f} | {'yes' if stack else 'no'}{flag} |")
    (folder / "optable.md").write_text("\n".join(rows) + "\n")
    print(f"margin_on_mv = {worst['on']:.1f}")
    print(f"margin_off_mv = {worst['off']:.1f}")
    print(f"devices = {len(devices)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
