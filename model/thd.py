#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# thd.py  Follower THD+N of the transistors and the model
# ---------------------------------------------------------------------------
import argparse
import datetime
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import extract  # noqa: E402

ROOT        = extract.ROOT
MODEL_RUN   = ROOT / "build" / "signoff" / "rropamp.sim.model" / "spec" / "model" / "tt"
CIRCUIT_RUN = ROOT / "build" / "signoff" / "rropamp.sim.thd" / "spec" / "thd" / "tt"
SWEEP       = ROOT / "build" / "thd"
DOCUMENT    = ROOT / "doc" / "thd.rst"
FREQUENCIES = [1e3, 3e3, 10e3, 30e3, 100e3, 300e3]


def post():
    """Figure of a thd bench run, from the waveform in its run folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("thd: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        distortion = extract.thd_plus_noise_dbc(*extract.read_waveform(Path(folder) / "follower.txt"),
                                                 extract.THD_FREQUENCY)
    except extract.ExtractError as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(f"thd_dbc = {distortion:.6g}")
    return 0


def git(*arguments):
    done = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    return done.stdout.strip()


def stamp(waveform):
    when = datetime.datetime.fromtimestamp(waveform.stat().st_mtime, datetime.timezone.utc)
    return when.strftime("%Y-%m-%d %H:%M UTC")


def report():
    """Both figures at 10 kHz, the model against frequency, and the document."""
    circuit = extract.thd_plus_noise_dbc(*extract.read_waveform(CIRCUIT_RUN / "follower.txt"), extract.THD_FREQUENCY)
    model = extract.thd_plus_noise_dbc(*extract.read_waveform(MODEL_RUN / "model" / "follower.txt"),
                                       extract.THD_FREQUENCY)
    card = MODEL_RUN / "rropamp_fit.spice"
    header = MODEL_RUN / "header.spice"

    swept = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    sweep = []
    for frequency in FREQUENCIES:
        netlist = extract.model_netlist(header.resolve(), card.resolve(), frequency)
        folder = extract.workspace(SWEEP / f"follower_{frequency:.0f}", netlist)
        extract.simulate(folder, "follower.sp")
        sweep.append((frequency, extract.thd_plus_noise_dbc(*extract.read_waveform(folder / "follower.txt"), frequency)))

    changed = git("status", "--porcelain", "--", "cells", "benches", "model", "signoff")
    tree = f"commit {git('rev-parse', '--short', 'HEAD')}" + (", with uncommitted changes" if changed else "")
    lines = [
        f".. Written by model/thd.py (make thd) from the runs named below, on {tree}",
        "",
        "=======================",
        "rropamp follower THD+N",
        "=======================",
        "",
        "The follower of the datasheet (2.6 Vpp sine through 1 kOhm, into 10 kOhm to VDD/2 and 10 pF) is "
        "simulated at tt, 3.3 V, 27 C, once on the transistors with the input stage extracted and once on "
        "the Verilog-A model fitted at the same corner. THD+N is the energy of all but the fundamental and "
        "DC over ten periods, after one period of settling, against the fundamental.",
        "",
        "1. At 10 kHz",
        "============",
        "",
        f"The transistors ran in ``signoff sim signoff/rropamp.toml thd --corner tt`` of {stamp(CIRCUIT_RUN / 'follower.txt')}, "
        f"and the model in ``signoff sim signoff/rropamp.toml model --corner tt`` of {stamp(MODEL_RUN / 'model' / 'follower.txt')}.",
        "",
        "===========  ===========",
        "Netlist      THD+N (dBc)",
        "===========  ===========",
        f"Transistors  {circuit:11.1f}",
        f"Model        {model:11.1f}",
        f"Difference   {model - circuit:+11.1f}",
        "===========  ===========",
        "",
        "2. Model against frequency",
        "==========================",
        "",
        f"The model fitted in that run was simulated at each frequency below by this script on {swept}.",
        "",
        "================  ===========",
        "Frequency (kHz)   THD+N (dBc)",
        "================  ===========",
    ]
    lines += [f"{frequency/1e3:16g}  {distortion:11.1f}" for frequency, distortion in sweep]
    lines += ["================  ===========", ""]
    DOCUMENT.write_text("\n".join(lines))
    print(f"thd: THD+N of the transistors {circuit:.1f} dBc, model {model:.1f} dBc at 10 kHz; wrote {DOCUMENT}")
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description="follower THD of the transistors and the model")
    parser.add_argument("step", choices=["post", "report"])
    options = parser.parse_args(argv)
    if options.step == "post":
        return post()
    try:
        return report()
    except (extract.ExtractError, OSError) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
