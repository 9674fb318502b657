#!/usr/bin/env python3
"""Input-referred noise of each device from one ngspice .noise point, thermal against 1/f.

Reads the `print all` of the noise plot in $SIGNOFF_DIR/run.log (or a path given), where every
generator is an output density in V/rtHz, and writes noise_table.md beside it.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

SHOWN_SHARE = 0.01   # devices under 1 % of the noise power go in one row
LINE = re.compile(r"^(onoise[._]\S+|inoise_spectrum|onoise_spectrum)\s*=\s*(\S+)\s*$")


class NoiseError(Exception):
    pass


def read_generators(text):
    """({device: {generator: V/rtHz at the output}}, output total, input total)."""
    devices, totals = {}, {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            value = float(value)
        except ValueError:
            raise NoiseError(f"unreadable value: {line.strip()}") from None
        if name in ("inoise_spectrum", "onoise_spectrum"):
            totals[name] = value
            continue
        device, generator = split_name(name)
        if generator is not None:
            devices.setdefault(device, {})[generator] = value
    if set(totals) != {"inoise_spectrum", "onoise_spectrum"}:
        raise NoiseError("the log holds no inoise_spectrum and onoise_spectrum")
    if not devices:
        raise NoiseError("the log holds no device generator (noise run without a summary point)")
    if totals["inoise_spectrum"] <= 0:
        raise NoiseError("the input noise is zero")
    return devices, totals["onoise_spectrum"], totals["inoise_spectrum"]


def split_name(name):
    """Device and generator of one vector; the generator is None for a device's own total."""
    if name.startswith("onoise.m."):
        body = name[len("onoise.m."):]
        match = re.match(r"(.*)\.m?sky130_fd_pr__\w+?(?:\.(\w+))?$", body)
        if not match:
            raise NoiseError(f"unreadable transistor generator: {name}")
        return match[1], match[2]
    if name.startswith("onoise_"):
        body = re.sub(r"^r\.", "", name[len("onoise_"):])
        for suffix in ("_thermal", "_1overf"):
            if body.endswith(suffix):
                return re.sub(r"\.rbody$", "", body[:-len(suffix)]), suffix[1:]
        return body, None
    raise NoiseError(f"unreadable generator: {name}")


def classify(generator):
    return "flicker" if generator in ("1overf",) else "thermal"


def table(devices, output, inputs):
    """Rows of (device, total, thermal, flicker) in nV/rtHz at the input, largest first."""
    gain = output / inputs
    rows = []
    for device, generators in devices.items():
        power = {"thermal": 0.0, "flicker": 0.0}
        for generator, value in generators.items():
            power[classify(generator)] += (value / gain) ** 2
        rows.append((device, math.sqrt(power["thermal"] + power["flicker"]),
                     math.sqrt(power["thermal"]), math.sqrt(power["flicker"])))
    rows.sort(key=lambda row: -row[1])
    return rows, inputs


def render(rows, inputs):
    total_power = inputs ** 2
    lines = ["| device | total | thermal | 1/f | share of power |", "|---|---|---|---|---|"]
    rest = [0.0, 0.0, 0.0]
    for device, total, thermal, flicker in rows:
        share = total ** 2 / total_power
        if share < SHOWN_SHARE:
            rest = [rest[0] + total ** 2, rest[1] + thermal ** 2, rest[2] + flicker ** 2]
            continue
        lines.append(f"| {device} | {total * 1e9:.2f} | {thermal * 1e9:.2f} | {flicker * 1e9:.2f} | "
                     f"{100 * share:.1f} % |")
    lines.append(f"| all others | {math.sqrt(rest[0]) * 1e9:.2f} | {math.sqrt(rest[1]) * 1e9:.2f} | "
                 f"{math.sqrt(rest[2]) * 1e9:.2f} | {100 * rest[0] / total_power:.1f} % |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("log", nargs="?", help="ngspice log; $SIGNOFF_DIR/run.log by default")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = Path(args.log) if args.log else folder / "run.log"
    try:
        if not path.is_file():
            raise NoiseError(f"no log at {path}")
        rows, inputs = table(*read_generators(path.read_text()))
    except NoiseError as error:
        print(f"noise_table: {error}", file=sys.stderr)
        return 1
    (path.parent / "noise_table.md").write_text(render(rows, inputs))
    flicker = sum(row[3] ** 2 for row in rows)
    print(f"flicker_share_pct = {100 * flicker / inputs ** 2:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
