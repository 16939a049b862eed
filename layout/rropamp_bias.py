#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rropamp_bias.py  Layout of the bias block
# ---------------------------------------------------------------------------
# Run with $PYTHON_EXE (its klayout module). The cell is 105.5 um wide, set
# by XMPU's 100 um gate, and is drawn from the top down: the NWell with the
# PMOS rows; the 3 x 3 NMOS array of the beta multiplier, the rppd column,
# the small NMOS rows and the three MIMs; the rhigh divider along the bottom.
# x runs from the cell's left edge, y down from its top edge.

import sys

import kit
from kit import NMOS, PMOS, LayoutError, channel, unit_width

TOP = "rropamp_bias"
WIDTH = 105.5
RAIL = (0.30, WIDTH - 0.30)   # span of a track given none
HALF_TRACK = kit.TRACK / 2

# ============================================================================
# MOS units
# ============================================================================
# symbol: (device, kind, finger width, length, fingers, gate, source, drain)

PMOS_UNITS = {
    "u":  ("dummy", PMOS,  0.5,   0.5, 1, "VDD",  "VDD", "VDD"),
    "U":  ("XMPU",  PMOS,  0.5, 100.0, 1, "PD",   "VDD", "SU"),
    "d":  ("dummy", PMOS,  6.0,   2.0, 1, "VDD",  "VDD", "VDD"),
    "a":  ("XMP1",  PMOS,  6.0,   2.0, 1, "VBP",  "VDD", "VBP"),
    "b":  ("XMP2",  PMOS,  6.0,   2.0, 1, "VBP",  "VDD", "NG"),
    "c":  ("XMP3",  PMOS,  6.0,   2.0, 1, "VBP",  "VDD", "VBN"),
    "e":  ("XMP4",  PMOS,  3.0,   2.0, 1, "VBP",  "VDD", "VBNC"),
    "s":  ("dummy", PMOS,  4.0,   0.5, 1, "VDD",  "VDD", "VDD"),
    "SR": ("XSR",   PMOS,  4.0,   0.4, 1, "PD",   "VBP", "ND"),
    "BP": ("XSBP",  PMOS,  2.0,   0.4, 1, "PDN",  "VDD", "VBP"),
    "BC": ("XSBPC", PMOS,  2.0,   0.4, 1, "PDN",  "VDD", "VBPC"),
    "P6": ("XMP6",  PMOS,  3.0,   2.0, 1, "VBPC", "PX",  "VBPC"),
    "P7": ("XMP7",  PMOS,  3.0,   8.0, 1, "VBPC", "VDD", "PX"),
    "SD": ("XSD",   PMOS,  4.0,   0.4, 2, "PD",   "VDD", "DIVT"),
}

# XMN1 and each of XMN2's eight units are 48 um in four fingers of 12 um
NMOS_UNITS = {
    "n":  ("dummy", NMOS, 12.0,  2.0,  1, "VSS",  "VSS", "VSS"),
    "A":  ("XMN1",  NMOS, 12.0,  2.0,  4, "NG",   "VSS", "NG"),
    "B":  ("XMN2",  NMOS, 12.0,  2.0,  4, "NG",   "NR",  "ND"),
    "m":  ("dummy", NMOS,  1.0,  0.45, 1, "VSS",  "VSS", "VSS"),
    "N3": ("XMN3",  NMOS,  4.0,  2.0,  1, "VBN",  "VSS", "VBN"),
    "N6": ("XMN6",  NMOS,  1.0,  2.0,  1, "VBN",  "VSS", "VBPC"),
    "BN": ("XSBN",  NMOS,  1.0,  0.45, 1, "PD",   "VSS", "VBN"),
    "N4": ("XMN4",  NMOS,  1.0,  2.0,  1, "VBNC", "NX",  "VBNC"),
    "N5": ("XMN5",  NMOS,  1.0,  8.5,  1, "VBNC", "VSS", "NX"),
    "BC": ("XSBNC", NMOS,  1.0,  0.45, 1, "PD",   "VSS", "VBNC"),
    "SO": ("XMSO",  NMOS,  1.0,  0.45, 1, "PD",   "VSS", "SU"),
    "SD": ("XMSD",  NMOS,  4.0,  1.0,  1, "NG",   "VSS", "SU"),
    "SU": ("XMSU",  NMOS,  2.0,  1.0,  1, "SU",   "NG",  "VBP"),
    "SG": ("XSNG",  NMOS,  1.0,  0.45, 1, "PD",   "VSS", "NG"),
}

