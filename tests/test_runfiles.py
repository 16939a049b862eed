# ---------------------------------------------------------------------------
# test_runfiles.py  Configurations and run values read from known files
# ---------------------------------------------------------------------------
import os
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import runfiles  # noqa: E402
from runfiles import RunFileError, Value  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


class RunFilesTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    # Time stamps
    def test_written_known(self):
        path = self.root / "values.csv"
        path.write_text(HEADER)
        os.utime(path, (1798178700, 1798178700))
        self.assertEqual(runfiles.written(path), "2026-12-25 06:05 UTC")

    def test_written_missing_fails(self):
        with self.assertRaises(OSError):
            runfiles.written(self.root / "values.csv")

    # values.csv
    def test_values_known(self):
        path = self.root / "values.csv"
        path.write_text(HEADER + "dc_gain,ss_3v6_cold cm_side=-1,83.9,dB,layout\n"
                        "dc_gain,tt cm_side=0,101.2,dB,layout\n"
                        "swing_low,ss_3v6_cold,-0.0125,V,schematic\n")
        values = runfiles.read_values(path)
        self.assertEqual(values["dc_gain"], [Value(83.9, "ss_3v6_cold cm_side=-1", "dB", "layout"),
                                             Value(101.2, "tt cm_side=0", "dB", "layout")])
        self.assertEqual(values["swing_low"], [Value(-0.0125, "ss_3v6_cold", "V", "schematic")])
        self.assertEqual(values["dc_gain"][1].corner, "tt")

    def test_columns_in_another_order(self):
        path = self.root / "values.csv"
        path.write_text("netlist,unit,value,where,row\nlayout,dB,-83.9,ff_hot,dc_gain\n")
        self.assertEqual(runfiles.read_values(path), {"dc_gain": [Value(-83.9, "ff_hot", "dB", "layout")]})

    def test_values_missing_or_garbled_fail(self):
        path = self.root / "values.csv"
        with self.assertRaises(RunFileError):
            runfiles.read_values(path)
        for text in ("", "row,value\n", HEADER + "dc_gain,ss_3v6_cold,n/a,dB,schematic\n",
                     HEADER + "dc_gain,ss_3v6_cold,nan,dB,schematic\n", HEADER + "dc_gain,83.9\n",
                     HEADER + "dc_gain,ss_3v6_cold,,dB,schematic\n", HEADER + ",tt,1,dB,layout\n"):
            path.write_text(text)
            with self.assertRaises(RunFileError, msg=text):
                runfiles.read_values(path)

    # Configurations
    def test_include_joins_lists(self):
        (self.root / "limits.toml").write_text('kind = "analog"\n[[spec]]\nname = "dc_gain"\n')
        (self.root / "top.toml").write_text('include = "limits.toml"\nname = "top"\n'
                                            '[[spec]]\nname = "startup_loop"\n')
        config = runfiles.read_config("top.toml", self.root)
        self.assertEqual([spec["name"] for spec in config["spec"]], ["dc_gain", "startup_loop"])
        self.assertEqual((config["kind"], config["name"]), ("analog", "top"))
        self.assertNotIn("include", config)

    def test_config_missing_or_garbled_fails(self):
        with self.assertRaises(RunFileError):
            runfiles.read_config("none.toml", self.root)
        (self.root / "top.toml").write_text('include = "none.toml"\n')
        with self.assertRaises(RunFileError):
            runfiles.read_config("top.toml", self.root)
        (self.root / "bad.toml").write_text('name = \n')
        with self.assertRaises(RunFileError):
            runfiles.read_config("bad.toml", self.root)

    # Limits and the worst value
    def test_bars_and_margin_known(self):
        self.assertEqual(runfiles.bars(minimum=75), "min 75")
        self.assertEqual(runfiles.bars(1, 2.5), "min 1, max 2.5")
        self.assertEqual(runfiles.margin(83.9, minimum=75), 83.9 - 75)
        self.assertEqual(runfiles.margin(15.0, maximum=20), 5.0)
        self.assertEqual(runfiles.margin(25.0, maximum=20), -5.0)
        self.assertEqual(runfiles.margin(1.2, 1, 2), 1.2 - 1)
        self.assertEqual(runfiles.margin(3.0), 0)

    def test_worst_in_both_orders(self):
        gain = [Value(96.2, "tt"), Value(83.9, "ff_hot")]
        noise = [Value(12.5, "tt"), Value(15.0, "ss_hot")]
        tiny = [Value(3.3e-25, "tt"), Value(1.4e-23, "ff_hot")]
        for values, bar, expected in ((gain, {"minimum": 75}, "ff_hot"), (noise, {"maximum": 20}, "ss_hot"),
                                      (tiny, {"maximum": 1}, "ff_hot")):
            for order in (values, values[::-1]):
                self.assertEqual(runfiles.worst(order, **bar).where, expected, msg=(order, bar))
        self.assertIsNone(runfiles.worst([], maximum=1))

    def test_last_line(self):
        self.assertEqual(runfiles.last_line("one\n two \n\n"), "two")
        self.assertEqual(runfiles.last_line("x" * 300), "x" * 200)
        self.assertEqual(runfiles.last_line(" \n"), "no output")

    # Tables
    def test_table_known(self):
        lines = runfiles.table(("Row", "Worst"), [("dc_gain", "83.9"), ("gm_flat", "4.2")])
        self.assertEqual(lines, ["=======  =====", "Row      Worst", "=======  =====",
                                 "dc_gain  83.9", "gm_flat  4.2", "=======  ====="])

    # Views
    def test_extraction_names_the_extracted_blocks(self):
        header = lambda *blocks: "".join(f"* {block}, extracted by Magic\n.subckt {block}\n" for block in blocks)
        every = list(runfiles.BLOCKS)
        self.assertEqual(runfiles.extraction(header(*every)), "every block extracted")
        self.assertEqual(runfiles.extraction(header("rropamp_input")), "input stage extracted")
        self.assertEqual(runfiles.extraction(header("rropamp_output", "rropamp_bias")),
                         "bias, output stage extracted")
        self.assertEqual(runfiles.extraction(".subckt rropamp_input\n"), "schematic of every block")
        self.assertEqual(runfiles.extraction(header(*every[1:])),
                         "bias, input stage, summing stage, class-AB control, output stage extracted")


if __name__ == "__main__":
    unittest.main()
