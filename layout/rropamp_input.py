#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rropamp_input.py  Common-centroid layout of the input stage
# ---------------------------------------------------------------------------
# Run with $PYTHON_EXE (its klayout module). The kit's sg13_hv PCells draw
# every device; this script places unit devices in rows, straps their gates
# and routes each row to horizontal Metal2 tracks and Metal3 buses.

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
    "activ":   (1, 0),
    "poly":    (5, 0),
    "cont":    (6, 0),
    "metal1":  (8, 0),
    "via1":    (19, 0),
    "metal2":  (10, 0),
    "via2":    (29, 0),
    "metal3":  (30, 0),
    "metal3_pin": (30, 2),
    "psd":     (14, 0),
    "nwell":   (31, 0),
    "thickox": (44, 0),
}

CONT        = 0.16    # contact side
CONT_PITCH  = 0.36
VIA         = 0.19    # via side, Via1 and Via2
STRAP       = 0.26    # Metal1 strips and gate stubs
PAD         = 0.29    # Metal1 under a via, 0.05 end cap
TRACK       = 0.38    # Metal2 and Metal3 lines, under the 0.39 um wide-metal limit
TRACK_PITCH = 0.72
BUS_PITCH   = 0.90
UNIT_GAP    = 0.60    # Activ to Activ between units
BAR_NEAR    = 0.30    # gate bar to Activ
BAR_HEIGHT  = 0.30
CHANNEL_GAP = 0.70    # first track to the row's last shape
TAP_WIDTH   = 1.00
TAP_METAL   = 0.50
RING_GAP    = 1.50    # ring to the nearest unit
NWELL_OVER  = 0.70    # NWell beyond the ntap ring, NW.e1 asks 0.62 under thick oxide
ARRAY_GAP   = 4.00    # NWell to the ptap ring
BUS_GAP     = 1.50    # ring to the first bus line
SPACE_M1    = 0.18

# ============================================================================
# Placement
# ============================================================================
# A unit is (device, finger width, length, fingers, gate net, source net,
# drain net). Each row lists its units from left to right in three groups:
# the middle group is centred on x = 0, the side groups are packed outwards.

PMOS, NMOS = "pmosHV", "nmosHV"


def unit(kind, width, length, fingers, gate, source, drain):
    return {"kind": kind, "w": width, "l": length, "ng": fingers,
            "gate": gate, "source": source, "drain": drain}


def tail(fingers):
    return unit(PMOS, 12.0, 2.0, fingers, "VBP", "VDD", "PTAIL")


P_DUMMY = unit(PMOS, 10.0, 1.0, 1, "VDD", "VDD", "VDD")
P_SWITCH = unit(PMOS, 10.0, 1.0, 2, "VREF", "PTAIL", "SWD")
P_INP = unit(PMOS, 10.0, 1.0, 2, "INP", "PTAIL", "NFOLD2")
P_INN = unit(PMOS, 10.0, 1.0, 2, "INN", "PTAIL", "NFOLD1")
N_DUMMY = unit(NMOS, 10.0, 1.0, 1, "VSS", "VSS", "VSS")
N_INP = unit(NMOS, 10.0, 1.0, 2, "INP", "NTAIL", "PFOLD2")
N_INN = unit(NMOS, 10.0, 1.0, 2, "INN", "NTAIL", "PFOLD1")
M_DUMMY = unit(NMOS, 4.0, 4.0, 1, "VSS", "VSS", "VSS")
M_DIODE = unit(NMOS, 4.0, 4.0, 2, "SWD", "VSS", "SWD")
M_TAIL = unit(NMOS, 4.0, 4.0, 1, "SWD", "VSS", "NTAIL")

