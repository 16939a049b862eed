# ---------------------------------------------------------------------------
# test_row_benches.py  No deck that a row runs probes a device
# ---------------------------------------------------------------------------
import re
import shlex
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT   = Path(__file__).resolve().parent.parent
CONFIG = "signoff/rropamp.toml"

# Figures of a cell's drawing, which no deck prints
CELL_FIGURES = ("area_um2", "width_um", "height_um")

INCLUDE = re.compile(r"^\s*\.inc(?:lude)?\s+(\S+)", re.I)
PROBE   = re.compile(r"@[A-Za-z]")
# An inline comment starts at a $ or ; set off by blanks; $&name and $name in
# a .control block are substitutions and stay
INLINE  = re.compile(r"(?:^|\s)[$;](?:\s.*)?$")


class DeckError(Exception):
    pass


# ===========================================================================
# Configuration
# ===========================================================================

def load(root, path):
    """A configuration with the files it includes, the entries of each table joined."""
    file = Path(root) / path
    try:
        config = tomllib.loads(file.read_text())
    except OSError as error:
        raise DeckError(f"{path}: {error.strerror or error}") from None
    except tomllib.TOMLDecodeError as error:
        raise DeckError(f"{path}: {error}") from None
    included = config.pop("include", [])
    merged = {}
    for part in [load(root, other) for other in ([included] if isinstance(included, str) else included)] + [config]:
        for key, value in part.items():
            merged[key] = merged.get(key, []) + value if isinstance(value, list) else value
    return merged


def row_benches(config):
    """Each bench that a [[spec]] row runs, with the rows that run it."""
    benches = {entry.get("name"): entry for entry in config.get("bench", [])}
    cells = {entry.get("name") for entry in config.get("cell", [])}
    rows = {}
    for spec in config.get("spec", []):
        figure = spec.get("figure", "")
        bench, _, name = figure.partition(".")
        if not bench or not name:
            raise DeckError(f"row {spec.get('name')}: figure {figure!r} is not BENCH.NAME")
        if bench in cells and name in CELL_FIGURES:
            continue
        if bench not in benches:
            raise DeckError(f"row {spec.get('name')}: no [[bench]] named {bench}")
        rows.setdefault(bench, []).append(spec.get("name"))
    return {bench: (benches[bench], names) for bench, names in rows.items()}


def bench_decks(root, bench):
    """The decks of a bench, and the file names that its command writes for them."""
    root = Path(root)
    if "deck" in bench:
        deck = root / bench["deck"]
        if not deck.is_file():
            raise DeckError(f"bench {bench.get('name')}: deck {bench['deck']} is missing")
        return [deck], ()
    if "command" in bench:
        scripts = [root / word for word in shlex.split(bench["command"]) if word.endswith(".py")]
        if not scripts or not scripts[0].is_file():
            raise DeckError(f"bench {bench.get('name')}: no script in {bench['command']!r}")
        script = scripts[0]
        decks = sorted([*script.parent.glob("*.sp"), *script.parent.glob("*.spice")])
        if not decks:
            raise DeckError(f"bench {bench.get('name')}: no deck beside {script.relative_to(root)}")
        # The script may leave the writing to a module beside it
        written = tuple(name for source in sorted(script.parent.glob("*.py"))
                        for name in re.findall(r"[\"']([\w.-]+\.(?:sp|spice))[\"']", source.read_text()))
        return decks, written
    raise DeckError(f"bench {bench.get('name')}: neither deck nor command")


# ===========================================================================
# Decks
# ===========================================================================

def code_of(line):
    """A deck line without its comment, empty for a comment line."""
    if line.lstrip().startswith("*"):
        return ""
    return INLINE.sub("", line)


def probes(deck, written=(), seen=None):
    """(file, line number, line) of every device probe in a deck and the local files it includes."""
    deck = Path(deck)
    seen = set() if seen is None else seen
    if deck.resolve() in seen:
        return []
    seen.add(deck.resolve())
    found = []
    for number, line in enumerate(deck.read_text(errors="replace").splitlines(), start=1):
        code = code_of(line)
        if PROBE.search(code):
            found.append((deck, number, line.strip()))
        include = INCLUDE.match(code)
        if not include:
            continue
        name = include[1].strip("\"'")
        path = deck.parent / name
        if path.is_file():
            found += probes(path, written, seen)
        elif Path(name).name not in written:
            raise DeckError(f"{deck}:{number}: included file {name} is missing")
    return found


def row_probes(root=ROOT, config=CONFIG):
    """Every device probe in the decks that the rows of a configuration run, by bench."""
    found = {}
    for name, (bench, rows) in row_benches(load(root, config)).items():
        decks, written = bench_decks(root, bench)
        hits = [hit for deck in decks for hit in probes(deck, written)]
        if hits:
            found[name] = (rows, hits)
    return found


# ===========================================================================
# Tests
# ===========================================================================

class RowBenchesTest(unittest.TestCase):

    def test_no_row_deck_probes_a_device(self):
        found = row_probes()
        lines = [f"{bench} (rows {', '.join(rows)}): {deck.relative_to(ROOT)}:{number}: {text}"
                 for bench, (rows, hits) in found.items() for deck, number, text in hits]
        self.assertEqual(lines, [])

    def test_rows_are_read(self):
        benches = row_benches(load(ROOT, CONFIG))
        self.assertIn("startup", benches)
        self.assertIn("model", benches)
        self.assertIn("stability_shared", benches)


