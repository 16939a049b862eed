#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# extract.py  Fit the Verilog-A model and judge it on the transistors
# ---------------------------------------------------------------------------
import argparse
import cmath
import math
import os
import re
import statistics
import subprocess
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model"
OSDI  = ROOT / "build" / "model" / "rropamp.osdi"
TOP   = ROOT / "cells" / "rropamp.spice"

GRID          = 21          # gm points, 0 to VDD
GM_FREQUENCY  = 1e6         # gm read as |A| f here
LOAD_R        = 10e3        # load of every model deck, to VDD/2
LOAD_C        = 10e-12
FIT_TOP       = 0.5         # highest fitted frequency, share of the transistors' UGF
FIT_SPAN      = 8           # fitted band, FIT_TOP over FIT_SPAN to FIT_TOP
VDD_OVERLAP   = 1.725       # lowest supply with the pairs overlapping, make overlap at tt
LEVELS        = 12          # output levels of the gain against level sweep
THD_FREQUENCY = 10e3
THD_PERIODS   = 10          # analysed, after one settling period
TIMEOUT       = 1800

# Power-down mode
FOLLOW_MV     = 10          # level error that shows a follower on, or its output free while off
ON_TOLERANCE  = 0.02        # supply current on after enable, share of the current before
ENABLE_MATCH  = 0.005       # half time met to this share of the transistors'
ENABLE_ROUNDS = 6
LIMIT_MATCH   = 0.005       # output current at a rail met to this share of the transistors'
LIMIT_ROUNDS  = 6
EN_WIDTH      = 0.2e-3      # EN transition width, far inside the receiver's hysteresis
OFF_DELAY     = 10e-9
G_OFF         = 1e-10       # output leakage off, to each rail

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE  = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", re.M)
FAILED = re.compile(r"(?im)^\s*error\b|failed!|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|measure.*failed|unknown model|could not find")


class ExtractError(Exception):
    pass


# ============================================================================
# Reading printouts and data files
# ============================================================================

def read_printed(text):
    """Every 'name = value' line of a printout, the values of each name in order."""
    printed = {}
    for name, value in VALUE.findall(text):
        printed.setdefault(name, []).append(float(value))
    return printed


def need(printed, name, count=1):
    values = printed.get(name, [])
    if len(values) != count or not all(math.isfinite(value) for value in values):
        raise ExtractError(f"the simulation printed {len(values)} values of {name}, not {count} numbers")
    return values if count > 1 else values[0]


def read_columns(path, columns):
    """Rows of a wrdata file with exactly this many numeric columns."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ExtractError(f"no data file: {error}")
    rows = []
    for line in lines:
        if not line.strip():
            continue
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ExtractError(f"{path}: unreadable line '{line[:60]}'") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise ExtractError(f"{path}: line '{line[:60]}' does not hold {columns} numbers")
        rows.append(row)
    if len(rows) < 2:
        raise ExtractError(f"{path} holds fewer than two rows")
    return rows


def read_response(path):
    """Frequencies and complex values of a wrdata file of real and imaginary parts."""
    rows = read_columns(path, 3)
    frequencies = [row[0] for row in rows]
    if any(later <= earlier or earlier <= 0 for earlier, later in zip(frequencies, frequencies[1:])):
        raise ExtractError(f"{path}: frequencies do not rise")
    return frequencies, [complex(row[1], row[2]) for row in rows]


def read_waveform(path):
    rows = read_columns(path, 2)
    return [row[0] for row in rows], [row[1] for row in rows]


def value_at(frequencies, values, frequency):
    """Response at a frequency of the sweep, interpolated in log frequency."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ExtractError(f"{frequency:g} Hz lies outside the sweep")
    for index in range(1, len(frequencies)):
        if frequencies[index] >= frequency:
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            share = (math.log(frequency) - low)/(high - low)
            return values[index - 1] + share*(values[index] - values[index - 1])


# ============================================================================
# Judging
# ============================================================================

