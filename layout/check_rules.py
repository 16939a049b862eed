#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# check_rules.py  Latch-up tie distance and wide-metal spacing
# ---------------------------------------------------------------------------
# Rules and values follow the main rule set of the KLayout DRC deck of the
# SG13G2 PDK, sections 5.16, 5.17, 5.25 and 7.2. Exit status is 0 when the
# layout is clean, 1 on violations and 2 when the check cannot run.

import argparse
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

GDS_MAGIC   = b"\x00\x06\x00\x02"
OASIS_MAGIC = b"%SEMI-OASIS\r\n"

# ============================================================================
# Layers and rules
# ============================================================================

LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

# Marker layers that change a rule's meaning but are not checked by themselves
MARKERS = {
    "nSD.block":   (7, 21),
    "PWell.block": (46, 21),
    "IND":         (27, 0),
}

TIE_REACH    = 20.0     # LU.b, um
CIRCLE_SIDES = 64

# (rule, layer, width above, run above, minimum space), um
WIDE_RULES = [
    ("M1.e",   "Metal1",    0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",   10.00, 10.0, 0.60),
    ("M2.e",   "Metal2",    0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",   10.00, 10.0, 0.60),
    ("M3.e",   "Metal3",    0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",   10.00, 10.0, 0.60),
    ("M4.e",   "Metal4",    0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",   10.00, 10.0, 0.60),
    ("M5.e",   "Metal5",    0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",   10.00, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", 5.00, 50.0, 5.00),
]

Violation = namedtuple("Violation", "rule layer left bottom right top")


class RuleCheckError(Exception):
    pass


# ============================================================================
# Reading
# ============================================================================

def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise RuleCheckError(f"layout missing: {path}")
    with path.open("rb") as stream:
        head = stream.read(len(OASIS_MAGIC))
    if not (head.startswith(GDS_MAGIC) or head == OASIS_MAGIC):
        raise RuleCheckError(f"{path} is not a GDSII or OASIS stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleCheckError(f"{path} cannot be read: {error}") from None

    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            raise RuleCheckError(f"{path} has no cell {top_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise RuleCheckError(f"{path} has no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise RuleCheckError(f"{path} has {len(tops)} top cells ({names}), choose one with --top")
    return layout, tops[0]


def flat(layout, cell, number):
    index = layout.find_layer(db.LayerInfo(*number))
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# ============================================================================
# LU.b, N+ Activ in PWell near a substrate tie
# ============================================================================

def circle(radius):
    """Polygon inscribed in a circle, with corners on both axes."""
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def latchup(shapes, dbu):
    activ = shapes["Activ"]
    psd = shapes["pSD"]
    not_pwell = shapes["NWell"] + shapes["PWell.block"]

    nplus = activ - (psd + shapes["nSD.block"])
    pplus = activ & psd
    nplus_pwell = nplus - not_pwell

    # A tie must carry a contact. The kit deck takes any P+ Activ in PWell,
    # so this check is stricter where P+ islands are left floating.
    ties = (pplus - not_pwell).interacting(shapes["Cont"])

    # Ties are grown by a polygon inside the circle, so the reach never
    # exceeds the rule in any direction. The kit deck grows octagons,
    # which reach up to 8 % further on the diagonals.
    reach = ties.minkowski_sum(circle(TIE_REACH / dbu)) + ties
    return nplus_pwell - reach


# ============================================================================
# Wide-metal spacing
# ============================================================================

def wide_spacing(metal, width, run, space, excluded=None):
    """Edge pairs closer than space beside the parts of metal wider than width."""
    half = round(width / 2)
    candidates = metal if excluded is None else metal - excluded
    wide = candidates.sized(-half).sized(half)
    narrow = metal - wide
    longer = run + 1

    # The wide parts are checked against the rest of the metal as a second
    # layer, so a notch beside a wide part of one polygon is caught too.
    # Zero distances are left out, because the wide and narrow parts of one
    # line meet at a shared cut edge.
    among_wide = wide.space_check(space, False, db.Region.Projection, None, longer, None)
    beside = wide.separation_check(
        narrow, space, False, db.Region.Projection, None, longer, None, True,
        db.Region.NoOppositeFilter, db.Region.NoRectFilter, False,
        db.Region.IgnoreProperties, db.Region.NeverIncludeZeroDistance)
    return among_wide + beside


# ============================================================================
# Checking
# ============================================================================

def regions(rule, layer, region, dbu):
    found = []
    for polygon in region.merged().each():
        box = polygon.bbox()
        found.append(Violation(rule, layer, box.left * dbu, box.bottom * dbu,
                               box.right * dbu, box.top * dbu))
    return sorted(found, key=lambda item: (item.bottom, item.left))


def check(path, top_name=None):
    layout, cell = load(path, top_name)
    dbu = layout.dbu
    shapes = {name: flat(layout, cell, number) for name, number in {**LAYERS, **MARKERS}.items()}
    if all(shapes[name].is_empty() for name in LAYERS):
        names = ", ".join(f"{name} {number[0]}/{number[1]}" for name, number in LAYERS.items())
        raise RuleCheckError(f"{path} cell {cell.name} holds none of the checked layers ({names})")

    violations = regions("LU.b", "Activ", latchup(shapes, dbu), dbu)

    for rule, layer, width, run, space in WIDE_RULES:
        excluded = shapes["IND"] if layer == "TopMetal2" else None
        pairs = wide_spacing(shapes[layer], round(width / dbu), round(run / dbu),
                             round(space / dbu), excluded)
        violations += regions(rule, layer, pairs.polygons(), dbu)
    return violations


def report(violations):
    lines = []
    for item in violations:
        layer = "{}/{}".format(*LAYERS[item.layer])
        lines.append(f"{item.rule:<7} {item.layer:<10} {layer:<6} "
                     f"({item.left:.3f}, {item.bottom:.3f}) ({item.right:.3f}, {item.top:.3f}) um")
    latchup_count = sum(item.rule == "LU.b" for item in violations)
    spacing_count = len(violations) - latchup_count
    verdict = "FAIL" if violations else "PASS"
    lines.append(f"check_rules: {verdict} (LU.b {latchup_count}, wide spacing {spacing_count})")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="check LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to check, needed when the file has several top cells")
    options = parser.parse_args(argv)
    try:
        violations = check(options.gds, options.top)
    except RuleCheckError as error:
        print(f"check_rules: error: {error}", file=sys.stderr)
        return 2
    print("\n".join(report(violations)))
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
