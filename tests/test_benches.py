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
BIAS    = "XBIAS   VDD   VSS   OFF   INP   LEVEL standin_bias\n"

# Loop voltage across XR1 of the stand-in, vnr, in mV
LOOP_MV = 80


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
        self.assertAlmostEqual(values["loop_min_mv"], LOOP_MV, delta=0.01)
        self.assertAlmostEqual(values["loop_max_mv"], LOOP_MV, delta=0.01)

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
        self.assertAlmostEqual(values["loop_mv"], LOOP_MV, delta=0.01)


class OutputPairBenchTest(unittest.TestCase):

    def test_pair_currents(self):
        # The stand-in's pair carries 200 uA in MPO and 190 uA in MNO at 3.3 V
        values = run_bench("output_pair")
        self.assertAlmostEqual(values["mpo_ua"], 200, delta=0.01)
        self.assertAlmostEqual(values["mno_ua"], 190, delta=0.01)
        self.assertAlmostEqual(values["loop_mv"], LOOP_MV, delta=0.01)

    def test_missing_output_stage_fails(self):
        line = "XOUTPUT VDD   VSS   OFF   standin_output\n"
        self.assertIn(line, STANDIN.read_text())
        with self.assertRaises(SpiceError):
            run_bench("output_pair", standin=STANDIN.read_text().replace(line, ""))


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
        self.assertAlmostEqual(values["loop_min_mv"], LOOP_MV, delta=0.01)
        self.assertAlmostEqual(values["loop_max_mv"], LOOP_MV, delta=0.01)

    def test_error_falling_with_input(self):
        # Offset 3 mV less 1 mV per volt: 2.85 mV at 0.15 V, -0.15 mV at VDD - 0.15 V
        values = run_bench("dc_error", [("osa", 3e-3), ("osb", -1e-3)])
        self.assertAlmostEqual(values["error_low_mv"], 2.85, delta=0.01)
        self.assertAlmostEqual(values["error_high_mv"], -0.15, delta=0.01)
        self.assertAlmostEqual(values["worst_mv"], 2.85, delta=0.01)

    def test_missing_bias_fails(self):
        self.assertIn(BIAS, STANDIN.read_text())
        with self.assertRaises(SpiceError):
            run_bench("dc_error", standin=STANDIN.read_text().replace(BIAS, ""))


class StartupBenchTest(unittest.TestCase):

    def test_worst_follower_high(self):
        # Offset 1 mV per volt of input: 0.99 mV at 0.3 VDD, 2.31 mV at 0.7 VDD, in both cases
        values = run_bench("startup", [("osb", 1e-3)])
        self.assertAlmostEqual(values["error_mv"], 2.31, delta=0.02)
        self.assertAlmostEqual(values["ramp_error_mv"], 2.31, delta=0.02)
        self.assertAlmostEqual(values["late_error_mv"], 2.31, delta=0.02)
        self.assertLess(values["loop_error_pct"], 0.01)
        self.assertAlmostEqual(values["loop_mv"], LOOP_MV, delta=0.01)
        self.assertAlmostEqual(values["loop_op_mv"], LOOP_MV, delta=0.01)
        # NG at 0.6 V over SU at 50 mV
        self.assertAlmostEqual(values["injector_off_v"], 0.55, delta=1e-3)

    def test_worst_follower_low(self):
        # Offset 3 mV less 1 mV per volt: 2.01 mV at 0.3 VDD, 0.69 mV at 0.7 VDD
        values = run_bench("startup", [("osa", 3e-3), ("osb", -1e-3)])
        self.assertAlmostEqual(values["error_mv"], 2.01, delta=0.02)

    def test_late_enable_worse(self):
        # The loop lags EN by 100 us. EN on through the ramp: 0.1 (1 - e^-10) e^-2 of the loop is
        # missing 200 us after the ramp. EN raised at 1.1 ms, on 1 us later: e^-1.99 at 1.3 ms.
        values = run_bench("startup", [("tloop", "100u"), ("oloop", "100m")])
        ramp = 0.1 * (1 - math.exp(-10)) * math.exp(-2)
        late = math.exp(-1.99)
        self.assertAlmostEqual(values["ramp_loop_error_pct"], 100 * ramp, delta=0.01)
        self.assertAlmostEqual(values["late_loop_error_pct"], 100 * late, delta=0.05)
        self.assertEqual(values["loop_error_pct"], values["late_loop_error_pct"])
        # A missing share of the loop adds 100 mV times that share to the offset
        self.assertAlmostEqual(values["ramp_error_mv"], 100 * ramp, delta=0.02)
        self.assertAlmostEqual(values["late_error_mv"], 100 * late, delta=0.05)
        self.assertEqual(values["error_mv"], values["late_error_mv"])
        # NG follows the loop
        self.assertAlmostEqual(values["late_injector_off_v"], 0.6 * (1 - late) - 0.05, delta=2e-3)
        self.assertEqual(values["injector_off_v"], values["late_injector_off_v"])
        self.assertAlmostEqual(values["loop_mv"], LOOP_MV * (1 - late), delta=0.1)

    def test_ramp_worse(self):
        # The loop lags the supply by 100 us, with EN on at once: the EN-on pair is read 200 us after
        # the ramp and the late pair 300 us after it
        values = run_bench("startup", [("tsupply", "100u"), ("oloop", "100m")])
        ramp = 0.1 * (1 - math.exp(-10)) * math.exp(-2)
        late = 0.1 * (1 - math.exp(-10)) * math.exp(-3)
        self.assertAlmostEqual(values["ramp_loop_error_pct"], 100 * ramp, delta=0.01)
        self.assertAlmostEqual(values["late_loop_error_pct"], 100 * late, delta=0.01)
        self.assertEqual(values["loop_error_pct"], values["ramp_loop_error_pct"])
        self.assertAlmostEqual(values["ramp_error_mv"], 100 * ramp, delta=0.02)
        self.assertAlmostEqual(values["late_error_mv"], 100 * late, delta=0.02)
        self.assertEqual(values["error_mv"], values["ramp_error_mv"])
        self.assertEqual(values["injector_off_v"], values["ramp_injector_off_v"])

    def test_injector_smaller_follower(self):
        # SU rises 20 mV per volt of input: 0.5038 V left at 0.7 VDD, 0.5302 V at 0.3 VDD
        values = run_bench("startup", [("suslope", 0.02)])
        self.assertAlmostEqual(values["injector_off_v"], 0.55 - 0.02 * 2.31, delta=1e-3)
        self.assertAlmostEqual(values["injector_low"], 0.55 - 0.02 * 0.99, delta=1e-3)
        self.assertAlmostEqual(values["late_injector_off_v"], 0.55 - 0.02 * 2.31, delta=1e-3)

        values = run_bench("startup", [("suslope", -0.02)])
        self.assertAlmostEqual(values["injector_off_v"], 0.55 + 0.02 * 0.99, delta=1e-3)
        self.assertAlmostEqual(values["injector_high"], 0.55 + 0.02 * 2.31, delta=1e-3)

    def test_injector_on_is_negative(self):
        # SU above NG, as when the injector still conducts
        values = run_bench("startup", [("vsu", 0.9)])
        self.assertAlmostEqual(values["injector_off_v"], -0.3, delta=1e-3)

    def test_missing_bias_fails(self):
        with self.assertRaises(SpiceError):
            run_bench("startup", standin=STANDIN.read_text().replace(BIAS, ""))


if __name__ == "__main__":
    unittest.main()
