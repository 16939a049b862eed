# ---------------------------------------------------------------------------
# test_characteristics.py  Further characteristics from known bench logs
# ---------------------------------------------------------------------------
import contextlib
import io
import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import characteristics  # noqa: E402
from characteristics import CharacteristicsError  # noqa: E402

KNOWN = Path(__file__).resolve().parent / "cases" / "caps_known.spice"

CONFIG = """\
[[corner]]
name = "tt"
vdd  = 3.3
[[corner]]
name = "ss_cold"
vdd  = 3.0
[[corner]]
name = "ss_hot"
vdd  = 3.0
[[corner]]
name = "ff_hot"
vdd  = 3.6
"""

# Printed figures at tt, as ngspice writes them: measures in columns, prints after one space
PRINTED = {
    "step": {"slew_rise_v_per_us": 6.48, "slew_fall_v_per_us": 7.19, "settling_ns": 199.0},
    "swing": {"low_v": 8.9e-3, "high_gap_v": 7.9e-3},
    "input_range": {"out_bottom_v": 8.5e-3, "top_gap_v": 7.3e-3, "cm_low_v": -1.1e-3, "cm_high_v": 3.3021,
                    "reversal_low_mv": 3e-12, "reversal_high_mv": 4e-8},
    "rejection": {"cmrr_100hz_db": 86.9, "cmrr_1mhz_db": 59.3, "psrr_100hz_db": 93.6, "psrr_1mhz_db": 28.85},
}


def write_log(folder, figures):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    for index, (name, value) in enumerate(figures.items()):
        lines.append(f"{name:<20}=  {value:e}" if index % 2 else f"{name} = {value:.10e}")
    lines.append("loop_mv             =  8.324112e+01 from=  1.000000e-06 to=  2.000054e-06")
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    (folder / "cells.spice").write_text("* The cells of bench\n* rropamp_input, extracted by Magic\n")


def build_tree(root, changes=None):
    """A build folder of the four benches at the four corners, tt as PRINTED and the rest shifted."""
    root = Path(root)
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "rropamp.toml").write_text(CONFIG)
    for bench, figures in PRINTED.items():
        for corner in characteristics.CORNERS:
            values = dict(figures)
            if corner == "ff_hot" and bench == "input_range":
                values["cm_high_v"] = 3.6 - 0.8e-3
                values["cm_low_v"] = 2.3e-3
            elif corner != "tt" and bench == "input_range":
                values["cm_high_v"] = 3.0021
            values.update((changes or {}).get((bench, corner), {}))
            write_log(root / "build" / "signoff" / f"rropamp.sim.{bench}" / "spec" / bench / corner, values)
    report = root / "build" / "signoff" / "rropamp_input" / "report.json"
    report.parent.mkdir(parents=True)
    report.write_text(json.dumps({"verdict": "PASS", "figures": {"rropamp_input.area_um2": 14321.6}}))
    overlap = root / "build" / "overlap" / "overlap.txt"
    overlap.parent.mkdir(parents=True)
    overlap.write_text("run           2026-12-25 06:00 UTC\ncorner        tt\nminimum_vdd_v 1.725\n")
    netlist = root / "build" / "signoff" / "rropamp_input" / "netlists" / "rropamp_input.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* rropamp_input, extracted by Magic\n" + KNOWN.read_text())
    return root


def run(root):
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()) as errors:
        code = characteristics.main(["--root", str(root), "--config", "signoff/rropamp.toml"])
    return code, errors.getvalue()


def row(text, parameter, conditions=""):
    lines = [line for line in text.splitlines() if line.startswith(parameter) and conditions in line]
    if len(lines) != 1:
        raise AssertionError(f"{len(lines)} lines for {parameter} {conditions}")
    return lines[0].split()