# ============================================================================
# Rows
# ============================================================================
# row: (units, left x, gate edge y, gates, gate channel, strip channel, units
# left to right). The gate edge is the Activ edge that faces the gate bar.
# The PMOS mirror interleaves XMP1 (a), XMP2 (b) and XMP3 (c), two 6 um
# units each, about XMP4 (e). Its units are no narrower than 6 um because
# the sources that copy VBP elsewhere are 12 um fingers, and the kit's PMOS
# carries about 0.8 % more current per um at 6 um than at 12 um, 2.4 % at
# 3 um. The 3 x 3 array has XMN1 (A) at its centre and XMN2's eight units
# (B) around it, with equal gaps between the rows.

ROWS = {
    "PU": (PMOS_UNITS,  0.63,  -2.70, "down", "P gates", "PU strips", "u U u"),
    "PM": (PMOS_UNITS,  1.50,  -6.86, "up",   "P gates", "P strips",
           "d a b c e c b a d"),
    "PS": (PMOS_UNITS, 80.00,  -6.86, "up",   "P gates", "P strips", "s SR BP BC P6 P7 SD s"),
    "N1": (NMOS_UNITS,  2.30, -32.40, "down", "N1/N2 gates", "N1 strips", "n B B B n"),
    "N2": (NMOS_UNITS,  2.30, -35.32, "up",   "N1/N2 gates", "N2/N3 strips", "n B A B n"),
    "N3": (NMOS_UNITS,  2.30, -62.24, "down", "N3 gates", "N2/N3 strips", "n B B B n"),
    "S1": (NMOS_UNITS, 52.00, -25.60, "down", "S gates", "S1 strips", "m N3 N6 BN N4 N5 BC m"),
    "S2": (NMOS_UNITS, 53.00, -31.00, "up",   "S gates", "S2 strips", "m SO SD SU SG m"),
}

# Metal2 tracks from the top down, each a net or (net, from x, to x). The
# switches' ends of the PMOS channels reuse the heights of the mirror's
# tracks. VSS in the N3 gates is the ring's lower line, two pitches down.
CHANNELS = {
    "PU strips":    channel(-1.20,  ["VDD", ("SU", 58.55, 103.30)]),
    "P gates":      channel(-3.85,  [("PD", 62.85, 102.85), "VDD", ("VBP", 5.00, 43.20), ("VBPC", 79.15, 91.35)])
                    + channel(-5.09, [("PDN", 83.70, 86.20)]),
    "P strips":     channel(-13.36, [("VBP", 6.90, 84.80), ("NG", 10.20, 42.30), ("VBN", 13.45, 44.05),
                                     ("VBNC", 16.75, 44.95), ("ND", 39.65, 83.10), "VDD"])
                    + channel(-14.60, [("PX", 86.50, 99.10), ("VBPC", 79.15, 89.80), ("DIVT", 96.69, 100.80)]),
    "N1 strips":    channel(-18.70, [("VSS", 0.70, 79.50), ("NR", 1.20, 39.45), ("ND", 1.20, 40.35)]),
    "N1/N2 gates":  channel(-33.55, [("NG", 1.20, 42.25), ("VSS", 0.90, 40.92)]),
    "N2/N3 strips": channel(-47.77, [("VSS", 0.90, 40.92), ("NG", 1.20, 42.25), ("NR", 1.20, 39.45),
                                     ("ND", 1.20, 40.35)]),
    "N3 gates":     channel(-63.39, [("NG", 1.20, 42.25), ("VSS", 0.70, 41.12)], pitch=1.21),
    "S1 strips":    channel(-18.70, [("VSS", 0.70, 79.50), ("VBN", 43.35, 61.62), ("VBPC", 59.19, 79.85),
                                     ("VBNC", 44.25, 76.41), ("NX", 61.82, 74.68)]),
    "S gates":      channel(-26.75, [("VBN", 43.35, 59.40), ("VBNC", 44.25, 74.19), ("PD", 55.00, 75.92),
                                     ("VSS", 50.60, 79.30), ("NG", 41.55, 57.45), ("SU", 58.55, 59.80)]),
    "S2 strips":    channel(-35.50, [("SU", 55.30, 59.25), ("NG", 41.55, 62.40), ("VBP", 42.45, 60.70),
                                     ("VSS", 50.40, 79.50)]),
}

