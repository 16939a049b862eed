#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# rropamp_enable.py  Layout of the Schmitt EN receiver
# ---------------------------------------------------------------------------
# Run with $PYTHON_EXE (its klayout module).

import sys

import kit
from kit import NMOS, PMOS, LayoutError

TOP = "rropamp_enable"

# ============================================================================
# Units
# ============================================================================
# symbol: (device, kind, finger width, length, fingers, gate, source, drain)
# The 200 um pull-down and the 100 um load stay single devices, one gate
# each, so that the schematic holds no node between series segments: with
# such nodes a failed operating point of the servo-held benches ended in
# ngspice errors in place of the transient fallback's rail state. End
# dummies are 2 um long so that the stubs of two rows facing one gate
# channel never land on one via.

PMOS_UNITS = {
    "d":  ("dummy", PMOS, 0.5, 2.0,   1, "VDD", "VDD", "VDD"),
    "L":  ("XML",   PMOS, 0.5, 100.0, 1, "VSS", "VDD", "X"),
    "P1": ("XMP1",  PMOS, 0.5, 12.0,  1, "X",   "VDD", "PDN"),
    "PY": ("XMPY",  PMOS, 0.5, 12.0,  1, "X",   "VDD", "Y"),
    "P2": ("XMP2",  PMOS, 0.5, 10.0,  1, "Y",   "VDD", "PD"),
    "H":  ("XMH",   PMOS, 2.0, 0.4,   1, "PD",  "VDD", "PDN"),
}

NMOS_UNITS = {
    "d":  ("dummy", NMOS, 0.5, 2.0,   1, "VSS", "VSS", "VSS"),
    "K":  ("XMK",   NMOS, 0.5, 200.0, 1, "VDD", "VSS", "EN"),
    "F":  ("XMF",   NMOS, 0.5, 40.0,  1, "PD",  "S1",  "VDD"),
    "N1": ("XMN1",  NMOS, 0.5, 10.0,  1, "X",   "VSS", "PDN"),
    "N2": ("XMN2",  NMOS, 0.5, 20.0,  1, "Y",   "VSS", "PD"),
    "NY": ("XMNY",  NMOS, 0.5, 1.0,   1, "X",   "VSS", "Y"),
    "I1": ("XMI1",  NMOS, 1.5, 0.45,  1, "EN",  "S1",  "X"),
    "I2": ("XMI2",  NMOS, 1.5, 0.45,  1, "EN",  "S2",  "S1"),
    "I3": ("XMI3",  NMOS, 1.5, 0.45,  1, "EN",  "VSS", "S2"),
}

# ============================================================================
# Floor plan
# ============================================================================
# Rows from the top, each centred on x = 0; the gate edge is the Activ edge
# that faces the gate bars. The pull-down's row sets the cell's width, and
# the two NMOS rows face one gate channel.
#
# row: (units, gate edge y, gates, gate channel, strip channel, left to right)

ROWS = {
    "P1": (PMOS_UNITS, -6.54,  "down", "P1 gates",    "P1 strips", "d L P1 PY P2 H d"),
    "N1": (NMOS_UNITS, -17.70, "down", "N1/N2 gates", "N1 strips", "d K d"),
    "N2": (NMOS_UNITS, -23.42, "up",   "N1/N2 gates", "N2 strips", "d F N2 N1 NY I1 I2 I3 d"),
}

# Metal2 tracks of each channel from the top down, one pitch apart
CHANNELS = {
    "P1 strips":   kit.channel(-1.19,  ["VDD", "X", "PDN", "Y", "PD"]),
    "P1 gates":    kit.channel(-7.85,  ["X", "Y", "PD", "VSS", "VDD"]),
    "N1 strips":   kit.channel(-15.71, ["VSS", "EN"]),
    "N1/N2 gates": kit.channel(-19.01, ["VDD", "VSS", "PD", "X", "Y", "EN"]),
    "N2 strips":   kit.channel(-25.79, ["VSS", "VDD", "S1", "S2", "PD", "PDN", "Y", "X"]),
}

# Rings: centre lines of the ntap ring round the PMOS row and of the ptap
# ring round the NMOS rows; each rail's tracks in its own ring tie to it
RING_X  = 104.90
NTAP    = (-11.52, 0.00)
PTAP    = (-31.32, -14.52)
TRACK_END = RING_X + 0.20

