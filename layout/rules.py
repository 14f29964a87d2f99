#!/usr/bin/env python3
"""Latch-up and wide-metal spacing rules."""

import argparse
import math
import sys

import klayout.db as kdb

# GDS layers of the SG13G2 layer table
ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

TIE_REACH_UM = 20.0

# Rule, metal, width and parallel run that must both be exceeded, and the space then needed (um)
WIDE_SPACING = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    *(rule for n in range(2, 6) for rule in ((f"M{n}.e", f"Metal{n}", 0.39, 1.0, 0.24), (f"M{n}.f", f"Metal{n}", 10.0, 10.0, 0.6))),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]


class InputError(Exception):
    pass


def load(path, name=None):
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    if name:
        if not layout.has_cell(name):
            raise InputError(f"{path} has no cell {name}")
        return layout, layout.cell(name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise InputError(f"{path} has {len(tops)} top cells; name one with --cell")
    return layout, tops[0]


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return kdb.Region()
    found = kdb.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def place(box, dbu):
    return f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}; {box.right * dbu:.3f}, {box.top * dbu:.3f})"


def circle(radius, points=128):
    """A polygon inscribed in the circle, so that it never reaches beyond it."""
    return kdb.Polygon([kdb.Point(round(radius * math.cos(2 * math.pi * n / points)), round(radius * math.sin(2 * math.pi * n / points)))
                        for n in range(points)])


def latch_up(layout, cell):
    """LU.b: every part of N+ active outside an n-well lies within reach of a contacted p+ tie outside an n-well."""
    dbu = layout.dbu
    active, implant, well = (region(layout, cell, layer) for layer in (ACTIV, PSD, NWELL))
    n_active = active - implant - well
    ties = ((active & implant) - well).interacting(region(layout, cell, CONT))
    print(f"rules: LU.b, {n_active.area() * dbu * dbu:.1f} um2 of N+ active outside n-wells, {ties.count()} substrate ties")
    if n_active.is_empty():
        return []
    reached = ties.minkowski_sum(circle(TIE_REACH_UM / dbu)) if not ties.is_empty() else kdb.Region()
    far = n_active - reached
    return [f"LU.b at {place(part.bbox(), dbu)}: N+ active more than {TIE_REACH_UM:g} um from a substrate tie" for part in far.each()]


def wide_spacing(layout, cell):
    """Space beside a wide line, where the line and the parallel run both exceed their thresholds."""
    dbu, found = layout.dbu, []
    for rule, metal, width, run, space in WIDE_SPACING:
        lines = region(layout, cell, METALS[metal])
        if lines.is_empty():
            continue

        # Keep only the parts wider than the threshold, then measure every line against them
        # Shielding stays off, because each wide part also lies in the lines and would
        # otherwise hide its own edges from a wide neighbour.
        half = round(width / dbu / 2)
        wide = lines.sized(-half).sized(half) & lines
        pairs = lines.separation_check(wide, round(space / dbu), min_projection=round(run / dbu) + 1, shielded=False)
        places = {}
        for pair in pairs.each():
            places.setdefault(pair.bbox(), pair)
        print(f"rules: {rule}, {metal} wider than {width:g} um over a run above {run:g} um needs {space:g} um: {len(places)} found")
        for pair in places.values():
            found.append(f"{rule} at {place(pair.bbox(), dbu)}: {metal} {pair.distance() * dbu:.3f} um from a line wider than {width:g} um, "
                         f"at least {space:g} um needed")
    return found


def check(path, name=None):
    print(f"rules: reading {path}")
    layout, cell = load(path, name)
    print(f"rules: cell {cell.name}")
    found = latch_up(layout, cell) + wide_spacing(layout, cell)
    for line in found:
        print(f"rules: violation {line}")
    print(f"rules: {cell.name}: {len(found)} violations")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args()
    failed = False
    for path in args.gds:
        try:
            failed |= bool(check(path, args.cell))
        except InputError as error:
            print(f"rules: {error}", file=sys.stderr)
            return 2
    print("rules: FAIL" if failed else "rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
