# ---------------------------------------------------------------------------
# test_rropamp_bias.py  Placement, divider chain and resistor trim of the
#                       drawn bias
# ---------------------------------------------------------------------------
import contextlib
import io
import sys
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import kit  # noqa: E402
import rropamp_bias as bias  # noqa: E402
from kit import LayoutError  # noqa: E402


def centroids(rows=bias.ROWS):
    printout = io.StringIO()
    with contextlib.redirect_stdout(printout):
        kit.check_centroids(bias.unit_centres(bias.placement(rows)) + bias.divider_centres(), bias.CENTROIDS)
    return printout.getvalue()


def swapped(row, first, second):
    rows = dict(bias.ROWS)
    *head, text = rows[row]
    symbols = text.split()
    symbols[first], symbols[second] = symbols[second], symbols[first]
    rows[row] = (*head, " ".join(symbols))
    return rows


class PlacementTest(unittest.TestCase):

    def test_drawn_rows_pass(self):
        printout = centroids()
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
        for row, first, second, device in (("N2", 1, 2, "XMN"), ("PM", 1, 2, "XMP"), ("PM", 3, 4, "XMP3")):
            with self.subTest(row=row, units=(first, second)), self.assertRaises(LayoutError) as caught:
                centroids(swapped(row, first, second))
            self.assertIn(device, str(caught.exception))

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

    def test_units_and_taps(self):
        kinds = [bias.NAMES[kind] for kind in bias.DIVIDER]
        self.assertEqual((kinds[0], kinds[-1]), ("dummy", "dummy"))
        self.assertEqual([kinds.count(name) for name in ("XR2", "XR3", "XR4", "XR5")], [48, 1, 1, 54])
        # each tap lies a whole number of units up the chain from VSS
        below = {net: bias.CHAIN.index(slot) + 1 for net, slot in bias.TAPS.items()}
        self.assertEqual(below, {"VREFL": 48, "VREF": 49, "VREFH": 50})

    def test_chain_visits_every_unit_once_and_ends_at_the_bottom(self):
        live = [slot for slot, kind in enumerate(bias.DIVIDER) if kind != "dummy"]
        self.assertEqual(sorted(bias.CHAIN), live)
        links = bias.links()
        self.assertEqual(len(links), len(live) - 1)
        self.assertEqual(links[-1][2], "top")     # so the last unit leaves at the bottom, to DIVT


class ResistorTest(unittest.TestCase):

    @staticmethod
    def rppd(length, segments):
        """The kit's rppd at tt: 260 Ohm/sq on w + 6 nm, and 35e-6/w Ohm at each end."""
        width = bias.RPPD_W
        return segments * (260.0 * length / (width + 0.006) + 2 * 35e-6 / (width * 1e-6))

    def test_segments_hold_the_one_segment_value(self):
        live = bias.RPPD_SEGMENTS.count("XR1")
        self.assertEqual(live, 8)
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
