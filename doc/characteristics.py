#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# characteristics.py  Datasheet figures beyond the sign-off rows
# ---------------------------------------------------------------------------

import argparse
import datetime
import json
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "layout"))
import caps  # noqa: E402
from runfiles import RunFileError, read_config, table, written  # noqa: E402

CONFIG      = "signoff/rropamp.toml"
BUILD       = "build"
TABLE       = "doc/characteristics.rst"
FIGURES     = "doc/figures.rst"
MATCHED     = "doc/matched_nets.rst"
CORNERS     = ("tt", "ss_cold", "ss_hot", "ff_hot")
EXTRACTED   = "rropamp_input, extracted"
AREA        = "rropamp_input.area_um2"


class CharacteristicsError(RunFileError):
    pass


# ===========================================================================
# Parameters of the table
# ===========================================================================

# Parameter, conditions, bench, unit, decimals (None for a power of ten), figure from the printed values
# and the supply
PARAMETERS = [
    ("Slew rate, rising", "follower, 0.5 V to 2.8 V, 10 to 90 %", "step", "V/us", 2,
     lambda printed, vdd: printed["slew_rise_v_per_us"]),
    ("Slew rate, falling", "follower, 2.8 V to 0.5 V, 10 to 90 %", "step", "V/us", 2,
     lambda printed, vdd: printed["slew_fall_v_per_us"]),
    ("Settling time", "1 V step about VDD/2, to 1 mV", "step", "ns", 0,
     lambda printed, vdd: printed["settling_ns"]),
    ("Output swing, low", "input at 0 V", "swing", "mV", 1,
     lambda printed, vdd: printed["low_v"] * 1e3),
    ("Output swing, high (VDD less output)", "input at VDD", "swing", "mV", 1,
     lambda printed, vdd: printed["high_gap_v"] * 1e3),
    ("Output, input 0.3 V below VSS", "follower", "input_range", "mV", 1,
     lambda printed, vdd: printed["out_bottom_v"] * 1e3),
    ("VDD less output, input 0.3 V above VDD", "follower", "input_range", "mV", 1,
     lambda printed, vdd: printed["top_gap_v"] * 1e3),
    ("Lowest input followed within 10 mV", "follower", "input_range", "mV", 1,
     lambda printed, vdd: printed["cm_low_v"] * 1e3),
    ("Highest input followed within 10 mV, from VDD", "follower", "input_range", "mV", 1,
     lambda printed, vdd: (printed["cm_high_v"] - vdd) * 1e3),
    ("Largest output fall, input driven below VSS", "follower", "input_range", "mV", None,
     lambda printed, vdd: printed["reversal_low_mv"]),
    ("Largest output fall, input driven above VDD", "follower", "input_range", "mV", None,
     lambda printed, vdd: printed["reversal_high_mv"]),
    ("CMRR", "100 Hz, common mode VDD/2", "rejection", "dB", 1,
     lambda printed, vdd: printed["cmrr_100hz_db"]),
    ("CMRR", "1 MHz, common mode VDD/2, INP through 1 kOhm and INN driven directly", "rejection", "dB", 1,
     lambda printed, vdd: printed["cmrr_1mhz_db"]),
    ("PSRR from VDD", "100 Hz, common mode VDD/2", "rejection", "dB", 1,
     lambda printed, vdd: printed["psrr_100hz_db"]),
    ("PSRR from VDD", "1 MHz, common mode VDD/2", "rejection", "dB", 1,
     lambda printed, vdd: printed["psrr_1mhz_db"]),
]


# ===========================================================================
# Reading the runs
# ===========================================================================

PRINTED = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)", re.M)


def read_printed(path):
    """'name = value' lines that an ngspice deck printed in its log, by name."""
    path = Path(path)
    if not path.is_file():
        raise CharacteristicsError(f"{path} is missing")
    printed = {}
    for name, text in PRINTED.findall(path.read_text(errors="replace")):
        try:
            number = float(text)
        except ValueError:
            raise CharacteristicsError(f"{path}: {name} = {text!r} is not a number") from None
        if not math.isfinite(number):
            raise CharacteristicsError(f"{path}: {name} = {text} is not finite")
        if name in printed and printed[name] != number:
            raise CharacteristicsError(f"{path}: {name} is printed twice, as {printed[name]:g} and {number:g}")
        printed[name] = number
    return printed


