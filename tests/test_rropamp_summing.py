# ---------------------------------------------------------------------------
# test_rropamp_summing.py  Centroid and row-end checks of the summing stage
# ---------------------------------------------------------------------------
import contextlib
import io
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rropamp_summing  # noqa: E402
from kit import LayoutError  # noqa: E402


def swapped(row, first, second):
    """A copy of the row table with two units of one row exchanged."""
    rows = dict(rropamp_summing.ROWS)
    *head, text = rows[row]
    symbols = text.split()
    symbols[first], symbols[second] = symbols[second], symbols[first]
    rows[row] = (*head, " ".join(symbols))
    return rows


def place(rows):
    """The centroid printout of a placement and the error that stopped it, if any."""
    printout = io.StringIO()
    error = None
    with contextlib.redirect_stdout(printout):
        try:
            rropamp_summing.place(rows)
        except LayoutError as caught:
            error = caught
    return printout.getvalue(), error


class CentroidTest(unittest.TestCase):

    def test_drawn_rows_pass(self):
        printout, error = place(rropamp_summing.ROWS)
        self.assertIsNone(error)
        for device in ("XMPS1", "XMPS2", "XMPC1", "XMPC2", "XMNS1", "XMNS2", "XMNC1", "XMNC2"):
            self.assertIn(f"centroid {device:<5}", printout)
        self.assertEqual(printout.count("dx +0.000  dy +0.000"), 8)

    def test_every_row_ends_in_dummies(self):
        for name, (units, *_, text) in rropamp_summing.ROWS.items():
            rail = "VDD" if name == "P" else "VSS"
            for end in (text.split()[0], text.split()[-1]):
                with self.subTest(row=name, unit=end):
                    self.assertEqual(units[end][0], "dummy")
                    self.assertEqual(units[end][5:], (rail,) * 3)

    def test_swapped_units_stop_the_build(self):
        cases = [
            ("P", 3, 4, "XMPS"),      # the two mirror units at the centre
            ("P", 1, 2, "XMPC"),      # a cascode pair at one end
            ("N", 3, 4, "XMNS"),
            ("N", 7, 8, "XMNC"),
            ("N", 2, 3, "XMNC2"),     # a cascode unit and a mirror unit
        ]
        for row, first, second, device in cases:
            with self.subTest(row=row, units=(first, second)):
                printout, error = place(swapped(row, first, second))
                self.assertIn(device, str(error))
                offsets = [line for line in printout.splitlines() if line.startswith(f"centroid {device}")]
                self.assertTrue(offsets and all("dx +0.000" not in line for line in offsets))

    def test_row_without_end_dummy_stops(self):
        rows = dict(rropamp_summing.ROWS)
        *head, text = rows["N"]
        rows["N"] = (*head, text.rsplit(" ", 1)[0])
        _, error = place(rows)
        self.assertIn("row N", str(error))

    def test_net_without_track_stops(self):
        rows = dict(rropamp_summing.ROWS)
        units, *rest = rows["P"]
        units = dict(units, e=units["e"][:6] + ("PFOLD1", "NFOLD1"))
        rows["P"] = (units, *rest)
        _, error = place(rows)
        self.assertIn("NFOLD1", str(error))


if __name__ == "__main__":
    unittest.main()