def unity_crossings(frequencies, values):
    """Every frequency at which |A| passes 0 dB, either way, interpolated in log-log."""
    crossings = []
    for index in range(1, len(frequencies)):
        before, after = abs(values[index - 1]), abs(values[index])
        if (before >= 1) != (after >= 1) and before > 0 and after > 0:
            low, high = math.log(frequencies[index - 1]), math.log(frequencies[index])
            share = -math.log(before)/(math.log(after) - math.log(before))
            crossings.append(math.exp(low + share*(high - low)))
    return crossings


def ugf(frequencies, values):
    """Unity-gain frequency, the first 0 dB crossing, and the number of crossings."""
    if abs(values[0]) < 1:
        raise ExtractError("the response starts below 0 dB")
    crossings = unity_crossings(frequencies, values)
    if not crossings:
        raise ExtractError("the response never falls to 0 dB")
    return crossings[0], len(crossings)


def error_pct(transistor, model, what):
    """Unsigned difference of the model, in % of the transistors' figure."""
    if not (transistor > 0 and math.isfinite(model)):
        raise ExtractError(f"no {what} to compare ({transistor}, {model})")
    return 100*abs(model - transistor)/transistor


def ugf_error_pct(transistor_hz, model_hz):
    """Unsigned UGF difference of the model, in % of the transistors'."""
    if not (transistor_hz > 0 and model_hz > 0):
        raise ExtractError(f"no UGF to compare ({transistor_hz}, {model_hz})")
    return error_pct(transistor_hz, model_hz, "UGF")


def compare_responses(transistor, model):
    """UGF of each response, judged at its first crossing, the unsigned error and the crossing counts."""
    transistor_hz, transistor_count = ugf(*transistor)
    model_hz, model_count = ugf(*model)
    return {"transistor_mhz": transistor_hz/1e6, "model_mhz": model_hz/1e6,
            "error_pct": ugf_error_pct(transistor_hz, model_hz),
            "crossings_transistor": transistor_count, "crossings_model": model_count}


def worst(values):
    if not values:
        raise ExtractError("no values to take the worst of")
    return max(values)


def gap_error_pct(transistor_v, model_v):
    if transistor_v <= 0:
        raise ExtractError(f"a transistor swing gap of {transistor_v} V cannot be compared")
    return error_pct(transistor_v, model_v, "swing gap")


def near(printed, names, meaning):
    """Stop unless every level error printed under names lies within FOLLOW_MV."""
    for name in names:
        error = need(printed, name)
        if abs(error) > FOLLOW_MV:
            raise ExtractError(f"{name} is {error:.4g} mV, so {meaning}")


def positive(printed, names, what):
    values = [need(printed, name) for name in names]
    if not all(value > 0 for value in values):
        raise ExtractError(f"the {what} is not positive ({', '.join(f'{value:g}' for value in values)})")
    return values


def same_current(printed, before, after):
    """Stop unless the supply current printed as after lies within ON_TOLERANCE of the one before."""
    earlier, later = positive(printed, (before, after), "supply current on")
    if abs(later/earlier - 1) > ON_TOLERANCE:
        raise ExtractError(f"{after} is {later:.4g} uA against {earlier:.4g} uA of {before}, "
                           "so a bias loop was not running in both")


def enable_figures(printed):
    """Enable and half times of the slower follower in us, and the supply current off of one amplifier in nA."""
    near(printed, ("before_low_mv", "before_high_mv", "follow_low_mv", "follow_high_mv"), "a follower is not on")
    near(printed, ("off_low_mv", "off_high_mv"), "an output is driven while off")
    same_current(printed, "on_before_ua", "on_after_ua")
    times = positive(printed, ("enable_low_us", "enable_high_us"), "enable time")
    halves = positive(printed, ("half_low_us", "half_high_us"), "half time")
    off, = positive(printed, ("off_current_na",), "supply current off")
    return {"enable_us": worst(times), "half_us": worst(halves), "off_na": off}


def switch_levels(printed):
    """EN levels rising and falling of a receiver or follower ramp, in V; the rising one must lie higher."""
    rise, fall = positive(printed, ("rise_v", "fall_v"), "EN switch level")
    if not rise > fall:
        raise ExtractError(f"the rising EN level {rise:.4g} V does not lie above the falling one {fall:.4g} V")
    return {"rise_v": rise, "fall_v": fall}


