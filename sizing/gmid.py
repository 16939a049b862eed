#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# gmid.py  gm/ID tables of the sg13_hv MOS
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

PROJECT_ROOT = Path(__file__).resolve().parent.parent
DEFAULT_TABLES = PROJECT_ROOT / "sizing" / "tables"

DEVICES = {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}
LENGTHS_UM = (0.5, 1.0, 2.0)
WIDTH_UM = 10.0
CORNER = "tt"
TEMPERATURE = 27
VDS = 0.6
VGS_START = 0.2
VGS_STOP = 1.8
VGS_STEP = 0.01
TIMEOUT_SECONDS = 300

PROBES = ("ids", "gm", "gds", "cgg", "cgsol", "cgdol", "vth", "vdss")
RAW_COLUMNS = ("v-sweep",) + PROBES
COLUMNS = (
    "vgs_V",
    "id_A",
    "gm_id_per_V",
    "density_uA_per_um",
    "gm_gds",
    "ft_Hz",
    "vth_V",
    "vdsat_V",
)
ERROR_PATTERN = re.compile(
    r"\berror\b|aborted|singular|too small|not available|not found|cannot|can't",
    re.IGNORECASE,
)


class GmidError(Exception):
    pass


# PDK and simulator

def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise GmidError("PDK_ROOT is not set, so the IHP models cannot be found")
    return Path(root)


def pdk_file(root, relative):
    path = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / relative
    if not path.is_file():
        raise GmidError(f"PDK file missing: {path}")
    return path


def spiceinit_text(root):
    psp = pdk_file(root, "osdi/psp103.osdi")
    resistor = pdk_file(root, "osdi/r3_cmc.osdi")
    return f"osdi '{psp}'\nosdi '{resistor}'\nset num_threads=1\n"


def deck_text(root, device, length_um, vds, vgs_values, output_name):
    library = pdk_file(root, "models/cornerMOShv.lib")
    sign = -1 if device == "sg13_hv_pmos" else 1
    start, stop, step = (sign * value for value in vgs_values)
    instance = f"@n.x1.n{device}"
    probes = " ".join(f"{instance}[{name}]" for name in PROBES)
    lets = "\n".join(f"let {name} = {instance}[{name}]" for name in PROBES)
    return f"""* gm/ID sweep of {device}
.lib {library} mos_{CORNER}
.temp {TEMPERATURE}

vd d 0 {sign * vds:.6g}
vg g 0 {start:.6g}
x1 d g 0 0 {device} w={WIDTH_UM:g}u l={length_um:g}u ng=1

.control
save {probes}
dc vg {start:.6g} {stop:.6g} {step:.6g}
{lets}
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {output_name} {" ".join(PROBES)}
.endc
.end
"""


def ngspice_errors(text):
    return [line.strip() for line in text.splitlines() if ERROR_PATTERN.search(line)]


def run_ngspice(deck, spiceinit, folder):
    program = shutil.which("ngspice")
    if program is None:
        raise GmidError("ngspice not found on PATH")
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "sweep.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        result = subprocess.run(
            [program, "-b", "sweep.sp"],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=TIMEOUT_SECONDS,
        )
    except subprocess.TimeoutExpired:
        raise GmidError(f"ngspice did not finish within {TIMEOUT_SECONDS} s")
    errors = ngspice_errors(result.stdout + result.stderr)
    if errors:
        raise GmidError("ngspice reported: " + " | ".join(errors[:5]))
    if result.returncode != 0:
        raise GmidError(f"ngspice exited with status {result.returncode}")


# Parsing and arithmetic

def point_count(vgs_values):
    start, stop, step = vgs_values
    return round((stop - start) / step) + 1


def parse_number(text, line_number):
    try:
        value = float(text)
    except ValueError:
        raise GmidError(f"line {line_number}: '{text}' is not a number")
    if not math.isfinite(value):
        raise GmidError(f"line {line_number}: value {text} is not finite")
    return value


