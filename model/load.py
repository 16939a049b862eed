#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# load.py  Judge the fitted model into 30 pF
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import extract  # noqa: E402
from extract import ExtractError  # noqa: E402

STEP_START = 1e-6       # the follower's 20 mV step, as in load.sp
STEP_SIZE  = 0.02
SETTLE_V   = 0.2e-3     # settling band of the datasheet


def step_figures(times, values, start=STEP_START, size=STEP_SIZE):
    """Overshoot in % of the step and settling time to SETTLE_V in ns, from the level before the step."""
    before = [value for time, value in zip(times, values) if time < start]
    after = [(time, value) for time, value in zip(times, values) if time >= start]
    if not before or len(after) < 2:
        raise ExtractError("the step waveform does not span the step")
    initial, final = before[-1], after[-1][1]
    rise = final - initial
    if abs(rise/size - 1) > 0.1:
        raise ExtractError(f"the output moved {1e3*rise:.4g} mV on a {1e3*size:.4g} mV step")
    overshoot = 100*max((value - final)/rise for _, value in after)
    outside = [time for time, value in after if abs(value - final) > SETTLE_V]
    settled = outside[-1] if outside else start
    if settled >= after[-1][0]:
        raise ExtractError("the step has not settled by the end of the waveform")
    return {"overshoot_pct": overshoot, "settling_ns": 1e9*(settled - start)}


def step_difference_pct(transistor, model, start=STEP_START, size=STEP_SIZE):
    """Largest difference of the two step responses, each from its level before the step, in % of the step."""
    (times, values), (model_times, model_values) = transistor, model
    if len(times) != len(model_times) or any(abs(a - b) > 1e-12 for a, b in zip(times, model_times)):
        raise ExtractError("the two step waveforms do not share one time grid")
    indices = [index for index, time in enumerate(times) if time < start]
    if not indices or indices[-1] + 2 > len(times):
        raise ExtractError("the step waveforms do not span the step")
    last = indices[-1]
    offset = model_values[last] - values[last]
    return 100*max(abs(model_value - value - offset)
                   for value, model_value in zip(values[last:], model_values[last:]))/size


def compare(transistor_folder, model_folder):
    """Figures of the model against the transistors into 30 pF, and the worse of the two errors."""
    open_loop = extract.compare_responses(extract.read_response(transistor_folder / "response_load.txt"),
                                          extract.read_response(model_folder / "response_load.txt"))
    transistor = extract.read_waveform(transistor_folder / "step_load.txt")
    model = extract.read_waveform(model_folder / "step_load.txt")
    figures = {"ugf_transistor_mhz": open_loop["transistor_mhz"], "ugf_model_mhz": open_loop["model_mhz"],
               "ugf_error_pct": open_loop["error_pct"]}
    for name, waveform in (("transistor", transistor), ("model", model)):
        step = step_figures(*waveform)
        figures[f"overshoot_{name}_pct"] = step["overshoot_pct"]
        figures[f"settling_{name}_ns"] = step["settling_ns"]
    figures["step_difference_pct"] = step_difference_pct(transistor, model)
    figures["error_pct"] = extract.worst([figures["ugf_error_pct"], figures["step_difference_pct"]])
    return figures
