# ---------------------------------------------------------------------------
# test_rropamp_bias.py  Placement, divider chain and resistor trim of the
#                       drawn bias
# ---------------------------------------------------------------------------
import contextlib
import io
import sys
import unittest
from unittest import mock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import klayout.db as db  # noqa: E402
import rropamp_bias as bias  # noqa: E402
from kit import LayoutError  # noqa: E402


def place(rows=bias.ROWS):
    """The centroid printout of a placement and the error that stopped it, if any."""
    printout = io.StringIO()
    error = None
    with contextlib.redirect_stdout(printout):
        try:
            bias.place(rows)
        except LayoutError as caught:
            error = caught
    return printout.getvalue(), error


def swapped(row, first, second):
    """A copy of the row table with two units of one row exchanged."""
    rows = dict(bias.ROWS)
    *head, text = rows[row]
    symbols = text.split()
    symbols[first], symbols[second] = symbols[second], symbols[first]
    rows[row] = (*head, " ".join(symbols))
    return rows


class PlacementTest(unittest.TestCase):

    def test_drawn_rows_pass(self):
        printout, error = place()
        self.assertIsNone(error)
        for device in ("XMN1", "XMN2", "XMP1", "XMP2", "XMP3", "XR2", "XR5"):
            self.assertIn(f"centroid {device:<5}", printout)
        self.assertEqual(printout.count("dx +0.000  dy +0.000"), 7)

    def test_array_is_three_by_three_with_xmn1_at_its_centre(self):
        rows = [bias.ROWS[name][-1].split() for name in ("N1", "N2", "N3")]
        self.assertEqual([row[1:-1] for row in rows], [["B", "B", "B"], ["B", "A", "B"], ["B", "B", "B"]])
        bases = [bias.ROWS[name][2] for name in ("N1", "N2", "N3")]
        centres = [base + 6.0 if bias.ROWS[name][3] == "down" else base - 6.0
                   for name, base in zip(("N1", "N2", "N3"), bases)]
        self.assertAlmostEqual(centres[0] - centres[1], centres[1] - centres[2], places=6)

    def test_swapped_units_stop_the_build(self):
        for row, first, second, device in (("N2", 1, 2, "XMN"), ("PM", 6, 7, "XMP"), ("PM", 4, 5, "XMP3")):
            with self.subTest(row=row, units=(first, second)):
                printout, error = place(swapped(row, first, second))
                self.assertIn(device, str(error))
                offsets = [line for line in printout.splitlines() if line.startswith(f"centroid {device}")]
                self.assertTrue(offsets and not all("dx +0.000  dy +0.000" in line for line in offsets))

    def test_swapped_divider_units_stop_the_build(self):
        # a B unit at the row's left end for the A unit beside the centre
        symbols = bias.DIVIDER.split()
        symbols[1], symbols[51] = symbols[51], symbols[1]
        with mock.patch.object(bias, "DIVIDER", " ".join(symbols)):
            printout, error = place()
        self.assertIn("XR2", str(error))
        self.assertIn("centroid XR5", printout)

    def test_row_without_end_dummy_stops(self):
        rows = dict(bias.ROWS)
        *head, text = rows["S2"]
        rows["S2"] = (*head, text.rsplit(" ", 1)[0])
        _, error = place(rows)
        self.assertIn("row S2", str(error))

    def test_every_row_ends_in_dummies_on_its_rail(self):
        for name, (units, _, _, _, _, _, text) in bias.ROWS.items():
            rail = "VDD" if units is bias.PMOS_UNITS else "VSS"
            for end in (text.split()[0], text.split()[-1]):
                with self.subTest(row=name, unit=end):
                    self.assertEqual(units[end][0], "dummy")
                    self.assertEqual(units[end][5:], (rail,) * 3)

    def test_mirror_units_no_narrower_than_six_um(self):
        # the VBP sources of the other blocks are 12 um fingers (see the row notes)
        for symbol in "abc":
            self.assertGreaterEqual(bias.PMOS_UNITS[symbol][2], 6.0)


