# ---------------------------------------------------------------------------
# test_rropamp_enable.py  Row ends and buses of the EN receiver layout
# ---------------------------------------------------------------------------
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rropamp_enable  # noqa: E402
from kit import LayoutError  # noqa: E402


class EnableLayoutTest(unittest.TestCase):

    def test_every_row_ends_in_dummies(self):
        for name, (units, _, _, _, _, text) in rropamp_enable.ROWS.items():
            rail = "VDD" if name.startswith("P") else "VSS"
            for end in (text.split()[0], text.split()[-1]):
                with self.subTest(row=name, unit=end):
                    self.assertEqual(units[end][0], "dummy")
                    self.assertEqual(units[end][5:], (rail,) * 3)

    def test_row_without_end_dummy_stops(self):
        rows = dict(rropamp_enable.ROWS)
        units, base, side, gates, strips, text = rows["N2"]
        rows["N2"] = (units, base, side, gates, strips, text.rsplit(" ", 1)[0])
        with mock.patch.object(rropamp_enable, "ROWS", rows), self.assertRaises(LayoutError):
            rropamp_enable.placement(rows)

    def test_long_devices_are_single_units(self):
        # the schematic's 200 um pull-down and 100 um load, each drawn once
        placed = [spec for _, spec, *_ in rropamp_enable.placement()]
        for device, length in (("XMK", 200.0), ("XML", 100.0)):
            units = [spec for spec in placed if spec[0] == device]
            self.assertEqual(len(units), 1, device)
            self.assertEqual((units[0][3], units[0][4]), (length, 1))

    def test_net_without_bus_stops_the_build(self):
        buses = [bus for bus in rropamp_enable.BUSES if bus[0] != "PDN"]
        with mock.patch.object(rropamp_enable, "BUSES", buses), tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(LayoutError) as caught:
                rropamp_enable.build(Path(folder) / "enable.gds")
        self.assertIn("PDN", str(caught.exception))


if __name__ == "__main__":
    unittest.main()
