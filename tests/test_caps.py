# ---------------------------------------------------------------------------
# test_caps.py  Matched-net capacitance on netlists of known content
# ---------------------------------------------------------------------------
import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

LAYOUT = Path(__file__).resolve().parent.parent / "layout"
KNOWN = Path(__file__).resolve().parent / "cases" / "caps_known.spice"
sys.path.insert(0, str(LAYOUT))
import caps  # noqa: E402


class CapsTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = self.root / name
        path.write_text(text)
        return path

    def run_script(self, *arguments):
        return subprocess.run([sys.executable, str(LAYOUT / "caps.py"), *map(str, arguments)],
                              capture_output=True, text=True, timeout=60)

    # ========================================================================
    # Known values
    # ========================================================================

    def test_known_totals(self):
        rows = {(first, second): (a, b, ratio)
                for first, second, a, b, ratio in caps.pairs(caps.capacitors(KNOWN))}
        expected = {("INP", "INN"): (16.0, 13.0), ("PFOLD1", "PFOLD2"): (30.0, 50.0),
                    ("NFOLD1", "NFOLD2"): (40.0, 40.0)}
        for pair, (first, second) in expected.items():
            with self.subTest(pair=pair):
                a, b, ratio = rows[pair]
                self.assertAlmostEqual(a, first, places=6)
                self.assertAlmostEqual(b, second, places=6)
                self.assertAlmostEqual(ratio, first / second, places=6)

    def test_unequal_in_both_orders(self):
        text = KNOWN.read_text()
        swapped = text.replace("PFOLD1", "SWAP").replace("PFOLD2", "PFOLD1").replace("SWAP", "PFOLD2")
        forward = caps.pairs(caps.capacitors(KNOWN))[1]
        backward = caps.pairs(caps.capacitors(self.write("swapped.spice", swapped)))[1]
        self.assertAlmostEqual(forward[4], 0.6, places=6)
        self.assertAlmostEqual(backward[4], 1 / 0.6, places=6)
        report = caps.report([forward, backward])
        self.assertTrue(report[1].endswith("no"), report[1])
        self.assertTrue(report[2].endswith("no"), report[2])

    def test_report_from_script(self):
        result = self.run_script(KNOWN)
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(len(lines), 4)
        self.assertRegex(lines[1], r"^INP/INN\s+16\.00\s+13\.00\s+1\.231\s+no$")
        self.assertRegex(lines[2], r"^PFOLD1/PFOLD2\s+30\.00\s+50\.00\s+0\.600\s+no$")
        self.assertRegex(lines[3], r"^NFOLD1/NFOLD2\s+40\.00\s+40\.00\s+1\.000\s+yes$")

    # ========================================================================
    # Netlists that cannot be measured
    # ========================================================================

    def test_missing_netlist_fails(self):
        result = self.run_script(self.root / "absent.spice")
        self.assertEqual(result.returncode, 2)
        self.assertIn("missing", result.stderr)
        self.assertEqual(result.stdout, "")

    def test_garbled_netlist_fails(self):
        noise = random.Random(7)
        binary = bytes(noise.randrange(256) for _ in range(4096))
        path = self.root / "noise.spice"
        path.write_bytes(binary)
        result = self.run_script(path)
        self.assertEqual(result.returncode, 2)
        self.assertEqual(result.stdout, "")

    def test_bad_value_fails(self):
        text = KNOWN.read_text().replace("Cw6 PFOLD2 VSS 30e-15", "Cw6 PFOLD2 VSS thirty")
        with self.assertRaises(caps.CapsError):
            caps.capacitors(self.write("bad.spice", text))

    def test_truncated_netlist_fails(self):
        text = "".join(line for line in KNOWN.read_text().splitlines(keepends=True)
                       if not line.startswith("Cw6") and not line.startswith("Cw7"))
        with self.assertRaises(caps.CapsError):
            caps.pairs(caps.capacitors(self.write("short.spice", text)))

    def test_other_cell_fails(self):
        text = KNOWN.read_text().replace("rropamp_input", "rropamp_other")
        with self.assertRaises(caps.CapsError):
            caps.capacitors(self.write("other.spice", text))

    def test_no_capacitors_fails(self):
        text = "".join(line for line in KNOWN.read_text().splitlines(keepends=True)
                       if not line.startswith("Cw") and not line.startswith("+"))
        result = self.run_script(self.write("bare.spice", text))
        self.assertEqual(result.returncode, 2)
        self.assertIn("no capacitors", result.stderr)


if __name__ == "__main__":
    unittest.main()
