# ---------------------------------------------------------------------------
# runfiles.py  Sign-off configurations, run values and their worst as the
#              crossings, the overlap sweep and the datasheet tables read
#              them, and the reST tables they write
# ---------------------------------------------------------------------------

import csv
import dataclasses
import datetime
import math
import tomllib
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")


class RunFileError(Exception):
    pass


def read_config(path, root):
    """A configuration with its included files, lists joined."""
    try:
        config = tomllib.loads((Path(root) / path).read_text())
    except OSError as error:
        raise RunFileError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise RunFileError(f"{path}: {error}") from None
    included = config.pop("include", [])
    merged = {}
    for part in [read_config(other, root) for other in ([included] if isinstance(included, str) else included)] + [config]:
        for key, value in part.items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


@dataclasses.dataclass(frozen=True)
class Value:
    value: float
    where: str
    unit: str = ""
    netlist: str = ""

    @property
    def corner(self):
        return self.where.replace(",", " ").split()[0]


def read_values(path):
    """values.csv of a run, as {row: [Value]} in file order."""
    path = Path(path)
    if not path.is_file():
        raise RunFileError(f"{path} is missing")
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None:
            raise RunFileError(f"{path} is empty")
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise RunFileError(f"{path}: no column {', '.join(missing)} in the header {','.join(header)}")
        place = {name: header.index(name) for name in COLUMNS}
        values = {}
        for line in reader:
            number = reader.line_num
            if len(line) != len(header):
                raise RunFileError(f"{path} line {number}: {len(line)} fields in place of {len(header)}")
            field = {name: line[index].strip() for name, index in place.items()}
            try:
                value = float(field["value"])
            except ValueError:
                raise RunFileError(f"{path} line {number}: value {field['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise RunFileError(f"{path} line {number}: value {field['value']} is not finite")
            if not field["row"] or not field["where"]:
                raise RunFileError(f"{path} line {number}: no row name or no corner")
            values.setdefault(field["row"], []).append(Value(value, field["where"], field["unit"], field["netlist"]))
    return values


def bars(minimum=None, maximum=None):
    """A row's limit as text, such as 'min 55' or 'min 1, max 2'."""
    return ", ".join(f"{word} {bar:g}" for word, bar in (("min", minimum), ("max", maximum)) if bar is not None)


def margin(value, minimum=None, maximum=None):
    """How far a value lies inside its bars, negative outside; 0 where there is no bar."""
    return min([sign * (value - bar) for sign, bar in ((1, minimum), (-1, maximum)) if bar is not None], default=0)


def worst(values, minimum=None, maximum=None):
    """The Value with the least margin, None where there is none.

    Margins of values far inside a bar round to the bar itself (1 - 1e-23 is 1), so the value
    breaks such ties: the higher one under a maximum, the lower one over a minimum. On an exact
    tie the first one is taken.
    """
    side = -1 if maximum is not None else 1
    return min(values, key=lambda one: (margin(one.value, minimum, maximum), side * one.value), default=None)


def last_line(text):
    """The last line that a command printed, cut to 200 characters."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1][:200] if lines else "no output"


def written(path):
    """When a run file was last written, in UTC to the minute."""
    moment = datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.timezone.utc)
    return moment.strftime("%Y-%m-%d %H:%M UTC")


def table(header, lines):
    """A reST simple table, as a list of lines."""
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return [rule, line(header), rule, *map(line, lines), rule]


# Blocks of the amplifier, in the words of the documents
BLOCKS = {
    "rropamp_enable":  "EN receiver",
    "rropamp_bias":    "bias",
    "rropamp_input":   "input stage",
    "rropamp_summing": "summing stage",
    "rropamp_classab": "class-AB control",
    "rropamp_output":  "output stage",
}


def extraction(text):
    """Which blocks a simulated netlist holds as extracted by Magic, in words."""
    drawn = [words for block, words in BLOCKS.items() if f"{block}, extracted" in text]
    if len(drawn) == len(BLOCKS):
        return "every block extracted"
    if not drawn:
        return "schematic of every block"
    return ", ".join(drawn) + " extracted"
