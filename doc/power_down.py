#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# power_down.py  Datasheet tables of the power-down mode
# ---------------------------------------------------------------------------

import argparse
import datetime
import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))
from characteristics import CharacteristicsError, read_printed  # noqa: E402
from runfiles import RunFileError, extraction, table, written  # noqa: E402

RUN      = "build/signoff/rropamp"
# The path bench probes devices, so it runs outside the sign-off on the
# schematic: signoff sim signoff/rropamp.toml pd_paths --schematic
PATHS    = "build/signoff/rropamp.sim.pd_paths"
DOCUMENT = "doc/power_down.rst"
CORNERS  = ("tt", "ss_cold", "ss_hot", "ff_hot")

# Run folder of each bench below spec/BENCH/, after the corner's name
SUFFIX = {"stability_shared": "_cm_side_0"}


# ===========================================================================
# Parameters
# ===========================================================================

# Parameter, conditions, bench, printed figure, unit, decimals
LEVELS = [
    ("EN switch level, rising", "PD at VDD/2, DC sweep up", "enable_levels", "rise_v", "V", 3),
    ("EN switch level, falling", "PD at VDD/2, DC sweep down", "enable_levels", "fall_v", "V", 3),
    ("Margin to the on level", "1.08 V less the rising level", "enable_levels", "on_margin_v", "V", 3),
    ("Margin to the off level", "falling level less 0.3 V", "enable_levels", "off_margin_v", "V", 3),
    ("Hysteresis", "EN ramped 0 to 1.2 V and back over 1 ms", "enable_ramp", "hysteresis_mv", "mV", 1),
    ("Receiver peak supply current", "same ramp", "enable_ramp", "crowbar_ua", "uA", 2),
    ("EN current", "EN = 1.08 V", "enable_levels", "en_on_ua", "uA", 2),
    ("EN current", "EN = VDD", "enable_levels", "en_current_ua", "uA", 2),
]

MODE = [
    ("Supply current off", "EN = 0.3 V", "pd_current", "idd_na", "nA", 2),
    ("Output leakage off", "EN = 0.3 V, OUT = 0.1 V", "pd_leakage", "leak_low_na", "nA", 2),
    ("Output leakage off", "EN = 0.3 V, OUT = VDD - 0.1 V", "pd_leakage", "leak_high_na", "nA", 2),
    ("Enable time to 1 mV", "follower at 0.3 VDD", "enable_time", "time_low_us", "us", 2),
    ("Enable time to 1 mV", "follower at 0.7 VDD", "enable_time", "time_high_us", "us", 2),
    ("Handover to 1 mV", "node from 0.3 VDD to 0.7 VDD", "handover", "up_us", "us", 2),
    ("Handover to 1 mV", "node from 0.7 VDD to 0.3 VDD", "handover", "down_us", "us", 2),
    ("Phase margin, two disabled twins on OUT", "follower, VDD/2", "stability_shared", "pm_deg", "deg", 1),
    ("Loop crossing, two disabled twins on OUT", "follower, VDD/2", "stability_shared", "loop_ugf_mhz", "MHz", 2),
]

SHARED = [
    ("Output current, sourced", "OUT held at VSS, input at 0.7 VDD", "output_short", "source_ma", "mA", 2),
    ("Output current, sunk", "OUT held at VDD, input at 0.3 VDD", "output_short", "sink_ma", "mA", 2),
    ("Supply current, both driving", "two followers, 0.3 and 0.7 VDD", "contention", "idd_ma", "mA", 2),
    ("Node jump, one let go", "same, after 5 us", "contention", "jump_mv", "mV", 0),
]

PATH_FIGURES = [
    ("Output pair", "output_pair_na"),
    ("Output current limit", "limit_na"),
    ("Receiver and its load", "receiver_na"),
    ("Off switches", "switches_na"),
    ("Start-up branch", "startup_na"),
    ("Input stage, other devices and junctions", "other_na"),
    ("Total", "idd_na"),
]


# ===========================================================================
# Reading the sign-off run
# ===========================================================================

def bench_folder(run, bench, corner):
    return Path(run) / "spec" / bench / f"{corner}{SUFFIX.get(bench, '')}"


def read_verdict(run):
    path = Path(run) / "report.json"
    if not path.is_file():
        raise CharacteristicsError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise CharacteristicsError(f"{path}: {error}") from None
    verdict = report.get("verdict") if isinstance(report, dict) else None
    if not isinstance(verdict, str) or not verdict:
        raise CharacteristicsError(f"{path}: no verdict")
    return verdict, written(path)


