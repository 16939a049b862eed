#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rropamp_classab.py  Layout of the floating class-AB control
# ---------------------------------------------------------------------------
import sys

import kit
from kit import NMOS, PMOS, LayoutError, channel, unit_width

TOP = "rropamp_classab"

# ============================================================================
# Units
# ============================================================================
# symbol: (device, kind, finger width, length, fingers, gate, source, drain)
#
# Each device keeps the single finger of its schematic. Halves of XMFP and
# XMFN about their stack devices would give each translinear pair one
# centre, but the narrower fingers raise the supply current by 5.2 uA at tt
# (4.0 uA from XMFN alone), while a gradient across one pair is far below
# its random mismatch. The pairs stand side by side instead. The stack
# replicas end the rows at the edge that faces the output pair, each beside
# a dummy of its own size. The left dummies are 1 um long, since two strips
# of a 0.4 um unit on one rail track would break V1.b.

PMOS_UNITS = {
    "d": ("dummy", PMOS,  1.0, 1.0, 1, "VDD",    "VDD",    "VDD"),
    "s": ("XSAP",  PMOS,  1.0, 0.4, 1, "PDN",    "VDD",    "BIASP"),
    "p": ("XMSP",  PMOS, 12.0, 2.0, 1, "VBP",    "VDD",    "BIASN"),
    "c": ("XMFP2", PMOS, 11.0, 2.0, 1, "BIASP",  "MIRP",   "MIRN"),
    "F": ("XMFP",  PMOS,  9.6, 2.0, 1, "BIASP",  "GATEP",  "GATEN"),
    "D": ("XMDP2", PMOS,  6.0, 2.0, 1, "BIASP",  "STACKP", "BIASP"),
    "r": ("XMDP1", PMOS, 10.8, 0.8, 1, "STACKP", "VDD",    "STACKP"),
    "e": ("dummy", PMOS, 10.8, 0.8, 1, "VDD",    "VDD",    "VDD"),
}

NMOS_UNITS = {
    "d": ("dummy", NMOS,  1.0, 1.0,  1, "VSS",    "VSS",    "VSS"),
    "s": ("XSAN",  NMOS,  1.0, 0.45, 1, "PD",     "VSS",    "BIASN"),
    "n": ("XMSN",  NMOS,  4.0, 2.0,  1, "VBN",    "VSS",    "BIASP"),
    "c": ("XMFN2", NMOS,  2.8, 2.0,  1, "BIASN",  "MIRN",   "MIRP"),
    "F": ("XMFN",  NMOS,  3.2, 2.0,  1, "BIASN",  "GATEN",  "GATEP"),
    "D": ("XMDN2", NMOS,  2.0, 2.0,  1, "BIASN",  "STACKN", "BIASN"),
    "r": ("XMDN1", NMOS,  1.5, 0.5,  1, "STACKN", "VSS",    "STACKN"),
    "e": ("dummy", NMOS,  1.5, 0.5,  1, "VSS",    "VSS",    "VSS"),
}

# ============================================================================
# Floor plan
# ============================================================================
# Each row is written left to right as its units appear and is centred on
# x = 0. Units of unequal width share the row's centre line, so the two
# devices of a pair sit on one line in y. The PMOS row has its gates below,
# the NMOS row above, so both gate channels lie between the two rings.
#
# row: (units, centre line y, gates, gate channel, strip channel, left to right)

ROWS = {
    "P": (PMOS_UNITS, -12.40, "down", "P gates", "P strips", "d s p c F D r e"),
    "N": (NMOS_UNITS, -33.36, "up",   "N gates", "N strips", "d s n c F D r e"),
}

# Metal2 tracks from the top down; the output gates run nearest the rows
CHANNELS = {
    "P strips": channel(-1.19,  ["VDD", "BIASN", "BIASP", "MIRP", "MIRN", "STACKP", "GATEP", "GATEN"]),
    "P gates":  channel(-19.71, ["BIASP", "STACKP", "VBP", "PDN", "VDD"]),
    "N gates":  channel(-27.57, ["VSS", "PD", "VBN", "STACKN", "BIASN"]),
    "N strips": channel(-36.23, ["GATEN", "GATEP", "STACKN", "MIRN", "MIRP", "BIASP", "BIASN", "VSS"]),
}

# Tap rings, centre y of their top and bottom lines
NTAP_LINES   = (0.00, -23.38)
PTAP_LINES   = (-26.38, -41.76)
RING_CLEAR   = 1.30     # row end to the centre of its ring's side

# Metal3 buses, each from its net's highest track to its lowest with a via
# stack on every track of the net between
BUSES = [
    # net       x
    ("BIASP",  -9.30),
    ("BIASN",  -8.40),
    ("MIRP",   -4.20),
    ("MIRN",   -3.30),
    ("GATEP",   2.40),
    ("GATEN",   3.30),
    ("STACKP",  8.85),
    ("STACKN",  8.85),
]

PORTS = ["VDD", "VSS", "VBP", "VBN", "GATEP", "GATEN", "MIRP", "MIRN", "PD", "PDN"]
LABELLED = ["BIASP", "BIASN"]

# Pairs that stand side by side on one centre line, at most BESIDE apart
PAIRS = [
    ("XMFP", "XMDP2"),
    ("XMFN", "XMDN2"),
    ("XMFP2", "XMFP"),
    ("XMFN2", "XMFN"),
]
BESIDE = 3.30           # one unit of 2 um length and the gap between units


