#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# overlap.py  Lowest supply at which the input pairs overlap
# ---------------------------------------------------------------------------

import argparse
import csv
import datetime
import math
import re
import shlex
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from runfiles import last_line  # noqa: E402

ROOT       = Path(__file__).resolve().parent.parent
CONFIG     = "signoff/rropamp.toml"
FOLDER     = "build/overlap"
CORNER     = "tt"
LIMIT_PCT  = 20.0
START_MV   = 3000
COARSE_MV  = 200
FINE_MV    = 25
FLOOR_MV   = 1200
FIGURES    = ("gm_max_mhz", "gm_min_mhz", "deviation_pct", "loop_min_mv")


class OverlapError(Exception):
    pass


# ===========================================================================
# Reading a run
# ===========================================================================

RESULT_LINE = re.compile(r"^gm (\S+)((?: \S+=\S+)*): (.+)$", re.M)
ROW_LINE    = re.compile(r"^row gm_flat, (\w+)", re.M)


def volts(millivolts):
    return f"{millivolts / 1000:g}"


def read_printed(text, code, millivolts):
    """Figures of the one gm run that signoff sim printed for this supply."""
    if code not in (0, 1):
        raise OverlapError(f"signoff sim exited {code}: {last_line(text)}")
    lines = RESULT_LINE.findall(text)
    if len(lines) != 1:
        raise OverlapError(f"signoff sim printed {len(lines)} gm result lines in place of 1: {last_line(text)}")
    corner, where, printed = lines[0]
    supplies = [word.removeprefix("vdd=") for word in where.split() if word.startswith("vdd=")]
    if corner != CORNER or len(supplies) != 1 or not same_supply(supplies[0], millivolts):
        raise OverlapError(f"the gm run is at '{corner}{where}', not at {CORNER} vdd={volts(millivolts)}")

    figures = {}
    for pair in printed.split(", "):
        name, _, value = pair.partition("=")
        try:
            figures[name.strip()] = float(value)
        except ValueError:
            raise OverlapError(f"'{pair}' is not a 'name=number' figure") from None
    for name in FIGURES:
        if name not in figures:
            raise OverlapError(f"the gm run printed no {name}")
        if not math.isfinite(figures[name]):
            raise OverlapError(f"{name} = {figures[name]} is not finite")
    if not 0 <= figures["deviation_pct"] <= 100:
        raise OverlapError(f"deviation_pct = {figures['deviation_pct']} lies outside 0 to 100")
    if figures["gm_min_mhz"] <= 0:
        raise OverlapError(f"gm_min_mhz = {figures['gm_min_mhz']} is not positive")

    # A missed gm_flat row is the only reason for exit 1
    within = figures["deviation_pct"] <= LIMIT_PCT
    verdicts = ROW_LINE.findall(text)
    if code == 1 and within:
        raise OverlapError(f"signoff sim exited 1 with the deviation within {LIMIT_PCT:g} %: {last_line(text)}")
    if verdicts and verdicts != ["met" if within else "missed"]:
        raise OverlapError(f"signoff judges gm_flat {verdicts[0]} at a deviation of {figures['deviation_pct']} %")
    return figures


def same_supply(printed, millivolts):
    try:
        return abs(float(printed) * 1000 - millivolts) < 1e-6
    except ValueError:
        return False


# ===========================================================================
# Running
# ===========================================================================

def simulate(signoff, millivolts, folder, step=None):
    out = Path(folder) / f"vdd_{millivolts / 1000:.3f}"
    command = [*shlex.split(signoff), "sim", CONFIG, "gm", "--corner", CORNER, "--at", f"vdd={volts(millivolts)}",
               "--samples", "0", "-j", "1", "--out", str(out)]
    if step is not None:
        command += ["--at", f"step={step:g}"]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except OSError as error:
        raise OverlapError(f"{signoff} did not start: {error}") from None
    text = done.stdout + done.stderr
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.log").write_text("$ " + shlex.join(command) + "\n" + text)
    try:
        return read_printed(text, done.returncode, millivolts)
    except OverlapError as error:
        raise OverlapError(f"at {volts(millivolts)} V: {error}") from None


# ===========================================================================
# Search
# ===========================================================================

def search(deviation, start=START_MV, coarse=COARSE_MV, fine=FINE_MV, floor=FLOOR_MV, limit=LIMIT_PCT):
    """Lowest passing supply in mV, and every (supply, deviation) tried in order.
    Steps down by coarse from start to the first miss, then bisects to fine."""
    tried = []

    def passes(millivolts):
        value = deviation(millivolts)
        tried.append((millivolts, value))
        return value <= limit

    if not passes(start):
        raise OverlapError(f"the deviation is {tried[-1][1]:.4g} % at {volts(start)} V, over {limit:g} % "
                           "at the highest supply tried")
    high, low = start, None
    supply = start - coarse
    while supply >= floor:
        if not passes(supply):
            low = supply
            break
        high = supply
        supply -= coarse
    if low is None:
        raise OverlapError(f"the deviation stays within {limit:g} % down to {volts(high)} V, the lowest supply "
                           "tried, so the minimum lies below the sweep")

    while high - low > fine:
        middle = low + max(1, (high - low) // (2 * fine)) * fine
        if passes(middle):
            high = middle
        else:
            low = middle
    return high, tried


# ===========================================================================
# Main
# ===========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Find the lowest supply at which the input gm stays flat at typical")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("--step", type=float, help="common-mode step of the gm bench in V (its own 0.025 if left out)")
    parser.add_argument("--folder", default=FOLDER)
    args = parser.parse_args(argv)

    folder = ROOT / args.folder
    folder.mkdir(parents=True, exist_ok=True)
    for name in ("overlap.csv", "overlap.txt"):
        (folder / name).unlink(missing_ok=True)
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    print(f"overlap run of {stamp}, {CORNER}, gm flatness limit {LIMIT_PCT:g} %", flush=True)

    figures = {}

    def deviation(millivolts):
        figures[millivolts] = simulate(args.signoff, millivolts, folder, args.step)
        value = figures[millivolts]["deviation_pct"]
        verdict = "within" if value <= LIMIT_PCT else "over"
        print(f"  vdd {millivolts / 1000:.3f} V  deviation {value:7.3f} %  {verdict}", flush=True)
        return value

    try:
        minimum, tried = search(deviation)
    except OverlapError as error:
        print(f"overlap: {error}", file=sys.stderr)
        return 1

    # Results
    with open(folder / "overlap.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["vdd_v", *FIGURES, "within_limit"])
        for millivolts, value in sorted(tried, reverse=True):
            writer.writerow([f"{millivolts / 1000:.3f}", *(f"{figures[millivolts][name]:g}" for name in FIGURES),
                             "yes" if value <= LIMIT_PCT else "no"])
    step = f"{args.step:g} V" if args.step is not None else "the bench's own"
    (folder / "overlap.txt").write_text(
        f"run           {stamp}\n"
        f"corner        {CORNER}\n"
        f"limit_pct     {LIMIT_PCT:g}\n"
        f"cm_step       {step}\n"
        f"resolution_v  {FINE_MV / 1000:g}\n"
        f"minimum_vdd_v {minimum / 1000:.3f}\n")
    print(f"lowest supply within {LIMIT_PCT:g} %: {minimum / 1000:.3f} V (to {FINE_MV} mV), "
          f"run of {stamp}; wrote {args.folder}/overlap.csv and overlap.txt")
    return 0


if __name__ == "__main__":
    sys.exit(main())