class DividerTest(unittest.TestCase):

    def test_units_and_chain(self):
        symbols = bias.DIVIDER.split()
        self.assertEqual(symbols[:52], symbols[54:][::-1])
        kinds = [bias.DIVIDER_UNITS[symbol] for symbol in symbols]
        self.assertEqual((kinds[0], kinds[-1]), ("dummy", "dummy"))
        self.assertEqual([kinds.count(name) for name in ("XR2", "XR3", "XR4", "XR5")], [48, 1, 1, 54])
        live = [slot for slot, kind in enumerate(kinds) if kind != "dummy"]
        self.assertEqual(sorted(bias.CHAIN), live)
        self.assertEqual([kinds[slot] for slot in bias.CHAIN], ["XR2"] * 48 + ["XR3", "XR4"] + ["XR5"] * 54)
        # the links alternate from the top, so an even chain leaves its last unit at the bottom
        self.assertEqual(len(bias.CHAIN) % 2, 0)

    def test_taps_are_where_the_drawing_connects_them(self):
        """Follows the drawn metal from the VSS end of the row: the number of
        units between VSS and each tap's Metal3."""
        with contextlib.redirect_stdout(io.StringIO()):
            draw = bias.place()
            taps = bias.divider(draw)
        units = len(bias.DIVIDER.split())
        head = {"top": bias.DIVIDER_BODY + bias.RHIGH_L + 0.28, "bottom": bias.DIVIDER_BODY - 0.28}
        window = db.Box(0, -81000, 106000, -72000)
        polygons, owner = [], {}
        for layer in ("metal1", "metal2", "metal3"):
            region = db.Region(draw.top.begin_shapes_rec(draw.index[layer])) & db.Region(window)
            for polygon in region.merged().each():
                owner[len(polygons)] = len(polygons)
                polygons.append((layer, polygon))

        def find(index):
            while owner[index] != index:
                index = owner[index]
            return index

        def at(layer, x, y):
            point = db.Point(round(x * 1000), round(y * 1000))
            hits = [index for index, (name, polygon) in enumerate(polygons)
                    if name == layer and polygon.inside(point)]
            return find(hits[0]) if hits else None

        for via, low, high in (("via1", "metal1", "metal2"), ("via2", "metal2", "metal3")):
            for shape in (db.Region(draw.top.begin_shapes_rec(draw.index[via])) & db.Region(window)).each():
                centre = shape.bbox().center()
                ends = [at(metal, centre.x / 1000, centre.y / 1000) for metal in (low, high)]
                if None not in ends:
                    owner[ends[0]] = ends[1]

        ends = [tuple(at("metal1", bias.divider_x(slot), head[side]) for side in ("bottom", "top"))
                for slot in range(units)]
        vss = ends[0][0]
        self.assertEqual(ends[0][1], vss)
        self.assertEqual(ends[-1], (vss, vss))
        steps, net, seen = {vss: 0}, vss, {0, units - 1}
        while True:
            following = [(slot, pair) for slot, pair in enumerate(ends) if slot not in seen and net in pair]
            if not following:
                break
            self.assertEqual(len(following), 1, f"the divider branches after {steps[net]} units")
            slot, pair = following[0]
            seen.add(slot)
            net = pair[1] if pair[0] == net else pair[0]
            steps[net] = len(seen) - 2
        self.assertEqual(len(seen), units)
        below = {name: steps.get(at("metal3", x, y)) for name, (x, y) in taps.items()}
        self.assertEqual(below, {"VREFL": 48, "VREF": 49, "VREFH": 50})


class ResistorTest(unittest.TestCase):

    @staticmethod
    def rppd(length, segments):
        """The kit's rppd at tt: 260 Ohm/sq on w + 6 nm, and 35e-6/w Ohm at each end."""
        width = bias.RPPD_W
        return segments * (260.0 * length / (width + 0.006) + 2 * 35e-6 / (width * 1e-6))

    def test_segments_hold_the_one_segment_value(self):
        live = bias.RPPD_SEGMENTS.count("XR1")
        self.assertEqual(live, 8)     # even, so that both ends of XR1 lie on the left
        self.assertEqual((bias.RPPD_SEGMENTS[0], bias.RPPD_SEGMENTS[-1]), ("dummy", "dummy"))
        drawn, single = self.rppd(bias.RPPD_L, live), self.rppd(64.9, 1)
        self.assertLess(abs(drawn / single - 1), 0.001)
        # untrimmed, the segments' ends would raise XR1 by about 2.9 %
        self.assertAlmostEqual(self.rppd(64.9 / live, live) / single - 1, 0.029, delta=0.002)

    def test_schematic_writes_the_drawn_segments(self):
        text = (Path(__file__).resolve().parent.parent / "cells" / "rropamp_bias.spice").read_text()
        segments = [line for line in text.splitlines() if line.startswith("XR1")]
        self.assertEqual(len(segments), 8)
        for line in segments:
            self.assertIn(f"l={bias.RPPD_L}u", line)


if __name__ == "__main__":
    unittest.main()
