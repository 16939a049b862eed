# ---------------------------------------------------------------------------
# kit.py  Primitives of the IHP SG13G2 kit shared by the block scripts
# ---------------------------------------------------------------------------
# A PCell call, a MOS unit with its gate bar and strips taken to given
# tracks, via pairs and stacks, a tap ring, a port label, the centroid
# check and the command line. Every position is given by the block's own
# script: nothing here places or routes.

import argparse
import atexit
import os
import shutil
import sys
import tempfile
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent

LAYERS = {
    "activ":     (1, 0),
    "poly":      (5, 0),
    "cont":      (6, 0),
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "psd":       (14, 0),
    "via1":      (19, 0),
    "via2":      (29, 0),
    "metal3":    (30, 0),
    "nwell":     (31, 0),
    "mim":       (36, 0),
    "thickox":   (44, 0),
    "via3":      (49, 0),
    "metal4":    (50, 0),
    "via4":      (66, 0),
    "metal5":    (67, 0),
    "topvia1":   (125, 0),
    "topmetal1": (126, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5"]
PIN = 2                  # datatype of a metal's pin shapes

CONT           = 0.16    # contact side
CONT_PITCH     = 0.36
VIA            = 0.19    # Via1 to Via4 side
VIA_OFFSET     = 0.205   # each via of a pair from the pair's centre, 0.22 apart
STRAP          = 0.26    # Metal1 strips and gate stubs
PAD            = 0.29    # Metal1 pad under a via pair, across the track
PAD_LENGTH     = 0.70    # pads under a via pair, along the track
TRACK          = 0.38    # Metal2 to Metal5 tracks, under the 0.39 um wide-metal limit
PITCH          = 0.62    # track centre to centre in a channel
UNIT_GAP       = 0.60    # Activ to Activ between units of a row
BAR_NEAR       = 0.30    # gate bar to Activ
BAR_HEIGHT     = 0.30
TAP_WIDTH      = 1.00    # an ntap 1 um wide (NBL.a)
TAP_METAL      = 0.50
NWELL_OVER     = 0.70    # NWell beyond the ntap ring, NW.e1 asks 0.62 under thick oxide
THICKOX_OVER   = 0.90
CENTROID_LIMIT = 0.05    # um in x and in y

PMOS, NMOS = "pmosHV", "nmosHV"


class LayoutError(RuntimeError):
    pass


# ============================================================================
# The kit's MOS PCell, by its drawn rule
# ============================================================================
# pmosHV and nmosHV with ng fingers of length l: Activ from x = 0, a
# source/drain strip every l + 0.38 from x = 0.15, the gates between them.
# tests/test_kit.py holds these against the PCells.

def unit_width(length, fingers):
    """Activ width of the kit's PCell with this length and number of fingers."""
    return fingers * (length + 0.38) + 0.30


def strips(length, fingers):
    """x of each source/drain strip's centre, from the Activ's left edge."""
    return [0.15 + index * (length + 0.38) for index in range(fingers + 1)]


def gates(length, fingers):
    """(left, right) of each gate, from the Activ's left edge."""
    return [(0.34 + index * (length + 0.38), 0.34 + index * (length + 0.38) + length)
            for index in range(fingers)]


def row_width(units, symbols):
    """Width of a row of units placed UNIT_GAP apart, from the first Activ
    edge to the last."""
    widths = [unit_width(units[symbol][3], units[symbol][4]) for symbol in symbols]
    return sum(widths) + UNIT_GAP * (len(widths) - 1)


def channel(top, nets, pitch=PITCH):
    """A channel's Metal2 tracks from the top down: each entry of nets is a
    net or (net, from x, to x); the centres step down by one pitch."""
    tracks = []
    for index, entry in enumerate(nets):
        net, *span = (entry,) if isinstance(entry, str) else entry
        tracks.append((net, round(top - index * pitch, 3), *span))
    return tracks


# ============================================================================
# Drawing
# ============================================================================

class Drawing:

    def __init__(self, top):
        load_kit()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(top)
        self.index = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.cells = {}
        self.centres = []         # (device, weight, x, y) of every placed MOS unit

    def box(self, layer, x0, y0, x1, y1):
        shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(self.index[layer]).insert(shape)
        return shape

    def square(self, layer, x, y, side):
        return self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def pcell(self, name, **parameters):
        """The kit's PCell of this name and parameters, made once."""
        key = (name, tuple(sorted(parameters.items())))
        if key not in self.cells:
            cell = self.layout.create_cell(name, "SG13_dev", parameters)
            if cell is None:
                raise LayoutError(f"the kit's library gives no {name} PCell")
            self.cells[key] = cell
        return self.cells[key]

    def place(self, cell, x, y, mirror=False, rotate=0):
        """An instance of a cell at (x, y), mirrored about the x axis and
        turned by a multiple of 90 degrees; gives the instance."""
        trans = db.DTrans(rotate // 90, mirror, x, y)
        return self.top.insert(db.DCellInstArray(cell.cell_index(), trans))

    def via_pair(self, via, x, y, vertical=False):
        """Two vias 0.41 apart, along x or along y."""
        for offset in (-VIA_OFFSET, VIA_OFFSET):
            if vertical:
                self.square(via, x, y + offset, VIA)
            else:
                self.square(via, x + offset, y, VIA)

    def stack(self, x, y, low, high, vertical=False):
        """Via pairs from metal low to metal high (names in METALS), with a
        pad of each metal between; the ends' own wires are the caller's."""
        first, last = METALS.index(low), METALS.index(high)
        for level in range(first, last):
            self.via_pair(f"via{level + 1}", x, y, vertical)
            for metal in (METALS[level], METALS[level + 1]):
                across = PAD if metal == "metal1" else TRACK
                if vertical:
                    self.box(metal, x - across / 2, y - PAD_LENGTH / 2, x + across / 2, y + PAD_LENGTH / 2)
                else:
                    self.box(metal, x - PAD_LENGTH / 2, y - across / 2, x + PAD_LENGTH / 2, y + across / 2)

    def unit(self, spec, x, base, side, gate_y, strip_y):
        """One MOS unit: the kit's PCell with its Activ's left edge at x and
        its gate edge at base, gates below the row ("down") or above it
        ("up"); a poly bar joins the gates and a stub takes them to the
        Metal2 track at gate_y; each strip, sources and drains alternating,
        runs on Metal1 to its net's track in strip_y (net -> y).
        spec is (device, kind, finger width, length, fingers, gate, source, drain)."""
        device, kind, width, length, fingers, gate, source, drain = spec
        cell = self.pcell(kind, w=f"{width * fingers:.3f}u", l=f"{length:.3f}u", ng=fingers)
        flip = side == "up"
        self.place(cell, x, base, mirror=flip)
        centre_y = base - width / 2 if flip else base + width / 2
        self.centres.append((device, width * fingers, x + unit_width(length, fingers) / 2, centre_y))

        def at(y):
            return base - y if flip else base + y

        outward = 1 if flip else -1        # from the row into its gate channel
        spans = gates(length, fingers)
        first, last = spans[0][0], spans[-1][1]
        y_near, y_far = at(-BAR_NEAR), at(-BAR_NEAR - BAR_HEIGHT)
        y_contact = at(-BAR_NEAR - BAR_HEIGHT / 2)
        stub_x = x + (first + 0.30 if flip else last - 0.30)
        for left, right in spans:
            self.box("poly", x + left, at(-0.18), x + right, y_far)
        # a gate shorter than the contact and its enclosure gets a wider bar (Cnt.d)
        self.box("poly", min(x + first, stub_x - CONT / 2 - 0.07), y_near,
                 max(x + last, stub_x + CONT / 2 + 0.07), y_far)
        self.square("cont", stub_x, y_contact, CONT)
        self.box("metal1", stub_x - STRAP / 2, y_contact - outward * (CONT / 2 + 0.05),
                 stub_x + STRAP / 2, gate_y + outward * PAD / 2)
        self.box("metal1", stub_x - PAD_LENGTH / 2, gate_y - PAD / 2, stub_x + PAD_LENGTH / 2, gate_y + PAD / 2)
        self.via_pair("via1", stub_x, gate_y)
        for index, strip in enumerate(strips(length, fingers)):
            net = source if index % 2 == 0 else drain
            y_track = strip_y[net]
            self.box("metal1", x + strip - STRAP / 2, base, x + strip + STRAP / 2, y_track - outward * PAD / 2)
            self.box("metal1", x + strip - PAD_LENGTH / 2, y_track - PAD / 2,
                     x + strip + PAD_LENGTH / 2, y_track + PAD / 2)
            self.via_pair("via1", x + strip, y_track)

    def tap(self, kind, x0, y0, x1, y1):
        """One tap strip on the box (x0, y0)-(x1, y1), a row of contacts
        along its long side and kept TAP_WIDTH clear of its ends, where
        another strip of a ring may cross."""
        self.box("activ", x0, y0, x1, y1)
        if kind == "ptap":
            self.box("psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
        vertical = (y1 - y0) > (x1 - x0)
        low, high = (y0, y1) if vertical else (x0, x1)
        across = (x0 + x1) / 2 if vertical else (y0 + y1) / 2
        low, high = low + TAP_WIDTH + 0.2, high - TAP_WIDTH - 0.2
        if vertical:
            self.box("metal1", across - TAP_METAL / 2, y0 + 0.1, across + TAP_METAL / 2, y1 - 0.1)
        else:
            self.box("metal1", x0 + 0.1, across - TAP_METAL / 2, x1 - 0.1, across + TAP_METAL / 2)
        count = int((high - low + CONT_PITCH - CONT) // CONT_PITCH)
        start = (low + high) / 2 - (count - 1) * CONT_PITCH / 2
        for index in range(count):
            along = start + index * CONT_PITCH
            self.square("cont", *((across, along) if vertical else (along, across)), CONT)

    def ring(self, kind, x0, y0, x1, y1, ties=()):
        """A tap ring whose strips' centre lines are the box (x0, y0)-(x1, y1),
        with a tie across it at each y in ties."""
        half = TAP_WIDTH / 2
        for y in (y0, y1, *ties):
            self.tap(kind, x0 - half, y - half, x1 + half, y + half)
        for x in (x0, x1):
            self.tap(kind, x - half, y0 - half, x + half, y1 + half)

    def well(self, x0, y0, x1, y1):
        """NWell around an ntap ring whose centre lines are the box given."""
        grow = TAP_WIDTH / 2 + NWELL_OVER
        self.box("nwell", x0 - grow, y0 - grow, x1 + grow, y1 + grow)

    def label(self, net, metal, x0, y0, x1, y1):
        """A port: a pin shape and its text on a metal, in the top cell."""
        number = LAYERS[metal][0]
        index = self.layout.layer(number, PIN)
        pin = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.top.shapes(index).insert(pin)
        self.top.shapes(index).insert(db.DText(net, db.DTrans(pin.center().x, pin.center().y)))

    def area(self):
        """Area of the cell's bounding box in um²."""
        box = self.top.dbbox()
        return box.width() * box.height()

    def write(self, out):
        self.layout.write(str(out))


# ============================================================================
# Checks of the placement
# ============================================================================

def check_row_ends(name, units, symbols):
    """Each row ends in a dummy whose gate, source and drain are one rail."""
    for end in (symbols[0], symbols[-1]):
        if units[end][0] != "dummy" or len(set(units[end][5:])) != 1:
            raise LayoutError(f"row {name} does not end in a dummy with every terminal on its rail")


def weighted_sums(centres):
    """Per device, [weight, weight x, weight y] summed over its units, from
    (device, weight, x, y) of every placed unit."""
    sums = {}
    for device, weight, x, y in centres:
        total = sums.setdefault(device, [0.0, 0.0, 0.0])
        total[0] += weight
        total[1] += weight * x
        total[2] += weight * y
    return sums


def check_centroids(centres, groups, limit=CENTROID_LIMIT):
    """Prints each matched device's offset from its pair's width-weighted
    centre, and stops when one lies beyond the limit in x or y. centres
    holds (device, weight, x, y) of every unit; groups holds (pair,
    devices that share the pair's centre)."""
    sums = weighted_sums(centres)
    lines, failures = [], []
    for pair, followers in groups:
        missing = [device for device in pair + tuple(followers) if device not in sums]
        if missing:
            raise LayoutError(f"matched devices not placed: {missing}")
        weight = sum(sums[device][0] for device in pair)
        centre_x = sum(sums[device][1] for device in pair) / weight
        centre_y = sum(sums[device][2] for device in pair) / weight
        for device in pair + tuple(followers):
            total, x, y = sums[device]
            dx = round(x / total - centre_x, 3) + 0.0
            dy = round(y / total - centre_y, 3) + 0.0
            lines.append(f"centroid {device:<5} from {pair[0]}/{pair[1]} centre"
                         f"  dx {dx:+.3f}  dy {dy:+.3f} um")
            if abs(dx) > limit or abs(dy) > limit:
                failures.append(f"{device} lies {dx:+.3f}, {dy:+.3f} um from the {pair[0]}/{pair[1]} centre")
    print("\n".join(lines))
    if failures:
        raise LayoutError("centroid off: " + "; ".join(failures))


# ============================================================================
# Kit and command line
# ============================================================================

def load_kit():
    """Make the kit's PCell library SG13_dev available to klayout.db."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    library = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "python"
    if not library.is_dir():
        raise LayoutError(f"no IHP SG13G2 KLayout library under {library}")
    sys.modules.setdefault("pya", db)
    # The library writes its preprocessed modules under fixed names in the
    # temporary folder, so two builds at once (fault copies) removed each
    # other's files; each build gets a folder of its own
    if "sg13g2_pycell_lib" not in sys.modules:
        tempfile.tempdir = tempfile.mkdtemp(prefix="rropamp_kit_")
        atexit.register(shutil.rmtree, tempfile.tempdir, True)
    for path in (library, library / "pycell4klayout-api" / "source" / "python"):
        if str(path) not in sys.path:
            sys.path.append(str(path))
    import sg13g2_pycell_lib  # noqa: F401


def main(argv, cell, build):
    """Command line of a block script: build(out) draws and writes the GDS."""
    parser = argparse.ArgumentParser(description=f"draw {cell}")
    parser.add_argument("--out", default=str(ROOT / "build" / "gds" / f"{cell}.gds"))
    options = parser.parse_args(argv)
    out = Path(options.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    try:
        build(out)
    except LayoutError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0