# Tap lines: (centre line from x, to x, at y), the ptap ones with "h", or
# (at x, from y, to y, "v")
NTAP_LINES = [(0.70, 104.80, -1.20), (0.70, 104.80, -16.46)]
PTAP_LINES = [(0.70, 79.50, -18.70, "h"), (0.70, 41.12, -64.60, "h"),
              (1.20, -18.70, -64.60, "v"), (40.62, -18.70, -64.60, "v"),
              (50.40, 79.50, -37.36, "h"),
              (50.90, -18.70, -37.36, "v"), (79.00, -18.70, -37.36, "v")]
NWELL = (0.0, 0.0, WIDTH, -17.58)          # NW.e1 over the lower ntap, NW.f1 to the ptap
THICKOX = [(0.0, 0.0, WIDTH, -17.58), (0.0, -17.58, 41.62, -65.40), (49.90, -17.58, 80.00, -38.36)]

# Metal3 buses, (net, x, top, bottom): a via pair joins each track of its net
# that it crosses. SU and PD come down over the small rows, beside the
# devices that they drive, since their wiring sets how soon the injector
# starts on enable.
BUSES = [
    ("VDD",    0.90,  -1.20, -16.46),
    ("VDD",  104.60,  -1.20, -16.46),
    ("NR",    39.10, -19.32, -49.01),
    ("ND",    40.00, -15.84, -49.63),
    ("NG",    41.90, -13.98, -63.39),
    ("VBP",   42.80,  -5.09, -36.74),
    ("VBN",   43.70, -14.60, -26.75),
    ("VBNC",  44.60, -15.22, -27.37),
    ("SU",    58.90,  -1.82, -35.50),
    ("PD",    63.20,  -3.85, -27.99),
    ("VBPC",  79.50,  -5.71, -19.94),
    ("VSS",    1.20, -64.60, -78.90),
]

PORTS = ["VDD", "VSS", "VBP", "VBPC", "VBN", "VBNC", "VREF", "VREFL", "VREFH", "PD", "PDN"]
PROBED = ["NR", "NG", "SU"]     # nets that benches read inside the bias

# ============================================================================
# Beta-multiplier resistor XR1
# ============================================================================
# Eight rppd segments of 2 um in series, turned to lie along x, between two
# dummy segments on VSS. Each segment adds its two end resistances (17.5 Ohm
# each at 2 um), so the segments are 7.875 um, not 64.9/8 um: 8 x (260 x
# 7.875/2.006 + 35) Ohm is 8445 Ohm at tt, as one 64.9 um segment (8447 Ohm).
RPPD_W, RPPD_L, RPPD_PITCH = 2.0, 7.875, 2.36
RPPD_LEFT = 42.31             # body's left end
RPPD_TOP = -41.50             # lower edge of the upper dummy's body
RPPD_SEGMENTS = ["dummy"] + ["XR1"] * 8 + ["dummy"]

# ============================================================================
# Reference divider
# ============================================================================
# 104 rhigh units of 0.5 um by 4 um in one row at a pitch of 0.86 um, a
# dummy at each end: XR2 (A) 48 units up to VREFL, XR3 (C) and XR4 (D) one
# each at the centre, XR5 (B) 54 units up to DIVT. The right half is the
# mirror image of the left.
RHIGH_W, RHIGH_L, RHIGH_PITCH = 0.5, 4.0, 0.86
DIVIDER_LEFT = 7.35           # body's left edge of slot 0
DIVIDER_BODY = -77.30         # lower end of the bodies
DIVIDER_UNITS = {"d": "dummy", "A": "XR2", "C": "XR3", "D": "XR4", "B": "XR5"}
DIVIDER = ("d B B B B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A "
           "C D "
           "A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B A B B B B d")

