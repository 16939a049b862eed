# ---------------------------------------------------------------------------
# test_kit.py  The shared kit primitives against the kit's PCells, and the
#              centroid and row-end checks on known placements
# ---------------------------------------------------------------------------
import contextlib
import io
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import kit  # noqa: E402
from kit import LayoutError  # noqa: E402


def quiet(function, *args):
    printout = io.StringIO()
    with contextlib.redirect_stdout(printout):
        function(*args)
    return printout.getvalue()


class PCellRuleTest(unittest.TestCase):
    """The drawn rule of unit_width, strips and gates, probed on the PCells."""

    @classmethod
    def setUpClass(cls):
        cls.draw = kit.Drawing("probe")

    def test_rule_matches_pcells(self):
        dbu = self.draw.layout.dbu
        for kind in (kit.PMOS, kit.NMOS):
            for width, length, fingers in ((10.0, 1.0, 2), (12.0, 2.0, 1), (4.0, 0.45, 1),
                                           (0.5, 100.0, 1), (18.0, 0.8, 12), (13.5, 3.0, 4)):
                with self.subTest(kind=kind, length=length, fingers=fingers):
                    cell = self.draw.pcell(kind, w=f"{width * fingers:.3f}u", l=f"{length:.3f}u", ng=fingers)
                    activ = cell.dbbox_per_layer(self.draw.layout.layer(1, 0))
                    self.assertAlmostEqual(activ.left, 0.0, places=3)
                    self.assertAlmostEqual(activ.width(), kit.unit_width(length, fingers), places=3)
                    self.assertAlmostEqual(activ.height(), width, places=3)
                    drawn = sorted({round(shape.bbox().center().x * dbu, 3)
                                    for shape in cell.each_shape(self.draw.layout.layer(8, 0))})
                    self.assertEqual(drawn, [round(x, 3) for x in kit.strips(length, fingers)])
                    poly = sorted((round(shape.bbox().left * dbu, 3), round(shape.bbox().right * dbu, 3))
                                  for shape in cell.each_shape(self.draw.layout.layer(5, 0)))
                    self.assertEqual(poly, [(round(a, 3), round(b, 3)) for a, b in kit.gates(length, fingers)])

    def test_unit_width_known_values(self):
        for length, fingers, width in ((1.0, 1, 1.68), (1.0, 2, 3.06), (2.0, 3, 7.44), (0.8, 12, 14.46)):
            self.assertAlmostEqual(kit.unit_width(length, fingers), width, places=6)


class ShortGateTest(unittest.TestCase):

    def test_bar_encloses_the_contact_of_a_short_gate(self):
        # a 0.4 um gate, gates below: the contact sits 0.30 um in from the
        # gate's right end, and the bar reaches 0.07 um past its 0.16 um side
        draw = kit.Drawing("probe")
        draw.unit(("XA", kit.PMOS, 1.0, 0.4, 1, "G", "S", "D"), 0.0, 0.0, "down", -2.0, {"S": 2.0, "D": 2.62})
        bars = [shape.dbox for shape in draw.top.shapes(draw.index["poly"]).each()
                if shape.dbox.height() < 0.31 and shape.dbox.top <= -0.29]
        self.assertEqual(len(bars), 1)
        contact = 0.34 + 0.4 - 0.30
        self.assertAlmostEqual(bars[0].left, contact - 0.15, places=3)
        self.assertAlmostEqual(bars[0].right, max(0.74, contact + 0.15), places=3)

    def test_bar_of_a_long_gate_is_the_gate_span(self):
        draw = kit.Drawing("probe")
        draw.unit(("XA", kit.PMOS, 1.0, 2.0, 1, "G", "S", "D"), 0.0, 0.0, "down", -2.0, {"S": 2.0, "D": 2.62})
        bars = [shape.dbox for shape in draw.top.shapes(draw.index["poly"]).each()
                if shape.dbox.height() < 0.31 and shape.dbox.top <= -0.29]
        self.assertEqual((round(bars[0].left, 3), round(bars[0].right, 3)), (0.34, 2.34))


