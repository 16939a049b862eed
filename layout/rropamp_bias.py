#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rropamp_bias.py  Layout of the bias block
# ---------------------------------------------------------------------------
# Run with $PYTHON_EXE (its klayout module). The kit's PCells draw every
# device: sg13_hv MOS, the rppd beta-multiplier resistor, the rhigh divider
# and the cap_cmim decouplers.
#
# The cell is 105.5 um wide, set by XMPU's 100 um gate, and is drawn from the
# top down: the NWell with XMPU's row and the PMOS rows (mirror sources on the
# left, switches and the PMOS cascode replica on the right); below it the
# 3 x 3 NMOS array of the beta multiplier in its ptap ring, the rppd column,
# the small NMOS rows in a ring of their own and the three MIMs; the rhigh
# divider in one row along the bottom. x runs from the cell's left edge, y
# down from its top edge.

import sys

import kit
from kit import NMOS, PMOS, LayoutError, unit_width

TOP = "rropamp_bias"
WIDTH = 105.5
RAIL = (0.30, WIDTH - 0.30)   # span of a track given none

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
# left to right). The gate edge is the Activ edge that faces the gate bar;
# "down" rows have their gates below. The PMOS mirror interleaves XMP1 (a),
# XMP2 (b) and XMP3 (c), two 6 um units each, about XMP4 (e), one 3 um unit
# as in the schematic. Its units are no narrower than 6 um because the
# sources that copy VBP elsewhere are 12 um fingers, and the kit's PMOS
# carries about 0.8 % more current per um at 6 um than at 12 um, 2.4 % at
# 3 um (scratch DC runs at tt near 8 uA). The 3 x 3 array has XMN1 (A) at
# its centre and XMN2's eight units (B) around it, with equal gaps between
# the rows.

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

# Metal2 tracks of each channel, (net, centre y) across the cell or (net,
# centre y, from x, to x). The VDD and VSS tracks on a tap line are that
# line's rail.
CHANNELS = {
    "PU strips":    [("VDD",   -1.20),
                     ("SU",    -1.82,  58.55, 103.30)],
    "P gates":      [("PD",    -3.85,  62.85, 102.85),
                     ("VDD",   -4.47),
                     ("VBP",   -5.09,   5.00,  43.20),
                     ("PDN",   -5.09,  83.70,  86.20),
                     ("VBPC",  -5.71,  79.15,  91.35)],
    "P strips":     [("VBP",  -13.36,   6.90,  84.80),
                     ("NG",   -13.98,  10.20,  42.30),
                     ("VBN",  -14.60,  13.45,  44.05),
                     ("PX",   -14.60,  86.50,  99.10),
                     ("VBNC", -15.22,  16.75,  44.95),
                     ("VBPC", -15.22,  79.15,  89.80),
                     ("ND",   -15.84,  39.65,  83.10),
                     ("DIVT", -15.84,  96.69, 100.80),
                     ("VDD",  -16.46)],
    "N1 strips":    [("VSS",  -18.70,   0.70,  79.50),
                     ("NR",   -19.32,   1.20,  39.45),
                     ("ND",   -19.94,   1.20,  40.35)],
    "N1/N2 gates":  [("NG",   -33.55,   1.20,  42.25),
                     ("VSS",  -34.17,   0.90,  40.92)],
    "N2/N3 strips": [("VSS",  -47.77,   0.90,  40.92),
                     ("NG",   -48.39,   1.20,  42.25),
                     ("NR",   -49.01,   1.20,  39.45),
                     ("ND",   -49.63,   1.20,  40.35)],
    "N3 gates":     [("NG",   -63.39,   1.20,  42.25),
                     ("VSS",  -64.60,   0.70,  41.12)],
    "S1 strips":    [("VSS",  -18.70,   0.70,  79.50),
                     ("VBN",  -19.32,  43.35,  61.62),
                     ("VBPC", -19.94,  59.19,  79.85),
                     ("VBNC", -20.56,  44.25,  76.41),
                     ("NX",   -21.18,  61.82,  74.68)],
    "S gates":      [("VBN",  -26.75,  43.35,  59.40),
                     ("VBNC", -27.37,  44.25,  74.19),
                     ("PD",   -27.99,  55.00,  75.92),
                     ("VSS",  -28.61,  50.60,  79.30),
                     ("NG",   -29.23,  41.55,  57.45),
                     ("SU",   -29.85,  58.55,  59.80)],
    "S2 strips":    [("SU",   -35.50,  55.30,  59.25),
                     ("NG",   -36.12,  41.55,  62.40),
                     ("VBP",  -36.74,  42.45,  60.70),
                     ("VSS",  -37.36,  50.40,  79.50)],
}