def limit_currents(printed):
    """Currents sourced into OUT held at VSS and sunk from OUT held at VDD, in mA."""
    source, sink = positive(printed, ("source_ma", "sink_ma"), "output current at a rail")
    return {"source_ma": source, "sink_ma": sink}


def handover_time(printed):
    """Handover time of the slower edge in us."""
    near(printed, ("follow_a_mv", "follow_b_mv"), "a follower does not hold the node in its turn")
    same_current(printed, "on_a_ua", "on_a_again_ua")
    return worst(positive(printed, ("handover_up_us", "handover_down_us"), "handover time"))


def thd_plus_noise_dbc(times, values, frequency, periods=THD_PERIODS):
    """Energy of all but the fundamental and DC over the last whole periods, against the fundamental."""
    if len(times) != len(values) or len(times) < 3:
        raise ExtractError("the waveform is too short")
    step = (times[-1] - times[0])/(len(times) - 1)
    if step <= 0 or any(abs((later - earlier) - step) > 1e-3*step
                        for earlier, later in zip(times, times[1:])):
        raise ExtractError("the waveform is not uniformly sampled")
    count = round(periods/frequency/step)
    if count < 40*periods or count > len(values):
        raise ExtractError(f"the waveform holds fewer than {periods} periods of {frequency} Hz")

    # Least squares of DC and the fundamental, so a window of not quite whole
    # periods (ngspice rounds the sample step to six digits) leaks nothing
    window = values[-count:]
    turn = 2*math.pi*frequency*step
    basis = [(1.0, math.cos(turn*index), math.sin(turn*index)) for index in range(count)]
    normal = [[sum(row[i]*row[j] for row in basis) for j in range(3)] for i in range(3)]
    right = [sum(row[i]*value for row, value in zip(basis, window)) for i in range(3)]
    mean, cosine, sine = solve(normal, right)
    fundamental = math.hypot(cosine, sine)
    if fundamental == 0:
        raise ExtractError("the waveform has no fundamental")
    residue = sum((value - mean - cosine*row[1] - sine*row[2])**2 for row, value in zip(basis, window))/count
    return 10*math.log10(max(residue, 1e-24*fundamental**2)/(fundamental**2/2))


# ============================================================================
# Fits
# ============================================================================

def load_impedance(frequency):
    return 1/(1/LOAD_R + 2j*math.pi*frequency*LOAD_C)


def pair_response(frequency, fp2, qp2, fz):
    """Non-dominant poles and zero (1 + s/wz)/(1 + s/(q w2) + s^2/w2^2)."""
    ratio = frequency/fp2
    return complex(1, frequency/fz)/complex(1 - ratio**2, ratio/qp2)


