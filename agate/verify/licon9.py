# ------------------------------------------------------------------
# licon9.py    poly contact to PSDM spacing on written GDS
# ------------------------------------------------------------------
"""Rule licon.9 of the sky130 periphery rules: a licon on poly keeps
0.11 um from PSDM and never overlaps it. Neither the kit's KLayout deck
nor Magic's rules check it against the PSDM that mask hints draw, so
each cell is checked here alone and between two taps in both flips."""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

POLY = (66, 20)
LICON = (66, 44)
PSDM = (94, 20)
BOUNDARY = (235, 4)
SPACING_UM = 0.11

# Distances are searched up to this reach, so a larger one reads as clear
REACH_UM = 1.0


class RuleError(Exception):
    pass


@dataclass
class Result:
    cell: str
    contacts: int
    overlap: bool
    spacing_um: float | None      # least spacing found within the reach

    @property
    def passed(self):
        if self.overlap:
            return False
        return self.spacing_um is None or self.spacing_um >= SPACING_UM - 1e-9


# ==================================================================
# Layout reading
# ==================================================================

def read_cell(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable GDS ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


# ==================================================================
# Check
# ==================================================================

def measure(layout, cell, name):
    poly = region(layout, cell, POLY)
    contacts = region(layout, cell, LICON) & poly
    psdm = region(layout, cell, PSDM).merged()
    overlap = not (contacts & psdm).is_empty()
    reach = int(round(REACH_UM / layout.dbu))
    pairs = contacts.separation_check(psdm, reach, False, db.Metrics.Euclidian)
    distances = [pair.distance() * layout.dbu for pair in pairs.each()]
    spacing = min(distances) if distances else None
    return Result(name, contacts.count(), overlap, spacing)


def cell_width(layout, cell, path):
    boundary = region(layout, cell, BOUNDARY)
    if boundary.is_empty():
        raise RuleError(f"{path}: no cell boundary on layer {BOUNDARY[0]}/{BOUNDARY[1]}")
    return boundary.bbox().width()


def in_context(layout, cell, width, tap_layout, tap, tap_width, mirrored):
    """The cell between two abutted taps, optionally mirrored in x."""
    target = db.Layout()
    target.dbu = layout.dbu
    top = target.create_cell("context")
    inner = target.create_cell(cell.name)
    inner.copy_tree(cell)
    tap_cell = target.create_cell("tap")
    tap_cell.copy_tree(tap)

    place = db.Trans(db.Trans.M90, db.Vector(width, 0)) if mirrored else db.Trans()
    top.insert(db.CellInstArray(tap_cell.cell_index(), db.Trans(db.Vector(-tap_width, 0))))
    top.insert(db.CellInstArray(inner.cell_index(), place))
    top.insert(db.CellInstArray(tap_cell.cell_index(), db.Trans(db.Vector(width, 0))))
    name = f"{cell.name} between taps{', mirrored' if mirrored else ''}"
    return measure(target, top, name)


def check(paths, tap_path=None):
    if tap_path is not None:
        tap_layout, tap = read_cell(tap_path)
        tap_width = cell_width(tap_layout, tap, tap_path)

    results = []
    for path in paths:
        layout, cell = read_cell(path)
        results.append(measure(layout, cell, cell.name))
        if tap_path is not None:
            width = cell_width(layout, cell, path)
            for mirrored in (False, True):
                results.append(in_context(layout, cell, width,
                                          tap_layout, tap, tap_width, mirrored))
    return results


def worst(results):
    """The failing result if any, else the one with the least spacing."""
    if not results:
        raise RuleError("no cell was checked")
    failing = [result for result in results if not result.passed]
    pool = failing or [result for result in results if result.spacing_um is not None]
    if not pool:
        return None
    return min(pool, key=lambda result: (not result.overlap, result.spacing_um or 0.0))


# ==================================================================
# Command line
# ==================================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m agate.verify.licon9")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--tap", help="tap cell GDS to place on both sides")
    args = parser.parse_args(argv)

    try:
        results = check(args.gds, args.tap)
        least = worst(results)
    except RuleError as error:
        print(f"licon9: error: {error}", file=sys.stderr)
        return 2

    for result in results:
        spacing = "none" if result.spacing_um is None else f"{result.spacing_um:.3f}"
        state = "ok" if result.passed else "FAIL"
        overlap = " overlap" if result.overlap else ""
        print(f"{state:4s}  {result.cell:40s} {result.contacts:3d} poly contacts  "
              f"spacing {spacing} um{overlap}")
    failures = sum(not result.passed for result in results)
    if least is not None:
        print(f"licon9.worst_spacing_um = {least.spacing_um:.3f}")
    print(f"licon9.failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