# Slots from VSS to DIVT; the links alternate from the top ends to the
# bottom ends, so the chain enters its first unit and leaves its last at
# the bottom
CHAIN = [
    # XR2, right half inward, then left half inward
    100, 98, 96, 94, 92, 90, 88, 86, 84, 82, 80, 78, 76, 74, 72, 70, 68, 66, 64, 62, 60, 58, 56, 54,
    5, 7, 9, 11, 13, 15, 17, 19, 21, 23, 25, 27, 29, 31, 33, 35, 37, 39, 41, 43, 45, 47, 49, 51,
    # XR3 and XR4
    52, 53,
    # XR5, left half outward, then right half outward
    50, 48, 46, 44, 42, 40, 38, 36, 34, 32, 30, 28, 26, 24, 22, 20, 18, 16, 14, 12, 10, 8, 6, 4, 3, 2, 1,
    55, 57, 59, 61, 63, 65, 67, 69, 71, 73, 75, 77, 79, 81, 83, 85, 87, 89, 91, 93, 95, 97, 99, 101, 102, 103, 104,
]
TAPS = {"VREFL": (51, 51.89), "VREF": (52, 52.75), "VREFH": (53, 50.60)}   # (node after this slot, x)
DIVT_TRACK = -15.84

# ============================================================================
# Decoupling MIMs
# ============================================================================
# cap_cmim 26 um by 26 um, top plate on TopMetal1 (the tap), bottom plate on
# Metal5 (VSS). (net, MIM's lower-left corner, top plate's tab side, tab x,
# y of the Metal4 line to the tap or none)
MIM = 26.0
MIMS = [("VREFH", (78.80, -45.00), "top",    100.00, -74.90),
        ("VREF",  (51.80, -72.00), "bottom",  53.00, None),
        ("VREFL", (78.80, -72.00), "bottom",  80.00, -74.20)]
M5_FILL = (51.20, -18.40, 78.40, -45.60)        # joins the three bottom plates over the small rows
M5_VSS = [(66.00, -37.36), (72.00, -37.36)]     # bottom plates down to the small rows' VSS rail

CENTROIDS = [
    (("XMN1", "XMN2"), ()),
    (("XMP1", "XMP2"), ("XMP3",)),      # XMP4, shorter, stands at their centre in x
    (("XR2", "XR5"), ()),
]


# ============================================================================
# Placement
# ============================================================================

def tracks(name, x0, x1):
    """Each net's track in a channel that meets the span x0 to x1."""
    return {net: y for net, y, *span in CHANNELS[name] if (span or RAIL)[0] < x1 and (span or RAIL)[1] > x0}


def divider_x(slot):
    return round(DIVIDER_LEFT + slot * RHIGH_PITCH + RHIGH_W / 2, 3)


def place(rows=ROWS):
    """A drawing with the MOS rows and the divider's units placed; stops when
    a matched group is off its centre."""
    draw = kit.Drawing(TOP)
    for name, (units, left, base, side, gates, strips, text) in rows.items():
        kit.check_row_ends(name, units, text.split())
        x = left
        for symbol in text.split():
            spec = units[symbol]
            at, width = round(x, 3), unit_width(spec[3], spec[4])
            gate_y, strip_y = tracks(gates, at, at + width), tracks(strips, at, at + width)
            missing = {spec[5]} - set(gate_y) | set(spec[6:]) - set(strip_y)
            if missing:
                raise LayoutError(f"{spec[0]} in row {name} has no track for {sorted(missing)}")
            draw.unit(spec, at, base, side, gate_y[spec[5]], strip_y)
            x += width + kit.UNIT_GAP
        if units is PMOS_UNITS:
            height = max(units[symbol][2] for symbol in text.split())
            sign = -1 if side == "up" else 1
            draw.box("psd", left - 0.18, base - sign * 0.40, x - kit.UNIT_GAP + 0.18, base + sign * (height + 0.40))

    rhigh = draw.pcell("rhigh", w=f"{RHIGH_W}u", l=f"{RHIGH_L}u", b=0)
    for slot, symbol in enumerate(DIVIDER.split()):
        draw.place(rhigh, DIVIDER_LEFT + slot * RHIGH_PITCH, DIVIDER_BODY)
        draw.centres.append((DIVIDER_UNITS[symbol], 1.0, divider_x(slot), DIVIDER_BODY + RHIGH_L / 2))
    kit.check_centroids(draw.centres, CENTROIDS)
    return draw


