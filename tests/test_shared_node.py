# ---------------------------------------------------------------------------
# test_shared_node.py  Output short and contention benches on a limited stand-in
# ---------------------------------------------------------------------------
import math
import unittest
from pathlib import Path

from tests import test_benches
from tests.ngspice import SpiceError

STANDIN = (Path(__file__).resolve().parent / "cases" / "standin_limited.spice").read_text()

VDD   = 3.3
MID   = VDD / 2
LOW   = 0.3 * VDD
HIGH  = 0.7 * VDD
RLOAD = 10e3
GOUT  = 0.1
IQ    = 0.4e-3
VNR   = 0.5


def run(bench, parameters=(), standin=STANDIN):
    return test_benches.run_bench(bench, parameters, standin=standin)


def without(line):
    """The stand-in with one exact line taken out; the line must be there."""
    if line not in STANDIN:
        raise AssertionError(f"stand-in has no line {line!r}")
    return STANDIN.replace(line, "")


def drive(limit, error):
    """Stand-in output current for an input error, clipped smoothly at its limit."""
    return limit * math.tanh(max(GOUT * error, 0) / limit)


def balance(current, low=LOW, high=HIGH):
    """Node voltage where current(v) crosses zero, by bisection between the two inputs."""
    for _ in range(200):
        middle = (low + high) / 2
        if current(middle) > 0:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# ===========================================================================
# Output held at a rail
# ===========================================================================

class OutputShortBenchTest(unittest.TestCase):

    def test_source_larger(self):
        values = run("output_short")
        self.assertAlmostEqual(values["source_ma"], 3.0, delta=0.01)
        self.assertAlmostEqual(values["sink_ma"], 2.0, delta=0.01)
        self.assertAlmostEqual(values["source_peak_ma"], 3.0, delta=0.01)
        self.assertAlmostEqual(values["sink_peak_ma"], 2.0, delta=0.01)
        self.assertEqual(values["current_ma"], values["source_ma"])

        # Sourced current comes from VDD, sunk current does not
        self.assertAlmostEqual(values["idd_source_ma"], 1e3 * (IQ + 3e-3), delta=0.01)
        self.assertAlmostEqual(values["idd_sink_ma"], 1e3 * IQ, delta=0.01)
        self.assertAlmostEqual(values["bias_source_mv"], 1e3 * VNR, delta=0.1)
        self.assertAlmostEqual(values["bias_sink_mv"], 1e3 * VNR, delta=0.1)

    def test_sink_larger(self):
        values = run("output_short", [("isource", "1.5m"), ("isink", "4m")])
        self.assertAlmostEqual(values["source_ma"], 1.5, delta=0.01)
        self.assertAlmostEqual(values["sink_ma"], 4.0, delta=0.01)
        self.assertEqual(values["current_ma"], values["sink_ma"])
        self.assertAlmostEqual(values["idd_source_ma"], 1e3 * (IQ + 1.5e-3), delta=0.01)
        self.assertAlmostEqual(values["idd_sink_ma"], 1e3 * IQ, delta=0.01)

    def test_never_on_fails(self):
        with self.assertRaises(SpiceError):
            run("output_short", [("vthreshold", 1.5)])

    def test_output_the_wrong_way_fails(self):
        # Each case then drives its held output towards the other rail
        with self.assertRaises(SpiceError):
            run("output_short", [("gout", -0.1)])

    def test_missing_bias_fails(self):
        with self.assertRaises(SpiceError):
            run("output_short", standin=without("XBIAS   VDD   VSS   ON    standin_bias\n"))

    def test_missing_amplifier_fails(self):
        with self.assertRaises(SpiceError):
            run("output_short", standin="* no amplifier\n")


# ===========================================================================
# Two followers on one node
# ===========================================================================

class ContentionBenchTest(unittest.TestCase):

    # The stand-in's output settles in 0.1 ns, under the bench's time step,
    # so the node passes its final value by up to 3 mV in the integration.

    def test_high_follower_holds_the_node(self):
        # B sources up to 3 mA against A's 2 mA, so it holds the node near its input
        isource, isink = 3e-3, 2e-3
        fight = balance(lambda v: drive(isource, HIGH - v) - isink - (v - MID) / RLOAD)
        final = balance(lambda v: drive(isource, HIGH - v) - (v - MID) / RLOAD)
        values = run("contention")
        self.assertAlmostEqual(values["node_fight_v"], fight, delta=1e-3)

        # B wakes with the node at A's input and sources its whole limit
        self.assertAlmostEqual(values["idd_ma"], 1e3 * (2 * IQ + isource), delta=0.01)
        self.assertAlmostEqual(values["idd_end_ma"], 1e3 * (2 * IQ + isink + (fight - MID) / RLOAD), delta=0.01)
        self.assertAlmostEqual(values["jump_mv"], 1e3 * (final - fight), delta=3)
        self.assertAlmostEqual(values["overshoot_mv"], 0, delta=3)
        self.assertAlmostEqual(values["bias_a_mv"], 1e3 * VNR, delta=0.1)
        self.assertAlmostEqual(values["bias_b_mv"], 1e3 * VNR, delta=0.1)

    def test_low_follower_holds_the_node(self):
        # A sinks up to 3 mA against B's 2 mA, so the node jumps to B's input on release
        isource, isink = 2e-3, 3e-3
        fight = balance(lambda v: isource + (MID - v) / RLOAD - drive(isink, v - LOW), low=LOW, high=MID)
        final = balance(lambda v: drive(isource, HIGH - v) - (v - MID) / RLOAD)
        values = run("contention", [("isource", "2m"), ("isink", "3m")])
        self.assertAlmostEqual(values["node_fight_v"], fight, delta=1e-3)
        self.assertAlmostEqual(values["idd_ma"], 1e3 * (2 * IQ + isource), delta=0.01)
        self.assertAlmostEqual(values["idd_end_ma"], 1e3 * (2 * IQ + isource), delta=0.01)
        self.assertAlmostEqual(values["jump_mv"], 1e3 * (final - fight), delta=3)
        self.assertAlmostEqual(values["overshoot_mv"], 0, delta=3)

    def test_never_on_fails(self):
        with self.assertRaises(SpiceError):
            run("contention", [("vthreshold", 1.5)])

    def test_never_off_fails(self):
        # EN at 0 V is then above the switch level, and both drive from the start
        with self.assertRaises(SpiceError):
            run("contention", [("vthreshold", -1)])

    def test_missing_bias_fails(self):
        with self.assertRaises(SpiceError):
            run("contention", standin=without("XBIAS   VDD   VSS   ON    standin_bias\n"))

    def test_missing_amplifier_fails(self):
        with self.assertRaises(SpiceError):
            run("contention", standin="* no amplifier\n")


if __name__ == "__main__":
    unittest.main()
