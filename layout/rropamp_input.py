#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rropamp_input.py  Common-centroid layout of the input stage
# ---------------------------------------------------------------------------
# Run with $PYTHON_EXE (its klayout module). The kit's sg13_hv PCells draw
# every device.

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_OUT = ROOT / "build" / "gds" / "rropamp_input.gds"
TOP = "rropamp_input"

# ============================================================================
# Layers and rules
# ============================================================================

LAYERS = {
    "activ":      (1, 0),
    "poly":       (5, 0),
    "cont":       (6, 0),
    "metal1":     (8, 0),
    "via1":       (19, 0),
    "metal2":     (10, 0),
    "via2":       (29, 0),
    "metal3":     (30, 0),
    "metal3_pin": (30, 2),
    "psd":        (14, 0),
    "nwell":      (31, 0),
    "thickox":    (44, 0),
}

CONT           = 0.16    # contact side
CONT_PITCH     = 0.36
VIA            = 0.19    # Via1 and Via2 side
VIA_OFFSET     = 0.205   # each via of a pair from the pair's centre, 0.22 apart
STRAP          = 0.26    # Metal1 strips and gate stubs
PAD            = 0.29    # Metal1 pad under a via pair, across the track
PAD_LENGTH     = 0.70    # Metal1 and Metal3 pads under a via pair, along the track
TRACK          = 0.38    # Metal2 tracks and Metal3 buses, under the 0.39 um wide-metal limit
UNIT_GAP       = 0.60    # Activ to Activ between units
BAR_NEAR       = 0.30    # gate bar to Activ
BAR_HEIGHT     = 0.30
TAP_WIDTH      = 1.00
TAP_METAL      = 0.50
NWELL_OVER     = 0.70    # NWell beyond the ntap ring, NW.e1 asks 0.62 under thick oxide
THICKOX_OVER   = 0.90
SPACE_M1       = 0.18
CENTROID_LIMIT = 0.05    # um in x and in y

PMOS, NMOS = "pmosHV", "nmosHV"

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

# Metal2 tracks of each channel from the top down, (net, centre y) across
# the whole cell or (net, centre y, from x, to x). Tail and switch nets run
# nearest the row, a rail track shields them from the two drains, and INP and
# INN have rail tracks on both sides. Drain and input tracks are mirror
# images that end past their last unit.
TRACK_END = 47.44