# ============================================================================
# Assembly
# ============================================================================

def build(out):
    draw = place()

    # Taps, well and thick oxide
    half = kit.TAP_WIDTH / 2
    for x0, x1, y in NTAP_LINES:
        draw.tap("ntap", x0, y - half, x1, y + half)
    for a, b, c, direction in PTAP_LINES:
        if direction == "h":
            draw.tap("ptap", a, c - half, b, c + half)
        else:
            draw.tap("ptap", a - half, c, a + half, b)
    draw.box("nwell", *NWELL)
    for box in THICKOX:
        draw.box("thickox", *box)

    # Tracks, VSS tied to the tap lines it crosses
    vertical_taps = [(a, min(b, c), max(b, c)) for a, b, c, d in PTAP_LINES if d == "v"]
    all_tracks = [(net, y, *(span or RAIL)) for entries in CHANNELS.values() for net, y, *span in entries]
    for net, y, left, right in all_tracks:
        draw.box("metal2", left, y - HALF_TRACK, right, y + HALF_TRACK)
        for x, low, high in vertical_taps:
            if net == "VSS" and low <= y <= high and left <= x <= right:
                draw.square("via1", x, y, kit.VIA)

    # Buses, each joined to the tracks of its net that it crosses
    for net, x, top, bottom in BUSES:
        draw.box("metal3", x - HALF_TRACK, bottom - HALF_TRACK, x + HALF_TRACK, top + HALF_TRACK)
        crossed = [y for name, y, left, right in all_tracks
                   if name == net and bottom - 0.01 <= y <= top + 0.01 and left + 0.34 <= x <= right - 0.34]
        for y in crossed:
            draw.stack(x, y, "metal2", "metal3")
        if len(crossed) < 2 and net != "VSS":
            raise LayoutError(f"bus {net} at x = {x} joins {len(crossed)} track")

    resistor(draw)
    taps = divider(draw)
    mims(draw, taps)

    # Ports and probed nets
    spots = {                  # metal, centre x, centre y, half width, half height
        "VDD":   ("metal2", 10.00,             -1.20,  0.50, 0.19),
        "VSS":   ("metal2", 10.00,             -18.70, 0.50, 0.19),
        "PDN":   ("metal2", 84.95,             -5.09,  0.50, 0.19),
        "VREF":  ("metal3", taps["VREF"][0],   -73.20, 0.19, 0.19),
        "VREFL": ("metal3", taps["VREFL"][0],  -75.50, 0.19, 0.50),
        "VREFH": ("metal3", taps["VREFH"][0],  -75.50, 0.19, 0.50),
    }
    for net, x, top, bottom in BUSES:
        spots.setdefault(net, ("metal3", x, (top + bottom) / 2, 0.19, 0.50))
    for net in PORTS + PROBED:
        metal, x, y, across, along = spots[net]
        draw.label(net, metal, x - across, y - along, x + across, y + along)

    print(f"area {draw.area():.0f} um2")
    draw.write(out)


