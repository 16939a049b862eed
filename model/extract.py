#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# extract.py  Fit the Verilog-A model to the transistors
# ---------------------------------------------------------------------------
import argparse
import cmath
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT  = Path(__file__).resolve().parent.parent
OSDI  = ROOT / "build" / "model" / "rropamp.osdi"
TOP   = ROOT / "cells" / "rropamp.spice"
SERVO = ROOT / "benches" / "servo.spice"

GRID          = 21                              # gm points, 0 to VDD
GM_FREQUENCY  = 1e6                             # gm read as |A| f here
RAIL_GAPS     = [0.05, 0.1, 0.2, 0.35, 0.6, 0.9]  # output levels from each rail, V
FP2_MAX       = 10e9                            # pole pair when none fits
THD_FREQUENCY = 10e3
THD_AMPLITUDE = 1.3
THD_PERIODS   = 2                               # analysed, after three settling periods
TIMEOUT       = 1800

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE  = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})\s*$", re.M)
FAILED = re.compile(r"(?im)^\s*error\b|failed!|timestep too small|simulation\(s\) aborted|"
                    r"no such vector|measure.*failed|unknown model|could not find")


class ExtractError(Exception):
    pass


# ============================================================================
# Fits
# ============================================================================

def pair_response(frequency, fp2, qp2):
    """Gain of the non-dominant pole pair 1/(1 + s/(q w2) + s^2/w2^2)."""
    ratio = frequency/fp2
    return 1/complex(1 - ratio**2, ratio/qp2)


def pair_from_response(ugf_hz, phase_deg, reading_hz):
    """Pole pair that gives the open-loop phase at the UGF and the rise of |A| f from GM_FREQUENCY to it.

    The dominant pole lies far below GM_FREQUENCY, so |A| f is the gain-bandwidth times the pair's
    gain. Returns None where no pair fits: phase lead, or |A| f falling faster than any pair allows.
    """
    if not (ugf_hz > GM_FREQUENCY and reading_hz > 0 and math.isfinite(phase_deg)):
        raise ExtractError(f"no pole pair from UGF {ugf_hz} Hz, phase {phase_deg} deg, |A| f {reading_hz} Hz")
    excess = math.radians(-phase_deg - 90.0)
    if not 0 < excess < math.pi:
        return None
    fp2, qp2 = FP2_MAX, 0.5
    for _ in range(20):
        rise = ugf_hz/reading_hz*abs(pair_response(GM_FREQUENCY, fp2, qp2))
        real, imaginary = math.cos(excess)/rise, math.sin(excess)/rise
        if real >= 1:
            return None
        ratio = math.sqrt(1 - real)
        fp2, qp2 = ugf_hz/ratio, ratio/imaginary
    return fp2, qp2


def gbw_parameter(reading_hz, fp2, qp2):
    """Gain-bandwidth whose model reads reading_hz as |A| f at GM_FREQUENCY."""
    return reading_hz/abs(pair_response(GM_FREQUENCY, fp2, qp2))


def relative_gain_db(distance, gap, knee, middle):
    """Model gain at an output distance from mid-supply, against its gain at mid-supply."""
    half = middle - gap
    share = abs(distance)/half
    if share >= 1:
        return -math.inf
    return 20*(knee + 1)/knee*math.log10(1 - share**knee)


def fit_limit(distances, gains_db, middle):
    """Gap to the rail and knee sharpness that best give the gain drop on one side."""
    if len(distances) != len(gains_db) or len(distances) < 2:
        raise ExtractError("an output limit needs two or more levels")
    if not all(math.isfinite(value) for value in list(distances) + list(gains_db)):
        raise ExtractError("an output level or gain is not a number")
    room = middle - max(abs(distance) for distance in distances)
    if room <= 0:
        raise ExtractError("an output level lies beyond the rail")
    best = None
    for gap_step in range(200):
        gap = room*(1e-4)**(1 - gap_step/199)*0.999
        for knee_step in range(120):
            knee = 100**(knee_step/119)
            cost = sum((relative_gain_db(distance, gap, knee, middle) - gain)**2
                       for distance, gain in zip(distances, gains_db))
            if best is None or cost < best[0]:
                best = (cost, gap, knee)
    return best[1], best[2]


