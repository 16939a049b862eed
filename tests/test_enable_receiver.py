# ---------------------------------------------------------------------------
# test_enable_receiver.py  EN receiver benches read on stand-in receivers
# ---------------------------------------------------------------------------
import math
import unittest

from tests import test_benches
from tests.ngspice import SpiceError

VDD = 3.3

# A Schmitt receiver whose threshold follows PD, from vrise while off to vfall while on.
# EN draws EN/ren. VDD draws ion while on, and a bump of iup just below the rising level
# and of idown just above the falling level. A ripple of vripple on the threshold makes a
# receiver without hysteresis chatter.
RECEIVER = """\
* Stand-in Schmitt EN receiver
.param ren=2Meg vrise=0.75 vfall=0.55 vsharp=0.5m vripple=0 fripple=1Meg ion=1u iup=12u idown=5u
.subckt rropamp_enable VDD VSS EN PD PDN
REN   EN   VSS  {ren}
BPD   PD   VSS  V = V(VDD,VSS)*0.5*(1 - tanh((V(EN,VSS) - vfall - (vrise - vfall)*V(PD,VSS)/V(VDD,VSS)
+     - vripple*sin(6.283185*fripple*time))/vsharp))
BPDN  PDN  VSS  V = V(VDD,VSS) - V(PD,VSS)
BSUP  VDD  VSS  I = ion*(1 - V(PD,VSS)/V(VDD,VSS))
+     + iup*V(PD,VSS)/V(VDD,VSS)*exp(-((V(EN,VSS) - vrise + 20m)/5m)^2)
+     + idown*(1 - V(PD,VSS)/V(VDD,VSS))*exp(-((V(EN,VSS) - vfall - 20m)/5m)^2)
.ends rropamp_enable
"""

# A receiver without memory that switches at vup while EN rises and at vdown while it falls
DIRECTIONAL = """\
* Stand-in EN receiver switching by the direction of EN
.param ren=2Meg vup=0.55 vdown=0.75 vsharp=0.5m
.subckt rropamp_enable VDD VSS EN PD PDN
REN   EN   VSS  {ren}
BPD   PD   VSS  V = V(VDD,VSS)*0.5*(1 - tanh((V(EN,VSS) - (ddt(V(EN,VSS)) > 0 ? vup : vdown))/vsharp))
BPDN  PDN  VSS  V = V(VDD,VSS) - V(PD,VSS)
BSUP  VDD  VSS  I = 1u
.ends rropamp_enable
"""


def levels(vrise, vfall, vsharp=0.5e-3):
    """EN at which the stand-in flips on and off, where its loop gain reaches one just short of vrise and vfall."""
    span = vrise - vfall
    depth = math.acosh(math.sqrt(span / (2 * vsharp)))
    share = 0.5 * (1 + math.tanh(depth))
    return vfall + span * share - vsharp * depth, vrise - span * share + vsharp * depth


# ===========================================================================
# Switch levels and EN current, DC sweeps
# ===========================================================================

class EnableLevelsBenchTest(unittest.TestCase):

    def test_known_levels_and_current(self):
        rise, fall = levels(0.75, 0.55)
        values = test_benches.run_bench("enable_levels", standin=RECEIVER)
        self.assertAlmostEqual(values["rise_v"], rise, delta=1e-3)
        self.assertAlmostEqual(values["fall_v"], fall, delta=1e-3)
        # The on margin is the larger here, and the other way round below
        self.assertAlmostEqual(values["on_margin_v"], 1.08 - rise, delta=1e-3)
        self.assertAlmostEqual(values["off_margin_v"], fall - 0.3, delta=1e-3)
        self.assertAlmostEqual(values["pd_at_on_v"], 0, delta=1e-3)
        self.assertAlmostEqual(values["pd_off_gap_v"], 0, delta=1e-3)
        self.assertAlmostEqual(values["en_top_v"], VDD, delta=1e-6)
        # EN draws from the bench's source, highest at VDD
        self.assertAlmostEqual(values["en_current_ua"], 1e6 * VDD / 2e6, delta=1e-3)
        self.assertAlmostEqual(values["en_on_ua"], 1e6 * 1.08 / 2e6, delta=1e-3)

    def test_margins_from_their_own_levels(self):
        rise, fall = levels(0.95, 0.75)
        values = test_benches.run_bench("enable_levels", [("vrise", 0.95), ("vfall", 0.75)], standin=RECEIVER)
        self.assertAlmostEqual(values["on_margin_v"], 1.08 - rise, delta=1e-3)
        self.assertAlmostEqual(values["off_margin_v"], fall - 0.3, delta=1e-3)
        self.assertLess(values["on_margin_v"], values["off_margin_v"])

    def test_receiver_that_never_switches_fails(self):
        with self.assertRaises(SpiceError):
            test_benches.run_bench("enable_levels", [("vrise", 5), ("vfall", 5)], standin=RECEIVER)

    def test_receiver_stuck_on_fails(self):
        with self.assertRaises(SpiceError):
            test_benches.run_bench("enable_levels", [("vrise", -1), ("vfall", -1)], standin=RECEIVER)

    def test_missing_receiver_fails(self):
        with self.assertRaises(SpiceError):
            test_benches.run_bench("enable_levels", standin="* no receiver\n")


