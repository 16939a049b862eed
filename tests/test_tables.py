# ---------------------------------------------------------------------------
# test_tables.py  Datasheet tables from known sign-off values
# ---------------------------------------------------------------------------
import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import tables  # noqa: E402
from tables import Row, TableError  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
NOISE  = Row("input_noise", "noise.vn_1mhz_nv", "nV/rtHz", maximum=20)
GAIN   = Row("dc_gain", "openloop.gain_db", "dB", minimum=75)

LIMITS = """\
kind = "analog"
[[spec]]
name   = "dc_gain"
figure = "openloop.gain_db"
min    = 75
unit   = "dB"
about  = "open loop"

[[spec]]
name   = "input_noise"
figure = "noise.vn_1mhz_nv"
max    = 20
unit   = "nV/rtHz"

[[spec]]
name    = "thd_model"
figure  = "model.thd_dbc"
max     = -60
unit    = "dBc"
stretch = true
"""

CONFIG = """\
include = "signoff/amp.limits.toml"
[[spec]]
name      = "offset_sigma"
figure    = "offset.vos_mv"
max       = 3
unit      = "mV"
samples   = 30
statistic = "sigma"
"""

INPUT_LIMITS = """\
[[spec]]
name   = "input_gm_flat"
figure = "input_gm.deviation_pct"
max    = 20
unit   = "%"
"""

GAIN_LINES = [
    "dc_gain,tt cm_side=-1,96.18,dB,schematic",
    "dc_gain,ff_hot cm_side=-1,83.88,dB,schematic",
    "dc_gain,tt cm_side=0,101.2,dB,schematic",
    "dc_gain,ss_cold cm_side=1,107.9,dB,schematic",
]
NOISE_LINES = [
    "input_noise,tt cm_side=0,12.16,nV/rtHz,schematic",
    "input_noise,ss_hot cm_side=0,15.04,nV/rtHz,schematic",
    "input_noise,tt cm_side=-1,12.51,nV/rtHz,schematic",
    "input_noise,ss_cold cm_side=1,10.77,nV/rtHz,schematic",
]
OFFSET_LINES = [
    'offset_sigma,"tt cm_side=-1, sigma of 30 samples",0.932,mV,schematic',
    'offset_sigma,"tt cm_side=1, sigma of 30 samples",0.946,mV,schematic',
]


class TablesTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "signoff").mkdir()
        (self.root / "signoff" / "amp.limits.toml").write_text(LIMITS)
        (self.root / "signoff" / "amp.toml").write_text(CONFIG)
        (self.root / "signoff" / "input.limits.toml").write_text(INPUT_LIMITS)
        for run in ("run", "input_run"):
            (self.root / run / "spec").mkdir(parents=True)
        for number, corner in enumerate(tables.CORNERS):
            self.card(corner, f"gbw10={14.4e6 + number*1e6:g} fp2=4.28e7 gap_low=0.0345 idd_off=9.4e-9 "
                              "en_delay=3.1e-7")

    def card(self, corner, changed=""):
        folder = self.root / "run" / "spec" / "model" / corner
        folder.mkdir(parents=True, exist_ok=True)
        values = {name: "1" for name, _, _ in tables.MODEL_PARAMETERS}
        values.update(word.split("=") for word in changed.split())
        pairs = " ".join(f"{name}={value}" for name, value in values.items())
        (folder / "rropamp_fit.spice").write_text(f".model rropamp_fit rropamp {pairs}\n")
        printed = {name: "1" for name, _, _ in tables.AGREEMENT}
        printed.update(gbw00="1e7", ugf_transistor_mhz="16.27", ugf_model_mhz="16.26", ugf_error_pct="0.07",
                       thd_dbc="-102.1")
        (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in printed.items()))

    def tearDown(self):
        self.folder.cleanup()

    def write(self, lines, run="run", header=HEADER):
        path = self.root / run / "spec" / "values.csv"
        path.write_text(header + "\n".join(lines) + "\n")
        return path

    def summary(self, rows, lines):
        values = tables.read_values(self.write(lines))
        return {entry.row.name: entry for entry in tables.summarize(rows, values, "values.csv")}

    def main(self):
        out, err = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            code = tables.main(["--root", str(self.root), "--config", "signoff/amp.toml", "--run", "run",
                                "--block", "signoff/input.limits.toml", "input_run",
                                "--out", "tables.rst", "--parameters", "parameters.rst"])
        return code, out.getvalue() + err.getvalue()

    # Worst and typical
    def test_max_row_worst_is_highest_in_both_orders(self):
        for lines in (NOISE_LINES, NOISE_LINES[::-1]):
            entry = self.summary([NOISE], lines)["input_noise"]
            self.assertEqual((entry.worst.value, entry.worst.where), (15.04, "ss_hot cm_side=0"))
            self.assertEqual((entry.typical.value, entry.typical.where), (12.51, "tt cm_side=-1"))

    def test_min_row_worst_is_lowest_in_both_orders(self):
        for lines in (GAIN_LINES, GAIN_LINES[::-1]):
            entry = self.summary([GAIN], lines)["dc_gain"]
            self.assertEqual((entry.worst.value, entry.worst.where), (83.88, "ff_hot cm_side=-1"))
            self.assertEqual((entry.typical.value, entry.typical.where), (96.18, "tt cm_side=-1"))

    def test_tiny_values_below_a_maximum_in_both_orders(self):
        branch = Row("startup_branch", "startup.branch_share_pct", "%", maximum=1)
        lines = ["startup_branch,tt temp=-40,3.3e-25,%,schematic", "startup_branch,ff_hot temp=-40,1.4e-23,%,schematic"]
        for order in (lines, lines[::-1]):
            entry = self.summary([branch], order)["startup_branch"]
            self.assertEqual((entry.worst.value, entry.worst.where), (1.4e-23, "ff_hot temp=-40"))

    def test_quoted_where_counts_as_typical(self):
        sigma = Row("offset_sigma", "offset.vos_mv", "mV", maximum=3)
        entry = self.summary([sigma], OFFSET_LINES)["offset_sigma"]
        self.assertEqual(entry.typical.value, 0.946)
        self.assertEqual(entry.worst.where, "tt cm_side=1, sigma of 30 samples")

    def test_row_without_values_is_not_measured(self):
        entry = self.summary([GAIN, NOISE], GAIN_LINES)["input_noise"]
        self.assertIsNone(entry.worst)
        self.assertIsNone(entry.typical)
        self.assertEqual(tables.number(entry.worst), "not measured")

    # Whole document
    def test_document_known(self):
        self.write(GAIN_LINES + NOISE_LINES[::-1] + OFFSET_LINES)
        self.write(["input_gm_flat,tt,3.43,%,layout", "input_gm_flat,ss_hot,4.15,%,layout"], run="input_run")
        code, said = self.main()
        self.assertEqual(code, 0, said)
        text = (self.root / "tables.rst").read_text()
        first = text.splitlines()[0]
        self.assertTrue(first.startswith(".. Generated by doc/tables.py from run (values of "), first)
        self.assertIn("input_run", first)
        lines = {}
        for line in text.splitlines():
            if line[:1].isalpha():
                lines.setdefault(line.split()[0], line.split())
        self.assertEqual(lines["dc_gain"][:7], ["dc_gain", "min", "75", "96.18", "83.88", "dB", "ff_hot"])
        self.assertEqual(lines["input_noise"][:7], ["input_noise", "max", "20", "12.51", "15.04", "nV/rtHz", "ss_hot"])
        self.assertEqual(lines["input_gm_flat"][3:8], ["3.43", "4.15", "%", "ss_hot", "extracted"])
        self.assertEqual(lines["thd_model"][1:7], ["max", "-60", "not", "measured", "not", "measured"])

    def test_source_follows_the_input_stage_netlist(self):
        self.write(GAIN_LINES)
        code, said = self.main()
        self.assertEqual(code, 0, said)
        line = [line for line in (self.root / "tables.rst").read_text().splitlines() if line.startswith("dc_gain")][0]
        self.assertTrue(line.endswith("schematic"), line)
        netlists = self.root / "run" / "netlists"
        netlists.mkdir()
        (netlists / "rropamp_input.spice").write_text("* rropamp_input, extracted by Magic\n.subckt rropamp_input\n")
        code, said = self.main()
        self.assertEqual(code, 0, said)
        line = [line for line in (self.root / "tables.rst").read_text().splitlines() if line.startswith("dc_gain")][0]
        self.assertTrue(line.endswith("input stage extracted"), line)

    def write_benches(self, **decks):
        """Write the amplifier's configuration with a bench of each name on the given deck."""
        benches = "".join(f'[[bench]]\nname = "{name}"\ndeck = "{deck}"\n' for name, deck in decks.items())
        (self.root / "signoff" / "amp.toml").write_text(CONFIG + benches)

    def sources_of_two_benches(self, decks):
        """Write the given bench files, run the noise and gain benches with the input stage extracted,
        and return the table line of each row by its name."""
        (self.root / "benches").mkdir()
        for name, text in decks.items():
            (self.root / "benches" / name).write_text(text)
        self.write_benches(noise="benches/noise.sp", openloop="benches/openloop.sp")
        netlists = self.root / "run" / "netlists"
        netlists.mkdir()
        (netlists / "rropamp_input.spice").write_text("* rropamp_input, extracted by Magic\n.subckt rropamp_input\n")
        self.write(GAIN_LINES + NOISE_LINES)
        code, said = self.main()
        self.assertEqual(code, 0, said)
        lines = {}
        for line in (self.root / "tables.rst").read_text().splitlines():
            if line[:1].isalpha():
                lines.setdefault(line.split()[0], line)
        return lines

    def test_bench_without_amplifier_is_schematic(self):
        # The noise bench here holds only a receiver, the gain bench the whole amplifier
        lines = self.sources_of_two_benches({
            "noise.sp":    "* receiver alone\nXRX VDD 0 EN PD PDN rropamp_enable\n",
            "openloop.sp": "* amplifier\nXDUT VDD 0 INP INN OUT EN rropamp\n"})
        self.assertTrue(lines["input_noise"].endswith(" schematic"), lines["input_noise"])
        self.assertTrue(lines["dc_gain"].endswith("input stage extracted"), lines["dc_gain"])

    def test_amplifier_in_an_included_fixture_is_extracted(self):
        # The gain bench reaches the amplifier only through its fixture, as the open-loop benches do;
        # the fixture includes itself, which must not loop
        lines = self.sources_of_two_benches({
            "openloop.sp":    "* gain\n.include fixture.spice\n",
            "fixture.spice":  "* fixture\n.include fixture.spice\nXDUT VDD 0 INP INN OUT EN rropamp\n",
            "noise.sp":       "* receiver\n.include receiver.spice\n",
            "receiver.spice": "XRX VDD 0 EN PD PDN rropamp_enable\n"})
        self.assertTrue(lines["dc_gain"].endswith("input stage extracted"), lines["dc_gain"])
        self.assertTrue(lines["input_noise"].endswith(" schematic"), lines["input_noise"])

    def test_missing_included_fixture_fails(self):
        (self.root / "benches").mkdir()
        (self.root / "benches" / "noise.sp").write_text("* noise\n.include gone.spice\n")
        self.write_benches(noise="benches/noise.sp")
        self.write(GAIN_LINES)
        with self.assertRaises(OSError):
            self.main()

    def test_missing_deck_fails(self):
        self.write_benches(noise="benches/none.sp")
        self.write(GAIN_LINES)
        with self.assertRaises(OSError):
            self.main()

    def test_model_parameters_in_units(self):
        self.write(GAIN_LINES)
        code, said = self.main()
        self.assertEqual(code, 0, said)
        lines = {line.split()[0]: line.split() for line in (self.root / "parameters.rst").read_text().splitlines()
                 if line[:1].isalpha()}
        self.assertEqual(lines["gbw10"], ["gbw10", "MHz", "14.4", "15.4", "16.4", "17.4"])
        self.assertEqual(lines["fp2"], ["fp2", "MHz", "42.8", "42.8", "42.8", "42.8"])
        self.assertEqual(lines["gap_low"][:3], ["gap_low", "mV", "34.5"])
        text = (self.root / "parameters.rst").read_text().splitlines()
        error = next(line for line in text if line.startswith("UGF error ") and "rail" not in line)
        self.assertEqual(error.split()[-4:], ["0.07"] * 4)
        self.assertEqual(lines["idd_off"], ["idd_off", "nA", "9.4", "9.4", "9.4", "9.4"])
        self.assertEqual(lines["en_delay"], ["en_delay", "us", "0.31", "0.31", "0.31", "0.31"])
        thd = next(line for line in text if line.startswith("model THD+N"))
        self.assertEqual(thd.split()[-5:], ["dBc", "-102.1", "-102.1", "-102.1", "-102.1"])

    def test_missing_or_garbled_model_card_fails(self):
        self.write(GAIN_LINES)
        self.card("ss_hot", "fp2=fast")
        code, said = self.main()
        self.assertEqual(code, 1)
        self.assertIn("'fp2=fast' is not a number", said)
        (self.root / "run" / "spec" / "model" / "ss_hot" / "rropamp_fit.spice").unlink()
        code, said = self.main()
        self.assertEqual(code, 1)
        self.assertIn("is missing", said)
        self.card("ss_hot")
        (self.root / "run" / "spec" / "model" / "ss_hot" / "command.log").write_text("ugf_model_mhz = 16.26\n")
        code, said = self.main()
        self.assertEqual(code, 1)
        self.assertIn("no ugf_transistor_mhz", said)

    def test_missing_input_run_is_not_measured(self):
        self.write(GAIN_LINES)
        code, said = self.main()
        self.assertEqual(code, 0, said)
        self.assertIn("input_run/spec/values.csv is missing", said)
        line = [line for line in (self.root / "tables.rst").read_text().splitlines()
                if line.startswith("input_gm_flat ")][0]
        self.assertEqual(line.split()[3:5], ["not", "measured"])

    # Bad input
    def test_missing_values_file_fails(self):
        code, said = self.main()
        self.assertNotEqual(code, 0)
        self.assertIn("run/spec/values.csv is missing", said)
        self.assertFalse((self.root / "tables.rst").exists())

    def test_missing_config_fails(self):
        self.write(GAIN_LINES)
        (self.root / "signoff" / "amp.limits.toml").unlink()
        code, said = self.main()
        self.assertNotEqual(code, 0)
        self.assertIn("amp.limits.toml", said)

    def test_garbled_values_fail(self):
        cases = {
            "missing column":  ("row,where,value,unit\n", ["dc_gain,tt,96.18,dB"]),
            "garbled value":   (HEADER, ["dc_gain,tt,96.1.8,dB,schematic"]),
            "empty value":     (HEADER, ["dc_gain,tt,,dB,schematic"]),
            "not finite":      (HEADER, ["dc_gain,tt,nan,dB,schematic"]),
            "short line":      (HEADER, ["dc_gain,tt,96.18,dB"]),
            "unknown row":     (HEADER, ["dc_gainx,tt,96.18,dB,schematic"]),
            "wrong unit":      (HEADER, ["dc_gain,tt,96.18,V,schematic"]),
            "empty file":      ("", []),
        }
        for case, (header, lines) in cases.items():
            with self.subTest(case):
                self.write(lines, header=header)
                code, said = self.main()
                self.assertNotEqual(code, 0, case)
                self.assertIn("error:", said)

    def test_garbled_input_run_fails(self):
        self.write(GAIN_LINES)
        self.write(["input_gm_flat,tt,four,%,layout"], run="input_run")
        code, said = self.main()
        self.assertNotEqual(code, 0)
        self.assertIn("'four' is not a number", said)

    def test_row_without_bar_fails(self):
        with self.assertRaises(TableError):
            tables.rows_of({"spec": [{"name": "x", "figure": "b.x"}]}, "x.toml")

    # Planted faults, quoted from each fault's run
    FAULTS = """
[[fault]]
patch = "tests/faults/startup_gate_to_vss.patch"
fails = "spec:startup_loop"

[[fault]]
name  = "startup_gate_to_vss_on_enable"
patch = "tests/faults/startup_gate_to_vss.patch"
fails = "spec:enable_time"
"""

    def fault_log(self, name, lines):
        folder = self.root / "run" / "faults" / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text("signoff 1.6c: amp\n" + "".join(f"        {line}\n" for line in lines)
                                        + "SIGNOFF FAIL amp (not signed off)\n")

    def test_faults_quoted_as_printed(self):
        (self.root / "signoff" / "amp.toml").write_text(CONFIG + self.FAULTS)
        self.write(GAIN_LINES)
        self.fault_log("startup_gate_to_vss", ["fail offset_sigma: 9 mV (at most 3) at tt",
                                               "fail startup_loop: 99.99994 % (at most 5) at ss_cold temp=-40"])
        self.fault_log("startup_gate_to_vss_on_enable", ["note: only the rows enable_time were run"])
        code, said = self.main()
        self.assertEqual(code, 0, said)
        rows = {line.split()[0]: line for line in (self.root / "tables.rst").read_text().splitlines()
                if line.startswith("startup_gate")}
        self.assertEqual(rows["startup_gate_to_vss"].split()[1:4], ["startup_loop", "caught", "99.99994"])
        self.assertIn("at ss_cold temp=-40", rows["startup_gate_to_vss"])
        self.assertEqual(rows["startup_gate_to_vss_on_enable"].split()[1:4], ["enable_time", "not", "caught"])

    def test_fault_without_value_is_not_caught(self):
        self.fault_log("model_slip", ["error model_load: 1 of 4 runs gave no value: at ff_hot"])
        lines = tables.fault_lines({"fault": [{"patch": "x/model_slip.patch", "fails": "spec:model_load"}]},
                                   self.root / "run", "amp.toml")
        self.assertEqual(lines, [("model_slip", "model_load", "no value", "1 of 4 runs gave no value: at ff_hot")])

    def test_missing_fault_log_fails(self):
        (self.root / "signoff" / "amp.toml").write_text(CONFIG + self.FAULTS)
        self.write(GAIN_LINES)
        self.fault_log("startup_gate_to_vss", ["fail startup_loop: 100 % (at most 5) at tt"])
        code, said = self.main()
        self.assertNotEqual(code, 0)
        self.assertIn("startup_gate_to_vss_on_enable/run.log is missing", said)

    def test_fault_without_a_row_fails(self):
        with self.assertRaises(TableError):
            tables.fault_lines({"fault": [{"patch": "x.patch", "fails": "lvs"}]}, self.root / "run", "amp.toml")


if __name__ == "__main__":
    unittest.main()
