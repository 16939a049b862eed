#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tables.py  Datasheet tables from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import datetime
import re
import sys
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
from runfiles import (RunFileError, Value, bars, extraction, read_config, read_values, table, worst,  # noqa: E402
                      written)

CONFIG    = "signoff/rropamp.toml"
RUN       = "build/signoff/rropamp"
# Each drawn block's own configuration: its limits and its run
BLOCK_RUNS = [(f"signoff/{cell}.limits.toml", f"build/signoff/{cell}")
              for cell in ("rropamp_input", "rropamp_summing", "rropamp_classab", "rropamp_output",
                           "rropamp_bias", "rropamp_enable")]
DOCUMENT  = "doc/datasheet_tables.rst"
PARAMETERS = "doc/model_fit.rst"
CORNERS   = ("tt", "ss_cold", "ss_hot", "ff_hot")


class TableError(RunFileError):
    pass


# ===========================================================================
# Specification rows
# ===========================================================================

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    unit: str = ""
    minimum: float = None
    maximum: float = None
    about: str = ""
    stretch: bool = False

    @property
    def limit(self):
        return bars(self.minimum, self.maximum)


def rows_of(config, path):
    rows = []
    for entry in config.get("spec", []):
        name = entry.get("name")
        if not name or "figure" not in entry:
            raise TableError(f"{path}: a [[spec]] entry lacks a name or a figure")
        if entry.get("min") is None and entry.get("max") is None:
            raise TableError(f"{path}: row {name} has neither min nor max")
        rows.append(Row(name, entry["figure"], entry.get("unit", ""), entry.get("min"), entry.get("max"),
                        entry.get("about", ""), entry.get("stretch", False)))
    if not rows:
        raise TableError(f"{path}: no [[spec]] rows")
    return rows


# ===========================================================================
# Typical and worst
# ===========================================================================

@dataclasses.dataclass
class Entry:
    row: Row
    typical: Value = None
    worst: Value = None
    source: str = "-"


def worst_of(row, values):
    """The value with the least margin, None where there is none."""
    return worst(values, row.minimum, row.maximum)


def summarize(rows, values, path):
    names = {row.name for row in rows}
    strangers = sorted(set(values) - names)
    if strangers:
        raise TableError(f"{path}: rows {', '.join(strangers)} are not in the specification")
    entries = []
    for row in rows:
        measured = values.get(row.name, [])
        for value in measured:
            if value.unit != row.unit:
                raise TableError(f"{path}: row {row.name} is in {value.unit!r}, the specification says {row.unit!r}")
        typical = worst_of(row, [value for value in measured if value.corner == "tt"])
        entries.append(Entry(row, typical, worst_of(row, measured)))
    return entries


# ===========================================================================
# Planted faults
# ===========================================================================

MISS = re.compile(r"^\s*(fail|error)\s+([A-Za-z0-9_]+):\s+(\S.*)$")


def fault_lines(config, run, path):
    """Each planted fault, the row that must catch it, and that row's line as the fault's run printed it."""
    lines = []
    for entry in config.get("fault", []):
        patch, fails = entry.get("patch"), entry.get("fails", "")
        if not patch or not fails.startswith("spec:"):
            raise TableError(f"{path}: a [[fault]] entry lacks a patch or a spec row to fail")
        name = entry.get("name") or Path(patch).stem
        row = fails.split(":", 1)[1]
        log = Path(run) / "faults" / name / "run.log"
        if not log.is_file():
            raise TableError(f"{log} is missing")
        said = [match for match in map(MISS.match, log.read_text().splitlines()) if match and match.group(2) == row]
        if not said:
            lines.append((name, row, "not caught", "no miss printed on the row"))
            continue
        kind, _, printed = said[0].groups()
        lines.append((name, row, "caught" if kind == "fail" else "no value", printed))
    return lines


# ===========================================================================
# Document
# ===========================================================================

