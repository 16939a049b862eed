#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rropamp_input.py  Common-centroid layout of the input stage
# ---------------------------------------------------------------------------
# Run with $PYTHON_EXE (its klayout module). The kit's sg13_hv PCells draw
# every device.

import sys

import kit
from kit import NMOS, PMOS, LayoutError

TOP = "rropamp_input"

# ============================================================================
# Units
# ============================================================================
# symbol: (device, kind, finger width, length, fingers, gate, source, drain)

PMOS_UNITS = {
    "d":   ("dummy", PMOS, 12.0, 2.0, 1, "VDD",   "VDD",   "VDD"),
    "D":   ("dummy", PMOS, 12.0, 2.0, 2, "VDD",   "VDD",   "VDD"),
    "t":   ("XMT",   PMOS, 12.0, 2.0, 1, "VBP",   "VDD",   "PTAIL"),
    "T":   ("XMT",   PMOS, 12.0, 2.0, 2, "VBP",   "VDD",   "PTAIL"),
    "s":   ("XMSW",  PMOS, 10.0, 1.0, 2, "VREF",  "PTAIL", "SWD"),
    "p":   ("XMP1",  PMOS, 10.0, 1.0, 2, "INP",   "PTAIL", "NFOLD2"),
    "n":   ("XMP2",  PMOS, 10.0, 1.0, 2, "INN",   "PTAIL", "NFOLD1"),
    "c":   ("dummy", PMOS,  8.0, 1.0, 1, "VDD",   "VDD",   "VDD"),
    "LT":  ("XLT",   PMOS,  6.0, 2.0, 1, "VBP",   "VDD",   "LTAIL"),
    "HT":  ("XHT",   PMOS,  6.0, 2.0, 1, "VBP",   "VDD",   "HTAIL"),
    "LS":  ("XLS",   PMOS,  4.0, 1.0, 1, "VREFL", "LTAIL", "LSD"),
    "HS":  ("XHS",   PMOS,  4.0, 1.0, 1, "VREFH", "HTAIL", "HSD"),
    "LP1": ("XLP1",  PMOS,  8.0, 1.0, 1, "INP",   "LTAIL", "LPD"),
    "LP2": ("XLP2",  PMOS,  8.0, 1.0, 1, "INN",   "LTAIL", "LPD"),
    "HP1": ("XHP1",  PMOS,  8.0, 1.0, 1, "INP",   "HTAIL", "HPD"),
    "HP2": ("XHP2",  PMOS,  8.0, 1.0, 1, "INN",   "HTAIL", "HPD"),
}

# The odd XMM2 finger is drawn as two halves of 2 um ("b"), one in each
# mirror row; LVS adds their widths back to the schematic's 44 um.
NMOS_UNITS = {
    "d":   ("dummy", NMOS, 10.0, 1.0, 1, "VSS",   "VSS",   "VSS"),
    "p":   ("XMN1",  NMOS, 10.0, 1.0, 2, "INP",   "NTAIL", "PFOLD2"),
    "n":   ("XMN2",  NMOS, 10.0, 1.0, 2, "INN",   "NTAIL", "PFOLD1"),
    "m":   ("dummy", NMOS,  4.0, 4.0, 1, "VSS",   "VSS",   "VSS"),
    "A":   ("XMM1",  NMOS,  4.0, 4.0, 2, "SWD",   "VSS",   "SWD"),
    "B":   ("XMM2",  NMOS,  4.0, 4.0, 1, "SWD",   "VSS",   "NTAIL"),
    "b":   ("XMM2",  NMOS,  2.0, 4.0, 1, "SWD",   "VSS",   "NTAIL"),
    "c":   ("dummy", NMOS,  4.0, 2.0, 1, "VSS",   "VSS",   "VSS"),
    "LPD": ("XLPD",  NMOS,  2.0, 2.0, 1, "LPD",   "VSS",   "LPD"),
    "HPD": ("XHPD",  NMOS,  2.0, 2.0, 1, "HPD",   "VSS",   "HPD"),
    "LSD": ("XLSD",  NMOS,  2.0, 2.0, 1, "LSD",   "VSS",   "LSD"),
    "HSD": ("XHSD",  NMOS,  2.0, 2.0, 1, "HSD",   "VSS",   "HSD"),
    "LA":  ("XLA",   NMOS,  4.0, 2.0, 1, "LPD",   "LMID",  "PTAIL"),
    "HA":  ("XHA",   NMOS,  4.0, 2.0, 1, "HPD",   "HMID",  "PTAIL"),
    "LB":  ("XLB",   NMOS,  4.0, 2.0, 1, "LSD",   "VSS",   "LMID"),
    "HB":  ("XHB",   NMOS,  4.0, 2.0, 1, "HSD",   "VSS",   "HMID"),
}