# Tap lines: (kind, centre line from x, to x, at y) or (kind, at x, from y, to y)
NTAP_LINES = [(0.70, 104.80, -1.20), (0.70, 104.80, -16.46)]
PTAP_LINES = [(0.70, 79.50, -18.70, "h"), (0.70, 41.12, -64.60, "h"),
              (1.20, -18.70, -64.60, "v"), (40.62, -18.70, -64.60, "v"),
              (50.40, 79.50, -37.36, "h"),
              (50.90, -18.70, -37.36, "v"), (79.00, -18.70, -37.36, "v")]
NWELL = (0.0, 0.0, WIDTH, -17.58)          # NW.e1 over the lower ntap, NW.f1 to the ptap
THICKOX = [(0.0, 0.0, WIDTH, -17.58), (0.0, -17.58, 41.62, -65.40), (49.90, -17.58, 80.00, -38.36)]

# Metal3 buses, (net, x, top, bottom): a via pair joins each track of its net
# that it crosses. The buses between the array and the small rows take the
# NWell's lines down; SU and PD come down over the small rows, beside the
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
# Eight rppd segments of 2 um by 7.875 um in series, turned to lie along x,
# with a dummy segment above and below, both ends of each on VSS. Each
# segment adds its two end resistances (17.5 Ohm each at 2 um), so the
# segments are 7.875 um, not 64.9/8 um: 8 x (260 x 7.875/2.006 + 35) Ohm is
# 8445 Ohm at tt, as the one 64.9 um segment (8447 Ohm) was.
RPPD_W, RPPD_L, RPPD_PITCH = 2.0, 7.875, 2.36
RPPD_LEFT = 42.31             # body's left end
RPPD_TOP = -41.50             # lower edge of the upper dummy's body
RPPD_SEGMENTS = ["dummy"] + ["XR1"] * 8 + ["dummy"]

# ============================================================================
# Reference divider
# ============================================================================
# 104 rhigh units of 0.5 um by 4 um in one row at a pitch of 0.86 um, a dummy
# at each end: XR2 48 units (VREFL), XR3 and XR4 one each at the centre, XR5
# 54 units. XR2 (A) and XR5 (B) alternate on each side of the centre, the
# right half the mirror image of the left.
RHIGH_W, RHIGH_L, RHIGH_PITCH = 0.5, 4.0, 0.86
DIV_LEFT = 7.35               # body's left edge of slot 0
DIV_BODY = -77.30             # lower end of the bodies
HALF = "B B B" + " B A" * 24  # slots 1 to 51, from the row's end inward
DIVIDER = ["dummy"] + HALF.split() + ["XR3", "XR4"] + HALF.split()[::-1] + ["dummy"]
NAMES = {"A": "XR2", "B": "XR5", "XR3": "XR3", "XR4": "XR4", "dummy": "dummy"}

# The chain from VSS to DIVT, by slot: XR2's right half from the row's end
# inward, one jump across, its left half from the row's end inward, XR3 and
# XR4; then XR5's left half from the centre outward, one jump across, and its
# right half from the centre outward.
CHAIN = (list(range(100, 53, -2)) + list(range(5, 52, 2)) + [52, 53]
         + list(range(50, 5, -2)) + [4, 3, 2, 1] + list(range(55, 102, 2)) + [102, 103, 104])
TAPS = {"VREFL": 51, "VREF": 52, "VREFH": 53}   # the net after each of these slots

