# ---------------------------------------------------------------------------
# test_input_range.py  Input-range bench read on clipping stand-ins
# ---------------------------------------------------------------------------
import unittest

from tests import test_benches
from tests.ngspice import SpiceError

STANDIN = test_benches.STANDIN.read_text()
OUTPUT  = "EOUT    OUT   VSS   Q    VSS  1"


def clipping(high_slope=0.0, low_slope=0.0):
    """Output held 50 mV above VSS and 80 mV below VDD. Beyond 0.1 V past a rail it turns back
    toward the other rail by the given volts per volt of input."""
    clipped = ("BOUT    OUT   VSS   V = min(max(v(Q, VSS), 0.05), v(VDD, VSS) - 0.08)"
               f" - (v(INP, VSS) > v(VDD, VSS) + 0.1 ? {high_slope}*(v(INP, VSS) - v(VDD, VSS) - 0.1) : 0)"
               f" + (v(INP, VSS) < -0.1 ? {low_slope}*(-0.1 - v(INP, VSS)) : 0)")
    return STANDIN.replace(OUTPUT, clipped)


class InputRangeBenchTest(unittest.TestCase):

    def test_clipped_without_reversal(self):
        values = test_benches.run_bench("input_range", standin=clipping())
        self.assertAlmostEqual(values["cm_low_v"], 0.04, delta=0.001)
        self.assertAlmostEqual(values["cm_high_v"], 3.23, delta=0.001)
        self.assertAlmostEqual(values["out_bottom_v"], 0.05, delta=1e-4)
        self.assertAlmostEqual(values["out_top_v"], 3.22, delta=1e-4)
        self.assertAlmostEqual(values["top_gap_v"], 0.08, delta=1e-4)
        self.assertLess(values["reversal_high_mv"], 0.01)
        self.assertLess(values["reversal_low_mv"], 0.01)
        self.assertAlmostEqual(values["loop_mv"], test_benches.LOOP_MV, delta=0.01)

    def test_reversal_at_each_rail(self):
        # Input 0.3 V past each rail: 0.2 V beyond the turn, so 2 V/V gives 400 mV
        values = test_benches.run_bench("input_range", standin=clipping(high_slope=2, low_slope=1))
        self.assertAlmostEqual(values["reversal_high_mv"], 400, delta=0.5)
        self.assertAlmostEqual(values["reversal_low_mv"], 200, delta=0.5)
        self.assertAlmostEqual(values["out_top_v"], 2.82, delta=1e-3)
        self.assertAlmostEqual(values["out_bottom_v"], 0.25, delta=1e-3)

        values = test_benches.run_bench("input_range", standin=clipping(high_slope=0.5, low_slope=1.5))
        self.assertAlmostEqual(values["reversal_high_mv"], 100, delta=0.5)
        self.assertAlmostEqual(values["reversal_low_mv"], 300, delta=0.5)

    def test_unclipped_output_fails(self):
        # An ideal follower never leaves the 10 mV band, so the range has no edge to find
        with self.assertRaises(SpiceError):
            test_benches.run_bench("input_range")


if __name__ == "__main__":
    unittest.main()
