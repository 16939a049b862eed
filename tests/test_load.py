# ---------------------------------------------------------------------------
# test_load.py  The model judged into 30 pF, on known answers
# ---------------------------------------------------------------------------
import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import extract  # noqa: E402
import load  # noqa: E402

GRID = [index*0.5e-9 for index in range(6001)]


def second_order(level, step, frequency, damping, delay=0.0):
    """Follower step response of natural frequency frequency (Hz) and damping ratio, from 1 us on."""
    omega = 2*math.pi*frequency
    ringing = omega*math.sqrt(1 - damping**2)
    values = []
    for time in GRID:
        elapsed = time - load.STEP_START - delay
        if elapsed <= 0:
            values.append(level)
            continue
        envelope = math.exp(-damping*omega*elapsed)
        share = 1 - envelope*(math.cos(ringing*elapsed) + damping*omega/ringing*math.sin(ringing*elapsed))
        values.append(level + step*share)
    return GRID, values


def write_wave(path, waveform):
    path.write_text("".join(f" {time:.9e}  {value:.9e}\n" for time, value in zip(*waveform)))


def write_response(path, gbw):
    frequencies = [1e3*10**(index/50) for index in range(301)]
    path.write_text("".join(f" {frequency:.9e}  {0.0:.9e}  {-gbw/frequency:.9e}\n" for frequency in frequencies))


class StepTest(unittest.TestCase):

    def test_known_overshoot_and_settling(self):
        # Damping 0.5 overshoots exp(-pi 0.5/sqrt(0.75)) = 16.3 %
        figures = load.step_figures(*second_order(1.65, 0.02, 20e6, 0.5))
        self.assertAlmostEqual(figures["overshoot_pct"], 16.30, delta=0.05)
        # Envelope 20 mV exp(-zeta w t)/sqrt(1 - zeta^2) falls to 0.2 mV near 77 ns
        self.assertGreater(figures["settling_ns"], 55)
        self.assertLess(figures["settling_ns"], 80)

    def test_falling_step(self):
        figures = load.step_figures(*second_order(1.67, -0.02, 20e6, 0.5), size=-0.02)
        self.assertAlmostEqual(figures["overshoot_pct"], 16.30, delta=0.05)

    def test_step_of_the_wrong_size_or_unsettled_fails(self):
        with self.assertRaises(extract.ExtractError):
            load.step_figures(*second_order(1.65, 0.04, 20e6, 0.5))
        with self.assertRaises(extract.ExtractError):
            load.step_figures(*second_order(1.65, 0.02, 1e6, 0.05))

    def test_known_difference(self):
        # Same response 1 mV higher throughout: no difference; 10 % more step: 10 % at the end
        transistor = second_order(1.65, 0.02, 20e6, 0.5)
        shifted = (transistor[0], [value + 1e-3 for value in transistor[1]])
        self.assertAlmostEqual(load.step_difference_pct(transistor, shifted), 0, delta=1e-6)
        larger = second_order(1.65, 0.022, 20e6, 0.5)
        self.assertAlmostEqual(load.step_difference_pct(transistor, larger), 10*1.163, delta=0.1)
        self.assertAlmostEqual(load.step_difference_pct(larger, transistor), 10*1.163, delta=0.1)

    def test_delay_of_half_a_ringing_period_is_large(self):
        transistor = second_order(1.65, 0.02, 20e6, 0.5)
        late = second_order(1.65, 0.02, 20e6, 0.5, delay=1/(2*20e6*math.sqrt(0.75)))
        self.assertGreater(load.step_difference_pct(transistor, late), 50)

    def test_grids_that_differ_fail(self):
        transistor = second_order(1.65, 0.02, 20e6, 0.5)
        with self.assertRaises(extract.ExtractError):
            load.step_difference_pct(transistor, (transistor[0][:-1], transistor[1][:-1]))
        with self.assertRaises(extract.ExtractError):
            load.step_difference_pct(transistor, ([time + 1e-10 for time in transistor[0]], transistor[1]))


class CompareTest(unittest.TestCase):

    def compare(self, model_gbw, model_damping):
        with tempfile.TemporaryDirectory() as transistors, tempfile.TemporaryDirectory() as model:
            transistors, model = Path(transistors), Path(model)
            write_response(transistors / "response_load.txt", 10e6)
            write_response(model / "response_load.txt", model_gbw)
            write_wave(transistors / "step_load.txt", second_order(1.65, 0.02, 20e6, 0.5))
            write_wave(model / "step_load.txt", second_order(1.65, 0.02, 20e6, model_damping))
            return load.compare(transistors, model)

    def test_worse_of_the_two_in_either_order(self):
        figures = self.compare(10.5e6, 0.5)
        self.assertAlmostEqual(figures["ugf_error_pct"], 5, delta=0.01)
        self.assertAlmostEqual(figures["step_difference_pct"], 0, delta=0.01)
        self.assertAlmostEqual(figures["error_pct"], 5, delta=0.01)
        figures = self.compare(10e6, 0.3)
        self.assertAlmostEqual(figures["ugf_error_pct"], 0, delta=0.01)
        self.assertGreater(figures["step_difference_pct"], 10)
        self.assertEqual(figures["error_pct"], figures["step_difference_pct"])
        self.assertGreater(figures["overshoot_model_pct"], figures["overshoot_transistor_pct"])

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as transistors, tempfile.TemporaryDirectory() as model:
            write_response(Path(transistors) / "response_load.txt", 10e6)
            write_response(Path(model) / "response_load.txt", 10e6)
            write_wave(Path(transistors) / "step_load.txt", second_order(1.65, 0.02, 20e6, 0.5))
            with self.assertRaises(extract.ExtractError):
                load.compare(Path(transistors), Path(model))


if __name__ == "__main__":
    unittest.main()