def thd_dbc(times, values, frequency, periods=THD_PERIODS, harmonics=9):
    """THD over the last whole periods of a uniformly sampled waveform."""
    if len(times) != len(values) or len(times) < 3:
        raise ExtractError("the waveform is too short")
    if not all(math.isfinite(value) for value in list(times) + list(values)):
        raise ExtractError("the waveform holds a value that is not a number")
    step = (times[-1] - times[0])/(len(times) - 1)
    if step <= 0 or any(abs((later - earlier) - step) > 1e-3*step
                        for earlier, later in zip(times, times[1:])):
        raise ExtractError("the waveform is not uniformly sampled")
    exact = periods/frequency/step
    count = round(exact)
    if abs(exact - count) > 1e-3:
        raise ExtractError(f"the sample step {step:.4g} s does not divide the period of {frequency} Hz")
    if count < 20*harmonics or count > len(values):
        raise ExtractError(f"the waveform holds fewer than {periods} periods of {frequency} Hz")
    window = values[-count:]
    spectrum = []
    for harmonic in range(1, harmonics + 1):
        turn = -2j*math.pi*harmonic*periods/count
        spectrum.append(abs(sum(value*cmath.exp(turn*index) for index, value in enumerate(window))))
    if spectrum[0] == 0:
        raise ExtractError("the waveform has no fundamental")
    distortion = math.sqrt(sum(amplitude**2 for amplitude in spectrum[1:]))
    return 20*math.log10(max(distortion, 1e-12*spectrum[0])/spectrum[0])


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


def simulate(folder, name, text):
    """Run one deck in folder; its printed 'name = value' lines by name."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                              text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ExtractError(f"ngspice did not finish {name}: {error}")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FAILED.search(log):
        raise ExtractError(f"ngspice failed on {name}, see {folder / (name + '.log')}")
    return {key: float(value) for key, value in VALUE.findall(done.stdout)}


def need(values, *names):
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise ExtractError(f"the simulation printed no {', '.join(missing)}")
    return [values[name] for name in names]


def transistors():
    """Header, netlist of the leaf blocks as signoff gives them, and the top level."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ExtractError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set")
    top = [line for line in TOP.read_text().splitlines() if not line.lower().startswith(".include")]
    return f".include {header}\n.include {netlist}\n" + "\n".join(top) + f"\n.include {SERVO}\n"


def open_loop(dut, vdd, common, output):
    return f"""VSUP    VDD  0    {vdd}
VMID    MID  0    {vdd/2}
VSRC    SRC  0    DC {common} AC 1
RSRC    SRC  INP  1k
{dut}
XSERVO  OUT  INN  servo offset={output - common}
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p
"""


def bode_control():
    return """op
let idd_ua = -1e6*i(vsup)
let out_v  = v(out)
print idd_ua out_v
ac dec 40 0.1 1G
meas ac gain_db find vdb(out) at=1
meas ac gain_gm_db find vdb(out) at=1e6
meas ac ugf_hz when vdb(out)=0
let phase_deg = 180/pi*cph(v(out))
meas ac phase_ugf_deg find phase_deg when vdb(out)=0
"""