# Correction windows: every device in two single-finger units, mirrored
# about the centre, so both windows share one centroid
CORRECTION_P = [
    ("XLT", unit(PMOS, 6.0, 2.0, 1, "VBP", "VDD", "LTAIL")),
    ("XHT", unit(PMOS, 6.0, 2.0, 1, "VBP", "VDD", "HTAIL")),
    ("XLS", unit(PMOS, 4.0, 1.0, 1, "VREFL", "LTAIL", "LSD")),
    ("XHS", unit(PMOS, 4.0, 1.0, 1, "VREFH", "HTAIL", "HSD")),
    ("XLP1", unit(PMOS, 8.0, 1.0, 1, "INP", "LTAIL", "LPD")),
    ("XHP1", unit(PMOS, 8.0, 1.0, 1, "INP", "HTAIL", "HPD")),
    ("XLP2", unit(PMOS, 8.0, 1.0, 1, "INN", "LTAIL", "LPD")),
    ("XHP2", unit(PMOS, 8.0, 1.0, 1, "INN", "HTAIL", "HPD")),
]
CORRECTION_N = [
    ("XLPD", unit(NMOS, 2.0, 2.0, 1, "LPD", "VSS", "LPD")),
    ("XHPD", unit(NMOS, 2.0, 2.0, 1, "HPD", "VSS", "HPD")),
    ("XLSD", unit(NMOS, 2.0, 2.0, 1, "LSD", "VSS", "LSD")),
    ("XHSD", unit(NMOS, 2.0, 2.0, 1, "HSD", "VSS", "HSD")),
    ("XLA", unit(NMOS, 4.0, 2.0, 1, "LPD", "LMID", "PTAIL")),
    ("XHA", unit(NMOS, 4.0, 2.0, 1, "HPD", "HMID", "PTAIL")),
    ("XLB", unit(NMOS, 4.0, 2.0, 1, "LSD", "VSS", "LMID")),
    ("XHB", unit(NMOS, 4.0, 2.0, 1, "HSD", "VSS", "HMID")),
]
C_DUMMY_P = unit(PMOS, 8.0, 1.0, 1, "VDD", "VDD", "VDD")
C_DUMMY_N = unit(NMOS, 4.0, 2.0, 1, "VSS", "VSS", "VSS")


def pair_pattern(first, second, units):
    """ABBA repeated, so that with the complement in the other row both devices share a centroid."""
    cycle = [first, second, second, first]
    return [cycle[index % 4] for index in range(units)]


def mirrored(sequence):
    return sequence + sequence[::-1]


def interdigitated_mirror():
    """XMM1 (two-finger units) and XMM2 (one-finger units) alternating, the odd XMM2 finger at the centre."""
    side = [M_TAIL, M_DIODE, M_TAIL, M_DIODE, M_TAIL, M_DIODE, M_TAIL, M_DIODE, M_TAIL]
    return side + [M_TAIL] + side[::-1]


# Rows from the top: (name, gate side, left, middle, right)
PMOS_ROWS = [
    ("P1", "down", [P_SWITCH, P_SWITCH, tail(2), P_DUMMY], pair_pattern(P_INP, P_INN, 16),
     [P_SWITCH, P_SWITCH, tail(1), P_DUMMY]),
    ("P2", "up", [P_SWITCH, P_SWITCH, tail(1), P_DUMMY], pair_pattern(P_INN, P_INP, 16),
     [P_SWITCH, P_SWITCH, tail(2), P_DUMMY]),
    ("P3", "up", [C_DUMMY_P], mirrored([device for _, device in CORRECTION_P]), [C_DUMMY_P]),
]
NMOS_ROWS = [
    ("N1", "down", [N_DUMMY], pair_pattern(N_INP, N_INN, 10), [N_DUMMY]),
    ("N2", "up", [N_DUMMY], pair_pattern(N_INN, N_INP, 10), [N_DUMMY]),
    ("N3", "down", [M_DUMMY], interdigitated_mirror(), [M_DUMMY]),
    ("N4", "up", [C_DUMMY_N], mirrored([device for _, device in CORRECTION_N]), [C_DUMMY_N]),
]

# Tracks of each channel, listed from the row outwards. Gate channels shared
# by two rows are listed from top to bottom, INP and INN at equal distances
# from the channel's centre line.
PMOS_STACK = [
    ("ring",),
    ("tracks", "P1", ["PTAIL", "NFOLD2", "NFOLD1", "SWD", "VDD"]),
    ("row", "P1"),
    ("gates", ["VREF", "INP", "VDD", "INN", "VBP"]),
    ("row", "P2"),
    ("tracks", "P2", ["PTAIL", "NFOLD1", "NFOLD2", "SWD", "VDD"]),
    ("tie",),
    ("gates", ["VBP", "VREFL", "INP", "VDD", "INN", "VREFH"]),
    ("row", "P3"),
    ("tracks", "P3", ["LTAIL", "HTAIL", "LPD", "HPD", "LSD", "HSD", "VDD"]),
    ("ring",),
]
NMOS_STACK = [
    ("ring",),
    ("tracks", "N1", ["NTAIL", "PFOLD2", "PFOLD1", "VSS"]),
    ("row", "N1"),
    ("gates", ["INP", "VSS", "INN"]),
    ("row", "N2"),
    ("tracks", "N2", ["NTAIL", "PFOLD1", "PFOLD2", "VSS"]),
    ("tie",),
    ("tracks", "N3", ["SWD", "NTAIL", "VSS"]),
    ("row", "N3"),
    ("gates", ["SWD", "VSS", "LPD", "HPD", "LSD", "HSD"]),
    ("row", "N4"),
    ("tracks", "N4", ["PTAIL", "LMID", "HMID", "LPD", "HPD", "LSD", "HSD", "VSS"]),
    ("ring",),
]

