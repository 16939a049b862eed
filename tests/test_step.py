# ---------------------------------------------------------------------------
# test_step.py  Step bench read on linear and slew-limited stand-ins
# ---------------------------------------------------------------------------
import math
import unittest

from tests import test_benches
from tests.ngspice import SpiceError

STANDIN = test_benches.STANDIN.read_text()
GM_LINE = ("BGM     MID   X     I = {gm0}*(1 + {slope}*v(INP))*(v(INP) - v(INN) + {osa} + {osb}*v(INP)"
           " + {oloop}*(1 - v(LEVEL)))")


def slew_limited(rising_ua, falling_ua):
    """Stand-in whose integrator current saturates, so the output slews at I/10 pF each way."""
    limited = (f"BGM     MID   X     I = v(INP, INN) > 0 ? {rising_ua}u*tanh({{gm0}}*v(INP, INN)/{rising_ua}u)"
               f" : {falling_ua}u*tanh({{gm0}}*v(INP, INN)/{falling_ua}u)")
    if GM_LINE not in STANDIN:
        raise AssertionError("stand-in has no transconductance line to replace")
    return STANDIN.replace(GM_LINE, limited)


def second_order_step(time):
    """Follower of the stand-in: loop crossing and second pole both at 10 MHz, so damping 0.5."""
    omega = 2 * math.pi * 10e6
    damped = omega * math.sqrt(0.75)
    return 1 - math.exp(-omega * time / 2) / math.sqrt(0.75) * math.sin(damped * time + math.acos(0.5))


class StepBenchTest(unittest.TestCase):

    def test_linear_follower(self):
        times = [index * 1e-11 for index in range(100000)]
        start = next(time for time in times if second_order_step(time) >= 0.1)
        end = next(time for time in times if second_order_step(time) >= 0.9)
        settled = max(time for time in times if abs(second_order_step(time) - 1) > 1e-3)

        values = test_benches.run_bench("step")
        slew = 0.8 * 2.3 / (end - start) / 1e6
        self.assertAlmostEqual(values["slew_rise_v_per_us"], slew, delta=0.01 * slew)
        self.assertAlmostEqual(values["slew_fall_v_per_us"], slew, delta=0.01 * slew)
        # The input edge takes 1 ns, so the output lags the ideal step by half of it
        self.assertAlmostEqual(values["settle_rise_ns"], 1e9 * settled + 0.5, delta=2)
        self.assertAlmostEqual(values["settle_fall_ns"], 1e9 * settled + 0.5, delta=2)
        self.assertAlmostEqual(values["loop_mv"], test_benches.LOOP_MV, delta=0.01)

    def test_slew_each_way_and_worst_settling(self):
        values = test_benches.run_bench("step", standin=slew_limited(20, 40))
        self.assertAlmostEqual(values["slew_rise_v_per_us"], 2.0, delta=0.04)
        self.assertAlmostEqual(values["slew_fall_v_per_us"], 4.0, delta=0.08)
        self.assertGreater(values["settle_rise_ns"], 500)
        self.assertGreater(values["settle_fall_ns"], 250)
        self.assertEqual(values["settling_ns"], max(values["settle_rise_ns"], values["settle_fall_ns"]))
        self.assertGreater(values["settle_rise_ns"], values["settle_fall_ns"] + 100)

        values = test_benches.run_bench("step", standin=slew_limited(40, 20))
        self.assertAlmostEqual(values["slew_rise_v_per_us"], 4.0, delta=0.08)
        self.assertAlmostEqual(values["slew_fall_v_per_us"], 2.0, delta=0.04)
        self.assertGreater(values["settle_fall_ns"], values["settle_rise_ns"] + 100)
        self.assertEqual(values["settling_ns"], values["settle_fall_ns"])

    def test_stuck_output_fails(self):
        stuck = STANDIN.replace("EOUT    OUT   VSS   Q    VSS  1", "VOUT    OUT   VSS   1")
        with self.assertRaises(SpiceError):
            test_benches.run_bench("step", standin=stuck)


if __name__ == "__main__":
    unittest.main()
