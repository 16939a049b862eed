# ---------------------------------------------------------------------------
# test_servo.py  Open-loop servo read against a known linear amplifier
# ---------------------------------------------------------------------------
import pathlib
import re
import shutil
import subprocess
import tempfile
import unittest

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


def run_deck(deck):
    """Run one ngspice deck in batch mode and return its printed values by name."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    with tempfile.TemporaryDirectory() as folder:
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=300)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        raise RuntimeError(f"ngspice failed on {deck.name}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return {name: float(value) for name, value in VALUE.findall(done.stdout)}


class ServoTest(unittest.TestCase):

    def test_reads_stand_in_gain(self):
        values = run_deck(CASES / "servo_linear.sp")

        # The stand-in has 100 dB and a pole at 100 Hz, so 0.1 Hz and 1 Hz both read 100 dB
        self.assertAlmostEqual(values["gain_0p1hz_db"], 100.0, delta=0.1)
        self.assertAlmostEqual(values["gain_1hz_db"], 100.0, delta=0.1)
        self.assertAlmostEqual(values["ugf_hz"] / 1e6, 10.0, delta=0.2)


if __name__ == "__main__":
    unittest.main()
