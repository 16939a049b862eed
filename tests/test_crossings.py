# ---------------------------------------------------------------------------
# test_crossings.py  Crossing runs read from known signoff output
# ---------------------------------------------------------------------------
import contextlib
import io
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402
from crossings import CrossingError, Crossing, Row  # noqa: E402
from runfiles import Value  # noqa: E402

HEADER  = "row,where,value,unit,netlist\n"
CELLS   = "rropamp_enable, rropamp_bias, rropamp_input, rropamp_summing, rropamp_classab, rropamp_output"
BLOCKS  = {"rropamp_enable", "rropamp_bias", "rropamp_input", "rropamp_summing", "rropamp_classab", "rropamp_output"}
COLD    = Crossing("ss_3v6_cold", "ss", 3.6, -40, "bcs")
GAIN    = Row("dc_gain", "openloop", "dB", minimum=75)
MARGIN  = Row("phase_margin", "openloop", "deg", minimum=55)
SWING   = Row("swing_low", "openloop", "V", maximum=0.15)
OFF     = Row("pd_current", "pd_current", "nA", maximum=100)
EN      = Row("en_current", "enable_levels", "uA", maximum=2)


def values_text(gain=(83.9, 101.2, 102.8)):
    lines = [f"dc_gain,ss_3v6_cold cm_side={side},{value},dB,schematic" for side, value in zip((-1, 0, 1), gain)]
    lines += ["phase_margin,ss_3v6_cold cm_side=0,61.25,deg,schematic", "swing_low,ss_3v6_cold,-0.0125,V,schematic"]
    return HEADER + "\n".join(lines) + "\n"


def printed(verdicts, netlists=f"Schematic of {CELLS}"):
    lines = [f"row {name}, {verdict}: 1 (min 1) at ss_3v6_cold" for name, verdict in verdicts.items()]
    return "\n".join(lines + [f"Not a sign-off. {netlists}; runs in build/crossings/x/spec", ""])


def write_netlists(folder, schematics=BLOCKS - {"rropamp_input"}, extracted=("rropamp_input",)):
    (folder / "netlists").mkdir(exist_ok=True)
    for block in schematics:
        (folder / "netlists" / f"{block}.schematic.spice").write_text(f".subckt {block}\n.ends\n")
    for block in extracted:
        (folder / "netlists" / f"{block}.spice").write_text(f".subckt {block}\n.ends\n")


def run_of(**changes):
    run = {"stamp": "2026-12-25 09:30 UTC", "commit": "e0a9ecc", "changed": [], "moved": False, "minutes": 21.4,
           "jobs": 2, "schematics": ["rropamp_enable", "rropamp_bias"]}
    return run | changes


class CrossingsTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "spec").mkdir()
        write_netlists(self.root)

    def tearDown(self):
        self.folder.cleanup()

    def judge(self, values, text, code=0):
        if values is not None:
            (self.root / "spec" / "values.csv").write_text(values)
        entries = crossings.judge([GAIN, MARGIN, SWING], COLD, code, text, self.root)
        return {entry.row.name: entry for entry in entries}

    # Worst value
    def test_worst_either_order(self):
        values = [Value(84.0, "a"), Value(96.0, "b")]
        self.assertEqual(crossings.worst(GAIN, values), Value(84.0, "a"))
        self.assertEqual(crossings.worst(GAIN, values[::-1]), Value(84.0, "a"))
        values = [Value(0.02, "a"), Value(-0.05, "b")]
        self.assertEqual(crossings.worst(SWING, values), Value(0.02, "a"))
        self.assertEqual(crossings.worst(SWING, values[::-1]), Value(0.02, "a"))
        values = [Value(3.27, "a"), Value(41.5, "b")]
        self.assertEqual(crossings.worst(OFF, values), Value(41.5, "b"))
        self.assertEqual(crossings.worst(OFF, values[::-1]), Value(41.5, "b"))
        with self.assertRaises(CrossingError):
            crossings.worst(GAIN, [])

    # Printed lines
    def test_printed_known(self):
        verdicts, stage = crossings.read_printed(printed({"dc_gain": "met on the schematic"}), BLOCKS)
        self.assertEqual(verdicts, {"dc_gain": "met on the schematic: 1 (min 1) at ss_3v6_cold"})
        self.assertEqual(stage, "schematic")
        others = CELLS.replace("rropamp_input, ", "")
        self.assertEqual(crossings.read_printed(printed({}, f"Schematic of {others}"), BLOCKS)[1], "extracted")
        self.assertEqual(crossings.read_printed(printed({}, "Extracted netlists"), BLOCKS)[1], "extracted")

    def test_printed_without_input_stage(self):
        receiver = {"rropamp_enable"}
        for netlists in ("Schematic of rropamp_enable", "Schematic of a, b, c, d, e and 2 more", "Extracted netlists"):
            self.assertEqual(crossings.read_printed(printed({}, netlists), receiver)[1], "none", msg=netlists)
        with self.assertRaises(CrossingError):
            crossings.read_printed(printed({}), receiver)

    def test_printed_missing_or_garbled_fail(self):
        for text in ("", "row dc_gain, met: 90 dB\n", printed({}, "Schematic of a, b, c, d, e and 2 more"),
                     printed({}, "Netlists of somewhere")):
            with self.assertRaises(CrossingError, msg=text):
                crossings.read_printed(text, BLOCKS)

    # Blocks of a run
    def test_blocks_of_a_run(self):
        self.assertEqual(crossings.blocks_of(self.root), BLOCKS)
        receiver = self.root / "receiver"
        receiver.mkdir()
        write_netlists(receiver, {"rropamp_enable"}, ())
        self.assertEqual(crossings.blocks_of(receiver), {"rropamp_enable"})

    def test_blocks_missing_fail(self):
        with self.assertRaises(CrossingError):
            crossings.blocks_of(self.root / "nowhere")
        (self.root / "empty" / "netlists").mkdir(parents=True)
        (self.root / "empty" / "netlists" / "notes.txt").write_text("no netlist\n")
        with self.assertRaises(CrossingError):
            crossings.blocks_of(self.root / "empty")

    # One run
    def test_judge_met_and_missed(self):
        verdicts = {"dc_gain": "missed on the schematic", "phase_margin": "met on the schematic",
                    "swing_low": "met on the schematic"}
        entries = self.judge(values_text(gain=(101.2, 70.1, 102.8)), printed(verdicts), code=1)
        gain = entries["dc_gain"]
        self.assertEqual((gain.value, gain.where, gain.missed, gain.problem), (70.1, "cm_side=0", True, ""))
        self.assertEqual((entries["swing_low"].value, entries["swing_low"].missed), (-0.0125, False))
        self.assertEqual(entries["phase_margin"].stage, "schematic")

    def test_judge_receiver_alone(self):
        receiver = self.root / "receiver"
        (receiver / "spec").mkdir(parents=True)
        write_netlists(receiver, {"rropamp_enable"}, ())
        (receiver / "spec" / "values.csv").write_text(HEADER + "en_current,ss_3v6_cold,0.9312,uA,schematic\n")
        text = printed({"en_current": "met on the schematic"}, "Schematic of rropamp_enable")
        entry, = crossings.judge([EN], COLD, 0, text, receiver)
        self.assertEqual((entry.value, entry.where, entry.stage, entry.missed, entry.problem),
                         (0.9312, "", "none", False, ""))

    def test_judge_disagreeing_or_absent_row_fails(self):
        verdicts = {"dc_gain": "missed on the schematic", "phase_margin": "met on the schematic"}
        entries = self.judge(values_text(), printed(verdicts))
        self.assertIn("disagrees", entries["dc_gain"].problem)
        self.assertIn("which says nothing", entries["swing_low"].problem)
        self.assertEqual(entries["phase_margin"].problem, "")

    def test_judge_broken_run_fails_every_row(self):
        for values, text, code in ((None, printed({}), 0), (values_text(), "CannotRun: no bench\n", 2),
                                   (values_text(), printed({"dc_gain": "met", "phase_margin": "met",
                                                            "swing_low": "met"}), 1)):
            entries = self.judge(values, text, code)
            self.assertTrue(all(entry.problem for entry in entries.values()), msg=text)

    def test_judge_without_netlists_fails_every_row(self):
        for path in (self.root / "netlists").iterdir():
            path.unlink()
        verdicts = {"dc_gain": "met on the schematic", "phase_margin": "met on the schematic",
                    "swing_low": "met on the schematic"}
        entries = self.judge(values_text(), printed(verdicts))
        self.assertTrue(all("no netlist" in entry.problem for entry in entries.values()))

    # Configuration
    def test_config_of_a_crossing(self):
        corner = tomllib.loads(Crossing("sf_3v0_hot", "sf", 3.0, 95).config_text())["corner"]
        self.assertEqual(corner, [{"name": "sf_3v0_hot", "process": "sf", "vdd": 3.0, "temp": 95}])
        corner = tomllib.loads(COLD.config_text())["corner"][0]
        self.assertEqual((corner["vdd"], corner["temp"], corner["res"], corner["cap"], corner["hbt"]),
                         (3.6, -40, "bcs", "bcs", "bcs"))

    def test_rows_and_benches(self):
        (self.root / "limits.toml").write_text(
            '[[spec]]\nname = "dc_gain"\nfigure = "openloop.gain_db"\nmin = 75\n'
            '[[spec]]\nname = "track"\nfigure = "track.error_mv"\nmax = 30\n')
        (self.root / "top.toml").write_text(
            'include = "limits.toml"\n[[cell]]\nname = "a"\nbench = "openloop"\n[[cell]]\nname = "b"\n'
            '[[spec]]\nname = "startup_loop"\nfigure = "startup.loop_error_pct"\nmax = 5\n')
        config = crossings.read_config("top.toml", self.root)
        self.assertEqual(crossings.block_benches(config, {}), [("a", "openloop")])
        self.assertEqual(crossings.block_benches(config, {"a": ["startup"]}), [("a", "openloop"), ("a", "startup")])
        rows = crossings.rows_of(config, ["openloop", "startup"])
        self.assertEqual([row.name for row in rows], ["dc_gain", "startup_loop"])
        with self.assertRaises(CrossingError):
            crossings.block_benches({"cell": [{"name": "a"}]}, {})
        for more in ({"b": ["startup"]}, {"c": ["startup"]}):
            with self.assertRaises(CrossingError, msg=more):
                crossings.block_benches(config, more)

    def test_bench_without_rows_fails(self):
        config = {"spec": [{"name": "dc_gain", "figure": "openloop.gain_db", "min": 75},
                           {"name": "gm_flat_mismatch", "figure": "gm.deviation_pct", "max": 20, "samples": 30}]}
        for benches in (["openloop", "track"], ["gm"]):
            with self.assertRaises(CrossingError, msg=benches):
                crossings.rows_of(config, benches)

    def test_project_benches(self):
        config = crossings.read_config(crossings.CONFIG, crossings.ROOT)
        cells = crossings.block_benches(config)
        self.assertIn(("rropamp_enable", "pd_current"), cells)
        self.assertEqual(cells[-2:], [("rropamp_enable", "enable_levels"), ("rropamp_enable", "enable_ramp")])
        rows = crossings.rows_of(config, list(dict.fromkeys(bench for _, bench in cells)))
        benches = {row.name: row.bench for row in rows}
        self.assertEqual((benches["pd_current"], benches["en_current"]), ("pd_current", "enable_levels"))
        self.assertEqual((benches["en_hysteresis"], benches["en_crowbar"]), ("enable_ramp", "enable_ramp"))
        self.assertNotIn("gm_flat_mismatch", benches)

    # Document
    def test_document_names_the_run(self):
        cells = [("rropamp_enable", "pd_current"), ("rropamp_input", "gm"), ("rropamp_enable", "enable_levels")]
        entries = [crossings.Entry(OFF, COLD, 41.5, stage="extracted"), crossings.Entry(EN, COLD, 0.93, stage="none"),
                   crossings.Entry(GAIN, COLD, problem="signoff sim exited 2: CannotRun")]
        text = crossings.document(entries, cells, run_of())
        self.assertIn("with 2 simulations at a time", text)
        self.assertIn("extracted layout in every run that contains it. The runs of enable_levels contain no "
                      "input stage.", text)
        self.assertIn("rropamp_enable is also judged by its own bench enable_levels, which reads the row "
                      "en_current.", text)
        self.assertIn("(rropamp_enable, rropamp_bias) were simulated from their schematics", text)
        self.assertIn("* dc_gain at ss_3v6_cold: signoff sim exited 2: CannotRun.", text)
        self.assertNotIn("Every row was met", text)

    def test_document_missed_row(self):
        entries = [crossings.Entry(OFF, COLD, 141.5, stage="extracted")]
        text = crossings.document(entries, [("rropamp_enable", "pd_current")], run_of(jobs=1))
        self.assertIn("* pd_current at ss_3v6_cold is 141.5 nA against max 100 nA.", text)
        self.assertIn("with 1 simulation at a time", text)

    def test_jobs_below_one_fail(self):
        with contextlib.redirect_stderr(io.StringIO()), self.assertRaises(SystemExit):
            crossings.main(["--jobs", "0"])


if __name__ == "__main__":
    unittest.main()