def gm_deck(vdd):
    lines = [f"* gm grid at {GRID} common modes", transistors(),
             open_loop("XDUT    VDD  0    INP  INN  OUT  rropamp", vdd, vdd/2, vdd/2), ".control"]
    for index in range(GRID):
        common = vdd*index/(GRID - 1)
        lines += [f"alter vsrc dc = {common}",
                  f"alter v.xservo.vservo dc = {vdd/2 - common}",
                  f"ac lin 1 {GM_FREQUENCY} {GM_FREQUENCY}",
                  f"let gbw{index:02d} = abs(v(out))*{GM_FREQUENCY}",
                  f"print gbw{index:02d}",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def levels_deck(vdd, outputs):
    lines = ["* open-loop gain at several output levels", transistors(),
             open_loop("XDUT    VDD  0    INP  INN  OUT  rropamp", vdd, vdd/2, vdd/2), ".control"]
    for index, output in enumerate(outputs):
        lines += [f"alter v.xservo.vservo dc = {output - vdd/2}",
                  "op",
                  f"let level{index:02d} = v(out)",
                  f"print level{index:02d}",
                  "ac lin 1 1 1",
                  f"let gain{index:02d} = vdb(out)",
                  f"print gain{index:02d}",
                  "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def model_card(parameters):
    pairs = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f".model rropamp_fit rropamp {pairs}\n"


def model_bode_deck(vdd, parameters):
    return ("* model open loop\n" + model_card(parameters) + f".include {SERVO}\n"
            + open_loop("NDUT    VDD  0    INP  INN  OUT  rropamp_fit", vdd, vdd/2, vdd/2)
            + ".control\n" + bode_control() + ".endc\n.end\n")


def follower_deck(vdd, dut, cards, waveform, frequency=THD_FREQUENCY):
    period = 1/frequency
    stop = (3 + THD_PERIODS)*period
    step = period/2000
    return f"""* follower, {2*THD_AMPLITUDE} Vpp at {frequency:g} Hz
{cards}
VSUP    VDD  0    {vdd}
VMID    MID  0    {vdd/2}
VSRC    SRC  0    SIN({vdd/2} {THD_AMPLITUDE} {frequency})
RSRC    SRC  INP  1k
{dut}
RLOAD   OUT  MID  10k
CLOAD   OUT  0    10p
.control
tran {step} {stop} 0 {step}
linearize v(out)
wrdata {waveform} v(out)
.endc
.end
"""


def read_waveform(path):
    times, values = [], []
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise ExtractError(f"no waveform: {error}")
    for line in lines:
        if not line.strip():
            continue
        fields = line.split()
        try:
            time, value = float(fields[0]), float(fields[1])
        except (IndexError, ValueError):
            raise ExtractError(f"{path}: unreadable line '{line[:60]}'")
        times.append(time)
        values.append(value)
    return times, values


# ============================================================================
# Model bench
# ============================================================================

def fit(folder, vdd):
    """The model's parameters from the transistors at this corner."""
    middle = vdd/2
    bode = simulate(folder, "transistor_bode", "* transistors open loop\n" + transistors()
                    + open_loop("XDUT    VDD  0    INP  INN  OUT  rropamp", vdd, middle, middle)
                    + ".control\n" + bode_control() + ".endc\n.end\n")
    gain, ugf, phase, idd, gain_reading = need(bode, "gain_db", "ugf_hz", "phase_ugf_deg", "idd_ua", "gain_gm_db")
    pair = pair_from_response(ugf, phase, 10**(gain_reading/20)*GM_FREQUENCY)
    fitted = pair is not None
    fp2, qp2 = pair if fitted else (FP2_MAX, 0.5)

    grid = need(simulate(folder, "transistor_gm", gm_deck(vdd)), *[f"gbw{index:02d}" for index in range(GRID)])

    outputs = [gap for gap in RAIL_GAPS] + [vdd - gap for gap in RAIL_GAPS]
    levels = simulate(folder, "transistor_levels", levels_deck(vdd, outputs + [middle]))
    held = need(levels, *[f"level{index:02d}" for index in range(len(outputs) + 1)])
    gains = need(levels, *[f"gain{index:02d}" for index in range(len(outputs) + 1)])
    for wanted, got in zip(outputs + [middle], held):
        if abs(wanted - got) > 0.01:
            raise ExtractError(f"the servo held the output at {got:.4f} V, not {wanted:.4f} V")
    low = [(level - middle, level_gain - gains[-1]) for level, level_gain in zip(held, gains) if level < middle]
    high = [(level - middle, level_gain - gains[-1]) for level, level_gain in zip(held, gains) if level > middle]
    gap_low, knee_low = fit_limit(*zip(*low), middle)
    gap_high, knee_high = fit_limit(*zip(*high), middle)

    parameters = {f"gbw{index:02d}": gbw_parameter(reading, fp2, qp2) for index, reading in enumerate(grid)}
    parameters.update(gain_db=gain, fp2=fp2, qp2=qp2, gap_low=gap_low, gap_high=gap_high,
                      knee_low=knee_low, knee_high=knee_high, idd=idd*1e-6)
    return parameters, ugf, fitted


def main(argv):
    parser = argparse.ArgumentParser(description="fit the Verilog-A model to the transistors at one corner")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    options = parser.parse_args(argv)
    if not options.folder or options.vdd is None:
        print("extract: no run folder or supply (SIGNOFF_DIR, SIGNOFF_VDD)", file=sys.stderr)
        return 2
    folder = Path(options.folder)
    folder.mkdir(parents=True, exist_ok=True)

    try:
        spiceinit(folder)
        parameters, ugf, fitted = fit(folder, options.vdd)
        (folder / "rropamp_fit.spice").write_text(model_card(parameters))

        model = simulate(folder, "model_bode", model_bode_deck(options.vdd, parameters))
        model_ugf, = need(model, "ugf_hz")
        simulate(folder, "model_follower", follower_deck(
            options.vdd, "NDUT    VDD  0    INP  OUT  OUT  rropamp_fit", model_card(parameters), "follower.txt"))
        distortion = thd_dbc(*read_waveform(folder / "follower.txt"), THD_FREQUENCY)
    except ExtractError as error:
        print(f"extract: {error}", file=sys.stderr)
        return 1

    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    print(f"pair_fitted = {int(fitted)}")
    print(f"ugf_transistor_mhz = {ugf/1e6:.6g}")
    print(f"ugf_model_mhz = {model_ugf/1e6:.6g}")
    print(f"ugf_error_pct = {100*abs(model_ugf - ugf)/ugf:.6g}")
    print(f"thd_dbc = {distortion:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