# ============================================================================
# Floor plan
# ============================================================================
# Rows from the top of the cell. Each row is written left to right as its
# units appear and is centred on x = 0. The gate edge is the Activ edge that
# faces the gate bars; "down" rows have their gates below. XMT's three
# fingers in each pair row sit two at one end and one at the other, swapped
# between P1 and P2, and the end dummies take XMT's size so that both rows
# are equally long.
#
# row: (units, gate edge y, gates, gate channel, strip channel, left to right)

ROWS = {
    "P1": (PMOS_UNITS, -16.54, "down", "P1/P2 gates", "P1 strips",
           "d T s s p n n p p n n p p n n p p n n p s s t D"),
    "P2": (PMOS_UNITS, -24.12, "up", "P1/P2 gates", "P2 strips",
           "D t s s n p p n n p p n n p p n n p p n s s T d"),
    "P3": (PMOS_UNITS, -47.50, "up", "P3 gates", "P3 strips",
           "c LT HT LS HS LP1 HP1 LP2 HP2 HP2 LP2 HP1 LP1 HS LS HT LT c"),
    "N1": (NMOS_UNITS, -78.20, "down", "N1/N2 gates", "N1 strips",
           "d p n n p p n n p p n d"),
    "N2": (NMOS_UNITS, -83.30, "up", "N1/N2 gates", "N2 strips",
           "d n p p n n p p n n p d"),
    "M1": (NMOS_UNITS, -104.52, "down", "M1/M2 gates", "M1 strips",
           "m B A B A B b A B A B m"),
    "M2": (NMOS_UNITS, -107.76, "up", "M1/M2 gates", "M2 strips",
           "m B A B A b B A B A B m"),
    "N5": (NMOS_UNITS, -118.54, "up", "N5 gates", "N5 strips",
           "c LPD HPD LSD HSD LA HA LB HB HB LB HA LA HSD LSD HPD LPD c"),
}

# Metal2 tracks of each channel from the top down, one pitch apart, across
# the whole cell or (net, from x, to x). Tail and switch nets run nearest
# the row, a rail track shields them from the two drains, and INP and INN
# have rail tracks on both sides. Drain and input tracks are mirror images
# that end past their last unit. A unit takes the track of its net nearest
# its row.
TRACK_END = 47.44