# ============================================================================
# Decoupling MIMs
# ============================================================================
# cap_cmim 26 um by 26 um, top plate on TopMetal1 (the tap), bottom plate on
# Metal5 (VSS). (net, MIM's lower-left corner, top plate's tab side)
MIM = 26.0
MIMS = [("VREFH", (78.80, -45.00), "top"),
        ("VREF",  (51.80, -72.00), "bottom"),
        ("VREFL", (78.80, -72.00), "bottom")]
MIM_TAB_X = {"VREFH": 100.00, "VREF": 53.00, "VREFL": 80.00}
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

def placement(rows=ROWS):
    """Every MOS unit as (row, spec, x of its left edge)."""
    placed = []
    for name, (units, left, _, _, _, _, text) in rows.items():
        symbols = text.split()
        kit.check_row_ends(name, units, symbols)
        x = left
        for symbol in symbols:
            spec = units[symbol]
            placed.append((name, spec, round(x, 3)))
            x += unit_width(spec[3], spec[4]) + kit.UNIT_GAP
    return placed


def unit_centres(placed):
    """(device, weight, centre x, centre y) of each placed MOS unit, as the
    drawing records them."""
    centres = []
    for name, spec, x in placed:
        _, _, base, side, *_ = ROWS[name]
        _, _, width, length, fingers, *_ = spec
        y = base - width / 2 if side == "up" else base + width / 2
        centres.append((spec[0], width * fingers, x + unit_width(length, fingers) / 2, y))
    return centres


def divider_centres():
    """(device, weight, centre x, centre y) of each divider unit."""
    return [(NAMES[kind], 1.0, divider_x(slot), DIV_BODY + RHIGH_L / 2) for slot, kind in enumerate(DIVIDER)]


def tracks_for(channel, x0, x1, whole=False):
    """Each net's track in a channel that meets the span x0 to x1 (whole:
    that covers it)."""
    found = {}
    for net, y, *span in CHANNELS[channel]:
        low, high = span or RAIL
        if (low <= x0 and high >= x1) if whole else (low < x1 and high > x0):
            found[net] = y
    return found


def divider_x(slot):
    """Centre x of a divider slot."""
    return round(DIV_LEFT + slot * RHIGH_PITCH + RHIGH_W / 2, 3)


def links(chain=CHAIN):
    """The divider's links, (first slot, second slot, side), from the VSS end
    on; side alternates along the chain, starting with the bottom of its
    first unit at VSS."""
    joined, side = [], "top"
    for first, second in zip(chain, chain[1:]):
        joined.append((first, second, side))
        side = "bottom" if side == "top" else "top"
    return joined


# ============================================================================
# Drawing
# ============================================================================

