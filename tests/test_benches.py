# ---------------------------------------------------------------------------
# test_benches.py  Bench measurements read on a linear stand-in
# ---------------------------------------------------------------------------
import math
import shutil
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "sizing"))
import gmid  # noqa: E402

from tests.ngspice import SpiceError, run  # noqa: E402

STANDIN = ROOT / "tests" / "cases" / "standin_rropamp.spice"


def spice_options():
    """The simulator options of the sign-off configuration, so the stand-in runs as the cells do."""
    with open(ROOT / "signoff" / "rropamp.toml", "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def run_bench(name, parameters=(), standin=None):
    """Run benches/NAME.sp at tt around the stand-in, with .param overrides after the deck."""
    root = gmid.pdk_root()
    library = gmid.pdk_file(root, "models/cornerMOShv.lib")
    with tempfile.TemporaryDirectory(prefix="bench_") as folder:
        folder = Path(folder)
        shutil.copytree(ROOT / "benches", folder / "benches")
        (folder / "cells").mkdir()
        (folder / "cells" / "rropamp.spice").write_text(standin or STANDIN.read_text())
        lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
        body = [line for line in lines[1:] if line.strip().lower() != ".end"]
        deck = [lines[0], f".lib {library} mos_tt", ".temp 27", f".option {spice_options()}", *body,
                *(f".param {key}={value}" for key, value in parameters), ".end", ""]
        (folder / "benches" / "run.sp").write_text("\n".join(deck))
        (folder / "benches" / ".spiceinit").write_text(gmid.spiceinit_text(root))
        return run("run.sp", folder / "benches", {"PDK": "ihp-sg13g2"})


class GmBenchTest(unittest.TestCase):

    def test_deviation_with_gm_rising(self):
        # gm = gm0 (1 + 0.1 vcm): deviation 100 * 0.33 / 2.33 over 0 V to 3.3 V
        values = run_bench("gm", [("slope", 0.1)])
        self.assertAlmostEqual(values["deviation_pct"], 100 * 0.33 / 2.33, delta=0.1)
        self.assertAlmostEqual(values["gm_max_mhz"], 10 * 1.33 / math.sqrt(1.01), delta=0.1)
        self.assertAlmostEqual(values["gm_min_mhz"], 10 / math.sqrt(1.01), delta=0.1)
        self.assertAlmostEqual(values["nfold_v"], 0.31, delta=1e-6)
        self.assertAlmostEqual(values["pfold_gap_v"], 0.33, delta=1e-6)

    def test_deviation_with_gm_falling(self):
        values = run_bench("gm", [("slope", -0.1)])
        self.assertAlmostEqual(values["deviation_pct"], 100 * 0.33 / 1.67, delta=0.1)


class StabilityBenchTest(unittest.TestCase):

    def test_two_pole_margin(self):
        # UGF 10 MHz and a second pole at 10 MHz: the loop crosses at 7.86 MHz with 51.8 deg
        values = run_bench("stability")
        crossing = 10 * math.sqrt((math.sqrt(5) - 1) / 2)
        self.assertAlmostEqual(values["loop_ugf_mhz"], crossing, delta=0.05)
        self.assertAlmostEqual(values["pm_deg"], 90 - math.degrees(math.atan(crossing / 10)), delta=0.3)


class OpenloopBenchTest(unittest.TestCase):

    def test_gain_and_ugf(self):
        # gm0 rint = 628,319 (116.0 dB); |A| = 1 where (10 MHz / f)^2 = 1 + (f / 10 MHz)^2
        values = run_bench("openloop")
        self.assertAlmostEqual(values["gain_db"], 20 * math.log10(628.3185e-6 * 1e9), delta=0.1)
        self.assertAlmostEqual(values["ugf_mhz"], 10 * math.sqrt((math.sqrt(5) - 1) / 2), delta=0.05)
        self.assertAlmostEqual(values["loop_ua"], 10, delta=0.01)


class TrackBenchTest(unittest.TestCase):

    def test_quadrature_error(self):
        # A follower of 10 MHz UGF lags a 1.3 V, 100 kHz sine by 1.3 V x 0.01
        values = run_bench("track")
        self.assertAlmostEqual(values["error_mv"], 13.0, delta=0.3)


class DcErrorBenchTest(unittest.TestCase):

    def test_error_rising_with_input(self):
        # Offset 1 mV and 1 mV per volt: 1.15 mV at 0.15 V, 2.65 mV at VDD/2, 4.15 mV at VDD - 0.15 V
        values = run_bench("dc_error", [("osa", 1e-3), ("osb", 1e-3)])
        self.assertAlmostEqual(values["error_low_mv"], 1.15, delta=0.01)
        self.assertAlmostEqual(values["error_mid_mv"], 2.65, delta=0.01)
        self.assertAlmostEqual(values["error_high_mv"], 4.15, delta=0.01)
        self.assertAlmostEqual(values["worst_mv"], 4.15, delta=0.01)
        self.assertAlmostEqual(values["loop_min_ua"], 10, delta=0.01)

    def test_error_falling_with_input(self):
        # Offset 3 mV less 1 mV per volt: 2.85 mV at 0.15 V, -0.15 mV at VDD - 0.15 V
        values = run_bench("dc_error", [("osa", 3e-3), ("osb", -1e-3)])
        self.assertAlmostEqual(values["error_low_mv"], 2.85, delta=0.01)
        self.assertAlmostEqual(values["error_high_mv"], -0.15, delta=0.01)
        self.assertAlmostEqual(values["worst_mv"], 2.85, delta=0.01)

    def test_missing_bias_fails(self):
        line = "XBIAS   VDD   VSS   OFF   standin_bias\n"
        self.assertIn(line, STANDIN.read_text())
        with self.assertRaises(SpiceError):
            run_bench("dc_error", standin=STANDIN.read_text().replace(line, ""))


class StartupBenchTest(unittest.TestCase):

    def test_worst_follower_high(self):
        # Offset 1 mV per volt of input: 0.99 mV at 0.3 VDD, 2.31 mV at 0.7 VDD
        values = run_bench("startup", [("osb", 1e-3)])
        self.assertAlmostEqual(values["error_mv"], 2.31, delta=0.02)
        self.assertAlmostEqual(values["branch_share_pct"], 1.0, delta=0.01)
        self.assertLess(values["loop_error_pct"], 0.01)

    def test_worst_follower_low(self):
        # Offset 3 mV less 1 mV per volt: 2.01 mV at 0.3 VDD, 0.69 mV at 0.7 VDD
        values = run_bench("startup", [("osa", 3e-3), ("osb", -1e-3)])
        self.assertAlmostEqual(values["error_mv"], 2.01, delta=0.02)

    def test_missing_bias_fails(self):
        standin = STANDIN.read_text().replace("XBIAS   VDD   VSS   OFF   standin_bias\n", "")
        with self.assertRaises(SpiceError):
            run_bench("startup", standin=standin)


if __name__ == "__main__":
    unittest.main()
