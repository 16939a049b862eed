#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rropamp_output.py  Layout of the output pair, Miller halves and current limit
# ---------------------------------------------------------------------------
import math
import sys

import kit
from kit import NMOS, PMOS, TRACK, VIA

TOP = "rropamp_output"

# ============================================================================
# Units
# ============================================================================
# symbol: (device, kind, finger width, length, fingers, gate, source, drain)

PMOS_UNITS = {
    "e":  ("dummy", PMOS, 18.0, 0.8,  1, "VDD",    "VDD",    "VDD"),
    "P":  ("XMPO",  PMOS, 18.0, 0.8, 12, "GATEP",  "VDD",    "OUT"),
    "S":  ("XMSP",  PMOS,  3.0, 0.8,  1, "GATEP",  "VDD",    "DRAINP"),
    "d":  ("dummy", PMOS,  4.0, 0.5,  1, "VDD",    "VDD",    "VDD"),
    "KP": ("XMKP",  PMOS,  4.0, 0.4,  1, "CASC",   "DRAINP", "SENSP"),
    "C":  ("XMCP",  PMOS,  4.0, 0.4,  1, "CLAMPP", "VDD",    "GATEP"),
    "Q":  ("XMQP",  PMOS,  4.0, 0.4,  1, "CLAMPP", "VDD",    "CLAMPP"),
    "D":  ("XMDN",  PMOS,  2.0, 0.4,  1, "SENSN",  "VDD",    "SENSN"),
    "M":  ("XMMN",  PMOS,  2.0, 0.4,  1, "SENSN",  "VDD",    "CLAMPN"),
    "TN": ("XMTN",  PMOS,  5.0, 1.0,  2, "VBP",    "VDD",    "SENSN"),
    "SG": ("XSGP",  PMOS,  3.0, 0.4,  2, "PDN",    "VDD",    "GATEP"),
    "K":  ("XKP",   PMOS,  0.5, 4.0,  1, "VSS",    "VDD",    "CLAMPP"),
}

NMOS_UNITS = {
    "e":  ("dummy", NMOS,  3.75, 0.5,  1, "VSS",    "VSS",    "VSS"),
    "N":  ("XMNO",  NMOS,  3.75, 0.5,  8, "GATEN",  "VSS",    "OUT"),
    "S":  ("XMSN",  NMOS,  0.5,  0.5,  1, "GATEN",  "VSS",    "DRAINN"),
    "d":  ("dummy", NMOS,  2.5,  0.5,  1, "VSS",    "VSS",    "VSS"),
    "KN": ("XMKN",  NMOS,  2.0,  0.45, 1, "CASC",   "DRAINN", "SENSN"),
    "TP": ("XMTP",  NMOS,  2.5,  1.0,  2, "VBN",    "VSS",    "SENSP"),
    "DP": ("XMDP",  NMOS,  1.0,  0.5,  1, "SENSP",  "VSS",    "SENSP"),
    "MP": ("XMMP",  NMOS,  1.0,  0.5,  1, "SENSP",  "VSS",    "CLAMPP"),
    "CN": ("XMCN",  NMOS,  2.0,  0.5,  1, "CLAMPN", "VSS",    "GATEN"),
    "QN": ("XMQN",  NMOS,  2.0,  0.5,  1, "CLAMPN", "VSS",    "CLAMPN"),
    "SG": ("XSGN",  NMOS,  3.0,  0.45, 1, "PD",     "VSS",    "GATEN"),
    "K":  ("XKN",   NMOS,  0.5, 12.0,  1, "VDD",    "VSS",    "CLAMPN"),
}

# ============================================================================
# Rows and channels
# ============================================================================
# Each row is written left to right as its units appear, from its left x.
# The output rows have their gates below, the limit rows above, so the four
# rows share one gate channel of two parts. The sense devices sit in the row
# of the output device that each copies, at its length and orientation.
#
# row: (units, left x, gate edge y, gates, gate channel, strip channel, left to right)

ROWS = {
    "P1": (PMOS_UNITS,  3.00, 21.27, "down", "P1 gates", "P1 strips", "e P S e"),
    "P2": (PMOS_UNITS,  3.00, 13.69, "up",   "P2 gates", "P2 strips",
           "d KP C Q C D M M D TN SG K d"),
    "N1": (NMOS_UNITS, 49.30, 21.27, "down", "N1 gates", "N1 strips", "e N S e"),
    "N2": (NMOS_UNITS, 49.30, 13.69, "up",   "N2 gates", "N2 strips",
           "d KN TP DP MP MP DP CN QN CN SG K d"),
}