def build(out):
    draw = kit.Drawing(TOP)
    placed = placement()

    # MOS rows, each unit to the tracks of its channels
    for name, spec, x in placed:
        _, _, base, side, gate_channel, strip_channel, _ = ROWS[name]
        _, _, _, length, fingers, gate, *_ = spec
        spans = kit.gates(length, fingers)
        stub = x + (spans[0][0] + 0.30 if side == "up" else spans[-1][1] - 0.30)
        landings = [(gate_channel, gate, stub)]
        landings += [(strip_channel, spec[6] if index % 2 == 0 else spec[7], x + strip)
                     for index, strip in enumerate(kit.strips(length, fingers))]
        for channel, net, at in landings:
            if net not in tracks_for(channel, at - 0.35, at + 0.35, whole=True):
                raise LayoutError(f"{spec[0]} in row {name}: no {net} track in {channel} reaches x = {at:.2f}")
        width = unit_width(length, fingers)
        draw.unit(spec, x, base, side, tracks_for(gate_channel, x, x + width)[gate],
                  tracks_for(strip_channel, x, x + width))

    # pSD over each PMOS row, its units and gaps
    for name, (units, left, base, side, _, _, text) in ROWS.items():
        if units is not PMOS_UNITS:
            continue
        specs = [units[symbol] for symbol in text.split()]
        height = max(spec[2] for spec in specs)
        right = left + sum(unit_width(spec[3], spec[4]) for spec in specs) + kit.UNIT_GAP * (len(specs) - 1)
        sign = -1 if side == "up" else 1
        draw.box("psd", left - 0.18, base - sign * 0.40, right + 0.18, base + sign * (height + 0.40))

    resistor(draw)
    taps = divider(draw)
    kit.check_centroids(draw.centres, CENTROIDS)

    # Taps, well and thick oxide
    for x0, x1, y in NTAP_LINES:
        draw.tap("ntap", x0, y - kit.TAP_WIDTH / 2, x1, y + kit.TAP_WIDTH / 2)
    for a, b, c, direction in PTAP_LINES:
        half = kit.TAP_WIDTH / 2
        if direction == "h":
            draw.tap("ptap", a, c - half, b, c + half)
        else:
            draw.tap("ptap", a - half, c, a + half, b)
    draw.box("nwell", *NWELL)
    for box in THICKOX:
        draw.box("thickox", *box)

    # Tracks, and rails tied to the tap lines they cross
    vertical_taps = [(a, min(b, c), max(b, c)) for a, b, c, d in PTAP_LINES if d == "v"]
    for tracks in CHANNELS.values():
        for net, y, *span in tracks:
            left, right = span or RAIL
            draw.box("metal2", left, y - kit.TRACK / 2, right, y + kit.TRACK / 2)
            if net == "VSS":
                for x, low, high in vertical_taps:
                    if low <= y <= high and left <= x <= right:
                        draw.square("via1", x, y, kit.VIA)

    # Buses, each joined to the tracks of its net that it crosses
    for net, x, top, bottom in BUSES:
        draw.box("metal3", x - kit.TRACK / 2, bottom - kit.TRACK / 2, x + kit.TRACK / 2, top + kit.TRACK / 2)
        crossed = 0
        for tracks in CHANNELS.values():
            for name, y, *span in tracks:
                left, right = span or RAIL
                if name == net and bottom - 0.01 <= y <= top + 0.01 and left + 0.34 <= x <= right - 0.34:
                    draw.stack(x, y, "metal2", "metal3")
                    crossed += 1
        if crossed < 2 and net != "VSS":
            raise LayoutError(f"bus {net} at x = {x} joins {crossed} track")

    mims(draw, taps)
    labels(draw, taps)
    print(f"area {draw.area():.0f} um2")
    draw.write(out)


def resistor(draw):
    """XR1's segments along x, joined end to end, NR at the upper one's left
    end and VSS at the lower one's, the dummies' ends on VSS."""
    cell = draw.pcell("rppd", w=f"{RPPD_W}u", l=f"{RPPD_L}u", b=0)
    left_head = RPPD_LEFT - 0.28            # centre x of each end's Metal1
    right_head = RPPD_LEFT + RPPD_L + 0.28
    ys = [round(RPPD_TOP - index * RPPD_PITCH, 3) for index in range(len(RPPD_SEGMENTS))]
    for device, y in zip(RPPD_SEGMENTS, ys):
        draw.place(cell, RPPD_LEFT + RPPD_L, y, rotate=90)
        draw.centres.append((device, RPPD_W * RPPD_L, RPPD_LEFT + RPPD_L / 2, y + RPPD_W / 2))
    live = [y for device, y in zip(RPPD_SEGMENTS, ys) if device != "dummy"]
    for index, (upper, lower) in enumerate(zip(live, live[1:])):
        x = right_head if index % 2 == 0 else left_head
        draw.box("metal1", x - 0.15, lower + 0.02, x + 0.15, upper + RPPD_W - 0.02)
    if len(live) % 2:
        raise LayoutError("XR1 needs an even number of segments, so that both its ends lie on the left")
    # NR: the upper segment's left end to the NR bus
    nr_x = next(x for net, x, *_ in BUSES if net == "NR")
    ring_x = max(a for a, _, _, kind in PTAP_LINES if kind == "v" and a < RPPD_LEFT)
    y_nr = live[0] + RPPD_W / 2
    draw.via_pair("via1", left_head, y_nr, vertical=True)
    draw.box("metal2", left_head - 0.19, y_nr - 0.35, left_head + 0.19, y_nr + 0.35)
    draw.box("metal2", nr_x - 0.35, y_nr - kit.TRACK / 2, left_head + 0.19, y_nr + kit.TRACK / 2)
    draw.stack(nr_x, y_nr, "metal2", "metal3")
    # VSS: the lower segment's and both dummies' left ends to the ring, the
    # dummies' right ends to their left ends on Metal2
    for device, y in zip(RPPD_SEGMENTS, ys):
        if device == "dummy" or y == live[-1]:
            draw.box("metal1", ring_x, y + 0.5, left_head + 0.15, y + RPPD_W - 0.5)
        if device == "dummy":
            for x in (left_head, right_head):
                draw.via_pair("via1", x, y + RPPD_W / 2, vertical=True)
                draw.box("metal2", x - 0.19, y + RPPD_W / 2 - 0.35, x + 0.19, y + RPPD_W / 2 + 0.35)
            draw.box("metal2", left_head - 0.19, y + RPPD_W / 2 - kit.TRACK / 2,
                     right_head + 0.19, y + RPPD_W / 2 + kit.TRACK / 2)