# Metal3 buses beside the arrays; INP and INN, and the drains of each pair,
# sit at equal distances on opposite sides
LEFT_BUS = ["INP", "NFOLD1", "PFOLD1", "VREFL", "VBP", "LPD", "LSD", "PTAIL", "VDD"]
RIGHT_BUS = ["INN", "NFOLD2", "PFOLD2", "VREFH", "VREF", "HPD", "HSD", "SWD", "NTAIL", "VSS"]
PORTS = ["VDD", "VSS", "INP", "INN", "VBP", "VREF", "VREFL", "VREFH",
         "PFOLD1", "PFOLD2", "NFOLD1", "NFOLD2"]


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
        self.metal1 = []          # (box, net) for the overlap check
        self.gate_vias = {}       # track y -> [(x, net)]

    def box(self, layer, x0, y0, x1, y1, net=None):
        shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.index[layer]).insert(shape)
        if layer == "metal1":
            self.metal1.append((shape, net))
        return shape

    def square(self, layer, x, y, side, net=None):
        return self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2, net)

    def device(self, spec):
        """The kit's PCell for a unit, with its strip and gate positions in um."""
        key = (spec["kind"], spec["w"], spec["l"], spec["ng"])
        if key not in self.devices:
            parameters = {"w": f"{spec['w'] * spec['ng']:.3f}u", "l": f"{spec['l']:.3f}u",
                          "ng": spec["ng"]}
            cell = self.layout.create_cell(spec["kind"], "SG13_dev", parameters)
            if cell is None:
                raise RuntimeError(f"the kit's library gives no {spec['kind']} PCell")
            metal = self.layout.layer(8, 0)
            poly = self.layout.layer(5, 0)
            activ = self.layout.layer(1, 0)
            strips = sorted({round(shape.bbox().center().x * self.layout.dbu, 3)
                             for shape in cell.each_shape(metal)})
            gates = sorted((shape.bbox().left * self.layout.dbu, shape.bbox().right * self.layout.dbu)
                           for shape in cell.each_shape(poly))
            width = max(shape.bbox().width() for shape in cell.each_shape(activ)) * self.layout.dbu
            if len(strips) != spec["ng"] + 1 or len(gates) != spec["ng"]:
                raise RuntimeError(f"unexpected PCell geometry for {key}: {strips} {gates}")
            self.devices[key] = {"cell": cell, "strips": strips, "gates": gates, "width": width}
        return self.devices[key]

    def place(self, spec, x, y, flip):
        device = self.device(spec)
        mirror = db.DTrans.M0 if flip else db.DTrans.R0
        self.top.insert(db.DCellInstArray(device["cell"].cell_index(), db.DTrans(mirror, x, y)))
        return device