def resistor(draw):
    """XR1's segments joined end to end, NR at the upper one's left end, VSS
    at the lower one's and at both ends of each dummy."""
    cell = draw.pcell("rppd", w=f"{RPPD_W}u", l=f"{RPPD_L}u", b=0)
    left, right = RPPD_LEFT - 0.28, RPPD_LEFT + RPPD_L + 0.28     # centre x of each end's Metal1
    ys = [round(RPPD_TOP - index * RPPD_PITCH, 3) for index in range(len(RPPD_SEGMENTS))]
    live = [y for device, y in zip(RPPD_SEGMENTS, ys) if device != "dummy"]
    for y in ys:
        draw.place(cell, RPPD_LEFT + RPPD_L, y, rotate=90)
    for index, (upper, lower) in enumerate(zip(live, live[1:])):
        x = right if index % 2 == 0 else left
        draw.box("metal1", x - 0.15, lower + 0.02, x + 0.15, upper + RPPD_W - 0.02)

    # NR to its bus
    bus = next(x for net, x, *_ in BUSES if net == "NR")
    y = live[0] + RPPD_W / 2
    draw.via_pair("via1", left, y, vertical=True)
    draw.box("metal2", left - 0.19, y - 0.35, left + 0.19, y + 0.35)
    draw.box("metal2", bus - 0.35, y - HALF_TRACK, left + 0.19, y + HALF_TRACK)
    draw.stack(bus, y, "metal2", "metal3")

    # VSS to the array's ring, the dummies' right ends over Metal2
    ring = max(a for a, _, _, kind in PTAP_LINES if kind == "v" and a < RPPD_LEFT)
    for device, y in zip(RPPD_SEGMENTS, ys):
        if device == "dummy" or y == live[-1]:
            draw.box("metal1", ring, y + 0.5, left + 0.15, y + RPPD_W - 0.5)
        if device == "dummy":
            for x in (left, right):
                draw.via_pair("via1", x, y + RPPD_W / 2, vertical=True)
                draw.box("metal2", x - 0.19, y + RPPD_W / 2 - 0.35, x + 0.19, y + RPPD_W / 2 + 0.35)
            draw.box("metal2", left - 0.19, y + RPPD_W / 2 - HALF_TRACK, right + 0.19, y + RPPD_W / 2 + HALF_TRACK)


def divider(draw):
    """The divider's links along the chain, its taps and ends; gives the
    (x, y) where each tap's Metal3 leaves the row."""
    symbols = DIVIDER.split()
    head = {"top": DIVIDER_BODY + RHIGH_L + 0.28, "bottom": DIVIDER_BODY - 0.28}
    far = {"top": head["top"] + 0.70, "bottom": head["bottom"] - 0.70}
    sides = ("top", "bottom")

    def via1(x, y):
        draw.square("via1", x, y, kit.VIA)
        draw.box("metal2", x - 0.25, y - HALF_TRACK, x + 0.25, y + HALF_TRACK)

    def stack(x, y):
        for via, metal in (("via1", "metal2"), ("via2", "metal3")):
            draw.square(via, x, y, kit.VIA)
            draw.square(metal, x, y, 0.38)

    # Links
    for index, (first, second) in enumerate(zip(CHAIN, CHAIN[1:])):
        side, pair = sides[index % 2], symbols[first] + symbols[second]
        low, high = sorted((divider_x(first), divider_x(second)))
        near, level = head[side], far[side]
        if pair in ("AC", "CD"):
            # beside each other at the centre: Metal1 between the two ends
            draw.box("metal1", low - 0.13, near - 0.13, high + 0.13, near + 0.13)
        elif pair == "AA" and high - low < 2:
            # two slots apart: Metal2 over the B unit between
            for x in (low, high):
                via1(x, near)
            draw.box("metal2", low, near - HALF_TRACK, high, near + HALF_TRACK)
        elif pair == "AA":
            # across the centre: Metal2 out beyond the B straps, then across
            for x in (low, high):
                via1(x, near)
                draw.box("metal2", x - HALF_TRACK, level, x + HALF_TRACK, near)
            draw.box("metal2", low - HALF_TRACK, level - HALF_TRACK, high + HALF_TRACK, level + HALF_TRACK)
        else:
            # B units and the link from XR4: Metal1 out to the strap level,
            # and the jump across the centre on Metal2
            for x in (low, high):
                draw.box("metal1", x - 0.13, near, x + 0.13, level + (0.13 if side == "top" else -0.13))
            if abs(first - second) > 10:
                for x in (low, high):
                    draw.square("via1", x, level, kit.VIA)
                    draw.box("metal1", x - 0.13, level - 0.16, x + 0.13, level + 0.16)
                draw.box("metal2", low - 0.25, level - HALF_TRACK, high + 0.25, level + HALF_TRACK)
            else:
                draw.box("metal1", low - 0.13, level - 0.13, high + 0.13, level + 0.13)

    # Taps, each a stack up to Metal3 on its link
    taps = {}
    for net, (slot, x) in TAPS.items():
        taps[net] = (x, head[sides[CHAIN.index(slot) % 2]])
        stack(*taps[net])

    # Ends: VSS and both ends of each dummy on a line below, DIVT up the right side
    vss_y = DIVIDER_BODY - 1.60
    for slot in (0, CHAIN[0], len(symbols) - 1):
        x = divider_x(slot)
        via1(x, head["bottom"])
        draw.box("metal2", x - HALF_TRACK, vss_y, x + HALF_TRACK, head["bottom"])
    for slot, outside in ((0, -0.55), (len(symbols) - 1, 0.55)):
        x = divider_x(slot)
        for y in head.values():
            draw.box("metal1", min(x, x + outside) - 0.13, y - 0.13, max(x, x + outside) + 0.13, y + 0.13)
        draw.box("metal1", x + outside - 0.13, head["bottom"] - 0.13, x + outside + 0.13, head["top"] + 0.13)
    draw.box("metal2", 1.20 - 0.35, vss_y - HALF_TRACK, divider_x(len(symbols) - 1) + HALF_TRACK,
             vss_y + HALF_TRACK)
    draw.stack(1.20, vss_y, "metal2", "metal3")
    x = divider_x(CHAIN[-1])
    stack(x, head["bottom"])
    draw.box("metal3", x - HALF_TRACK, head["bottom"] - 0.19, x + HALF_TRACK, DIVT_TRACK + HALF_TRACK)
    draw.stack(x, DIVT_TRACK, "metal2", "metal3")
    return taps