def supplies(config, root):
    corners = {entry.get("name"): entry.get("vdd") for entry in read_config(config, root).get("corner", [])}
    missing = [corner for corner in CORNERS if not isinstance(corners.get(corner), (int, float))]
    if missing:
        raise CharacteristicsError(f"{config}: no supply for corner {', '.join(missing)}")
    return {corner: float(corners[corner]) for corner in CORNERS}


def bench_folder(build, bench, corner):
    return Path(build) / "signoff" / f"rropamp.sim.{bench}" / "spec" / bench / corner


def read_runs(build, vdd):
    """Figures of every parameter at every corner, and how each bench was run."""
    benches = sorted({bench for _, _, bench, _, _, _ in PARAMETERS})
    printed, runs = {}, {}
    for bench in benches:
        stamps, views = [], set()
        for corner in CORNERS:
            folder = bench_folder(build, bench, corner)
            printed[bench, corner] = read_printed(folder / "run.log")
            stamps.append(written(folder / "run.log"))
            cells = folder / "cells.spice"
            if not cells.is_file():
                raise CharacteristicsError(f"{cells} is missing")
            views.add("input stage extracted" if EXTRACTED in cells.read_text() else "input stage schematic")
        runs[bench] = (min(stamps), max(stamps), " and ".join(sorted(views)))

    figures = []
    for parameter, conditions, bench, unit, decimals, formula in PARAMETERS:
        values = {}
        for corner in CORNERS:
            try:
                values[corner] = formula(printed[bench, corner], vdd[corner])
            except KeyError as error:
                folder = bench_folder(build, bench, corner)
                raise CharacteristicsError(f"{folder}/run.log: no {error.args[0]}") from None
        figures.append((parameter, conditions, unit, decimals, values))
    return figures, runs


def read_area(build):
    """Area of the drawn input stage from the report of its sign-off run."""
    path = Path(build) / "signoff" / "rropamp_input" / "report.json"
    if not path.is_file():
        raise CharacteristicsError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharacteristicsError(f"{path}: {error}") from None
    area = report.get("figures", {}).get(AREA) if isinstance(report, dict) else None
    if not isinstance(area, (int, float)) or isinstance(area, bool) or not math.isfinite(area) or area <= 0:
        raise CharacteristicsError(f"{path}: no figure {AREA}")
    verdict = report.get("verdict")
    if not isinstance(verdict, str) or not verdict:
        raise CharacteristicsError(f"{path}: no verdict")
    return float(area), verdict, written(path)


def read_matched(build):
    """Wiring capacitance of the matched nets in the netlist that the input stage's sign-off extracted."""
    path = Path(build) / "signoff" / "rropamp_input" / "netlists" / "rropamp_input.spice"
    if not path.is_file():
        raise CharacteristicsError(f"{path} is missing")
    if EXTRACTED not in path.read_text().split("\n", 1)[0]:
        raise CharacteristicsError(f"{path} is not an extracted netlist")
    try:
        return caps.pairs(caps.capacitors(path)), written(path)
    except caps.CapsError as error:
        raise CharacteristicsError(f"{path}: {error}") from None


def read_overlap(build):
    """Lowest supply at which the pairs overlap, from the overlap sweep."""
    path = Path(build) / "overlap" / "overlap.txt"
    if not path.is_file():
        raise CharacteristicsError(f"{path} is missing")
    fields = {}
    for line in path.read_text().splitlines():
        key, _, text = line.partition(" ")
        fields[key] = text.strip()
    try:
        minimum = float(fields["minimum_vdd_v"])
        run = fields["run"]
    except (KeyError, ValueError):
        raise CharacteristicsError(f"{path}: no run or no minimum_vdd_v") from None
    if not math.isfinite(minimum) or minimum <= 0:
        raise CharacteristicsError(f"{path}: minimum_vdd_v {minimum} is not a supply")
    return minimum, run, fields.get("corner", "")


# ===========================================================================
# Documents
# ===========================================================================

def rounded(value, decimals):
    return f"{value:.1e}" if decimals is None else f"{value:.{decimals}f}"


