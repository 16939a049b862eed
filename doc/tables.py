#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# tables.py  Datasheet tables from a sign-off run
# ---------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import datetime
import math
import sys
import tomllib
from pathlib import Path

ROOT      = Path(__file__).resolve().parent.parent
CONFIG    = "signoff/rropamp.toml"
RUN       = "build/signoff/rropamp"
INPUT     = "signoff/rropamp_input.limits.toml"
INPUT_RUN = "build/signoff/rropamp_input"
DOCUMENT  = "doc/datasheet_tables.rst"
PARAMETERS = "doc/model_parameters.rst"
CORNERS   = ("tt", "ss_cold", "ss_hot", "ff_hot")
COLUMNS   = ("row", "where", "value", "unit", "netlist")


class TableError(Exception):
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
        bars = [f"{word} {bar:g}" for word, bar in (("min", self.minimum), ("max", self.maximum)) if bar is not None]
        return ", ".join(bars)

    def margin(self, value):
        bars = [(1, self.minimum), (-1, self.maximum)]
        return min(sign * (value - bar) for sign, bar in bars if bar is not None)


def read_config(path, root=ROOT):
    """A configuration with its included files, lists joined."""
    try:
        config = tomllib.loads((Path(root) / path).read_text())
    except OSError as error:
        raise TableError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise TableError(f"{path}: {error}") from None
    included = config.pop("include", [])
    merged = {}
    for other in [included] if isinstance(included, str) else included:
        for key, value in read_config(other, root).items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    for key, value in config.items():
        merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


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
# Values of a run
# ===========================================================================

@dataclasses.dataclass(frozen=True)
class Value:
    value: float
    where: str
    unit: str
    netlist: str

    @property
    def corner(self):
        return self.where.replace(",", " ").split()[0]


def read_values(path):
    """values.csv of a run, as {row: [Value]} in file order."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None:
            raise TableError(f"{path} is empty")
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise TableError(f"{path}: no column {', '.join(missing)} in the header {','.join(header)}")
        place = {name: header.index(name) for name in COLUMNS}
        values = {}
        for line in reader:
            number = reader.line_num
            if len(line) != len(header):
                raise TableError(f"{path} line {number}: {len(line)} fields in place of {len(header)}")
            field = {name: line[index].strip() for name, index in place.items()}
            try:
                value = float(field["value"])
            except ValueError:
                raise TableError(f"{path} line {number}: value {field['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise TableError(f"{path} line {number}: value {field['value']} is not finite")
            if not field["row"] or not field["where"]:
                raise TableError(f"{path} line {number}: no row name or no corner")
            values.setdefault(field["row"], []).append(Value(value, field["where"], field["unit"], field["netlist"]))
    return values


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
    """The value with the least margin; the first one on a tie.

    Margins of values far below the bar round to the bar itself (1 - 1e-23 is 1), so the value
    breaks such ties: the higher one under a maximum, the lower one over a minimum.
    """
    side = -1 if row.maximum is not None else 1
    return min(values, key=lambda value: (row.margin(value.value), side*value.value)) if values else None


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
# Document
# ===========================================================================

def number(value):
    return "not measured" if value is None else f"{value.value:.4g}"


def table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, lines), rule]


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


def document(entries, sources, stamp):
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
    return "\n".join(text) + "\n"


def source(entry, run):
    """What a row's figure was simulated on.

    signoff labels a row of the amplifier schematic while any block is, so the input stage's netlist in the
    run folder tells whether it was extracted.
    """
    if entry.worst is None:
        return "-"
    if entry.row.figure.startswith("model.thd"):
        return "model"
    if entry.row.figure.startswith("model."):
        return "model and transistors"
    if entry.worst.netlist == "layout":
        return "extracted"
    netlist = run / "netlists" / "rropamp_input.spice"
    if netlist.is_file() and "extracted" in netlist.read_text().split("\n", 1)[0]:
        return "input stage extracted"
    return entry.worst.netlist


def written(path):
    moment = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


# ===========================================================================
# Model parameters
# ===========================================================================

# Name, unit, scale from the card's SI value
MODEL_PARAMETERS = [(f"gbw{index:02d}", "MHz", 1e-6) for index in range(21)] + [
    ("gain_db",   "dB",  1),
    ("fp2",       "MHz", 1e-6),
    ("qp2",       "-",   1),
    ("gap_low",   "mV",  1e3),
    ("gap_high",  "mV",  1e3),
    ("knee_low",  "-",   1),
    ("knee_high", "-",   1),
    ("idd",       "uA",  1e6),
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
    ("ugf_transistor_mhz", "UGF of the transistors", "MHz"),
    ("ugf_model_mhz",      "UGF of the model",       "MHz"),
    ("ugf_error_pct",      "UGF error",              "%"),
    ("thd_dbc",            "model THD, 10 kHz",      "dBc"),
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
        "The model is compared with the transistors at each corner in the table below, with the "
        "common mode and the output at mid-supply.",
        "",
        *table(("Figure", "Unit", *CORNERS), agreement),
    ]) + "\n"


# ===========================================================================
# Main
# ===========================================================================

def build(root, config, run, input_config, input_run):
    root = Path(root)
    sources = []

    values_path = root / run / "spec" / "values.csv"
    rows = rows_of(read_config(config, root), config)
    entries = summarize(rows, read_values(values_path), values_path)
    sources.append((run, written(values_path)))
    for entry in entries:
        entry.source = source(entry, root / run)

    # The drawn input stage has its own run, which may not have been made
    input_values = root / input_run / "spec" / "values.csv"
    input_rows = rows_of(read_config(input_config, root), input_config)
    if input_values.is_file():
        input_entries = summarize(input_rows, read_values(input_values), input_values)
        for entry in input_entries:
            entry.source = source(entry, root / input_run)
        entries += input_entries
        sources.append((input_run, written(input_values)))
    else:
        entries += [Entry(row) for row in input_rows]
        print(f"tables.py: {input_values} is missing, so {', '.join(row.name for row in input_rows)} "
              "is printed as not measured", file=sys.stderr)
    return entries, sources


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet tables from a sign-off run")
    parser.add_argument("--root", default=str(ROOT))
    parser.add_argument("--config", default=CONFIG)
    parser.add_argument("--run", default=RUN)
    parser.add_argument("--input-config", default=INPUT)
    parser.add_argument("--input-run", default=INPUT_RUN)
    parser.add_argument("--out", default=DOCUMENT)
    parser.add_argument("--parameters", default=PARAMETERS)
    args = parser.parse_args(argv)

    try:
        entries, sources = build(args.root, args.config, args.run, args.input_config, args.input_run)
    except TableError as error:
        print(f"tables.py: error: {error}", file=sys.stderr)
        return 1
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    out = Path(args.root) / args.out
    out.write_text(document(entries, sources, stamp))
    try:
        text = parameters_document(Path(args.root) / args.run, stamp)
    except TableError as error:
        print(f"tables.py: error: {error}", file=sys.stderr)
        return 1
    (Path(args.root) / args.parameters).write_text(text.replace(str(Path(args.root)) + "/", ""))
    unmeasured = [entry.row.name for entry in entries if entry.worst is None]
    print(f"wrote {args.out}: {len(entries)} rows, {len(unmeasured)} not measured"
          + f" ({', '.join(unmeasured)})" * bool(unmeasured))
    return 0


if __name__ == "__main__":
    sys.exit(main())