def number(value):
    return "not measured" if value is None else f"{value.value:.4g}"


def figures_table(entries):
    header = ("Parameter", "Limit", "Typical", "Worst", "Unit", "Worst at", "From")
    lines = []
    for entry in entries:
        worst = entry.worst
        lines.append((entry.row.name, entry.row.limit, number(entry.typical), number(worst), entry.row.unit or "-",
                      worst.where if worst else "-", entry.source if worst else "-"))
    return table(header, lines)


def conditions_table(entries):
    header = ("Parameter", "Conditions")
    return table(header, [(entry.row.name, entry.row.about or f"figure {entry.row.figure}") for entry in entries])


def document(entries, sources, stamp, faults=()):
    binding = [entry for entry in entries if not entry.row.stretch]
    stretch = [entry for entry in entries if entry.row.stretch]
    runs = " and ".join(f"{folder} (values of {written})" for folder, written in sources)
    text = [
        f".. Generated by doc/tables.py from {runs} on {stamp}. Do not edit.",
        "",
        "The parameters below bind the sign-off of rropamp. The typical figure is the worst value at the tt "
        "corner, and the worst figure is the worst value over all corners, conditions and mismatch samples, "
        "whose place and source are named in the last columns. A maximum is worst at its highest value, a "
        "minimum at its lowest. Rows that the specification sets at the typical corner alone, or over "
        "mismatch samples there, have no other corner.",
        "",
        *figures_table(binding),
        "",
    ]
    if stretch:
        text += [
            "The stretch goals below are reported in the same way but bind nothing.",
            "",
            *figures_table(stretch),
            "",
        ]
    text += [
        "The conditions of each parameter are listed below.",
        "",
        *conditions_table(binding + stretch),
    ]
    if faults:
        text += [
            "",
            "The same sign-off planted the faults below, each in a copy of the design, and reran the row that "
            "must catch it at every corner. The last column quotes that row's line as the fault's run printed it.",
            "",
            *table(("Fault", "Row", "Verdict", "As printed"), faults),
        ]
    return "\n".join(text) + "\n"


AMPLIFIER = re.compile(r"^X\S*\s.*\srropamp\s*$", re.M | re.I)
INCLUDE   = re.compile(r"^\.include\s+(\S+)", re.M | re.I)


def instantiates_amplifier(path, seen=None):
    """Whether a deck, or a file it includes, instantiates rropamp; a missing file raises."""
    seen = set() if seen is None else seen
    path = path.resolve()
    if path in seen:
        return False
    seen.add(path)
    text = path.read_text()
    if AMPLIFIER.search(text):
        return True
    # Files of the project are followed; a path through a variable or from the root is the kit's
    names = [name.strip("'\"") for name in INCLUDE.findall(text)]
    return any(instantiates_amplifier(path.parent / name, seen)
               for name in names if not name.startswith(("$", "/")))


def benches_without_amplifier(config, root):
    """Benches whose deck instantiates no rropamp, directly or through a fixture it includes,
    such as the EN receiver's own."""
    alone = set()
    for bench in read_config(config, root).get("bench", []):
        deck = bench.get("deck")
        if deck and not instantiates_amplifier(Path(root) / deck):
            alone.add(bench.get("name"))
    return alone


def source(entry, run, alone=()):
    """What a row's figure was simulated on.

    signoff labels a row of the amplifier schematic while any block is, so the blocks' netlists in the run
    folder tell which were extracted. A bench without the amplifier simulates schematics alone.
    """
    if entry.worst is None:
        return "-"
    if entry.row.figure.split(".")[0] in alone:
        return "schematic"
    if entry.row.figure.startswith("model.thd"):
        return "model"
    if entry.row.figure.startswith("model."):
        return "model and transistors"
    if entry.worst.netlist == "layout":
        return "extracted"
    heads = "".join(path.read_text().split("\n", 1)[0] + "\n" for path in sorted(run.glob("netlists/*.spice")))
    view = extraction(heads)
    return entry.worst.netlist if view == "schematic of every block" else view


