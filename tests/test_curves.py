# ---------------------------------------------------------------------------
# test_curves.py  Curve files read for the datasheet plots
# ---------------------------------------------------------------------------
import contextlib
import io
import math
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import curves  # noqa: E402
from curves import CurveError  # noqa: E402


GM = """\
 cm_v              gm_mhz            loop_mv
 0.0000000000e+00  1.4066652380e+01  1.0002587828e+01
 2.5000000000e-02  1.4068666328e+01  1.0002587828e+01
 5.0000000000e-02  1.4460212564e+01  1.0002587828e+01
"""

STEP = """\
 time              v(src)            v(out)
 0.0e+00  1.0  0.99
 1.0e-07  2.0  1.50
 2.0e-07  2.0  1.98
"""

DC = """\
 input_v           error_mv
 0.0000000000e+00  8.0000000000e+00
 1.5000000000e-01 -5.0000000000e-02
 1.0000000000e+00  2.0000000000e-02
 2.0000000000e+00  6.0000000000e-02
 2.8500000000e+00  3.0000000000e-02
 3.0000000000e+00 -9.0000000000e+01
"""

HANDOVER = """\
 0.0000000000e+00  9.9000000000e-01
 2.0000000000e-05  9.9000000000e-01
 2.0500000000e-05  2.3100000000e+00
 8.0000000000e-05  9.9000000000e-01
"""

DECK = """\
* handover.sp
VENA    ENA   0     PWL(0 1.08 20u 1.08 20.001u 0 50u 0 50.001u 1.08)
venb    ENB   0     pwl (0 0, 20us 0, 20.001us 1.08)
VSRCA   SRCA  0     {0.3*vdd}
"""

STEP_PAIRS = """\
 0.0e+00  1.0  0.0e+00  0.99
 1.0e-07  2.0  1.0e-07  1.50
 2.0e-07  2.0  2.0e-07  1.98
"""


class CurvesTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.build = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, bench, corner, name, text):
        path = curves.run_file(self.build, bench, corner, name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path

    # Reading
    def test_gm_known(self):
        self.write("gm_curve", "ss_hot", "gm_curve.txt", GM)
        data = curves.read_gm(self.build, "ss_hot")
        self.assertEqual(data["cm_v"], [0.0, 0.025, 0.05])
        self.assertEqual(data["gm_mhz"][2], 14.460212564)

    def test_step_known(self):
        for text in (STEP, STEP_PAIRS):
            self.write("step", "tt", "step.txt", text)
            data = curves.read_step(self.build)
            self.assertEqual(data["time"], [0.0, 1e-7, 2e-7])
            self.assertEqual(data["source"], [1.0, 2.0, 2.0])
            self.assertEqual(data["output"], [0.99, 1.5, 1.98])

    def test_bad_files_fail(self):
        cases = {
            "wrong header":  GM.replace("gm_mhz", "gm"),
            "garbled value": GM.replace("1.4068666328e+01", "1.40686x6328e+01"),
            "not finite":    GM.replace("1.4068666328e+01", "nan"),
            "short line":    GM + " 7.5e-02  1.45e+01\n",
            "one point":     "\n".join(GM.splitlines()[:2]) + "\n",
            "empty":         "",
            "gm not positive": GM.replace("1.4068666328e+01", "-1.4068666328e+01"),
        }
        for case, text in cases.items():
            with self.subTest(case):
                self.write("gm_curve", "tt", "gm_curve.txt", text)
                with self.assertRaises(CurveError):
                    curves.read_gm(self.build, "tt")

    def test_bad_step_fails(self):
        cases = {
            "time columns differ": STEP_PAIRS.replace("1.0e-07  1.50", "1.1e-07  1.50"),
            "other header":        STEP.replace("v(out)", "v(inn)"),
            "garbled value":       STEP.replace("1.50", "1.5O"),
        }
        for case, text in cases.items():
            with self.subTest(case):
                self.write("step", "tt", "step.txt", text)
                with self.assertRaises(CurveError):
                    curves.read_step(self.build)

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(CurveError, "is missing"):
            curves.read_bode(self.build)

    # DC error
    def test_dc_error_known(self):
        self.write("pmos_follower", "ss_cold", "dc_error.txt", DC)
        data = curves.read_dc_error(self.build, "pmos_follower", "ss_cold", 3.0)
        self.assertEqual(data["input_v"], [0.0, 0.15, 1.0, 2.0, 2.85, 3.0])
        self.assertEqual(data["error_mv"][3], 0.06)
        figures = curves.dc_figures(data, 3.0)
        self.assertEqual(figures["ground"], 8.0)
        self.assertEqual(figures["top"], -90.0)
        self.assertAlmostEqual(figures["low"], -0.05, places=12)
        self.assertAlmostEqual(figures["high"], 0.03, places=12)
        self.assertAlmostEqual(figures["mid"], 0.04, places=12)

    def test_dc_worst_in_both_orders(self):
        inputs = [0.0, 0.15, 1.5, 2.85, 3.0]
        cases = (([9.0, -0.5, 0.1, 0.3, -9.0], -0.5, 0.15),
                 ([9.0, -0.3, 0.1, 0.5, -9.0], 0.5, 2.85))
        for errors, worst, where in cases:
            with self.subTest(worst=worst):
                figures = curves.dc_figures({"input_v": inputs, "error_mv": errors}, 3.0)
                self.assertEqual(figures["worst"], worst)
                self.assertEqual(figures["worst_at"], where)

    def test_dc_worst_keeps_to_the_gaps(self):
        data = {"input_v": [0.0, 0.1, 0.2, 1.0], "error_mv": [0.0, 7.0, 1.0, -2.0]}
        self.assertEqual(curves.dc_figures(data, 1.0)["worst"], 1.0)
        with self.assertRaises(CurveError):
            curves.dc_figures({"input_v": [0.0, 0.1, 0.2], "error_mv": [1.0, 2.0, 3.0]}, 0.2)

    def test_interpolate_outside_fails(self):
        self.assertAlmostEqual(curves.interpolate(0.25, [0.0, 0.5], [1.0, 3.0]), 2.0, places=12)
        with self.assertRaises(CurveError):
            curves.interpolate(0.6, [0.0, 0.5], [1.0, 3.0])

    def test_bad_dc_error_fails(self):
        cases = {
            "wrong header":      DC.replace("error_mv", "error_v"),
            "garbled value":     DC.replace("6.0000000000e-02", "6.0O00000000e-02"),
            "short line":        DC + " 3.1e+00\n",
            "input falls":       DC.replace(" 2.0000000000e+00  6.0", " 0.9000000000e+00  6.0"),
            "stops short":       "\n".join(DC.splitlines()[:-1]) + "\n",
            "starts above 0 V":  DC.replace(" 0.0000000000e+00  8.0", " 1.0000000000e-02  8.0"),
            "empty":             "",
        }
        for case, text in cases.items():
            with self.subTest(case):
                self.write("dc_error", "tt", "dc_error.txt", text)
                with self.assertRaises(CurveError):
                    curves.read_dc_error(self.build, "dc_error", "tt", 3.0)
        with self.assertRaisesRegex(CurveError, "is missing"):
            curves.read_dc_error(self.build, "dc_error", "ss_cold", 3.0)

    # Handover
    def test_handover_known(self):
        self.write("handover", "tt", "handover.txt", HANDOVER)
        data = curves.read_handover(self.build)
        self.assertEqual(data["time"], [0.0, 2e-5, 2.05e-5, 8e-5])
        self.assertEqual(data["node"], [0.99, 0.99, 2.31, 0.99])

    def test_bad_handover_fails(self):
        cases = {
            "time falls":    HANDOVER.replace("2.0500000000e-05", "1.9000000000e-05"),
            "garbled value": HANDOVER.replace("2.3100000000e+00", "2.31OO000000e+00"),
            "three columns": HANDOVER.replace("9.9000000000e-01\n", "9.9000000000e-01  1.0\n", 1),
            "named":         " time  v(node)\n" + HANDOVER,
        }
        for case, text in cases.items():
            with self.subTest(case):
                self.write("handover", "tt", "handover.txt", text)
                with self.assertRaises(CurveError):
                    curves.read_handover(self.build)

    def test_missing_handover_fails(self):
        with self.assertRaisesRegex(CurveError, "is missing"):
            curves.read_handover(self.build)

    def test_pwl_known(self):
        path = self.write("handover", "tt", "run.sp", DECK)
        data = curves.read_pwl(path, "VENA")
        self.assertEqual(len(data["time"]), 5)
        for got, want in zip(data["time"], [0.0, 20e-6, 20.001e-6, 50e-6, 50.001e-6]):
            self.assertAlmostEqual(got, want, delta=1e-15)
        self.assertEqual(data["value"], [1.08, 1.08, 0.0, 0.0, 1.08])
        data = curves.read_pwl(path, "VENB")
        self.assertEqual(data["value"], [0.0, 0.0, 1.08])
        self.assertAlmostEqual(data["time"][2], 20.001e-6, delta=1e-15)

    def test_spice_numbers(self):
        for word, value in (("1meg", 1e6), ("2m", 2e-3), ("20us", 20e-6), ("5n", 5e-9), ("-1.5e-3", -1.5e-3),
                            ("3k", 3e3), (".5p", 0.5e-12), ("1.08", 1.08)):
            with self.subTest(word):
                self.assertAlmostEqual(curves.spice_number(word), value, delta=abs(value) * 1e-12)
        for word in ("u5", "1..0", "", "x"):
            with self.subTest(word):
                with self.assertRaises(ValueError):
                    curves.spice_number(word)

    def test_bad_pwl_fails(self):
        cases = {
            "no such source": ("VENC", DECK),
            "not a PWL":      ("VSRCA", DECK),
            "garbled time":   ("VENA", DECK.replace("20.001u 0 50u", "20.0x1u 0 50u")),
            "odd count":      ("VENA", DECK.replace("50.001u 1.08)", "50.001u)")),
            "time falls":     ("VENA", DECK.replace("50u 0 50.001u", "10u 0 50.001u")),
            "continued":      ("VENA", DECK.replace("50u 0 50.001u 1.08)", "\n+ 50u 0 50.001u 1.08)")),
        }
        for case, (source, text) in cases.items():
            with self.subTest(case):
                path = self.write("handover", "tt", "run.sp", text)
                with self.assertRaises(CurveError):
                    curves.read_pwl(path, source)
        with self.assertRaisesRegex(CurveError, "is missing"):
            curves.read_pwl(self.build / "none.sp", "VENA")

    # Run notes
    def test_run_note_names_the_input_stage(self):
        for corner, cells in (("tt", "* rropamp_input, extracted by Magic\n"), ("ss_cold", "* rropamp_input\n")):
            self.write("dc_error", corner, "run.log", "worst_mv = 1\n")
            self.write("dc_error", corner, "cells.spice", cells)
        self.assertIn("input stage extracted", curves.run_note(self.build, "dc_error", ("tt",)))
        self.assertIn("input stage schematic", curves.run_note(self.build, "dc_error", ("ss_cold",)))
        both = curves.run_note(self.build, "dc_error", ("tt", "ss_cold"))
        self.assertIn("input stage extracted and input stage schematic", both)
        self.assertIn("PMOS pair", curves.run_note(self.build, "dc_error", ("tt",), view="PMOS pair"))
        with self.assertRaisesRegex(CurveError, "run.log is missing"):
            curves.run_note(self.build, "dc_error", ("ff_hot",))

    # Unity-gain crossing
    def test_unity_crossing_known(self):
        frequency = curves.unity_crossing([1e5, 1e6, 1e7, 1e8], [40.0, 10.0, -10.0, -30.0])
        self.assertTrue(math.isclose(frequency, 10 ** 6.5, rel_tol=1e-9))
        frequency = curves.unity_crossing([1e6, 1e7], [15.0, -5.0])
        self.assertTrue(math.isclose(frequency, 10 ** 6.75, rel_tol=1e-9))

    def test_gain_above_unity_everywhere_fails(self):
        with self.assertRaises(CurveError):
            curves.unity_crossing([1e6, 1e7, 1e8], [40.0, 20.0, 1.0])

    # A plot without its run is never drawn
    def test_missing_step_run_fails_that_plot(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = curves.main(["--build", str(self.build), "--out", str(self.build), "step"])
        self.assertEqual(code, 1)
        self.assertIn("step plot not drawn", err.getvalue())
        self.assertIn("step.txt is missing", err.getvalue())
        self.assertEqual(list(self.build.glob("*.png")), [])

    def test_step_outside_its_windows_fails_that_plot(self):
        self.write("step", "tt", "step.txt", STEP)
        err = io.StringIO()
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(err):
            code = curves.main(["--build", str(self.build), "--out", str(self.build), "step"])
        self.assertEqual(code, 1)
        self.assertIn("does not step", err.getvalue())
        self.assertEqual(list(self.build.glob("*.png")), [])

    def plot(self, *names):
        err = io.StringIO()
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(err):
            code = curves.main(["--build", str(self.build), "--out", str(self.build), *names])
        return code, err.getvalue()

    def write_runs(self):
        for bench in ("dc_error", "pmos_follower"):
            for corner, supply in (("tt", 3.3), ("ss_cold", 3.0)):
                lines = [" input_v  error_mv"] + [f" {step * supply / 10:.6e}  {0.01 * (5 - step):.6e}"
                                                  for step in range(11)]
                self.write(bench, corner, "dc_error.txt", "\n".join(lines) + "\n")
                self.write(bench, corner, "run.log", "worst_mv = 1\n")
                self.write(bench, corner, "cells.spice", "* rropamp_input, extracted by Magic\n")
        times = [index * 1e-7 for index in range(801)]
        self.write("handover", "tt", "handover.txt",
                   "".join(f" {time:.6e}  {2.31 if 20e-6 < time < 50e-6 else 0.99:.6e}\n" for time in times))
        self.write("handover", "tt", "run.sp", DECK.replace("20.001us 1.08)", "20.001us 1.08 50us 1.08 50.001us 0)"))
        self.write("handover", "tt", "run.log", "time_us = 0.5\n")
        self.write("handover", "tt", "cells.spice", "* rropamp_input, extracted by Magic\n")

    def test_missing_dc_runs_fail_that_plot(self):
        code, err = self.plot("dc_error")
        self.assertEqual(code, 1)
        self.assertIn("dc_error plot not drawn", err)
        self.assertIn("dc_error.txt is missing", err)
        self.assertEqual(list(self.build.glob("*.png")), [])

    def test_short_handover_fails_that_plot(self):
        self.write_runs()
        self.write("handover", "tt", "handover.txt", HANDOVER.replace("8.0000000000e-05", "5.0500000000e-05"))
        code, err = self.plot("handover")
        self.assertEqual(code, 1)
        self.assertIn("does not cover 50 us", err)
        self.assertEqual(list(self.build.glob("*.png")), [])

    def test_new_plots_drawn(self):
        self.write_runs()
        code, err = self.plot("dc_error", "handover", "application")
        self.assertEqual(code, 0, err)
        self.assertEqual(sorted(path.name for path in self.build.glob("*.png")),
                         ["rropamp_application.png", "rropamp_dc_error.png", "rropamp_handover.png"])

    def test_unknown_plot_is_refused(self):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            curves.main(["--build", str(self.build), "--out", str(self.build), "noise"])


if __name__ == "__main__":
    unittest.main()