def divider(draw):
    """The rhigh row: units, their links along the chain, taps and ends.
    Gives the (x, y) where each tap's Metal3 leaves the row."""
    cell = draw.pcell("rhigh", w=f"{RHIGH_W}u", l=f"{RHIGH_L}u", b=0)
    head = {"top": DIV_BODY + RHIGH_L + 0.28, "bottom": DIV_BODY - 0.28}
    far = {"top": head["top"] + 0.70, "bottom": head["bottom"] - 0.70}
    out = {"top": 1, "bottom": -1}
    vss_y = DIV_BODY - 1.60
    for slot in range(len(DIVIDER)):
        draw.place(cell, DIV_LEFT + slot * RHIGH_PITCH, DIV_BODY)
    draw.centres += divider_centres()
    if sorted(CHAIN) != [slot for slot, kind in enumerate(DIVIDER) if kind != "dummy"]:
        raise LayoutError("the divider's chain does not visit each unit once")
    kinds = [NAMES[DIVIDER[slot]] for slot in CHAIN]
    if kinds != ["XR2"] * 48 + ["XR3", "XR4"] + ["XR5"] * 54:
        raise LayoutError("the divider's chain does not run XR2, XR3, XR4, XR5")

    metal2 = {"top": [], "bottom": []}     # (from x, to x) of the Metal2 at head level, for the checks

    def via1(x, y):
        draw.square("via1", x, y, kit.VIA)
        draw.box("metal2", x - 0.25, y - kit.TRACK / 2, x + 0.25, y + kit.TRACK / 2)

    def rise(slot, side, to):
        """Metal1 from a unit's end outward to the level to."""
        x = divider_x(slot)
        draw.box("metal1", x - 0.13, head[side], x + 0.13, to + out[side] * 0.13)

    def strap(first, second, side, level):
        draw.box("metal1", min(divider_x(first), divider_x(second)) - 0.13, level - 0.13,
                 max(divider_x(first), divider_x(second)) + 0.13, level + 0.13)

    def stack(x, y, metal):
        """A single-via stack from Metal1 at a unit's end up to metal."""
        draw.square("via1", x, y, kit.VIA)
        draw.box("metal2", x - 0.19, y - 0.19, x + 0.19, y + 0.19)
        if metal == "metal3":
            draw.square("via2", x, y, kit.VIA)
            draw.box("metal3", x - 0.19, y - 0.19, x + 0.19, y + 0.19)

    for first, second, side in links():
        one, two = DIVIDER[first], DIVIDER[second]
        if abs(first - second) == 1 and {one, two} & {"XR3", "XR4"}:
            # next to each other at the centre: Metal1 between the two ends
            strap(first, second, side, head[side])
        elif one == two == "A" and abs(first - second) == 2:
            for slot in (first, second):
                via1(divider_x(slot), head[side])
            low, high = sorted((divider_x(first), divider_x(second)))
            draw.box("metal2", low, head[side] - kit.TRACK / 2, high, head[side] + kit.TRACK / 2)
            metal2[side].append((low - 0.25, high + 0.25))
        elif one == "A" and two == "A":
            # across the centre: Metal2 out to a track beyond the B straps
            for slot in (first, second):
                x = divider_x(slot)
                via1(x, head[side])
                metal2[side].append((x - 0.25, x + 0.25))
                draw.box("metal2", x - kit.TRACK / 2, far[side], x + kit.TRACK / 2, head[side])
            low, high = sorted((divider_x(first), divider_x(second)))
            draw.box("metal2", low - kit.TRACK / 2, far[side] - kit.TRACK / 2, high + kit.TRACK / 2, far[side] + kit.TRACK / 2)
        elif abs(first - second) > 10:
            # the B jump: Metal1 out to its level, then Metal2 across
            for slot in (first, second):
                rise(slot, side, far[side])
                draw.square("via1", divider_x(slot), far[side], kit.VIA)
                draw.box("metal1", divider_x(slot) - 0.13, far[side] - 0.16, divider_x(slot) + 0.13, far[side] + 0.16)
            low, high = sorted((divider_x(first), divider_x(second)))
            draw.box("metal2", low - 0.25, far[side] - kit.TRACK / 2, high + 0.25, far[side] + kit.TRACK / 2)
        else:
            # B units and the link from XR4: Metal1 out to the strap level
            for slot in (first, second):
                rise(slot, side, far[side])
            strap(first, second, side, far[side])

    # Taps: Metal3 up from each tap's node, a via stack on its end or strap
    side_of = {first: side for first, _, side in links()}
    tap_x = {"VREFL": (divider_x(51) + divider_x(52)) / 2, "VREF": (divider_x(52) + divider_x(53)) / 2,
             "VREFH": divider_x(50)}
    tap_y = {}
    for net, slot in TAPS.items():
        side = side_of[slot]
        x = tap_x[net]
        for low, high in metal2[side]:
            if low - 0.21 < x + 0.19 and high + 0.21 > x - 0.19:
                raise LayoutError(f"tap {net} meets the divider's Metal2 at x = {x:.2f}")
        stack(x, head[side], "metal3")
        tap_y[net] = head[side]

    # Ends: VSS at the chain's start, DIVT at its end (Metal3 up the right side),
    # and both ends of each dummy on the VSS line below. The chain starts at
    # the bottom of its first unit, and must leave its last at the bottom.
    first, last = CHAIN[0], CHAIN[-1]
    if links()[-1][2] != "top":
        raise LayoutError("the divider's chain must end at the bottom of its last unit")
    x = divider_x(first)
    via1(x, head["bottom"])
    draw.box("metal2", x - kit.TRACK / 2, vss_y, x + kit.TRACK / 2, head["bottom"])
    stack(divider_x(last), head["bottom"], "metal3")
    for slot in (0, len(DIVIDER) - 1):
        x = divider_x(slot)
        outside = x - 0.55 if slot == 0 else x + 0.55
        for side in ("top", "bottom"):
            draw.box("metal1", min(x, outside) - 0.13, head[side] - 0.13, max(x, outside) + 0.13, head[side] + 0.13)
        draw.box("metal1", outside - 0.13, head["bottom"] - 0.13, outside + 0.13, head["top"] + 0.13)
        via1(x, head["bottom"])
        draw.box("metal2", x - kit.TRACK / 2, vss_y, x + kit.TRACK / 2, head["bottom"])
    draw.box("metal2", divider_x(0) - kit.TRACK / 2, vss_y - kit.TRACK / 2,
             divider_x(len(DIVIDER) - 1) + kit.TRACK / 2, vss_y + kit.TRACK / 2)
    draw.stack(1.20, vss_y, "metal2", "metal3")
    draw.box("metal2", 1.20 - 0.35, vss_y - kit.TRACK / 2, divider_x(0), vss_y + kit.TRACK / 2)

    # DIVT up the right side to its track in the NWell
    x = divider_x(last)
    draw.box("metal3", x - kit.TRACK / 2, head["bottom"] - 0.19, x + kit.TRACK / 2, -15.84 + kit.TRACK / 2)
    draw.stack(x, -15.84, "metal2", "metal3")
    return {net: (tap_x[net], y) for net, y in tap_y.items()}