def mims(draw, taps):
    """The three MIMs, each top plate by a TopMetal1 tab and TopVia1 to a
    Metal5 island outside the bottom plates, then down to its tap."""
    cell = draw.pcell("cmim", w=f"{MIM}u", l=f"{MIM}u")
    draw.box("metal5", *M5_FILL)
    for x, y in M5_VSS:
        draw.stack(x, y, "metal2", "metal5")
    for net, (x, y), side, tab, line in MIMS:
        draw.place(cell, x, y)
        sign = 1 if side == "top" else -1
        plate = y + MIM + 0.60 if side == "top" else y - 0.60
        low, high = sorted((plate + sign * 0.30, plate + sign * 1.20))
        via_y = (low + high) / 2
        draw.square("topvia1", tab + 0.82, via_y, 0.42)
        draw.box("topmetal1", tab, y + MIM - 0.80 if side == "top" else y + 0.80, tab + 1.64, via_y + sign * 0.63)
        tap_x, tap_y = taps[net]
        if line is None:
            # the island beside the tap's Metal3, straight down to it
            draw.box("metal5", tap_x - 0.35, low, tab + 1.23, high)
            draw.stack(tap_x, via_y, "metal3", "metal5")
            draw.box("metal3", tap_x - HALF_TRACK, via_y, tap_x + HALF_TRACK, tap_y)
            continue
        # Metal4 from the island to a line across the divider, then down to the tap
        x = tab + 1.45
        draw.box("metal5", tab + 0.31, low, x + 0.35, high)
        draw.stack(x, via_y, "metal4", "metal5")
        draw.box("metal4", x - HALF_TRACK, line, x + HALF_TRACK, via_y)
        draw.box("metal4", tap_x - 0.35, line - HALF_TRACK, x + HALF_TRACK, line + HALF_TRACK)
        draw.stack(tap_x, line, "metal3", "metal4")
        draw.box("metal3", tap_x - HALF_TRACK, tap_y, tap_x + HALF_TRACK, line)


if __name__ == "__main__":
    sys.exit(kit.main(sys.argv[1:], TOP, build))