CHANNELS = {
    "P1 strips":     kit.channel(-1.19, [("NFOLD1", -44.04, 28.00), ("NFOLD2", -28.00, 44.04), "VDD", "SWD", "PTAIL"]),
    "P1/P2 gates":   kit.channel(-17.85, ["VBP", "VREF", "VDD", ("INP", -45.84, 29.00), "VDD", ("INN", -29.00, 45.84), "VDD", "VREF", "VBP"]),
    "P2 strips":     kit.channel(-36.99, ["PTAIL", "SWD", "VDD", ("NFOLD1", -44.04, 28.00), ("NFOLD2", -28.00, 44.04)]),
    "P3 gates":      kit.channel(-41.85, ["VDD", ("INN", -22.30, 45.84), "VDD", ("INP", -45.84, 22.30), "VDD", "VREFH", "VREFL", "VBP"]),
    "P3 strips":     kit.channel(-56.37, ["LTAIL", "HTAIL", "LSD", "HSD", "VDD", "LPD", "HPD"]),
    "N1 strips":     kit.channel(-65.47, [("PFOLD1", -43.14, 17.00), ("PFOLD2", -17.00, 43.14), "VSS", "NTAIL"]),
    "N1/N2 gates":   kit.channel(-79.51, ["VSS", ("INP", -45.84, 18.70), "VSS", ("INN", -18.70, 45.84), "VSS"]),
    "N2 strips":     kit.channel(-94.17, ["NTAIL", "VSS", ("PFOLD1", -43.14, 17.00), ("PFOLD2", -17.00, 43.14)]),
    "M1 strips":     kit.channel(-98.41, ["VSS", "SWD", "NTAIL"]),
    "M1/M2 gates":   kit.channel(-105.83, ["SWD", "VSS"]),
    "M2 strips":     kit.channel(-112.63, ["NTAIL", "SWD", "VSS"]),
    "N5 gates":      kit.channel(-114.75, ["VSS", "HSD", "LSD", "HPD", "LPD"]),
    "N5 strips":     kit.channel(-123.41, ["PTAIL", "LMID", "HMID", "VSS", "LPD", "HPD", "LSD", "HSD"]),
}

# Tap lines, centre y of the rings' top and bottom lines and of the ties
NTAP_LINES  = [0.00, -40.66, -61.28]
PTAP_LINES  = [-64.28, -97.22, -128.94]
NTAP_RING_X = 47.24     # centre of the ring's sides, from P1 and P2
PTAP_RING_X = 42.14     # from the mirror rows

# Metal3 buses from the outside in, at -x and at +x. INP and INN have rails
# on both sides, a rail parts the drains from the tails, and the tails have
# a bus on each side.
BUSES = [
    # left      right      |x|     top    bottom
    ("VDD",    "VDD",    46.34,  -1.00,  -81.56),
    ("INP",    "INN",    45.44, -19.52,  -81.56),
    ("VSS",    "VSS",    44.54, -19.52, -125.46),
    ("NFOLD1", "NFOLD2", 43.64,  -1.00,  -39.66),
    ("PFOLD1", "PFOLD2", 42.74, -65.28,  -96.22),
    ("VDD",    "VDD",    41.84,  -1.00,  -96.22),
    ("PTAIL",  "PTAIL",  40.94,  -3.48, -123.60),
    ("NTAIL",  "NTAIL",  40.04, -67.14, -112.82),
    ("SWD",    "SWD",    39.14,  -2.86, -113.44),
    ("VBP",    "VREF",   38.24, -17.66,  -46.38),
    ("VREFL",  "VREFH",  37.34, -44.76,  -45.76),
    ("LPD",    "HPD",    36.44, -59.28, -126.70),
    ("LSD",    "HSD",    35.54, -57.42, -127.94),
]

PORTS = ["VDD", "VSS", "INP", "INN", "VBP", "VREF", "VREFL", "VREFH",
         "PFOLD1", "PFOLD2", "NFOLD1", "NFOLD2"]

# Matched groups: (pair, devices that share the pair's centre)
CENTROIDS = [
    (("XMP1", "XMP2"), ("XMSW", "XMT")),
    (("XMN1", "XMN2"), ()),
    (("XMM1", "XMM2"), ()),
    (("XLP1", "XLP2"), ()),
    (("XHP1", "XHP2"), ()),
]


# ============================================================================
# Assembly
# ============================================================================