CHANNELS = {
    "P1 strips":   [("NFOLD1",  -1.19, -44.04,  28.00),
                    ("NFOLD2",  -1.81, -28.00,  44.04),
                    ("VDD",     -2.43),
                    ("SWD",     -3.05),
                    ("PTAIL",   -3.67)],
    "P1/P2 gates": [("VBP",    -17.85),
                    ("VREF",   -18.47),
                    ("VDD",    -19.09),
                    ("INP",    -19.71, -45.84,  29.00),
                    ("VDD",    -20.33),
                    ("INN",    -20.95, -29.00,  45.84),
                    ("VDD",    -21.57),
                    ("VREF",   -22.19),
                    ("VBP",    -22.81)],
    "P2 strips":   [("PTAIL",  -36.99),
                    ("SWD",    -37.61),
                    ("VDD",    -38.23),
                    ("NFOLD1", -38.85, -44.04,  28.00),
                    ("NFOLD2", -39.47, -28.00,  44.04)],
    "P3 gates":    [("VDD",    -41.85),
                    ("INN",    -42.47, -22.30,  45.84),
                    ("VDD",    -43.09),
                    ("INP",    -43.71, -45.84,  22.30),
                    ("VDD",    -44.33),
                    ("VREFH",  -44.95),
                    ("VREFL",  -45.57),
                    ("VBP",    -46.19)],
    "P3 strips":   [("LTAIL",  -56.37),
                    ("HTAIL",  -56.99),
                    ("LSD",    -57.61),
                    ("HSD",    -58.23),
                    ("VDD",    -58.85),
                    ("LPD",    -59.47),
                    ("HPD",    -60.09)],
    "N1 strips":   [("PFOLD1", -65.47, -43.14,  17.00),
                    ("PFOLD2", -66.09, -17.00,  43.14),
                    ("VSS",    -66.71),
                    ("NTAIL",  -67.33)],
    "N1/N2 gates": [("VSS",    -79.51),
                    ("INP",    -80.13, -45.84,  18.70),
                    ("VSS",    -80.75),
                    ("INN",    -81.37, -18.70,  45.84),
                    ("VSS",    -81.99)],
    "N2 strips":   [("NTAIL",  -94.17),
                    ("VSS",    -94.79),
                    ("PFOLD1", -95.41, -43.14,  17.00),
                    ("PFOLD2", -96.03, -17.00,  43.14)],
    "M1 strips":   [("VSS",    -98.41),
                    ("SWD",    -99.03),
                    ("NTAIL",  -99.65)],
    "M1/M2 gates": [("SWD",   -105.83),
                    ("VSS",   -106.45)],
    "M2 strips":   [("NTAIL", -112.63),
                    ("SWD",   -113.25),
                    ("VSS",   -113.87)],
    "N5 gates":    [("VSS",   -114.75),
                    ("HSD",   -115.37),
                    ("LSD",   -115.99),
                    ("HPD",   -116.61),
                    ("LPD",   -117.23)],
    "N5 strips":   [("PTAIL", -123.41),
                    ("LMID",  -124.03),
                    ("HMID",  -124.65),
                    ("VSS",   -125.27),
                    ("LPD",   -125.89),
                    ("HPD",   -126.51),
                    ("LSD",   -127.13),
                    ("HSD",   -127.75)],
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


class LayoutError(RuntimeError):
    pass


# ============================================================================
# Placement and centroids
# ============================================================================

def unit_width(length, fingers):
    """Activ width of the kit's PCell with this length and number of fingers."""
    return fingers * length + 0.68 + (fingers - 1) * 0.38


def placement(rows=ROWS):
    """Every unit of every row as (row, unit, x of its left edge, gate edge y, gates)."""
    placed = []
    for name, (units, base, side, _, _, text) in rows.items():
        symbols = text.split()
        for end in (symbols[0], symbols[-1]):
            if units[end][0] != "dummy" or len(set(units[end][5:])) != 1:
                raise LayoutError(f"row {name} does not end in a dummy with every terminal on its rail")
        widths = [unit_width(units[symbol][3], units[symbol][4]) for symbol in symbols]
        x = -(sum(widths) + UNIT_GAP * (len(widths) - 1)) / 2
        for symbol, width in zip(symbols, widths):
            placed.append((name, units[symbol], x, base, side))
            x += width + UNIT_GAP
    return placed


def unit_centres(placed):
    """(device, weight, centre x, centre y) of each unit of a placement."""
    centres = []
    for _, (device, _, width, length, fingers, *_), x, base, side in placed:
        centre_y = base + width / 2 if side == "down" else base - width / 2
        centres.append((device, width * fingers, x + unit_width(length, fingers) / 2, centre_y))
    return centres


def check_centroids(units, limit=CENTROID_LIMIT):
    """Prints every matched device's offset from its pair's width-weighted
    centre and stops when one lies beyond the limit in x or y."""
    sums = {}
    for device, weight, x, y in units:
        total = sums.setdefault(device, [0.0, 0.0, 0.0])
        total[0] += weight
        total[1] += weight * x
        total[2] += weight * y
    lines, failures = [], []
    for pair, followers in CENTROIDS:
        weight = sum(sums[device][0] for device in pair)
        centre_x = sum(sums[device][1] for device in pair) / weight
        centre_y = sum(sums[device][2] for device in pair) / weight
        for device in pair + followers:
            total, x, y = sums[device]
            dx = round(x / total - centre_x, 3) + 0.0
            dy = round(y / total - centre_y, 3) + 0.0
            lines.append(f"centroid {device:<5} from {pair[0]}/{pair[1]} centre"
                         f"  dx {dx:+.3f}  dy {dy:+.3f} um")
            if abs(dx) > limit or abs(dy) > limit:
                failures.append(f"{device} lies {dx:+.3f}, {dy:+.3f} um from the {pair[0]}/{pair[1]} centre")
    print("\n".join(lines))
    if failures:
        raise LayoutError("centroid off: " + "; ".join(failures))


# ============================================================================
# Drawing
# ============================================================================

class Drawing:

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(TOP)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.devices = {}
        self.metal1 = []          # (box, net) for the spacing check
        self.gate_pads = {}       # track y -> [(x, net)]
        self.centres = []         # (device, weight, x, y) of every placed unit

    def box(self, layer, x0, y0, x1, y1, net=None):
        shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.index[layer]).insert(shape)
        if layer == "metal1":
            self.metal1.append((shape, net))
        return shape

    def square(self, layer, x, y, side, net=None):
        return self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2, net)

    def via_pair(self, via, metal, x, y, net=None):
        """Two vias across a track with their lower or upper metal pad."""
        self.box(metal, x - PAD_LENGTH / 2, y - PAD / 2 if metal == "metal1" else y - TRACK / 2,
                 x + PAD_LENGTH / 2, y + PAD / 2 if metal == "metal1" else y + TRACK / 2, net)
        for offset in (-VIA_OFFSET, VIA_OFFSET):
            self.square(via, x + offset, y, VIA)

    def device(self, kind, width, length, fingers):
        """The kit's PCell for a unit, with its strip and gate positions in um."""
        key = (kind, width, length, fingers)
        if key not in self.devices:
            parameters = {"w": f"{width * fingers:.3f}u", "l": f"{length:.3f}u", "ng": fingers}
            cell = self.layout.create_cell(kind, "SG13_dev", parameters)
            if cell is None:
                raise LayoutError(f"the kit's library gives no {kind} PCell")
            dbu = self.layout.dbu
            strips = sorted({round(shape.bbox().center().x * dbu, 3)
                             for shape in cell.each_shape(self.layout.layer(8, 0))})
            gates = sorted((shape.bbox().left * dbu, shape.bbox().right * dbu)
                           for shape in cell.each_shape(self.layout.layer(5, 0)))
            activ = max(shape.bbox().width() for shape in cell.each_shape(self.layout.layer(1, 0))) * dbu
            if len(strips) != fingers + 1 or len(gates) != fingers:
                raise LayoutError(f"unexpected PCell geometry for {key}: {strips} {gates}")
            if abs(activ - unit_width(length, fingers)) > 0.001:
                raise LayoutError(f"PCell {key} is {activ:.3f} um wide, placement assumed "
                                  f"{unit_width(length, fingers):.3f} um")
            self.devices[key] = {"cell": cell, "strips": strips, "gates": gates}
        return self.devices[key]

    def unit(self, spec, x, base, side, gate_track, strip_tracks):
        """One unit: the PCell, its gate bar and stub, and its strips to their tracks."""
        _, kind, width, length, fingers, gate, source, drain = spec
        device = self.device(kind, width, length, fingers)
        flip = side == "up"
        mirror = db.DTrans.M0 if flip else db.DTrans.R0
        instance = self.top.insert(db.DCellInstArray(device["cell"].cell_index(), db.DTrans(mirror, x, base)))
        activ = device["cell"].dbbox_per_layer(self.layout.layer(1, 0)).transformed(instance.dcplx_trans)
        self.centres.append((spec[0], width * fingers, activ.center().x, activ.center().y))

        def at(y):
            return base - y if flip else base + y

        outward = 1 if flip else -1        # from the row into its gate channel

        # Gate bar and stub
        first, last = device["gates"][0][0], device["gates"][-1][1]
        y_near, y_far = at(-BAR_NEAR), at(-BAR_NEAR - BAR_HEIGHT)
        y_contact = at(-BAR_NEAR - BAR_HEIGHT / 2)
        for left, right in device["gates"]:
            self.box("poly", x + left, at(-0.18), x + right, y_far)
        self.box("poly", x + first, y_near, x + last, y_far)
        stub_x = x + (first + 0.30 if flip else last - 0.30)
        self.square("cont", stub_x, y_contact, CONT)
        y_track = gate_track[gate]
        self.box("metal1", stub_x - STRAP / 2, y_contact - outward * (CONT / 2 + 0.05),
                 stub_x + STRAP / 2, y_track + outward * PAD / 2, gate)
        self.gate_pad(stub_x, y_track, gate)

        # Strips, sources and drains alternating
        for index, strip in enumerate(device["strips"]):
            net = source if index % 2 == 0 else drain
            y_track = strip_tracks[net]
            self.box("metal1", x + strip - STRAP / 2, base, x + strip + STRAP / 2,
                     y_track - outward * PAD / 2, net)
            self.via_pair("via1", "metal1", x + strip, y_track, net)

    def gate_pad(self, x, y_track, net):
        """Stubs of the rows above and below can land close together on a
        shared track; a second via pair there would break V1.b, so the pads
        are joined instead."""
        placed = self.gate_pads.setdefault(round(y_track, 3), [])
        for other, name in placed:
            if abs(other - x) < PAD_LENGTH + 0.22:
                if name != net:
                    raise LayoutError(f"gate stubs of {net} and {name} meet at x = {x:.2f}")
                self.box("metal1", min(x, other) - PAD_LENGTH / 2, y_track - PAD / 2,
                         max(x, other) + PAD_LENGTH / 2, y_track + PAD / 2, net)
                return
        placed.append((x, net))
        self.via_pair("via1", "metal1", x, y_track, net)