class Row:
    """Units side by side. Local y runs from the gate edge (0) outwards, and a
    row whose gates face up is drawn mirrored about its gate edge."""

    def __init__(self, drawing, name, gate_side, left, middle, right):
        self.drawing = drawing
        self.name = name
        self.flip = gate_side == "up"
        self.units = []
        x = -self.span(middle) / 2
        for spec in middle:
            self.units.append((spec, x))
            x += drawing.device(spec)["width"] + UNIT_GAP
        for spec in right:
            self.units.append((spec, x))
            x += drawing.device(spec)["width"] + UNIT_GAP
        x = -self.span(middle) / 2
        for spec in reversed(left):
            x -= UNIT_GAP + drawing.device(spec)["width"]
            self.units.insert(0, (spec, x))
        self.height = max(spec["w"] for spec, _ in self.units)
        self.left = self.units[0][1]
        self.right = self.units[-1][1] + drawing.device(self.units[-1][0])["width"]

    def span(self, specs):
        return sum(self.drawing.device(spec)["width"] for spec in specs) + UNIT_GAP * (len(specs) - 1)

    def to_global(self, y):
        return self.base - y if self.flip else self.base + y

    def draw(self, base, stub_side):
        """Place the units with their gate edge at y = base and strap each unit's gates."""
        self.base = base
        draw = self.drawing
        self.stubs, self.strips = [], []
        y_near = self.to_global(-BAR_NEAR)
        y_far = self.to_global(-BAR_NEAR - BAR_HEIGHT)
        y_contact = self.to_global(-BAR_NEAR - BAR_HEIGHT / 2)
        for spec, x in self.units:
            device = draw.place(spec, x, base, self.flip)
            first, last = device["gates"][0][0], device["gates"][-1][1]
            for left, right in device["gates"]:
                draw.box("poly", x + left, self.to_global(-0.18), x + right, y_far)
            draw.box("poly", x + first, y_near, x + last, y_far)
            stub_x = x + (first + 0.30 if stub_side == "left" else last - 0.30)
            draw.square("cont", stub_x, y_contact, CONT)
            self.stubs.append((stub_x, spec["gate"]))
            for index, strip in enumerate(device["strips"]):
                net = spec["source"] if index % 2 == 0 else spec["drain"]
                self.strips.append((x + strip, net))
        if self.units[0][0]["kind"] == PMOS:
            draw.box("psd", self.left - 0.18, self.to_global(-0.40),
                     self.right + 0.18, self.to_global(self.height + 0.40))

    def route(self, gate_tracks, strip_tracks, connections):
        """Gate stubs and S/D strips in Metal1, each ending on its track with a Via1."""
        draw = self.drawing
        y_contact = self.to_global(-BAR_NEAR - BAR_HEIGHT / 2)
        inward = -1 if self.flip else 1      # from the gate bar towards the row
        for x, net in self.stubs:
            y_track = gate_tracks[net]
            draw.box("metal1", x - STRAP / 2, y_contact + inward * (CONT / 2 + 0.05),
                     x + STRAP / 2, y_track - inward * PAD / 2, net)

            # Stubs of the rows above and below can meet on a shared gate
            # track; a second via there breaks V1.b, so the pads are joined
            placed = draw.gate_vias.setdefault(round(y_track, 3), [])
            near = [(other, name) for other, name in placed if abs(other - x) < 0.8]
            if near:
                other, name = near[0]
                if name != net:
                    raise RuntimeError(f"gate stubs of {net} and {name} meet at x = {x:.2f}")
                draw.box("metal1", min(x, other) - STRAP / 2, y_track - PAD / 2,
                         max(x, other) + STRAP / 2, y_track + PAD / 2, net)
                continue
            placed.append((x, net))
            draw.square("via1", x, y_track, VIA)
            connections.append((net, y_track, x))
        for x, net in self.strips:
            y_track = strip_tracks[net]
            draw.box("metal1", x - STRAP / 2, self.base, x + STRAP / 2, y_track + inward * PAD / 2, net)
            draw.square("via1", x, y_track, VIA)
            connections.append((net, y_track, x))


# ============================================================================
# Taps
# ============================================================================

def tap_strip(draw, kind, x0, x1, y, vertical=False, crossings=()):
    """A tap of TAP_WIDTH along a line, with one row of contacts and a Metal1
    strip. Contacts stay clear of the strips that cross it (crossings), so the
    corners hold no contacts of two strips."""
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


# ============================================================================
# Assembly
# ============================================================================