# Metal2 tracks from the top down, each (net, from x, to x). The PMOS and
# NMOS halves of a channel share its heights; a net on both halves runs in
# two pieces that meet at x = 44.
P, N, MID = (0.5, 32.6), (47.0, 87.6), 44.0
CHANNELS = {
    "P1 strips": kit.channel(40.76, [("DRAINP", 19.5, 32.6), ("VDD", *P)]),
    "P1 gates":  kit.channel(19.96, [("GATEP", 0.5, 41.8), ("VDD", *P)]),
    "P2 gates":  kit.channel(18.72, [("CASC", 1.4, MID), ("CLAMPP", *P), ("SENSN", *P), ("VBP", *P),
                                     ("PDN", *P), ("VDD", 0.5, MID), ("VSS", 0.5, MID)]),
    "P2 strips": kit.channel(7.82,  [("VDD", *P), ("DRAINP", *P), ("GATEP", *P), ("SENSP", 0.5, MID),
                                     ("SENSN", 0.5, MID), ("CLAMPP", 0.5, MID), ("CLAMPN", 0.5, MID)]),
    "N1 strips": kit.channel(26.51, [("DRAINN", 58.5, 63.5), ("VSS", *N)]),
    "N1 gates":  kit.channel(19.96, [("GATEN", 44.6, 87.6), ("VSS", *N)]),
    "N2 gates":  kit.channel(18.72, [("CASC", MID, 53.0), ("SENSP", *N), ("CLAMPN", *N), ("VBN", *N),
                                     ("PD", *N), ("VDD", MID, 87.6), ("VSS", MID, 87.6)]),
    "N2 strips": kit.channel(7.82,  [("VSS", *N), ("DRAINN", *N), ("GATEN", *N), ("SENSP", MID, 87.6),
                                     ("SENSN", MID, 87.6), ("CLAMPP", MID, 87.6), ("CLAMPN", MID, 87.6)]),
}
TRACKS = {name: {net: y for net, y, *_ in channel} for name, channel in CHANNELS.items()}

# Metal3 buses between channels: net, x, upper and lower track
BUSES = [
    ("DRAINP", 24.5, 40.76, 7.20),
    ("GATEP",  25.4, 19.96, 6.58),
    ("CLAMPP", 26.3, 18.10, 4.72),
    ("SENSN",  27.2, 17.48, 5.34),
    ("DRAINN", 63.0, 26.51, 7.20),
    ("GATEN",  63.9, 19.96, 6.58),
    ("SENSP",  64.8, 18.10, 5.96),
    ("CLAMPN", 65.7, 17.48, 4.10),
]

# Rings: centre lines (x0, y0, x1, y1)
NTAP_RING = (1.2, 2.9, 32.1, 41.95)
PTAP_RING = (47.5, 2.9, 86.62, 27.7)
TIES = {"VDD": (NTAP_RING[0], NTAP_RING[2]), "VSS": (PTAP_RING[0], PTAP_RING[2])}

# ============================================================================
# Output pair
# ============================================================================
# The fingers' strips carry the output current, up to 5 mA where the limit
# holds it, which a 0.26 um Metal1 strip cannot (0.36 mA). Each strip is
# doubled on Metal2 with a via column and reaches a Metal3 plate over the
# device, VDD or VSS over one part and OUT over the other.
#
# device: (Metal1 and Metal2 strip width, pad of each net, plate of each net)
POWER = {
    "XMPO": ((0.60, 0.80), {"VDD": 25.27, "OUT": 35.27},
             {"VDD": (19.10, 29.97), "OUT": (30.57, 39.07)}),
    "XMNO": ((0.50, 0.64), {"VSS": 22.27, "OUT": 24.02},
             {"VSS": (17.20, 22.70), "OUT": (23.30, 28.30)}),
}
PLATE_X = {"XMPO": (4.80, 19.80), "XMNO": (50.90, 58.60)}
VIA_PITCH = 0.41

# OUT on Metal4 over both OUT plates and into the gap between the Miller
# halves, where Via4 and TopVia1 reach the top plates on TopMetal1
OUT_METAL4 = [(4.80, 23.30, 19.80, 39.07), (4.80, 23.30, 58.60, 28.30), (42.20, 23.30, 44.20, 30.10)]
OUT_METAL5 = (42.80, 23.30, 43.60, 30.10)
OUT_BRIDGE = (41.00, 23.00, 45.40, 30.30)