# ============================================================================
# Taps
# ============================================================================

def tap_strip(draw, kind, x0, x1, y, vertical=False, crossings=()):
    """A tap of TAP_WIDTH along a line with one row of contacts. Contacts
    stay clear of the lines that cross it, so no corner holds contacts of
    two strips."""
    net = "VDD" if kind == "ntap" else "VSS"
    half = TAP_WIDTH / 2
    if vertical:
        draw.box("activ", y - half, x0, y + half, x1)
        draw.box("metal1", y - TAP_METAL / 2, x0 + 0.1, y + TAP_METAL / 2, x1 - 0.1, net)
        if kind == "ptap":
            draw.box("psd", y - half - 0.1, x0 - 0.1, y + half + 0.1, x1 + 0.1)
    else:
        draw.box("activ", x0, y - half, x1, y + half)
        draw.box("metal1", x0 + 0.1, y - TAP_METAL / 2, x1 - 0.1, y + TAP_METAL / 2, net)
        if kind == "ptap":
            draw.box("psd", x0 - 0.1, y - half - 0.1, x1 + 0.1, y + half + 0.1)
    segments = [(x0 + 0.3, x1 - 0.3)]
    for line in crossings:
        cut_low, cut_high = line - half - 0.3, line + half + 0.3
        segments = [piece for low, high in segments
                    for piece in ((low, min(high, cut_low)), (max(low, cut_high), high))
                    if piece[1] - piece[0] >= CONT]
    for low, high in segments:
        count = int((high - low + CONT_PITCH - CONT) // CONT_PITCH)
        start = (low + high) / 2 - (count - 1) * CONT_PITCH / 2
        for index in range(count):
            along = start + index * CONT_PITCH
            if vertical:
                draw.square("cont", y, along, CONT)
            else:
                draw.square("cont", along, y, CONT)


def ring(draw, kind, lines, ring_x):
    half = TAP_WIDTH / 2
    for y in lines:
        tap_strip(draw, kind, -ring_x - half, ring_x + half, y)
    for x in (-ring_x, ring_x):
        tap_strip(draw, kind, lines[-1] - half, lines[0] + half, x, vertical=True, crossings=lines)


# ============================================================================
# Assembly
# ============================================================================

def build(out):
    load_kit()
    draw = Drawing()

    # Rows, each unit to the tracks of its nets nearest the row
    for name, spec, x, base, side in placement():
        _, _, _, gate_channel, strip_channel, _ = ROWS[name]
        draw.unit(spec, x, base, side, nearest(CHANNELS[gate_channel], base),
                  nearest(CHANNELS[strip_channel], base))

    check_centroids(draw.centres)

    # pSD over each PMOS row
    for name, (units, base, side, _, _, text) in ROWS.items():
        if units is not PMOS_UNITS:
            continue
        height = max(units[symbol][2] for symbol in text.split())
        half = (sum(unit_width(units[symbol][3], units[symbol][4]) for symbol in text.split())
                + UNIT_GAP * (len(text.split()) - 1)) / 2
        sign = -1 if side == "up" else 1
        draw.box("psd", -half - 0.18, base - sign * 0.40, half + 0.18, base + sign * (height + 0.40))

    # Rings, wells and thick oxide
    ring(draw, "ntap", NTAP_LINES, NTAP_RING_X)
    ring(draw, "ptap", PTAP_LINES, PTAP_RING_X)
    outer = TAP_WIDTH / 2
    draw.box("nwell", -NTAP_RING_X - outer - NWELL_OVER, NTAP_LINES[-1] - outer - NWELL_OVER,
             NTAP_RING_X + outer + NWELL_OVER, NTAP_LINES[0] + outer + NWELL_OVER)
    draw.box("thickox", -NTAP_RING_X - outer - THICKOX_OVER, PTAP_LINES[-1] - outer - THICKOX_OVER,
             NTAP_RING_X + outer + THICKOX_OVER, NTAP_LINES[0] + outer + THICKOX_OVER)

    # Tracks, rails tied down to their ring at both sides
    buses = [(left, -x, top, bottom) for left, _, x, top, bottom in BUSES]
    buses += [(right, x, top, bottom) for _, right, x, top, bottom in BUSES]
    for tracks in CHANNELS.values():
        for net, y, *span in tracks:
            left, right = span or (-TRACK_END, TRACK_END)
            draw.box("metal2", left, y - TRACK / 2, right, y + TRACK / 2)
            if net in ("VDD", "VSS"):
                ring_x = NTAP_RING_X if net == "VDD" else PTAP_RING_X
                for x in (-ring_x, ring_x):
                    draw.square("via1", x, y, VIA)
            crossing = [x for name, x, top, bottom in buses if name == net]
            for name, x, top, bottom in buses:
                if name == net and not (bottom < y < top and left < x < right):
                    raise LayoutError(f"bus {net} at x = {x} misses its track at y = {y}")
            if not crossing and sum(net == other[0] for other in sum(CHANNELS.values(), [])) > 1:
                raise LayoutError(f"{net} has more than one track and no bus")
            for x in crossing:
                draw.via_pair("via2", "metal3", x, y)

    # Buses and pins
    labelled = set()
    for net, x, top, bottom in buses:
        draw.box("metal3", x - TRACK / 2, bottom, x + TRACK / 2, top)
        if net in PORTS and net not in labelled:
            labelled.add(net)
            pin = draw.box("metal3_pin", x - TRACK / 2, top - TRACK, x + TRACK / 2, top)
            draw.top.shapes(draw.index["metal3_pin"]).insert(
                db.DText(net, db.DTrans(pin.center().x, pin.center().y)))
    missing = set(PORTS) - labelled
    if missing:
        raise LayoutError(f"ports without a bus: {sorted(missing)}")

    check_metal1(draw.metal1)
    draw.layout.write(str(out))


def nearest(tracks, y):
    """Each net's track nearest the row whose gate edge is at y."""
    chosen = {}
    for net, track, *_ in sorted(tracks, key=lambda entry: -abs(entry[1] - y)):
        chosen[net] = track
    return chosen


def check_metal1(shapes):
    """Metal1 of different nets must keep the minimum space; the stubs of two
    rows that share a gate channel are where a slip would show."""
    ordered = sorted(shapes, key=lambda entry: entry[0].left)
    for index, (box, net) in enumerate(ordered):
        grown = box.enlarged(SPACE_M1 - 0.001, SPACE_M1 - 0.001)
        for other, other_net in ordered[index + 1:]:
            if other.left > grown.right:
                break
            if net and other_net and net != other_net and grown.overlaps(other):
                raise LayoutError(f"Metal1 of {net} at {box} is too close to {other_net} at {other}")


def load_kit():
    """Make the kit's PCell library SG13_dev available to klayout.db."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not library.is_dir():
        raise LayoutError(f"no IHP SG13G2 KLayout library under {library}")
    sys.modules.setdefault("pya", db)
    sys.path += [str(library), str(library / "pycell4klayout-api" / "source" / "python")]
    import sg13g2_pycell_lib  # noqa: F401


def main(argv):
    parser = argparse.ArgumentParser(description="draw the rropamp input stage")
    parser.add_argument("--out", default=str(DEFAULT_OUT))
    options = parser.parse_args(argv)
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        build(out)
    except LayoutError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
