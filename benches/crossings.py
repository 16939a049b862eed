#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# crossings.py  Block benches at the supply and temperature crossings
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import datetime
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import runfiles  # noqa: E402
from runfiles import RunFileError, bars, last_line, margin, read_config, read_values, table  # noqa: E402

ROOT     = Path(__file__).resolve().parent.parent
CONFIG   = "signoff/rropamp.toml"
FOLDER   = "build/crossings"
DOCUMENT = "doc/crossings.rst"
INPUT    = "rropamp_input"
PARALLEL = 2
SOURCES  = ["cells", "benches", "signoff"]


class CrossingError(RunFileError):
    pass


# ===========================================================================
# Crossings
# ===========================================================================

@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "typ"

    def config_text(self):
        lines = [
            "# " + "-" * 75,
            f"# crossings.toml  Crossing {self.name} of the op-amp",
            "# " + "-" * 75,
            f'include = "{CONFIG}"',
            f'name    = "crossings-{self.name}"',
            "",
            "[[corner]]",
            f'name    = "{self.name}"',
            f'process = "{self.process}"',
            f"vdd     = {self.vdd}",
            f"temp    = {self.temp}",
        ]
        if self.passives != "typ":
            lines += [f'{part:<7} = "{self.passives}"' for part in ("res", "cap", "hbt")]
        return "\n".join(lines) + "\n"


CROSSINGS = [
    Crossing("ss_3v6_cold", "ss", 3.6, -40, "bcs"),
    Crossing("ss_3v6_hot",  "ss", 3.6,  95, "bcs"),
    Crossing("ff_3v0_cold", "ff", 3.0, -40, "wcs"),
    Crossing("ff_3v0_hot",  "ff", 3.0,  95, "wcs"),
    Crossing("sf_3v0_cold", "sf", 3.0, -40),
    Crossing("sf_3v0_hot",  "sf", 3.0,  95),
    Crossing("fs_3v0_cold", "fs", 3.0, -40),
    Crossing("fs_3v0_hot",  "fs", 3.0,  95),
]


# ===========================================================================
# Rows and benches
# ===========================================================================

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    bench: str
    unit: str = ""
    minimum: float = None
    maximum: float = None
    stretch: bool = False

    @property
    def limit(self):
        return f"{bars(self.minimum, self.maximum)} {self.unit}".strip()

    def margin(self, value):
        return margin(value, self.minimum, self.maximum)


# The EN receiver's cell entry names pd_current, which holds EN at the off
# level. Its level and ramp benches run as well, because the EN current,
# hysteresis and crowbar rows read them alone, and the receiver alone takes
# seconds.
MORE_BENCHES = {"rropamp_enable": ["enable_levels", "enable_ramp"]}


def block_benches(config, more=MORE_BENCHES):
    """(block, bench) for each cell entry that names a bench, then each further bench of a block."""
    cells = [(cell["name"], cell["bench"]) for cell in config.get("cell", []) if "bench" in cell]
    if not cells:
        raise CrossingError("no [[cell]] entry names a bench")
    names = [name for name, _ in cells]
    for block, benches in more.items():
        if block not in names:
            raise CrossingError(f"no [[cell]] entry with a bench for {block}, which {', '.join(benches)} judges")
        cells += [(block, bench) for bench in benches]
    return cells


def rows_of(config, benches):
    rows = []
    for entry in config.get("spec", []):
        bench = entry.get("figure", "").split(".")[0]
        if bench in benches and not entry.get("samples"):
            rows.append(Row(entry["name"], bench, entry.get("unit", ""), entry.get("min"), entry.get("max"),
                            entry.get("stretch", False)))
    unread = [bench for bench in benches if not any(row.bench == bench for row in rows)]
    if unread:
        raise CrossingError(f"no row without samples reads {', '.join(unread)}")
    return rows


# ===========================================================================
# Reading a run
# ===========================================================================

ROW_LINE  = re.compile(r"^row (\w[\w.+-]*), (.+)$", re.M)
LAST_LINE = re.compile(r"^Not a sign-off\. (.+); runs in (\S+)\s*$", re.M)


