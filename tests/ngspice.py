# ---------------------------------------------------------------------------
# ngspice.py  Batch ngspice run that returns printed values
# ---------------------------------------------------------------------------
import os
import re
import shutil
import subprocess

VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:e[-+]?\d+)?)", re.M | re.I)
FAILED = re.compile(r"(?im)^\s*error\b|failed!|timestep too small|simulation\(s\) aborted")


class SpiceError(Exception):
    pass


def run(deck, folder, environment=None, timeout=600):
    """Run a deck in batch mode in folder; its 'name = value' lines by name. Any error or failed measure raises."""
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not installed")
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                          timeout=timeout, env=dict(os.environ, **(environment or {})))
    text = done.stdout + done.stderr
    if done.returncode != 0 or FAILED.search(text):
        raise SpiceError(f"ngspice failed on {deck}:\n{text[-3000:]}")
    return {name: float(value) for name, value in VALUE.findall(done.stdout)}