class DeckCaseTest(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, path, text):
        file = self.root / path
        file.parent.mkdir(parents=True, exist_ok=True)
        file.write_text(text)
        return file

    def test_probe_found(self):
        deck = self.write("benches/a.sp", "* title\n.control\nop\nlet i = @n.xdut.xm1.nsg13_hv_pmos[ids]\n.endc\n")
        self.assertEqual([(number, text) for _, number, text in probes(deck)],
                         [(4, "let i = @n.xdut.xm1.nsg13_hv_pmos[ids]")])

    def test_probe_in_continuation_and_beside_substitution(self):
        deck = self.write("benches/a.sp", "* title\n.control\nsave v(out)\n+ @m1[id]\n"
                                          "meas tran x find @m2[gm] at=$&stop\n.endc\n")
        self.assertEqual([number for _, number, _ in probes(deck)], [4, 5])

    def test_probe_in_comment_passes(self):
        deck = self.write("benches/a.sp", "* title\n* reads @n.xdut.xm1.nsg13_hv_pmos[ids] no more\n"
                                          "R1 a b 1k $ not @m1[id]\n.control\n  * @m1[id]\nlet x = v(a) ; @m1\n"
                                          "print x\n.endc\n")
        self.assertEqual(probes(deck), [])

    def test_probe_in_included_file(self):
        self.write("benches/fixture.spice", "* fixture\n.include servo.spice\n")
        self.write("benches/servo.spice", "* servo\n.control\nprint @vservo[i]\n.endc\n")
        deck = self.write("benches/a.sp", "* title\n.include fixture.spice\n")
        self.assertEqual([(path.name, number) for path, number, _ in probes(deck)], [("servo.spice", 3)])

    def test_missing_include_fails(self):
        deck = self.write("benches/a.sp", "* title\n.include ../cells/gone.spice\n")
        with self.assertRaises(DeckError):
            probes(deck)

    def test_written_include_passes(self):
        deck = self.write("model/a.sp", "* title\n.include dut.spice\n")
        self.assertEqual(probes(deck, written=("dut.spice",)), [])

    def config(self, rows, benches):
        self.write("signoff/limits.toml", 'kind = "models"\n' + rows)
        self.write("signoff/top.toml", 'include = "signoff/limits.toml"\n'
                                       '[[cell]]\nname = "block"\n' + benches)
        return "signoff/top.toml"

    def test_rows_of_the_included_file(self):
        self.write("benches/a.sp", "* title\nlet i = @m1[id]\n")
        self.write("benches/b.sp", "* title\nlet i = v(a)\n")
        config = self.config('[[spec]]\nname = "r1"\nfigure = "a.x"\nmax = 1\n',
                             '[[bench]]\nname = "a"\ndeck = "benches/a.sp"\n'
                             '[[bench]]\nname = "b"\ndeck = "benches/b.sp"\n'
                             '[[spec]]\nname = "r2"\nfigure = "b.y"\nmax = 1\n'
                             '[[spec]]\nname = "r3"\nfigure = "block.area_um2"\nmax = 1\n')
        found = row_probes(self.root, config)
        self.assertEqual(list(found), ["a"])
        self.assertEqual(found["a"][0], ["r1"])

    def test_bench_with_no_row_is_not_read(self):
        self.write("benches/a.sp", "* title\nlet i = @m1[id]\n")
        config = self.config("", '[[bench]]\nname = "a"\ndeck = "benches/a.sp"\n')
        self.assertEqual(row_probes(self.root, config), {})

    def test_command_decks(self):
        self.write("model/fit.py", 'DUT = "dut.spice"\n')
        self.write("model/open.sp", "* title\n.include dut.spice\n.include ../benches/servo.spice\n")
        self.write("benches/servo.spice", "* servo\nlet x = @l1[i]\n")
        config = self.config('[[spec]]\nname = "r1"\nfigure = "model.x"\nmax = 1\n',
                             '[[bench]]\nname = "model"\ncommand = "python3 model/fit.py"\n')
        found = row_probes(self.root, config)
        self.assertEqual([(path.name, number) for path, number, _ in found["model"][1]], [("servo.spice", 2)])

    def test_missing_bench_fails(self):
        config = self.config('[[spec]]\nname = "r1"\nfigure = "ghost.x"\nmax = 1\n', "")
        with self.assertRaises(DeckError):
            row_probes(self.root, config)

    def test_missing_deck_fails(self):
        config = self.config('[[spec]]\nname = "r1"\nfigure = "a.x"\nmax = 1\n',
                             '[[bench]]\nname = "a"\ndeck = "benches/a.sp"\n')
        with self.assertRaises(DeckError):
            row_probes(self.root, config)

    def test_missing_script_fails(self):
        config = self.config('[[spec]]\nname = "r1"\nfigure = "model.x"\nmax = 1\n',
                             '[[bench]]\nname = "model"\ncommand = "python3 model/fit.py"\n')
        with self.assertRaises(DeckError):
            row_probes(self.root, config)

    def test_garbled_figure_fails(self):
        config = self.config('[[spec]]\nname = "r1"\nfigure = "startup"\nmax = 1\n', "")
        with self.assertRaises(DeckError):
            row_probes(self.root, config)

    def test_missing_config_fails(self):
        with self.assertRaises(DeckError):
            row_probes(self.root, "signoff/none.toml")


if __name__ == "__main__":
    unittest.main()