# ===========================================================================
# Model parameters
# ===========================================================================

# Name, unit, scale from the card's SI value
MODEL_PARAMETERS = [(f"gbw{index:02d}", "MHz", 1e-6) for index in range(21)] + [
    ("gain_db",   "dB",   1),
    ("fp2",       "MHz",  1e-6),
    ("qp2",       "-",    1),
    ("fz",        "MHz",  1e-6),
    ("slew_rise", "V/us", 1e-6),
    ("slew_fall", "V/us", 1e-6),
    ("gap_low",   "mV",   1e3),
    ("gap_high",  "mV",   1e3),
    ("knee_low",  "-",    1),
    ("knee_high", "-",    1),
    ("rout",      "Ohm",  1),
    ("idd",       "uA",   1e6),
    ("idd_off",   "nA",   1e9),
    ("en_delay",  "us",   1e6),
]


def read_card(path):
    """Parameters of the model card that the model bench wrote."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    words = path.read_text().split()
    if words[:3] != [".model", "rropamp_fit", "rropamp"]:
        raise TableError(f"{path}: not a model card of rropamp")
    card = {}
    for word in words[3:]:
        name, _, text = word.partition("=")
        try:
            card[name] = float(text)
        except ValueError:
            raise TableError(f"{path}: parameter {word!r} is not a number") from None
    missing = [name for name, _, _ in MODEL_PARAMETERS if name not in card]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return card


# Figures that the model bench printed, by name
AGREEMENT = [
    ("ugf_transistor_mhz",             "UGF of the transistors",       "MHz"),
    ("ugf_model_mhz",                  "UGF of the model",             "MHz"),
    ("ugf_error_pct",                  "UGF error",                    "%"),
    ("ugf_sides_error_pct",            "UGF error 0.1 V from a rail",  "%"),
    ("gap_low_transistor_mv",          "gap to VSS, transistors",      "mV"),
    ("gap_low_model_mv",               "gap to VSS, model",            "mV"),
    ("gap_high_transistor_mv",         "gap to VDD, transistors",      "mV"),
    ("gap_high_model_mv",              "gap to VDD, model",            "mV"),
    ("slew_rise_transistor_v_per_us",  "rising slew, transistors",     "V/us"),
    ("slew_rise_model_v_per_us",       "rising slew, model",           "V/us"),
    ("slew_fall_transistor_v_per_us",  "falling slew, transistors",    "V/us"),
    ("slew_fall_model_v_per_us",       "falling slew, model",          "V/us"),
    ("enable_half_transistor_us",      "half time, transistors",       "us"),
    ("enable_half_model_us",           "half time, model",             "us"),
    ("enable_time_transistor_us",      "enable time, transistors",     "us"),
    ("enable_time_model_us",           "enable time, model",           "us"),
    ("off_current_transistor_na",      "current off, transistors",     "nA"),
    ("off_current_model_na",           "current off, model",           "nA"),
    ("thd_dbc",                        "model THD+N, 10 kHz",          "dBc"),
]


def read_printed(path):
    """'name = value' lines that a command bench printed."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    printed = {}
    for line in path.read_text().splitlines():
        name, equals, text = line.partition(" = ")
        if not equals:
            continue
        try:
            printed[name.strip()] = float(text)
        except ValueError:
            raise TableError(f"{path}: {line!r} is not a number") from None
    missing = [name for name, _, _ in AGREEMENT if name not in printed]
    if missing:
        raise TableError(f"{path}: no {', '.join(missing)}")
    return printed