def parse_output(path, expected_points):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"ngspice output missing: {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise GmidError(f"ngspice output empty: {path}")
    if tuple(lines[0].split()) != RAW_COLUMNS:
        raise GmidError(f"{path}: unexpected header '{lines[0].strip()}'")
    points = []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(RAW_COLUMNS):
            raise GmidError(f"{path} line {line_number}: expected {len(RAW_COLUMNS)} fields, got {len(fields)}")
        values = [parse_number(field, line_number) for field in fields]
        points.append(dict(zip(RAW_COLUMNS, values)))
    if len(points) != expected_points:
        raise GmidError(f"{path}: {len(points)} points, expected {expected_points}")
    return points


def ratio(numerator, denominator, name, vgs):
    if denominator == 0:
        raise GmidError(f"{name} undefined at Vgs = {vgs:g} V (zero denominator)")
    return numerator / denominator


def derive(point, width_um):
    # PSP leaves the overlap capacitances out of cgg, so add them back.
    vgs = abs(point["v-sweep"])
    current = abs(point["ids"])
    gm = abs(point["gm"])
    capacitance = abs(point["cgg"] + point["cgsol"] + point["cgdol"])
    return {
        "vgs_V": vgs,
        "id_A": current,
        "gm_id_per_V": ratio(gm, current, "gm/ID", vgs),
        "density_uA_per_um": current * 1e6 / width_um,
        "gm_gds": ratio(gm, abs(point["gds"]), "gm/gds", vgs),
        "ft_Hz": ratio(gm, 2 * math.pi * capacitance, "fT", vgs),
        "vth_V": abs(point["vth"]),
        "vdsat_V": abs(point["vdss"]),
    }


# Sweeps and tables

def check_sweep(points, vgs_values):
    start, stop, step = vgs_values
    for point, expected in ((points[0], start), (points[-1], stop)):
        if abs(abs(point["v-sweep"]) - expected) > step / 100:
            raise GmidError(f"sweep point at {point['v-sweep']:g} V where {expected:g} V was expected")


def sweep(kind, length_um, vds=VDS, vgs_values=(VGS_START, VGS_STOP, VGS_STEP)):
    if vds <= 0 or vgs_values[2] <= 0 or vgs_values[1] <= vgs_values[0]:
        raise GmidError("give |Vds|, the |Vgs| step and the |Vgs| range as positive magnitudes")
    device = DEVICES[kind]
    root = pdk_root()
    spiceinit = spiceinit_text(root)
    deck = deck_text(root, device, length_um, vds, vgs_values, "sweep.txt")
    with tempfile.TemporaryDirectory(prefix="gmid_") as name:
        folder = Path(name)
        run_ngspice(deck, spiceinit, folder)
        points = parse_output(folder / "sweep.txt", point_count(vgs_values))
    check_sweep(points, vgs_values)
    return [derive(point, WIDTH_UM) for point in points]


def table_name(kind, length_um):
    return f"{DEVICES[kind]}_L{length_um:.1f}u.csv"


def header_lines(kind, length_um, vds):
    return [
        "# Generated by sizing/gmid.py. Do not edit by hand, rerun the script instead.",
        f"# Device {DEVICES[kind]} at corner {CORNER} and {TEMPERATURE} C, "
        f"W = {WIDTH_UM:g} um, L = {length_um:g} um, one finger.",
        f"# |Vds| = {vds:g} V, |Vgs| swept from {VGS_START:g} V to {VGS_STOP:g} V "
        f"in {VGS_STEP * 1000:g} mV steps. Source and bulk are tied.",
        "# Every value is a magnitude. Density is Id/W in uA/um. fT is gm/(2 pi Cgg), "
        "where Cgg includes the gate overlap capacitances.",
        "# Vth and Vdsat are the values reported by the PSP model.",
    ]


