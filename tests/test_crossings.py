# ---------------------------------------------------------------------------
# test_crossings.py  Crossing runs read from known signoff output
# ---------------------------------------------------------------------------
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import crossings  # noqa: E402
from crossings import CrossingError, Crossing, Row  # noqa: E402
from runfiles import Value  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"
CELLS  = "rropamp_bias, rropamp_input, rropamp_summing, rropamp_classab, rropamp_output"
COLD   = Crossing("ss_3v6_cold", "ss", 3.6, -40, "bcs")
GAIN   = Row("dc_gain", "openloop", "dB", minimum=75)
MARGIN = Row("phase_margin", "openloop", "deg", minimum=55)
SWING  = Row("swing_low", "openloop", "V", maximum=0.15)


def values_text(gain=(83.9, 101.2, 102.8)):
    lines = [f"dc_gain,ss_3v6_cold cm_side={side},{value},dB,schematic" for side, value in zip((-1, 0, 1), gain)]
    lines += ["phase_margin,ss_3v6_cold cm_side=0,61.25,deg,schematic", "swing_low,ss_3v6_cold,-0.0125,V,schematic"]
    return HEADER + "\n".join(lines) + "\n"


def printed(verdicts, netlists=f"Schematic of {CELLS}"):
    lines = [f"row {name}, {verdict}: 1 (min 1) at ss_3v6_cold" for name, verdict in verdicts.items()]
    return "\n".join(lines + [f"Not a sign-off. {netlists}; runs in build/crossings/x/spec", ""])


class CrossingsTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "spec").mkdir()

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
        with self.assertRaises(CrossingError):
            crossings.worst(GAIN, [])

    # Printed lines
    def test_printed_known(self):
        verdicts, stage = crossings.read_printed(printed({"dc_gain": "met on the schematic"}))
        self.assertEqual(verdicts, {"dc_gain": "met on the schematic: 1 (min 1) at ss_3v6_cold"})
        self.assertEqual(stage, "schematic")
        others = CELLS.replace("rropamp_input, ", "")
        self.assertEqual(crossings.read_printed(printed({}, f"Schematic of {others}"))[1], "extracted")
        self.assertEqual(crossings.read_printed(printed({}, "Extracted netlists"))[1], "extracted")

    def test_printed_missing_or_garbled_fail(self):
        for text in ("", "row dc_gain, met: 90 dB\n", printed({}, "Schematic of a, b, c, d, e and 2 more"),
                     printed({}, "Netlists of somewhere")):
            with self.assertRaises(CrossingError, msg=text):
                crossings.read_printed(text)

    # One run
    def test_judge_met_and_missed(self):
        verdicts = {"dc_gain": "missed on the schematic", "phase_margin": "met on the schematic",
                    "swing_low": "met on the schematic"}
        entries = self.judge(values_text(gain=(101.2, 70.1, 102.8)), printed(verdicts), code=1)
        gain = entries["dc_gain"]
        self.assertEqual((gain.value, gain.where, gain.missed, gain.problem), (70.1, "cm_side=0", True, ""))
        self.assertEqual((entries["swing_low"].value, entries["swing_low"].missed), (-0.0125, False))
        self.assertEqual(entries["phase_margin"].stage, "schematic")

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
        self.assertEqual(crossings.block_benches(config), [("a", "openloop")])
        rows = crossings.rows_of(config, ["openloop", "startup"])
        self.assertEqual([row.name for row in rows], ["dc_gain", "startup_loop"])
        with self.assertRaises(CrossingError):
            crossings.block_benches({"cell": [{"name": "a"}]})


if __name__ == "__main__":
    unittest.main()
