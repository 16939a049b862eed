# ---------------------------------------------------------------------------
# test_overlap.py  Overlap search on stand-in gm deviations
# ---------------------------------------------------------------------------
import contextlib
import io
import sys
import tempfile
import textwrap
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import overlap  # noqa: E402
from overlap import OverlapError  # noqa: E402

PRINTED = ("gm tt vdd=2.6: gm_max_mhz=13.933, gm_min_mhz=12.966, deviation_pct=3.5912, loop_min_mv=81.562, "
           "loop_max_mv=81.562, nfold_v=0.27293, pfold_gap_v=0.26791\n"
           "row gm_flat, met on the schematic: 3.591235 % (at most 20) at tt vdd=2.6\n"
           "Not a sign-off. Schematic of rropamp_bias; runs in build/overlap/vdd_2.600/spec\n")

# Deviation of 20 % at 2437.5 mV, rising 0.1 % per mV below it
def edge_at_2437(millivolts):
    return 20 + 0.1 * (2437.5 - millivolts)


def fake_signoff(folder, body):
    """A stand-in signoff command; body sees vdd in volts and prints its result."""
    path = Path(folder) / "fake_signoff.py"
    path.write_text(textwrap.dedent("""\
        import sys
        arguments = sys.argv[1:]
        vdd = float(next(word for word in arguments if word.startswith("vdd=")).split("=")[1])
        """) + textwrap.dedent(body))
    return f"{sys.executable} {path}"


GOOD = """\
    deviation = 4.0 if vdd >= 1.8 else 20 + 100 * (1.7125 - vdd)
    print(f"gm tt vdd={vdd}: gm_max_mhz=14, gm_min_mhz=12, deviation_pct={deviation:.5g}, loop_min_mv=79.5")
    within = deviation <= 20
    print(f"row gm_flat, {'met' if within else 'missed'} on the schematic: {deviation} %")
    sys.exit(0 if within else 1)
"""


class SearchTest(unittest.TestCase):

    def test_known_edge(self):
        minimum, tried = overlap.search(edge_at_2437)
        self.assertEqual(minimum, 2450)
        self.assertEqual([supply for supply, _ in tried], [3000, 2800, 2600, 2400, 2500, 2450, 2425])
        self.assertAlmostEqual(dict(tried)[2425], 21.25)

    def test_other_edge(self):
        minimum, _ = overlap.search(lambda millivolts: 20 + 0.01 * (1712.5 - millivolts))
        self.assertEqual(minimum, 1725)

    def test_deviation_falling_with_supply_is_read_the_right_way(self):
        # A search that took a larger deviation as better would stop at 3.0 V
        with self.assertRaises(OverlapError):
            overlap.search(lambda millivolts: 20 + 0.1 * (millivolts - 2437.5))

    def test_over_at_start_fails(self):
        with self.assertRaises(OverlapError):
            overlap.search(lambda millivolts: 25.0)

    def test_within_down_to_floor_fails(self):
        with self.assertRaises(OverlapError):
            overlap.search(lambda millivolts: 3.0)


class PrintedTest(unittest.TestCase):

    def test_known_figures(self):
        figures = overlap.read_printed(PRINTED, 0, 2600)
        self.assertEqual(figures["deviation_pct"], 3.5912)
        self.assertEqual(figures["gm_min_mhz"], 12.966)
        missed = "gm tt step=0.05 vdd=1.4: gm_max_mhz=8.9573, gm_min_mhz=1.8847, deviation_pct=65.233, " \
                 "loop_min_mv=77.75\nrow gm_flat, missed on the schematic: 65.23321 %\n"
        self.assertEqual(overlap.read_printed(missed, 1, 1400)["deviation_pct"], 65.233)
        # signoff prints 3 V as 3.0
        self.assertEqual(overlap.read_printed(PRINTED.replace("vdd=2.6", "vdd=3.0"), 0, 3000)["gm_max_mhz"], 13.933)

    def test_missing_or_garbled_fails(self):
        cases = [
            (PRINTED, 2, 2600),
            (PRINTED, 1, 2600),
            (PRINTED, 0, 2400),
            ("", 0, 2600),
            (PRINTED + PRINTED, 0, 2600),
            (PRINTED.replace("deviation_pct=3.5912, ", ""), 0, 2600),
            (PRINTED.replace("loop_min_mv", "loop_min_ua"), 0, 2600),
            (PRINTED.replace("3.5912", "nan"), 0, 2600),
            (PRINTED.replace("3.5912", "3.59.1"), 0, 2600),
            (PRINTED.replace("3.5912", "-3.5912"), 0, 2600),
            (PRINTED.replace("3.5912", "135.9"), 0, 2600),
            (PRINTED.replace("gm_min_mhz=12.966", "gm_min_mhz=0"), 0, 2600),
            (PRINTED.replace("gm tt", "gm ss_hot"), 0, 2600),
            (PRINTED.replace("vdd=2.6", "vdd=2.6 vdd=2.4"), 0, 2600),
            (PRINTED.replace("vdd=2.6:", "temp=27:"), 0, 2600),
            (PRINTED.replace("met on", "missed on"), 0, 2600),
        ]
        for text, code, millivolts in cases:
            with self.assertRaises(OverlapError, msg=f"{code} {millivolts} {text}"):
                overlap.read_printed(text, code, millivolts)


class MainTest(unittest.TestCase):

    def run_main(self, body):
        with tempfile.TemporaryDirectory() as folder:
            output, errors = io.StringIO(), io.StringIO()
            with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
                code = overlap.main(["--signoff", fake_signoff(folder, body), "--folder", folder])
            files = {path.name: path.read_text() for path in Path(folder).glob("overlap.*")}
            return code, output.getvalue() + errors.getvalue(), files

    def test_fake_signoff_end_to_end(self):
        code, printed, files = self.run_main(GOOD)
        self.assertEqual(code, 0, printed)
        self.assertIn("minimum_vdd_v 1.725\n", files["overlap.txt"])
        self.assertRegex(files["overlap.txt"], r"run +\d{4}-\d\d-\d\d \d\d:\d\d UTC\n")
        lines = files["overlap.csv"].splitlines()
        self.assertEqual(lines[0], "vdd_v,gm_max_mhz,gm_min_mhz,deviation_pct,loop_min_mv,within_limit")
        self.assertEqual(lines[1], "3.000,14,12,4,79.5,yes")
        self.assertIn("1.725,14,12,18.75,79.5,yes", lines)
        self.assertIn("1.700,14,12,21.25,79.5,no", lines)
        self.assertIn("1.725 V", printed)

    def test_crash_fails_and_leaves_no_result(self):
        body = GOOD.replace("deviation = ", "sys.exit(2) if vdd < 2.5 else None\n    deviation = ", 1)
        code, printed, files = self.run_main(body)
        self.assertNotEqual(code, 0)
        self.assertIn("exited 2", printed)
        self.assertEqual(files, {})

    def test_missing_figure_fails(self):
        body = GOOD.replace("deviation_pct={deviation:.5g}, ", "")
        code, printed, files = self.run_main(body)
        self.assertNotEqual(code, 0)
        self.assertIn("no deviation_pct", printed)
        self.assertEqual(files, {})


if __name__ == "__main__":
    unittest.main()
