#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# noise_shares.py  Input-noise share of each block and device
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import sys
from pathlib import Path

LINE = re.compile(r"^\s*(\S.*?)\s*=\s*(\S+)\s*$")
TOP = "xdut"


class NoiseError(Exception):
    pass


def read_densities(path):
    """Every 'name = value' line of an ngspice 'print all' of a one-point noise plot."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"noise listing missing: {path}")
    values = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = LINE.match(line)
        if not match:
            raise NoiseError(f"{path} line {number}: not a 'name = value' line: {line.strip()!r}")
        try:
            value = float(match[2])
        except ValueError:
            raise NoiseError(f"{path} line {number}: {match[2]!r} is not a number") from None
        if not math.isfinite(value) or value < 0:
            raise NoiseError(f"{path} line {number}: density {match[2]} is not a finite magnitude")
        values.append((match[1].lower(), value))
    named = dict(values)
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in named:
            raise NoiseError(f"{path}: {name} missing")
    if named["inoise_spectrum"] <= 0:
        raise NoiseError(f"{path}: inoise_spectrum is zero")
    return values


def elements(values):
    """Output density of each element. ngspice lists an element's sum first, then its
    generators under the sum's name and a suffix, so a name that others extend is a sum."""
    names = [name for name, _ in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    return {name: value for name, value in values
            if " " not in name and any(other.startswith(name + "_") for other in names)}


def owner(name):
    """(block, device) of an element, e.g. onoise_n.xdut.xinput.xmp1.nsg13_hv_pmos."""
    parts = name.removeprefix("onoise_").split(".")
    if TOP not in parts or parts.index(TOP) + 2 >= len(parts):
        return "bench", ".".join(parts)
    start = parts.index(TOP)
    return parts[start + 1], ".".join(parts[start:start + 3])


def shares(values):
    """Input-referred power of each block and device, as percent of the total."""
    named = dict(values)
    gain = named["onoise_spectrum"] / named["inoise_spectrum"]
    blocks, devices = {}, {}
    for name, density in elements(values).items():
        block, device = owner(name)
        power = (density / gain) ** 2
        blocks[block] = blocks.get(block, 0.0) + power
        devices[device] = devices.get(device, 0.0) + power
    total = sum(blocks.values())
    if total <= 0:
        raise NoiseError("no noisy element found in the listing")
    expected = named["inoise_spectrum"] ** 2
    if abs(total / expected - 1) > 0.02:
        raise NoiseError(f"elements sum to {math.sqrt(total) * 1e9:.4g} nV/rtHz, not the {math.sqrt(expected) * 1e9:.4g} of inoise_spectrum")

    def ranked(table):
        return sorted(((100 * power / total, name) for name, power in table.items()), reverse=True)

    return ranked(blocks), ranked(devices), math.sqrt(total)


def report(path, top):
    blocks, devices, total = shares(read_densities(path))
    lines = [f"vn_total_nv = {total * 1e9:.4g}"]
    lines += [f"share_{block}_pct = {share:.4g}" for share, block in blocks]
    lines += ["", "Largest devices (percent of input noise power):"]
    lines += [f"  {share:6.2f}  {device}" for share, device in devices[:top]]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description="input-noise shares from an ngspice noise listing")
    parser.add_argument("listing", nargs="?", help="default: noise_devices.txt in $SIGNOFF_DIR")
    parser.add_argument("--top", type=int, default=12)
    options = parser.parse_args(argv)
    listing = options.listing or Path(os.environ.get("SIGNOFF_DIR", ".")) / "noise_devices.txt"
    try:
        print(report(listing, options.top))
    except NoiseError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
