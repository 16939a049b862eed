#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# curves.py  Datasheet plots, generated as PNG from bench runs
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from runfiles import RunFileError, read_config, written  # noqa: E402

BUILD     = "build/signoff"
OUT       = "doc"
CONFIG    = "signoff/rropamp.toml"
CORNERS   = ("tt", "ss_cold", "ss_hot", "ff_hot")
EXTRACTED = "rropamp_input, extracted"
SIZE_KB   = 80
WIDTH     = 6.0
HEIGHT    = 4.0
DPI       = 100

# The large rising step and the 1 V step about mid-supply of the step bench, in us
STEP_WINDOWS = ((1.8, 3.3), (31.8, 33.3))

# DC error of rropamp and of the PMOS-pair follower it replaces
DC_CORNERS   = ("tt", "ss_cold")
DC_FOLLOWERS = (("dc_error", "rropamp"), ("pmos_follower", "PMOS-pair follower"))
RAIL_GAP     = 0.15

# Handover edges of the handover bench, and the span shown after each, in us
HANDOVER_EDGES = (20.0, 50.0)
HANDOVER_SPAN  = (-0.3, 1.5)

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class CurveError(Exception):
    pass


# ===========================================================================
# Reading
# ===========================================================================

def run_file(build, bench, corner, name):
    return Path(build) / f"rropamp.sim.{bench}" / "spec" / bench / corner / name