def blocks_of(folder):
    """Blocks that a run simulated, by the netlists that signoff wrote for it."""
    folder = Path(folder) / "netlists"
    blocks = {path.name.split(".")[0] for path in folder.glob("*.spice")}
    if not blocks:
        raise CrossingError(f"{folder} holds no netlist")
    return blocks


def read_printed(text, blocks):
    """Verdict of each row, and the input stage's netlist: schematic, extracted, or none if not in the run."""
    last = LAST_LINE.search(text)
    if not last:
        raise CrossingError("signoff sim printed no 'Not a sign-off. ...; runs in FOLDER' line")
    netlists = last[1]
    names = []
    if netlists.startswith("Schematic of "):
        names = re.split(r", | and ", netlists.removeprefix("Schematic of "))
    elif netlists not in ("Extracted netlists", "Configured netlists"):
        raise CrossingError(f"unknown netlists '{netlists}'")

    if INPUT not in blocks:
        if INPUT in names:
            raise CrossingError(f"signoff names {INPUT} a schematic, but the run wrote no netlist of it")
        stage = "none"
    elif INPUT in names:
        stage = "schematic"
    elif re.search(r" and \d+ more$", netlists):
        raise CrossingError(f"cannot tell the input stage's netlist from '{netlists}'")
    else:
        stage = "extracted"
    return dict(ROW_LINE.findall(text)), stage


def worst(row, values):
    """The Value with the least margin, as the datasheet tables pick it."""
    least = runfiles.worst(values, row.minimum, row.maximum)
    if least is None:
        raise CrossingError(f"no value of {row.name}")
    return least


# ===========================================================================
# Judging a run
# ===========================================================================

@dataclasses.dataclass
class Entry:
    row: Row
    crossing: Crossing
    value: float = None
    where: str = ""
    stage: str = ""
    problem: str = ""

    @property
    def missed(self):
        return not self.problem and self.row.margin(self.value) < 0


def judge(rows, crossing, code, text, folder):
    """An Entry for each row. A run that can't be read fails every one of its rows."""
    try:
        if code not in (0, 1):
            raise CrossingError(f"signoff sim exited {code}: {last_line(text)}")
        verdicts, stage = read_printed(text, blocks_of(folder))
        values = read_values(Path(folder) / "spec" / "values.csv")
    except RunFileError as error:
        return [Entry(row, crossing, problem=str(error)) for row in rows]

    entries = []
    for row in rows:
        entry = Entry(row, crossing, stage=stage)
        said = verdicts.get(row.name, "nothing")
        try:
            if row.name not in values:
                raise CrossingError(f"no value, signoff says {said[:200]}")
            least = worst(row, values[row.name])
            entry.value = least.value
            entry.where = " ".join(word for word in least.where.split()
                                   if word != crossing.name and not word.startswith("temp="))
            if said.split()[0] != ("missed" if entry.missed else "met"):
                raise CrossingError(f"the figure disagrees with signoff, which says {said[:200]}")
        except CrossingError as error:
            entry.problem = str(error)
        entries.append(entry)

    # Exit 1 with every binding row met means a run broke
    if code == 1 and not any(entry.missed and not entry.row.stretch for entry in entries):
        for entry in entries:
            entry.problem = entry.problem or f"signoff sim exited 1: {last_line(text)}"
    return entries


# ===========================================================================
# Running
# ===========================================================================

def simulate(signoff, crossing, bench, rows):
    folder = Path(FOLDER) / crossing.name
    command = [signoff, "sim", str(folder / "crossings.toml"), bench, "--corner", crossing.name,
               "--at", f"temp={crossing.temp:g}", "--samples", "0", "-j", "1", "--out", str(folder / bench)]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True,
                              env=os.environ | {"OMP_NUM_THREADS": "1"})
        code, text = done.returncode, done.stdout + done.stderr
    except OSError as error:
        code, text = -1, f"{signoff} did not start: {error}"
    (ROOT / folder / f"{bench}.log").write_text("$ " + " ".join(command) + "\n" + text)
    print(f"{crossing.name} {bench}: exit {code}", flush=True)
    return judge(rows, crossing, code, text, ROOT / folder / bench)


def git(*words):
    return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()


# ===========================================================================
# Document
# ===========================================================================

def result(entry):
    if entry.problem:
        return "failed"
    return ("miss" if entry.missed else "pass") + " (stretch)" * entry.row.stretch