class KnownRuns(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = build_tree(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def read(self):
        (self.root / "doc").mkdir(exist_ok=True)
        code, errors = run(self.root)
        self.assertEqual(code, 0, errors)
        self.matched = (self.root / "doc" / "matched_nets.rst").read_text()
        return ((self.root / "doc" / "characteristics.rst").read_text(),
                (self.root / "doc" / "figures.rst").read_text())

    def test_scaling_and_sign(self):
        table, figures = self.read()
        # V to mV, and the top of the range against each corner's own supply
        self.assertEqual(row(table, "Output swing, low")[-5:], ["8.9", "8.9", "8.9", "8.9", "mV"])
        self.assertEqual(row(table, "Highest input followed")[-5:], ["2.1", "2.1", "2.1", "-0.8", "mV"])
        self.assertEqual(row(table, "Lowest input followed")[-5:], ["-1.1", "-1.1", "-1.1", "2.3", "mV"])
        self.assertEqual(row(table, "CMRR", "1 MHz")[-5:], ["59.3", "59.3", "59.3", "59.3", "dB"])
        self.assertEqual(row(table, "PSRR from VDD", "100 Hz")[-5:], ["93.6", "93.6", "93.6", "93.6", "dB"])
        self.assertIn("(input stage extracted)", table)
        self.assertIn(".. |input_area| replace:: 14,322 um2", figures)
        self.assertIn("which ended SIGNOFF PASS", figures)
        self.assertIn(".. |overlap_supply| replace:: 1.725 V", figures)
        self.assertIn("of 2026-12-25 06:00 UTC at tt", figures)

    def test_matched_nets(self):
        self.read()
        self.assertRegex(self.matched, r"\nINP/INN\s+16\.00\s+13\.00\s+1\.231\n")
        self.assertRegex(self.matched, r"\nPFOLD1/PFOLD2\s+30\.00\s+50\.00\s+0\.600\n")
        self.assertRegex(self.matched, r"\nNFOLD1/NFOLD2\s+40\.00\s+40\.00\s+1\.000\n")

    def test_worst_range_either_way(self):
        table, _ = self.read()
        self.assertIn("from 2.3 mV above VSS to 0.8 mV below VDD", table)
        self.assertIn("within 8.9 mV of each rail", table)

        # The same spread with the corners swapped
        self.folder.cleanup()
        self.folder = tempfile.TemporaryDirectory()
        self.root = build_tree(self.folder.name, {
            ("input_range", "tt"): {"cm_low_v": 2.3e-3, "cm_high_v": 3.3 - 0.8e-3},
            ("input_range", "ff_hot"): {"cm_low_v": -1.1e-3, "cm_high_v": 3.6021},
            ("swing", "ss_cold"): {"high_gap_v": 12.2e-3},
        })
        table, _ = self.read()
        self.assertIn("from 2.3 mV above VSS to 0.8 mV below VDD", table)
        self.assertIn("within 12.2 mV of each rail", table)

    def test_schematic_run_is_named(self):
        cells = self.root / "build" / "signoff" / "rropamp.sim.swing" / "spec" / "swing" / "ss_hot" / "cells.spice"
        cells.write_text("* The cells of bench swing\n")
        table, _ = self.read()
        self.assertIn("swing", table)
        self.assertIn("input stage extracted and input stage schematic", table)


class BrokenRuns(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = build_tree(self.folder.name)
        (self.root / "doc").mkdir()
        self.log = self.root / "build" / "signoff" / "rropamp.sim.step" / "spec" / "step" / "ss_hot" / "run.log"

    def tearDown(self):
        self.folder.cleanup()

    def fails(self, words):
        code, errors = run(self.root)
        self.assertEqual(code, 1)
        self.assertIn(words, errors)
        self.assertFalse((self.root / "doc" / "characteristics.rst").exists())

    def test_missing_log(self):
        self.log.unlink()
        self.fails("run.log is missing")

    def test_missing_figure(self):
        self.log.write_text(self.log.read_text().replace("settling_ns", "settled_ns"))
        self.fails("no settling_ns")

    def test_garbled_value(self):
        self.log.write_text(self.log.read_text().replace("settling_ns = 1.99", "settling_ns = x1.99"))
        self.fails("is not a number")

    def test_value_printed_twice(self):
        self.log.write_text(self.log.read_text() + "settling_ns = 2.5e2\n")
        self.fails("printed twice")

    def test_missing_report(self):
        (self.root / "build" / "signoff" / "rropamp_input" / "report.json").unlink()
        self.fails("report.json is missing")

    def test_report_without_area(self):
        report = self.root / "build" / "signoff" / "rropamp_input" / "report.json"
        report.write_text(json.dumps({"verdict": "PASS", "figures": {"rropamp_input.wiring_fF": 1120}}))
        self.fails("no figure rropamp_input.area_um2")

    def test_missing_overlap(self):
        (self.root / "build" / "overlap" / "overlap.txt").write_text("run 2026-12-25 06:00 UTC\n")
        self.fails("no run or no minimum_vdd_v")

    def test_schematic_netlist(self):
        netlist = self.root / "build" / "signoff" / "rropamp_input" / "netlists" / "rropamp_input.spice"
        netlist.write_text(KNOWN.read_text())
        self.fails("is not an extracted netlist")

    def test_garbled_netlist(self):
        netlist = self.root / "build" / "signoff" / "rropamp_input" / "netlists" / "rropamp_input.spice"
        netlist.write_text(netlist.read_text().replace("Cw4 PFOLD1 VSS 20e-15", "Cw4 PFOLD1 VSS twenty"))
        self.fails("rropamp_input.spice:")

    def test_missing_supply(self):
        config = self.root / "signoff" / "rropamp.toml"
        config.write_text(CONFIG.replace('vdd  = 3.6\n', ''))
        self.fails("no supply for corner ff_hot")


if __name__ == "__main__":
    unittest.main()
