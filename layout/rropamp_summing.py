#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rropamp_summing.py  Layout of the folded-cascode summing stage
# ---------------------------------------------------------------------------
import sys

import kit
from kit import NMOS, PMOS, LayoutError, channel, unit_width

TOP = "rropamp_summing"

# ============================================================================
# Units
# ============================================================================
# symbol: (device, kind, finger width, length, fingers, gate, source, drain)

PMOS_UNITS = {
    "d": ("dummy", PMOS, 12.0, 2.0, 1, "VDD",  "VDD",    "VDD"),
    "e": ("XMPC1", PMOS, 12.0, 2.0, 1, "VBPC", "PFOLD1", "MIRP"),
    "f": ("XMPC2", PMOS, 12.0, 2.0, 1, "VBPC", "PFOLD2", "GATEP"),
    "A": ("XMPS1", PMOS, 13.5, 1.5, 3, "MIRP", "VDD",    "PFOLD1"),
    "B": ("XMPS2", PMOS, 13.5, 1.5, 3, "MIRP", "VDD",    "PFOLD2"),
}

# XMNC1 and XMNC2 are each drawn as two 4 um units, one on either side of
# the mirror, so that the pair shares the mirror's centre
NMOS_UNITS = {
    "d": ("dummy", NMOS,  4.0, 2.0, 1, "VSS",  "VSS",    "VSS"),
    "e": ("XMNC1", NMOS,  4.0, 2.0, 1, "VBNC", "NFOLD1", "MIRN"),
    "f": ("XMNC2", NMOS,  4.0, 2.0, 1, "VBNC", "NFOLD2", "GATEN"),
    "A": ("XMNS1", NMOS, 13.5, 3.0, 2, "MIRN", "VSS",    "NFOLD1"),
    "B": ("XMNS2", NMOS, 13.5, 3.0, 2, "MIRN", "VSS",    "NFOLD2"),
}

# ============================================================================
# Floor plan
# ============================================================================
# Each row is written left to right as its units appear and is centred on
# x = 0. The gate edge is the Activ edge that faces the gate bars; the PMOS
# row has its gates below, the NMOS row above, so both gate channels lie
# between the two rings.
#
# row: (units, gate edge y, gates, gate channel, strip channel, left to right)

ROWS = {
    "P": (PMOS_UNITS, -18.04, "down", "P gates", "P strips", "d e f A B B A f e d"),
    "N": (NMOS_UNITS, -28.52, "up",   "N gates", "N strips", "d e f A B B A f e d"),
}

# Metal2 tracks from the top down. The fold nodes of each side sit between
# their branch node and the rail, and the NMOS channels mirror the PMOS
# ones, so PFOLD1/PFOLD2 and NFOLD1/NFOLD2 see the same neighbours.
CHANNELS = {
    "P strips": channel(-1.19,  ["MIRP", "PFOLD1", "VDD", "PFOLD2", "GATEP"]),
    "P gates":  channel(-19.35, ["VBPC", "MIRP", "VDD"]),
    "N gates":  channel(-25.97, ["VSS", "MIRN", "VBNC"]),
    "N strips": channel(-42.89, ["GATEN", "NFOLD2", "VSS", "NFOLD1", "MIRN"]),
}

# Tap rings, centre y of their top and bottom lines
NTAP_LINES = (0.00, -21.78)
PTAP_LINES = (-24.78, -46.56)
RING_CLEAR = 1.30       # row end to the centre of its ring's side

# Metal3 buses from each mirror's drain track to its gate track, with a via
# stack on every track of the net
BUSES = [
    # net    x
    ("MIRP", 0.00),
    ("MIRN", 0.00),
]

PORTS = ["VDD", "VSS", "VBPC", "VBNC", "PFOLD1", "PFOLD2", "NFOLD1", "NFOLD2",
         "GATEP", "GATEN", "MIRP", "MIRN"]

# Matched groups: (pair, devices that share the pair's centre)
CENTROIDS = [
    (("XMPS1", "XMPS2"), ()),
    (("XMPC1", "XMPC2"), ()),
    (("XMNS1", "XMNS2"), ()),
    (("XMNC1", "XMNC2"), ()),
]


# ============================================================================
# Placement
# ============================================================================

def placement(rows=ROWS):
    """Every unit as (row, spec, x of its left edge, gate edge y, gates)."""
    placed = []
    for name, (units, base, side, _, _, text) in rows.items():
        symbols = text.split()
        kit.check_row_ends(name, units, symbols)
        x = -kit.row_width(units, symbols) / 2
        for symbol in symbols:
            spec = units[symbol]
            placed.append((name, spec, x, base, side))
            x += unit_width(spec[3], spec[4]) + kit.UNIT_GAP
    return placed


def tracks_of(name):
    return {net: y for net, y, *_ in CHANNELS[name]}


def place(rows=ROWS):
    """A drawing with every unit of the rows placed and wired to its tracks;
    stops when a matched group is off its centre."""
    draw = kit.Drawing(TOP)
    for name, spec, x, base, side in placement(rows):
        _, _, _, gates, strips, _ = rows[name]
        gate_tracks, strip_tracks = tracks_of(gates), tracks_of(strips)
        missing = {spec[5]} - set(gate_tracks) | set(spec[6:]) - set(strip_tracks)
        if missing:
            raise LayoutError(f"{spec[0]} in row {name} has no track for {sorted(missing)}")
        draw.unit(spec, x, base, side, gate_tracks[spec[5]], strip_tracks)
    kit.check_centroids(draw.centres, CENTROIDS)
    return draw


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
    units, base, _, _, _, text = ROWS["P"]
    half = kit.row_width(units, text.split()) / 2
    height = max(units[symbol][2] for symbol in text.split())
    draw.box("psd", -half - 0.18, base - 0.40, half + 0.18, base + height + 0.40)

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

    # Ports on the left end of each net's first track
    missing = set(PORTS) - set(levels)
    if missing:
        raise LayoutError(f"ports without a track: {sorted(missing)}")
    for net in PORTS:
        y = levels[net][0]
        draw.label(net, "metal2", -side_x + 0.6, y - kit.TRACK / 2, -side_x + 1.6, y + kit.TRACK / 2)

    print(f"area {draw.area():.1f} um2")
    draw.write(out)


if __name__ == "__main__":
    sys.exit(kit.main(sys.argv[1:], TOP, build))
