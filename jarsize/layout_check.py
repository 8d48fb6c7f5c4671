#!/usr/bin/env python3
"""Tap-ring and matched-array dummy check for a block GDS."""

import argparse
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "resid": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44),
    "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
}

VIAS = [
    ("licon", ["poly_wire", "sd", "tap", "li"]),
    ("mcon", ["li", "met1"]),
    ("via", ["met1", "met2"]),
    ("via2", ["met2", "met3"]),
    ("via3", ["met3", "met4"]),
]


class Unjudgeable(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise Unjudgeable(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unjudgeable(f"cannot read {path}: {str(error).splitlines()[0]}")
    top = layout.cell(top_name)
    if top is None:
        raise Unjudgeable(f"no cell {top_name} in {path}")
    return layout, top


def regions(layout, cell, trans=None):
    found = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        found[name] = region if trans is None else region.transformed(trans)
    found["poly_wire"] = found["poly"] - found["resid"]
    found["sd"] = found["diff"] - found["poly"]
    found["gate"] = (found["poly"] & found["diff"]).merged()
    found["body"] = (found["poly"] & found["resid"]).merged()
    return found


def array_instances(top):
    found = []

    def walk(cell, trans):
        for instance in cell.each_inst():
            child = instance.cell
            for member in instance.cell_inst.each_cplx_trans():
                placed = trans * member
                if child.name.startswith("arr_"):
                    found.append((child, placed))
                else:
                    walk(child, placed)

    walk(top, db.ICplxTrans())
    return found


def interior(polygon):
    # The vertex mean of a trapezoid lies inside it, which the bbox centre of an L shape need not.
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return db.Point(round(sum(p.x for p in points) / len(points)),
                    round(sum(p.y for p in points) / len(points)))


def where(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


# ring rule

def closed_rings(taps):
    rings = []
    for polygon in taps.merged().each():
        if polygon.holes():
            holes = db.Region()
            for i in range(polygon.holes()):
                holes.insert(db.Polygon(list(polygon.each_point_hole(i))))
            rings.append((polygon, holes))
    return rings


def check_ring(kind, ring_name, gates, taps, dbu, report, wells=None):
    # Magic's generators put a guard ring round each device as well, so we ask
    # for one closed ring whose holes hold every gate of its kind; only a ring
    # round the whole core can do that once there is more than one device.
    total = gates.count()
    if total == 0:
        report.note(f"{ring_name}: no {kind} gates")
        return
    best = None
    for polygon, holes in closed_rings(taps):
        held = gates.inside(holes)
        # An n-tap ring biases only the well it sits in, not a well island in its hole.
        if wells is not None:
            held = held.inside(wells.interacting(db.Region(polygon)))
        if best is None or (held.count(), polygon.bbox().area()) > (best[0].count(), best[1].bbox().area()):
            best = (held, polygon)
    if best is None:
        report.fail(f"{ring_name}: no closed ring for {total} {kind} gates", f"no closed {ring_name}")
        return
    held, polygon = best
    box = polygon.bbox()
    ring_place = f"{where(box.p1, dbu)} to {where(box.p2, dbu)}"
    if held.count() == total:
        report.note(f"{ring_name}: all {total} {kind} gates inside the ring at {ring_place}")
        return
    outside = gates - held
    first = interior(next(iter(outside.each())))
    well_words = "" if wells is None else " or its n-well"
    report.fail(f"{ring_name}: {total - held.count()} of {total} {kind} gates outside the best closed ring "
                f"at {ring_place}{well_words}, first at {where(first, dbu)}",
                f"{ring_name} does not enclose every {kind} gate")


# array rule

class Nets:
    def __init__(self, flat, dbu):
        self.l2n = db.LayoutToNetlist("top", dbu)
        self.layers = {}
        for name in ["poly_wire", "sd", "tap", "li", "met1", "met2", "met3", "met4"] + [v for v, _ in VIAS]:
            self.layers[name] = flat[name]
            self.l2n.register(flat[name], name)
            self.l2n.connect(flat[name])
        for via, conductors in VIAS:
            for conductor in conductors:
                self.l2n.connect(flat[via], flat[conductor])
        self.l2n.extract_netlist()

    def at(self, layer, polygon):
        net = self.l2n.probe_net(self.layers[layer], interior(polygon))
        return None if net is None else net.cluster_id


def across(axis):
    return (lambda b: (b.bottom, b.top)) if axis == "x" else (lambda b: (b.left, b.right))


def rows(devices, axis_of):
    groups = {"x": [], "y": []}
    for device in devices:
        groups[axis_of(device)].append(device)
    found = []
    for axis, members in groups.items():
        band = across(axis)
        along = (lambda b: b.center().x) if axis == "x" else (lambda b: b.center().y)
        members.sort(key=lambda d: band(d[0].bbox()))
        clusters = []
        for device in members:
            low, high = band(device[0].bbox())
            if clusters and low < clusters[-1][1]:
                clusters[-1][1] = max(clusters[-1][1], high)
                clusters[-1][2].append(device)
            else:
                clusters.append([low, high, [device]])
        for low, high, row in clusters:
            row.sort(key=lambda d: along(d[0].bbox()))
            found.append((axis, low, row))
    return found


def ends(axis, row):
    # A staggered device can chain two rows into one cluster, so an end is any
    # device with nothing in its own band on that side, not just the outermost.
    bands = [across(axis)(device[0].bbox()) for device in row]

    def beside(i, j):
        return bands[i][0] < bands[j][1] and bands[j][0] < bands[i][1]

    count = len(row)
    first = [row[i] for i in range(count) if not any(beside(i, j) for j in range(i))]
    last = [row[i] for i in range(count) if not any(beside(i, j) for j in range(i + 1, count))]
    return first, last


def transistors(local, nets):
    devices = []
    for gate in local["gate"].each():
        terminals = list(local["sd"].interacting(db.Region(gate)).each())
        span = gate.bbox()
        for terminal in terminals:
            span += terminal.bbox()
        axis = "x" if span.width() > gate.bbox().width() else "y"
        ids = {nets.at("poly_wire", gate)} | {nets.at("sd", t) for t in terminals}
        tied = bool(terminals) and len(ids) == 1 and None not in ids
        devices.append((gate, axis, tied, f"gate, source and drain on {len(ids)} nets"))
    return devices


def resistors(local, nets):
    devices = []
    for body in local["body"].each():
        ends = list(local["poly_wire"].interacting(db.Region(body)).each())
        box = body.bbox()
        axis = "x" if box.height() > box.width() else "y"
        # Short wide strips run across their own length, so the current
        # direction comes from where the two ends sit, not from the shape.
        if len(ends) == 2:
            first, second = (end.bbox().center() for end in ends)
            axis = "x" if abs(first.y - second.y) > abs(first.x - second.x) else "y"
        ids = {nets.at("poly_wire", end) for end in ends}
        tied = len(ends) == 2 and len(ids) == 1 and None not in ids
        devices.append((body, axis, tied, f"{len(ends)} ends on {len(ids)} nets"))
    return devices


def check_array(label, local, nets, dbu, report):
    found = False
    for kind, devices in (("gates", transistors(local, nets)), ("strips", resistors(local, nets))):
        if not devices:
            continue
        found = True
        for number, (axis, low, row) in enumerate(rows(devices, lambda d: d[1]), 1):
            name = f"{label} {kind} row {number} ({'y' if axis == 'x' else 'x'} {low * dbu:.3f} um)"
            first, last = ends(axis, row)
            sides = ("left", "right") if axis == "x" else ("bottom", "top")
            missing = False
            for end, devices in zip(sides, (first, last)):
                for polygon, _, tied, detail in devices:
                    if not tied:
                        missing = True
                        report.fail(f"{name} {end} end: device at {where(interior(polygon), dbu)} is not a dummy ({detail})",
                                    f"{name} {end} end has no dummy")
            if not missing:
                report.note(f"{name}: {len(row)} devices, dummies at both ends")
    if not found:
        report.fail(f"{label}: no transistor gates or resistor bodies", f"{label} holds no devices")


class Report:
    def __init__(self):
        self.reasons = []

    def note(self, line):
        print(line)

    def fail(self, line, reason):
        print(line)
        if reason not in self.reasons:
            self.reasons.append(reason)


def check(path, top_name):
    report = Report()
    layout, top = load(path, top_name)
    dbu = layout.dbu
    flat = regions(layout, top)
    arrays = array_instances(top)
    if not arrays:
        raise Unjudgeable(f"no arr_* cells under {top_name}")
    if flat["gate"].is_empty():
        raise Unjudgeable(f"no transistors in {top_name}")

    # tap rings
    # The implant, not the well, says which gates are PMOS, so a PMOS drawn
    # without its well is not taken for an NMOS inside the p+ ring.
    pmos = flat["gate"].overlapping(flat["psdm"])
    nmos = flat["gate"].not_overlapping(flat["psdm"])
    ptap = (flat["tap"] & flat["psdm"]) - flat["nwell"]
    ntap = flat["tap"] & flat["nsdm"] & flat["nwell"]
    check_ring("NMOS", "p+ tap ring", nmos, ptap, dbu, report)
    check_ring("PMOS", "n-tap ring", pmos, ntap, dbu, report, wells=flat["nwell"].merged())

    # array dummies
    nets = Nets(flat, dbu)
    names = [cell.name for cell, _ in arrays]
    for cell, trans in arrays:
        label = cell.name
        if names.count(cell.name) > 1:
            origin = trans.disp
            label += f" at ({origin.x * dbu:.3f}, {origin.y * dbu:.3f}) um"
        check_array(label, regions(layout, cell, trans), nets, dbu, report)
    return report.reasons


class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.print_usage(sys.stderr)
        print(f"layout check FAIL: {message}")
        sys.exit(2)


def main():
    parser = Parser(description="Check a block GDS for tap rings and array dummies.")
    parser.add_argument("gds")
    parser.add_argument("--top", default="gilbert_mixer")
    arguments = parser.parse_args()
    try:
        reasons = check(arguments.gds, arguments.top)
    except Unjudgeable as error:
        reasons = [str(error)]
    except Exception as error:
        reasons = [f"check crashed: {type(error).__name__}: {error}"]
    if reasons:
        print("layout check FAIL: " + "; ".join(reasons))
        return 1
    print("layout check PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