def write_table(path, rows, kind, length_um, vds):
    lines = header_lines(kind, length_um, vds) + [",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(f"{row[column]:.6g}" for column in COLUMNS))
    Path(path).write_text("\n".join(lines) + "\n")


def write_tables(folder, vds):
    # Simulate every table before writing any, so a failure leaves no mixed set.
    cases = [(kind, length_um) for kind in DEVICES for length_um in LENGTHS_UM]
    results = [sweep(kind, length_um, vds) for kind, length_um in cases]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for (kind, length_um), rows in zip(cases, results):
        path = folder / table_name(kind, length_um)
        write_table(path, rows, kind, length_um, vds)
        print(f"wrote {path} ({len(rows)} points)")


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise GmidError(f"table missing: {path} (run 'gmid.py tables' first)")
    lines = [line for line in path.read_text().splitlines() if line and not line.startswith("#")]
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise GmidError(f"{path}: column header missing or unexpected")
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(COLUMNS):
            raise GmidError(f"{path} row {line_number}: expected {len(COLUMNS)} fields")
        values = [parse_number(field, line_number) for field in fields]
        rows.append(dict(zip(COLUMNS, values)))
    if len(rows) < 2:
        raise GmidError(f"{path}: fewer than two rows")
    return rows


# Lookup

def interpolate(rows, gm_id):
    # Search only above the weak-inversion peak, where gm/ID falls with Vgs.
    values = [row["gm_id_per_V"] for row in rows]
    peak = values.index(max(values))
    for lower, upper in zip(rows[peak:], rows[peak + 1:]):
        high, low = lower["gm_id_per_V"], upper["gm_id_per_V"]
        if low <= gm_id <= high and high > low:
            fraction = (high - gm_id) / (high - low)
            return {column: lower[column] + fraction * (upper[column] - lower[column]) for column in COLUMNS}
    raise GmidError(f"gm/ID = {gm_id:g} 1/V outside the table ({values[-1]:.3g} to {values[peak]:.3g} 1/V)")


def parse_length(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+)\s*(u|um)?", text.strip(), re.IGNORECASE)
    if not match:
        raise GmidError(f"length '{text}' not understood (use e.g. 1u)")
    return float(match.group(1))


def parse_kind(text):
    kind = text.lower().removeprefix("sg13_hv_")
    if kind not in DEVICES:
        raise GmidError(f"device '{text}' not understood (use nmos or pmos)")
    return kind


def lookup(kind, length_um, gm_id, folder):
    path = Path(folder) / table_name(kind, length_um)
    row = interpolate(read_table(path), gm_id)
    try:
        shown = path.resolve().relative_to(PROJECT_ROOT)
    except ValueError:
        shown = path
    return "\n".join([
        f"{DEVICES[kind]} L = {length_um:g} um at gm/ID = {gm_id:g} 1/V ({shown})",
        f"  density  {row['density_uA_per_um']:.4g} uA/um",
        f"  Vgs      {row['vgs_V']:.4g} V",
        f"  gm/gds   {row['gm_gds']:.4g}",
        f"  fT       {row['ft_Hz'] / 1e9:.4g} GHz",
    ])


# Command line

def arguments(argv):
    parser = argparse.ArgumentParser(prog="gmid.py", description="gm/ID tables of the sg13_hv MOS")
    commands = parser.add_subparsers(dest="command", required=True)
    tables = commands.add_parser("tables", help="simulate and write every table")
    tables.add_argument("--out", default=str(DEFAULT_TABLES))
    tables.add_argument("--vds", type=float, default=VDS, help="|Vds| in V")
    query = commands.add_parser("lookup", help="interpolate one table at a gm/ID")
    query.add_argument("device", help="nmos or pmos")
    query.add_argument("length", help="channel length, e.g. 1u")
    query.add_argument("gm_id", type=float, help="gm/ID in 1/V")
    query.add_argument("--tables", default=str(DEFAULT_TABLES))
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    try:
        if options.command == "tables":
            write_tables(options.out, options.vds)
        else:
            kind = parse_kind(options.device)
            length_um = parse_length(options.length)
            print(lookup(kind, length_um, options.gm_id, options.tables))
    except GmidError as error:
        print(f"gmid.py: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