def worst_range(figures):
    """Worst tracking range and output gap over the corners, for the summary sentence."""
    by_name = {parameter: values for parameter, _, _, _, values in figures}
    lowest = max(by_name["Lowest input followed within 10 mV"].values())
    highest = min(by_name["Highest input followed within 10 mV, from VDD"].values())
    gaps = [*by_name["Output swing, low"].values(), *by_name["Output swing, high (VDD less output)"].values()]
    falls = [*by_name["Largest output fall, input driven below VSS"].values(),
             *by_name["Largest output fall, input driven above VDD"].values()]
    return lowest, highest, max(gaps), max(falls)


def side(value, below, above):
    return f"{abs(value):.1f} mV {below if value < 0 else above}"


def table_document(figures, runs, stamp):
    lines = [(parameter, conditions, *(rounded(values[corner], decimals) for corner in CORNERS), unit)
             for parameter, conditions, unit, decimals, values in figures]
    made = ", ".join(f"{bench} {first}" + (f" to {last}" if last != first else "") + f" ({view})"
                     for bench, (first, last, view) in runs.items())
    lowest, highest, gap, fall = worst_range(figures)
    return "\n".join([
        f".. Generated by doc/characteristics.py on {stamp} from the signoff sim runs in build/. Do not edit.",
        "",
        f"The figures below come from ``make characterise``, whose bench runs were written as follows: {made}.",
        "",
        *table(("Parameter", "Conditions", *CORNERS, "Unit"), lines),
        "",
        f"At worst over the four corners the follower tracks its input to within 10 mV from "
        f"{side(lowest, 'below VSS', 'above VSS')} to {side(highest, 'below VDD', 'above VDD')}, and its output "
        f"reaches within {gap:.1f} mV of each rail. The largest fall of the output while the input was driven "
        f"0.3 V beyond a rail was {fall:.1e} mV.",
    ]) + "\n"


def figures_document(area, overlap, stamp):
    area_um2, verdict, area_run = area
    minimum, overlap_run, corner = overlap
    return "\n".join([
        f".. Generated by doc/characteristics.py on {stamp}. Do not edit.",
        "",
        f".. |input_area| replace:: {area_um2:,.0f} um2",
        f".. |input_area_run| replace:: ``signoff run signoff/rropamp_input.toml`` of {area_run}, "
        f"which ended SIGNOFF {verdict}",
        f".. |overlap_supply| replace:: {minimum:.3f} V",
        f".. |overlap_run| replace:: ``make overlap`` of {overlap_run} at {corner or 'its corner'}",
    ]) + "\n"


def matched_document(matched, stamp):
    rows, extracted = matched
    lines = [(f"{first}/{second}", f"{first_ff:.2f}", f"{second_ff:.2f}", f"{ratio:.3f}")
             for first, second, first_ff, second_ff, ratio in rows]
    return "\n".join([
        f".. Generated by doc/characteristics.py on {stamp}. Do not edit.",
        "",
        f"The wiring capacitance of each matched pair of nets, read from the netlist that "
        f"``signoff run signoff/rropamp_input.toml`` extracted on {extracted}, is given below. Each figure is "
        f"the sum of every wiring capacitor on the net, device capacitance excluded.",
        "",
        *table(("Nets", "First (fF)", "Second (fF)", "Ratio"), lines),
    ]) + "\n"


# ===========================================================================
# Main
# ===========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's further characteristics")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--build", default=BUILD)
    parser.add_argument("--table", default=TABLE)
    parser.add_argument("--figures", default=FIGURES)
    parser.add_argument("--matched", default=MATCHED)
    args = parser.parse_args(argv)

    root = Path(args.root)
    build = root / args.build
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        figures, runs = read_runs(build, supplies(args.config, root))
        area = read_area(build)
        overlap = read_overlap(build)
        matched = read_matched(build)
    except RunFileError as error:
        print(f"characteristics.py: error: {error}", file=sys.stderr)
        return 1
    (root / args.table).write_text(table_document(figures, runs, stamp))
    (root / args.figures).write_text(figures_document(area, overlap, stamp))
    (root / args.matched).write_text(matched_document(matched, stamp))
    print(f"wrote {args.table}: {len(figures)} parameters at {len(CORNERS)} corners; "
          f"wrote {args.figures}: area {area[0]:,.0f} um2, overlap {overlap[0]:.3f} V; wrote {args.matched}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
