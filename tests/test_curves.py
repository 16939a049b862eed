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
 cm_v              gm_mhz            loop_ua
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

    def test_unknown_plot_is_refused(self):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            curves.main(["--build", str(self.build), "--out", str(self.build), "noise"])


if __name__ == "__main__":
    unittest.main()
