# ---------------------------------------------------------------------------
# test_rropamp_classab.py  Pair and row-end checks of the class-AB control
# ---------------------------------------------------------------------------
import contextlib
import io
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rropamp_classab  # noqa: E402
from kit import LayoutError  # noqa: E402


def swapped(row, first, second):
    """A copy of the row table with two units of one row exchanged."""
    rows = dict(rropamp_classab.ROWS)
    *head, text = rows[row]
    symbols = text.split()
    symbols[first], symbols[second] = symbols[second], symbols[first]
    rows[row] = (*head, " ".join(symbols))
    return rows


def place(rows):
    """The pair printout of a placement and the error that stopped it, if any."""
    printout = io.StringIO()
    error = None
    with contextlib.redirect_stdout(printout):
        try:
            rropamp_classab.place(rows)
        except LayoutError as caught:
            error = caught
    return printout.getvalue(), error


class PairTest(unittest.TestCase):

    def test_drawn_rows_pass(self):
        printout, error = place(rropamp_classab.ROWS)
        self.assertIsNone(error)
        for first, second in rropamp_classab.PAIRS:
            self.assertIn(f"beside {second:<5} from {first:<5}  dx +3.280  dy +0.000 um", printout)

    def test_every_row_ends_in_dummies(self):
        for name, (units, *_, text) in rropamp_classab.ROWS.items():
            rail = "VDD" if name == "P" else "VSS"
            for end in (text.split()[0], text.split()[-1]):
                with self.subTest(row=name, unit=end):
                    self.assertEqual(units[end][0], "dummy")
                    self.assertEqual(units[end][5:], (rail,) * 3)

    def test_stack_replicas_face_the_output_pair(self):
        for name, device in (("P", "XMDP1"), ("N", "XMDN1")):
            units, *_, text = rropamp_classab.ROWS[name]
            self.assertEqual(units[text.split()[-2]][0], device)

    def test_swapped_units_stop_the_build(self):
        cases = [
            ("P", 2, 5, "XMDP2"),     # the stack device moved off its class-AB device
            ("P", 3, 6, "XMFP2"),     # the floating source moved to the edge
            ("N", 1, 4, "XMFN"),      # the class-AB device moved to the switch
            ("N", 2, 5, "XMDN2"),
        ]
        for row, first, second, device in cases:
            with self.subTest(row=row, units=(first, second)):
                printout, error = place(swapped(row, first, second))
                self.assertIn(device, str(error))
                self.assertIn("pair apart", str(error))

    def test_row_without_end_dummy_stops(self):
        rows = dict(rropamp_classab.ROWS)
        *head, text = rows["P"]
        rows["P"] = (*head, text.split(" ", 1)[1])
        _, error = place(rows)
        self.assertIn("row P", str(error))


if __name__ == "__main__":
    unittest.main()