# The Miller halves lie over the rows, so the cell is no larger than they
# are. Their bottom plates, ZEROP and ZERON on Metal5, then face the OUT
# plane on Metal4, which adds 32 and 11 fF across the 2.5 pF halves.
#
# Miller halves (MIM origin) and nulling resistors (PCell origin), mirror-wise about x = 43.2
CAPS = {"XCCP": (0.6, 1.75), "XCCN": (44.8, 1.75)}
NULLING = {"XRZP": (40.8, 29.0), "XRZN": (44.6, 29.0)}
CASC_RESISTOR = (50.3, 0.0)       # rhigh turned to run along x, its OUT end here

PORTS = [
    ("OUT",   "metal4", (20.00, 23.30, 40.00, 28.30)),
    ("VDD",   "metal3", (4.80, 19.10, 19.80, 29.97)),
    ("VSS",   "metal3", (50.90, 17.20, 58.60, 22.70)),
    ("GATEP", "metal2", (28.00, 19.77, 31.00, 20.15)),
    ("GATEN", "metal2", (67.00, 19.77, 70.00, 20.15)),
    ("VBP",   "metal2", (28.00, 16.67, 31.00, 17.05)),
    ("VBN",   "metal2", (67.00, 16.67, 70.00, 17.05)),
    ("PDN",   "metal2", (28.00, 16.05, 31.00, 16.43)),
    ("PD",    "metal2", (67.00, 16.05, 70.00, 16.43)),
]

# Matched groups: (pair, devices that share the pair's centre)
CENTROIDS = [
    (("XMQP", "XMCP"), ()),
    (("XMDN", "XMMN"), ()),
    (("XMDP", "XMMP"), ()),
    (("XMQN", "XMCN"), ()),
]


def placement(rows=ROWS):
    """Every unit as (row, unit, x of its left edge, gate edge y, gates)."""
    placed = []
    for name, (units, left, base, side, _, _, text) in rows.items():
        symbols = text.split()
        kit.check_row_ends(name, units, symbols)
        x = left
        for symbol in symbols:
            placed.append((name, units[symbol], x, base, side))
            x += kit.unit_width(units[symbol][3], units[symbol][4]) + kit.UNIT_GAP
    return placed


def power_strips(draw, spec, x, base):
    """An output device's strips on Metal1 and Metal2 with a Via1 column,
    and Via2 pairs into the plate of each strip's net."""
    device, _, width, length, fingers, _, source, drain = spec
    (metal1, metal2), pads, plates = POWER[device]
    for index, strip in enumerate(kit.strips(length, fingers)):
        net = source if index % 2 == 0 else drain
        centre = x + strip
        draw.box("metal1", centre - metal1 / 2, base, centre + metal1 / 2, base + width)
        draw.box("metal2", centre - metal2 / 2, base, centre + metal2 / 2, base + width)
        # the unit's own via pair sits at the pad; the column keeps a pitch from it
        first = math.ceil((base + 0.25 - pads[net]) / VIA_PITCH)
        last = math.floor((base + width - 0.25 - pads[net]) / VIA_PITCH)
        for step in range(first, last + 1):
            if step:
                draw.square("via1", centre, pads[net] + step * VIA_PITCH, VIA)
        low, high = plates[net]
        y = max(low, base) + 0.20
        while y + 0.20 <= min(high, base + width):
            draw.via_pair("via2", centre, y)
            y += VIA_PITCH
    low, high = PLATE_X[device]
    for net, (bottom, top) in plates.items():
        draw.box("metal3", low, bottom, high, top)


def grid(draw, via, x0, y0, x1, y1, pitch=1.0):
    """Vias of one layer over a box, a pitch apart."""
    y = y0 + 0.3
    while y <= y1 - 0.3:
        x = x0 + 0.3
        while x <= x1 - 0.3:
            draw.square(via, x, y, VIA)
            x += pitch
        y += pitch


# ============================================================================
# Assembly
# ============================================================================

def draw_rows(draw, rows=ROWS):
    """Every unit of the rows, taken to its channels' tracks."""
    for name, spec, x, base, side in placement(rows):
        _, _, _, _, gate_channel, strip_channel, _ = rows[name]
        device, gate = spec[0], spec[5]
        strip_y = POWER[device][1] if device in POWER else TRACKS[strip_channel]
        draw.unit(spec, x, base, side, TRACKS[gate_channel][gate], strip_y)
        if device in POWER:
            power_strips(draw, spec, x, base)


