# ---------------------------------------------------------------------------
# test_power_down.py  Power-down benches read on the linear stand-in
# ---------------------------------------------------------------------------
import cmath
import math
import unittest

from tests import test_benches
from tests.test_step import second_order_step
from tests.ngspice import SpiceError

STANDIN = test_benches.STANDIN.read_text()
LOOP_MV = test_benches.LOOP_MV

VDD      = 3.3
MID      = VDD / 2
LOW      = 0.3 * VDD
HIGH     = 0.7 * VDD
RLOAD    = 10e3
CLOAD    = 10e-12
EDGE     = 0.5e-9
GSINK    = 2e-9
GSOURCE  = 1e-9
CPIN     = 5e-12

# The timing benches run the stand-in's loop at 1 MHz rather than 10 MHz.
# Their largest step of 20 ns puts the last 1 mV crossing of a 10 MHz loop
# about 80 ns late, and of a 1 MHz loop about 9 ns late.
SLOW = [("cint", "100p"), ("cpole", "159.1549p")]


def settling(amplitude, scale=10):
    """Last time a follower step of amplitude from mid-supply is 1 mV from its end, loop at 10/scale MHz."""
    times = [index * 1e-11 * scale for index in range(60000)]
    return max(time for time in times if abs(amplitude * (second_order_step(time / scale) - 1)) > 1e-3)


def delay(tdelay=1e-6, dslope=0.0, vin=MID):
    """Turn-on delay of the stand-in after the middle of a 1 ns EN edge."""
    return EDGE + tdelay * (1 + dslope * vin)


def loop_gain(frequency, rout, capacitance, conductance=0.0):
    """Loop gain of the stand-in follower into RLOAD and a capacitance through its output switch."""
    s = 2j * math.pi * frequency
    amplifier = 628.3185e-6 * 1e9 / (1 + s * 1e9 * 10e-12) / (1 + s * 1e3 * 15.91549e-12)
    load = 1 / (1 / RLOAD + conductance + s * capacitance)
    return amplifier * load / (rout + load)


def margin(rout, capacitance, conductance=0.0):
    """Crossing in MHz and phase margin in degrees, by bisection on |loop gain| = 1."""
    low, high = 1e3, 1e9
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, rout, capacitance, conductance)) > 1:
            low = middle
        else:
            high = middle
    return low / 1e6, 180 + math.degrees(cmath.phase(loop_gain(low, rout, capacitance, conductance)))


def without(line):
    """The stand-in with one exact line taken out; the line must be there."""
    if line not in STANDIN:
        raise AssertionError(f"stand-in has no line {line!r}")
    return STANDIN.replace(line, "")


# ===========================================================================
# Supply current off
# ===========================================================================

def off_pin(currents):
    """Off, the pin floats to its own balance of the load and the leakage."""
    gsink = currents.get("gsink", GSINK)
    gsource = currents.get("gsource", GSOURCE)
    return (MID / RLOAD + gsource * VDD) / (1 / RLOAD + gsink + gsource)


def other_current(currents):
    """VDD current of the stand-in off that no probed device carries."""
    return VDD / 2e6 + currents["irest"] + currents.get("gsource", GSOURCE) * (VDD - off_pin(currents))


# Every device off current differs, so a path that loses or repeats a device is off by 1 nA or more
CURRENTS = {"ipair": 25e-9, "iload": 10e-9, "iinv1": 20e-9, "iinv2": 40e-9, "ihold": 3e-9, "iinvy": 5e-9,
            "ifeed": 6e-9, "ilimit": 1e-9, "isbp": 1e-9, "isbpc": 2e-9, "isd": 4e-9, "isap": 8e-9, "isgp": 16e-9,
            "ipu": 12e-9, "irest": 50e-9}
OTHER_CURRENTS = {"ipair": 3e-9, "iload": 7e-9, "iinv1": 0.5e-9, "iinv2": 2e-9, "ihold": 9e-9, "iinvy": 1.5e-9,
                  "ifeed": 30e-9, "ilimit": 0.25e-9, "isbp": 30e-9, "isbpc": 11e-9, "isd": 0, "isap": 1.5e-9,
                  "isgp": 6e-9, "ipu": 90e-9, "irest": 0, "gsource": 20e-9}