def solve(matrix, vector):
    """Linear equations by Gauss elimination with partial pivoting."""
    size = len(vector)
    rows = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise ExtractError("the fit equations are singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column]/rows[column][column]
            rows[row] = [value - factor*lead for value, lead in zip(rows[row], rows[column])]
    solution = [0.0]*size
    for row in reversed(range(size)):
        solution[row] = (rows[row][size] - sum(rows[row][column]*solution[column]
                                               for column in range(row + 1, size)))/rows[row][row]
    return solution


def least_squares(rows, targets):
    size = len(rows[0])
    normal = [[sum(row[i]*row[j] for row in rows) for j in range(size)] for i in range(size)]
    right = [sum(row[i]*target for row, target in zip(rows, targets)) for i in range(size)]
    return solve(normal, right)


def fit_pair(frequencies, response, gain, reading_hz, top_hz):
    """Pole pair and zero from the open-loop response between top_hz/FIT_SPAN and top_hz.

    The model's response into the fitted load is gain/(1 + s/wd) times (1 + s tz)/(1 + s b + s^2 c),
    so with the dominant pole taken out its inverse is linear in tz, b and c. Returns fp2, qp2, fz
    and the gain-bandwidth at mid-supply.
    """
    points = [(frequency, value) for frequency, value in zip(frequencies, response)
              if top_hz/FIT_SPAN <= frequency <= top_hz]
    if len(points) < 6:
        raise ExtractError(f"fewer than six points of the response lie below {top_hz/1e6:.4g} MHz")
    if not (gain > 1 and reading_hz > 0):
        raise ExtractError(f"no pair from a gain of {gain} and |A| f of {reading_hz} Hz")

    gbw = reading_hz
    for _ in range(4):
        corner = gbw/gain
        rows, targets = [], []
        for frequency, value in points:
            s = 2j*math.pi*frequency
            inverse = gain/(value*complex(1, frequency/corner))
            weight = 1/abs(s)
            columns = [s*weight, s*s*weight, -s*inverse*weight]
            target = (inverse - 1)*weight
            rows += [[column.real for column in columns], [column.imag for column in columns]]
            targets += [target.real, target.imag]
        b, c, tz = least_squares(rows, targets)
        if not (b > 0 and c > 0 and math.isfinite(tz)):
            raise ExtractError(f"no stable pole pair fits the response below {top_hz/1e6:.4g} MHz "
                               f"(s term {b:.4g} s, s^2 term {c:.4g} s^2)")
        fp2 = 1/(2*math.pi*math.sqrt(c))
        qp2 = math.sqrt(c)/b
        fz = 1/(2*math.pi*tz) if tz != 0 else math.inf
        gbw = gbw_parameter(reading_hz, fp2, qp2, fz)
    return fp2, qp2, fz, gbw


def gbw_parameter(reading_hz, fp2, qp2, fz):
    """Gain-bandwidth whose model reads reading_hz as |A| f at GM_FREQUENCY."""
    return reading_hz/abs(pair_response(GM_FREQUENCY, fp2, qp2, fz))


def output_resistance(frequencies, impedance, top_hz):
    """Median open-loop output resistance of the amplifier alone, load taken out, below top_hz."""
    band = [1/(1/value - 1/load_impedance(frequency)) for frequency, value in zip(frequencies, impedance)
            if top_hz/FIT_SPAN <= frequency <= top_hz and value != 0]
    if len(band) < 3:
        raise ExtractError(f"fewer than three output impedance points lie below {top_hz/1e6:.4g} MHz")
    resistance = statistics.median(abs(value) for value in band)
    if not resistance > 0:
        raise ExtractError("the output impedance is not positive")
    return resistance


def relative_gain_db(distance, gap, knee, middle):
    """Model gain at an output distance from mid-supply, against its gain at mid-supply."""
    half = middle - gap
    share = abs(distance)/half
    if share >= 1:
        return -math.inf
    return 20*(knee + 1)/knee*math.log10(1 - share**knee)


def gap_parameter(target, knee, middle, gain, gbw_ratio, slew_volts):
    """Gap parameter at which the model follower stops target volts from its rail.

    At the rail the follower's input error equals the gap, so the first stage carries
    gm tanh(ratio target/slew_volts) and the share of its load is set by the DC gain. gbw_ratio is
    the gain-bandwidth at the rail's common mode against mid-supply, slew_volts the slew current
    over the mid-supply gm.
    """
    if not (0 < target < middle and knee >= 1 and gain > 1 and gbw_ratio > 0 and slew_volts > 0):
        raise ExtractError(f"no gap parameter for a follower gap of {target} V")
    level = middle - target
    share = level/(gain*slew_volts*math.tanh(gbw_ratio*target/slew_volts))
    if not 0 < share < 1:
        raise ExtractError(f"a follower gap of {target} V needs a gain share of {share:.4g}")
    room = share**(knee/(knee + 1))
    return middle - level/(1 - room)**(1/knee)


def next_delay(history, target):
    """Enable delay for the next model run from the (delay, half time) pairs so far, by secant.

    The first step takes the time to move one for one with the delay.
    """
    if not history or target <= 0:
        raise ExtractError("no enable time to fit the delay from")
    delay, time = history[-1]
    slope = 1.0
    if len(history) > 1:
        earlier_delay, earlier_time = history[-2]
        if delay != earlier_delay and (time - earlier_time)/(delay - earlier_delay) > 0:
            slope = (time - earlier_time)/(delay - earlier_delay)
    following = delay + (target - time)/slope
    if not following > 0:
        raise ExtractError(f"the model follower takes {1e6*(time - delay):.4g} us after its delay, "
                           f"longer than the transistors' half time of {1e6*target:.4g} us")
    return following


def fit_limit(distances, gains_db, target, middle, gain, gbw_ratio, slew_volts):
    """Gap and knee of one side: the follower stops target volts from the rail, and the gain drop
    against output level is met as closely as that allows."""
    if len(distances) != len(gains_db) or len(distances) < 2:
        raise ExtractError("an output limit needs two or more levels")
    if not all(math.isfinite(value) for value in list(distances) + list(gains_db) + [target]):
        raise ExtractError("an output level, gain or gap is not a number")
    room = middle - max(abs(distance) for distance in distances)
    best = None
    for step in range(1000):
        knee = 100**(step/999)
        gap = gap_parameter(target, knee, middle, gain, gbw_ratio, slew_volts)
        if not 0 < gap < room:
            continue
        cost = sum((relative_gain_db(distance, gap, knee, middle) - level_gain)**2
                   for distance, level_gain in zip(distances, gains_db))
        if best is None or cost < best[0]:
            best = (cost, gap, knee)
    if best is None:
        raise ExtractError(f"no knee of 1 to 100 gives a follower gap of {1e3*target:.4g} mV")
    return best[1], best[2]


# ============================================================================
# Simulation
# ============================================================================

def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    libraries = sorted(kit.glob("*.osdi"))
    if not libraries:
        raise ExtractError(f"no OSDI libraries in {kit}")
    if not OSDI.is_file():
        raise ExtractError(f"no compiled model at {OSDI}; run make model")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi '{library}'" for library in libraries + [OSDI]]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def simulate(folder, deck):
    """Run a deck of model/ in folder, where dut.spice defines the amplifier; its printout."""
    try:
        # signoff points ngspice at its own .spiceinit, which lacks the model's OSDI
        done = subprocess.run(["ngspice", "-b", str(DECKS / deck)], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(Path(folder).resolve())))
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ExtractError(f"ngspice did not finish {deck}: {error}")
    log = done.stdout + done.stderr
    name = Path(deck).stem
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILED.search(log):
        raise ExtractError(f"ngspice failed on {deck}, see {folder / (name + '.log')}")
    return read_printed(done.stdout)


