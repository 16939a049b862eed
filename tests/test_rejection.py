# ---------------------------------------------------------------------------
# test_rejection.py  Rejection bench read on the linear stand-in
# ---------------------------------------------------------------------------
import math
import unittest

from tests import test_benches
from tests.ngspice import SpiceError

STANDIN = test_benches.STANDIN.read_text()


def gain(frequency):
    """Open-loop gain of the stand-in: 628.3 uS into 1 GOhm and 10 pF."""
    corner = 1 / (2 * math.pi * 1e9 * 10e-12)
    return 628.3185e-6 * 1e9 / math.sqrt(1 + (frequency / corner) ** 2)


def decibels(ratio):
    return 20 * math.log10(ratio)


class RejectionBenchTest(unittest.TestCase):

    def test_known_rejection(self):
        # Offset of 0.1 mV per volt of INP is a CMRR of 80 dB. The stand-in's output
        # rides on its internal VDD/2, so the supply gain is 0.5.
        values = test_benches.run_bench("rejection", [("osb", 1e-4)])
        self.assertAlmostEqual(values["gain_db"], decibels(gain(1)), delta=0.05)
        self.assertAlmostEqual(values["cmrr_db"], 80, delta=0.05)
        self.assertAlmostEqual(values["cmrr_100hz_db"], 80, delta=0.05)
        self.assertAlmostEqual(values["psrr_db"], decibels(gain(1) / 0.5), delta=0.05)
        self.assertAlmostEqual(values["psrr_100hz_db"], decibels(gain(100) / 0.5), delta=0.05)
        self.assertAlmostEqual(values["cmrr_1mhz_db"], 80, delta=0.05)
        self.assertAlmostEqual(values["psrr_1mhz_db"], decibels(gain(1e6) / 0.5), delta=0.05)
        self.assertAlmostEqual(values["loop_mv"], test_benches.LOOP_MV, delta=0.01)

    def test_other_supply_share_and_offset_sign(self):
        # Internal mid-point at VDD/4 halves the supply gain; 0.3 mV/V of either sign is 70.46 dB
        standin = STANDIN.replace("RMID1   VDD   MID   1Meg", "RMID1   VDD   MID   3Meg")
        values = test_benches.run_bench("rejection", [("osb", -3e-4)], standin=standin)
        self.assertAlmostEqual(values["cmrr_db"], decibels(1 / 3e-4), delta=0.05)
        self.assertAlmostEqual(values["psrr_db"], decibels(gain(1) / 0.25), delta=0.05)

    def test_missing_bias_fails(self):
        standin = STANDIN.replace(test_benches.BIAS, "")
        self.assertNotEqual(standin, STANDIN)
        with self.assertRaises(SpiceError):
            test_benches.run_bench("rejection", [("osb", 1e-4)], standin=standin)


if __name__ == "__main__":
    unittest.main()