# Metal3 buses, (net, x); each runs from its net's top track to its bottom one
BUSES = [
    ("VDD", -101.80), ("VSS", -100.90), ("EN", -100.00), ("PD", -99.10),
    ("PDN", -98.20), ("X", -97.30), ("Y", -96.40),
]

PORTS = ["VDD", "VSS", "EN", "PD", "PDN"]


# ============================================================================
# Assembly
# ============================================================================

def placement(rows=ROWS):
    """Every unit of every row as (row, unit, x of its left edge, gate edge y, gates)."""
    placed = []
    for name, (units, base, side, _, _, text) in rows.items():
        symbols = text.split()
        kit.check_row_ends(name, units, symbols)
        x = -kit.row_width(units, symbols) / 2
        for symbol in symbols:
            placed.append((name, units[symbol], x, base, side))
            x += kit.unit_width(units[symbol][3], units[symbol][4]) + kit.UNIT_GAP
    return placed


def build(out):
    draw = kit.Drawing(TOP)

    # Rows, each unit to its channels; no device is matched to another
    print("centroid: the receiver has no matched group")
    for name, spec, x, base, side in placement():
        units, _, _, gate_channel, strip_channel, _ = ROWS[name]
        gate_tracks = {net: y for net, y in CHANNELS[gate_channel]}
        draw.unit(spec, x, base, side, gate_tracks[spec[5]], {net: y for net, y in CHANNELS[strip_channel]})

    # pSD over each PMOS row
    for name, (units, base, side, _, _, text) in ROWS.items():
        if units is PMOS_UNITS:
            height = max(units[symbol][2] for symbol in text.split())
            half = kit.row_width(units, text.split()) / 2
            sign = -1 if side == "up" else 1
            draw.box("psd", -half - 0.18, base - sign * 0.40, half + 0.18, base + sign * (height + 0.40))

    # Rings, well and thick oxide
    draw.ring("ntap", -RING_X, NTAP[0], RING_X, NTAP[1])
    draw.ring("ptap", -RING_X, PTAP[0], RING_X, PTAP[1])
    draw.well(-RING_X, NTAP[0], RING_X, NTAP[1])
    grow = kit.TAP_WIDTH / 2 + kit.THICKOX_OVER
    draw.box("thickox", -RING_X - grow, PTAP[0] - grow, RING_X + grow, NTAP[1] + grow)

    # Tracks; each rail's tracks inside its own ring tie to it at both sides
    tracks = [(net, y) for entries in CHANNELS.values() for net, y in entries]
    for net, y in tracks:
        draw.box("metal2", -TRACK_END, y - kit.TRACK / 2, TRACK_END, y + kit.TRACK / 2)
        if (net == "VDD" and NTAP[0] < y < NTAP[1]) or (net == "VSS" and PTAP[0] < y < PTAP[1]):
            for x in (-RING_X, RING_X):
                draw.square("via1", x, y, kit.VIA)

    # Buses, each with a via pair on every track of its net in its span
    for net, x in BUSES:
        ys = sorted(y for name, y in tracks if name == net)
        if len(ys) < 2:
            raise LayoutError(f"bus {net} meets fewer than two tracks")
        draw.box("metal3", x - kit.TRACK / 2, ys[0] - kit.TRACK / 2, x + kit.TRACK / 2, ys[-1] + kit.TRACK / 2)
        for y in ys:
            draw.stack(x, y, "metal2", "metal3")
        if net in PORTS:
            draw.label(net, "metal3", x - kit.TRACK / 2, ys[-1] - kit.TRACK / 2, x + kit.TRACK / 2, ys[-1] + kit.TRACK / 2)

    # Every net that more than one channel carries needs a bus
    for net in sorted({name for name, _ in tracks} - {"VDD", "VSS"}):
        channels = [title for title, entries in CHANNELS.items() if any(n == net for n, _ in entries)]
        if len(channels) > 1 and net not in {name for name, _ in BUSES}:
            raise LayoutError(f"{net} runs in {channels} with no bus")

    print(f"area {draw.area():.1f} um2")
    draw.write(out)


if __name__ == "__main__":
    sys.exit(kit.main(sys.argv[1:], TOP, build))