def receiver_current(currents):
    return sum(currents[name] for name in ("iload", "iinv1", "iinv2", "ihold", "iinvy", "ifeed"))


def limit_current(currents):
    """The limit's seven devices carry 1, 2, 4 ... 64 times ilimit, so each is told apart."""
    return 127*currents["ilimit"]


def total_current(currents):
    switches = currents["isbp"] + currents["isbpc"] + currents["isd"] + currents["isap"] + currents["isgp"]
    return (currents["ipair"] + limit_current(currents) + receiver_current(currents) + switches + currents["ipu"]
            + other_current(currents))


class SupplyCurrentBenchTest(unittest.TestCase):

    def check_total(self, parameters, currents):
        values = test_benches.run_bench("pd_current", parameters)
        self.assertAlmostEqual(values["idd_na"], 1e9 * total_current(currents), delta=0.5)
        self.assertAlmostEqual(values["en_na"], 0.3 / 30e6 * 1e9, delta=0.01)
        self.assertAlmostEqual(values["loop_mv"], LOOP_MV, delta=0.01)
        self.assertAlmostEqual(values["pd_v"], VDD, delta=1e-3)

    def test_total(self):
        self.check_total([], CURRENTS)

    def test_total_other_parameters(self):
        self.check_total(list(OTHER_CURRENTS.items()), OTHER_CURRENTS)

    def test_missing_bias_fails(self):
        with self.assertRaises(SpiceError):
            test_benches.run_bench("pd_current", standin=without(test_benches.BIAS))


class SupplyPathsBenchTest(unittest.TestCase):

    def check_paths(self, parameters, currents):
        pair = currents["ipair"]
        receiver = receiver_current(currents)
        switches = currents["isbp"] + currents["isbpc"] + currents["isd"] + currents["isap"] + currents["isgp"]
        startup = currents["ipu"]

        values = test_benches.run_bench("pd_paths", parameters)
        self.assertAlmostEqual(values["output_pair_na"], 1e9 * pair, delta=0.1)
        self.assertAlmostEqual(values["limit_na"], 1e9 * limit_current(currents), delta=0.1)
        self.assertAlmostEqual(values["receiver_na"], 1e9 * receiver, delta=0.1)
        self.assertAlmostEqual(values["switches_na"], 1e9 * switches, delta=0.1)
        self.assertAlmostEqual(values["startup_na"], 1e9 * startup, delta=0.1)
        self.assertAlmostEqual(values["other_na"], 1e9 * other_current(currents), delta=0.5)
        self.assertAlmostEqual(values["idd_na"], 1e9 * total_current(currents), delta=0.5)
        self.assertAlmostEqual(values["loop_mv"], LOOP_MV, delta=0.01)
        self.assertAlmostEqual(values["pd_v"], VDD, delta=1e-3)

    def test_each_path(self):
        self.check_paths([], CURRENTS)

    def test_other_parameters(self):
        self.check_paths(list(OTHER_CURRENTS.items()), OTHER_CURRENTS)

    def test_missing_switch_fails(self):
        standin = without("XSD     DSD   DSD   VDD  VDD  sg13_hv_pmos w=1u  l=1u\n")
        with self.assertRaises(SpiceError):
            test_benches.run_bench("pd_paths", standin=standin)

    def test_missing_receiver_fails(self):
        standin = without("XENABLE VDD   VSS   OFF   standin_enable\n")
        with self.assertRaises(SpiceError):
            test_benches.run_bench("pd_paths", standin=standin)


# ===========================================================================
# Output leakage off
# ===========================================================================

