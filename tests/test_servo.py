# ---------------------------------------------------------------------------
# test_servo.py  Open-loop servo read against a known linear amplifier
# ---------------------------------------------------------------------------
import pathlib
import tempfile
import unittest

from tests.ngspice import run

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def run_deck(deck):
    with tempfile.TemporaryDirectory() as folder:
        return run(deck, folder)


class ServoTest(unittest.TestCase):

    def test_reads_stand_in_gain(self):
        values = run_deck(CASES / "servo_linear.sp")

        # The stand-in has 100 dB and a pole at 100 Hz, so 0.1 Hz and 1 Hz both read 100 dB
        self.assertAlmostEqual(values["gain_0p1hz_db"], 100.0, delta=0.1)
        self.assertAlmostEqual(values["gain_1hz_db"], 100.0, delta=0.1)
        self.assertAlmostEqual(values["ugf_hz"] / 1e6, 10.0, delta=0.2)


if __name__ == "__main__":
    unittest.main()
