# ---------------------------------------------------------------------------
# test_check_rules.py  LU.b and wide-metal spacing on drawn cases
# ---------------------------------------------------------------------------
import random
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

LAYOUT = Path(__file__).resolve().parent.parent / "layout"
SCRIPT = LAYOUT / "check_rules.py"
sys.path.insert(0, str(LAYOUT))
import check_rules  # noqa: E402

# The kit's layer numbers, written out apart from the check's own table so
# that a wrong number there fails here
ACTIV     = (1, 0)
CONT      = (6, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
PSD       = (14, 0)
IND       = (27, 0)
NWELL     = (31, 0)
TOPMETAL2 = (134, 0)
UNCHECKED = (99, 0)

METAL = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# P+ tap with one contact, 1 um square at the origin
TIE = {ACTIV: [(0, 0, 1, 1)], PSD: [(0, 0, 1, 1)], CONT: [(0.42, 0.42, 0.58, 0.58)]}


def draw(path, cells):
    """cells maps a cell name to {(layer, datatype): [(left, bottom, right, top) in um]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for number, boxes in shapes.items():
            index = layout.layer(*number)
            for box in boxes:
                cell.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def merged(*groups):
    shapes = {}
    for group in groups:
        for number, boxes in group.items():
            shapes.setdefault(number, []).extend(boxes)
    return shapes


def beside(number, width, space, run, neighbour=0.2, length=None):
    """A line of the given width with a narrow neighbour running alongside."""
    length = length or run + 4
    return {number: [(0, 0, width, length), (width + space, 1, width + space + neighbour, 1 + run)]}


class CheckRulesTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def rules(self, shapes):
        path = draw(self.root / "case.gds", {"TOP": shapes})
        return [item.rule for item in check_rules.check(path)]

    def run_script(self, *arguments):
        return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)],
                              capture_output=True, text=True, timeout=60)

    # ========================================================================
    # LU.b
    # ========================================================================

    def test_nplus_just_inside_reach(self):
        self.assertEqual(self.rules(merged(TIE, {ACTIV: [(10, 0, 20.99, 1)]})), [])

    def test_nplus_just_beyond_reach(self):
        path = draw(self.root / "far.gds", {"TOP": merged(TIE, {ACTIV: [(10, 0, 21.01, 1)]})})
        violations = check_rules.check(path)
        self.assertEqual([item.rule for item in violations], ["LU.b"])
        found = violations[0]
        self.assertAlmostEqual(found.left, 21.0, places=3)
        self.assertAlmostEqual(found.right, 21.01, places=3)
        self.assertAlmostEqual(found.bottom, 0.0, places=3)
        self.assertAlmostEqual(found.top, 1.0, places=3)

    def test_nplus_in_nwell_not_flagged(self):
        shapes = merged(TIE, {ACTIV: [(40, 0, 50, 1)], NWELL: [(38, -2, 52, 3)]})
        self.assertEqual(self.rules(shapes), [])

    def test_tap_without_contact_is_no_tie(self):
        shapes = {ACTIV: [(0, 0, 1, 1), (5, 0, 6, 1)], PSD: [(0, 0, 1, 1)]}
        self.assertEqual(self.rules(shapes), ["LU.b"])

    # ========================================================================
    # Wide-metal spacing
    # ========================================================================

    def test_metal1_wide_line(self):
        cases = [
            (0.31, 0.22, 1.1, []),
            (0.31, 0.21, 1.1, ["M1.e"]),
            (0.31, 0.21, 0.9, []),
            (0.30, 0.21, 1.1, []),
        ]
        for width, space, run, expected in cases:
            with self.subTest(width=width, space=space, run=run):
                self.assertEqual(self.rules(beside(METAL1, width, space, run)), expected)

    def test_metal2_wide_line(self):
        cases = [
            (0.40, 0.24, 1.1, []),
            (0.40, 0.23, 1.1, ["M2.e"]),
            (0.40, 0.23, 0.9, []),
            (0.39, 0.23, 1.1, []),
        ]
        for width, space, run, expected in cases:
            with self.subTest(width=width, space=space, run=run):
                self.assertEqual(self.rules(beside(METAL2, width, space, run)), expected)

    def test_upper_metals_checked(self):
        for number, layer in ((3, "Metal3"), (4, "Metal4"), (5, "Metal5")):
            with self.subTest(layer=layer):
                self.assertEqual(self.rules(beside(METAL[layer], 0.40, 0.23, 1.1)), [f"M{number}.e"])

    def test_very_wide_line(self):
        cases = [
            ("Metal1", 10.01, 0.60, 10.1, []),
            ("Metal1", 10.01, 0.59, 10.1, ["M1.f"]),
            ("Metal2", 10.01, 0.60, 10.1, []),
            ("Metal2", 10.01, 0.59, 10.1, ["M2.f"]),
            ("Metal2", 10.01, 0.59, 9.9, []),
            ("Metal2", 10.00, 0.59, 10.1, []),
        ]
        for layer, width, space, run, expected in cases:
            with self.subTest(layer=layer, width=width, space=space, run=run):
                self.assertEqual(self.rules(beside(METAL[layer], width, space, run)), expected)

    def test_topmetal2_wide_line(self):
        cases = [
            (5.01, 5.00, 50.1, []),
            (5.01, 4.99, 50.1, ["TM2.bR"]),
            (5.01, 4.99, 49.9, []),
            (5.00, 4.99, 50.1, []),
        ]
        for width, space, run, expected in cases:
            with self.subTest(width=width, space=space, run=run):
                shapes = beside(TOPMETAL2, width, space, run, neighbour=2.0, length=60)
                self.assertEqual(self.rules(shapes), expected)

    def test_topmetal2_inside_inductor_skipped(self):
        shapes = merged(beside(TOPMETAL2, 5.01, 4.99, 50.1, neighbour=2.0, length=60),
                        {IND: [(-1, -1, 13, 61)]})
        self.assertEqual(self.rules(shapes), [])

    def test_notch_beside_wide_part(self):
        hook = {METAL1: [(0, 0, 1, 5), (1, 0, 1.21, 0.3), (1.21, 0, 1.41, 3)]}
        self.assertEqual(self.rules(hook), ["M1.e"])

    # ========================================================================
    # Command line
    # ========================================================================

    def test_clean_layout_passes(self):
        path = draw(self.root / "clean.gds", {"TOP": merged(TIE, beside(METAL1, 0.31, 0.22, 1.1))})
        result = self.run_script(path)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(result.stdout.splitlines(), ["check_rules: PASS (LU.b 0, wide spacing 0)"])

    def test_violation_fails(self):
        path = draw(self.root / "close.gds", {"TOP": beside(METAL1, 0.31, 0.21, 1.1)})
        result = self.run_script(path)
        self.assertEqual(result.returncode, 1)
        lines = result.stdout.splitlines()
        self.assertEqual(len(lines), 2)
        self.assertTrue(lines[0].startswith("M1.e    Metal1     8/0"), lines[0])
        self.assertIn("(0.310, 1.000) (0.520, 2.100) um", lines[0])
        self.assertEqual(lines[1], "check_rules: FAIL (LU.b 0, wide spacing 1)")

    def test_missing_file_fails(self):
        result = self.run_script(self.root / "absent.gds")
        self.assertEqual(result.returncode, 2)
        self.assertIn("layout missing", result.stderr)

    def test_garbled_file_fails(self):
        noise = random.Random(5)
        random_bytes = bytes(noise.randrange(256) for _ in range(4096))
        for name, data in (("noise.gds", random_bytes),
                           ("header.gds", b"\x00\x06\x00\x02\x02\x58" + random_bytes)):
            with self.subTest(name=name):
                path = self.root / name
                path.write_bytes(data)
                result = self.run_script(path)
                self.assertEqual(result.returncode, 2)
                self.assertIn("check_rules: error", result.stderr)
                self.assertNotIn("PASS", result.stdout)

    def test_no_checked_layers_fails(self):
        path = draw(self.root / "other.gds", {"TOP": {UNCHECKED: [(0, 0, 1, 1)]}})
        result = self.run_script(path)
        self.assertEqual(result.returncode, 2)
        self.assertIn("none of the checked layers", result.stderr)

    def test_no_top_cell_fails(self):
        path = draw(self.root / "empty.gds", {})
        result = self.run_script(path)
        self.assertEqual(result.returncode, 2)
        self.assertIn("no top cell", result.stderr)

    def test_several_top_cells_need_top(self):
        path = draw(self.root / "two.gds", {"LEFT": beside(METAL1, 0.31, 0.22, 1.1),
                                           "RIGHT": beside(METAL1, 0.31, 0.21, 1.1)})
        result = self.run_script(path)
        self.assertEqual(result.returncode, 2)
        self.assertIn("--top", result.stderr)
        self.assertEqual(self.run_script(path, "--top", "LEFT").returncode, 0)
        self.assertEqual(self.run_script(path, "--top", "RIGHT").returncode, 1)
        self.assertEqual(self.run_script(path, "--top", "MIDDLE").returncode, 2)


if __name__ == "__main__":
    unittest.main()
