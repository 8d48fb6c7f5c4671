#!/usr/bin/env python3
"""Writes broken and rearranged copies of a mixer GDS for tests/layout_check.test."""

import os
import sys

import klayout.db as db

NWELL = (64, 20)
TAP = (65, 44)
DIFF = (65, 20)
POLY = (66, 20)
RESID = (66, 13)


def layer_region(layout, cell, pair):
    index = layout.find_layer(*pair)
    return db.Region() if index is None else db.Region(cell.shapes(index))


def strip_layer(path, target, pair, what):
    layout = db.Layout()
    layout.read(path)
    index = layout.find_layer(*pair)
    if index is None:
        raise SystemExit(f"{path} has no {what} to remove")
    layout.clear_layer(index)
    layout.write(target)


def strip_taps(path, target):
    strip_layer(path, target, TAP, "tap layer")


def strip_wells(path, target):
    strip_layer(path, target, NWELL, "n-well")


def strip_dummies(path, target):
    layout = db.Layout()
    layout.read(path)
    arrays = [cell for cell in layout.each_cell() if cell.name.startswith("arr_")]
    if not arrays:
        raise SystemExit(f"{path} has no arr_* cells")
    cut_dummies(layout, arrays)
    layout.write(target)


def cut_dummies(layout, arrays):
    # We cut the outermost column of device poly on each side of every given
    # cell, gate fingers with their pads and resistor strips whole. That takes
    # out one dummy at each row end, without asking the check which devices
    # are dummies.
    poly_index = layout.find_layer(*POLY)
    for cell in arrays:
        cell.flatten(True)
        poly = layer_region(layout, cell, POLY).merged()
        devices = poly.interacting(layer_region(layout, cell, DIFF)) + poly.interacting(layer_region(layout, cell, RESID))
        boxes = [polygon.bbox() for polygon in devices.each()]
        if not boxes:
            raise SystemExit(f"{cell.name} has no device poly")
        tall = sum(1 for box in boxes if box.height() > box.width()) * 2 >= len(boxes)
        low = (lambda box: box.left) if tall else (lambda box: box.bottom)
        high = (lambda box: box.right) if tall else (lambda box: box.top)
        first = min(boxes, key=low)
        last = max(boxes, key=high)
        cut = db.Region()
        for polygon in devices.each():
            box = polygon.bbox()
            if low(box) < high(first) or high(box) > low(last):
                cut.insert(polygon)
        cell.shapes(poly_index).clear()
        cell.shapes(poly_index).insert(poly - cut)


def nest_arrays(path, target, faulty=None):
    # The arr_* instances move into one intermediate cell, placed turned by
    # 90 degrees and offset, with each instance given the inverse placement,
    # so the flat layout is unchanged.
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    core = layout.create_cell(top.name + "_core")
    placement = db.Trans(1, False, 20000, -30000)
    moved = [instance for instance in top.each_inst() if instance.cell.name.startswith("arr_")]
    if not moved:
        raise SystemExit(f"{path} has no arr_* cells under {top.name}")
    for instance in moved:
        core.insert(instance.cell_inst.transformed(placement.inverted()))
        instance.delete()
    top.insert(db.CellInstArray(core.cell_index(), placement))
    if faulty:
        cell = layout.cell(faulty)
        if cell is None:
            raise SystemExit(f"{path} has no cell {faulty}")
        cut_dummies(layout, [cell])
    layout.write(target)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plant_layout_copies.py GDS FOLDER")
    path, folder = sys.argv[1], sys.argv[2]
    os.makedirs(folder, exist_ok=True)
    stem = os.path.splitext(os.path.basename(path))[0]
    strip_taps(path, os.path.join(folder, stem + "_no_rings.gds"))
    strip_dummies(path, os.path.join(folder, stem + "_no_dummies.gds"))
    print(f"wrote {stem}_no_rings.gds and {stem}_no_dummies.gds to {folder}")

    # n-well and two-level copies
    strip_wells(path, os.path.join(folder, stem + "_no_wells.gds"))
    nest_arrays(path, os.path.join(folder, stem + "_nested.gds"))
    nest_arrays(path, os.path.join(folder, stem + "_nested_no_quad_dummies.gds"), faulty="arr_quad")
    print(f"wrote {stem}_no_wells.gds, {stem}_nested.gds and {stem}_nested_no_quad_dummies.gds to {folder}")


if __name__ == "__main__":
    main()