def build(out):
    draw = kit.Drawing(TOP)
    draw_rows(draw)
    kit.check_centroids(draw.centres, CENTROIDS)

    # pSD over each PMOS row
    for name in ("P1", "P2"):
        units, left, base, side, _, _, text = ROWS[name]
        symbols = text.split()
        right = left + kit.row_width(units, symbols)
        height = max(units[s][2] for s in symbols)
        sign = 1 if side == "down" else -1
        draw.box("psd", left - 0.18, base - sign * 0.40, right + 0.18, base + sign * (height + 0.40))

    # Rings, well and thick oxide
    draw.ring("ntap", *NTAP_RING)
    draw.ring("ptap", *PTAP_RING)
    draw.well(*NTAP_RING)
    for x0, y0, x1, y1 in (NTAP_RING, PTAP_RING):
        grow = kit.TAP_WIDTH / 2 + kit.THICKOX_OVER
        draw.box("thickox", x0 - grow, y0 - grow, x1 + grow, y1 + grow)

    # Tracks, rails tied to their ring
    for channel in CHANNELS.values():
        for net, y, left, right in channel:
            draw.box("metal2", left, y - TRACK / 2, right, y + TRACK / 2)
            for x in TIES.get(net, ()):
                if left < x < right:
                    draw.square("via1", x, y, VIA)

    # Buses
    for net, x, top, bottom in BUSES:
        draw.box("metal3", x - TRACK / 2, bottom, x + TRACK / 2, top)
        draw.stack(x, top, "metal2", "metal3")
        draw.stack(x, bottom, "metal2", "metal3")

    # Supply plates tied to the rail under them
    for x in (8.0, 12.0, 16.0):
        draw.stack(x, TRACKS["P1 gates"]["VDD"], "metal2", "metal3")
    for x in (52.5, 54.5, 56.5):
        draw.stack(x, TRACKS["N1 gates"]["VSS"], "metal2", "metal3")

    # OUT on Metal4, Metal5 and TopMetal1
    for box in OUT_METAL4:
        draw.box("metal4", *box)
    grid(draw, "via3", 4.80, 30.57, 19.80, 39.07)
    grid(draw, "via3", 50.90, 23.30, 58.60, 28.30)
    draw.box("metal5", *OUT_METAL5)
    draw.box("topmetal1", *OUT_BRIDGE)
    for step in range(16):
        draw.via_pair("via4", 43.2, 23.60 + step * VIA_PITCH)
    for step in range(8):
        draw.square("topvia1", 43.2, 23.70 + step * 0.84, 0.42)

    # Miller halves, OUT on the top plate
    cap = draw.pcell("cmim", w="41u", l="41u")
    for x, y in CAPS.values():
        draw.place(cap, x, y)

    # Nulling resistors: the gate end to its track, the other end up to the bottom plate
    resistor = draw.pcell("rppd", w="1u", l="12u", b=0)
    gate_y = TRACKS["P1 gates"]["GATEP"]
    for x, y in NULLING.values():
        draw.place(resistor, x, y)
        centre = x + 0.5
        draw.box("metal1", centre - 0.25, gate_y - 0.06, centre + 0.25, y)
        draw.stack(centre, gate_y, "metal1", "metal2")
        draw.stack(centre, y + 12.22, "metal1", "metal5")

    # Cascode gate resistor along the bottom, CASC end up to its track, OUT end to Metal4
    x, y = CASC_RESISTOR
    casc_y = TRACKS["P2 gates"]["CASC"]
    draw.place(draw.pcell("rhigh", w="0.5u", l="48u", b=0), x, y, rotate=90)
    draw.stack(x - 48.55, y + 0.25, "metal1", "metal3")
    draw.box("metal3", x - 48.55 - TRACK / 2, y + 0.06, x - 48.55 + TRACK / 2, casc_y)
    draw.stack(x - 48.55, casc_y, "metal2", "metal3")
    draw.stack(x + 0.45, y + 0.25, "metal1", "metal3")
    draw.box("metal3", 50.16, y + 0.06, 50.54, 26.20)
    draw.stack(50.35, 25.80, "metal3", "metal4", vertical=True)

    # Ports
    for net, metal, box in PORTS:
        draw.label(net, metal, *box)

    print(f"area {draw.area():.1f} um2")
    draw.write(out)


if __name__ == "__main__":
    sys.exit(kit.main(sys.argv[1:], TOP, build))