def figure(entry):
    return "-" if entry.value is None else f"{entry.value:.4g}"


STAGES = {
    ("schematic",): "The input stage was simulated from its schematic in every run that contains it.",
    ("extracted",): "The input stage was simulated from its extracted layout in every run that contains it.",
    ("extracted", "schematic"): "The input stage was simulated from its schematic in some runs and from its "
                                "extracted layout in others, as the table shows.",
}


def stages_text(entries):
    stages = sorted({entry.stage for entry in entries if entry.stage not in ("", "none")})
    text = STAGES.get(tuple(stages), "The netlist of the input stage is not known for every run.")
    without = list(dict.fromkeys(entry.row.bench for entry in entries if entry.stage == "none"))
    if without:
        text += f" The runs of {', '.join(without)} contain no input stage."
    return text


def more_text(cells, entries):
    """A sentence for each bench that a block runs beside its cell entry's."""
    seen, text = set(), []
    for block, bench in cells:
        if block in seen:
            rows = list(dict.fromkeys(entry.row.name for entry in entries if entry.row.bench == bench))
            text.append(f"The block {block} is also judged by its own bench {bench}, which reads the "
                        f"row{'s' * (len(rows) > 1)} {', '.join(rows)}.")
        seen.add(block)
    return " ".join(text)


def document(entries, cells, run):
    benches = " ".join(filter(None, [
        "Each block is judged by the bench named in its cell entry of the sign-off configuration, as listed below.",
        more_text(cells, entries),
        "Each bench is run once at each crossing, and every row of the specification that reads its figures "
        "is judged there against its limits.",
    ]))
    netlists = " ".join(filter(None, [
        "The input stage column says whether the run simulated the input stage from its schematic or from its "
        "extracted layout.",
        run["schematics"] and f"The blocks with no layout in the configuration ({', '.join(run['schematics'])}) "
                              "were simulated from their schematics.",
    ]))
    title = "rropamp Supply and Temperature Crossings"
    text = [
        f".. Written by benches/crossings.py (make crossings) on {run['stamp']}",
        "",
        "=" * len(title), title, "=" * len(title),
        "",
        "The sign-off corners of rropamp pair slow devices with the 3.0 V supply and worst-case passives, "
        "and fast devices with the 3.6 V supply and best-case passives. The specification allows any supply "
        "from 3.0 V to 3.6 V at any temperature from -40 C to 95 C. The slow and fast devices are therefore "
        "also simulated at the other supply with the other passives, and the skewed devices at 3.0 V, "
        "each at both ends of the temperature range.",
        "",
        "1. Crossings",
        "============",
        "",
        "The eight crossings are listed below. Passives are typical where none are named.",
        "",
        *table(["Crossing", "Devices", "VDD (V)", "Temperature (C)", "Resistors, capacitors, HBT"],
               [[one.name, one.process, f"{one.vdd:g}", f"{one.temp:g}", one.passives] for one in CROSSINGS]),
        "",
        benches,
        "",
        *table(["Block", "Bench"], [list(pair) for pair in cells]),
        "",
        "The start-up rows are specified at -40 C. At the hot crossings they are run at 95 C and held "
        "to the same limits, which asks more than the specification does.",
        "",
        "Every bench of the amplifier drives EN at 1.08 V, the lowest on level, and pd_current holds "
        "it at 0.3 V, the highest off level. The crossings therefore also judge the EN levels where the "
        "corners do not. With slow devices at 3.6 V and -40 C the receiver's load draws more than at "
        "3.0 V against the same pull at 1.08 V, and with fast devices at 3.0 V it draws less against "
        "the same leakage at 0.3 V.",
        "",
        "2. Run",
        "======",
        "",
        f"The figures below come from the run of {run['stamp']} on commit {run['commit']}"
        + (f", with uncommitted changes to {', '.join(run['changed'])}" if run["changed"] else "")
        + f". It took {run['minutes']:.0f} min with {run['jobs']} simulation{'s' * (run['jobs'] > 1)} at a time. "
        + stages_text(entries),
    ]
    if run["moved"]:
        text += ["", "Note that the working tree changed during the run, so the crossings may not all "
                     "have simulated the same circuit."]
    text += [
        "",
        "3. Results",
        "==========",
        "",
        "Each figure in the table below is the worst value of the row at the crossing. Where a row is "
        "measured at several common modes, the condition column names the worst one.",
        "",
        *table(["Row", "Crossing", "Figure", "Condition", "Limit", "Result", "Input stage"],
               [[entry.row.name, entry.crossing.name, figure(entry), entry.where or "-", entry.row.limit,
                 result(entry), entry.stage or "-"] for entry in entries]),
        "",
        netlists,
        "",
        "4. Misses",
        "=========",
        "",
    ]
    misses = [entry for entry in entries if entry.missed]
    failures = [entry for entry in entries if entry.problem]
    if not misses and not failures:
        return "\n".join(text + ["Every row was met at every crossing."]) + "\n"
    if misses:
        text += ["The rows below missed their limits.", ""]
        text += [f"* {entry.row.name} at {entry.crossing.name}" + f" ({entry.where})" * bool(entry.where)
                 + f" is {figure(entry)} {entry.row.unit} against {entry.row.limit}"
                 + " (stretch row, not binding)" * entry.row.stretch + "." for entry in misses]
        text.append("")
    if failures:
        text += ["The rows below could not be judged, so they count as failed.", ""]
        text += [f"* {entry.row.name} at {entry.crossing.name}: {entry.problem}." for entry in failures]
    return "\n".join(text).rstrip() + "\n"