class RowWidthTest(unittest.TestCase):

    def test_known_row(self):
        # 1.68 + 3.06 + 1.68 um of Activ and two gaps of 0.60 um
        units = {"d": ("dummy", kit.NMOS, 1.0, 1.0, 1, "VSS", "VSS", "VSS"),
                 "a": ("XA", kit.NMOS, 10.0, 1.0, 2, "G", "S", "D")}
        self.assertAlmostEqual(kit.row_width(units, ["d", "a", "d"]), 7.62, places=6)
        self.assertAlmostEqual(kit.row_width(units, ["a"]), 3.06, places=6)


class ChannelTest(unittest.TestCase):

    def test_tracks_step_by_one_pitch(self):
        tracks = kit.channel(-1.0, ["A", ("B", -3.0, 4.0), "VDD"])
        self.assertEqual(tracks, [("A", -1.0), ("B", -1.62, -3.0, 4.0), ("VDD", -2.24)])


class CentroidTest(unittest.TestCase):
    GROUPS = [(("XA", "XB"), ("XC",))]

    def test_known_centre(self):
        # ABBA about x = 0 with C split at both ends: all on one centre
        centres = [("XC", 1, -5, 0), ("XA", 2, -3, 0), ("XB", 2, -1, 0), ("XB", 2, 1, 0),
                   ("XA", 2, 3, 0), ("XC", 1, 5, 0)]
        printout = quiet(kit.check_centroids, centres, self.GROUPS)
        self.assertEqual(printout.count("dx +0.000  dy +0.000"), 3)

    def test_offset_found_in_both_orders(self):
        # AABB: A sits 2 um left of the centre, B 2 um right; swapped, the signs swap
        for first, second, sign in (("XA", "XB", "-"), ("XB", "XA", "+")):
            centres = [(first, 1, -3, 0), (first, 1, -1, 0), (second, 1, 1, 0), (second, 1, 3, 0),
                       ("XC", 1, 0, 0)]
            printout = io.StringIO()
            with contextlib.redirect_stdout(printout), self.assertRaises(LayoutError) as caught:
                kit.check_centroids(centres, self.GROUPS)
            self.assertIn(f"XA lies {sign}2.000", str(caught.exception))

    def test_weights_count(self):
        # a half-width unit weighs half: 2 um at -1 and 1 um at +2 is on 0
        centres = [("XA", 2, -1, 0), ("XA", 1, 2, 0), ("XB", 1, 0, 0)]
        quiet(kit.check_centroids, centres, [(("XA", "XB"), ())])

    def test_offset_in_y_found(self):
        centres = [("XA", 1, 0, 0.1), ("XB", 1, 0, -0.1)]
        with self.assertRaises(LayoutError):
            quiet(kit.check_centroids, centres, [(("XA", "XB"), ())])

    def test_missing_device_stops(self):
        with self.assertRaises(LayoutError):
            quiet(kit.check_centroids, [("XA", 1, 0, 0)], [(("XA", "XB"), ())])


class RowEndTest(unittest.TestCase):
    UNITS = {"d": ("dummy", kit.NMOS, 1.0, 1.0, 1, "VSS", "VSS", "VSS"),
             "x": ("dummy", kit.NMOS, 1.0, 1.0, 1, "VSS", "VSS", "OUT"),
             "a": ("XA", kit.NMOS, 1.0, 1.0, 1, "G", "VSS", "D")}

    def test_dummies_at_both_ends_pass(self):
        kit.check_row_ends("R", self.UNITS, "d a a d".split())

    def test_missing_or_live_end_stops(self):
        for row in ("a a d", "d a a", "d a x"):
            with self.subTest(row=row), self.assertRaises(LayoutError):
                kit.check_row_ends("R", self.UNITS, row.split())


if __name__ == "__main__":
    unittest.main()