class OutputLeakageBenchTest(unittest.TestCase):

    def test_worse_end_high(self):
        # 2 nS to VSS and 1 nS to VDD: 0.2 - 3.2 nA at 0.1 V, 6.4 - 0.1 nA at VDD - 0.1 V
        values = test_benches.run_bench("pd_leakage")
        self.assertAlmostEqual(values["leak_low_na"], 3.0, delta=0.02)
        self.assertAlmostEqual(values["leak_high_na"], 6.3, delta=0.02)
        self.assertEqual(values["leakage_na"], values["leak_high_na"])
        self.assertAlmostEqual(values["loop_mv"], LOOP_MV, delta=0.01)
        self.assertAlmostEqual(values["pd_low_v"], VDD, delta=1e-3)
        self.assertAlmostEqual(values["pd_high_v"], VDD, delta=1e-3)

    def test_worse_end_low(self):
        # 1 nS to VSS and 4 nS to VDD: 12.8 - 0.1 nA at 0.1 V, 3.2 - 0.4 nA at VDD - 0.1 V
        values = test_benches.run_bench("pd_leakage", [("gsink", "1n"), ("gsource", "4n")])
        self.assertAlmostEqual(values["leak_low_na"], 12.7, delta=0.02)
        self.assertAlmostEqual(values["leak_high_na"], 2.8, delta=0.02)
        self.assertEqual(values["leakage_na"], values["leak_low_na"])

    def test_missing_bias_fails(self):
        standin = without(test_benches.BIAS)
        with self.assertRaises(SpiceError):
            test_benches.run_bench("pd_leakage", standin=standin)


# ===========================================================================
# Enable time
# ===========================================================================

class EnableTimeBenchTest(unittest.TestCase):

    def test_known_time(self):
        # Both followers start from mid-supply, 0.66 V from their inputs
        expected = 1e6 * (delay() + settling(HIGH - MID))
        values = test_benches.run_bench("enable_time", SLOW)
        self.assertAlmostEqual(values["time_low_us"], expected, delta=0.02)
        self.assertAlmostEqual(values["time_high_us"], expected, delta=0.02)
        self.assertAlmostEqual(values["loop_mv"], LOOP_MV, delta=0.01)

    def test_worse_follower_each_way(self):
        # The delay grows 20 % per volt of input, then shrinks 20 % per volt
        for dslope, worse in ((0.2, "time_high_us"), (-0.2, "time_low_us")):
            values = test_benches.run_bench("enable_time", [*SLOW, ("dslope", dslope)])
            low = 1e6 * (delay(dslope=dslope, vin=LOW) + settling(MID - LOW))
            high = 1e6 * (delay(dslope=dslope, vin=HIGH) + settling(HIGH - MID))
            self.assertAlmostEqual(values["time_low_us"], low, delta=0.02)
            self.assertAlmostEqual(values["time_high_us"], high, delta=0.02)
            self.assertEqual(values["time_us"], values[worse])

    def test_never_on_reads_the_window(self):
        # The outputs stay at mid-supply, 0.66 V from their inputs
        values = test_benches.run_bench("enable_time", [*SLOW, ("vthreshold", 1.5)])
        self.assertAlmostEqual(values["track_low_mv"], 1000 * (MID - LOW), delta=1)
        self.assertEqual(values["time_low_us"], 40)
        self.assertEqual(values["time_us"], 40)

    def test_never_off_reads_the_window(self):
        # The outputs never leave their inputs for mid-supply
        values = test_benches.run_bench("enable_time", [*SLOW, ("vthreshold", -1)])
        self.assertAlmostEqual(values["off_high_mv"], 1000 * (HIGH - MID), delta=1)
        self.assertEqual(values["time_high_us"], 40)
        self.assertEqual(values["time_us"], 40)

    def test_missing_bias_fails(self):
        standin = without(test_benches.BIAS)
        with self.assertRaises(SpiceError):
            test_benches.run_bench("enable_time", SLOW, standin=standin)


# ===========================================================================
# Handover
# ===========================================================================