def mims(draw, taps):
    """The three MIMs, each top plate by a TopMetal1 tab and TopVia1 to a
    Metal5 island outside the bottom plates, then down to its tap."""
    cell = draw.pcell("cmim", w=f"{MIM}u", l=f"{MIM}u")
    islands = {}
    for net, (x, y), side in MIMS:
        draw.place(cell, x, y)
        tab = MIM_TAB_X[net]
        if side == "bottom":
            plate = y - 0.60
            island_top, island_bottom = plate - 0.30, plate - 1.20
            inside = y + 0.80
        else:
            plate = y + MIM + 0.60
            island_bottom, island_top = plate + 0.30, plate + 1.20
            inside = y + MIM - 0.80
        via_y = (island_top + island_bottom) / 2
        draw.square("topvia1", tab + 0.82, via_y, 0.42)
        draw.box("topmetal1", tab, inside, tab + 1.64,
                 via_y - 0.63 if side == "bottom" else via_y + 0.63)
        islands[net] = (tab, via_y, island_bottom, island_top)
    draw.box("metal5", *M5_FILL)
    for x, y in M5_VSS:
        draw.stack(x, y, "metal2", "metal5")

    # VREF: the island beside its Metal3, straight down to the tap
    tab, via_y, low, high = islands["VREF"]
    x = taps["VREF"][0]
    draw.box("metal5", x - 0.35, low, tab + 1.23, high)
    draw.stack(x, via_y, "metal3", "metal5")
    draw.box("metal3", x - kit.TRACK / 2, via_y, x + kit.TRACK / 2, taps["VREF"][1])
    # VREFL and VREFH: Metal4 from the island to a line across the divider,
    # then down to the tap's Metal3
    for net, line in (("VREFL", -74.20), ("VREFH", -74.90)):
        tab, via_y, low, high = islands[net]
        x = tab + 1.45
        draw.box("metal5", tab + 0.31, low, x + 0.35, high)
        draw.stack(x, via_y, "metal4", "metal5")
        draw.box("metal4", x - kit.TRACK / 2, line, x + kit.TRACK / 2, via_y)
        tap_x, tap_y = taps[net]
        draw.box("metal4", tap_x - 0.35, line - kit.TRACK / 2, x + kit.TRACK / 2, line + kit.TRACK / 2)
        draw.stack(tap_x, line, "metal3", "metal4")
        draw.box("metal3", tap_x - kit.TRACK / 2, tap_y, tap_x + kit.TRACK / 2, line)


def labels(draw, taps):
    """Ports and the probed nets, each on a bus or rail of its net."""
    spots = {
        "VDD":   ("metal2", 10.0, -1.20),
        "VSS":   ("metal2", 10.0, -18.70),
        "PDN":   ("metal2", 84.95, -5.09),
        "VREF":  ("metal3", taps["VREF"][0], -73.20),
        "VREFL": ("metal3", taps["VREFL"][0], -75.50),
        "VREFH": ("metal3", taps["VREFH"][0], -75.50),
    }
    for net, x, top, bottom in BUSES:
        if net in PORTS + PROBED and net not in spots:
            spots[net] = ("metal3", x, (top + bottom) / 2)
    for net in PORTS + PROBED:
        metal, x, y = spots[net]
        half = 0.19 if metal == "metal3" else 0.50
        other = 0.19 if net == "VREF" else 0.50 if metal == "metal3" else 0.19
        draw.label(net, metal, x - half, y - other, x + half, y + other)


if __name__ == "__main__":
    sys.exit(kit.main(sys.argv[1:], TOP, build))