def draw_rows(draw, rows=ROWS):
    """Places every unit of every row, each row centred on x = 0, and gives
    the drawing's (device, weight, x, y) of every unit."""
    for name, (units, base, side, gate_channel, strip_channel, text) in rows.items():
        symbols = text.split()
        kit.check_row_ends(name, units, symbols)
        widths = [kit.unit_width(units[symbol][3], units[symbol][4]) for symbol in symbols]
        gate_tracks = nearest(CHANNELS[gate_channel], side == "down")
        strip_tracks = nearest(CHANNELS[strip_channel], side == "up")
        x = -kit.row_width(units, symbols) / 2
        for symbol, width in zip(symbols, widths):
            spec = units[symbol]
            draw.unit(spec, x, base, side, gate_tracks[spec[5]], strip_tracks)
            x += width + kit.UNIT_GAP
    return draw.centres


def nearest(tracks, row_above):
    """Each net's track nearest the row, for a row above or below the channel."""
    return {net: y for net, y, *_ in (reversed(tracks) if row_above else tracks)}


def build(out):
    draw = kit.Drawing(TOP)
    kit.check_centroids(draw_rows(draw), CENTROIDS)

    # pSD over each PMOS row
    for name, (units, base, side, _, _, text) in ROWS.items():
        if units is not PMOS_UNITS:
            continue
        symbols = text.split()
        height = max(units[symbol][2] for symbol in symbols)
        half = kit.row_width(units, symbols) / 2
        sign = -1 if side == "up" else 1
        draw.box("psd", -half - 0.18, base - sign * 0.40, half + 0.18, base + sign * (height + 0.40))

    # Rings, well and thick oxide
    draw.ring("ntap", -NTAP_RING_X, NTAP_LINES[-1], NTAP_RING_X, NTAP_LINES[0], ties=NTAP_LINES[1:-1])
    draw.ring("ptap", -PTAP_RING_X, PTAP_LINES[-1], PTAP_RING_X, PTAP_LINES[0], ties=PTAP_LINES[1:-1])
    draw.well(-NTAP_RING_X, NTAP_LINES[-1], NTAP_RING_X, NTAP_LINES[0])
    grow = kit.TAP_WIDTH / 2 + kit.THICKOX_OVER
    draw.box("thickox", -NTAP_RING_X - grow, PTAP_LINES[-1] - grow, NTAP_RING_X + grow, NTAP_LINES[0] + grow)

    # Tracks, rails tied down to their ring at both sides
    buses = [(left, -x, top, bottom) for left, _, x, top, bottom in BUSES]
    buses += [(right, x, top, bottom) for _, right, x, top, bottom in BUSES]
    tracks = [track for entries in CHANNELS.values() for track in entries]
    for net, y, *span in tracks:
        left, right = span or (-TRACK_END, TRACK_END)
        draw.box("metal2", left, y - kit.TRACK / 2, right, y + kit.TRACK / 2)
        if net in ("VDD", "VSS"):
            ring_x = NTAP_RING_X if net == "VDD" else PTAP_RING_X
            for x in (-ring_x, ring_x):
                draw.square("via1", x, y, kit.VIA)
        crossing = [x for name, x, top, bottom in buses if name == net]
        for x in crossing:
            if not (left < x < right):
                raise LayoutError(f"bus {net} at x = {x} misses its track at y = {y}")
            draw.stack(x, y, "metal2", "metal3")
        if not crossing and sum(net == other[0] for other in tracks) > 1:
            raise LayoutError(f"{net} has more than one track and no bus")

    # Buses and pins
    labelled = set()
    for net, x, top, bottom in buses:
        draw.box("metal3", x - kit.TRACK / 2, bottom, x + kit.TRACK / 2, top)
        if net in PORTS and net not in labelled:
            labelled.add(net)
            draw.label(net, "metal3", x - kit.TRACK / 2, top - kit.TRACK, x + kit.TRACK / 2, top)
    missing = set(PORTS) - labelled
    if missing:
        raise LayoutError(f"ports without a bus: {sorted(missing)}")

    print(f"area {draw.area():.1f} um2")
    draw.write(out)


if __name__ == "__main__":
    sys.exit(kit.main(sys.argv[1:], TOP, build))
