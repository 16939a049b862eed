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
        units, base, side, gates, strips, text = rows["N6"]
        rows["N6"] = (units, base, side, gates, strips, text.rsplit(" ", 1)[0])
        with mock.patch.object(rropamp_enable, "ROWS", rows), self.assertRaises(LayoutError):
            rropamp_enable.placement(rows)

    def test_segments_add_up_to_the_long_devices(self):
        lengths = {}
        for units in (rropamp_enable.PMOS_UNITS, rropamp_enable.NMOS_UNITS):
            for device, _, width, length, fingers, *_ in units.values():
                lengths.setdefault(device[:4], 0.0)
                lengths[device[:4]] += length if device != "dummy" else 0.0
        self.assertAlmostEqual(lengths["XMK1"] + lengths["XMK2"] + lengths["XMK3"] + lengths["XMK4"], 200.0)
        self.assertAlmostEqual(lengths["XML1"] + lengths["XML2"], 100.0)

    def test_net_without_bus_stops_the_build(self):
        buses = [bus for bus in rropamp_enable.BUSES if bus[0] != "S1"]
        with mock.patch.object(rropamp_enable, "BUSES", buses), tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(LayoutError) as caught:
                rropamp_enable.build(Path(folder) / "enable.gds")
        self.assertIn("S1", str(caught.exception))


if __name__ == "__main__":
    unittest.main()