def read_benches(run):
    """Printed figures of each power-down bench at each corner, and the views they ran on."""
    benches = sorted({entry[2] for entry in LEVELS + MODE + SHARED})
    printed, views, receiver = {}, set(), set()
    for bench in benches:
        for corner in CORNERS:
            folder = bench_folder(run, bench, corner)
            printed[bench, corner] = read_printed(folder / "run.log")
            cells = folder / "cells.spice"
            if not cells.is_file():
                raise CharacteristicsError(f"{cells} is missing")
            text = cells.read_text()
            if "rropamp_input" not in text:
                receiver.add("extracted from its layout" if "rropamp_enable, extracted" in text
                             else "from its schematic")
                continue
            views.add(extraction(text))
    if not views:
        raise CharacteristicsError(f"{run}: no bench holds the input stage")
    if not receiver:
        raise CharacteristicsError(f"{run}: no bench holds the EN receiver alone")
    view = " and ".join(sorted(views))
    return printed, view if view.startswith("every") else "the " + view, " and ".join(sorted(receiver))


def read_paths(run):
    """Printed figures of the path bench at each corner, when it ran, and on which view."""
    printed, stamps, views = {}, [], set()
    for corner in CORNERS:
        folder = bench_folder(run, "pd_paths", corner)
        printed["pd_paths", corner] = read_printed(folder / "run.log")
        cells = folder / "cells.spice"
        if not cells.is_file():
            raise CharacteristicsError(f"{cells} is missing")
        stamps.append(written(folder / "run.log"))
        views.add(extraction(cells.read_text()))
    when = stamps[0] if min(stamps) == max(stamps) else f"{min(stamps)} to {max(stamps)}"
    return printed, when, " and ".join(sorted(views))


def figure(printed, run, bench, corner, name):
    try:
        return printed[bench, corner][name]
    except KeyError:
        raise CharacteristicsError(f"{bench_folder(run, bench, corner)}/run.log: no {name}") from None


# ===========================================================================
# Document
# ===========================================================================

def lines_of(parameters, printed, run):
    return [(parameter, conditions,
             *(f"{figure(printed, run, bench, corner, name):.{decimals}f}" for corner in CORNERS), unit)
            for parameter, conditions, bench, name, unit, decimals in parameters]


def document(printed, view, receiver, verdict, stamp, run, made, paths_run, paths_when, paths_view):
    header = ("Parameter", "Conditions", *CORNERS, "Unit")
    paths = [(path, *(f"{figure(printed, paths_run, 'pd_paths', corner, name):.3f}" for corner in CORNERS))
             for path, name in PATH_FIGURES]
    worst = max(CORNERS, key=lambda corner: figure(printed, paths_run, "pd_paths", corner, "idd_na"))
    return "\n".join([
        f".. Generated by doc/power_down.py on {stamp} from {run} and {paths_run}. Do not edit.",
        "",
        f"The figures below come from the run of ``signoff run signoff/rropamp.toml`` whose report was written "
        f"on {made}, which ended SIGNOFF {verdict}. Its benches of the amplifier ran with {view}, and the "
        f"level and ramp benches ran the EN receiver alone, {receiver}. The receiver's levels and currents at each "
        f"corner are given first.",
        "",
        *table(header, lines_of(LEVELS, printed, run)),
        "",
        "The mode's figures at each corner are given below.",
        "",
        *table(header, lines_of(MODE, printed, run)),
        "",
        "The shared node's figures at each corner, with each output's current limit, are given below. The "
        "output is held at a rail by an ideal source, and the two followers on one node are both on for 5 us.",
        "",
        *table(header, lines_of(SHARED, printed, run)),
        "",
        f"The supply current off is split by the path it takes from VDD in the table below, in nA. The split "
        f"comes from the pd_paths bench, which probes device currents and so runs outside the sign-off. It ran "
        f"with the {paths_view} (``signoff sim signoff/rropamp.toml pd_paths --schematic``, {paths_when}). Each "
        f"path is read from its own devices, and the input stage falls with every other device and the "
        f"junctions into the remainder. The total is the path bench's own and is highest at {worst}.",
        "",
        *table(("Path", *CORNERS), paths),
    ]) + "\n"


# ===========================================================================
# Main
# ===========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's power-down tables")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--run", default=RUN)
    parser.add_argument("--paths", default=PATHS, help="the pd_paths run on the schematic")
    parser.add_argument("--document", default=DOCUMENT)
    args = parser.parse_args(argv)

    root = Path(args.root)
    run = root / args.run
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        verdict, made = read_verdict(run)
        printed, view, receiver = read_benches(run)
        paths, paths_when, paths_view = read_paths(root / args.paths)
        text = document({**printed, **paths}, view, receiver, verdict, stamp, args.run, made, args.paths,
                        paths_when, paths_view)
    except RunFileError as error:
        print(f"power_down.py: error: {error}", file=sys.stderr)
        return 1
    (root / args.document).write_text(text)
    print(f"wrote {args.document}: {len(LEVELS) + len(MODE) + len(SHARED)} parameters and {len(PATH_FIGURES)} paths "
          f"at {len(CORNERS)} corners")
    return 0


if __name__ == "__main__":
    sys.exit(main())