def parameters_document(run, stamp):
    folders = {corner: Path(run) / "spec" / "model" / corner for corner in CORNERS}
    cards = {corner: read_card(folder / "rropamp_fit.spice") for corner, folder in folders.items()}
    printed = {corner: read_printed(folder / "command.log") for corner, folder in folders.items()}
    lines = [(name, unit, *(f"{cards[corner][name]*scale:.4g}" for corner in CORNERS))
             for name, unit, scale in MODEL_PARAMETERS]
    agreement = [(words, unit, *(f"{printed[corner][name]:.4g}" for corner in CORNERS))
                 for name, words, unit in AGREEMENT]
    return "\n".join([
        f".. Generated by doc/tables.py from the model bench of {run} on {stamp}. Do not edit.",
        "",
        "The parameters that the model bench fitted at each corner are listed below. gbwNN is the "
        "gain-bandwidth at a common mode of NN/20 of the supply.",
        "",
        *table(("Parameter", "Unit", *CORNERS), lines),
        "",
        "The model is compared with the transistors at each corner in the table below. The UGF "
        "error is taken with the output at mid-supply, and the gaps and slew on the follower. The "
        "half and enable times and the supply current off of one amplifier come from two followers "
        "with EN stepped from 0 V to 1.08 V. The half time and the supply current off are fitted to "
        "the transistors, so their agreement checks the fit. The enable time is fitted in part. The "
        "handover of two followers on one node is compared only by the model_handover bench, which "
        "no row runs.",
        "",
        *table(("Figure", "Unit", *CORNERS), agreement),
    ]) + "\n"


# ===========================================================================
# Main
# ===========================================================================

def build(root, config, run, blocks):
    root = Path(root)
    sources = []

    values_path = root / run / "spec" / "values.csv"
    settings = read_config(config, root)
    rows = rows_of(settings, config)
    entries = summarize(rows, read_values(values_path), values_path)
    sources.append((run, written(values_path)))
    alone = benches_without_amplifier(config, root)
    for entry in entries:
        entry.source = source(entry, root / run, alone)

    # Each drawn block has its own run, which may not have been made
    for block_config, block_run in blocks:
        block_values = root / block_run / "spec" / "values.csv"
        block_rows = rows_of(read_config(block_config, root), block_config)
        if block_values.is_file():
            block_entries = summarize(block_rows, read_values(block_values), block_values)
            for entry in block_entries:
                entry.source = source(entry, root / block_run)
            entries += block_entries
            sources.append((block_run, written(block_values)))
        else:
            entries += [Entry(row) for row in block_rows]
            print(f"tables.py: {block_values} is missing, so {', '.join(row.name for row in block_rows)} "
                  "is printed as not measured", file=sys.stderr)
    return entries, sources, fault_lines(settings, root / run, config)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet tables from a sign-off run")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--run", default=RUN)
    parser.add_argument("--block", nargs=2, action="append", metavar=("LIMITS", "RUN"),
                        help="a drawn block's limits and run (default: the six blocks)")
    parser.add_argument("--out", default=DOCUMENT)
    parser.add_argument("--parameters", default=PARAMETERS)
    args = parser.parse_args(argv)

    try:
        entries, sources, faults = build(args.root, args.config, args.run, args.block or BLOCK_RUNS)
    except RunFileError as error:
        print(f"tables.py: error: {error}", file=sys.stderr)
        return 1
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    out = Path(args.root) / args.out
    out.write_text(document(entries, sources, stamp, faults))
    try:
        text = parameters_document(Path(args.root) / args.run, stamp)
    except RunFileError as error:
        print(f"tables.py: error: {error}", file=sys.stderr)
        return 1
    (Path(args.root) / args.parameters).write_text(text.replace(str(Path(args.root)) + "/", ""))
    unmeasured = [entry.row.name for entry in entries if entry.worst is None]
    print(f"wrote {args.out}: {len(entries)} rows, {len(unmeasured)} not measured"
          + f" ({', '.join(unmeasured)})" * bool(unmeasured))
    return 0


if __name__ == "__main__":
    sys.exit(main())