def build(out):
    load_kit()
    draw = Drawing()
    rows = {name: Row(draw, name, side, left, middle, right)
            for name, side, left, middle, right in PMOS_ROWS + NMOS_ROWS}
    inner_left = min(row.left for row in rows.values()) - RING_GAP
    inner_right = max(row.right for row in rows.values()) + RING_GAP
    ring_left = inner_left - TAP_WIDTH / 2
    ring_right = inner_right + TAP_WIDTH / 2

    connections = []      # (net, track y, x)
    y = 0.0
    for kind, stack in (("ntap", PMOS_STACK), ("ptap", NMOS_STACK)):
        positions = []
        channels = {}
        for number, item in enumerate(stack):
            if number:
                y -= CHANNEL_GAP
            if item[0] in ("ring", "tie"):
                positions.append(y - TAP_WIDTH / 2)
                y -= TAP_WIDTH
            elif item[0] in ("tracks", "gates"):
                if item[0] == "tracks":
                    names = item[2] if rows[item[1]].flip else item[2][::-1]
                else:
                    names = item[1]
                channel = {}
                for net in names:
                    channel[net] = y - TRACK / 2
                    y -= TRACK_PITCH
                y += TRACK_PITCH - TRACK
                channels[number] = channel
            else:
                row = rows[item[1]]
                gate_extent = BAR_NEAR + BAR_HEIGHT + 0.02
                outer_extent = row.height + 0.18
                if row.flip:
                    y -= gate_extent
                    row.draw(y, "right")
                    y -= outer_extent
                else:
                    y -= outer_extent
                    row.draw(y, "left")
                    y -= gate_extent

        # Gate tracks sit next to each row's gate edge, S/D tracks next to its far edge
        for number, item in enumerate(stack):
            if item[0] != "row":
                continue
            row = rows[item[1]]
            gate_index = number - 1 if row.flip else number + 1
            strip_index = number + 1 if row.flip else number - 1
            if stack[gate_index][0] != "gates" or stack[strip_index][0] != "tracks":
                raise RuntimeError(f"row {row.name} needs gate tracks and strip tracks beside it")
            row.route(channels[gate_index], channels[strip_index], connections)

        # Ring and tie strips
        ring_top, ring_bottom = positions[0], positions[-1]
        for line in positions:
            tap_strip(draw, kind, ring_left - TAP_WIDTH / 2, ring_right + TAP_WIDTH / 2, line)
        for x in (ring_left, ring_right):
            tap_strip(draw, kind, ring_bottom - TAP_WIDTH / 2, ring_top + TAP_WIDTH / 2, x,
                      vertical=True, crossings=positions)
        outer = TAP_WIDTH / 2
        if kind == "ntap":
            draw.box("nwell", ring_left - outer - NWELL_OVER, ring_bottom - outer - NWELL_OVER,
                     ring_right + outer + NWELL_OVER, ring_top + outer + NWELL_OVER)
        draw.box("thickox", ring_left - outer - 0.9, ring_bottom - outer - 0.9,
                 ring_right + outer + 0.9, ring_top + outer + 0.9)
        y -= ARRAY_GAP

    # Buses
    bus_x = {}
    for number, net in enumerate(LEFT_BUS):
        bus_x[net] = ring_left - TAP_WIDTH / 2 - BUS_GAP - number * BUS_PITCH
    for number, net in enumerate(RIGHT_BUS):
        bus_x[net] = ring_right + TAP_WIDTH / 2 + BUS_GAP + number * BUS_PITCH

    # Tracks, each from its farthest connection to its bus line
    by_track = {}
    for net, y_track, x in connections:
        by_track.setdefault((net, y_track), []).append(x)
    for (net, y_track), xs in sorted(by_track.items(), key=lambda entry: -entry[0][1]):
        ends = list(xs)
        if net in bus_x:
            ends.append(bus_x[net] + (TRACK / 2 if bus_x[net] > 0 else -TRACK / 2))
            draw.square("via2", bus_x[net], y_track, VIA)
        if net in ("VDD", "VSS"):
            side = ring_left if bus_x[net] < 0 else ring_right
            draw.square("via1", side, y_track, VIA)
        draw.box("metal2", min(ends) - PAD / 2, y_track - TRACK / 2, max(ends) + PAD / 2, y_track + TRACK / 2)
    for net, x in bus_x.items():
        ys = [y_track for (name, y_track) in by_track if name == net]
        if not ys:
            raise RuntimeError(f"bus line {net} has no track")
        low, high = min(ys) - TRACK / 2, max(ys) + TRACK / 2
        draw.box("metal3", x - TRACK / 2, low, x + TRACK / 2, high)
        if net in PORTS:
            pin = draw.box("metal3_pin", x - TRACK / 2, high - TRACK, x + TRACK / 2, high)
            draw.top.shapes(draw.index["metal3_pin"]).insert(db.DText(net, db.DTrans(pin.center().x, pin.center().y)))
    missing = set(PORTS) - set(bus_x)
    if missing:
        raise RuntimeError(f"ports without a bus line: {sorted(missing)}")

    check_metal1(draw.metal1)
    draw.layout.write(str(out))
    return draw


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
                raise RuntimeError(f"Metal1 of {net} at {box} is too close to {other_net} at {other}")


def load_kit():
    """Make the kit's PCell library SG13_dev available to klayout.db."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not library.is_dir():
        raise RuntimeError(f"no IHP SG13G2 KLayout library under {library}")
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
    except RuntimeError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