# ============================================================================
# Placement
# ============================================================================

def placement(rows=ROWS):
    """Every unit as (row, spec, x of its left edge, gate edge y, gates)."""
    placed = []
    for name, (units, centre, side, _, _, text) in rows.items():
        symbols = text.split()
        kit.check_row_ends(name, units, symbols)
        x = -kit.row_width(units, symbols) / 2
        for symbol in symbols:
            spec = units[symbol]
            half = spec[2] / 2
            placed.append((name, spec, x, centre - half if side == "down" else centre + half, side))
            x += unit_width(spec[3], spec[4]) + kit.UNIT_GAP
    return placed


def tracks_of(name):
    return {net: y for net, y, *_ in CHANNELS[name]}


def place(rows=ROWS):
    """A drawing with every unit of the rows placed and wired to its tracks;
    stops when a pair is not side by side."""
    draw = kit.Drawing(TOP)
    for name, spec, x, base, side in placement(rows):
        _, _, _, gates, strips, _ = rows[name]
        gate_tracks, strip_tracks = tracks_of(gates), tracks_of(strips)
        missing = {spec[5]} - set(gate_tracks) | set(spec[6:]) - set(strip_tracks)
        if missing:
            raise LayoutError(f"{spec[0]} in row {name} has no track for {sorted(missing)}")
        draw.unit(spec, x, base, side, gate_tracks[spec[5]], strip_tracks)
    check_beside(draw.centres, PAIRS)
    return draw


def check_beside(centres, pairs, limit=BESIDE):
    """Prints the offset of each pair's second device from its first, from
    the width-weighted centres of the placed units, and stops when one lies
    off the first's centre line or further away in x than the limit."""
    sums = kit.weighted_sums(centres)
    failures = []
    for first, second in pairs:
        missing = [device for device in (first, second) if device not in sums]
        if missing:
            raise LayoutError(f"paired devices not placed: {missing}")
        (weight_a, x_a, y_a), (weight_b, x_b, y_b) = sums[first], sums[second]
        dx = round(x_b / weight_b - x_a / weight_a, 3) + 0.0
        dy = round(y_b / weight_b - y_a / weight_a, 3) + 0.0
        print(f"beside {second:<5} from {first:<5}  dx {dx:+.3f}  dy {dy:+.3f} um")
        if abs(dx) > limit or abs(dy) > kit.CENTROID_LIMIT:
            failures.append(f"{second} lies {dx:+.3f}, {dy:+.3f} um from {first}")
    if failures:
        raise LayoutError("pair apart: " + "; ".join(failures))


def ring_x(rows=ROWS):
    """Centre of the rings' sides, from the longest row."""
    return max(kit.row_width(units, text.split()) for units, *_, text in rows.values()) / 2 + RING_CLEAR


# ============================================================================
# Assembly
# ============================================================================

def build(out):
    draw = place()
    side_x = ring_x()

    # pSD over the PMOS row
    units, centre, _, _, _, text = ROWS["P"]
    half = kit.row_width(units, text.split()) / 2
    height = max(units[symbol][2] for symbol in text.split())
    draw.box("psd", -half - 0.18, centre - height / 2 - 0.40, half + 0.18, centre + height / 2 + 0.40)

    # Rings, well and thick oxide
    draw.ring("ntap", -side_x, NTAP_LINES[1], side_x, NTAP_LINES[0])
    draw.ring("ptap", -side_x, PTAP_LINES[1], side_x, PTAP_LINES[0])
    draw.well(-side_x, NTAP_LINES[1], side_x, NTAP_LINES[0])
    outer = kit.TAP_WIDTH / 2 + kit.THICKOX_OVER
    draw.box("thickox", -side_x - outer, PTAP_LINES[1] - outer, side_x + outer, NTAP_LINES[0] + outer)

    # Tracks across the cell, rails tied down to their ring at both sides
    end = side_x + 0.30
    levels = {}
    for tracks in CHANNELS.values():
        for net, y, *span in tracks:
            left, right = span or (-end, end)
            draw.box("metal2", left, y - kit.TRACK / 2, right, y + kit.TRACK / 2)
            levels.setdefault(net, []).append(y)
            if net in ("VDD", "VSS"):
                for x in (-side_x, side_x):
                    draw.square("via1", x, y, kit.VIA)

    # Buses
    for net, x in BUSES:
        ys = levels[net]
        draw.box("metal3", x - kit.TRACK / 2, min(ys), x + kit.TRACK / 2, max(ys))
        for y in ys:
            draw.stack(x, y, "metal2", "metal3")
    unjoined = [net for net, ys in levels.items()
                if len(ys) > 1 and net not in {bus for bus, _ in BUSES} | {"VDD", "VSS"}]
    if unjoined:
        raise LayoutError(f"nets on several tracks with no bus: {unjoined}")

    # Ports and read nets on the left end of each net's first track
    missing = set(PORTS + LABELLED) - set(levels)
    if missing:
        raise LayoutError(f"ports without a track: {sorted(missing)}")
    for net in PORTS + LABELLED:
        y = levels[net][0]
        draw.label(net, "metal2", -side_x + 0.6, y - kit.TRACK / 2, -side_x + 1.6, y + kit.TRACK / 2)

    print(f"area {draw.area():.1f} um2")
    draw.write(out)


if __name__ == "__main__":
    sys.exit(kit.main(sys.argv[1:], TOP, build))