def transistor_netlist(header, netlist, frequency=THD_FREQUENCY):
    top = [line for line in TOP.read_text().splitlines() if not line.lower().startswith(".include")]
    return (f".include {header}\n.include {netlist}\n.param thd_frequency={frequency:g}\n"
            + "\n".join(top) + "\n")


def model_card(parameters):
    pairs = " ".join(f"{name}={value:.8g}" for name, value in parameters.items())
    return f".model rropamp_fit rropamp {pairs}\n"


def model_netlist(header, card, frequency=THD_FREQUENCY):
    return (f".include {header}\n.include {card}\n.include {DECKS / 'rropamp_model.spice'}\n"
            f".param thd_frequency={frequency:g}\n")


def workspace(folder, netlist):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "dut.spice").write_text(netlist)
    return folder


# ============================================================================
# Model bench
# ============================================================================

def fit(folder, vdd, ramp=False, judged=True, switched=True):
    """Transistor figures at this corner and the model parameters fitted from them.

    judged adds the transistors' figures that the model is judged on and that fit nothing (the
    handover time), and ramp the follower's switch levels on an EN ramp. Without switched, the EN,
    off-state and current-limit decks are not run, and the card leaves en_delay, idd_off, en_rise,
    en_fall and the two limits at the model's defaults: a bench with EN held on and currents far below
    the limit reaches none of them.
    """
    middle = vdd/2
    loop = simulate(folder, "openloop.sp")
    step = simulate(folder, "step.sp")
    swing = simulate(folder, "swing.sp")
    enable, levels, limits = {}, {}, {}
    if switched:
        enable = enable_figures(simulate(folder, "enable.sp"))
        levels = switch_levels(simulate(folder, "receiver.sp"))
        limits = limit_currents(simulate(folder, "short.sp"))
    figures = {
        "grid": need(loop, "grid_hz", GRID),
        "levels": need(loop, "level_v", LEVELS),
        "level_gains": need(loop, "level_gain_db", LEVELS),
        "idd_ua": need(loop, "idd_ua"),
        "slew_rise": need(step, "slew_rise_v_per_us"),
        "slew_fall": need(step, "slew_fall_v_per_us"),
        "gap_low": need(swing, "low_v"),
        "gap_high": need(swing, "high_gap_v"),
        **enable,
        **levels,
        **limits,
    }
    if judged:
        figures["handover_us"] = handover_time(simulate(folder, "handover.sp"))
    for name in ("idd_low_ua", "iss_low_ua", "idd_high_ua", "iss_high_ua"):
        figures[name] = need(swing, name)
    for side in ("low", "mid", "high"):
        figures[side] = read_response(folder / f"response_{side}.txt")
    figures["impedance"] = read_response(folder / "impedance.txt")

    frequencies, response = figures["mid"]
    gain = abs(value_at(frequencies, response, 1.0))
    figures["ugf"], _ = ugf(frequencies, response)
    top = FIT_TOP*figures["ugf"]
    rout = output_resistance(*figures["impedance"], top)
    fp2, qp2, fz, gbw = fit_pair(frequencies, response, gain, figures["grid"][GRID//2], top)
    grid = [gbw_parameter(reading, fp2, qp2, fz) for reading in figures["grid"]]

    # Gap and knee from the follower at the rail and the gain against output level
    gain_db = 20*math.log10(gain)
    sides = {"low": (grid[0], figures["slew_fall"]), "high": (grid[-1], figures["slew_rise"])}
    limits = {}
    for side, (rail_gbw, slew) in sides.items():
        levels = [(level - middle, level_gain - gain_db) for level, level_gain
                  in zip(figures["levels"], figures["level_gains"]) if (level < middle) == (side == "low")]
        limits[side] = fit_limit(*zip(*levels), figures[f"gap_{side}"], middle, gain,
                                 rail_gbw/grid[GRID//2], slew*1e6/(2*math.pi*gbw))

    parameters = {f"gbw{index:02d}": value for index, value in enumerate(grid)}
    parameters.update(gain_db=gain_db, fp2=fp2, qp2=qp2, fz=fz,
                      slew_rise=figures["slew_rise"]*1e6, slew_fall=figures["slew_fall"]*1e6,
                      gap_low=limits["low"][0], gap_high=limits["high"][0],
                      knee_low=limits["low"][1], knee_high=limits["high"][1],
                      rout=rout, load_r=LOAD_R, load_c=LOAD_C,
                      idd=figures["idd_ua"]*1e-6, vdd_overlap=VDD_OVERLAP,
                      off_delay=OFF_DELAY, en_width=EN_WIDTH, g_off=G_OFF)
    if switched:
        # The follower's output sits at mid-supply while off, so the leakage to
        # both rails carries g_off vdd/2 of the supply current
        idd_off = 1e-9*figures["off_na"] - G_OFF*vdd/2
        if not idd_off > 0:
            raise ExtractError(f"a supply current off of {figures['off_na']:.4g} nA leaves no room for the leakage")
        parameters.update(idd_off=idd_off, en_delay=figures["half_us"]*1e-6/2,
                          en_rise=figures["rise_v"], en_fall=figures["fall_v"],
                          limit_source=1e-3*figures["source_ma"], limit_sink=1e-3*figures["sink_ma"])
    figures["top"] = top
    if ramp:
        figures["ramp"] = switch_levels(simulate(folder, "en_ramp.sp"))
    return parameters, figures


def fit_enable_delay(folder, card, parameters, target_us):
    """Enable delay at which the model follower meets the transistors' half time; the card is rewritten.

    The half time holds the delay and the slew, both fitted, and not the small-signal settling to 1 mV,
    so a model whose loop settles slowly still fits, and its enable time shows the difference.
    """
    target = 1e-6*target_us
    history = []
    for _ in range(ENABLE_ROUNDS):
        card.write_text(model_card(parameters))
        time = 1e-6*enable_figures(simulate(folder, "enable.sp"))["half_us"]
        history.append((parameters["en_delay"], time))
        if abs(time - target) <= ENABLE_MATCH*target:
            return parameters["en_delay"]
        parameters["en_delay"] = next_delay(history, target)
    raise ExtractError(f"the enable delay does not meet a half time of {target_us:.4g} us in {ENABLE_ROUNDS} "
                       f"model runs (last {1e6*history[-1][1]:.4g} us)")


def next_limit(parameter, reached, target):
    """Limit parameter for the next model run: the smooth limit reaches a little less than its parameter
    wherever the unlimited drive is not far above it, so the parameter is raised by the shortfall."""
    if not (parameter > 0 and reached > 0 and target > 0):
        raise ExtractError(f"no limit from a parameter of {parameter}, a current of {reached} and a target of {target}")
    return parameter*target/reached


def fit_limits(folder, card, parameters, transistors):
    """Limit parameters at which the model's currents at the rails meet the transistors'; the card is
    rewritten."""
    targets = {"limit_source": transistors["source_ma"], "limit_sink": transistors["sink_ma"]}
    for _ in range(LIMIT_ROUNDS):
        card.write_text(model_card(parameters))
        reached = limit_currents(simulate(folder, "short.sp"))
        reached = {"limit_source": reached["source_ma"], "limit_sink": reached["sink_ma"]}
        if all(abs(reached[name] - target) <= LIMIT_MATCH*target for name, target in targets.items()):
            return
        for name, target in targets.items():
            parameters[name] = next_limit(parameters[name], reached[name], target)
    raise ExtractError(f"the model's output currents at the rails do not meet the transistors' in {LIMIT_ROUNDS} "
                       f"model runs (last {reached['limit_source']:.4g} and {reached['limit_sink']:.4g} mA against "
                       f"{targets['limit_source']:.4g} and {targets['limit_sink']:.4g} mA)")


def judge(folder, ramp=False, handover=False):
    """Model figures from the same decks, the follower's switch levels on an EN ramp with ramp, and the
    handover time with handover."""
    loop = simulate(folder, "openloop.sp")
    step = simulate(folder, "step.sp")
    swing = simulate(folder, "swing.sp")
    simulate(folder, "follower.sp")
    figures = {side: read_response(folder / f"response_{side}.txt") for side in ("low", "mid", "high")}
    figures.update(
        slew_rise=need(step, "slew_rise_v_per_us"), slew_fall=need(step, "slew_fall_v_per_us"),
        gap_low=need(swing, "low_v"), gap_high=need(swing, "high_gap_v"),
        idd_ua=need(loop, "idd_ua"),
        thd=thd_plus_noise_dbc(*read_waveform(folder / "follower.txt"), THD_FREQUENCY))
    if handover:
        figures["handover_us"] = handover_time(simulate(folder, "handover.sp"))
    enable = enable_figures(simulate(folder, "enable.sp"))
    figures.update(enable)
    figures.update(limit_currents(simulate(folder, "short.sp")))
    for name in ("idd_low_ua", "iss_low_ua", "idd_high_ua", "iss_high_ua"):
        figures[name] = need(swing, name)
    if ramp:
        figures["ramp"] = switch_levels(simulate(folder, "en_ramp.sp"))
    return figures


def report(parameters, transistors, model):
    lines = [f"{name} = {value:.6g}" for name, value in parameters.items()]
    lines.append(f"fit_top_mhz = {transistors['top']/1e6:.6g}")

    judged = {}
    for side in ("low", "mid", "high"):
        judged[side] = compare_responses(transistors[side], model[side])
        lines += [f"ugf_{side}_{name} = {value:.6g}" for name, value in judged[side].items()]
    frequencies, response = model["mid"]
    phase = math.degrees(cmath.phase(value_at(frequencies, response, transistors["ugf"])))
    sides = worst([judged["low"]["error_pct"], judged["high"]["error_pct"]])
    lines += [f"phase_model_at_transistor_ugf_deg = {phase:.6g}",
              f"gbw_transistor_mhz = {transistors['grid'][GRID//2]/1e6:.6g}",
              f"ugf_transistor_mhz = {judged['mid']['transistor_mhz']:.6g}",
              f"ugf_model_mhz = {judged['mid']['model_mhz']:.6g}",
              f"ugf_error_pct = {judged['mid']['error_pct']:.6g}",
              f"ugf_sides_error_pct = {sides:.6g}"]

    gaps = []
    for name in ("gap_low", "gap_high"):
        lines += [f"{name}_transistor_mv = {1e3*transistors[name]:.6g}",
                  f"{name}_model_mv = {1e3*model[name]:.6g}"]
        gaps.append(gap_error_pct(transistors[name], model[name]))
    lines.append(f"gap_error_pct = {worst(gaps):.6g}")
    for name in ("slew_rise", "slew_fall"):
        lines += [f"{name}_transistor_v_per_us = {transistors[name]:.6g}",
                  f"{name}_model_v_per_us = {model[name]:.6g}"]
    for name in ("idd_ua", "idd_low_ua", "iss_low_ua", "idd_high_ua", "iss_high_ua"):
        stem = name.removesuffix("_ua")
        lines += [f"{stem}_transistor_ua = {transistors[name]:.6g}", f"{stem}_model_ua = {model[name]:.6g}"]

    # The half time and the supply current off are fitted, the enable and handover times are not
    timed = [("half_us", "enable_half", "us", "half time"), ("enable_us", "enable_time", "us", "enable time"),
             ("off_na", "off_current", "na", "supply current off")]
    if "handover_us" in transistors and "handover_us" in model:
        timed.append(("handover_us", "handover_time", "us", "handover time"))
    for name, stem, unit, what in timed:
        lines += [f"{stem}_transistor_{unit} = {transistors[name]:.6g}",
                  f"{stem}_model_{unit} = {model[name]:.6g}",
                  f"{stem}_error_pct = {error_pct(transistors[name], model[name], what):.6g}"]

    # The limits are fitted on the short bench and the receiver's levels on its ramp; the
    # follower's levels on an EN ramp are not
    for name, what in (("source_ma", "limit_source"), ("sink_ma", "limit_sink")):
        lines += [f"{what}_transistor_ma = {transistors[name]:.6g}",
                  f"{what}_model_ma = {model[name]:.6g}",
                  f"{what}_error_pct = {error_pct(transistors[name], model[name], what):.6g}"]
    lines += [f"en_rise_receiver_v = {transistors['rise_v']:.6g}",
              f"en_fall_receiver_v = {transistors['fall_v']:.6g}"]
    if "ramp" in transistors and "ramp" in model:
        for name in ("rise_v", "fall_v"):
            stem = name.removesuffix("_v")
            lines += [f"en_{stem}_transistor_v = {transistors['ramp'][name]:.6g}",
                      f"en_{stem}_model_v = {model['ramp'][name]:.6g}"]
    lines.append(f"thd_dbc = {model['thd']:.6g}")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(description="fit the Verilog-A model to the transistors at one corner")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", ""))
    parser.add_argument("--handover", action="store_true",
                        help="also run the handover deck, and at tt the EN ramp deck, on both netlists; no row "
                             "reads their figures")
    options = parser.parse_args(argv)
    if not options.folder or options.vdd is None:
        print("extract: no run folder or supply (SIGNOFF_DIR, SIGNOFF_VDD)", file=sys.stderr)
        return 2
    folder = Path(options.folder)

    try:
        header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
        if not header or not netlist:
            raise ExtractError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set")
        circuit = workspace(folder / "transistors", transistor_netlist(header, netlist))
        parameters, transistors = fit(circuit, options.vdd, ramp=options.handover and options.corner == "tt",
                                      judged=options.handover)
        card = folder / "rropamp_fit.spice"
        card.write_text(model_card(parameters))
        behaviour = workspace(folder / "model", model_netlist(header, card.resolve()))
        fit_enable_delay(behaviour, card, parameters, transistors["half_us"])
        fit_limits(behaviour, card, parameters, transistors)
        model = judge(behaviour, ramp="ramp" in transistors, handover=options.handover)
        lines = report(parameters, transistors, model)

        # The same card into 30 pF, where nothing is fitted
        import load
        simulate(circuit, "load.sp")
        simulate(behaviour, "load.sp")
        lines += [f"load_{name} = {value:.6g}" for name, value in load.compare(circuit, behaviour).items()]
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
