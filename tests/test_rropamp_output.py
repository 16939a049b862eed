# ---------------------------------------------------------------------------
# test_rropamp_output.py  Centroid and row-end checks of the output stage
# ---------------------------------------------------------------------------
import contextlib
import io
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import kit  # noqa: E402
import rropamp_output  # noqa: E402
from kit import LayoutError  # noqa: E402


def swapped(row, first, second):
    """A copy of the row table with two units of one row exchanged."""
    rows = dict(rropamp_output.ROWS)
    *head, text = rows[row]
    symbols = text.split()
    symbols[first], symbols[second] = symbols[second], symbols[first]
    rows[row] = (*head, " ".join(symbols))
    return rows


def check(rows):
    """The rows drawn from the kit's PCells, then their centroid check."""
    draw = kit.Drawing("probe")
    printout = io.StringIO()
    with contextlib.redirect_stdout(printout):
        rropamp_output.draw_rows(draw, rows)
        kit.check_centroids(draw.centres, rropamp_output.CENTROIDS)
    return printout.getvalue()


class CentroidTest(unittest.TestCase):

    def test_drawn_rows_pass(self):
        printout = check(rropamp_output.ROWS)
        for device in ("XMQP", "XMCP", "XMDN", "XMMN", "XMDP", "XMMP", "XMQN", "XMCN"):
            self.assertIn(f"centroid {device:<5}", printout)
        self.assertEqual(printout.count("dx +0.000  dy +0.000"), 8)

    def test_every_row_ends_in_dummies(self):
        for name, (units, *_, text) in rropamp_output.ROWS.items():
            rail = "VDD" if units is rropamp_output.PMOS_UNITS else "VSS"
            for end in (text.split()[0], text.split()[-1]):
                with self.subTest(row=name, unit=end):
                    self.assertEqual(units[end][0], "dummy")
                    self.assertEqual(units[end][5:], (rail,) * 3)

    def test_swapped_units_stop_the_build(self):
        cases = [
            ("P2", 2, 3, "XMCP"),     # clamp diode and one half of its copy
            ("P2", 5, 7, "XMDN"),     # sense diode moved beside its copy
            ("N2", 3, 5, "XMDP"),
            ("N2", 8, 9, "XMCN"),
        ]
        for row, first, second, device in cases:
            with self.subTest(row=row, units=(first, second)):
                with self.assertRaises(LayoutError) as caught:
                    check(swapped(row, first, second))
                self.assertIn(device, str(caught.exception))

    def test_row_without_end_dummy_stops(self):
        for row in ("P1", "N2"):
            rows = dict(rropamp_output.ROWS)
            *head, text = rows[row]
            rows[row] = (*head, text.rsplit(" ", 1)[0])
            with self.subTest(row=row), self.assertRaises(LayoutError):
                rropamp_output.placement(rows)

    def test_sense_devices_copy_their_output_device(self):
        # same length and orientation as the device each one copies
        for row, device, sense in (("P1", "XMPO", "XMSP"), ("N1", "XMNO", "XMSN")):
            placed = {unit[0]: (unit[3], side) for name, unit, _, _, side in rropamp_output.placement()
                      if name == row}
            with self.subTest(row=row):
                self.assertEqual(placed[device], placed[sense])


class PowerStripTest(unittest.TestCase):
    """Current density of the output devices' strips at the 5 mA limit,
    1 mA/um on Metal1 and 2 mA/um on Metal2."""

    def test_strips_carry_the_limited_current(self):
        units = {**{u[0]: u for u in rropamp_output.PMOS_UNITS.values()},
                 **{u[0]: u for u in rropamp_output.NMOS_UNITS.values()}}
        for device, ((metal1, metal2), _, _) in rropamp_output.POWER.items():
            fingers = units[device][4]
            with self.subTest(device=device):
                per_strip = 5.0 * 2 / fingers
                self.assertGreater(metal1 * 1.0 + metal2 * 2.0, per_strip)


if __name__ == "__main__":
    unittest.main()
