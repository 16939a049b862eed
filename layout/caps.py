#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# caps.py  Wiring capacitance of the matched nets
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_NETLIST = ROOT / "build" / "extracted" / "rropamp_input.spice"
CELL = "rropamp_input"
PAIRS = [("INP", "INN"), ("PFOLD1", "PFOLD2"), ("NFOLD1", "NFOLD2")]
TOLERANCE = 0.03

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3,
         "meg": 1e6, "g": 1e9, "t": 1e12, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[afpnumkgt])?f?$", re.IGNORECASE)


class CapsError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def value(text):
    """A SPICE number such as 3.1e-15, 3.1f or 3.1fF, in farads."""
    match = NUMBER.match(text)
    if not match:
        raise CapsError(f"{text!r} is not a capacitance")
    number = float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(number) or number < 0:
        raise CapsError(f"capacitance {text} is not a finite, non-negative value")
    return number


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise CapsError("netlist begins with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def capacitors(path, cell=CELL):
    """(net, net, farads) of every capacitor in the cell's subcircuit."""
    path = Path(path)
    if not path.is_file():
        raise CapsError(f"extracted netlist missing: {path}")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise CapsError(f"{path} is not a text netlist") from None

    inside = False
    found_cell = False
    elements = []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise CapsError(f"{path}: .subckt without a name")
            inside = words[1].lower() == cell.lower()
            found_cell = found_cell or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("c"):
            continue
        if len(words) < 4:
            raise CapsError(f"{path}: capacitor line too short: {line!r}")
        try:
            farads = value(words[3])
        except CapsError as error:
            raise CapsError(f"{path}: {words[0]}: {error}") from None
        elements.append((words[1].upper(), words[2].upper(), farads))

    if not found_cell:
        raise CapsError(f"{path} holds no subcircuit {cell}")
    if not elements:
        raise CapsError(f"{path}: subcircuit {cell} holds no capacitors")
    return elements


# ============================================================================
# Totals
# ============================================================================

def totals(elements):
    """Total capacitance on each net and its share to each other net."""
    total, partners = {}, {}
    for first, second, farads in elements:
        if first == second:
            continue
        for net, other in ((first, second), (second, first)):
            total[net] = total.get(net, 0.0) + farads
            partners.setdefault(net, {})
            partners[net][other] = partners[net].get(other, 0.0) + farads
    return total, partners


def pairs(elements, matched=PAIRS):
    """(first, second, first fF, second fF, ratio) for each matched pair."""
    total, _ = totals(elements)
    rows = []
    for first, second in matched:
        for net in (first, second):
            if total.get(net, 0.0) <= 0.0:
                raise CapsError(f"net {net} has no wiring capacitance in the netlist")
        rows.append((first, second, total[first] * 1e15, total[second] * 1e15,
                     total[first] / total[second]))
    return rows


# ============================================================================
# Report
# ============================================================================

def report(rows):
    lines = [f"{'Pair':<16} {'First fF':>9} {'Second fF':>10} {'Ratio':>7}  Within 3 %"]
    for first, second, first_ff, second_ff, ratio in rows:
        within = "yes" if abs(ratio - 1.0) <= TOLERANCE else "no"
        lines.append(f"{first + '/' + second:<16} {first_ff:>9.2f} {second_ff:>10.2f} {ratio:>7.3f}  {within}")
    return lines


def neighbours(elements, nets):
    _, partners = totals(elements)
    lines = []
    for net in nets:
        lines.append(f"{net}:")
        for other, farads in sorted(partners.get(net, {}).items(), key=lambda item: -item[1]):
            lines.append(f"  {other:<10} {farads * 1e15:8.2f} fF")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="wiring capacitance of the matched nets of the input stage")
    parser.add_argument("netlist", nargs="?", default=str(DEFAULT_NETLIST))
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--detail", action="store_true", help="also list each matched net's coupling to every other net")
    options = parser.parse_args(argv)
    try:
        elements = capacitors(options.netlist, options.cell)
        rows = pairs(elements)
    except CapsError as error:
        print(f"caps: error: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(rows)))
    if options.detail:
        print("\n".join(neighbours(elements, [net for pair in PAIRS for net in pair])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
