# ---------------------------------------------------------------------------
# test_extract.py  Fits of the model extraction on known answers
# ---------------------------------------------------------------------------
import cmath
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

MODEL = Path(__file__).resolve().parent.parent / "model"
sys.path.insert(0, str(MODEL))
import extract  # noqa: E402


def open_loop(frequency, gbw, fp2, qp2):
    """Gain of a dominant pole far below frequency, with a pole pair."""
    return gbw/(1j*frequency)*extract.pair_response(frequency, fp2, qp2)


def ugf_of(gbw, fp2, qp2):
    low, high = 1e6, 1e9
    for _ in range(200):
        middle = math.sqrt(low*high)
        low, high = (middle, high) if abs(open_loop(middle, gbw, fp2, qp2)) > 1 else (low, middle)
    return math.sqrt(low*high)


class PairTest(unittest.TestCase):

    def recover(self, gbw, fp2, qp2):
        ugf = ugf_of(gbw, fp2, qp2)
        phase = math.degrees(cmath.phase(open_loop(ugf, gbw, fp2, qp2)))
        reading = abs(open_loop(extract.GM_FREQUENCY, gbw, fp2, qp2))*extract.GM_FREQUENCY
        return extract.pair_from_response(ugf, phase, reading), reading

    def test_peaking_pair(self):
        (fp2, qp2), reading = self.recover(15e6, 40e6, 1.6)
        self.assertAlmostEqual(fp2/40e6, 1, delta=0.005)
        self.assertAlmostEqual(qp2/1.6, 1, delta=0.005)
        self.assertAlmostEqual(extract.gbw_parameter(reading, fp2, qp2)/15e6, 1, delta=0.005)

    def test_damped_pair(self):
        (fp2, qp2), _ = self.recover(10e6, 80e6, 0.4)
        self.assertAlmostEqual(fp2/80e6, 1, delta=0.005)
        self.assertAlmostEqual(qp2/0.4, 1, delta=0.005)

    def test_phase_lead_has_no_pair(self):
        self.assertIsNone(extract.pair_from_response(50e6, -80.0, 15e6))

    def test_falling_gain_beyond_any_pair(self):
        # |A| f falls to half at 10 degrees of excess phase
        self.assertIsNone(extract.pair_from_response(10e6, -100.0, 20e6))

    def test_garbled_input_fails(self):
        with self.assertRaises(extract.ExtractError):
            extract.pair_from_response(15e6, float("nan"), 14e6)
        with self.assertRaises(extract.ExtractError):
            extract.pair_from_response(0.5e6, -100.0, 14e6)


class LimitTest(unittest.TestCase):

    MIDDLE = 1.65

    def side(self, sign, gap, knee):
        distances = [sign*(self.MIDDLE - rail_gap) for rail_gap in extract.RAIL_GAPS]
        gains = [extract.relative_gain_db(distance, gap, knee, self.MIDDLE) for distance in distances]
        return distances, gains

    def test_known_sides(self):
        for sign, gap, knee in ((-1, 0.03, 4.0), (1, 0.012, 9.0)):
            fitted_gap, fitted_knee = extract.fit_limit(*self.side(sign, gap, knee), self.MIDDLE)
            self.assertAlmostEqual(fitted_gap/gap, 1, delta=0.05)
            self.assertAlmostEqual(fitted_knee/knee, 1, delta=0.05)

    def test_gain_falls_toward_the_rail(self):
        near = extract.relative_gain_db(1.6, 0.03, 4.0, self.MIDDLE)
        far = extract.relative_gain_db(1.0, 0.03, 4.0, self.MIDDLE)
        self.assertLess(near, far)
        self.assertLess(far, 0)

    def test_garbled_levels_fail(self):
        with self.assertRaises(extract.ExtractError):
            extract.fit_limit([1.0], [-1.0], self.MIDDLE)
        with self.assertRaises(extract.ExtractError):
            extract.fit_limit([1.0, float("nan")], [-1.0, -2.0], self.MIDDLE)
        with self.assertRaises(extract.ExtractError):
            extract.fit_limit([1.0, 1.7], [-1.0, -2.0], self.MIDDLE)


class DistortionTest(unittest.TestCase):

    def wave(self, second, third, per_period=1000, periods=4):
        frequency = extract.THD_FREQUENCY
        times = [index/per_period/frequency for index in range(per_period*periods + 1)]
        values = [1.65 + 1.3*math.sin(2*math.pi*frequency*time)
                  + 1.3*second*math.sin(4*math.pi*frequency*time)
                  + 1.3*third*math.sin(6*math.pi*frequency*time + 0.3) for time in times]
        return times, values

    def test_known_harmonics(self):
        expected = 20*math.log10(math.hypot(0.005, 0.01))
        self.assertAlmostEqual(extract.thd_dbc(*self.wave(0.005, 0.01), extract.THD_FREQUENCY), expected, delta=0.1)

    def test_pure_sine(self):
        self.assertLess(extract.thd_dbc(*self.wave(0, 0), extract.THD_FREQUENCY), -100)

    def test_short_or_uneven_waveform_fails(self):
        times, values = self.wave(0, 0.01, periods=1)
        with self.assertRaises(extract.ExtractError):
            extract.thd_dbc(times, values, extract.THD_FREQUENCY)
        times, values = self.wave(0, 0.01)
        times = [time*1.0004 for time in times]
        with self.assertRaises(extract.ExtractError):
            extract.thd_dbc(times, values, extract.THD_FREQUENCY)
        times, values = self.wave(0, 0.01)
        times[100] += 0.3*(times[1] - times[0])
        with self.assertRaises(extract.ExtractError):
            extract.thd_dbc(times, values, extract.THD_FREQUENCY)
        times, values = self.wave(0, 0.01)
        values[7] = float("nan")
        with self.assertRaises(extract.ExtractError):
            extract.thd_dbc(times, values, extract.THD_FREQUENCY)

    def test_garbled_waveform_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "follower.txt"
            with self.assertRaises(extract.ExtractError):
                extract.read_waveform(path)
            path.write_text(" 0.0  1.65\n 1e-7  x\n")
            with self.assertRaises(extract.ExtractError):
                extract.read_waveform(path)


class SimulationTest(unittest.TestCase):

    def test_missing_figure_fails(self):
        with self.assertRaises(extract.ExtractError):
            extract.need({"gain_db": 100.0}, "gain_db", "ugf_hz")
        with self.assertRaises(extract.ExtractError):
            extract.need({"gain_db": float("nan")}, "gain_db")

    def test_failed_simulation_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(extract.ExtractError):
                extract.simulate(Path(folder), "broken", "* broken\nR1 a 0 1k\nXU a b nosuchcell\n.op\n.end\n")

    def test_bench_without_netlist_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            environment = {"SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": ""}
            with mock.patch.dict(os.environ, environment), mock.patch.object(extract, "spiceinit"):
                self.assertEqual(extract.main(["--folder", folder, "--vdd", "3.3"]), 1)


if __name__ == "__main__":
    unittest.main()