# ===========================================================================
# Main
# ===========================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the block benches at the crossings and write the crossings document")
    parser.add_argument("--signoff", default="signoff")
    parser.add_argument("-j", "--jobs", type=int, default=PARALLEL, help="simulations at a time")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")

    config = read_config(CONFIG, ROOT)
    cells = block_benches(config)
    benches = list(dict.fromkeys(bench for _, bench in cells))
    rows = rows_of(config, benches)

    for crossing in CROSSINGS:
        path = ROOT / FOLDER / crossing.name / "crossings.toml"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(crossing.config_text())

    # Run, noting the tree
    started = datetime.datetime.now(datetime.timezone.utc)
    before = git("diff", "HEAD", "--", *SOURCES)
    jobs = [(crossing, bench) for crossing in CROSSINGS for bench in benches]
    with ThreadPoolExecutor(args.jobs) as pool:
        done = pool.map(lambda job: simulate(args.signoff, *job, [row for row in rows if row.bench == job[1]]), jobs)
        entries = [entry for group in done for entry in group]
    run = {
        "stamp":      started.strftime("%Y-%m-%d %H:%M UTC"),
        "commit":     git("rev-parse", "--short", "HEAD"),
        "changed":    git("diff", "--name-only", "HEAD", "--", *SOURCES).split(),
        "moved":      git("diff", "HEAD", "--", *SOURCES) != before,
        "minutes":    (datetime.datetime.now(datetime.timezone.utc) - started).total_seconds() / 60,
        "jobs":       args.jobs,
        "schematics": [cell["name"] for cell in config.get("cell", []) if "layout" not in cell],
    }

    # Table by row, then crossing
    order = {row.name: index for index, row in enumerate(rows)}
    places = {crossing.name: index for index, crossing in enumerate(CROSSINGS)}
    entries.sort(key=lambda entry: (order[entry.row.name], places[entry.crossing.name]))
    (ROOT / DOCUMENT).write_text(document(entries, cells, run))

    misses = [entry for entry in entries if entry.missed]
    failures = [entry for entry in entries if entry.problem]
    for entry in misses:
        print(f"missed: {entry.row.name} at {entry.crossing.name} {entry.where}: {figure(entry)} {entry.row.unit}, "
              f"{entry.row.limit}" + " (stretch)" * entry.row.stretch)
    for entry in failures:
        print(f"failed: {entry.row.name} at {entry.crossing.name}: {entry.problem}")
    if run["moved"]:
        print("the working tree changed during the run")
    print(f"{len(entries)} figures, {len(misses)} missed, {len(failures)} failed; wrote {DOCUMENT}")
    if failures or run["moved"]:
        return 2
    return 1 if any(not entry.row.stretch for entry in misses) else 0


if __name__ == "__main__":
    sys.exit(main())