# ===========================================================================
# Slow EN ramp, hysteresis and crowbar current
# ===========================================================================

class EnableRampBenchTest(unittest.TestCase):

    def test_known_levels_and_hysteresis(self):
        rise, fall = levels(0.75, 0.55)
        values = test_benches.run_bench("enable_ramp", standin=RECEIVER)
        self.assertAlmostEqual(values["rise_v"], rise, delta=0.5e-3)
        self.assertAlmostEqual(values["fall_v"], fall, delta=0.5e-3)
        self.assertAlmostEqual(values["hysteresis_mv"], 1000 * (rise - fall), delta=1)
        self.assertAlmostEqual(values["on_margin_v"], 1.08 - rise, delta=0.5e-3)
        self.assertAlmostEqual(values["off_margin_v"], fall - 0.3, delta=0.5e-3)
        self.assertEqual(values["edges"], 2)
        self.assertAlmostEqual(values["on_ua"], 1, delta=0.01)
        for gap in ("pd_on_gap_v", "pdn_on_gap_v", "pd_off_gap_v", "pdn_off_gap_v"):
            self.assertAlmostEqual(values[gap], 0, delta=1e-3)

    def test_levels_kept_in_ramp_order(self):
        # Rising below falling reads a negative hysteresis
        values = test_benches.run_bench("enable_ramp", standin=DIRECTIONAL)
        self.assertAlmostEqual(values["rise_v"], 0.55, delta=1e-3)
        self.assertAlmostEqual(values["fall_v"], 0.75, delta=1e-3)
        self.assertAlmostEqual(values["hysteresis_mv"], -200, delta=2)

    def test_crowbar_worse_on_the_way_up(self):
        values = test_benches.run_bench("enable_ramp", [("iup", "12u"), ("idown", "5u")], standin=RECEIVER)
        self.assertAlmostEqual(values["crowbar_ua"], 12, delta=0.05)

    def test_crowbar_worse_on_the_way_down(self):
        # The bump on the way down adds to the on current
        values = test_benches.run_bench("enable_ramp", [("iup", "3u"), ("idown", "8u")], standin=RECEIVER)
        self.assertAlmostEqual(values["crowbar_ua"], 9, delta=0.05)

    def test_receiver_without_hysteresis_reads_none(self):
        values = test_benches.run_bench("enable_ramp", [("vrise", 0.65), ("vfall", 0.65)], standin=RECEIVER)
        self.assertAlmostEqual(values["rise_v"], 0.65, delta=1e-3)
        self.assertAlmostEqual(values["fall_v"], 0.65, delta=1e-3)
        self.assertLess(abs(values["hysteresis_mv"]), 1)

    def test_chattering_receiver_reads_zero(self):
        parameters = [("vrise", 0.65), ("vfall", 0.65), ("vripple", "5m")]
        values = test_benches.run_bench("enable_ramp", parameters, standin=RECEIVER)
        self.assertGreater(values["edges"], 2)
        self.assertEqual(values["hysteresis_mv"], 0)

    def test_receiver_that_never_switches_fails(self):
        with self.assertRaises(SpiceError):
            test_benches.run_bench("enable_ramp", [("vrise", 5), ("vfall", 5)], standin=RECEIVER)

    def test_receiver_stuck_on_fails(self):
        with self.assertRaises(SpiceError):
            test_benches.run_bench("enable_ramp", [("vrise", -1), ("vfall", -1)], standin=RECEIVER)

    def test_missing_receiver_fails(self):
        with self.assertRaises(SpiceError):
            test_benches.run_bench("enable_ramp", standin="* no receiver\n")


if __name__ == "__main__":
    unittest.main()
