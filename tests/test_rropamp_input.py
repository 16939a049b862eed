# ---------------------------------------------------------------------------
# test_rropamp_input.py  Centroid check of the input stage's rows
# ---------------------------------------------------------------------------
import contextlib
import io
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import kit  # noqa: E402
import rropamp_input  # noqa: E402
from kit import LayoutError  # noqa: E402


def swapped(row, first, second):
    """A copy of the row table with two units of one row exchanged."""
    rows = dict(rropamp_input.ROWS)
    units, base, side, gates, strips, text = rows[row]
    symbols = text.split()
    symbols[first], symbols[second] = symbols[second], symbols[first]
    rows[row] = (units, base, side, gates, strips, " ".join(symbols))
    return rows


def check(rows):
    """Draws the rows and checks the centroids of the placed units."""
    printout = io.StringIO()
    with contextlib.redirect_stdout(printout):
        centres = rropamp_input.draw_rows(kit.Drawing("probe"), rows)
        kit.check_centroids(centres, rropamp_input.CENTROIDS)
    return printout.getvalue()


class CentroidTest(unittest.TestCase):

    def test_drawn_rows_pass(self):
        printout = check(rropamp_input.ROWS)
        for device in ("XMP1", "XMP2", "XMSW", "XMT", "XMN1", "XMN2", "XMM1", "XMM2",
                       "XLP1", "XLP2", "XHP1", "XHP2"):
            self.assertIn(f"centroid {device:<5}", printout)
        self.assertEqual(printout.count("dx +0.000  dy +0.000"), 12)

    def test_every_row_ends_in_dummies(self):
        for name, (units, _, _, _, _, text) in rropamp_input.ROWS.items():
            rail = "VDD" if name.startswith("P") else "VSS"
            for end in (text.split()[0], text.split()[-1]):
                with self.subTest(row=name, unit=end):
                    self.assertEqual(units[end][0], "dummy")
                    self.assertEqual(units[end][5:], (rail,) * 3)

    def test_swapped_units_stop_the_build(self):
        cases = [
            ("P1", 3, 4, "XMSW"),     # a switch unit and an INP unit
            ("P2", 4, 5, "XMP"),      # INN and INP next to each other
            ("N1", 1, 2, "XMN"),
            ("M1", 5, 6, "XMM2"),     # the half finger moved off its place
            ("P3", 5, 7, "XLP"),
        ]
        for row, first, second, device in cases:
            with self.subTest(row=row, units=(first, second)):
                with self.assertRaises(LayoutError) as caught:
                    check(swapped(row, first, second))
                self.assertIn(device, str(caught.exception))

    def test_swapped_rows_show_offsets(self):
        printout = io.StringIO()
        with contextlib.redirect_stdout(printout), self.assertRaises(LayoutError):
            kit.check_centroids(rropamp_input.draw_rows(kit.Drawing("probe"), swapped("P1", 3, 4)),
                                rropamp_input.CENTROIDS)
        lines = [line for line in printout.getvalue().splitlines() if line.startswith("centroid XMSW")]
        self.assertEqual(len(lines), 1)
        self.assertNotIn("dx +0.000", lines[0])

    def test_row_without_end_dummy_stops(self):
        rows = dict(rropamp_input.ROWS)
        units, base, side, gates, strips, text = rows["N2"]
        rows["N2"] = (units, base, side, gates, strips, text.split(" ", 1)[1])
        with self.assertRaises(LayoutError):
            check(rows)


if __name__ == "__main__":
    unittest.main()