def read_table(path, columns, named=True):
    """Columns of a wrdata file by name; with named=False the file has no header line."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if named:
        if not lines or lines[0] != list(columns):
            raise CurveError(f"{path}: header {' '.join(lines[0]) if lines else '(empty)'} "
                             f"is not {' '.join(columns)}")
        lines = lines[1:]
    data = {name: [] for name in columns}
    for number, line in enumerate(lines, start=1 + named):
        if len(line) != len(columns):
            raise CurveError(f"{path} line {number}: {len(line)} columns in place of {len(columns)}")
        for name, word in zip(columns, line):
            try:
                value = float(word)
            except ValueError:
                raise CurveError(f"{path} line {number}: {word!r} is not a number") from None
            if not math.isfinite(value):
                raise CurveError(f"{path} line {number}: {word} is not finite")
            data[name].append(value)
    if len(lines) < 2:
        raise CurveError(f"{path}: {len(lines)} points, too few to plot")
    return data


def read_gm(build, corner):
    path = run_file(build, "gm_curve", corner, "gm_curve.txt")
    data = read_table(path, ("cm_v", "gm_mhz", "loop_mv"))
    if min(data["gm_mhz"]) <= 0:
        raise CurveError(f"{path}: gm is not positive everywhere")
    return data


def read_bode(build):
    return read_table(run_file(build, "bode", "tt", "bode.txt"), ("frequency", "magnitude_db", "phase_deg"))


def read_step(build):
    path = run_file(build, "step", "tt", "step.txt")
    if path.is_file() and path.read_text().split()[:1] == ["time"]:
        data = read_table(path, ("time", "v(src)", "v(out)"))
        return {"time": data["time"], "source": data["v(src)"], "output": data["v(out)"]}

    # Without wr_singlescale, wrdata writes the time scale before each vector
    data = read_table(path, ("time", "source", "time_out", "output"), named=False)
    if data["time"] != data["time_out"]:
        raise CurveError(f"{path}: the two time columns differ")
    return data


def supplies(root=ROOT):
    try:
        corners = read_config(CONFIG, root).get("corner", [])
    except RunFileError as error:
        raise CurveError(str(error)) from None
    vdd = {entry.get("name"): entry.get("vdd") for entry in corners}
    missing = [corner for corner in CORNERS if not isinstance(vdd.get(corner), (int, float))]
    if missing:
        raise CurveError(f"{CONFIG}: no supply for corner {', '.join(missing)}")
    return {corner: float(vdd[corner]) for corner in CORNERS}


def run_note(build, bench, corners, view=None):
    """The bench, its corners, when they ran and which input stage they simulated."""
    stamps, views = [], set()
    for corner in corners:
        folder = run_file(build, bench, corner, "")
        for name in ("run.log", "cells.spice"):
            if not (folder / name).is_file():
                raise CurveError(f"{folder / name} is missing")
        stamps.append(written(folder / "run.log"))
        views.add("input stage extracted" if EXTRACTED in (folder / "cells.spice").read_text() else
                  "input stage schematic")
    when = stamps[0] if min(stamps) == max(stamps) else f"{min(stamps)} to {max(stamps)}"
    return f"the {bench} bench at {', '.join(corners)} ({when}, {view or ' and '.join(sorted(views))})"


def rising(path, values, name):
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise CurveError(f"{path}: {name} does not rise at every point")


def read_dc_error(build, bench, corner, supply):
    path = run_file(build, bench, corner, "dc_error.txt")
    data = read_table(path, ("input_v", "error_mv"))
    inputs = data["input_v"]
    rising(path, inputs, "the input")
    if abs(inputs[0]) > 1e-6 or abs(inputs[-1] - supply) > 1e-6:
        raise CurveError(f"{path}: the sweep runs from {inputs[0]:g} V to {inputs[-1]:g} V, "
                         f"not from 0 V to {supply:g} V")
    return data


def interpolate(x, xs, ys):
    for index in range(1, len(xs)):
        if xs[index - 1] <= x <= xs[index]:
            share = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
            return ys[index - 1] + share * (ys[index] - ys[index - 1])
    raise CurveError(f"{x:g} lies outside the curve, {xs[0]:g} to {xs[-1]:g}")


def dc_figures(data, supply, gap=RAIL_GAP):
    """Follower error in mV at the rails, a gap inside each rail, mid-supply, and the largest between the gaps."""
    inputs, errors = data["input_v"], data["error_mv"]
    inside = [(error, level) for level, error in zip(inputs, errors) if gap - 1e-9 <= level <= supply - gap + 1e-9]
    if not inside:
        raise CurveError(f"no point between {gap:g} V and {supply - gap:g} V")
    worst, worst_at = max(inside, key=lambda point: abs(point[0]))
    return {
        "ground":   errors[0],
        "low":      interpolate(gap, inputs, errors),
        "mid":      interpolate(supply / 2, inputs, errors),
        "high":     interpolate(supply - gap, inputs, errors),
        "top":      errors[-1],
        "worst":    worst,
        "worst_at": worst_at,
    }


def read_handover(build):
    path = run_file(build, "handover", "tt", "handover.txt")
    data = read_table(path, ("time", "node"), named=False)
    rising(path, data["time"], "time")
    return data


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?[a-z]*", word.lower())
    if not match:
        raise ValueError(word)
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def read_pwl(path, source):
    """Corner times and values of a PWL source on one line of a deck."""
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} is missing")
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words or words[0].lower() != source.lower():
            continue
        match = re.search(r"pwl\s*\(([^)]*)\)", line, re.IGNORECASE)
        if not match:
            raise CurveError(f"{path} line {number}: {source} is not a PWL source on one line")
        try:
            numbers = [spice_number(word) for word in match.group(1).replace(",", " ").split()]
        except ValueError as error:
            raise CurveError(f"{path} line {number}: {error} is not a number") from None
        if len(numbers) < 4 or len(numbers) % 2:
            raise CurveError(f"{path} line {number}: {len(numbers)} numbers in the PWL of {source}, not pairs")
        data = {"time": numbers[0::2], "value": numbers[1::2]}
        rising(f"{path} line {number}", data["time"], f"the time of {source}")
        return data
    raise CurveError(f"{path}: no source {source}")


def unity_crossing(frequency, magnitude):
    for index in range(1, len(frequency)):
        if magnitude[index - 1] >= 0 > magnitude[index]:
            low, high = math.log10(frequency[index - 1]), math.log10(frequency[index])
            share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
            return 10 ** (low + share * (high - low))
    raise CurveError("the open-loop gain never falls through 0 dB")


# ===========================================================================
# Plots
# ===========================================================================

def figure(rows=1, columns=1):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    shape, axes = pyplot.subplots(rows, columns, figsize=(WIDTH, HEIGHT), dpi=DPI, sharex=columns == 1,
                                  squeeze=False)
    return shape, [axis for row in axes for axis in row]


def save(shape, path, source):
    import matplotlib.pyplot as pyplot
    shape.tight_layout()
    shape.savefig(path, dpi=DPI, metadata={"Software": "doc/curves.py",
                                           "Description": f"Generated by doc/curves.py from {source}"})
    pyplot.close(shape)
    size = path.stat().st_size / 1024
    if size > SIZE_KB:
        path.unlink()
        raise CurveError(f"{path} came to {size:.0f} kB, over {SIZE_KB} kB, and was removed")
    print(f"wrote {path} ({size:.0f} kB) from {source}")


def plot_gm(build, out):
    curves = {corner: read_gm(build, corner) for corner in CORNERS}
    shape, (axis,) = figure()
    for corner, data in curves.items():
        mean = sum(data["gm_mhz"]) / len(data["gm_mhz"])
        axis.plot(data["cm_v"], [gm / mean for gm in data["gm_mhz"]], label=f"{corner} (mean {mean:.2f} MHz)")
    axis.set_xlabel("Input common mode (V)")
    axis.set_ylabel("gm, normalised to its curve's mean")
    axis.set_title("Input gm over common mode")
    axis.grid(True, alpha=0.4)
    axis.legend(fontsize=8)
    save(shape, out / "rropamp_gm_curve.png", f"the gm_curve bench at {', '.join(CORNERS)}")


def plot_bode(build, out):
    data = read_bode(build)
    from matplotlib.ticker import MultipleLocator
    ugf = unity_crossing(data["frequency"], data["magnitude_db"])
    shape, (gain, phase) = figure(2)
    gain.semilogx(data["frequency"], data["magnitude_db"])
    phase.semilogx(data["frequency"], data["phase_deg"])
    for axis in (gain, phase):
        axis.axvline(ugf, color="grey", linestyle="--", linewidth=0.8)
        axis.grid(True, which="both", alpha=0.3)
    gain.set_ylabel("Gain (dB)")
    gain.set_title(f"Open loop at tt, common mode VDD/2, unity gain at {ugf / 1e6:.1f} MHz", fontsize=10)
    phase.yaxis.set_major_locator(MultipleLocator(90))
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    save(shape, out / "rropamp_bode.png", "the bode bench at tt")


def plot_step(build, out):
    data = read_step(build)
    windows = []
    for start, stop in STEP_WINDOWS:
        points = [index for index, time in enumerate(data["time"]) if start <= time * 1e6 <= stop]
        source = [data["source"][index] for index in points]
        if len(points) < 2 or max(source) - min(source) < 0.5:
            raise CurveError(f"the source of step.txt does not step between {start} us and {stop} us")
        windows.append(points)

    shape, axes = figure(columns=len(windows))
    for axis, points in zip(axes, windows):
        microseconds = [data["time"][index] * 1e6 for index in points]
        source = [data["source"][index] for index in points]
        axis.plot(microseconds, source, label="source")
        axis.plot(microseconds, [data["output"][index] for index in points], label="output")
        axis.set_title(f"{source[0]:.2f} V to {source[-1]:.2f} V", fontsize=10)
        axis.set_xlabel("Time (us)")
        axis.grid(True, alpha=0.4)
    axes[0].set_ylabel("Voltage (V)")
    axes[0].legend(fontsize=8)
    shape.suptitle("Follower step response at tt", fontsize=11)
    save(shape, out / "rropamp_step.png", "the step bench at tt")


def plot_dc_error(build, out):
    vdd = supplies()
    curves = {(bench, corner): read_dc_error(build, bench, corner, vdd[corner])
              for bench, _ in DC_FOLLOWERS for corner in DC_CORNERS}
    notes = [run_note(build, "dc_error", DC_CORNERS),
             run_note(build, "pmos_follower", DC_CORNERS, view="PMOS pair schematic")]

    # Error in mV, the worst between the gaps and its input in V
    print(f"{'bench':<15}{'corner':<9}{'0 V':>11}{'0.15 V':>11}{'VDD/2':>11}{'VDD-0.15':>11}"
          f"{'VDD':>11}{'worst':>11}{'at (V)':>8}")
    for (bench, corner), data in curves.items():
        figures = dc_figures(data, vdd[corner])
        print(f"{bench:<15}{corner:<9}" + "".join(f"{figures[key]:>+11.4f}" for key in
              ("ground", "low", "mid", "high", "top", "worst")) + f"{figures['worst_at']:>8.2f}")

    shape, axes = figure(columns=len(DC_FOLLOWERS))
    for axis, (bench, name) in zip(axes, DC_FOLLOWERS):
        for corner in DC_CORNERS:
            data = curves[bench, corner]
            axis.plot(data["input_v"], data["error_mv"], label=f"{corner}, VDD {vdd[corner]:g} V")
        axis.set_yscale("symlog", linthresh=0.01)
        axis.set_title(name, fontsize=10)
        axis.set_xlabel("Input (V)")
        axis.grid(True, which="both", alpha=0.3)
    axes[1].sharey(axes[0])
    axes[0].set_ylabel("Output - input (mV)")
    axes[0].legend(fontsize=8)
    shape.suptitle("Follower DC error, 1 kOhm source, 10 kOhm and 10 pF load", fontsize=11)
    save(shape, out / "rropamp_dc_error.png", " and ".join(notes))


def plot_handover(build, out):
    # The bench saves the node alone, so EN is drawn from the PWL sources of the deck that ran
    node = read_handover(build)
    deck = run_file(build, "handover", "tt", "run.sp")
    enables = {name: read_pwl(deck, source) for name, source in (("EN of A", "VENA"), ("EN of B", "VENB"))}
    note = run_note(build, "handover", ("tt",))
    microseconds = [time * 1e6 for time in node["time"]]
    for edge in HANDOVER_EDGES:
        if not microseconds[0] < edge + HANDOVER_SPAN[0] < edge + HANDOVER_SPAN[1] < microseconds[-1]:
            raise CurveError(f"handover.txt does not cover {edge:g} us and the {HANDOVER_SPAN[1]:g} us after it")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    shape, axes = pyplot.subplot_mosaic([["node", "node"], ["first", "second"], ["enable", "enable"]],
                                        figsize=(WIDTH, HEIGHT * 1.25), dpi=DPI,
                                        gridspec_kw={"height_ratios": (2, 2, 1)})
    axes["node"].plot(microseconds, node["node"])
    axes["node"].set_title("Two followers on one node at tt, A at 0.3 VDD and B at 0.7 VDD", fontsize=10)
    for key, edge in zip(("first", "second"), HANDOVER_EDGES):
        start, stop = edge + HANDOVER_SPAN[0], edge + HANDOVER_SPAN[1]
        points = [index for index, time in enumerate(microseconds) if start <= time <= stop]
        axes[key].plot([microseconds[index] - edge for index in points], [node["node"][index] for index in points])
        axes[key].set_title(f"after the edge at {edge:g} us", fontsize=9)
        axes[key].set_xlabel("Time from the edge (us)")
    for name, data in enables.items():
        times = [time * 1e6 for time in data["time"]] + [microseconds[-1]]
        axes["enable"].plot(times, data["value"] + data["value"][-1:], label=name)
    axes["node"].set_ylabel("Node (V)")
    axes["first"].set_ylabel("Node (V)")
    axes["enable"].set_ylabel("EN (V)")
    axes["enable"].set_xlabel("Time (us)")
    axes["enable"].legend(fontsize=8, loc="center right")
    axes["enable"].sharex(axes["node"])
    for axis in axes.values():
        axis.grid(True, alpha=0.4)
    save(shape, out / "rropamp_handover.png", note)


def plot_application(build, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    from matplotlib.patches import Polygon, Rectangle

    shape, axis = pyplot.subplots(figsize=(WIDTH, HEIGHT * 0.75), dpi=DPI)
    axis.set_xlim(0, 12)
    axis.set_ylim(0, 7)
    axis.set_axis_off()
    axis.set_title("Two rropamp followers on one monitor ADC input", fontsize=10)
    line = {"color": "black", "linewidth": 1.2}
    node_x = 8.2

    # Followers, the inverting input on top so the feedback runs over each
    for middle, signal in ((5.3, "receive power"), (2.7, "bias monitor")):
        axis.add_patch(Polygon([(3.5, middle + 0.9), (3.5, middle - 0.9), (5.3, middle)], fill=False, **line))
        axis.text(3.62, middle + 0.35, "-", fontsize=9, va="center")
        axis.text(3.62, middle - 0.35, "+", fontsize=9, va="center")
        axis.text(3.95, middle, "rropamp", fontsize=7, va="center")
        axis.plot([1.8, 3.5], [middle - 0.35] * 2, **line)
        axis.text(1.7, middle - 0.35, signal, fontsize=8, ha="right", va="center")
        axis.plot([5.3, node_x], [middle, middle], **line)
        axis.plot([5.7, 5.7, 3.1, 3.1, 3.5], [middle, middle + 1.1, middle + 1.1, middle + 0.35, middle + 0.35],
                  **line)
        axis.plot(5.7, middle, "o", color="black", markersize=3)
        axis.text(4.5, middle - 0.75, "EN", fontsize=7, color="tab:blue")

    # EN lines from core logic
    enable = {"color": "tab:blue", "linewidth": 1.0}
    axis.plot([4.4, 4.4, 6.4, 6.4], [4.85, 4.3, 4.3, 0.9], **enable)
    axis.plot([4.4, 4.4], [2.25, 0.9], **enable)
    axis.add_patch(Rectangle((3.6, 0.1), 3.6, 0.8, fill=False, edgecolor="tab:blue", linewidth=1.2))
    axis.text(5.4, 0.5, "core logic, 1.2 V", fontsize=8, ha="center", va="center", color="tab:blue")

    # Shared node and ADC
    axis.plot([node_x, node_x], [2.7, 5.3], **line)
    axis.plot([node_x, 9.3], [4.0, 4.0], **line)
    axis.plot(node_x, 4.0, "o", color="black", markersize=4)
    axis.add_patch(Rectangle((9.3, 3.2), 2.2, 1.6, fill=False, **line))
    axis.text(10.4, 4.0, "monitor\nADC", fontsize=9, ha="center", va="center")
    axis.text(node_x + 0.15, 5.45, "one EN high at a time,\nthe other output off", fontsize=7, va="bottom")
    save(shape, out / "rropamp_application.png", "a drawing, no simulation")


# ===========================================================================
# Main
# ===========================================================================

PLOTS = {"gm": plot_gm, "bode": plot_bode, "step": plot_step, "dc_error": plot_dc_error,
         "handover": plot_handover, "application": plot_application}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the datasheet plots from the curve benches' run folders")
    parser.add_argument("--build", default=str(ROOT / BUILD))
    parser.add_argument("--out", default=str(ROOT / OUT))
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=f"some of {', '.join(PLOTS)}; all by default")
    args = parser.parse_args(argv)
    plots = args.plots or list(PLOTS)
    unknown = [name for name in plots if name not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}")

    # Each plot is tried, so one missing run does not hide the others
    failed = []
    for name in plots:
        try:
            PLOTS[name](args.build, Path(args.out))
        except ImportError as error:
            print(f"curves.py: error: {error.name} is missing (python3 -m pip install matplotlib)", file=sys.stderr)
            return 1
        except CurveError as error:
            print(f"curves.py: error: {name} plot not drawn: {error}", file=sys.stderr)
            failed.append(name)
    if failed:
        print(f"curves.py: {len(failed)} of {len(plots)} plots failed ({', '.join(failed)})", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
