# ---------------------------------------------------------------------------
# test_power_down_table.py  Power-down tables from known bench logs
# ---------------------------------------------------------------------------
import contextlib
import io
import json
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import power_down  # noqa: E402

# Printed figures at tt; the other corners add 1, 2 and 3 to each
PRINTED = {
    "enable_levels": {"rise_v": 0.7974, "fall_v": 0.6584, "on_margin_v": 0.2825, "off_margin_v": 0.3585,
                      "en_on_ua": 0.594, "en_current_ua": 0.782},
    "enable_ramp": {"hysteresis_mv": 146.2, "crowbar_ua": 7.24},
    "pd_current": {"idd_na": 3.27},
    "pd_leakage": {"leak_low_na": 0.0074, "leak_high_na": 0.174},
    "enable_time": {"time_low_us": 0.407, "time_high_us": 0.380},
    "handover": {"up_us": 0.530, "down_us": -0.531},
    "stability_shared": {"pm_deg": 72.7, "loop_ugf_mhz": 13.79},
    "output_short": {"source_ma": 3.19, "sink_ma": 3.23},
    "contention": {"idd_ma": 4.33, "jump_mv": 1347.0},
}

# The path bench's own run, on the schematic
PATHS = {"idd_na": 3.25, "output_pair_na": 0.0034, "limit_na": 0.0212, "receiver_na": 0.0616, "switches_na": 0.111,
         "startup_na": 5.6e-8, "other_na": 3.07}


def write_log(folder, figures, extracted=True):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value:.10e}" for name, value in figures.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    view = "rropamp_input, extracted by Magic" if extracted else "rropamp_input"
    if folder.parent.name in ("enable_levels", "enable_ramp"):
        view = "rropamp_enable"
    (folder / "cells.spice").write_text(f"* The cells of bench\n* {view}\n")


def build_run(root, total=None, extracted=True):
    """A sign-off run folder and a path run on the schematic, tt as PRINTED and PATHS and corner k shifted
    by k; total sets the path run's idd_na by corner."""
    run = Path(root) / "build" / "signoff" / "rropamp"
    run.mkdir(parents=True)
    (run / "report.json").write_text(json.dumps({"verdict": "PASS"}))
    for bench, figures in PRINTED.items():
        for shift, corner in enumerate(power_down.CORNERS):
            values = {name: value + shift for name, value in figures.items()}
            write_log(power_down.bench_folder(run, bench, corner), values, extracted)
    paths = Path(root) / power_down.PATHS
    for shift, corner in enumerate(power_down.CORNERS):
        values = {name: value + shift for name, value in PATHS.items()}
        if total:
            values["idd_na"] = total[corner]
        write_log(power_down.bench_folder(paths, "pd_paths", corner), values, extracted=False)
    return run


def make(root):
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()) as errors:
        code = power_down.main(["--root", str(root)])
    text = (Path(root) / power_down.DOCUMENT).read_text() if code == 0 else errors.getvalue()
    return code, text


def row(text, *cells):
    for line in text.splitlines():
        if line.split()[:len(cells)] == list(cells):
            return line.split()
    raise AssertionError(f"no row {cells}")


class PowerDownTableTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        (self.root / "doc").mkdir()

    def tearDown(self):
        self.folder.cleanup()

    def test_known_figures_in_their_columns(self):
        build_run(self.root)
        code, text = make(self.root)
        self.assertEqual(code, 0, text)
        self.assertEqual(row(text, "EN", "switch", "level,", "rising")[-5:], ["0.797", "1.797", "2.797", "3.797", "V"])
        self.assertEqual(row(text, "EN", "switch", "level,", "falling")[-5:], ["0.658", "1.658", "2.658", "3.658", "V"])
        self.assertEqual(row(text, "Hysteresis")[-5:], ["146.2", "147.2", "148.2", "149.2", "mV"])
        self.assertEqual(row(text, "EN", "current", "EN", "=", "VDD")[-5:], ["0.78", "1.78", "2.78", "3.78", "uA"])
        self.assertEqual(row(text, "Enable", "time", "to", "1", "mV", "follower", "at", "0.7")[-5:],
                         ["0.38", "1.38", "2.38", "3.38", "us"])
        # a negative figure keeps its sign
        self.assertEqual(row(text, "Handover", "to", "1", "mV", "node", "from", "0.7")[-5:],
                         ["-0.53", "0.47", "1.47", "2.47", "us"])
        self.assertEqual(row(text, "Phase", "margin,")[-5:], ["72.7", "73.7", "74.7", "75.7", "deg"])
        self.assertEqual(row(text, "Receiver", "and", "its", "load")[-4:], ["0.062", "1.062", "2.062", "3.062"])
        self.assertEqual(row(text, "Total")[-4:], ["3.250", "4.250", "5.250", "6.250"])
        self.assertEqual(row(text, "Supply", "current", "off")[-5:], ["3.27", "4.27", "5.27", "6.27", "nA"])
        self.assertEqual(row(text, "Output", "current,", "sunk")[-5:], ["3.23", "4.23", "5.23", "6.23", "mA"])
        self.assertEqual(row(text, "Node", "jump,")[-5:], ["1347", "1348", "1349", "1350", "mV"])
        self.assertIn("ended SIGNOFF PASS. Its benches of the amplifier ran with the input stage extracted", text)
        self.assertIn("the level and ramp benches ran the EN receiver alone, from its schematic.", text)
        self.assertIn("It ran with the schematic of every block", text)

    def test_highest_total_either_way(self):
        build_run(self.root, {"tt": 9.0, "ss_cold": 2.0, "ss_hot": 3.0, "ff_hot": 4.0})
        self.assertIn("is highest at tt.", make(self.root)[1])

    def test_highest_total_other_way(self):
        build_run(self.root, {"tt": 2.0, "ss_cold": 3.0, "ss_hot": 4.0, "ff_hot": 9.0})
        self.assertIn("is highest at ff_hot.", make(self.root)[1])

    def test_schematic_run_is_named(self):
        build_run(self.root, extracted=False)
        self.assertIn("ran with the schematic of every block, and", make(self.root)[1])

    def fails(self, words):
        code, text = make(self.root)
        self.assertEqual(code, 1)
        self.assertIn(words, text)

    def test_missing_log(self):
        run = build_run(self.root)
        (power_down.bench_folder(run, "handover", "ss_hot") / "run.log").unlink()
        self.fails("run.log is missing")

    def test_missing_figure(self):
        run = build_run(self.root)
        write_log(power_down.bench_folder(run, "pd_leakage", "ff_hot"), {"leak_low_na": 1.0})
        self.fails("no leak_high_na")

    def test_garbled_value(self):
        run = build_run(self.root)
        path = power_down.bench_folder(run, "enable_time", "tt") / "run.log"
        path.write_text(path.read_text().replace("time_low_us = 4.07", "time_low_us = x4.07"))
        self.fails("is not a number")

    def test_missing_report(self):
        run = build_run(self.root)
        (run / "report.json").unlink()
        self.fails("report.json is missing")

    def test_no_bench_with_the_input_stage(self):
        run = build_run(self.root)
        for cells in run.glob("spec/*/*/cells.spice"):
            cells.write_text("* The cells of bench\n* rropamp_enable\n")
        self.fails("no bench holds the input stage")

    def test_missing_path_log(self):
        build_run(self.root)
        (power_down.bench_folder(self.root / power_down.PATHS, "pd_paths", "ff_hot") / "run.log").unlink()
        self.fails("run.log is missing")

    def test_missing_path_figure(self):
        build_run(self.root)
        folder = power_down.bench_folder(self.root / power_down.PATHS, "pd_paths", "tt")
        write_log(folder, {name: value for name, value in PATHS.items() if name != "switches_na"}, extracted=False)
        self.fails("no switches_na")

    def test_paths_no_longer_read_from_the_supply_bench(self):
        # A run whose supply bench still prints the paths, with no path run beside it, fails
        run = build_run(self.root)
        for shift, corner in enumerate(power_down.CORNERS):
            write_log(power_down.bench_folder(run, "pd_current", corner), {**PATHS, "idd_na": 3.27 + shift})
        for folder in (self.root / power_down.PATHS).glob("spec/pd_paths/*"):
            (folder / "run.log").unlink()
        self.fails("run.log is missing")

    def test_missing_shared_stability_folder(self):
        run = build_run(self.root)
        folder = power_down.bench_folder(run, "stability_shared", "tt")
        folder.rename(folder.parent / "tt")
        self.fails("run.log is missing")


if __name__ == "__main__":
    unittest.main()