class HandoverBenchTest(unittest.TestCase):

    def test_known_time(self):
        # The follower leaving turns off at once and the one taking over starts from mid-supply
        expected = 1e6 * (delay() + settling(HIGH - MID))
        values = test_benches.run_bench("handover", SLOW)
        self.assertAlmostEqual(values["up_us"], expected, delta=0.02)
        self.assertAlmostEqual(values["down_us"], expected, delta=0.02)
        self.assertAlmostEqual(values["loop_a_mv"], LOOP_MV, delta=0.01)
        self.assertAlmostEqual(values["loop_b_mv"], LOOP_MV, delta=0.01)

    def test_worse_edge_each_way(self):
        # B at 0.7 VDD takes over on the first edge, A at 0.3 VDD on the second
        for dslope, worse in ((0.2, "up_us"), (-0.2, "down_us")):
            values = test_benches.run_bench("handover", [*SLOW, ("dslope", dslope)])
            up = 1e6 * (delay(dslope=dslope, vin=HIGH) + settling(HIGH - MID))
            down = 1e6 * (delay(dslope=dslope, vin=LOW) + settling(MID - LOW))
            self.assertAlmostEqual(values["up_us"], up, delta=0.02)
            self.assertAlmostEqual(values["down_us"], down, delta=0.02)
            self.assertEqual(values["time_us"], values[worse])

    def test_never_on_reads_the_window(self):
        # Both followers stay off and the load holds the node at mid-supply
        values = test_benches.run_bench("handover", [*SLOW, ("vthreshold", 1.5)])
        self.assertAlmostEqual(values["track_b_mv"], 1000 * (HIGH - MID), delta=1)
        self.assertEqual(values["up_us"], 30)
        self.assertEqual(values["down_us"], 30)

    def test_never_off_reads_the_window(self):
        # Both followers drive the node at once, so it sits between the inputs
        values = test_benches.run_bench("handover", [*SLOW, ("vthreshold", -1)])
        self.assertGreater(values["track_a_mv"], 10)
        self.assertEqual(values["time_us"], 30)

    def test_missing_bias_fails(self):
        standin = without(test_benches.BIAS)
        with self.assertRaises(SpiceError):
            test_benches.run_bench("handover", SLOW, standin=standin)


# ===========================================================================
# Shared-node stability
# ===========================================================================

class SharedStabilityBenchTest(unittest.TestCase):

    def test_margin_with_twins(self):
        # A 1 kOhm output switch turns the pin capacitances into a pole; each of the two twins adds
        # its own 5 pF and its leakage
        crossing, phase_margin = margin(1e3, CLOAD + 3 * CPIN, 2 * (GSINK + GSOURCE))
        values = test_benches.run_bench("stability_shared", [("rout", "1k")])
        self.assertAlmostEqual(values["loop_ugf_mhz"], crossing, delta=0.05)
        self.assertAlmostEqual(values["pm_deg"], phase_margin, delta=0.3)
        self.assertAlmostEqual(values["loop_mv"], LOOP_MV, delta=0.01)
        self.assertLess(values["twin_mv"], 1e-3)

        alone = test_benches.run_bench("stability", [("rout", "1k")])
        self.assertAlmostEqual(alone["pm_deg"], margin(1e3, CLOAD + CPIN)[1], delta=0.3)
        self.assertGreater(alone["pm_deg"], values["pm_deg"] + 3)

        alone = test_benches.run_bench("stability", [("rout", "1k")])
        self.assertAlmostEqual(alone["pm_deg"], margin(1e3, CLOAD + CPIN)[1], delta=0.3)
        self.assertGreater(alone["pm_deg"], values["pm_deg"] + 3)

    def test_twin_hidden_by_ideal_output(self):
        crossing = 10 * math.sqrt((math.sqrt(5) - 1) / 2)
        values = test_benches.run_bench("stability_shared")
        self.assertAlmostEqual(values["loop_ugf_mhz"], crossing, delta=0.05)
        self.assertAlmostEqual(values["pm_deg"], 90 - math.degrees(math.atan(crossing / 10)), delta=0.3)

    def test_missing_bias_fails(self):
        standin = without(test_benches.BIAS)
        with self.assertRaises(SpiceError):
            test_benches.run_bench("stability_shared", standin=standin)


if __name__ == "__main__":
    unittest.main()
